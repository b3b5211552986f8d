import numpy as np
import pytest

import wakeup
from conftest import (assert_fails, copy_run, cut_row, drop_column,
                      figures, replace_field, run_script, write_table)

T_CORE = 20e-9
T_READY = 200e-9
TIME = np.arange(0, T_READY + 50e-9 + 1e-15, 2e-12)
VDD = 1.08
FINAL_MHZ = 5800.0
FINAL_AMP = 0.3
DB_1 = 10 ** (-1 / 20)


def gauss(centre, width):
    return np.exp(-0.5 * ((TIME - centre) / width) ** 2)


def logic(edge):
    if edge is None:
        return np.zeros_like(TIME)
    return VDD * np.clip((TIME - edge + 1e-9) / 2e-9, 0, 1)


def chirp_cycles(start, stop, step, tau):
    return step * tau * (np.exp(-start / tau) - np.exp(-stop / tau))


def write_run(folder, amp_tau=20e-9, step_hz=0.0, freq_tau=20e-9, dead=False, t_ready=T_READY,
              kick_a=2e-3, kick_floor=10e-6, enable=T_CORE, kick_tank=0.8e-3):
    since = np.maximum(TIME - T_CORE, 0)
    phase = 2 * np.pi * (FINAL_MHZ * 1e6 * since + chirp_cycles(0, since, step_hz, freq_tau))
    envelope = FINAL_AMP * (1 - np.exp(-since / amp_tau))
    if dead:
        envelope = 0.05 * np.exp(-since / 5e-9) * (TIME > T_CORE)
    outd = envelope * np.sin(phase)

    # kick pulse at 10 ns over a small floor, and tank bumps inside and outside its window
    ikick = kick_floor + kick_a * np.clip(1 - abs(TIME - 10.025e-9) / 30e-12, 0, 0.85) / 0.85
    if not kick_a:
        ikick = np.zeros_like(TIME)
    tankd = (1.3 * outd - kick_tank * gauss(10.06e-9, 10e-12)
             + 5e-3 * gauss(9.8e-9, 10e-12) + 3e-3 * gauss(10.2e-9, 10e-12))

    tailbias = (0.65 + 0.25 * gauss(T_CORE - 10e-9, 1e-9) - 0.035 * gauss(T_CORE + 40e-9, 5e-9)
                - 0.1 * gauss(T_CORE + 130e-9, 5e-9))
    write_table(folder / "wakeup.txt", {
        "time": TIME, "outd": outd, "tankd": tankd, "tailbias": tailbias,
        "en_core": logic(enable), "en_buf": logic(T_CORE + 5e-9), "ready": logic(t_ready),
        "ikick": ikick, "vdd": np.full_like(TIME, VDD)})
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


def test_amplitude_settling(amplitude_result):
    early, late = envelope_settle(20e-9, FINAL_MHZ * 1e6, 2e-12)
    assert early * 1e9 - 0.002 <= amplitude_result["settle_ns"] <= late * 1e9 + 0.002
    assert amplitude_result["ready_margin_ns"] == pytest.approx(
        180 - amplitude_result["settle_ns"], abs=0.002)


def test_final_state_and_edges(amplitude_result):
    assert amplitude_result["t_core_ns"] == pytest.approx(20, abs=0.005)
    assert amplitude_result["t_ready_ns"] == pytest.approx(200, abs=0.005)
    assert amplitude_result["final_freq_mhz"] == pytest.approx(FINAL_MHZ, abs=0.1)
    assert amplitude_result["final_amp_mv"] == pytest.approx(300, abs=0.5)


def test_kick(amplitude_result):
    assert amplitude_result["kick_mv"] == pytest.approx(0.8, abs=0.005)


def test_kick_over_limit_fails_the_row(tmp_path):
    result = figures(run_script("wakeup.py", write_run(tmp_path, kick_tank=1.5e-3)))
    assert result["kick_mv"] == pytest.approx(1.5, abs=0.005)
    assert result["settle_ns"] == 1e6
    assert result["ready_margin_ns"] == -1e6


def test_tailbias_dip(amplitude_result):
    assert amplitude_result["tailbias_dip_mv"] == pytest.approx(35, abs=0.01)


def test_frequency_settling(tmp_path):
    step_hz, tau = 200e6, 20e-9
    result = figures(run_script("wakeup.py", write_run(tmp_path, amp_tau=4e-9, step_hz=step_hz,
                                                       freq_tau=tau)))

    # end of the first 20-period window whose mean lies within 1 MHz of the final one
    end = TIME[-1] - T_CORE
    residual = chirp_cycles(end - 20 / (FINAL_MHZ * 1e6), end, step_hz, tau) * FINAL_MHZ / 20
    width = 20 / (FINAL_MHZ * 1e6 + 1e6 + residual)
    chirp = step_hz * tau * (np.exp(width / tau) - 1) / width
    settle_ns = tau * np.log(chirp / (1e6 + residual)) * 1e9
    period_ns = 1e3 / FINAL_MHZ
    assert settle_ns - 0.01 <= result["settle_ns"] <= settle_ns + period_ns + 0.01
    assert result["ready_margin_ns"] == pytest.approx(180 - result["settle_ns"], abs=0.002)
    assert result["final_freq_mhz"] == pytest.approx(FINAL_MHZ, abs=0.1)


def test_dead_output_never_settles(tmp_path):
    result = figures(run_script("wakeup.py", write_run(tmp_path, dead=True)))
    assert result["settle_ns"] == 1e6
    assert result["ready_margin_ns"] == -1e6
    assert result["final_freq_mhz"] == -1
    assert result["final_amp_mv"] < 1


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


# BAD RUNS

def test_output_before_enable(tmp_path):
    result = run_script("wakeup.py", write_run(tmp_path, amp_tau=1e-12, enable=60e-9))
    assert_fails(result, "before en_core rose")


def test_ready_never_rises(tmp_path):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, t_ready=None)), "ready never rises")


def test_no_kick(tmp_path):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, kick_a=0.0)), "no kick")


def test_standing_kick_current(tmp_path):
    assert_fails(run_script("wakeup.py", write_run(tmp_path, kick_floor=-60e-6)),
                 "kick cannot be told apart")


def test_missing_file(tmp_path):
    assert_fails(run_script("wakeup.py", tmp_path), "wakeup.txt: cannot read")


@pytest.mark.parametrize("column", ["tailbias", "ikick", "vdd"])
def test_missing_column(amplitude_run, tmp_path, column):
    run = copy_run(amplitude_run, tmp_path)
    drop_column(run / "wakeup.txt", column)
    assert_fails(run_script("wakeup.py", run), f"missing column {column}")


def test_text_in_field(amplitude_run, tmp_path):
    run = copy_run(amplitude_run, tmp_path)
    replace_field(run / "wakeup.txt", "ready", "high", line=90000)
    assert_fails(run_script("wakeup.py", run), "'high' is not a number")


def test_short_row(amplitude_run, tmp_path):
    run = copy_run(amplitude_run, tmp_path)
    cut_row(run / "wakeup.txt", line=90000)
    assert_fails(run_script("wakeup.py", run), "8 fields where the header has 9")
