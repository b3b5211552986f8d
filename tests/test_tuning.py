import numpy as np
import pytest

from conftest import (assert_fails, copy_run, cut_row, drop_column, figures, replace_field,
                      run_script, sine, write_table)

CODES = range(8)
TOP_MHZ = [6250, 6160, 6070, 5980, 5890, 5800, 5710, 5620]
SPAN_MHZ = 200
TIME = np.arange(0, 10e-9 + 1e-15, 2e-12)
WORST = {"first": (0, 200), "last": (7, 1000)}


def plan(order=None):
    freq = {}
    for code in CODES:
        freq[code, 200] = TOP_MHZ[code]
        freq[code, 1000] = TOP_MHZ[code] - SPAN_MHZ
    if order == "first":
        freq[0, 1000] += 60
    if order == "last":
        freq[6, 1000] += 60
    return freq


def spike(signal, at, value):
    signal = signal.copy()
    signal[np.argmin(abs(TIME - at))] = value
    return signal


def write_point(path, freq_mhz, amplitude=0.6, idd=8e-3, tank_spike=0.0, sw_a_spike=0.0,
                sw_b_spike=0.0):
    early = TIME < 5e-9
    if freq_mhz is None:
        outd = sine(TIME, 5800e6, 0.05) * np.exp(-TIME / 1e-9)
        tankd = 1.4 * outd
    else:
        # a different tone before the window, which must not be measured
        outd = np.where(early, sine(TIME, (freq_mhz + 300) * 1e6, 1.5 * amplitude),
                        sine(TIME, freq_mhz * 1e6, amplitude))
        tankd = 1.4 * sine(TIME, freq_mhz * 1e6, amplitude)
    if tank_spike:
        tankd = spike(tankd, 1e-9, tank_spike)
    sw_a = spike(np.full_like(TIME, 0.05), 2e-9, sw_a_spike or 0.05)
    sw_b = spike(spike(np.full_like(TIME, 0.1), 3e-9, -1.5), 2e-9, sw_b_spike or 0.1)
    write_table(path, {"time": TIME, "outd": outd, "tankd": tankd,
                       "idd": np.where(early, 2.5 * idd, idd), "vdd": np.full_like(TIME, 1.2),
                       "sw_a": sw_a, "sw_b": sw_b})


def write_run(folder, freq, worst=None, swap=False):
    for (code, vtune), value in freq.items():
        special = (code, vtune) == worst
        options = {}
        if special:
            options = {"amplitude": 0.3, "idd": 9e-3, "tank_spike": -1.9,
                       "sw_a_spike" if code == 0 else "sw_b_spike": 1.31}
        name_vtune = {200: 1000, 1000: 200}[vtune] if swap else vtune
        write_point(folder / f"tuning_c{code}_v{name_vtune}.txt", value, **options)
    return folder


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("tuning"), plan())


@pytest.mark.parametrize("order", ["first", "last"])
def test_band_plan(tmp_path, order):
    result = figures(run_script("tuning.py", write_run(tmp_path, plan(order), WORST[order])))

    # all 16 points by name
    for (code, vtune), value in plan(order).items():
        assert result[f"f_c{code}_v{vtune}_mhz"] == pytest.approx(value, abs=0.1)
        swing = 600 if (code, vtune) == WORST[order] else 1200
        assert result[f"swing_c{code}_v{vtune}_mvpp"] == pytest.approx(swing, abs=1.5)

    # band plan worked by hand from TOP_MHZ
    assert result["bracket_mhz"] == pytest.approx(305, abs=0.2)
    assert result["band_margin_mhz"] == pytest.approx(15, abs=0.2)
    assert result["overlap_mhz"] == pytest.approx(50, abs=0.2)

    # worst point put first or last
    assert result["swing_mvpp"] == pytest.approx(600, abs=1.5)
    assert result["power_mw"] == pytest.approx(1.2 * 9.0, abs=1e-3)
    assert result["pair_vgd_peak_v"] == pytest.approx(1.9, abs=1e-6)
    assert result["switch_node_peak_v"] == pytest.approx(1.31, abs=1e-6)
    assert result["dead_points"] == 0


def test_plain_run(plain):
    result = figures(run_script("tuning.py", plain))
    assert result["overlap_mhz"] == pytest.approx(110, abs=0.2)
    assert result["power_mw"] == pytest.approx(9.6, abs=1e-3)
    assert result["pair_vgd_peak_v"] == pytest.approx(0.84, abs=1e-3)
    assert result["switch_node_peak_v"] == pytest.approx(0.1, abs=1e-6)
    assert result["swing_mvpp"] == pytest.approx(1200, abs=1.5)


def test_signoff_dir_is_default(plain):
    result = figures(run_script("tuning.py", signoff_dir=plain))
    assert result["band_margin_mhz"] == pytest.approx(15, abs=0.2)


def test_swapped_vtune_is_caught(tmp_path):
    result = run_script("tuning.py", write_run(tmp_path, plan(), swap=True))
    assert_fails(result, "wrong sign")


def test_dead_point(tmp_path):
    freq = plan()
    freq[3, 1000] = None
    result = figures(run_script("tuning.py", write_run(tmp_path, freq)))
    assert result["f_c3_v1000_mhz"] == -1
    assert result["f_c3_v200_mhz"] == pytest.approx(5980, abs=0.1)
    assert result["dead_points"] == 1
    for name in ("bracket_mhz", "band_margin_mhz", "overlap_mhz"):
        assert result[name] == -1000
    assert result["swing_mvpp"] < 50


def test_bands_that_miss(tmp_path):
    freq = {key: value + 500 for key, value in plan().items()}
    result = figures(run_script("tuning.py", write_run(tmp_path, freq)))
    assert result["bracket_mhz"] == pytest.approx(-195, abs=0.2)
    assert result["band_margin_mhz"] == pytest.approx(-195, abs=0.2)
    assert result["overlap_mhz"] == pytest.approx(110, abs=0.2)


# BAD RUNS

def test_missing_file(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    (run / "tuning_c5_v1000.txt").unlink()
    assert_fails(run_script("tuning.py", run), "tuning_c5_v1000.txt: cannot read")


def test_missing_column(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    drop_column(run / "tuning_c2_v200.txt", "sw_b")
    assert_fails(run_script("tuning.py", run), "missing column sw_b")


def test_text_in_field(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    replace_field(run / "tuning_c7_v200.txt", "idd", "8.0e-3mA", line=4000)
    assert_fails(run_script("tuning.py", run), "is not a number")


def test_short_row(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    cut_row(run / "tuning_c0_v1000.txt", line=4000)
    assert_fails(run_script("tuning.py", run), "6 fields where the header has 7")


def test_no_folder():
    assert_fails(run_script("tuning.py"), "SIGNOFF_DIR")
