#!/usr/bin/env python3
import sys

import vcomeas
from vcomeas import MeasurementError

CODES = range(8)
VTUNE_MV = (200, 1000)  # band top, band bottom (the varactor gain is negative)
COLUMNS = ("outd", "tankd", "idd", "vdd", "sw_a", "sw_b")
BAND_LOW_MHZ = 5725.0
BAND_HIGH_MHZ = 5875.0
DEAD_MHZ = -1.0
FAILED_MHZ = -1000.0


def measure(folder):
    freq = {}
    swing = {}
    power = {}
    pair_peak = switch_peak = float("-inf")

    # POINTS
    for code in CODES:
        for vtune in VTUNE_MV:
            table = vcomeas.read_table(folder / f"tuning_c{code}_v{vtune}.txt", COLUMNS)
            time = table["time"]
            tone = vcomeas.final_tone(table)
            freq[code, vtune] = None if tone.dead else tone.freq / 1e6
            swing[code, vtune] = tone.swing * 1e3
            supply = table["vdd"] * table["idd"]
            power[code, vtune] = vcomeas.time_mean(
                time, supply, time[-1] - vcomeas.WINDOW_S, time[-1]) * 1e3
            pair_peak = max(pair_peak, abs(table["tankd"]).max())
            switch_peak = max(switch_peak, table["sw_a"].max(), table["sw_b"].max())

    live = [value for value in freq.values() if value is not None]
    dead = len(freq) - len(live)
    top = {code: freq[code, VTUNE_MV[0]] for code in CODES}
    bottom = {code: freq[code, VTUNE_MV[1]] for code in CODES}

    # A band whose top reads below its bottom means a measurement or bench fault.
    for code in CODES:
        if top[code] is not None and bottom[code] is not None and top[code] < bottom[code]:
            raise MeasurementError(
                f"code {code}: {top[code]:.4f} MHz at {VTUNE_MV[0]} mV is below "
                f"{bottom[code]:.4f} MHz at {VTUNE_MV[1]} mV, tuning gain has the wrong sign")

    # BAND PLAN
    if dead:
        bracket = band_margin = overlap = FAILED_MHZ
    else:
        bracket = min(max(live) - BAND_HIGH_MHZ, BAND_LOW_MHZ - min(live))
        band_margin = max(min(top[code] - BAND_HIGH_MHZ, BAND_LOW_MHZ - bottom[code])
                          for code in CODES)
        overlap = min(top[code + 1] - bottom[code] for code in CODES[:-1])

    figures = vcomeas.Figures()
    for code in CODES:
        for vtune in VTUNE_MV:
            value = freq[code, vtune]
            figures.add(f"f_c{code}_v{vtune}_mhz", DEAD_MHZ if value is None else value, ".4f")
    for code in CODES:
        for vtune in VTUNE_MV:
            figures.add(f"swing_c{code}_v{vtune}_mvpp", swing[code, vtune], ".2f")
    figures.add("bracket_mhz", bracket, ".4f")
    figures.add("band_margin_mhz", band_margin, ".4f")
    figures.add("overlap_mhz", overlap, ".4f")
    figures.add("swing_mvpp", min(swing.values()), ".2f")
    figures.add("power_mw", max(power.values()), ".4f")
    figures.add("pair_vgd_peak_v", pair_peak, ".4f")
    figures.add("switch_node_peak_v", switch_peak, ".4f")
    figures.add("dead_points", dead, "d")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
