import shutil

import numpy as np
import pytest

from conftest import GARBLED, assert_fails, figures, run_script, write_table

SPAN_S = 100e-6


def write_point(path, floor_ua):
    # dense samples early in the last half, so an unweighted mean reads low
    time = np.unique(np.concatenate((np.linspace(0, 49.7e-6, 300),
                                     np.linspace(50.3e-6, 60e-6, 2000),
                                     np.linspace(60e-6, SPAN_S, 9))))
    idd = (floor_ua + 0.2 * time / SPAN_S) * 1e-6 + 50e-6 * np.exp(-time / 2e-6)
    write_table(path, {"time": time, "idd": idd})


@pytest.mark.parametrize("floors, worst", [((0.65, 0.35), "c0"), ((0.35, 0.65), "c7")])
def test_mean_of_last_half(tmp_path, floors, worst):
    for code, floor in zip((0, 7), floors):
        write_point(tmp_path / f"powerdown_c{code}.txt", floor)
    result = figures(run_script("powerdown.py", tmp_path))

    # floor plus the ramp averaged over its last half, 0.2 uA * 3/4
    assert result["idd_c0_ua"] == pytest.approx(floors[0] + 0.15, abs=1e-3)
    assert result["idd_c7_ua"] == pytest.approx(floors[1] + 0.15, abs=1e-3)
    assert result["idd_ua"] == pytest.approx(0.8, abs=1e-3)
    assert result[f"idd_{worst}_ua"] == result["idd_ua"]


def test_hand_written_run(tmp_path, cases):
    for code in (0, 7):
        shutil.copy(cases / "good.txt", tmp_path / f"powerdown_c{code}.txt")

    # (0.5 * 0.5 + 1.0 * 1.0 + 1.5 * 1.0) / 2.5 us
    result = figures(run_script("powerdown.py", signoff_dir=tmp_path))
    assert result == {"idd_c0_ua": 1.1, "idd_c7_ua": 1.1, "idd_ua": 1.1}


@pytest.mark.parametrize("case, message", GARBLED)
def test_bad_file(tmp_path, cases, case, message):
    shutil.copy(cases / "good.txt", tmp_path / "powerdown_c0.txt")
    shutil.copy(cases / case, tmp_path / "powerdown_c7.txt")
    assert_fails(run_script("powerdown.py", tmp_path), message)


def test_missing_file(tmp_path, cases):
    shutil.copy(cases / "good.txt", tmp_path / "powerdown_c7.txt")
    assert_fails(run_script("powerdown.py", tmp_path), "powerdown_c0.txt: cannot read")


def test_no_folder():
    assert_fails(run_script("powerdown.py"), "SIGNOFF_DIR")


def test_folder_not_found(tmp_path):
    assert_fails(run_script("powerdown.py", tmp_path / "absent"), "not a folder")
