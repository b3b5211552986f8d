#!/usr/bin/env python3
import sys

import numpy as np

import vcomeas
from vcomeas import MeasurementError

TONE_HZ = 10e6
TONE_MV = 1.0
MIN_TONE_PERIODS = 2


def deviation(edges, tone_hz=TONE_HZ):
    """Peak frequency deviation at the tone, from the instantaneous frequency of each period.

    The fit carries a constant and a slope beside the tone, so that a slow drift of the
    carrier does not read as deviation.
    """
    edges = np.asarray(edges, float)
    if len(edges) < 3 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("fewer than three rising edges, or edges out of order")
    span = edges[-1] - edges[0]
    if span * tone_hz < MIN_TONE_PERIODS:
        raise MeasurementError(f"{span * 1e9:.1f} ns holds fewer than {MIN_TONE_PERIODS} tone periods")
    middle = 0.5 * (edges[1:] + edges[:-1])
    freq = 1.0 / np.diff(edges)
    phase = 2.0 * np.pi * tone_hz * middle
    rows = np.column_stack([np.ones_like(middle), middle - middle[0], np.sin(phase), np.cos(phase)])
    (_, _, sine, cosine), *_ = np.linalg.lstsq(rows, freq, rcond=None)
    return float(np.hypot(sine, cosine))


def measure(folder):
    figures = vcomeas.Figures()
    table = vcomeas.read_table(folder / "tone.txt", ("outd",))
    edges = vcomeas.crossings(table["time"], table["outd"])
    try:
        peak = deviation(edges)
    except MeasurementError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    figures.add("tone_deviation_mhz", peak / 1e6, ".4f")
    figures.add("tone_conversion_mhz_per_mv", peak / 1e6 / TONE_MV, ".4f")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
