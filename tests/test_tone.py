import numpy as np
import pytest

import tone
from vcomeas import MeasurementError

CARRIER_HZ = 5.8e9


def fm_edges(deviation_hz, tone_hz=10e6, span_s=300e-9, drift_hz_per_s=0.0, phase=0.3):
    """Rising edges of a carrier whose frequency moves by deviation_hz at tone_hz."""
    t = np.arange(0.0, span_s, 0.25e-12)
    freq = CARRIER_HZ + deviation_hz * np.sin(2 * np.pi * tone_hz * t + phase) + drift_hz_per_s * t
    cycles = np.cumsum(freq) * 0.25e-12
    whole = np.flatnonzero(np.diff(np.floor(cycles)) > 0)
    return t[whole + 1]


def test_known_deviation():
    assert tone.deviation(fm_edges(1.1e6)) == pytest.approx(1.1e6, rel=0.01)


def test_half_and_double():
    small = tone.deviation(fm_edges(0.4e6))
    large = tone.deviation(fm_edges(0.8e6))
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_drift_is_not_deviation():
    assert tone.deviation(fm_edges(0.5e6, drift_hz_per_s=2e6 / 100e-9)) == pytest.approx(0.5e6, rel=0.02)


def test_other_tone_is_rejected():
    assert tone.deviation(fm_edges(1e6, tone_hz=23e6)) < 0.05e6


def test_too_short():
    with pytest.raises(MeasurementError):
        tone.deviation(fm_edges(1e6, span_s=150e-9))


def test_garbled_edges():
    edges = fm_edges(1e6)
    with pytest.raises(MeasurementError):
        tone.deviation(edges[::-1])
    with pytest.raises(MeasurementError):
        tone.deviation(edges[:2])


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        tone.measure(tmp_path)
