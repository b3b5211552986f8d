import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_ROWS = 5
MIN_PERIODS = 20
MIN_SWING_V = 0.2
WINDOW_S = 5e-9  # 21 rising edges down to 4.2 GHz

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NUMBER_CHARACTERS = re.compile(r"[0-9eE+\-.\s]*")
NOT_FINITE = ("nan", "inf", "infinity")


class MeasurementError(Exception):
    pass


# READING

class Table:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]


def read_table(path, columns, scale="time", families=()):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not ASCII text") from None

    lines = text.splitlines()
    names = lines[0].split() if lines else []
    if not names:
        raise MeasurementError(f"{path}: no header line")
    if names[0] != scale:
        raise MeasurementError(f"{path}: first column is {names[0]!r}, expected {scale!r}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in the header")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)}")

    rows = [(number, line.split()) for number, line in enumerate(lines[1:], 2) if line.strip()]
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")

    # The character check runs first because float() also takes underscores and nan.
    body = text[len(lines[0]):]
    try:
        if not NUMBER_CHARACTERS.fullmatch(body):
            raise ValueError
        values = np.array([field for _, fields in rows for field in fields], dtype=float)
    except ValueError:
        raise MeasurementError(bad_field(path, rows)) from None
    values = values.reshape(len(rows), len(names))

    finite = np.isfinite(values)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasurementError(f"{path}:{rows[row][0]}: {names[column]} is not finite")

    scale_values = values[:, 0]
    steps = np.flatnonzero(np.diff(scale_values) <= 0)
    if len(steps):
        raise MeasurementError(f"{path}:{rows[steps[0] + 1][0]}: {scale} does not increase")

    wanted = [scale] + [name for name in columns if name != scale]
    wanted += [name for name in names if name.startswith(tuple(families)) and name not in wanted]
    return Table(path, {name: values[:, names.index(name)] for name in wanted})


def bad_field(path, rows):
    for number, fields in rows:
        for field in fields:
            if not NUMBER.fullmatch(field):
                if field.lstrip("+-").lower() in NOT_FINITE:
                    return f"{path}:{number}: value {field!r} is not finite"
                return f"{path}:{number}: {field!r} is not a number"
    return f"{path}: unreadable number"


# SIGNAL MEASUREMENT

@dataclass
class Tone:
    freq: float | None  # Hz, None when the point is dead
    swing: float  # V peak to peak

    @property
    def dead(self):
        return self.freq is None


def crossings(t, x, rising=True, level=0.0):
    high = x > level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    x0, x1 = x[index], x[index + 1]
    return t[index] + (level - x0) * (t[index + 1] - t[index]) / (x1 - x0)


def measure_tone(t, x, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < MIN_ROWS:
        raise MeasurementError(f"fewer than {MIN_ROWS} samples in the window")
    t, x = t[inside], x[inside]

    swing = float(x.max() - x.min())
    if swing < MIN_SWING_V:
        return Tone(None, swing)

    edges = crossings(t, x)
    periods = len(edges) - 1
    if periods < MIN_PERIODS:
        raise MeasurementError(
            f"{max(periods, 0)} whole periods in the window, at least {MIN_PERIODS} needed")
    return Tone(periods / (edges[-1] - edges[0]), swing)


def final_tone(table, column="outd", span=WINDOW_S):
    t = table["time"]
    try:
        if t[-1] - t[0] < span:
            raise MeasurementError(f"run shorter than the {span * 1e9:g} ns window")
        return measure_tone(t, table[column], t[-1] - span, t[-1])
    except MeasurementError as error:
        raise MeasurementError(f"{table.path}: {column}: {error}") from None


def time_mean(t, x, start, stop):
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t, x), grid) / (stop - start))


def final_mean(t, x, span=WINDOW_S):
    return time_mean(t, x, t[-1] - span, t[-1])


def final_samples(t, x, span=WINDOW_S):
    return x[t >= t[-1] - span]


# SCRIPT FRAME

class Figures:
    def __init__(self):
        self.lines = []

    def add(self, name, value, form):
        if any(line.startswith(f"{name} = ") for line in self.lines):
            raise MeasurementError(f"{name} is printed twice")
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        self.lines.append(f"{name} = {value:{form}}")


def run_folder(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    folder = parser.parse_args(argv).run or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: not a folder")
    return folder


def main(measure, argv=None):
    script = Path(sys.argv[0]).name
    try:
        figures = measure(run_folder(argv))
    except MeasurementError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    # Figures are printed only once every one of them is known.
    for line in figures.lines:
        print(line)
    return 0
