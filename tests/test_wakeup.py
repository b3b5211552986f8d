import numpy as np
import pytest

import wakeup
from conftest import (assert_fails, copy_run, cut_row, drop_column,
                      figures, replace_field, run_script, write_table)

RUNS = ("c0_v600", "c7_v1000")
STEP = 2e-12
QUIET_STEP = 0.1e-9
END = 1110e-9
CLOCK = 25e-9
VDD = 1.08
CORE = {"c0_v600": 225e-9, "c7_v1000": 840e-9}
READY = {"c0_v600": 475e-9, "c7_v1000": 1090e-9}
POWER_DOWN = 550e-9  # ready falls here, then en_buf and en_core one clock apart
SEGMENT_END = {"c0_v600": POWER_DOWN - 1e-9, "c7_v1000": END}
KICK_LEAD = 1e-9
FINAL_MHZ = {"c0_v600": 6080.0, "c7_v1000": 5460.0}
AMP_TAU = {"c0_v600": 20e-9, "c7_v1000": 12e-9}
KICK_TANK = {"c0_v600": 0.8e-3, "c7_v1000": 0.6e-3}
DIP = {"c0_v600": 0.035, "c7_v1000": 0.028}
FINAL_AMP = 0.3
DB_1 = 10 ** (-1 / 20)


def gauss(time, centre, width):
    return np.exp(-0.5 * ((time - centre) / width) ** 2)


def logic(time, edge):
    if edge is None:
        return np.zeros_like(time)
    return VDD * np.clip((time - edge + 1e-9) / 2e-9, 0, 1)


def triangle(time, start):
    return np.clip(1 - abs(time - start - 25e-12) / 30e-12, 0, 0.85) / 0.85


def edge_dip(time, edge):
    # follows en_core's 2 ns ramp down, holds 2 ns and recovers with 15 ns
    return logic(time, edge) / VDD * np.exp(-np.maximum(time - edge - 3e-9, 0) / 15e-9)


def chirp_cycles(start, stop, step, tau):
    return step * tau * (np.exp(-start / tau) - np.exp(-stop / tau))


# RUN WRITER

def time_grid(stop, busy):
    # Fine steps while anything moves and coarse ones while every enable is low, both on one
    # integer grid so that no two times print alike.
    ticks = np.arange(round(stop / STEP) + 1)
    time = ticks * STEP
    keep = ticks % round(QUIET_STEP / STEP) == 0
    for start, end in busy:
        keep |= (time >= start) & (time <= end)
    return time[keep]


def add_wakeup(columns, time, run, off, final_mhz, amp_tau, step_hz=0.0, freq_tau=20e-9,
               dead=False, kick_a=2e-3, kick_tank=0.8e-3, dip=0.035, ripple=0.0, edge_step=0.0,
               enable=0.0):
    t_core = CORE[run]
    since = np.maximum(time - t_core, 0)
    phase = 2 * np.pi * (final_mhz * 1e6 * since + chirp_cycles(0, since, step_hz, freq_tau))
    envelope = FINAL_AMP * (1 - np.exp(-since / amp_tau))
    if dead:
        envelope = 0.05 * np.exp(-since / 5e-9) * (time > t_core)

    # The buffer stops at en_buf's fall and the tank rings down after en_core's.
    envelope *= np.exp(-np.maximum(time - off[1], 0) / 1e-9)
    tank = envelope * np.sin(phase)
    columns["outd"] += tank * (time < off[0])

    # kick pulse just after en_core starts to rise, and tank bumps inside and outside its window
    kick = t_core - KICK_LEAD
    columns["ikick"] += kick_a * triangle(time, kick)
    columns["tankd"] += (1.3 * tank - kick_tank * gauss(time, kick + 60e-12, 10e-12)
                         + 5e-3 * gauss(time, kick - 200e-12, 10e-12)
                         + 3e-3 * gauss(time, kick + 200e-12, 10e-12))

    columns["tailbias"] += (0.25 * gauss(time, t_core - 10e-9, 1e-9)
                            - dip * gauss(time, t_core + 40e-9, 5e-9)
                            - 0.1 * gauss(time, t_core + 130e-9, 5e-9)
                            + ripple * envelope / FINAL_AMP * np.sin(2 * phase + 0.7)
                            - edge_step * edge_dip(time, t_core + enable))
    columns["en_core"] += logic(time, t_core + enable) - logic(time, off[1])
    columns["en_buf"] += logic(time, t_core + 5e-9) - logic(time, off[0])


