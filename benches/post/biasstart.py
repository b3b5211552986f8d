#!/usr/bin/env python3
import sys

import numpy as np

import vcomeas
from vcomeas import MeasurementError

CODES = (0, 7)
COLUMNS = ("tailbias", "voff", "pg", "en_bias", "vdd")
STEP_S = 300e-9  # loop step into N2
FINAL_SPAN_S = 10e-9  # the settled value is the mean over this span before the step
SETTLE_FRACTION = 0.005
STEP_END_S = 20e-9  # the step's new value is the mean over the last span of the run


def settle_time(time, values, start, final):
    before = time < STEP_S
    off = np.flatnonzero(before & (abs(values - final) > SETTLE_FRACTION * abs(final)))
    if not len(off) or time[off[-1]] < start:
        raise MeasurementError("never outside 0.5 % of its final value after en_bias, "
                               "so the start cannot be timed")
    return time[off[-1] + 1] - start


def drift(time, values):
    # change across the span where the final value is taken
    span = (time >= STEP_S - FINAL_SPAN_S) & (time < STEP_S)
    edge = int(span.sum() // 5)
    return abs(values[span][-edge:].mean() - values[span][:edge].mean())


def measure_code(folder, code):
    table = vcomeas.read_table(folder / f"biasstart_c{code}.txt", COLUMNS)
    time = table["time"]
    if time[-1] < STEP_S + 2 * STEP_END_S:
        raise MeasurementError(f"{table.path}: run ends before the loop step has settled")
    edges = vcomeas.crossings(time, table["en_bias"] - table["vdd"] / 2)
    if len(edges) != 1:
        raise MeasurementError(f"{table.path}: en_bias rises {len(edges)} times, expected once")
    start = edges[0]

    # START-UP
    result = {}
    span = (time >= STEP_S - FINAL_SPAN_S) & (time < STEP_S)
    for name in ("tailbias", "voff"):
        final = table[name][span].mean()
        if drift(time, table[name]) > SETTLE_FRACTION / 5 * abs(final):
            raise MeasurementError(f"{table.path}: {name} is still moving before the loop step")
        try:
            result[f"{name}_start_ns"] = settle_time(time, table[name], start, final) * 1e9
        except MeasurementError as error:
            raise MeasurementError(f"{table.path}: {name} {error}") from None
        result[f"{name}_v"] = final

    # LOOP STEP
    pg = table["pg"]
    base = pg[span].mean()
    change = pg[time >= time[-1] - STEP_END_S].mean() - base
    if abs(change) < 1e-4:
        raise MeasurementError(f"{table.path}: the loop step moves PG by under 0.1 mV")
    excursion = (pg[time > STEP_S] - base) / change
    result["overshoot_pct"] = (excursion.max() - 1) * 100
    return result


def measure(folder):
    results = {code: measure_code(folder, code) for code in CODES}
    figures = vcomeas.Figures()
    for code, result in results.items():
        for name, value in result.items():
            figures.add(f"{name}_c{code}", value, ".4f")
    figures.add("bias_start_ns", max(r["tailbias_start_ns"] for r in results.values()), ".3f")
    figures.add("voff_start_ns", max(r["voff_start_ns"] for r in results.values()), ".3f")
    figures.add("loop_overshoot_pct", max(r["overshoot_pct"] for r in results.values()), ".3f")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
