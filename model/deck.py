"""Decks of the model bench: the project's bench circuits around the cells that signoff supplies."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class DeckError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def supplied_cells(netlist):
    try:
        return {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}
    except OSError as error:
        raise DeckError(f"{netlist}: cannot read ({error.strerror})") from None


def inline(path, skip, seen=()):
    """The file with its includes written out, leaving out files that define a supplied cell."""
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path}: includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"{path}: cannot read ({error.strerror})") from None
    if {name.lower() for name in SUBCKT.findall(text)} & skip:
        return ""

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(inline(path.parent / match.group(1), skip, seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def circuit(bench, env):
    """Models, supplied cells and a bench's circuit, ready for a control section."""
    skip = supplied_cells(env["SIGNOFF_NETLIST"])
    body = inline(ROOT / bench, skip).split("\n")

    # A deck's title line would read as an element here.
    if body and body[0].strip() and not body[0].lstrip().startswith(("*", ".")):
        body = body[1:]
    return "\n".join((
        f"model bench circuit from {Path(bench).name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *body,
    ))


def strip_control(text):
    """A bench's circuit without its own control section."""
    return re.sub(r"^\.control\b.*?^\.endc\b[^\n]*", "", text, flags=re.IGNORECASE | re.MULTILINE
                  | re.DOTALL)


def jobs():
    """ngspice processes that one bench runs at once, each on one thread.

    One a core: the runs are short and alike, so the machine stays full beside
    the other benches, and a rerun of one corner alone ends sooner.
    """
    return max(1, os.cpu_count() or 1)


def run(folder, name, text):
    """Runs one deck on one thread and fails on any ngspice error."""
    return run_many(folder, [(name, text)])[0]


def run_many(folder, decks, limit=1):
    """Runs decks, at most limit at once, and fails on any ngspice error in any of them."""
    folder = Path(folder)
    pending = list(decks)
    running, logs = [], []
    while pending or running:
        while pending and len(running) < limit:
            name, text = pending.pop(0)
            deck = folder / f"{name}.spice"
            log = folder / f"{name}.log"
            deck.write_text(text + "\n.end\n")
            # stderr goes to a file of its own and follows stdout in the log, because the
            # two streams written into one file split the block-buffered stdout mid-line.
            output, errors = open(log, "w"), open(folder / f"{name}.stderr", "w+")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                       stderr=errors)
            running.append((process, output, errors, deck, log))
            logs.append(log)
        process, output, errors, deck, log = running.pop(0)
        status = process.wait()
        errors.seek(0)
        output.write(errors.read())
        output.close()
        errors.close()
        Path(errors.name).unlink()
        try:
            check(deck, log, status)
        except DeckError:
            for other, *_ in running:
                other.kill()
            raise
    return logs


def check(deck, log, status):
    report = log.read_text(errors="replace")
    errors = [line for line in report.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "timestep too small" in line.lower()]
    if status != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {status}"
        raise DeckError(f"{deck}: ngspice failed ({first}); see {log}")