def write_run(folder, first=None, second=None, power_down=POWER_DOWN, ready_falls=True,
              stop=END, kick_floor=10e-6, fall_kick_a=-2e-3, fall_kick_tank=0.9e-3, **options):
    core_off = power_down + 2 * CLOCK
    time = time_grid(stop, [(CORE["c0_v600"] - 12e-9, core_off + 10e-9),
                            (CORE["c7_v1000"] - 12e-9, stop)])
    columns = {"time": time}
    for name in ("outd", "tankd", "tailbias", "en_core", "en_buf", "ready"):
        columns[name] = np.zeros_like(time)
    columns["ikick"] = np.full_like(time, kick_floor)
    columns["tailbias"] += 0.65

    # Every enable drops at the power-down, and the second wake-up stays on to the end.
    offs = ((power_down + CLOCK, core_off), (np.inf, np.inf))
    readies = []
    for run, off, own in zip(RUNS, offs, (first, second)):
        wake = {"final_mhz": FINAL_MHZ[run], "amp_tau": AMP_TAU[run], "kick_tank": KICK_TANK[run],
                "dip": DIP[run], "ready": READY[run], **options, **(own or {})}
        readies.append(wake.pop("ready"))
        add_wakeup(columns, time, run, off, **wake)

    # negative kick at en_core's fall
    columns["ikick"] += fall_kick_a * triangle(time, core_off)
    columns["tankd"] += fall_kick_tank * gauss(time, core_off + 60e-12, 10e-12)

    first_ready, second_ready = readies
    if ready_falls:
        columns["ready"] = (logic(time, first_ready) - logic(time, power_down)
                            + logic(time, second_ready))
    else:
        columns["ready"] = logic(time, first_ready)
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

def test_amplitude_settling(amplitude_result):
    for run in RUNS:
        early, late = envelope_settle(AMP_TAU[run], FINAL_MHZ[run] * 1e6, STEP)
        settle_ns = amplitude_result[f"settle_ns_{run}"]
        assert early * 1e9 - 0.002 <= settle_ns <= late * 1e9 + 0.002
        assert amplitude_result[f"ready_margin_ns_{run}"] == pytest.approx(
            250 - settle_ns, abs=0.002)
    assert amplitude_result["settle_ns_c0_v600"] > amplitude_result["settle_ns_c7_v1000"] + 8
    assert amplitude_result["settle_ns"] == amplitude_result["settle_ns_c0_v600"]
    assert amplitude_result["ready_margin_ns"] == amplitude_result["ready_margin_ns_c0_v600"]


def test_final_state_and_edges(amplitude_result):
    for run in RUNS:
        assert amplitude_result[f"t_core_ns_{run}"] == pytest.approx(CORE[run] * 1e9, abs=0.005)
        assert amplitude_result[f"t_ready_ns_{run}"] == pytest.approx(READY[run] * 1e9, abs=0.005)
        assert amplitude_result[f"final_freq_mhz_{run}"] == pytest.approx(FINAL_MHZ[run], abs=0.1)
        assert amplitude_result[f"final_amp_mv_{run}"] == pytest.approx(300, abs=0.5)
        assert amplitude_result[f"freq_error_200ns_mhz_{run}"] == pytest.approx(0, abs=0.01)


def test_kick(amplitude_result):
    assert amplitude_result["kick_mv_c0_v600"] == pytest.approx(0.8, abs=0.005)
    assert amplitude_result["kick_mv_c7_v1000"] == pytest.approx(0.6, abs=0.005)
    assert amplitude_result["kick_mv"] == pytest.approx(0.8, abs=0.005)


