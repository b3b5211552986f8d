import numpy as np
import pytest

import wakeup
from conftest import (assert_fails, copy_run, cut_row, drop_column,
                      figures, replace_field, run_script, write_table)

STEP = 2e-12
QUIET_STEP = 0.1e-9
CLOCK = 25e-9
VDD = 1.08
CORE = 250e-9
READY = CORE + 10 * CLOCK
END = 550e-9
KICK_LEAD = 1e-9
FINAL_MHZ = 6080.0
AMP_TAU = 20e-9
KICK_TANK = 0.8e-3
DIP = 0.035
FINAL_AMP = 0.3
DB_1 = 10 ** (-1 / 20)
ONE_WAKEUP = "where one wake-up needs one rise of each and no fall"


def gauss(time, centre, width):
    return np.exp(-0.5 * ((time - centre) / width) ** 2)


def logic(time, edge):
    return VDD * np.clip((time - edge + 1e-9) / 2e-9, 0, 1)


def levels(time, edges):
    # rises and falls in turn
    level = np.zeros_like(time)
    for number, edge in enumerate(edges):
        level += (-1) ** number * logic(time, edge)
    return level


def triangle(time, start):
    return np.clip(1 - abs(time - start - 25e-12) / 30e-12, 0, 0.85) / 0.85


def edge_dip(time, edge):
    # follows en_core's 2 ns ramp down, holds 2 ns and recovers with 15 ns
    return logic(time, edge) / VDD * np.exp(-np.maximum(time - edge - 3e-9, 0) / 15e-9)


def chirp_cycles(start, stop, step, tau):
    return step * tau * (np.exp(-start / tau) - np.exp(-stop / tau))


# RUN WRITER

def time_grid(stop):
    # Fine steps from shortly before the wake-up and coarse ones while every enable is low, both
    # on one integer grid so that no two times print alike.
    ticks = np.arange(round(stop / STEP) + 1)
    time = ticks * STEP
    keep = (ticks % round(QUIET_STEP / STEP) == 0) | (time >= CORE - 12e-9)
    return time[keep]


def write_run(folder, core=(CORE,), ready=(READY,), stop=END, kick_floor=10e-6,
              final_mhz=FINAL_MHZ, amp_tau=AMP_TAU, step_hz=0.0, freq_tau=20e-9, dead=False,
              kick_a=2e-3, kick_tank=KICK_TANK, dip=DIP, ripple=0.0, edge_step=0.0):
    # The tank, kick and tail bias follow CORE, while the logic edges are set apart.
    time = time_grid(stop)
    since = np.maximum(time - CORE, 0)
    phase = 2 * np.pi * (final_mhz * 1e6 * since + chirp_cycles(0, since, step_hz, freq_tau))
    envelope = FINAL_AMP * (1 - np.exp(-since / amp_tau))
    if dead:
        envelope = 0.05 * np.exp(-since / 5e-9) * (time > CORE)
    tank = envelope * np.sin(phase)
    columns = {"time": time, "outd": tank}

    # kick pulse just before en_core's crossing, and tank bumps inside and outside its window
    kick = CORE - KICK_LEAD
    columns["tankd"] = (1.3 * tank - kick_tank * gauss(time, kick + 60e-12, 10e-12)
                        + 5e-3 * gauss(time, kick - 200e-12, 10e-12)
                        + 3e-3 * gauss(time, kick + 200e-12, 10e-12))
    columns["ikick"] = kick_floor + kick_a * triangle(time, kick)

    # TAILBIAS with a bump before the edge and a second dip past the dip window
    columns["tailbias"] = (0.65 + 0.25 * gauss(time, CORE - 10e-9, 1e-9)
                           - dip * gauss(time, CORE + 40e-9, 5e-9)
                           - 0.1 * gauss(time, CORE + 130e-9, 5e-9)
                           + ripple * envelope / FINAL_AMP * np.sin(2 * phase + 0.7))
    if edge_step:
        columns["tailbias"] -= edge_step * edge_dip(time, core[0])

    columns["en_core"] = levels(time, core)
    columns["en_buf"] = logic(time, CORE + 5e-9)
    columns["ready"] = levels(time, ready)
    columns["vdd"] = np.full_like(time, VDD)
    write_table(folder / "wakeup.txt", columns)
    return folder


@pytest.fixture(scope="module")
def amplitude_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("wakeup"))


