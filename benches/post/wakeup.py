#!/usr/bin/env python3
import sys

import numpy as np

import vcomeas
from vcomeas import MeasurementError

COLUMNS = ("outd", "tankd", "tailbias", "en_core", "ready", "ikick", "vdd")
FINAL_PERIODS = 20
FREQ_TOLERANCE_HZ = 1e6
AMP_TOLERANCE_DB = 1.0
KICK_FRACTION = 0.01
KICK_TAIL_S = 30e-12
KICK_FLOOR_A = 1e-9  # below this ikick is leakage, not a kick
KICK_LIMIT_V = 1e-3  # the wake-up row starts from at most 1 mV
DIP_SPAN_S = 100e-9
NEVER_NS = 1e6


def logic_rise(table, name):
    level = table[name] - table["vdd"] / 2
    edges = vcomeas.crossings(table["time"], level)
    if not len(edges):
        raise MeasurementError(f"{table.path}: {name} never rises")
    return float(edges[0])


def final_state(time, outd, rises):
    if len(rises) <= FINAL_PERIODS:
        swing = np.ptp(outd[time >= time[-1] - vcomeas.WINDOW_S])
        if swing < vcomeas.MIN_SWING_V:
            return None, swing / 2
        raise MeasurementError(f"fewer than {FINAL_PERIODS} periods of outd in the run")

    start, stop = rises[-FINAL_PERIODS - 1], rises[-1]
    swing = np.ptp(outd[(time >= start) & (time <= stop)])
    if swing < vcomeas.MIN_SWING_V:
        return None, swing / 2
    return FINAL_PERIODS / (stop - start), swing / 2


def settle_time(time, outd, rises, final_freq, final_amp):
    # Sliding 20-period windows
    window_freq = FINAL_PERIODS / (rises[FINAL_PERIODS:] - rises[:-FINAL_PERIODS])
    off_freq = np.flatnonzero(abs(window_freq - final_freq) > FREQ_TOLERANCE_HZ)
    first_good = off_freq[-1] + 1 if len(off_freq) else 0
    freq_time = rises[first_good + FINAL_PERIODS]

    # Half-period peaks
    high = outd > 0
    flips = np.flatnonzero(high[1:] != high[:-1])
    magnitude = abs(outd[:flips[-1] + 1])
    peaks = np.maximum.reduceat(magnitude, flips[:-1] + 1)
    ratio = peaks / final_amp
    limit = 10 ** (AMP_TOLERANCE_DB / 20)
    off_level = np.flatnonzero((ratio < 1 / limit) | (ratio > limit))
    if len(off_level):
        last = off_level[-1]
        half = slice(flips[last] + 1, flips[last + 1] + 1)
        amp_time = time[half][np.argmax(magnitude[half])]
    else:
        amp_time = time[0]

    # Settling must hold at least over the final window.
    settle = max(freq_time, amp_time)
    if settle > rises[-FINAL_PERIODS - 1]:
        return None
    return float(settle)


def measure(folder):
    table = vcomeas.read_table(folder / "wakeup.txt", COLUMNS)
    time, outd, tailbias = table["time"], table["outd"], table["tailbias"]

    # ENABLE AND READY
    t_core = logic_rise(table, "en_core")
    t_ready = logic_rise(table, "ready")

    # SETTLING
    rises = vcomeas.crossings(time, outd)
    try:
        final_freq, final_amp = final_state(time, outd, rises)
    except MeasurementError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    settle = None
    if final_freq is not None:
        settle = settle_time(time, outd, rises, final_freq, final_amp)
    if settle is not None and settle < t_core:
        raise MeasurementError(
            f"{table.path}: outd settled at {settle * 1e9:.3f} ns, "
            f"before en_core rose at {t_core * 1e9:.3f} ns")

    # KICK
    kick_current = abs(table["ikick"])
    if kick_current.max() <= KICK_FLOOR_A:
        raise MeasurementError(f"{table.path}: no kick in ikick")
    kick = np.flatnonzero(kick_current > KICK_FRACTION * kick_current.max())

    # A standing current through the kick path would stretch the kick over the whole run.
    if kick[0] == 0 or kick[-1] == len(time) - 1:
        raise MeasurementError(
            f"{table.path}: ikick is above {KICK_FRACTION:.0%} of its peak at the start or "
            "end of the run, so the kick cannot be told apart")
    during = (time >= time[kick[0]]) & (time <= time[kick[-1]] + KICK_TAIL_S)
    kick_v = abs(table["tankd"][during]).max()

    # TAIL BIAS DIP
    if t_core + DIP_SPAN_S > time[-1]:
        raise MeasurementError(f"{table.path}: run ends within {DIP_SPAN_S * 1e9:g} ns of en_core")
    before = tailbias[np.searchsorted(time, t_core, side="right") - 1]
    after = tailbias[(time >= t_core) & (time <= t_core + DIP_SPAN_S)]
    dip_v = before - after.min()

    figures = vcomeas.Figures()
    figures.add("t_core_ns", t_core * 1e9, ".3f")
    figures.add("t_ready_ns", t_ready * 1e9, ".3f")
    figures.add("final_freq_mhz", -1.0 if final_freq is None else final_freq / 1e6, ".4f")
    figures.add("final_amp_mv", final_amp * 1e3, ".2f")
    if kick_v > KICK_LIMIT_V:
        print(f"kick of {kick_v * 1e3:.3f} mV is over {KICK_LIMIT_V * 1e3:g} mV, so the settling "
              "time does not answer the wake-up row", file=sys.stderr)
    if settle is None or kick_v > KICK_LIMIT_V:
        figures.add("settle_ns", NEVER_NS, ".3f")
        figures.add("ready_margin_ns", -NEVER_NS, ".3f")
    else:
        figures.add("settle_ns", (settle - t_core) * 1e9, ".3f")
        figures.add("ready_margin_ns", (t_ready - settle) * 1e9, ".3f")
    figures.add("kick_mv", kick_v * 1e3, ".4f")
    figures.add("tailbias_dip_mv", dip_v * 1e3, ".3f")
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
