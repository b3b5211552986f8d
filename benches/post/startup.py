#!/usr/bin/env python3
import sys

import numpy as np

import vcomeas
from vcomeas import MeasurementError

CODES = range(8)
VTUNE_MV = (200, 400, 600, 1000)
COLUMNS = ("yline_re", "yline_im", "ybuf_re", "ybuf_im",
           "yon_re", "yon_im", "yoff_re", "yoff_im")


def resonance(table):
    freq = table["frequency"]
    susceptance = table["yline_im"] + table["ybuf_im"] + table["yon_im"]
    positive = susceptance > 0
    flips = np.flatnonzero(positive[1:] != positive[:-1])
    if len(flips) != 1:
        raise MeasurementError(
            f"{table.path}: Im(yline + ybuf + yon) crosses zero {len(flips)} times, expected once")

    index = flips[0]
    low, high = susceptance[index], susceptance[index + 1]
    f_res = freq[index] - low * (freq[index + 1] - freq[index]) / (high - low)
    real = {name: float(np.interp(f_res, freq, table[f"{name}_re"]))
            for name in ("yline", "ybuf", "yon", "yoff")}

    loss = real["yline"] + real["ybuf"] + real["yoff"]
    if loss <= 0:
        raise MeasurementError(
            f"{table.path}: tank loss {loss * 1e3:.4f} mS at resonance is not positive")
    return f_res, -(real["yon"] - real["yoff"]) / loss


def measure(folder):
    figures = vcomeas.Figures()
    margins = []
    for code in CODES:
        for vtune in VTUNE_MV:
            table = vcomeas.read_table(
                folder / f"startup_c{code}_v{vtune}.txt", COLUMNS, scale="frequency")
            f_res, margin = resonance(table)
            margins.append(margin)
            figures.add(f"f_res_c{code}_v{vtune}_mhz", f_res / 1e6, ".4f")
            figures.add(f"margin_c{code}_v{vtune}", margin, ".4f")
    figures.add("margin", min(margins), ".4f")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
