import numpy as np
import pytest

import vcomeas
from conftest import GARBLED, sine, write_table
from vcomeas import MeasurementError


# READING

def test_reads_columns_by_name(cases):
    table = vcomeas.read_table(cases / "good.txt", ("idd",))
    assert list(table.columns) == ["time", "idd"]
    assert table["time"][-1] == pytest.approx(5e-6)
    assert table["idd"][2] == pytest.approx(0.5e-6)


def test_column_order_does_not_matter(tmp_path):
    time = np.arange(6) * 1e-9
    write_table(tmp_path / "a.txt", {"time": time, "vdd": time * 0 + 1.2, "idd": time * 2})
    table = vcomeas.read_table(tmp_path / "a.txt", ("idd", "vdd"))
    assert table["idd"] == pytest.approx(time * 2)
    assert table["vdd"] == pytest.approx(np.full(6, 1.2))


@pytest.mark.parametrize("case, message", GARBLED + [("absent.txt", "cannot read")])
def test_bad_input_is_refused(cases, case, message):
    with pytest.raises(MeasurementError, match=message):
        vcomeas.read_table(cases / case, ("idd",))


@pytest.mark.parametrize("text", ["1_0", "inf", "-nan", "1e999", "--1"])
def test_odd_numbers_are_refused(tmp_path, text):
    lines = [" time  idd"] + [f" {n}.0e-9  1.0e-3" for n in range(6)]
    lines[3] = f" 2.0e-9  {text}"
    (tmp_path / "odd.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=":4:"):
        vcomeas.read_table(tmp_path / "odd.txt", ("idd",))


def test_column_families_by_prefix(tmp_path):
    time = np.arange(6) * 1e-9
    write_table(tmp_path / "a.txt", {"time": time, "st_gd": time + 1, "idd": time * 2,
                                     "fl_tail": time + 3, "vst_x": time, "st_gs": time + 4})
    table = vcomeas.read_table(tmp_path / "a.txt", ("idd",), families=("st_", "fl_"))
    assert list(table.columns) == ["time", "idd", "st_gd", "fl_tail", "st_gs"]
    assert table["st_gs"] == pytest.approx(time + 4)
    assert list(vcomeas.read_table(tmp_path / "a.txt", ("idd",)).columns) == ["time", "idd"]


def test_ac_file_needs_frequency_first(cases):
    with pytest.raises(MeasurementError, match="expected 'frequency'"):
        vcomeas.read_table(cases / "good.txt", ("idd",), scale="frequency")


# CROSSINGS AND TONES

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 1.0, -1.0, 3.0, 0.0])
    assert vcomeas.crossings(time, value) == pytest.approx([0.5, 2.25])
    assert vcomeas.crossings(time, value, rising=False) == pytest.approx([1.5, 4.0])


def test_tone_frequency_and_swing():
    time = np.arange(0, 10e-9, 1e-12)
    tone = vcomeas.measure_tone(time, sine(time, 5800e6, 0.6), 6e-9, 10e-9)
    assert tone.freq / 1e6 == pytest.approx(5800, abs=0.1)
    assert tone.swing * 1e3 == pytest.approx(1200, abs=1.5)


def test_tone_on_uneven_time_steps():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.3e-12, 2.5e-12, 6000))
    outd = sine(time, 6123.4e6, 0.45) + 0.02
    tone = vcomeas.measure_tone(time, outd, time[-1] - 4e-9, time[-1])
    assert tone.freq / 1e6 == pytest.approx(6123.4, abs=0.1)
    assert tone.swing * 1e3 == pytest.approx(900, abs=2)


def test_window_is_respected():
    time = np.arange(0, 10e-9, 1e-12)
    early = time < 6e-9
    outd = np.where(early, sine(time, 5300e6, 1.0), sine(time, 5900e6, 0.3))
    tone = vcomeas.measure_tone(time, outd, 6e-9, 10e-9)
    assert tone.freq / 1e6 == pytest.approx(5900, abs=0.2)
    assert tone.swing * 1e3 == pytest.approx(600, abs=1.5)


