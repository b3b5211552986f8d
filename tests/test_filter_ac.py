import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import calibrate  # noqa: E402


def single_pole(tau_s, gain=1.0):
    freq = np.logspace(2, 8, 241)
    return freq, gain / np.abs(1.0 + 2j * np.pi * freq * tau_s)


def test_known_time_constant():
    freq, transfer = single_pole(10e-6)
    assert calibrate.filter_time_constant(freq, transfer) == pytest.approx(10e3, rel=0.01)


def test_half_and_double():
    short = calibrate.filter_time_constant(*single_pole(5e-6))
    long = calibrate.filter_time_constant(*single_pole(10e-6))
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_gain_off_one_fails():
    with pytest.raises(calibrate.BenchError):
        calibrate.filter_time_constant(*single_pole(10e-6, gain=0.2))


def test_no_corner_fails():
    freq = np.logspace(2, 8, 241)
    with pytest.raises(calibrate.BenchError):
        calibrate.filter_time_constant(freq, np.ones_like(freq))


def test_garbled_fails():
    freq, transfer = single_pole(10e-6)
    transfer[5] = np.nan
    with pytest.raises(calibrate.BenchError):
        calibrate.filter_time_constant(freq, transfer)
    with pytest.raises(calibrate.BenchError):
        calibrate.filter_time_constant(freq[::-1], transfer[::-1])
