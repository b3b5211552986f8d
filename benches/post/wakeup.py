#!/usr/bin/env python3
import sys

import numpy as np

import vcomeas
from vcomeas import MeasurementError

COLUMNS = ("outd", "tankd", "tailbias", "en_core", "ready", "ikick", "vdd")
MIN_RUN_S = 250e-9  # past en_core, five of the slowest time constants
FINAL_PERIODS = 20
ERROR_AT_S = 200e-9
FREQ_TOLERANCE_HZ = 1e6
AMP_TOLERANCE_DB = 1.0
KICK_FRACTION = 0.01
KICK_TAIL_S = 30e-12
KICK_FLOOR_A = 1e-9  # below this ikick is leakage, not a kick
KICK_LIMIT_V = 1e-3  # the wake-up row starts from at most 1 mV
DIP_SPAN_S = 100e-9
EDGE_LEAD_S = 1e-9  # TAILBIAS before en_core is read this far ahead of its mid-level crossing
NEVER_NS = 1e6
FAILED_MHZ = 1e6
FORMS = {"t_core_ns": ".3f", "t_ready_ns": ".3f", "final_freq_mhz": ".4f", "final_amp_mv": ".2f",
         "settle_ns": ".3f", "ready_margin_ns": ".3f", "kick_mv": ".4f", "tailbias_dip_mv": ".3f",
         "tailbias_ripple_mvpp": ".3f", "freq_error_200ns_mhz": ".4f"}


def logic_edges(table, name, rising=True):
    return vcomeas.crossings(table["time"], table[name] - table["vdd"] / 2, rising)


def logic_rise(table, name):
    edges = logic_edges(table, name)
    if not len(edges):
        raise MeasurementError(f"{table.path}: {name} never rises")
    return float(edges[0])


def edge_summary(name, rises, falls):
    def times(edges):
        return ", ".join(f"{edge * 1e9:.3f}" for edge in edges) + " ns"

    if not len(rises):
        return f"{name} never rises" + (f" and falls at {times(falls)}" if len(falls) else "")
    return f"{name} rises at {times(rises)}" + (
        f" and falls at {times(falls)}" if len(falls) else " and never falls")


def check_edges(table):
    core_rises, core_falls = logic_edges(table, "en_core"), logic_edges(table, "en_core", False)
    ready_rises, ready_falls = logic_edges(table, "ready"), logic_edges(table, "ready", False)
    if len(core_rises) != 1 or len(ready_rises) != 1 or len(core_falls) or len(ready_falls):
        raise MeasurementError(
            f"{table.path}: {edge_summary('en_core', core_rises, core_falls)}, "
            f"{edge_summary('ready', ready_rises, ready_falls)}, where one wake-up needs one "
            "rise of each and no fall")
    if ready_rises[0] <= core_rises[0]:
        raise MeasurementError(f"{table.path}: ready rises before en_core")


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


