import numpy as np
import pytest

from conftest import (assert_fails, copy_run, cut_row, drop_column,
                      figures, replace_field, run_script, sine, write_table)

CODES = (0, 4, 7)
VTUNE_MV = (200, 600, 1000)
RUNS = ("s1140", "s1260", "s1140_ibias105", "s1140_tailup")
TIME = np.arange(0, 10e-9 + 1e-15, 2e-12)
PUSHING = {  # MHz/V, signed
    (0, 200): 30, (0, 600): -45, (0, 1000): 25,
    (4, 200): -20, (4, 600): 35, (4, 1000): 40,
    (7, 200): 15, (7, 600): 22, (7, 1000): -50,
}
WORST = {"first": (0, 200), "last": (7, 1000)}

# The fixture takes 12 mV of the 120 mV source step, so the nominal step reads 10% low.
PIN_V = {"s1140": 1.131, "s1260": 1.239, "s1140_ibias105": 1.1305, "s1140_tailup": 1.1302}
STEP_V = PIN_V["s1260"] - PIN_V["s1140"]
AMP_V = 0.4
IBIAS_UA = 50.0
SPLIT = {"amp_sensitivity": 0.25, "conversion": -40.0, "amp_step": 12e-3,
         "ibias_sensitivity": 20.0}


def write_point(folder, code, vtune, slope, amp_sensitivity, conversion, amp_step,
                ibias_sensitivity, dead=None):
    centre = 6200 - 60 * code - 0.4 * vtune
    # IBIAS moves the amplitude little, the tail step moves it by amp_step
    freq = {"s1140": centre, "s1260": centre + slope * STEP_V,
            "s1140_ibias105": centre + 0.3, "s1140_tailup": centre + conversion * amp_step}
    amp = {"s1140": AMP_V, "s1260": AMP_V + amp_sensitivity * STEP_V,
           "s1140_ibias105": AMP_V + 0.2e-3, "s1140_tailup": AMP_V + amp_step}
    ibias = {"s1140": IBIAS_UA, "s1260": IBIAS_UA + ibias_sensitivity * STEP_V,
             "s1140_ibias105": 1.05 * IBIAS_UA, "s1140_tailup": IBIAS_UA}

    # start-up before the window: larger tank swing, pin droop, bias overshoot
    early = TIME < 4e-9
    for run in RUNS:
        outd = sine(TIME, freq[run] * 1e6, 0.5)
        if (code, vtune, run) == dead:
            outd = sine(TIME, freq[run] * 1e6, 0.05) * np.exp(-TIME / 2e-9)
        tankd = sine(TIME, freq[run] * 1e6, np.where(early, 1.5, 1.0) * amp[run])
        vdd = np.where(early, 1.0, PIN_V[run] + 3e-3 * np.sin(2 * np.pi * 1e9 * TIME))
        current = np.where(early, 3.0, 1.0) * ibias[run] * 1e-6
        write_table(folder / f"pushing_c{code}_v{vtune}_{run}.txt",
                    {"time": TIME, "outd": outd, "tankd": tankd, "vdd": vdd, "ibias": current})


def write_run(folder, pushing=PUSHING, special=None, dead=None):
    for (code, vtune), slope in pushing.items():
        split = dict(SPLIT)
        split.update((special or {}).get((code, vtune), {}))
        write_point(folder, code, vtune, slope, split["amp_sensitivity"], split["conversion"],
                    split["amp_step"], split["ibias_sensitivity"], dead)
    return folder


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("pushing"))


@pytest.fixture(scope="module")
def plain_result(plain):
    return figures(run_script("pushing.py", plain))


def test_plain_run(plain_result):
    result = plain_result
    for (code, vtune), slope in PUSHING.items():
        assert result[f"pushing_c{code}_v{vtune}"] == pytest.approx(abs(slope), abs=0.1)
    assert result["pushing_c0_mhz_per_v"] == pytest.approx(45, abs=0.1)
    assert result["pushing_c4_mhz_per_v"] == pytest.approx(40, abs=0.1)
    assert result["pushing_c7_mhz_per_v"] == pytest.approx(50, abs=0.1)
    assert result["pushing_mhz_per_v"] == pytest.approx(50, abs=0.1)
    assert result["dead_points"] == 0
    assert result["unmeasured_points"] == 0