@pytest.fixture(scope="module")
def amplitude_result(amplitude_run):
    return figures(run_script("wakeup.py", amplitude_run))


def envelope_settle(tau, freq, step, ratio=DB_1):
    # Settling of 1 - exp(-t / tau) to ratio, early by up to half a period for the last low
    # peak and late by the sampling loss on the peaks, at most 1 - cos(pi f dt).
    early = -tau * np.log(1 - ratio) - 0.5 / freq
    late = -tau * np.log(1 - ratio / np.cos(np.pi * freq * step))
    return early, late


# KNOWN ANSWERS

def test_figure_names(amplitude_result):
    assert sorted(amplitude_result) == sorted(wakeup.FORMS)


def test_amplitude_settling(amplitude_result):
    early, late = envelope_settle(AMP_TAU, FINAL_MHZ * 1e6, STEP)
    settle_ns = amplitude_result["settle_ns"]
    assert early * 1e9 - 0.002 <= settle_ns <= late * 1e9 + 0.002
    assert amplitude_result["ready_margin_ns"] == pytest.approx(250 - settle_ns, abs=0.002)


def test_final_state_and_edges(amplitude_result):
    assert amplitude_result["t_core_ns"] == pytest.approx(CORE * 1e9, abs=0.005)
    assert amplitude_result["t_ready_ns"] == pytest.approx(READY * 1e9, abs=0.005)
    assert amplitude_result["final_freq_mhz"] == pytest.approx(FINAL_MHZ, abs=0.1)
    assert amplitude_result["final_amp_mv"] == pytest.approx(300, abs=0.5)
    assert amplitude_result["freq_error_200ns_mhz"] == pytest.approx(0, abs=0.01)


def test_kick(amplitude_result):
    # The 5 and 3 mV bumps 200 ps either side of the kick lie outside its window.
    assert amplitude_result["kick_mv"] == pytest.approx(0.8, abs=0.005)


def test_kick_over_limit_fails_the_row(tmp_path):
    result = run_script("wakeup.py", write_run(tmp_path, kick_tank=1.5e-3))
    values = figures(result)
    assert values["kick_mv"] == pytest.approx(1.5, abs=0.005)
    assert values["settle_ns"] == 1e6
    assert values["ready_margin_ns"] == -1e6
    assert "wakeup.txt: kick of 1.500 mV is over 1 mV" in result.stderr
    assert values["final_freq_mhz"] == pytest.approx(FINAL_MHZ, abs=0.1)
    assert values["tailbias_dip_mv"] == pytest.approx(35, abs=0.01)


