import importlib.util
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import FIGURE, ROOT

SCRIPT = ROOT / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# Layer numbers as the kit's sg13g2.lyp gives them
KIT_LAYERS = {
    "Activ.drawing": (1, 0), "pSD.drawing": (14, 0), "nSD.block": (7, 21),
    "NWell.drawing": (31, 0), "PWell.block": (46, 21), "Cont.drawing": (6, 0),
    "IND.drawing": (27, 0), "Metal1.drawing": (8, 0), "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0), "Metal4.drawing": (50, 0), "Metal5.drawing": (67, 0),
    "TopMetal1.drawing": (126, 0), "TopMetal2.drawing": (134, 0)}

# Rule, layer, space, width, run, as the kit's rule document gives them
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
WIDE_RULES += [(f"M{n}.{rule}", f"Metal{n}", space, width, run) for rule, space, width, run
               in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0)) for n in range(2, 6)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]
COUNT = {rule[0]: rule[0].lower().replace(".", "_") + "_violations" for rule in WIDE_RULES}
COUNTS = ["lu_b_violations"] + list(COUNT.values())
NARROW = {"Metal1": 0.16, "TopMetal2": 2.0}  # minimum widths; 0.2 on Metal2 to Metal5
STEP = 0.01

# A contacted substrate tie at the origin
TIE = {"Activ.drawing": [(0, 0, 1, 1)], "pSD.drawing": [(0, 0, 1, 1)],
       "Cont.drawing": [(0.42, 0.42, 0.58, 0.58)]}
LONE_TIE = {"Activ.drawing": [(-60, -60, -59, -59)], "pSD.drawing": [(-60, -60, -59, -59)],
            "Cont.drawing": [(-59.58, -59.58, -59.42, -59.42)]}
WIRE = {"Metal1.drawing": [(-60, 60, -40, 60.16)]}


# DRAWING AND RUNNING

def join(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


def fill(layout, cell, shapes):
    for name, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*KIT_LAYERS[name])).insert(db.DBox(*box))


def draw(path, shapes, cell="vco_core", child=None):
    # child: shapes of a cell placed at an offset in um
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    fill(layout, top, shapes)
    if child:
        part = layout.create_cell("part")
        fill(layout, part, child[0])
        top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(*child[1]))))
    layout.write(str(path))
    return path


def parse(out):
    values = {}
    for line in out.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        assert match[1] not in values, f"{match[1]} printed twice"
        values[match[1]] = float(match[2])
    assert set(values) == set(COUNTS) | {"lu_b_worst_um", "wide_space_violations"}
    return values


def measure(capsys, path, *args):
    code = rules.main([str(path), *args])
    out, err = capsys.readouterr()
    return code, parse(out), err


def check(capsys, path, expected, worst=None):
    # expected: the counts that are not zero
    code, values, err = measure(capsys, path)
    counts = {name: 0 for name in COUNTS}
    counts.update(expected)
    assert {name: values[name] for name in COUNTS} == counts, err
    wide = sum(number for name, number in counts.items() if name != "lu_b_violations")
    assert values["wide_space_violations"] == wide
    if worst is not None:
        assert values["lu_b_worst_um"] == pytest.approx(worst, abs=0.011)
    assert code == (0 if not any(counts.values()) else 1)
    assert len(err.splitlines()) == sum(counts.values()), err
    return values, err


def run_cli(*args, **env):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, timeout=60, env={**os.environ, **env})


def assert_error(capsys, path, message, *args):
    code = rules.main([str(path), *args])
    out, err = capsys.readouterr()
    assert code == 2
    assert out == ""
    assert message in err, err


# LAYER MAP

def test_layer_numbers_are_the_kits():
    assert rules.layer_numbers() == KIT_LAYERS


# LU.B

def test_nplus_at_19_9_um_passes(tmp_path, capsys):
    path = draw(tmp_path / "a.gds", join(TIE, WIRE, {"Activ.drawing": [(2, 0, 20.9, 1)]}))
    check(capsys, path, {}, worst=19.9)


def test_nplus_at_20_1_um_fails(tmp_path, capsys):
    path = draw(tmp_path / "a.gds", join(TIE, WIRE, {"Activ.drawing": [(2, 0, 21.1, 1)]}))
    _, err = check(capsys, path, {"lu_b_violations": 1}, worst=20.1)
    assert "LU.b" in err and "(21,0;21.1,1) um" in err


