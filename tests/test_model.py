import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import calibrate  # noqa: E402
import deck  # noqa: E402
import tank  # noqa: E402

# A tank near the drawn one at tt, in the model's own terms
TRUE = {"l_eff": 0.9e-9, "c_fixed": 50e-15, "c_unit": 10e-15, "c_couple": 1.35e-12,
        "c_var_min": 1.4e-12, "c_var_max": 1.9e-12, "v_edge": -0.5, "v_slope": 0.15,
        "swing_ref": 0.52, "f_ref": 5.8e9, "vdd_ref": 1.2, "swing_freq": -1.6,
        "swing_tune": -0.29, "swing_supply": 0.15}
WAKE = {"buffer_gain": 0.7, "tank_q": 12.0, "start_margin": 4.0, "kick_v": 1e-3,
        "tau_gate_ns": 20.0, "tau_bias_ns": 23.0, "tau_filter_ns": 6.0, "idd_off": 7e-9,
        "idd_bias": 170e-6, "idd_buffer": 3.1e-3, "idd_core": 4.1e-3, "idd_core_supply": 4e-3}


def points(params, tunes, codes=range(8), supplies=(1.2,)):
    model = tank.Tank(params)
    result = []
    for supply in supplies:
        for code in codes:
            for tune in tunes:
                freq = float(model.settled_freq(code, tune, supply))
                result.append({"code": code, "tune": tune, "supply": supply, "freq": freq,
                               "tank_peak": float(model.swing(freq, tune, supply))})
    return result


# TANK EQUATIONS

def test_binary_bank_steps_equal_units():
    model = tank.Tank(TRUE)
    c0 = 1.0 / ((2 * np.pi * model.freq(0, 0.6, 0.5)) ** 2 * TRUE["l_eff"])
    c7 = 1.0 / ((2 * np.pi * model.freq(7, 0.6, 0.5)) ** 2 * TRUE["l_eff"])
    assert c7 - c0 == pytest.approx(7 * TRUE["c_unit"], rel=1e-9)


def test_frequency_falls_with_vtune_and_large_swing_flattens_it():
    model = tank.Tank(TRUE)
    small = model.freq(4, np.array([0.2, 0.6, 1.0]), 0.01)
    large = model.freq(4, np.array([0.2, 0.6, 1.0]), 0.5)
    assert np.all(np.diff(small) < 0) and np.all(np.diff(large) < 0)
    assert small[0] - small[-1] > large[0] - large[-1]


def test_fit_swing_recovers_a_known_plane():
    calibration = points(TRUE, (0.2, 0.6, 1.0), supplies=(1.2, 1.14, 1.26))
    swing = tank.fit_swing(calibration, TRUE["f_ref"], TRUE["vdd_ref"])
    for name in tank.SWING_NAMES:
        assert swing[name] == pytest.approx(TRUE[name], rel=1e-6, abs=1e-9)


def test_fit_swing_needs_a_supply_step():
    with pytest.raises(tank.FitError):
        tank.fit_swing(points(TRUE, (0.2, 0.6, 1.0)), TRUE["f_ref"], TRUE["vdd_ref"])


def test_fit_tank_predicts_points_it_never_used():
    calibration = points(TRUE, (0.2, 0.4, 0.6, 0.8, 1.0))
    calibration += points(TRUE, (0.2, 1.0), codes=(4,), supplies=(1.14, 1.26))
    fixed = {name: TRUE[name] for name in ("c_couple", "f_ref", "vdd_ref", *tank.SWING_NAMES)}
    params, fit_error = tank.fit_tank(
        calibration, fixed, ("l_eff", "c_fixed", "c_unit", "c_var_min", "c_var_max", "v_edge", "v_slope"))
    assert fit_error < 0.02
    assert params["v_slope"] > 0 and params["c_var_max"] > params["c_var_min"]

    held = points(TRUE, (0.3, 0.5, 0.7, 0.9), codes=(0, 3, 4, 7))
    model = tank.Tank(params)
    for point in held:
        assert model.settled_freq(point["code"], point["tune"], 1.2) == pytest.approx(
            point["freq"], rel=2e-4)


def test_fit_tank_cannot_follow_a_bank_out_of_code_order():
    swapped = points(TRUE, (0.2, 0.4, 0.6, 0.8, 1.0))
    for point in swapped:
        code = point["code"]
        point["code"] = (code & 2) | (code >> 2) | ((code & 1) << 2)
    fixed = {name: TRUE[name] for name in ("c_couple", "f_ref", "vdd_ref", *tank.SWING_NAMES)}
    _, fit_error = tank.fit_tank(
        swapped, fixed, ("l_eff", "c_fixed", "c_unit", "c_var_min", "c_var_max", "v_edge", "v_slope"))
    assert fit_error > 0.5


