import numpy as np
import pytest

from conftest import (assert_fails, copy_run, cut_row, drop_column,
                      figures, replace_field, run_script, write_table)

CODES = range(8)
VTUNE_MV = (200, 400, 600, 1000)
FREQ = np.linspace(4e9, 8e9, 101)
INDUCTANCE = 0.4e-9
WORST = {"first": (0, 200), "last": (7, 1000), "mid_low": (3, 400), "mid_high": (5, 600)}
TUNING_MHZ = {200: 0, 400: 70, 600: 115, 1000: 150}


def resonance_mhz(code, vtune):
    return 6300 - 70 * code - TUNING_MHZ[vtune]


def write_point(path, f_res_mhz, gm=3.5e-3, g_line=0.8e-3, g_buf=0.3e-3, g_off=0.1e-3,
                susceptance_offset=0.0):
    omega = 2 * np.pi * FREQ
    capacitance = 1 / ((2 * np.pi * f_res_mhz * 1e6) ** 2 * INDUCTANCE)
    ratio = FREQ / (f_res_mhz * 1e6)
    write_table(path, {
        "frequency": FREQ,
        "yline_re": g_line * ratio ** 2,
        "yline_im": omega * 0.5 * capacitance - 1 / (omega * INDUCTANCE) + susceptance_offset,
        "ybuf_re": np.full_like(FREQ, g_buf),
        "ybuf_im": omega * 0.2 * capacitance,
        "yon_re": -gm * ratio,
        "yon_im": omega * 0.3 * capacitance,
        "yoff_re": np.full_like(FREQ, g_off),
        "yoff_im": omega * 0.25 * capacitance,
    })


def write_run(folder, worst=None, **options):
    for code in CODES:
        for vtune in VTUNE_MV:
            point = dict(options, gm=2.3e-3) if (code, vtune) == worst else options
            write_point(folder / f"startup_c{code}_v{vtune}.txt", resonance_mhz(code, vtune),
                        **point)
    return folder


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("startup"))


@pytest.mark.parametrize("order", ["first", "last", "mid_low", "mid_high"])
def test_margin(tmp_path, order):
    result = figures(run_script("startup.py", write_run(tmp_path, WORST[order])))
    for code in CODES:
        for vtune in VTUNE_MV:
            f_res = resonance_mhz(code, vtune)
            assert result[f"f_res_c{code}_v{vtune}_mhz"] == pytest.approx(f_res, abs=0.05)
            # (gm + g_off) / (g_line + g_buf + g_off), all in mS
            margin = 2.0 if (code, vtune) == WORST[order] else 3.0
            assert result[f"margin_c{code}_v{vtune}"] == pytest.approx(margin, abs=1e-3)
    assert result["margin"] == pytest.approx(2.0, abs=1e-3)


def test_core_without_gain(tmp_path):
    result = figures(run_script("startup.py", write_run(tmp_path, gm=-0.8e-3, g_off=0.5e-3)))
    assert result["margin_c5_v200"] == pytest.approx(-0.3 / 1.6, abs=1e-3)
    assert result["margin"] == pytest.approx(-0.3 / 1.6, abs=1e-3)


def test_no_resonance(tmp_path):
    result = run_script("startup.py", write_run(tmp_path, susceptance_offset=1.0))
    assert_fails(result, "crosses zero 0 times")


def test_two_resonances(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "startup_c4_v1000.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    index = header.index("yline_im")
    for number in range(1, 15):
        fields = lines[number].split()
        fields[index] = "1.0e+00"
        lines[number] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_script("startup.py", tmp_path), "crosses zero 2 times")


def test_lossless_tank_is_refused(tmp_path):
    result = run_script("startup.py", write_run(tmp_path, g_off=-1.2e-3))
    assert_fails(result, "is not positive")


# BAD RUNS

def test_missing_file(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    (run / "startup_c3_v200.txt").unlink()
    assert_fails(run_script("startup.py", run), "startup_c3_v200.txt: cannot read")


def test_missing_middle_point(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    (run / "startup_c7_v600.txt").unlink()
    assert_fails(run_script("startup.py", run), "startup_c7_v600.txt: cannot read")


def test_missing_column(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    drop_column(run / "startup_c6_v1000.txt", "yoff_re")
    assert_fails(run_script("startup.py", run), "missing column yoff_re")


def test_text_in_field(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    replace_field(run / "startup_c0_v200.txt", "ybuf_im", "NA", line=50)
    assert_fails(run_script("startup.py", run), "'NA' is not a number")


def test_short_row(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    cut_row(run / "startup_c1_v200.txt", line=50)
    assert_fails(run_script("startup.py", run), "8 fields where the header has 9")


def test_transient_file_is_refused(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    text = (run / "startup_c2_v200.txt").read_text().replace("frequency", "time", 1)
    (run / "startup_c2_v200.txt").write_text(text)
    assert_fails(run_script("startup.py", run), "expected 'frequency'")
