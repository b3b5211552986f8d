#!/usr/bin/env python3
import re
import sys
import tomllib
from pathlib import Path

RUNS = {  # run folder: benches and corners
    "corners": (("stress", "tuning", "startup", "powerdown"),
                ("fast_cold", "fast_hot_low", "slow_bcs", "fast_wcs", "fast_hot_logic_low")),
    "logic": (("wakeup",), ("logic_low", "logic_high")),
}
CONFIGS = ("signoff/vco.limits.toml", "signoff/vco.toml", "signoff/vco_crossings.toml")
FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?)")


def read_run(folder):
    # A bench that stopped leaves no figures; its own message or the simulator's last error is kept.
    post = folder / "post.log"
    if post.is_file():
        lines = post.read_text().splitlines()
        figures = dict((match[1], match[2]) for match in map(FIGURE.fullmatch, lines) if match)
        if figures and len(figures) == len([line for line in lines if line.strip()]):
            return figures, None
        return None, lines[-1] if lines else "empty post.log"
    log = folder / "run.log"
    if not log.is_file():
        return None, "not run"
    errors = [line for line in log.read_text().splitlines() if "rror" in line]
    return None, errors[-1] if errors else "no figures"


def rows():
    found = {}
    for path in CONFIGS:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if not spec.get("stretch"):
                found.setdefault(spec["figure"], []).append(spec)
    return found


def verdict(spec, value):
    value = float(value)
    if "min" in spec and value < spec["min"]:
        return "missed"
    if "max" in spec and value > spec["max"]:
        return "missed"
    return "met"


def limit(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}")
    return " and ".join(bounds) + (f" {spec['unit']}" if "unit" in spec else "")


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for index, cells in enumerate([header] + lines):
        out.append("   * - " + cells[0])
        out += [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def main(build, target):
    results = {}
    for run, (benches, corners) in RUNS.items():
        for bench in benches:
            for corner in corners:
                results[bench, corner] = read_run(Path(build) / run / "spec" / bench / corner)

    text = ["Crossings", "=========", "",
            "These are the figures of ``make crossings``, which runs the benches of",
            "``signoff/vco_crossings.toml`` on the extracted core at the crossings that the",
            "specification's ranges allow, outside CI. The file is written by",
            "``benches/crossings.py`` from that run on the sources of the commit that last",
            "changed it. A bench that stopped is listed with its message.", "",
            "Rows", "----", "",
            "Each row of the specification and of the project that a crossing bench prints,",
            "held to its limit at every crossing.", ""]
    summary = []
    for figure, specs in rows().items():
        bench, _, name = figure.partition(".")
        for run, (benches, corners) in RUNS.items():
            if bench not in benches:
                continue
            for spec in specs:
                cells = []
                for corner in corners:
                    figures, error = results[bench, corner]
                    if figures is None:
                        cells.append(f"{corner}: failed")
                    elif name not in figures:
                        cells.append(f"{corner}: not printed")
                    else:
                        cells.append(f"{corner}: {figures[name]} ({verdict(spec, figures[name])})")
                summary.append([spec["name"], limit(spec), "; ".join(cells)])
    text += table(["Row", "Limit", "Value at each crossing"], summary)

    for run, (benches, corners) in RUNS.items():
        for bench in benches:
            title = f"Bench {bench}"
            text += [title, "-" * len(title), ""]
            names = []
            for corner in corners:
                figures, error = results[bench, corner]
                if figures is None:
                    text.append(f"- {corner}: {error}")
                else:
                    names += [name for name in figures if name not in names]
            if any(results[bench, corner][0] is None for corner in corners):
                text.append("")
            lines = [[name] + [results[bench, corner][0].get(name, "")
                               if results[bench, corner][0] else "" for corner in corners]
                     for name in names]
            if lines:
                text += table(["Figure"] + list(corners), lines)
    Path(target).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings.py BUILD_FOLDER OUTPUT_RST")
    main(*sys.argv[1:])