def test_kick_at_core_fall_is_ignored(amplitude_run, amplitude_result):
    # The default run holds a larger negative kick at en_core's fall, which neither wake-up sees.
    table = wakeup.vcomeas.read_table(amplitude_run / "wakeup.txt", wakeup.COLUMNS)
    time, ikick = table["time"], table["ikick"]
    assert time[np.argmin(ikick)] == pytest.approx(POWER_DOWN + 2 * CLOCK, abs=0.1e-9)
    assert ikick.min() < -1.9e-3
    assert amplitude_result["kick_mv_c0_v600"] == pytest.approx(0.8, abs=0.005)
    assert amplitude_result["kick_mv_c7_v1000"] == pytest.approx(0.6, abs=0.005)


def test_kick_over_limit_fails_the_row(tmp_path):
    result = figures(run_script("wakeup.py", write_run(tmp_path, second={"kick_tank": 1.5e-3})))
    assert result["kick_mv_c7_v1000"] == pytest.approx(1.5, abs=0.005)
    assert result["kick_mv"] == pytest.approx(1.5, abs=0.005)
    assert result["settle_ns_c7_v1000"] == 1e6
    assert result["settle_ns_c0_v600"] < 100
    assert result["settle_ns"] == 1e6
    assert result["ready_margin_ns"] == -1e6


