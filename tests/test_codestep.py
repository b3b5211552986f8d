import numpy as np
import pytest

from conftest import (assert_fails, drop_column, figures, replace_field, run_script, sine,
                      write_table)

TIME = np.arange(0, 60e-9 + 1e-15, 2e-12)


def node(dip, floor, swing=0.5):
    # Swings about 0.3 V; before 40 ns its low peaks reach dip, afterwards floor.
    low = np.where(TIME < 40e-9, dip, floor)
    return low + swing * (1 + np.sin(2 * np.pi * 12e9 * TIME))


def stress(before, after, sign=1.0):
    # Device voltage at 2f whose peak is before until 10 ns and after from then on
    peak = np.where(TIME < 10e-9, before, after)
    return sign * peak * np.sin(2 * np.pi * 12e9 * TIME) ** 2


def write_run(folder, columns=None, dead=False, stop=None):
    time = TIME if stop is None else TIME[TIME <= stop]
    outd = sine(time, 6000e6, 0.05 if dead else 0.6)
    if dead:
        outd = outd * np.exp(-time / 5e-9)
    data = {"time": time, "outd": outd, "tankd": 1.4 * outd}
    for name, values in (columns or {"st_pair_gd": stress(1.8, 1.2),
                                     "st_sw0_ga": stress(0.4, 1.35, -1.0),
                                     "fl_sw0_a": node(-0.45, -0.10),
                                     "fl_sw2_b": node(-0.30, -0.16)}).items():
        data[name] = values[:len(time)]
    write_table(folder / "codestep.txt", data)
    return folder


@pytest.mark.parametrize("order", ["first", "last"])
def test_floors(tmp_path, order):
    columns = {"fl_sw0_a": node(-0.45, -0.10), "fl_sw2_b": node(-0.30, -0.16)}
    if order == "last":
        columns = {"fl_sw0_a": node(-0.30, -0.16), "fl_sw2_b": node(-0.45, -0.10)}
    columns["st_pair_gd"] = stress(0.5, 1.1)
    result = figures(run_script("codestep.py", write_run(tmp_path, columns)))
    assert result["node_floor_v"] == pytest.approx(-0.16, abs=1e-3)
    assert result["step_floor_v"] == pytest.approx(-0.45, abs=1e-3)
    assert result["final_freq_mhz"] == pytest.approx(6000, abs=0.1)
    assert result["dead_points"] == 0


def test_stress_after_step(tmp_path):
    # The larger stress before the step belongs to code 7 and is left out.
    result = figures(run_script("codestep.py", write_run(tmp_path)))
    assert result["stress_pair_gd_v"] == pytest.approx(1.2, abs=1e-3)
    assert result["stress_sw0_ga_v"] == pytest.approx(1.35, abs=1e-3)
    assert result["stress_peak_v"] == pytest.approx(1.35, abs=1e-3)
    assert result["node_floor_v"] == pytest.approx(-0.16, abs=1e-3)


@pytest.mark.parametrize("order", ["first", "last"])
def test_stress_peak_order(tmp_path, order):
    columns = {"st_buf_gs_p": stress(0.2, 1.45), "st_tail_ds": stress(0.2, 0.9, -1.0),
               "fl_sw1_a": node(-0.2, -0.05)}
    if order == "last":
        columns["st_buf_gs_p"], columns["st_tail_ds"] = stress(0.2, 0.9), stress(0.2, 1.45, -1.0)
    result = figures(run_script("codestep.py", write_run(tmp_path, columns)))
    assert result["stress_peak_v"] == pytest.approx(1.45, abs=1e-3)


def test_dead_tone(tmp_path):
    result = figures(run_script("codestep.py", write_run(tmp_path, dead=True)))
    assert result["dead_points"] == 1
    assert result["final_freq_mhz"] == -1


def test_short_run(tmp_path):
    assert_fails(run_script("codestep.py", write_run(tmp_path, stop=42e-9)),
                 "run ends within 5 ns of the step")


def test_no_floor_column(tmp_path):
    assert_fails(run_script("codestep.py", write_run(tmp_path, {"st_pair": node(0, 0)})),
                 "no fl_ column")


def test_no_stress_column(tmp_path):
    assert_fails(run_script("codestep.py", write_run(tmp_path, {"fl_sw0_a": node(0, 0)})),
                 "no st_ column")


def test_missing_file(tmp_path):
    assert_fails(run_script("codestep.py", tmp_path), "codestep.txt: cannot read")


def test_missing_column(tmp_path):
    run = write_run(tmp_path)
    drop_column(run / "codestep.txt", "outd")
    assert_fails(run_script("codestep.py", run), "missing column outd")


def test_garbled_stress(tmp_path):
    run = write_run(tmp_path)
    replace_field(run / "codestep.txt", "st_sw0_ga", "nan", line=30000)
    assert_fails(run_script("codestep.py", run), "codestep.txt:30001: value 'nan' is not finite")
