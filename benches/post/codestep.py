#!/usr/bin/env python3
import sys

import vcomeas
from vcomeas import MeasurementError

STEP_S = 10e-9
RETURN_S = 30e-9  # three 100 kOhm return time constants of a switch node
STRESS = "st_"
FLOOR = "fl_"


def columns(table, prefix):
    names = sorted(name for name in table.columns if name.startswith(prefix))
    if not names:
        raise MeasurementError(f"{table.path}: no {prefix} column")
    return names


def measure(folder):
    table = vcomeas.read_table(folder / "codestep.txt", ("outd", "tankd"),
                               families=(STRESS, FLOOR))
    time = table["time"]
    stresses = columns(table, STRESS)
    floors = columns(table, FLOOR)
    if time[-1] - STEP_S - RETURN_S < vcomeas.WINDOW_S:
        raise MeasurementError(f"{table.path}: run ends within {vcomeas.WINDOW_S * 1e9:g} ns of the step")

    # A node that sat at VON meets the full swing as its switch opens, until its
    # return has moved it to VOFF, so the window is held from RETURN_S on.
    # Device stress counts from the step itself.
    step = time > STEP_S
    during = step & (time <= STEP_S + RETURN_S)
    after = time > STEP_S + RETURN_S

    # The step must leave the tank running at the new code.
    tone = vcomeas.final_tone(table)
    figures = vcomeas.Figures()
    figures.add("final_freq_mhz", -1.0 if tone.dead else tone.freq / 1e6, ".4f")
    for name in floors:
        figures.add(f"floor_{name[len(FLOOR):]}_v", table[name][after].min(), ".4f")
    figures.add("node_floor_v", min(table[name][after].min() for name in floors), ".4f")
    figures.add("step_floor_v", min(table[name][during].min() for name in floors), ".4f")
    for name in stresses:
        figures.add(f"stress_{name[len(STRESS):]}_v", abs(table[name][step]).max(), ".4f")
    figures.add("stress_peak_v", max(abs(table[name][step]).max() for name in stresses), ".4f")
    figures.add("dead_points", int(tone.dead), "d")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