def test_tailbias_dip(amplitude_result):
    assert amplitude_result["tailbias_dip_mv_c0_v600"] == pytest.approx(35, abs=0.01)
    assert amplitude_result["tailbias_dip_mv_c7_v1000"] == pytest.approx(28, abs=0.01)
    assert amplitude_result["tailbias_dip_mv"] == pytest.approx(35, abs=0.01)
    assert amplitude_result["tailbias_ripple_mvpp"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("order", ["first", "second"])
def test_tailbias_ripple_apart_from_dip(tmp_path, order):
    # A 2f ripple that grows with the tank rides on the dips, 40 and 30 mV peak.
    large, small = {"ripple": 0.04}, {"ripple": 0.03}
    first, second = (large, small) if order == "first" else (small, large)
    result = figures(run_script("wakeup.py", write_run(tmp_path, first, second)))
    for run, own in zip(RUNS, (first, second)):
        assert result[f"tailbias_dip_mv_{run}"] == pytest.approx(DIP[run] * 1e3, abs=0.1)
        assert result[f"tailbias_ripple_mvpp_{run}"] == pytest.approx(2e3 * own["ripple"], abs=1)
    assert result["tailbias_dip_mv"] == pytest.approx(35, abs=0.1)
    assert result["tailbias_ripple_mvpp"] == pytest.approx(80, abs=1)


def test_tailbias_step_at_edge(tmp_path):
    # A step of 150 mV that starts with en_core's ramp, half of it before the mid-level crossing,
    # under a 2f ripple of 5 mV peak
    options = {"dip": 0.0, "edge_step": 0.15, "ripple": 0.005}
    result = figures(run_script("wakeup.py", write_run(tmp_path, **options)))
    for run in RUNS:
        assert result[f"tailbias_dip_mv_{run}"] == pytest.approx(150, abs=0.1)
        assert result[f"tailbias_ripple_mvpp_{run}"] == pytest.approx(10, abs=0.2)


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
    for run in RUNS:
        final_hz = FINAL_MHZ[run] * 1e6
        end = SEGMENT_END[run] - CORE[run]
        residual = chirp_cycles(end - 20 / final_hz, end, step_hz, tau) * final_hz / 20
        width = 20 / (final_hz + 1e6 + residual)
        chirp = step_hz * tau * (np.exp(width / tau) - 1) / width
        settle_ns = tau * np.log(chirp / (1e6 + residual)) * 1e9
        period_ns = 1e3 / FINAL_MHZ[run]
        assert settle_ns - 0.01 <= result[f"settle_ns_{run}"] <= settle_ns + period_ns + 0.01
        assert result[f"ready_margin_ns_{run}"] == pytest.approx(
            250 - result[f"settle_ns_{run}"], abs=0.002)
        assert result[f"final_freq_mhz_{run}"] == pytest.approx(FINAL_MHZ[run], abs=0.1)


def error_200ns(run, step_hz, tau):
    # window means from the chirp, with the 200 ns window ending half a period early
    final_hz = FINAL_MHZ[run] * 1e6
    span = 20 / final_hz

    def window_mhz(end):
        return chirp_cycles(end - span, end, step_hz, tau) / span / 1e6

    return window_mhz(200e-9 - 0.5 / final_hz) - window_mhz(SEGMENT_END[run] - CORE[run])


@pytest.mark.parametrize("step_hz", [300e6, -300e6])
def test_frequency_error_at_200ns(tmp_path, step_hz):
    tau = 40e-9
    result = figures(run_script("wakeup.py", write_run(tmp_path, amp_tau=4e-9, step_hz=step_hz,
                                                       freq_tau=tau)))
    for run, size in zip(RUNS, (2.02, 1.75)):
        expected = error_200ns(run, step_hz, tau)
        assert expected == pytest.approx(np.sign(step_hz) * size, abs=0.01)
        assert result[f"freq_error_200ns_mhz_{run}"] == pytest.approx(expected, abs=0.1)
    assert result["freq_error_200ns_mhz"] == pytest.approx(error_200ns("c0_v600", step_hz, tau),
                                                           abs=0.1)


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_run(tmp_path, order):
    slow = {"amp_tau": 30e-9, "kick_tank": 0.9e-3, "dip": 0.05, "step_hz": -400e6,
            "freq_tau": 40e-9}
    fast = {"amp_tau": 20e-9, "kick_tank": 0.6e-3, "dip": 0.02, "step_hz": 500e6,
            "freq_tau": 30e-9}
    first, second = (slow, fast) if order == "first" else (fast, slow)
    result = figures(run_script("wakeup.py", write_run(tmp_path, first, second)))

    slow_run, fast_run = RUNS if order == "first" else RUNS[::-1]
    assert result["settle_ns"] == result[f"settle_ns_{slow_run}"]
    assert result["settle_ns"] > result[f"settle_ns_{fast_run}"] + 30
    assert result["ready_margin_ns"] == result[f"ready_margin_ns_{slow_run}"]
    assert result[f"kick_mv_{fast_run}"] == pytest.approx(0.6, abs=0.005)
    assert result["kick_mv"] == pytest.approx(0.9, abs=0.005)
    assert result[f"tailbias_dip_mv_{fast_run}"] == pytest.approx(20, abs=0.01)
    assert result["tailbias_dip_mv"] == pytest.approx(50, abs=0.01)

    # the negative error is larger in magnitude and keeps its sign
    assert result[f"freq_error_200ns_mhz_{fast_run}"] == pytest.approx(
        error_200ns(fast_run, 500e6, 30e-9), abs=0.1)
    assert result[f"freq_error_200ns_mhz_{fast_run}"] > 0.5
    assert result["freq_error_200ns_mhz"] == pytest.approx(
        error_200ns(slow_run, -400e6, 40e-9), abs=0.1)
    assert result["freq_error_200ns_mhz"] < -2


def test_dead_output_never_settles(tmp_path):
    result = figures(run_script("wakeup.py", write_run(tmp_path, second={"dead": True})))
    assert result["settle_ns_c7_v1000"] == 1e6
    assert result["ready_margin_ns_c7_v1000"] == -1e6
    assert result["final_freq_mhz_c7_v1000"] == -1
    assert result["final_amp_mv_c7_v1000"] < 1
    assert result["freq_error_200ns_mhz_c7_v1000"] == 1e6
    assert result["settle_ns_c0_v600"] < 100
    assert result["final_freq_mhz_c0_v600"] == pytest.approx(FINAL_MHZ["c0_v600"], abs=0.1)
    assert result["settle_ns"] == 1e6
    assert result["ready_margin_ns"] == -1e6
    assert result["freq_error_200ns_mhz"] == 1e6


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


# SPLIT INTO TWO WAKE-UPS

def enable_table(core, ready):
    time = np.arange(0, END, 0.1e-9)
    columns = {"time": time, "vdd": np.full_like(time, VDD)}
    for name, edges in (("en_core", core), ("ready", ready)):
        columns[name] = sum(sign * logic(time, edge)
                            for sign, edge in zip((1, -1, 1), edges))
    return wakeup.vcomeas.Table("wakeup.txt", columns)


def test_split_boundaries():
    table = enable_table((225e-9, 600e-9, 840e-9), (475e-9, 550e-9, 1090e-9))
    first, second = wakeup.split_run(table)
    assert first.path == "wakeup.txt, wake-up c0_v600"
    assert second.path == "wakeup.txt, wake-up c7_v1000"
    assert first["time"][0] == 0
    assert 548.9e-9 <= first["time"][-1] < 549e-9
    assert 720e-9 < second["time"][0] < 720.2e-9
    assert second["time"][-1] == table["time"][-1]
    assert first["ready"][-1] == VDD and first["en_core"][-1] == VDD
    assert second["en_core"][0] == 0


@pytest.mark.parametrize("core, ready", [
    ((225e-9, 540e-9, 840e-9), (475e-9, 550e-9, 1090e-9)),
    ((225e-9, 600e-9, 840e-9), (475e-9, 550e-9, 830e-9)),
    ((225e-9, 600e-9, 840e-9), (200e-9, 550e-9, 1090e-9)),
])
def test_split_out_of_order(core, ready):
    with pytest.raises(wakeup.MeasurementError, match="wakeup.txt: .* in that order"):
        wakeup.split_run(enable_table(core, ready))


# BAD RUNS

def test_single_wakeup(tmp_path):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, stop=700e-9)),
                 "wakeup.txt: en_core rises at 225.000 ns and falls at 600.000 ns, "
                 "ready rises at 475.000 ns and falls at 550.000 ns, "
                 "where two wake-ups need exactly two rises of each")


