#!/usr/bin/env python3
import sys

import tuning
import vcomeas

CODES = (0, 7)
VTUNE_MV = (200, 1000)


def measure(folder):
    points = tuning.collect(folder, "stress", CODES, VTUNE_MV)
    figures = vcomeas.Figures()
    tuning.add_points(figures, points)
    tuning.add_window(figures, points)
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