def test_tailbias_dip(amplitude_result):
    assert amplitude_result["tailbias_dip_mv"] == pytest.approx(35, abs=0.01)
    assert amplitude_result["tailbias_ripple_mvpp"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("ripple", [0.03, 0.04])
def test_tailbias_ripple_apart_from_dip(tmp_path, ripple):
    # A 2f ripple that grows with the tank rides on the dip.
    result = figures(run_script("wakeup.py", write_run(tmp_path, ripple=ripple)))
    assert result["tailbias_dip_mv"] == pytest.approx(DIP * 1e3, abs=0.1)
    assert result["tailbias_ripple_mvpp"] == pytest.approx(2e3 * ripple, abs=1)


def test_tailbias_step_at_edge(tmp_path):
    # A step of 150 mV that starts with en_core's ramp, half of it before the mid-level crossing,
    # under a 2f ripple of 5 mV peak
    result = figures(run_script("wakeup.py",
                                write_run(tmp_path, dip=0.0, edge_step=0.15, ripple=0.005)))
    assert result["tailbias_dip_mv"] == pytest.approx(150, abs=0.1)
    assert result["tailbias_ripple_mvpp"] == pytest.approx(10, abs=0.2)


def test_period_means():
    # 2 V with a 2f ripple of 0.5 V and a step of 1 V in the fourth period
    freq = 5e9
    time = np.arange(0, 2e-9, 1e-12)
    values = 2 + 0.5 * np.sin(4 * np.pi * freq * time + 0.3) + (time >= 0.65e-9)
    rises = np.arange(10) / freq
    centres, means = wakeup.period_means(time, values, rises)
    assert centres == pytest.approx((np.arange(9) + 0.5) / freq, abs=1e-15)
    step = np.array([2, 2, 2, 2.75, 3, 3, 3, 3, 3])
    # The trapezoid puts half a sample of the step in the period before the edge.
    assert means == pytest.approx(step, abs=5e-3)
    swings = wakeup.period_swings(time, values, rises)
    assert np.delete(swings, 3) == pytest.approx(np.ones(8), abs=2e-3)
    assert swings[3] > 1.5


def test_frequency_settling(tmp_path):
    step_hz, tau = 200e6, 20e-9
    result = figures(run_script("wakeup.py", write_run(tmp_path, amp_tau=4e-9, step_hz=step_hz,
                                                       freq_tau=tau)))

    # end of the first 20-period window whose mean lies within 1 MHz of the final one
    final_hz = FINAL_MHZ * 1e6
    end = END - CORE
    residual = chirp_cycles(end - 20 / final_hz, end, step_hz, tau) * final_hz / 20
    width = 20 / (final_hz + 1e6 + residual)
    chirp = step_hz * tau * (np.exp(width / tau) - 1) / width
    settle_ns = tau * np.log(chirp / (1e6 + residual)) * 1e9
    period_ns = 1e3 / FINAL_MHZ
    assert settle_ns - 0.01 <= result["settle_ns"] <= settle_ns + period_ns + 0.01
    assert result["ready_margin_ns"] == pytest.approx(250 - result["settle_ns"], abs=0.002)
    assert result["final_freq_mhz"] == pytest.approx(FINAL_MHZ, abs=0.1)


def error_200ns(step_hz, tau):
    # window means from the chirp, with the 200 ns window ending half a period early
    final_hz = FINAL_MHZ * 1e6
    span = 20 / final_hz

    def window_mhz(end):
        return chirp_cycles(end - span, end, step_hz, tau) / span / 1e6

    return window_mhz(200e-9 - 0.5 / final_hz) - window_mhz(END - CORE)


@pytest.mark.parametrize("step_hz", [300e6, -300e6])
def test_frequency_error_at_200ns(tmp_path, step_hz):
    tau = 40e-9
    result = figures(run_script("wakeup.py", write_run(tmp_path, amp_tau=4e-9, step_hz=step_hz,
                                                       freq_tau=tau)))
    expected = error_200ns(step_hz, tau)
    assert expected == pytest.approx(np.sign(step_hz) * 1.94, abs=0.01)
    assert result["freq_error_200ns_mhz"] == pytest.approx(expected, abs=0.1)


def test_dead_output_never_settles(tmp_path):
    result = figures(run_script("wakeup.py", write_run(tmp_path, dead=True)))
    assert result["settle_ns"] == 1e6
    assert result["ready_margin_ns"] == -1e6
    assert result["final_freq_mhz"] == -1
    assert result["final_amp_mv"] < 1
    assert result["freq_error_200ns_mhz"] == 1e6

    # Without a tank to average over, the dip is the lowest TAILBIAS in its window.
    assert result["kick_mv"] == pytest.approx(0.8, abs=0.005)
    assert result["tailbias_dip_mv"] == pytest.approx(35, abs=0.01)
    assert result["tailbias_ripple_mvpp"] == pytest.approx(0, abs=0.01)


def test_frequency_error_needs_20_periods():
    # 21 rising edges 10 ns apart up to en_core + 200 ns, then the same delayed by 5 ns
    t_core = 20e-9
    rises = t_core + np.arange(30) * 10e-9
    assert wakeup.freq_error(rises, t_core, 90e6) == pytest.approx(10, abs=1e-6)
    assert wakeup.freq_error(rises, t_core, None) == 1e6
    assert wakeup.freq_error(rises + 5e-9, t_core, 100e6) == 1e6


def test_settle_time_directly():
    time = np.arange(0, 60e-9, 2e-12)
    since = np.maximum(time - 5e-9, 0)
    outd = 0.4 * (1 - np.exp(-since / 10e-9)) * np.sin(2 * np.pi * 6e9 * since)
    rises = wakeup.vcomeas.crossings(time, outd)
    freq, amp = wakeup.final_state(time, outd, rises)
    assert freq == pytest.approx(6e9, rel=1e-6)
    settle = wakeup.settle_time(time, outd, rises, freq, amp)
    early, late = envelope_settle(10e-9, 6e9, 2e-12, DB_1 * amp / 0.4)
    assert 5e-9 + early - 2e-12 <= settle <= 5e-9 + late + 2e-12


def test_late_glitch_never_settles():
    time = np.arange(0, 40e-9, 2e-12)
    glitch = 1 - 0.3 * np.exp(-0.5 * ((time - 39e-9) / 0.2e-9) ** 2)
    outd = 0.4 * glitch * np.sin(2 * np.pi * 6e9 * time)
    rises = wakeup.vcomeas.crossings(time, outd)
    freq, amp = wakeup.final_state(time, outd, rises)
    assert amp == pytest.approx(0.4, rel=1e-3)
    assert wakeup.settle_time(time, outd, rises, freq, amp) is None


# EDGES

@pytest.mark.parametrize("edges, message", [
    ({"core": (CORE, 400e-9, 420e-9)},
     "en_core rises at 250.000, 420.000 ns and falls at 400.000 ns, "
     f"ready rises at 500.000 ns and never falls, {ONE_WAKEUP}"),
    ({"core": (CORE, 530e-9)},
     "en_core rises at 250.000 ns and falls at 530.000 ns, "
     f"ready rises at 500.000 ns and never falls, {ONE_WAKEUP}"),
    ({"ready": (READY, 540e-9)},
     "en_core rises at 250.000 ns and never falls, "
     f"ready rises at 500.000 ns and falls at 540.000 ns, {ONE_WAKEUP}"),
    ({"ready": ()},
     "en_core rises at 250.000 ns and never falls, "
     f"ready never rises, {ONE_WAKEUP}"),
    ({"core": ()},
     "en_core never rises, "
     f"ready rises at 500.000 ns and never falls, {ONE_WAKEUP}"),
    ({"ready": (200e-9,)}, "ready rises before en_core"),
], ids=["core_twice", "core_falls", "ready_falls", "ready_never", "core_never", "ready_first"])
def test_edges(tmp_path, edges, message):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, **edges)), f"wakeup.txt: {message}")


