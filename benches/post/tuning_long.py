#!/usr/bin/env python3
import sys

import vcomeas
from vcomeas import MeasurementError

COLUMNS = ("outd", "tankd")
WINDOW_ENDS_NS = (8, 15, 30, 60)
TOLERANCE_NS = 0.01


def measure(folder):
    table = vcomeas.read_table(folder / "tuning_long.txt", COLUMNS)
    time, outd = table["time"], table["outd"]
    last_ns = time[-1] * 1e9
    if abs(last_ns - WINDOW_ENDS_NS[-1]) > TOLERANCE_NS:
        raise MeasurementError(
            f"{table.path}: run ends at {last_ns:.3f} ns, not {WINDOW_ENDS_NS[-1]} ns")

    # WINDOWS
    freqs = {}
    for end_ns in WINDOW_ENDS_NS:
        end = end_ns * 1e-9
        try:
            tone = vcomeas.measure_tone(time, outd, end - vcomeas.WINDOW_S, end)
        except MeasurementError as error:
            raise MeasurementError(f"{table.path}: window ending at {end_ns} ns: {error}") from None
        if tone.dead:
            raise MeasurementError(
                f"{table.path}: window ending at {end_ns} ns: {tone.swing * 1e3:.1f} mVpp, "
                "no oscillation")
        freqs[end_ns] = tone.freq / 1e6

    figures = vcomeas.Figures()
    for end_ns, freq in freqs.items():
        figures.add(f"freq_{end_ns}ns_mhz", freq, ".3f")
    first, last = WINDOW_ENDS_NS[0], WINDOW_ENDS_NS[-1]
    figures.add(f"drift_{first}ns_mhz", freqs[first] - freqs[last], ".3f")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