def test_runs_of_one_point(plain_result):
    result = plain_result
    suffix = "_c4_v600"
    centre = 6200 - 60 * 4 - 0.4 * 600
    assert result[f"f_s1140_mhz{suffix}"] == pytest.approx(centre, abs=0.01)
    assert result[f"f_s1260_mhz{suffix}"] == pytest.approx(centre + 35 * 0.108, abs=0.01)
    assert result[f"f_s1140_ibias105_mhz{suffix}"] == pytest.approx(centre + 0.3, abs=0.01)
    assert result[f"f_s1140_tailup_mhz{suffix}"] == pytest.approx(centre - 0.48, abs=0.01)
    assert result[f"amp_s1140_mv{suffix}"] == pytest.approx(400, abs=0.05)
    assert result[f"amp_s1260_mv{suffix}"] == pytest.approx(427, abs=0.05)
    assert result[f"amp_s1140_ibias105_mv{suffix}"] == pytest.approx(400.2, abs=0.05)
    assert result[f"amp_s1140_tailup_mv{suffix}"] == pytest.approx(412, abs=0.05)
    assert result[f"vdd_s1140_v{suffix}"] == pytest.approx(1.131, abs=1e-5)
    assert result[f"vdd_s1260_v{suffix}"] == pytest.approx(1.239, abs=1e-5)
    assert result[f"ibias_s1140_ua{suffix}"] == pytest.approx(50, abs=1e-3)
    assert result[f"ibias_s1260_ua{suffix}"] == pytest.approx(52.16, abs=1e-3)
    assert result[f"ibias_s1140_ibias105_ua{suffix}"] == pytest.approx(52.5, abs=1e-3)
    assert result[f"ibias_s1140_tailup_ua{suffix}"] == pytest.approx(50, abs=1e-3)

    # split worked by hand: -40 MHz/V x 0.25 V/V = -10 MHz/V borne by the amplitude
    assert result[f"pushing_signed_mhz_per_v{suffix}"] == pytest.approx(35, abs=0.1)
    assert result[f"amplitude_sensitivity{suffix}"] == pytest.approx(0.25, abs=0.002)
    assert result[f"conversion_mhz_per_v{suffix}"] == pytest.approx(-40, abs=0.2)
    assert result[f"amplitude_part_mhz_per_v{suffix}"] == pytest.approx(-10, abs=0.1)
    assert result[f"rest_mhz_per_v{suffix}"] == pytest.approx(45, abs=0.2)
    assert result[f"ibias_sensitivity_ua_per_v{suffix}"] == pytest.approx(20, abs=1e-3)


# Both signs of every term of the split, at the worst point put first or last
CASES = {
    "plus": {"slope": 85, "amp_sensitivity": 0.5, "conversion": -30.0, "amp_step": 8e-3,
             "ibias_sensitivity": -15.0, "part": -15.0, "rest": 100.0},
    "minus": {"slope": -85, "amp_sensitivity": -0.2, "conversion": 60.0, "amp_step": 6e-3,
              "ibias_sensitivity": 25.0, "part": -12.0, "rest": -73.0},
}


@pytest.mark.parametrize("order", ["first", "last"])
@pytest.mark.parametrize("sign", ["plus", "minus"])
def test_worst_point(tmp_path, order, sign):
    case = CASES[sign]
    worst = WORST[order]
    pushing = dict(PUSHING)
    pushing[worst] = case["slope"]
    special = {worst: {name: case[name] for name in SPLIT}}
    result = figures(run_script("pushing.py", write_run(tmp_path, pushing, special)))

    code, vtune = worst
    assert result[f"pushing_c{code}_mhz_per_v"] == pytest.approx(85, abs=0.1)
    assert result["pushing_c4_mhz_per_v"] == pytest.approx(40, abs=0.1)
    assert result["pushing_mhz_per_v"] == pytest.approx(85, abs=0.1)
    assert result["worst_code"] == code
    assert result["worst_vtune_mv"] == vtune

    suffix = f"_c{code}_v{vtune}"
    assert result[f"pushing_signed_mhz_per_v{suffix}"] == pytest.approx(case["slope"], abs=0.1)
    assert result[f"ibias_sensitivity_ua_per_v{suffix}"] == pytest.approx(
        case["ibias_sensitivity"], abs=1e-3)
    for name, value, tolerance in (("conversion_mhz_per_v", case["conversion"], 0.3),
                                   ("amplitude_sensitivity", case["amp_sensitivity"], 0.002),
                                   ("amplitude_part_mhz_per_v", case["part"], 0.2),
                                   ("rest_mhz_per_v", case["rest"], 0.3)):
        assert result[f"worst_{name}"] == pytest.approx(value, abs=tolerance)
        assert result[f"{name}{suffix}"] == result[f"worst_{name}"]