def period_means(time, values, rises):
    """Centres of the periods between consecutive rises and the mean of values over each."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_rises = np.interp(rises, time, area)
    return (rises[1:] + rises[:-1]) / 2, np.diff(at_rises) / np.diff(rises)


def period_swings(time, values, rises):
    """Peak-to-peak of values within each period between consecutive rises."""
    edges = np.searchsorted(time, rises)
    return np.array([np.ptp(values[start:stop + 1]) for start, stop in zip(edges[:-1], edges[1:])])


def tailbias_dip(table, t_core, live):
    # The running tank puts a 2f ripple on TAILBIAS through the tail's
    # gate-drain capacitance, so the dip is that of TAILBIAS averaged over whole
    # periods of the tank, and the ripple is read apart once the tank has settled.
    # en_core's edge starts to pull TAILBIAS down before it crosses mid-level, so
    # the level before it is read ahead of the crossing.
    time, tailbias = table["time"], table["tailbias"]
    before = np.interp(t_core - EDGE_LEAD_S, time, tailbias)
    if not live:
        window = (time >= t_core) & (time <= t_core + DIP_SPAN_S)
        return before - tailbias[window].min(), np.ptp(tailbias[time >= time[-1] - vcomeas.WINDOW_S])

    rises = vcomeas.crossings(time, table["tankd"])
    rises = rises[rises >= t_core]
    span = rises[rises <= t_core + DIP_SPAN_S]
    if len(span) < 2 or len(rises) <= FINAL_PERIODS:
        raise MeasurementError(f"tankd has {len(rises)} rises after en_core, "
                               "too few to average TAILBIAS over its periods")
    _, means = period_means(time, tailbias, span)
    ripple = period_swings(time, tailbias, rises[-FINAL_PERIODS - 1:]).max()
    return before - means.min(), ripple


def freq_error(rises, t_core, final_freq):
    # A dead run, or one without 20 periods by then, gets an error that no limit passes.
    before = np.flatnonzero(rises <= t_core + ERROR_AT_S)
    if final_freq is None or len(before) <= FINAL_PERIODS:
        return FAILED_MHZ
    last = before[-1]
    freq = FINAL_PERIODS / (rises[last] - rises[last - FINAL_PERIODS])
    return (freq - final_freq) / 1e6


def measure_run(table):
    label = table.path
    time, outd = table["time"], table["outd"]

    # ENABLE AND READY
    t_core = logic_rise(table, "en_core")
    t_ready = logic_rise(table, "ready")
    if time[-1] - t_core < MIN_RUN_S:
        raise MeasurementError(
            f"{label}: run ends {(time[-1] - t_core) * 1e9:.3f} ns after en_core, "
            f"at least {MIN_RUN_S * 1e9:g} ns needed")

    # SETTLING
    rises = vcomeas.crossings(time, outd)
    try:
        final_freq, final_amp = final_state(time, outd, rises)
    except MeasurementError as error:
        raise MeasurementError(f"{label}: {error}") from None
    settle = None
    if final_freq is not None:
        settle = settle_time(time, outd, rises, final_freq, final_amp)
    if settle is not None and settle < t_core:
        raise MeasurementError(
            f"{label}: outd settled at {settle * 1e9:.3f} ns, "
            f"before en_core rose at {t_core * 1e9:.3f} ns")

    # KICK
    kick_current = abs(table["ikick"])
    if kick_current.max() <= KICK_FLOOR_A:
        raise MeasurementError(f"{label}: no kick in ikick")
    kick = np.flatnonzero(kick_current > KICK_FRACTION * kick_current.max())

    # A standing current through the kick path would stretch the kick over the whole run.
    if kick[0] == 0 or kick[-1] == len(time) - 1:
        raise MeasurementError(
            f"{label}: ikick is above {KICK_FRACTION:.0%} of its peak at the start or "
            "end of the run, so the kick cannot be told apart")
    during = (time >= time[kick[0]]) & (time <= time[kick[-1]] + KICK_TAIL_S)
    kick_v = abs(table["tankd"][during]).max()

    # TAIL BIAS DIP
    try:
        dip_v, ripple_v = tailbias_dip(table, t_core, final_freq is not None)
    except MeasurementError as error:
        raise MeasurementError(f"{label}: {error}") from None

    if kick_v > KICK_LIMIT_V:
        print(f"{label}: kick of {kick_v * 1e3:.3f} mV is over {KICK_LIMIT_V * 1e3:g} mV, so the "
              "settling time does not answer the wake-up row", file=sys.stderr)
    if settle is None or kick_v > KICK_LIMIT_V:
        settle_ns, margin_ns = NEVER_NS, -NEVER_NS
    else:
        settle_ns, margin_ns = (settle - t_core) * 1e9, (t_ready - settle) * 1e9
    return {"t_core_ns": t_core * 1e9,
            "t_ready_ns": t_ready * 1e9,
            "final_freq_mhz": -1.0 if final_freq is None else final_freq / 1e6,
            "final_amp_mv": final_amp * 1e3,
            "settle_ns": settle_ns,
            "ready_margin_ns": margin_ns,
            "kick_mv": kick_v * 1e3,
            "tailbias_dip_mv": dip_v * 1e3,
            "tailbias_ripple_mvpp": ripple_v * 1e3,
            "freq_error_200ns_mhz": freq_error(rises, t_core, final_freq)}


def measure(folder):
    table = vcomeas.read_table(folder / "wakeup.txt", COLUMNS)
    check_edges(table)
    figures = vcomeas.Figures()
    for name, value in measure_run(table).items():
        figures.add(name, value, FORMS[name])
    return figures


if __name__ == "__main__":
    sys.exit(vcomeas.main(measure))