# THE VERILOG MODEL AGAINST ITS EQUATIONS

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_verilog_model_gives_the_fitted_frequency(tmp_path):
    params = dict(TRUE, **WAKE)
    calibrate.write_params(tmp_path / "params.txt", params, "test")
    check = [(0, 0.3, 1.2, 0, 0), (7, 0.9, 1.2, 0, 0), (4, 0.5, 1.26, 0, 0)]
    freqs, wake = calibrate.run_model(tmp_path, tmp_path / "params.txt", check, 1.2)
    model = tank.Tank(params)
    for freq, (code, tune, supply, *_) in zip(freqs, check):
        assert freq == pytest.approx(float(model.settled_freq(code, tune, supply)), rel=2e-5)
    assert 20.0 < wake["settle_ns"] < 200.0
    assert wake["idd_off_a"] == pytest.approx(WAKE["idd_off"])


def test_parameters_must_be_finite(tmp_path):
    params = dict(TRUE, **WAKE)
    params["tank_q"] = float("nan")
    with pytest.raises(calibrate.BenchError):
        calibrate.write_params(tmp_path / "params.txt", params, "test")


# MEASUREMENTS

def test_trapezoid_correction_undoes_the_rules_phase_lag():
    # A fixed-step trapezoidal run of an LC tank at f oscillates at atan(pi f h) / (pi h).
    h = 4e-12
    for true in (5.5e9, 5.8e9, 6.1e9):
        read = np.arctan(np.pi * true * h) / (np.pi * h)
        assert 8e6 < true - read < 13e6
        assert calibrate.trapezoid_corrected(read, 4) == pytest.approx(true, rel=1e-12)


def test_trapezoid_correction_shrinks_with_the_step():
    low = calibrate.trapezoid_corrected(5.8e9, 2) - 5.8e9
    high = calibrate.trapezoid_corrected(5.8e9, 4) - 5.8e9
    assert high / low == pytest.approx(4.0, rel=0.01)


def test_settling_time_of_an_exponential():
    t = np.arange(0, 200e-9, 0.1e-9)
    x = np.where(t < 50e-9, 0.0, 0.7 * (1 - np.exp(-(t - 50e-9) / 20e-9)))
    assert calibrate.settling_time(t, x, 50e-9, 200e-9) == pytest.approx(20e-9, rel=0.02)
    assert calibrate.settling_time(t, x, 40e-9, 200e-9) == pytest.approx(30e-9, rel=0.02)


def test_settling_time_fails_on_no_step_or_no_settling():
    t = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(calibrate.BenchError):
        calibrate.settling_time(t, np.full_like(t, 0.7), 0, 200e-9)
    with pytest.raises(calibrate.BenchError):
        calibrate.settling_time(t, 1 - np.exp(-t / 100e-9), 0, 200e-9)


def test_decay_time_of_a_high_pass_pulse():
    t = np.arange(0, 300e-9, 0.1e-9)
    rise, tau = 5e-9, 20e-9
    # a slow input edge through a high pass
    x = np.where(t < 50e-9, 0.0, np.exp(-(t - 50e-9) / tau) - np.exp(-(t - 50e-9) / rise))
    assert calibrate.decay_time(t, x, 40e-9, 300e-9) == pytest.approx(tau, rel=0.02)


def test_decay_time_fails_without_a_tail():
    t = np.arange(0, 300e-9, 0.1e-9)
    with pytest.raises(calibrate.BenchError):
        calibrate.decay_time(t, np.exp(-t / 1e-6), 0, 300e-9)
    with pytest.raises(calibrate.BenchError):
        calibrate.decay_time(t, np.zeros_like(t), 0, 300e-9)