@pytest.mark.parametrize("far, worst, count", [(0.995, 19.9, 0), (1.005, 20.1, 1)])
def test_only_a_corner_beyond_20_um(tmp_path, capsys, far, worst, count):
    # 3-4-5 diagonal from the tie corner: square or octagon sizing would pass both
    corner = (1 + 12 * far, 1 + 16 * far)
    path = draw(tmp_path / "a.gds", join(TIE, WIRE, {"Activ.drawing": [(1.5, 1.5, *corner)]}))
    check(capsys, path, {"lu_b_violations": count}, worst=worst)


def test_nplus_inside_a_tie_ring(tmp_path, capsys):
    # The worst point is the middle, 19 um from the ring's inner edge on every side
    ring = [(0, 0, 40, 1), (0, 39, 40, 40), (0, 0, 1, 40), (39, 0, 40, 40)]
    shapes = {"Activ.drawing": ring + [(19, 19, 21, 21)], "pSD.drawing": ring,
              "Cont.drawing": [(0.42, 10, 0.58, 10.16)]}
    check(capsys, draw(tmp_path / "a.gds", join(shapes, WIRE)), {}, worst=19.0)


def test_nplus_inside_a_larger_tie_ring(tmp_path, capsys):
    ring = [(0, 0, 44, 1), (0, 43, 44, 44), (0, 0, 1, 44), (43, 0, 44, 44)]
    shapes = {"Activ.drawing": ring + [(21, 21, 23, 23)], "pSD.drawing": ring,
              "Cont.drawing": [(0.42, 10, 0.58, 10.16)]}
    check(capsys, draw(tmp_path / "a.gds", join(shapes, WIRE)), {"lu_b_violations": 1},
          worst=21.0)


@pytest.mark.parametrize("cover", [None, "NWell.drawing", "PWell.block", "nSD.block",
                                   "pSD.drawing"])
def test_activ_that_is_not_nplus_in_pwell_is_exempt(tmp_path, capsys, cover):
    far = (40, 0, 41, 1)
    shapes = join(TIE, WIRE, {"Activ.drawing": [(2, 0, 20.9, 1), far]})
    if cover:
        shapes = join(shapes, {cover: [(39, -1, 42, 2)]})
    expected = {} if cover else {"lu_b_violations": 1}
    check(capsys, draw(tmp_path / "a.gds", shapes), expected, worst=19.9 if cover else 40.0)


@pytest.mark.parametrize("decoy, expected", [
    ({}, 3.0),
    ({"NWell.drawing": [(26, -1, 30, 2)]}, 24.0),
    ({"Cont.drawing": []}, 24.0)])
def test_pplus_in_nwell_or_without_cont_is_no_tie(tmp_path, capsys, decoy, expected):
    # A P+ area at 27 um: a tie only when it has a Cont and lies outside NWell
    pplus = {"Activ.drawing": [(27, 0, 28, 1)], "pSD.drawing": [(27, 0, 28, 1)],
             "Cont.drawing": [(27.42, 0.42, 27.58, 0.58)]}
    pplus.update(decoy)
    shapes = join(TIE, WIRE, pplus, {"Activ.drawing": [(24, 0, 25, 1)]})
    count = 0 if expected < 20 else 1
    check(capsys, draw(tmp_path / "a.gds", shapes), {"lu_b_violations": count}, worst=expected)


def test_tie_in_a_placed_cell(tmp_path, capsys):
    # The tie sits in a child cell placed at x = 10: the N+ edge at 30.9 um is 19.9 um away
    path = draw(tmp_path / "a.gds", join(WIRE, {"Activ.drawing": [(12, 0, 30.9, 1)]}),
                child=(TIE, (10, 0)))
    check(capsys, path, {}, worst=19.9)


# WIDE-LINE SPACING

def pair(layer, width, gap, run, length, other=None):
    # Two vertical lines, the second shifted up so that they face each other over run
    other = width if other is None else other
    right = width + gap
    return {f"{layer}.drawing": [(0, 0, width, length),
                                 (right, length - run, right + other, 2 * length - run)]}


def wide_case(tmp_path, layer, width, gap, run, other=None, extra=None):
    length = 2 * run + 1
    shapes = join(LONE_TIE, pair(layer, width, gap, run, length, other), extra or {})
    if "Metal1.drawing" not in shapes:
        shapes = join(shapes, WIRE)
    return draw(tmp_path / "a.gds", shapes)


@pytest.mark.parametrize("rule", WIDE_RULES, ids=[rule[0] for rule in WIDE_RULES])
@pytest.mark.parametrize("case", ["space_under", "space_equal", "space_over", "run_under",
                                  "run_over", "width_under", "width_over", "wide_to_narrow"])
