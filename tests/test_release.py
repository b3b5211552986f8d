import numpy as np
import pytest

from conftest import assert_fails, drop_column, figures, run_script, write_table

STEP = 20e-9
START, RELEASE, END = 20e-9, 345e-9, 80e-6
TAU = 12e-6
FINAL = 0.7266


def write_run(folder, jump, before=0.05e-3, end=END, fast_falls=1):
    # fine around the edges, as the simulator steps there, and coarse after
    time = np.concatenate((np.arange(0.0, 1e-6, 0.5e-9), np.arange(1e-6, end + STEP / 2, STEP)))
    after = np.clip(time - RELEASE, 0.0, None)
    # the fine precharge leaves `before`, the release adds `jump`, and both relax with TAU
    tailbias = np.where(time < RELEASE, FINAL + before, FINAL + (before + jump) * np.exp(-after / TAU))
    fast = np.where((time > START) & (time < RELEASE), 1.2, 0.0)
    if fast_falls == 2:
        fast = np.where((time > RELEASE + 1e-6) & (time < RELEASE + 2e-6), 1.2, fast)
    write_table(folder / "release.txt", {
        "time": time, "tailbias": tailbias, "en_bias": np.where(time > START, 1.2, 0.0),
        "bias_fast": fast, "vdd": np.full_like(time, 1.2)})
    return folder


def test_known_step(tmp_path):
    values = figures(run_script("release.py", write_run(tmp_path, 0.1e-3)))
    assert values["release_step_mv"] == pytest.approx(0.15, abs=0.003)
    assert values["before_release_mv"] == pytest.approx(0.05, abs=0.003)
    assert values["tailbias_v"] == pytest.approx(FINAL, abs=2e-5)


def test_sign_and_size(tmp_path):
    down = figures(run_script("release.py", write_run(tmp_path, -0.4e-3, before=0.0)))
    assert down["release_step_mv"] == pytest.approx(0.4, abs=0.005)
    assert down["before_release_mv"] == pytest.approx(0.0, abs=0.003)


def test_short_run_fails(tmp_path):
    assert_fails(run_script("release.py", write_run(tmp_path, 0.1e-3, end=30e-6)), "at least 60 us")


def test_second_fall_fails(tmp_path):
    assert_fails(run_script("release.py", write_run(tmp_path, 0.1e-3, fast_falls=2)), "must fall once")


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, 0.1e-3)
    drop_column(tmp_path / "release.txt", "bias_fast")
    assert_fails(run_script("release.py", tmp_path), "missing column bias_fast")