def test_ready_never_falls(tmp_path):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, ready_falls=False)),
                 "wakeup.txt: en_core rises at 225.000, 840.000 ns and falls at 600.000 ns, "
                 "ready rises at 475.000 ns and never falls")


def test_ready_never_rises(tmp_path):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, second={"ready": None})),
                 "ready rises at 475.000 ns and falls at 550.000 ns, where two wake-ups")


def test_output_before_enable(tmp_path):
    # The first 20-period window ends 20 periods after the oscillation starts at 840 ns.
    result = run_script("wakeup.py",
                        write_run(tmp_path, second={"amp_tau": 1e-12, "enable": 6e-9}))
    assert_fails(result, "wakeup.txt, wake-up c7_v1000: outd settled at 843.663 ns, "
                         "before en_core rose at 846.000 ns")


@pytest.mark.parametrize("run, options", [
    ("c0_v600", {"first": {"ready": 400e-9}, "power_down": 466.001e-9}),
    ("c7_v1000", {"second": {"ready": 1060e-9}, "stop": 1080e-9}),
])
def test_segment_too_short(tmp_path, run, options):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, **options)),
                 f"wakeup.txt, wake-up {run}: segment ends 240.000 ns after en_core, "
                 "at least 250 ns needed")


def test_no_kick(tmp_path):
    # The negative kick at en_core's fall is still in the file.
    result = run_script("wakeup.py", write_run(tmp_path, kick_floor=0.0, second={"kick_a": 0.0}))
    assert_fails(result, "wakeup.txt, wake-up c7_v1000: no kick in ikick")


def test_standing_kick_current(tmp_path):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, kick_floor=-60e-6)),
                 "wake-up c0_v600: ikick is above 1% of its peak")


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
    replace_field(run / "wakeup.txt", "ready", text, line=300000)
    assert_fails(run_script("wakeup.py", run), f"wakeup.txt:300001: {message}")


def test_short_row(amplitude_run, tmp_path):
    run = copy_run(amplitude_run, tmp_path)
    cut_row(run / "wakeup.txt", line=300000)
    assert_fails(run_script("wakeup.py", run), "wakeup.txt:300001: 8 fields where the header has 9")
