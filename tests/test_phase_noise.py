import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import phase_noise  # noqa: E402
from phase_noise import PhaseNoiseError  # noqa: E402

TEMP_C = 26.85  # 300 K
FOUR_KT = 4 * 1.380649e-23 * 300.0
POINT = dict(phase_noise.DEFAULT_POINT)


# LEESON

def test_signal_power_uses_the_differential_peak():
    # 0.5 V a side is 1 V differential, into 2 mS
    assert phase_noise.signal_power(0.5, 2e-3) == pytest.approx(1e-3, rel=1e-12)


def test_leeson_known_answer():
    # 2 k T / 1 mW at 300 K times (5 GHz / (2 * 10 * 1 MHz))^2 = 5.1774e-13
    assert phase_noise.leeson(5e9, 10, 1e-3, 1.0, TEMP_C) == pytest.approx(-122.8589, abs=1e-3)
    assert phase_noise.leeson(5e9, 10, 1e-3, 2.0, TEMP_C) == pytest.approx(-119.8485, abs=1e-3)
    assert phase_noise.leeson(5e9, 10, 1e-3, 1.0, TEMP_C, offset_hz=2e6) \
        == pytest.approx(-128.8795, abs=1e-3)


def test_noise_factor_terms():
    # R = 400 Ohm, V0 = 1 V, I = pi / 1600 A: the pair's term is gamma; S = 0.01125 * 4kT gives 2
    total, pair, tail = phase_noise.noise_factor(TEMP_C, 0.5, 2.5e-3, math.pi / 1600, 0.75,
                                                 0.01125 * FOUR_KT)
    assert pair == pytest.approx(0.75, rel=1e-9)
    assert tail == pytest.approx(2.0, rel=1e-9)
    assert total == pytest.approx(3.75, rel=1e-9)


# FM PATHS

def test_fm_known_answer():
    # 1 Hz/rtHz of frequency noise is 1 / (2 * (1 MHz)^2)
    assert phase_noise.fm(1e8, 1e-8) == pytest.approx(-123.0103, abs=1e-3)
    assert phase_noise.fm(-1e8, 1e-8) == pytest.approx(-123.0103, abs=1e-3)


def test_gate_returns_each_move_half_and_add_in_power():
    # 2 * (1e8 Hz/V * 10 nV)^2 / (2 * 1e12) = 1e-12
    assert phase_noise.gate_return_fm(-2e8, 1e-8) == pytest.approx(-120.0, abs=1e-3)
    assert phase_noise.gate_return_fm(2e8, 1e-8) == pytest.approx(-120.0, abs=1e-3)


def test_tailbias_converts_through_gm_over_current():
    # 2 MHz * 20 mS / 4 mA = 10 MHz/V, times 100 nV is 1 Hz/rtHz
    assert phase_noise.tailbias_fm(2e6, 0.02, 0.004, 1e-7) == pytest.approx(-123.0103, abs=1e-3)
    assert phase_noise.tailbias_fm(-2e6, 0.02, 0.004, 1e-7) == pytest.approx(-123.0103, abs=1e-3)


def test_tail_converts_through_relative_current():
    # 2 MHz / 4 mA * 2 nA = 1 Hz/rtHz
    assert phase_noise.tail_fm(2e6, 0.004, 2e-9) == pytest.approx(-123.0103, abs=1e-3)


def test_power_sum():
    assert phase_noise.power_sum([-120.0, -120.0]) == pytest.approx(-116.9897, abs=1e-3)
    assert phase_noise.power_sum([-110.0, -130.0]) == pytest.approx(-109.9568, abs=1e-3)


# BAD INPUTS

@pytest.mark.parametrize("call", [
    lambda: phase_noise.leeson(5e9, 10, 1e-3, float("nan"), TEMP_C),
    lambda: phase_noise.leeson(5e9, 0, 1e-3, 1.0, TEMP_C),
    lambda: phase_noise.leeson(5e9, 10, 1e-3, 1.0, float("inf")),
    lambda: phase_noise.signal_power(0.5, 0.0),
    lambda: phase_noise.signal_power(None, 2e-3),
    lambda: phase_noise.fm(1e8, float("inf")),
    lambda: phase_noise.fm(float("nan"), 1e-8),
    lambda: phase_noise.fm(0.0, 1e-8),
    lambda: phase_noise.gate_return_fm(-6e8, 0.0),
    lambda: phase_noise.tailbias_fm(2e6, 0.02, 0.0, 1e-7),
    lambda: phase_noise.noise_factor(TEMP_C, 0.5, 2.5e-3, 3e-3, float("nan"), 1e-22),
    lambda: phase_noise.power_sum([-120.0, float("nan")]),
])
def test_bad_number_raises(call):
    with pytest.raises(PhaseNoiseError):
        call()


