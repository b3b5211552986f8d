#!/usr/bin/env python3
import re
import sys

import vcomeas
from vcomeas import MeasurementError

CODES = range(8)
VTUNE_MV = (200, 1000)  # band top, band bottom (the varactor gain is negative)
COLUMNS = ("outd", "tankd", "idd", "vdd")
STRESS = "st_"  # voltage across a thin-oxide device
FLOOR = "fl_"  # node voltage with a lower limit
FAMILY_NAME = re.compile(r"[a-z0-9]+(?:_[a-z0-9]+)*")
BAND_LOW_MHZ = 5725.0
BAND_HIGH_MHZ = 5875.0
DEAD_MHZ = -1.0
FAILED_MHZ = -1000.0
SETTLE_CODE = 0  # run to 30 ns at the band top, where the frequency settles slowest
EARLY_END_S = 8e-9  # end of every other run, which the deck fixes
SETTLE_END_S = 25e-9  # the long run must end at least this late


def label(name):
    return name.partition("_")[2]


def extra_columns(table, reference):
    names = sorted(name for name in table.columns if name.startswith((STRESS, FLOOR)))
    for prefix in (STRESS, FLOOR):
        if not any(name.startswith(prefix) for name in names):
            raise MeasurementError(f"{table.path}: no {prefix} column")
    for name in names:
        if not FAMILY_NAME.fullmatch(label(name)):
            raise MeasurementError(f"{table.path}: column {name!r} cannot name a figure")

    if reference is not None and names != reference[1]:
        missing = sorted(set(reference[1]) - set(names))
        extra = sorted(set(names) - set(reference[1]))
        raise MeasurementError(
            f"{table.path}: stress and floor columns differ from {reference[0].name} "
            f"(missing: {', '.join(missing) or 'none'}, extra: {', '.join(extra) or 'none'})")
    return names


class Points:
    def __init__(self):
        self.freq = {}  # MHz, None when dead
        self.swing = {}  # mVpp
        self.power = {}  # mW
        self.ripple = {}  # mV peak at the VDD pin
        self.stress = {}  # V, largest magnitude of each device voltage
        self.floor = {}  # V, lowest value of each node


def collect(folder, prefix, codes, vtunes):
    points = Points()
    reference = None
    for code in codes:
        for vtune in vtunes:
            table = vcomeas.read_table(folder / f"{prefix}_c{code}_v{vtune}.txt", COLUMNS,
                                       families=(STRESS, FLOOR))
            names = extra_columns(table, reference)
            reference = reference or (table.path, names)

            time = table["time"]
            tone = vcomeas.final_tone(table)
            points.freq[code, vtune] = None if tone.dead else tone.freq / 1e6
            points.swing[code, vtune] = tone.swing * 1e3
            points.power[code, vtune] = vcomeas.final_mean(time, table["vdd"] * table["idd"]) * 1e3
            feed = vcomeas.final_samples(time, table["vdd"])
            points.ripple[code, vtune] = abs(
                feed - vcomeas.final_mean(time, table["vdd"])).max() * 1e3

            # Stress and floors count only after start-up, over the frequency window.
            for name in names:
                values = vcomeas.final_samples(time, table[name])
                key = label(name)
                if name.startswith(STRESS):
                    points.stress[key] = max(points.stress.get(key, 0.0), abs(values).max())
                else:
                    points.floor[key] = min(points.floor.get(key, float("inf")), values.min())
    return points


def add_points(figures, points):
    for (code, vtune), value in points.freq.items():
        figures.add(f"f_c{code}_v{vtune}_mhz", DEAD_MHZ if value is None else value, ".4f")
    for (code, vtune), value in points.swing.items():
        figures.add(f"swing_c{code}_v{vtune}_mvpp", value, ".2f")


def add_window(figures, points):
    figures.add("swing_mvpp", min(points.swing.values()), ".2f")
    figures.add("power_mw", max(points.power.values()), ".4f")
    figures.add("feed_ripple_mv", max(points.ripple.values()), ".3f")
    for key, value in points.stress.items():
        figures.add(f"stress_{key}_v", value, ".4f")
    for key, value in points.floor.items():
        figures.add(f"floor_{key}_v", value, ".4f")
    figures.add("stress_peak_v", max(points.stress.values()), ".4f")
    figures.add("node_floor_v", min(points.floor.values()), ".4f")
    figures.add("dead_points", sum(value is None for value in points.freq.values()), "d")


def settle_drift(folder, points):
    """Frequency at the end of the other runs less the settled one, at the long run's point."""
    table = vcomeas.read_table(folder / f"tuning_c{SETTLE_CODE}_v{VTUNE_MV[0]}.txt", COLUMNS,
                               families=(STRESS, FLOOR))
    time = table["time"]
    if time[-1] < SETTLE_END_S:
        raise MeasurementError(
            f"{table.path}: ends at {time[-1] * 1e9:.3f} ns, where the settling run needs "
            f"{SETTLE_END_S * 1e9:g} ns")
    settled = points.freq[SETTLE_CODE, VTUNE_MV[0]]
    if settled is None:
        return None
    where = f"{table.path}: outd before {EARLY_END_S * 1e9:g} ns"
    try:
        early = vcomeas.measure_tone(time, table["outd"], EARLY_END_S - vcomeas.WINDOW_S,
                                     EARLY_END_S)
    except MeasurementError as error:
        raise MeasurementError(f"{where}: {error}") from None
    if early.dead:
        raise MeasurementError(f"{where}: no oscillation yet, though the run settles later")
    return early.freq / 1e6 - settled


def measure(folder):
    points = collect(folder, "tuning", CODES, VTUNE_MV)
    drift = settle_drift(folder, points)

    # The other codes' tops are read at 8 ns, before the varactor gates have
    # settled, so they are lowered by the drift of the long run.
    freq = dict(points.freq)
    for code in CODES:
        if code != SETTLE_CODE and freq[code, VTUNE_MV[0]] is not None and drift is not None:
            freq[code, VTUNE_MV[0]] -= drift
    points.freq = freq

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
    add_points(figures, points)
    figures.add("settle_drift_mhz", FAILED_MHZ if drift is None else drift, ".4f")
    figures.add("bracket_mhz", bracket, ".4f")
    figures.add("band_margin_mhz", band_margin, ".4f")
    figures.add("overlap_mhz", overlap, ".4f")
    add_window(figures, points)
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
