#!/usr/bin/env python3
import sys

import vcomeas

CODES = (0, 7)


def measure(folder):
    figures = vcomeas.Figures()
    currents = []
    for code in CODES:
        table = vcomeas.read_table(folder / f"powerdown_c{code}.txt", ("idd",))
        time = table["time"]
        current = vcomeas.time_mean(time, table["idd"], (time[0] + time[-1]) / 2, time[-1]) * 1e6
        currents.append(current)
        figures.add(f"idd_c{code}_ua", current, ".4f")
    figures.add("idd_ua", max(currents), ".4f")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
