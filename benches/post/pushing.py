#!/usr/bin/env python3
import sys
from dataclasses import dataclass

import numpy as np

import vcomeas
from vcomeas import MeasurementError

CODES = (0, 4, 7)
VTUNE_MV = (200, 600, 1000)
RUNS = ("s1140", "s1260", "s1140_ibias105", "s1140_tailup")  # low, high, IBIAS +5%, tail reference +2 uA
COLUMNS = ("outd", "tankd", "vdd", "ibias")
MIN_STEP_V = 0.06  # half the 0.12 V source step
MIN_AMP_STEP_V = 0.5e-3
DEAD_MHZ = -1.0
FAILED_MHZ_PER_V = 1e6


@dataclass
class Run:
    freq: float | None  # MHz, None when the run is dead
    amp: float  # V, peak differential of the tank
    vdd: float  # V, mean at the macro's pin
    ibias: float  # uA, mean into the IBIAS pin


def measure_run(path):
    table = vcomeas.read_table(path, COLUMNS)
    time = table["time"]
    tone = vcomeas.final_tone(table)
    return Run(freq=None if tone.dead else tone.freq / 1e6,
               amp=float(np.ptp(vcomeas.final_samples(time, table["tankd"]))) / 2,
               vdd=vcomeas.final_mean(time, table["vdd"]),
               ibias=vcomeas.final_mean(time, table["ibias"]) * 1e6)


def measure_point(folder, code, vtune):
    paths = {run: folder / f"pushing_c{code}_v{vtune}_{run}.txt" for run in RUNS}
    runs = {run: measure_run(path) for run, path in paths.items()}
    low, high, _, raised = runs.values()

    # The fixture drops part of the source step, so the step is taken at the pin.
    step = high.vdd - low.vdd
    if step < MIN_STEP_V:
        raise MeasurementError(
            f"{paths['s1260']}: vdd is {step * 1e3:.2f} mV above the s1140 run, "
            f"at least {MIN_STEP_V * 1e3:g} mV expected")

    split = {"amplitude_sensitivity": (high.amp - low.amp) / step,
             "ibias_sensitivity_ua_per_v": (high.ibias - low.ibias) / step}
    if any(run.freq is None for run in runs.values()):
        return runs, None, split

    signed = (high.freq - low.freq) / step
    split["pushing_signed_mhz_per_v"] = signed

    # The tail current, not IBIAS, sets the amplitude, so the tail step gives the conversion gain.
    amp_step = raised.amp - low.amp
    if abs(amp_step) < MIN_AMP_STEP_V:
        print(f"{paths['s1140_tailup']}: the tail step moves the tank amplitude by "
              f"{amp_step * 1e3:.3f} mV, under {MIN_AMP_STEP_V * 1e3:g} mV, so the conversion "
              "gain is not measured", file=sys.stderr)
    else:
        conversion = (raised.freq - low.freq) / amp_step
        split["conversion_mhz_per_v"] = conversion
        split["amplitude_part_mhz_per_v"] = conversion * split["amplitude_sensitivity"]
        split["rest_mhz_per_v"] = signed - split["amplitude_part_mhz_per_v"]
    return runs, abs(signed), split


def measure(folder):
    runs = {}
    pushing = {}
    split = {}
    for code in CODES:
        for vtune in VTUNE_MV:
            runs[code, vtune], pushing[code, vtune], split[code, vtune] = measure_point(
                folder, code, vtune)

    def figure(value):
        return FAILED_MHZ_PER_V if value is None else value

    worst = max(pushing, key=lambda point: figure(pushing[point]))
    unmeasured = sum(pushing[point] is not None and "conversion_mhz_per_v" not in split[point]
                     for point in pushing)

    # PER POINT
    figures = vcomeas.Figures()
    for code in CODES:
        for vtune in VTUNE_MV:
            suffix = f"_c{code}_v{vtune}"
            for name, run in runs[code, vtune].items():
                freq = DEAD_MHZ if run.freq is None else run.freq
                figures.add(f"f_{name}_mhz{suffix}", freq, ".4f")
                figures.add(f"amp_{name}_mv{suffix}", run.amp * 1e3, ".3f")
                figures.add(f"vdd_{name}_v{suffix}", run.vdd, ".5f")
                figures.add(f"ibias_{name}_ua{suffix}", run.ibias, ".4f")
            figures.add(f"pushing{suffix}", figure(pushing[code, vtune]), ".3f")
            for name, value in split[code, vtune].items():
                figures.add(f"{name}{suffix}", value, ".4f")

    # WORST POINT
    for code in CODES:
        value = max(figure(pushing[code, vtune]) for vtune in VTUNE_MV)
        figures.add(f"pushing_c{code}_mhz_per_v", value, ".3f")
    figures.add("pushing_mhz_per_v", figure(pushing[worst]), ".3f")
    figures.add("worst_code", worst[0], "d")
    figures.add("worst_vtune_mv", worst[1], "d")
    for name in ("conversion_mhz_per_v", "amplitude_sensitivity", "amplitude_part_mhz_per_v",
                 "rest_mhz_per_v"):
        if name in split[worst]:
            figures.add(f"worst_{name}", split[worst][name], ".4f")
    figures.add("dead_points", sum(value is None for value in pushing.values()), "d")
    figures.add("unmeasured_points", unmeasured, "d")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
