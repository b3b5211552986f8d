import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_PARAMETER = re.compile(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)")
DECK_PARAMETER = re.compile(r"\b(\w+_cycles)=(\d+)")


def rtl_counts():
    text = (ROOT / "rtl" / "vco_sequencer.sv").read_text()
    return {name.lower(): int(value) for name, value in RTL_PARAMETER.findall(text)}


def test_wakeup_deck_counts_match_the_sequencer():
    counts = rtl_counts()
    assert set(counts) == {"core_cycles", "buffer_cycles", "fast_hold_cycles", "ready_cycles"}
    text = (ROOT / "benches" / "wakeup.spice").read_text()
    deck = {name: int(value) for name, value in DECK_PARAMETER.findall(text)}
    assert deck == counts


def test_release_deck_timing_matches_the_sequencer():
    # en_core six cycles after en_bias, and bias_fast low eight after en_core
    counts = rtl_counts()
    text = (ROOT / "benches" / "release.spice").read_text()
    match = re.search(r"t_core=\{t_bias \+ (\d+) \* period\} t_release=\{t_core \+ (\d+) \* period\}",
                      text)
    assert match, "release.spice: no t_core and t_release in the sequencer's form"
    assert int(match.group(1)) == counts["core_cycles"]
    assert int(match.group(2)) == counts["buffer_cycles"] + counts["fast_hold_cycles"]