@pytest.mark.parametrize("start, tau", [(0.05, 3e-9), (0.05, 30e-9), (1.0, 0.5e-9)])
def test_decaying_ring_is_dead(start, tau):
    time = np.arange(0, 10e-9, 1e-12)
    outd = sine(time, 5800e6, start) * np.exp(-time / tau)
    tone = vcomeas.measure_tone(time, outd, 6e-9, 10e-9)
    assert tone.dead
    assert tone.swing < 0.1


@pytest.mark.parametrize("amplitude, dead", [(0.105, False), (0.095, True)])
def test_swing_threshold(amplitude, dead):
    time = np.arange(0, 4e-9, 1e-12)
    tone = vcomeas.measure_tone(time, sine(time, 5800e6, amplitude), 0, 4e-9)
    assert tone.dead == dead


@pytest.mark.parametrize("freq", [1000e6, 4875e6])
def test_too_few_periods(freq):
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasurementError, match="whole periods"):
        vcomeas.measure_tone(time, sine(time, freq, 0.6), 0, 4e-9)


def test_window_holds_20_periods_at_4900_mhz(tmp_path):
    time = np.arange(0, 10e-9 + 1e-15, 2e-12)
    write_table(tmp_path / "slow.txt", {"time": time, "outd": sine(time, 4900e6, 0.5)})
    table = vcomeas.read_table(tmp_path / "slow.txt", ("outd",))
    assert vcomeas.WINDOW_S == pytest.approx(5e-9)
    assert vcomeas.final_tone(table).freq / 1e6 == pytest.approx(4900, abs=0.1)
    with pytest.raises(MeasurementError, match="slow.txt: outd: 19 whole periods"):
        vcomeas.final_tone(table, span=4e-9)


def test_just_enough_periods():
    time = np.arange(0, 4e-9, 1e-12)
    tone = vcomeas.measure_tone(time, sine(time, 5375e6, 0.6), 0, 4e-9)
    assert tone.freq / 1e6 == pytest.approx(5375, abs=0.1)


# AVERAGES AND FRAME

def test_time_mean_weights_by_time():
    time = np.concatenate((np.linspace(0, 1, 200, endpoint=False), [2.0, 3.0, 4.0]))
    current = 1.0 + 0.5 * time
    assert vcomeas.time_mean(time, current, 0.5, 4.0) == pytest.approx(2.125)
    assert vcomeas.time_mean(time, current, 2.5, 4.0) == pytest.approx(2.625)


def test_figures_refuse_nan():
    with pytest.raises(MeasurementError):
        vcomeas.Figures().add("x", float("nan"), ".3f")


def test_figures_refuse_a_repeated_name():
    figures = vcomeas.Figures()
    figures.add("stress_peak_v", 1.2, ".3f")
    figures.add("stress_peak", 1.3, ".3f")
    with pytest.raises(MeasurementError, match="stress_peak_v is printed twice"):
        figures.add("stress_peak_v", 1.4, ".3f")


def test_final_window_helpers():
    time = np.concatenate((np.linspace(0, 5e-9, 50, endpoint=False), np.linspace(5e-9, 10e-9, 6)))
    value = np.where(time < 5e-9, 9.0, 1.0 + time * 1e8)
    assert vcomeas.final_samples(time, value) == pytest.approx(1.0 + np.arange(5, 11) * 0.1)
    assert vcomeas.final_mean(time, value) == pytest.approx(1.75)
    assert vcomeas.final_mean(time, value, span=2e-9) == pytest.approx(1.9)


def test_run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        vcomeas.run_folder([])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.run_folder([]) == tmp_path
    assert vcomeas.run_folder([str(tmp_path / "..")]) == tmp_path / ".."
    with pytest.raises(MeasurementError, match="not a folder"):
        vcomeas.run_folder([str(tmp_path / "nothing")])
