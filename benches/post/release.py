#!/usr/bin/env python3
import sys

import numpy as np

import vcomeas
from vcomeas import MeasurementError

COLUMNS = ("tailbias", "en_bias", "bias_fast", "en_core", "vdd", "idd")
FINAL_SPAN_S = 5e-6  # the final value is the mean over the last span before the power-down
AFTER_RELEASE_S = 20e-9  # the buffer has taken the release back by then
MIN_AFTER_S = 60e-6  # four of the slowest filter time constants
BEFORE_S = 5e-9
RUNNING_SPAN_S = 20e-9  # the running current is the mean over this span before en_core falls
POWER_DOWN_SPAN_S = 100e-9  # the sequencer's power-down order, four cycles


def edges(table, name, rising):
    return vcomeas.crossings(table["time"], table[name] - table["vdd"] / 2, rising)


def measure(folder):
    table = vcomeas.read_table(folder / "release.txt", COLUMNS)
    time, tailbias = table["time"], table["tailbias"]
    bias_on, bias_off = edges(table, "en_bias", True), edges(table, "en_bias", False)
    fast_on, fast_off = edges(table, "bias_fast", True), edges(table, "bias_fast", False)
    if len(bias_on) != 1 or len(fast_on) != 1 or len(fast_off) != 1 or not fast_on[0] < fast_off[0]:
        raise MeasurementError(f"{table.path}: en_bias and bias_fast must rise once, and bias_fast "
                               "must fall once after it")
    if len(bias_off) != 1 or not fast_off[0] < bias_off[0]:
        raise MeasurementError(f"{table.path}: en_bias must fall once, after bias_fast")
    release, power_down = fast_off[0], bias_off[0]
    if power_down - release < MIN_AFTER_S:
        raise MeasurementError(f"{table.path}: en_bias falls {(power_down - release) * 1e6:.1f} us after "
                               f"the release, at least {MIN_AFTER_S * 1e6:g} us needed")
    if time[-1] - power_down < POWER_DOWN_SPAN_S:
        raise MeasurementError(f"{table.path}: run ends {(time[-1] - power_down) * 1e9:.1f} ns after "
                               f"en_bias falls, at least {POWER_DOWN_SPAN_S * 1e9:g} ns needed")

    # The value that the filter reaches, and the largest departure from it after the
    # release, which the wake-up bench's final frequency does not see.
    held = time <= power_down - BEFORE_S
    final = vcomeas.time_mean(time, tailbias, power_down - BEFORE_S - FINAL_SPAN_S,
                              power_down - BEFORE_S)
    after = held & (time >= release + AFTER_RELEASE_S)
    before = float(np.interp(release - BEFORE_S, time, tailbias))

    # The supply current over the power-down against the running current, read
    # before en_core falls, which the bias sees as the end of its fine phase.
    core_falls = edges(table, "en_core", False)
    core_falls = core_falls[core_falls < power_down]
    if len(core_falls) != 1 or power_down - core_falls[0] < RUNNING_SPAN_S:
        raise MeasurementError(f"{table.path}: en_core must fall once before en_bias, at least "
                               f"{RUNNING_SPAN_S * 1e9:g} ns after the running current's span began")
    core_off = core_falls[0]
    running = vcomeas.time_mean(time, table["idd"], core_off - RUNNING_SPAN_S, core_off)
    if running <= 0:
        raise MeasurementError(f"{table.path}: no running supply current before the power-down")
    falling = vcomeas.time_mean(time, table["idd"], power_down, power_down + POWER_DOWN_SPAN_S)

    figures = vcomeas.Figures()
    figures.add("tailbias_v", final, ".5f")
    figures.add("before_release_mv", (before - final) * 1e3, ".4f")
    figures.add("release_step_mv", float(np.max(np.abs(tailbias[after] - final))) * 1e3, ".4f")
    figures.add("running_ma", running * 1e3, ".4f")
    figures.add("powerdown_mean_pct", 100 * falling / running, ".3f")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