def test_tank_quality_of_a_parallel_rlc():
    freq = np.linspace(4e9, 8e9, 801)
    w = 2 * np.pi * freq
    inductance, capacitance, loss = 1e-9, 0.8e-12, 2e-3
    line = 1 / (1j * w * inductance) + loss / 2
    table = calibrate.vcomeas.Table("rlc", {
        "frequency": freq, "yline_re": line.real, "yline_im": line.imag,
        "ybuf_re": np.full_like(freq, loss / 2), "ybuf_im": w * capacitance,
        "yon_re": np.full_like(freq, -3 * loss), "yon_im": np.zeros_like(freq),
        "yoff_re": np.zeros_like(freq), "yoff_im": np.zeros_like(freq)})
    result = calibrate.tank_quality(table)
    f0 = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert result["f_res"] == pytest.approx(f0, rel=1e-4)
    assert result["tank_q"] == pytest.approx(2 * np.pi * f0 * capacitance / loss, rel=1e-3)
    assert result["start_margin"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("model_freqs, worst", [([101.0, 99.5], 1.0), ([99.5, 101.0], 1.0),
                                                 ([100.2, 98.0], 2.0)])
def test_agreement_takes_the_largest_error_of_either_sign(model_freqs, worst):
    errors, largest = calibrate.agreement(model_freqs, [100.0, 100.0])
    assert largest == pytest.approx(worst)
    assert errors[0] == pytest.approx(model_freqs[0] - 100.0)


def test_agreement_needs_matching_points():
    with pytest.raises(calibrate.BenchError):
        calibrate.agreement([100.0], [100.0, 101.0])


GOOD_MODEL = ["wake settle_ns 51.2", "wake idd_off_a 7.0e-09",
              "point 0 0.3000 1.2000 6.048e+09 1.4e+00 8.0e-03",
              "point 7 0.9000 1.2000 5.490e+09 1.4e+00 8.0e-03", "done"]


def test_model_output_is_read_in_order():
    freqs, wake = calibrate.parse_model(GOOD_MODEL, 2)
    assert list(freqs) == [6.048e9, 5.490e9]
    assert wake == {"settle_ns": 51.2, "idd_off_a": 7.0e-9}


@pytest.mark.parametrize("lines", [GOOD_MODEL[:3] + GOOD_MODEL[4:],
                                   GOOD_MODEL[:2] + ["point 0 0.3 1.2 nan 1 1"] + GOOD_MODEL[3:],
                                   GOOD_MODEL[:2] + ["point 0 0.3"] + GOOD_MODEL[3:],
                                   GOOD_MODEL + ["wake settle_ns 60"],
                                   GOOD_MODEL[1:]])
def test_garbled_model_output_fails(lines):
    with pytest.raises(calibrate.BenchError):
        calibrate.parse_model(lines, 2)


# DECKS

def test_inline_leaves_out_supplied_cells(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "core.spice").write_text(".subckt core a b\nR1 a b 1\n.ends core\n")
    (tmp_path / "sub" / "load.spice").write_text(".subckt load a\nC1 a 0 1p\n.ends load\n")
    (tmp_path / "bench.spice").write_text(
        "* bench\n.include sub/core.spice\n.include sub/load.spice\nX1 n1 n2 core\n")
    text = deck.inline(tmp_path / "bench.spice", {"core"})
    assert ".subckt load" in text and ".subckt core" not in text and "X1 n1 n2 core" in text


def test_inline_fails_on_a_missing_include(tmp_path):
    (tmp_path / "bench.spice").write_text("* bench\n.include nothere.spice\n")
    with pytest.raises(deck.DeckError):
        deck.inline(tmp_path / "bench.spice", set())


def test_circuit_drops_a_deck_title(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".subckt vco_core a\n.ends vco_core\n")
    (tmp_path / "bench.spice").write_text("title of a deck\nV1 a 0 1\n")
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    text = deck.circuit("bench.spice", {"SIGNOFF_HEADER": "header.spice",
                                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    assert "title of a deck" not in text and "V1 a 0 1" in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_an_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(deck.DeckError):
        deck.run(tmp_path, "broken", "broken deck\nR1 a 0 nonsense_value\n.op")
    log = deck.run(tmp_path, "good", "good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc")
    assert log.exists()


def test_environment_must_be_complete(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(deck.DeckError):
        deck.environment()


def test_bench_exits_non_zero_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "calibrate.py")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "not set" in result.stderr


def test_varactor_gain_from_neighbouring_points():
    points = {tune: {"freq": 6.0e9 - 4.0e8 * tune - 1.0e8 * tune ** 2} for tune in (0.2, 0.4, 0.6, 0.8, 1.0)}
    assert calibrate.varactor_gain(points, 0.2) == pytest.approx(-4.0e8 - 1.0e8 * 0.6)
    assert calibrate.varactor_gain(points, 0.6) == pytest.approx(-4.0e8 - 1.0e8 * 1.2)
    assert calibrate.varactor_gain(points, 1.0) == pytest.approx(-4.0e8 - 1.0e8 * 1.8)
    with pytest.raises(calibrate.BenchError):
        calibrate.varactor_gain({0.6: {"freq": 5.8e9}}, 0.6)