@pytest.mark.parametrize("key", phase_noise.POINT_KEYS)
def test_missing_point_key_raises_before_any_run(tmp_path, key):
    point = {name: value for name, value in POINT.items() if name != key}
    with pytest.raises(PhaseNoiseError, match=key):
        phase_noise.estimate(tmp_path, "", 27.0, point)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("key", ["f0_hz", "tank_q", "kv_hz_per_v", "kt_hz"])
def test_non_finite_point_raises(tmp_path, key):
    with pytest.raises(PhaseNoiseError, match=key):
        phase_noise.estimate(tmp_path, "", 27.0, dict(POINT, **{key: float("nan")}))


# RAW FILES AND NETLIST

def write_raw(path, names, rows, plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_read_noise(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e6, 4e-16], [1e10, 1e-18]])
    column = phase_noise.read_noise(path, [1e6, 1e10])
    assert list(column("onoise_spectrum")) == [4e-16, 1e-18]
    with pytest.raises(PhaseNoiseError, match="no vector"):
        column("onoise_r1")


@pytest.mark.parametrize("rows, freqs, plot, message", [
    ([[1e6, -1e-20]], [1e6], None, "negative noise"),
    ([[1e6, float("nan")]], [1e6], None, "not finite"),
    ([[1e6, 1e-16]], [2e6], None, "frequencies"),
    ([[1e6, 1e-16]], [1e6], "Integrated Noise - V^2 or A^2", "not a noise spectrum"),
])
def test_read_noise_rejects(tmp_path, rows, freqs, plot, message):
    path = tmp_path / "bad.raw"
    if plot:
        write_raw(path, ["frequency", "onoise_spectrum"], rows, plot)
    else:
        write_raw(path, ["frequency", "onoise_spectrum"], rows)
    with pytest.raises(PhaseNoiseError, match=message):
        phase_noise.read_noise(path, freqs)


def test_read_noise_missing_file(tmp_path):
    with pytest.raises(PhaseNoiseError, match="cannot read"):
        phase_noise.read_noise(tmp_path / "absent.raw", [1e6])


def test_core_devices_of_the_schematic():
    text = (ROOT / "ip" / "vco_core.spice").read_text()
    groups = phase_noise.core_devices(text)
    assert groups["tail"] == [f"n.xdut.xcore.{name}.nsg13_lv_nmos"
                              for name in ("xmt", "xmtl", "xmen")]
    assert groups["enable"] == ["n.xdut.xcore.xmen.nsg13_lv_nmos"]
    assert groups["pair"] == [f"n.xdut.xcore.{name}.nsg13_lv_nmos" for name in ("xm1", "xm2")]
    assert phase_noise.gate_node(text) == "xdut.xcore.xvar.ga"


def test_core_devices_missing():
    with pytest.raises(PhaseNoiseError, match="no vco_core"):
        phase_noise.core_devices("title\nR1 a 0 1k\n")


def test_bank_return_counts_the_string_whole_and_each_return_once():
    # 100 nV/rtHz common and 100 nV/rtHz of its own at each of 4 nodes: 1e-14 + 1e-14 / 4 V^2/Hz
    level = phase_noise.bank_return_fm(2e7, 100e-9, math.sqrt(2) * 100e-9, 4)
    expected = 10 * math.log10((2e7 ** 2) * 1.25e-14 / (2 * 1e12))
    assert level == pytest.approx(expected, abs=1e-9)
    assert phase_noise.bank_return_fm(-2e7, 100e-9, math.sqrt(2) * 100e-9, 4) == pytest.approx(expected)


def test_bank_return_needs_off_nodes():
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.bank_return_fm(2e7, 100e-9, 150e-9, 0)