# BAD RUNS

def test_run_too_short(tmp_path):
    run = write_run(tmp_path, ready=(CORE + 220e-9,), stop=CORE + 240e-9)
    assert_fails(run_script("wakeup.py", run),
                 "wakeup.txt: run ends 240.000 ns after en_core, at least 250 ns needed")


def test_output_before_enable(tmp_path):
    # The first 20-period window ends 20 periods after the oscillation starts at CORE.
    settled_ns = (CORE + 20 / (FINAL_MHZ * 1e6)) * 1e9
    result = run_script("wakeup.py", write_run(tmp_path, core=(CORE + 6e-9,), amp_tau=1e-12))
    assert_fails(result, f"wakeup.txt: outd settled at {settled_ns:.3f} ns, "
                         "before en_core rose at 256.000 ns")


def test_no_kick(tmp_path):
    result = run_script("wakeup.py", write_run(tmp_path, kick_floor=0.0, kick_a=0.0))
    assert_fails(result, "wakeup.txt: no kick in ikick")


def test_standing_kick_current(tmp_path):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, kick_floor=-60e-6)),
                 "wakeup.txt: ikick is above 1% of its peak at the start or end of the run")


def test_missing_file(tmp_path):
    assert_fails(run_script("wakeup.py", tmp_path), "wakeup.txt: cannot read")


@pytest.mark.parametrize("column", ["tailbias", "tankd", "ikick", "en_core", "vdd"])
def test_missing_column(amplitude_run, tmp_path, column):
    run = copy_run(amplitude_run, tmp_path)
    drop_column(run / "wakeup.txt", column)
    assert_fails(run_script("wakeup.py", run), f"wakeup.txt: missing column {column}")


@pytest.mark.parametrize("text, message", [("high", "'high' is not a number"),
                                           ("nan", "value 'nan' is not finite")])
def test_garbled_field(amplitude_run, tmp_path, text, message):
    run = copy_run(amplitude_run, tmp_path)
    replace_field(run / "wakeup.txt", "ready", text, line=100000)
    assert_fails(run_script("wakeup.py", run), f"wakeup.txt:100001: {message}")


def test_short_row(amplitude_run, tmp_path):
    run = copy_run(amplitude_run, tmp_path)
    cut_row(run / "wakeup.txt", line=100000)
    assert_fails(run_script("wakeup.py", run), "wakeup.txt:100001: 8 fields where the header has 9")
