import numpy as np
import pytest

from conftest import (assert_fails, copy_run, cut_row, drop_column,
                      figures, replace_field, run_script, sine, write_table)

CODES = (0, 4, 7)
VTUNE_MV = (200, 600, 1000)
TIME = np.arange(0, 10e-9 + 1e-15, 2e-12)
PUSHING = {  # MHz/V, signed
    (0, 200): 30, (0, 600): -45, (0, 1000): 25,
    (4, 200): -20, (4, 600): 35, (4, 1000): 40,
    (7, 200): 15, (7, 600): 22, (7, 1000): -50,
}
WORST = {"first": (0, 200), "last": (7, 1000)}


def write_run(folder, pushing=PUSHING, dead=None):
    for (code, vtune), slope in pushing.items():
        centre = 6200 - 60 * code - 0.4 * vtune
        for supply in (1140, 1260):
            path = folder / f"pushing_c{code}_v{vtune}_s{supply}.txt"
            freq = centre + slope * (supply - 1200) / 1000
            outd = sine(TIME, freq * 1e6, 0.5)
            if (code, vtune, supply) == dead:
                outd = sine(TIME, freq * 1e6, 0.05) * np.exp(-TIME / 2e-9)
            write_table(path, {"time": TIME, "outd": outd, "idd": np.full_like(TIME, 8e-3)})
    return folder


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("pushing"))


def test_plain_run(plain):
    result = figures(run_script("pushing.py", plain))
    for (code, vtune), slope in PUSHING.items():
        assert result[f"pushing_c{code}_v{vtune}"] == pytest.approx(abs(slope), abs=0.1)
    assert result["pushing_c0_mhz_per_v"] == pytest.approx(45, abs=0.1)
    assert result["pushing_c4_mhz_per_v"] == pytest.approx(40, abs=0.1)
    assert result["pushing_c7_mhz_per_v"] == pytest.approx(50, abs=0.1)
    assert result["pushing_mhz_per_v"] == pytest.approx(50, abs=0.1)
    assert result["dead_points"] == 0


@pytest.mark.parametrize("order, slope", [("first", -85), ("last", 85)])
def test_worst_point(tmp_path, order, slope):
    pushing = dict(PUSHING)
    pushing[WORST[order]] = slope
    result = figures(run_script("pushing.py", write_run(tmp_path, pushing)))
    code = WORST[order][0]
    assert result[f"pushing_c{code}_mhz_per_v"] == pytest.approx(85, abs=0.1)
    assert result["pushing_c4_mhz_per_v"] == pytest.approx(40, abs=0.1)
    assert result["pushing_mhz_per_v"] == pytest.approx(85, abs=0.1)


def test_dead_point(tmp_path):
    result = figures(run_script("pushing.py", write_run(tmp_path, dead=(4, 600, 1260))))
    assert result["pushing_c4_v600"] == 1e6
    assert result["pushing_c4_mhz_per_v"] == 1e6
    assert result["pushing_mhz_per_v"] == 1e6
    assert result["pushing_c4_v1000"] == pytest.approx(40, abs=0.1)
    assert result["pushing_c7_mhz_per_v"] == pytest.approx(50, abs=0.1)
    assert result["dead_points"] == 1


# BAD RUNS

def test_missing_file(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    (run / "pushing_c7_v600_s1140.txt").unlink()
    assert_fails(run_script("pushing.py", run), "pushing_c7_v600_s1140.txt: cannot read")


def test_missing_column(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    drop_column(run / "pushing_c0_v1000_s1260.txt", "outd")
    assert_fails(run_script("pushing.py", run), "missing column outd")


def test_text_in_field(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    replace_field(run / "pushing_c4_v200_s1140.txt", "outd", "0.1V", line=4500)
    assert_fails(run_script("pushing.py", run), "'0.1V' is not a number")


def test_short_row(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    cut_row(run / "pushing_c4_v200_s1260.txt", line=4500)
    assert_fails(run_script("pushing.py", run), "2 fields where the header has 3")