def test_wide_line_spacing(tmp_path, capsys, rule, case):
    name, layer, space, width, run = rule
    gap, wide, length, other = space - STEP, width + STEP, run + STEP, None
    if case == "space_equal":
        gap = space
    elif case == "space_over":
        gap = space + STEP
    elif case == "run_under":
        length = run - STEP
    elif case == "width_under":
        wide = width - STEP
    elif case == "wide_to_narrow":
        other = NARROW.get(layer, 0.2)
    hit = case in ("space_under", "run_over", "width_over", "wide_to_narrow")
    path = wide_case(tmp_path, layer, wide, gap, length, other)
    _, err = check(capsys, path, {COUNT[name]: 1} if hit else {}, worst=0)
    if hit:
        assert err.startswith(f"{name}: {gap:.3f} um space"), err


@pytest.mark.parametrize("arm, expected", [(1.0 - STEP, {}), (1.0 + STEP, {"m3_e_violations": 1})])
def test_notch_within_one_polygon(tmp_path, capsys, arm, expected):
    # A U of 0.4 um arms 0.23 um apart on a 0.5 um base: the arms face each other over arm
    u = {"Metal3.drawing": [(0, 0, 1.03, 0.5), (0, 0, 0.4, 0.5 + arm), (0.63, 0, 1.03, 0.5 + arm)]}
    check(capsys, draw(tmp_path / "a.gds", join(LONE_TIE, WIRE, u)), expected)


def test_topmetal2_inside_ind_is_exempt(tmp_path, capsys):
    path = wide_case(tmp_path, "TopMetal2", 5.01, 4.99, 50.01,
                     extra={"IND.drawing": [(-1, -1, 20, 160)]})
    check(capsys, path, {})


def test_abutting_narrow_lines_make_a_wide_one(tmp_path, capsys):
    # Two 0.2 um Metal2 strips drawn side by side are one 0.4 um line
    shapes = pair("Metal2", 0.4, 0.23, 1.01, 3.02)
    shapes["Metal2.drawing"][0] = (0, 0, 0.2, 3.02)
    shapes["Metal2.drawing"].append((0.2, 0, 0.4, 3.02))
    check(capsys, draw(tmp_path / "a.gds", join(LONE_TIE, WIRE, shapes)), {"m2_e_violations": 1})


# COMMAND LINE AND BROKEN INPUTS

def test_command_line_clean_and_failing(tmp_path):
    clean = draw(tmp_path / "clean.gds", join(TIE, WIRE, {"Activ.drawing": [(2, 0, 20.9, 1)]}))
    result = run_cli(clean, "--cell", "vco_core")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["lu_b_worst_um"] == pytest.approx(19.9, abs=0.011)
    assert result.stderr == ""

    failing = wide_case(tmp_path, "Metal4", 0.4, 0.23, 1.01)
    result = run_cli(failing)
    assert result.returncode == 1
    assert parse(result.stdout)["m4_e_violations"] == 1
    assert result.stderr.startswith("M4.e: 0.230 um space")


def test_command_line_error(tmp_path):
    result = run_cli(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("name", ["missing.gds", "."])
def test_missing_or_unreadable_file(tmp_path, capsys, name):
    assert_error(capsys, tmp_path / name, "cannot read")


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "a.gds"
    path.write_text("vco_core\nMetal1 0 0 1 1\n")
    assert_error(capsys, path, "not a GDS file")


def test_truncated_gds(tmp_path, capsys):
    path = wide_case(tmp_path, "Metal2", 0.4, 0.3, 1.01)
    path.write_bytes(path.read_bytes()[:60])
    assert_error(capsys, path, "unreadable GDS")


def test_missing_cell(tmp_path, capsys):
    path = draw(tmp_path / "a.gds", join(TIE, WIRE), cell="other")
    assert_error(capsys, path, "no cell vco_core", "--cell", "vco_core")


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = draw(tmp_path / "a.gds", join(TIE, WIRE))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    assert_error(capsys, path, "2 top cells")
    code, values, _ = measure(capsys, path, "--cell", "vco_core")
    assert code == 0 and values["lu_b_worst_um"] == 0


@pytest.mark.parametrize("shapes, message", [
    (WIRE, "no Activ"),
    (TIE, "no metal"),
    (join(WIRE, {"Activ.drawing": [(2, 0, 3, 1)]}), "no substrate tie")])
def test_layout_that_cannot_be_measured(tmp_path, capsys, shapes, message):
    assert_error(capsys, draw(tmp_path / "a.gds", shapes), message)


@pytest.mark.parametrize("root", [None, "nokit"])
def test_missing_layer_map(tmp_path, capsys, monkeypatch, root):
    path = draw(tmp_path / "a.gds", join(TIE, WIRE))
    if root:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    assert_error(capsys, path, "layer map")
