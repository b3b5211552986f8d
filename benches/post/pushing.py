#!/usr/bin/env python3
import sys

import vcomeas

CODES = (0, 4, 7)
VTUNE_MV = (200, 600, 1000)
SUPPLY_MV = (1140, 1260)
FAILED_MHZ_PER_V = 1e6


def measure(folder):
    step_v = (SUPPLY_MV[1] - SUPPLY_MV[0]) / 1e3
    pushing = {}
    for code in CODES:
        for vtune in VTUNE_MV:
            tones = [vcomeas.final_tone(vcomeas.read_table(
                         folder / f"pushing_c{code}_v{vtune}_s{supply}.txt", ("outd",)))
                     for supply in SUPPLY_MV]
            if any(tone.dead for tone in tones):
                pushing[code, vtune] = None
            else:
                pushing[code, vtune] = abs(tones[1].freq - tones[0].freq) / 1e6 / step_v

    def figure(value):
        return FAILED_MHZ_PER_V if value is None else value

    figures = vcomeas.Figures()
    for code in CODES:
        for vtune in VTUNE_MV:
            figures.add(f"pushing_c{code}_v{vtune}", figure(pushing[code, vtune]), ".3f")
    for code in CODES:
        worst = max(figure(pushing[code, vtune]) for vtune in VTUNE_MV)
        figures.add(f"pushing_c{code}_mhz_per_v", worst, ".3f")
    figures.add("pushing_mhz_per_v", max(figure(value) for value in pushing.values()), ".3f")
    figures.add("dead_points", sum(value is None for value in pushing.values()), "d")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
