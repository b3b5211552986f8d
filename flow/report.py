#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

STA_SCRIPT = Path(__file__).resolve().parent / "sta.tcl"
DESIGN = Path("ihp-sg13g2", "vco_sequencer", "base")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
NO_PATH_NS = 1e6  # OpenSTA gives 1e30 where nothing is constrained
SLACK_LINE = re.compile(r"(setup_slack_ns|hold_slack_ns) = (.*)")


class ReportError(Exception):
    pass


# READING

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not finite")
    return value


def route_violations(metrics_path, drc_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON ({error.msg})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{metrics_path}: no count of detailed route violations")

    # The report lists one marker for each violation, so it must agree.
    listed = sum(line.startswith("violation type:") for line in read_text(drc_path).splitlines())
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations where {metrics_path} counts {count}")
    return count


def corner_slacks(log_path):
    slacks = {}
    for line in read_text(log_path).splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            continue
        name = match[1]
        if name in slacks:
            raise ReportError(f"{log_path}: {name} printed twice")
        slacks[name] = number(match[2].strip(), f"{log_path}: {name}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in slacks:
            raise ReportError(f"{log_path}: no {name}")
        if abs(slacks[name]) >= NO_PATH_NS:
            raise ReportError(f"{log_path}: {name} is {slacks[name]:g}, so no path was timed")
    return slacks["setup_slack_ns"], slacks["hold_slack_ns"]


def check_derates(sdc_path):
    lines = read_text(sdc_path).splitlines()
    for derate in DERATES:
        if derate not in lines:
            raise ReportError(f"{sdc_path}: no '{derate}'")


def collect(folder):
    folder = Path(folder)
    check_derates(folder / "results" / DESIGN / "6_final.sdc")
    violations = route_violations(folder / "logs" / DESIGN / "5_2_route.json",
                                  folder / "reports" / DESIGN / "5_route_drc.rpt")
    corners = [corner_slacks(folder / f"sta_{corner}.log") for corner in LIBERTY]
    return violations, min(setup for setup, _ in corners), min(hold for _, hold in corners)


# TIMING, ONE CORNER AT A TIME

def run_sta(folder, corner):
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    liberty = Path(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "lib", LIBERTY[corner])
    env = dict(os.environ, RESULTS=str(folder / "results" / DESIGN), LIBERTY=str(liberty))
    log = folder / f"sta_{corner}.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(STA_SCRIPT)],
                                    stdout=stream, stderr=subprocess.STDOUT, env=env, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"OpenSTA did not run at the {corner} corner ({error})") from None
    if result.returncode != 0:
        raise ReportError(f"OpenSTA failed at the {corner} corner, see {log}")


def floor_ps(value):
    # Rounded down to 0.1 ps, so that a small miss never prints as zero
    return math.floor(value * 1e4) / 1e4


def main(argv):
    if len(argv) > 2:
        print("usage: flow/report.py [FLOW_OUTPUT]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else "build/flow").resolve()
    try:
        for corner in LIBERTY:
            run_sta(folder, corner)
        violations, setup, hold = collect(folder)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {floor_ps(setup):.4f}")
    print(f"hold_slack_ns = {floor_ps(hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
