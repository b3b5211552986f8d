import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "flow" / "report.py"
SPEC = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)


def lay_out(folder, slow="flow_sta_slow.txt", fast="flow_sta_fast.txt", metrics="flow_route.json",
            drc="flow_route_drc.rpt", sdc="flow_final.sdc"):
    places = {
        slow: folder / "sta_slow.log",
        fast: folder / "sta_fast.log",
        metrics: folder / "logs" / report.DESIGN / "5_2_route.json",
        drc: folder / "reports" / report.DESIGN / "5_route_drc.rpt",
        sdc: folder / "results" / report.DESIGN / "6_final.sdc",
    }
    for case, target in places.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        if case is not None:
            shutil.copy(CASES / case, target)
    return folder


# KNOWN ANSWERS

def test_figures_of_a_clean_run(tmp_path):
    violations, setup, hold = report.collect(lay_out(tmp_path))
    assert violations == 0
    assert setup == pytest.approx(13.834895398669442)
    assert hold == pytest.approx(0.1433215114931956)


def test_violations_are_counted(tmp_path):
    folder = lay_out(tmp_path, metrics="flow_route_one.json", drc="flow_route_one.rpt")
    assert report.collect(folder)[0] == 1


@pytest.mark.parametrize("slow, fast", [
    ("flow_sta_slow.txt", "flow_sta_fast.txt"),  # setup worst slow, hold worst fast
    ("flow_sta_fast.txt", "flow_sta_slow.txt"),  # the other way round
])
def test_worst_corner_is_taken(tmp_path, slow, fast):
    _, setup, hold = report.collect(lay_out(tmp_path, slow=slow, fast=fast))
    assert setup == pytest.approx(13.834895398669442)
    assert hold == pytest.approx(0.1433215114931956)


def test_slack_is_rounded_down():
    assert report.floor_ps(13.834895398669442) == pytest.approx(13.8348)
    assert report.floor_ps(-0.00004) == pytest.approx(-0.0001)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("layout, says", [
    ({"slow": "flow_sta_garbled.txt"}, "'13.8.3' is not a number"),
    ({"fast": "flow_sta_nan.txt"}, "nan is not finite"),
    ({"slow": "flow_sta_unconstrained.txt"}, "no path was timed"),
    ({"fast": "flow_sta_cut.txt"}, "no setup_slack_ns"),
    ({"slow": "flow_sta_twice.txt"}, "setup_slack_ns printed twice"),
    ({"fast": None}, "sta_fast.log: cannot read"),
    ({"metrics": "flow_route_garbled.json"}, "not JSON"),
    ({"metrics": "flow_route_text.json"}, "no count of detailed route violations"),
    ({"metrics": None}, "5_2_route.json: cannot read"),
    ({"metrics": "flow_route_one.json"}, "lists 0 violations"),
    ({"drc": None}, "5_route_drc.rpt: cannot read"),
    ({"sdc": "flow_final_underated.sdc"}, "no 'set_timing_derate -early 0.9500'"),
    ({"sdc": None}, "6_final.sdc: cannot read"),
])
def test_bad_input_fails(tmp_path, layout, says):
    folder = lay_out(tmp_path, **layout)
    with pytest.raises(report.ReportError, match=says.replace("(", r"\(")):
        report.collect(folder)


def test_script_fails_without_a_design(tmp_path):
    env = dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True,
                            env=env, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow report:" in result.stderr


def test_script_fails_without_flow_home(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True,
                            env=env, timeout=120)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