def test_dead_point(tmp_path):
    result = figures(run_script("pushing.py", write_run(tmp_path, dead=(4, 600, "s1260"))))
    assert result["pushing_c4_v600"] == 1e6
    assert result["pushing_c4_mhz_per_v"] == 1e6
    assert result["pushing_mhz_per_v"] == 1e6
    assert result["f_s1260_mhz_c4_v600"] == -1
    assert result["pushing_c4_v1000"] == pytest.approx(40, abs=0.1)
    assert result["pushing_c7_mhz_per_v"] == pytest.approx(50, abs=0.1)
    assert result["dead_points"] == 1
    assert "conversion_mhz_per_v_c4_v600" not in result
    assert "worst_conversion_mhz_per_v" not in result


@pytest.mark.parametrize("run", ["s1140_ibias105", "s1140_tailup"])
def test_dead_side_run(tmp_path, run):
    result = figures(run_script("pushing.py", write_run(tmp_path, dead=(0, 200, run))))
    assert result["pushing_c0_v200"] == 1e6
    assert result["dead_points"] == 1


@pytest.mark.parametrize("point, worst", [((4, 600), False), ((7, 1000), True)])
def test_amplitude_step_too_small(tmp_path, point, worst):
    special = {point: {"amp_step": 0.4e-3}}
    result = run_script("pushing.py", write_run(tmp_path, special=special))
    values = figures(result)
    assert values["unmeasured_points"] == 1
    suffix = f"_c{point[0]}_v{point[1]}"
    assert "conversion gain is not measured" in result.stderr
    for name in ("conversion_mhz_per_v", "amplitude_part_mhz_per_v", "rest_mhz_per_v"):
        assert f"{name}{suffix}" not in values
        assert (f"worst_{name}" in values) != worst
    assert values[f"amplitude_sensitivity{suffix}"] == pytest.approx(0.25, abs=0.002)
    assert values["worst_amplitude_sensitivity"] == pytest.approx(0.25, abs=0.002)
    assert values["pushing_mhz_per_v"] == pytest.approx(50, abs=0.1)


# BAD RUNS

def test_supply_not_stepped(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    source = run / "pushing_c0_v600_s1140.txt"
    (run / "pushing_c0_v600_s1260.txt").write_bytes(source.read_bytes())
    assert_fails(run_script("pushing.py", run),
                 "pushing_c0_v600_s1260.txt: vdd is 0.00 mV above the s1140 run")


@pytest.mark.parametrize("name", ["s1140_ibias105", "s1140_tailup"])
def test_missing_file(plain, tmp_path, name):
    run = copy_run(plain, tmp_path)
    (run / f"pushing_c7_v600_{name}.txt").unlink()
    assert_fails(run_script("pushing.py", run), f"pushing_c7_v600_{name}.txt: cannot read")


@pytest.mark.parametrize("column", ["outd", "tankd", "vdd", "ibias"])
def test_missing_column(plain, tmp_path, column):
    run = copy_run(plain, tmp_path)
    drop_column(run / "pushing_c0_v1000_s1260.txt", column)
    assert_fails(run_script("pushing.py", run), f"missing column {column}")


def test_text_in_field(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    replace_field(run / "pushing_c4_v200_s1140.txt", "ibias", "50uA", line=4500)
    assert_fails(run_script("pushing.py", run), "'50uA' is not a number")


def test_short_row(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    cut_row(run / "pushing_c4_v200_s1260.txt", line=4500)
    assert_fails(run_script("pushing.py", run), "4 fields where the header has 5")
