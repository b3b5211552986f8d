import numpy as np
import pytest

from conftest import assert_fails, figures, run_script, write_table

STEP = 2e-12
START = 2.8e-9
FINAL_MHZ = 6088.0
DRIFT_MHZ = 6.0
TAU = 10e-9
ENDS_NS = (8, 15, 30, 60)


def write_run(folder, end=60e-9, amplitude=0.4, dead_after=None):
    time = START + np.arange(round((end - START) / STEP) + 1) * STEP
    cycles = FINAL_MHZ * 1e6 * time + DRIFT_MHZ * 1e6 * TAU * (1 - np.exp(-time / TAU))
    envelope = np.full_like(time, amplitude)
    if dead_after is not None:
        envelope[time > dead_after] = 0.01
    outd = envelope * np.sin(2 * np.pi * cycles)
    write_table(folder / "tuning_long.txt", {"time": time, "outd": outd, "tankd": 1.3 * outd})
    return folder


def window_mhz(end_ns):
    # mean frequency over the 5 ns before end_ns
    start, stop = (end_ns - 5) * 1e-9, end_ns * 1e-9
    return FINAL_MHZ + DRIFT_MHZ * TAU * (np.exp(-start / TAU) - np.exp(-stop / TAU)) / 5e-9


def test_windows(tmp_path):
    result = figures(run_script("tuning_long.py", write_run(tmp_path)))
    for end_ns in ENDS_NS:
        assert result[f"freq_{end_ns}ns_mhz"] == pytest.approx(window_mhz(end_ns), abs=0.05)
    assert result["drift_8ns_mhz"] == pytest.approx(window_mhz(8) - window_mhz(60), abs=0.05)
    assert result["drift_8ns_mhz"] > 2


def test_short_run(tmp_path):
    assert_fails(run_script("tuning_long.py", write_run(tmp_path, end=30e-9)),
                 "run ends at 30.000 ns, not 60 ns")


def test_dead_window(tmp_path):
    assert_fails(run_script("tuning_long.py", write_run(tmp_path, dead_after=20e-9)),
                 "window ending at 30 ns: 20.0 mVpp, no oscillation")
