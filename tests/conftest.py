import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # one core per process

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?)")

sys.path.insert(0, str(POST))


# WRITING RUN FILES

def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n")
        np.savetxt(stream, data, fmt="% .8e", delimiter="  ")


def edit_lines(path, edit):
    lines = Path(path).read_text().splitlines()
    edit(lines)
    Path(path).write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    def edit(lines):
        index = lines[0].split().index(name)
        for number, line in enumerate(lines):
            fields = line.split()
            del fields[index]
            lines[number] = "  ".join(fields)
    edit_lines(path, edit)


def replace_field(path, name, text, line=10):
    def edit(lines):
        fields = lines[line].split()
        fields[lines[0].split().index(name)] = text
        lines[line] = "  ".join(fields)
    edit_lines(path, edit)


def cut_row(path, line=10):
    def edit(lines):
        lines[line] = "  ".join(lines[line].split()[:-1])
    edit_lines(path, edit)


def copy_run(source, folder):
    for path in source.iterdir():
        (folder / path.name).write_bytes(path.read_bytes())
    return folder


def sine(time, freq, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * freq * time + phase)


# GARBLED INPUTS IN tests/cases, WITH THE ERROR EACH MUST RAISE
GARBLED = [
    ("text_field.txt", "is not a number"),
    ("short_row.txt", "1 fields where the header has 2"),
    ("nan_field.txt", "is not finite"),
    ("time_backwards.txt", "time does not increase"),
    ("few_rows.txt", "3 data rows"),
    ("missing_column.txt", "missing column idd"),
    ("empty.txt", "no header line"),
]


# RUNNING SCRIPTS

def run_script(script, *args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(POST / script), *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        assert match[1] not in values, f"{match[1]} printed twice"
        values[match[1]] = float(match[2])
    return values


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr, result.stderr


@pytest.fixture
def cases():
    return CASES
