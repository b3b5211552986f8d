#!/usr/bin/env python3
import sys

import numpy as np

import vcomeas
from vcomeas import MeasurementError

COLUMNS = ("tailbias", "en_bias", "bias_fast", "vdd")
FINAL_SPAN_S = 5e-6  # the final value is the mean over the end of the run
AFTER_RELEASE_S = 20e-9  # the buffer has taken the release back by then
MIN_AFTER_S = 60e-6  # four of the slowest filter time constants
BEFORE_S = 5e-9


def edges(table, name, rising):
    return vcomeas.crossings(table["time"], table[name] - table["vdd"] / 2, rising)


def measure(folder):
    table = vcomeas.read_table(folder / "release.txt", COLUMNS)
    time, tailbias = table["time"], table["tailbias"]
    bias_on = edges(table, "en_bias", True)
    fast_on, fast_off = edges(table, "bias_fast", True), edges(table, "bias_fast", False)
    if len(bias_on) != 1 or len(fast_on) != 1 or len(fast_off) != 1 or not fast_on[0] < fast_off[0]:
        raise MeasurementError(f"{table.path}: en_bias and bias_fast must rise once, and bias_fast "
                               "must fall once after it")
    release = fast_off[0]
    if time[-1] - release < MIN_AFTER_S:
        raise MeasurementError(f"{table.path}: run ends {(time[-1] - release) * 1e6:.1f} us after the "
                               f"release, at least {MIN_AFTER_S * 1e6:g} us needed")

    # The value that the filter reaches, and the largest departure from it after the
    # release, which the wake-up bench's final frequency does not see.
    final = vcomeas.final_mean(time, tailbias, FINAL_SPAN_S)
    after = time >= release + AFTER_RELEASE_S
    before = float(np.interp(release - BEFORE_S, time, tailbias))
    figures = vcomeas.Figures()
    figures.add("tailbias_v", final, ".5f")
    figures.add("before_release_mv", (before - final) * 1e3, ".4f")
    figures.add("release_step_mv", float(np.max(np.abs(tailbias[after] - final))) * 1e3, ".4f")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
