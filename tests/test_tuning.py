import re

import numpy as np
import pytest

from conftest import (assert_fails, copy_run, cut_row, drop_column, figures, replace_field,
                      run_script, sine, write_table)

CODES = range(8)
TOP_MHZ = [6250, 6160, 6070, 5980, 5890, 5800, 5710, 5620]
SPAN_MHZ = 200
STEP = 2e-12
TIME = np.arange(0, 10e-9 + 1e-15, STEP)
LONG_TIME = 2.8e-9 + np.arange(round(27.2e-9 / STEP) + 1) * STEP  # kept from 2.8 ns to 30 ns
WORST = {"first": (0, 200), "last": (7, 1000)}

# SETTLING POINT
SETTLE = (0, 200)
TAU = 10e-9
EXCESS_MHZ = 16  # code 0 at the band top starts this far above its final tone
EARLY_WINDOW = (3e-9, 8e-9)
SETTLED_WINDOW = (25e-9, 30e-9)


def excess_mean_mhz(excess, window):
    # mean of excess * exp(-t / TAU) over the window
    start, stop = window
    return excess * TAU * (np.exp(-start / TAU) - np.exp(-stop / TAU)) / (stop - start)


def drift_mhz(excess=EXCESS_MHZ):
    return excess_mean_mhz(excess, EARLY_WINDOW) - excess_mean_mhz(excess, SETTLED_WINDOW)


def plan(order=None):
    freq = {}
    for code in CODES:
        freq[code, 200] = TOP_MHZ[code]
        freq[code, 1000] = TOP_MHZ[code] - SPAN_MHZ
    if order == "first":
        freq[0, 1000] += 60
    if order == "last":
        freq[6, 1000] += 60
    return freq


def spike(time, signal, at, value):
    signal = signal.copy()
    signal[np.argmin(abs(time - at))] = value
    return signal


def write_point(path, freq_mhz, amplitude=0.6, idd=8e-3, vdd_dc=1.2, ripple=2e-3, spikes=None,
                extra=None, time=TIME, excess_mhz=None, silent_until=None, quiet_until=None):
    early = time < 4e-9
    if freq_mhz is None:
        outd = sine(time, 5800e6, 0.05) * np.exp(-time / 1e-9)
        tankd = 1.4 * outd
    elif excess_mhz is not None:
        # The tone falls from freq + excess toward its final value, which is
        # offset so that the last 5 ns of the run average exactly freq.
        final_mhz = freq_mhz - excess_mean_mhz(excess_mhz, (time[-1] - 5e-9, time[-1]))
        cycles = final_mhz * 1e6 * time + excess_mhz * 1e6 * TAU * (1 - np.exp(-time / TAU))
        outd = amplitude * np.sin(2 * np.pi * cycles + 0.3)
        if silent_until is not None:
            outd[time < silent_until] = 0
        if quiet_until is not None:
            outd[time < quiet_until] *= 0.1
        tankd = 1.4 * outd
    else:
        # a different tone before the window, which must not be measured
        outd = np.where(early, sine(time, (freq_mhz + 300) * 1e6, 1.5 * amplitude),
                        sine(time, freq_mhz * 1e6, amplitude))
        tankd = 1.4 * sine(time, freq_mhz * 1e6, amplitude)

    # start-up droop on the pin, then a 1 GHz ripple with whole periods in the window
    vdd = np.where(early, vdd_dc - 0.15, vdd_dc + ripple * np.sin(2 * np.pi * 1e9 * time))

    # stress and floor excursions before the window, which must not count
    columns = {
        "st_pair_gd": spike(time, tankd, 2e-9, 2.5),
        "st_switch_gd": spike(time, np.full_like(time, 0.1), 3e-9, -1.5),
        "fl_tail": spike(time, np.full_like(time, 0.3), 2e-9, -0.5),
        "fl_switch": 0.15 + 0.05 * np.cos(2 * np.pi * 1e9 * time),
    }
    for name, value in (spikes or {}).items():
        columns[name] = spike(time, columns[name], time[-1] - 3e-9, value)
    for name, value in (extra or {}).items():
        columns[name] = np.full_like(time, value)
    write_table(path, {"time": time, "outd": outd, "tankd": tankd,
                       "idd": np.where(early, 2.5 * idd, idd), "vdd": vdd, **columns})


# The runner-up sits at the other end of the sweep from the worst point.
WORST_SPIKES = {"st_pair_gd": -1.9, "st_switch_gd": 1.31, "fl_tail": 0.05}
RUNNER_UP_SPIKES = {"st_pair_gd": 1.7, "st_switch_gd": 1.25, "fl_tail": 0.08}


def write_run(folder, freq, worst=None, swap=False, options=None, excess_mhz=EXCESS_MHZ,
              lift_mhz=None):
    # The other codes' tops are written unsettled, lift_mhz above freq, which
    # by default is the settling point's own drift as on the bench.
    lift_mhz = drift_mhz(excess_mhz) if lift_mhz is None else lift_mhz
    runner_up = {WORST["first"]: WORST["last"], WORST["last"]: WORST["first"]}.get(worst)
    for (code, vtune), value in freq.items():
        name_vtune = {200: 1000, 1000: 200}[vtune] if swap else vtune
        point = {}
        if (code, name_vtune) == SETTLE:
            point.update(time=LONG_TIME, excess_mhz=excess_mhz)
        elif name_vtune == SETTLE[1] and value is not None:
            value += lift_mhz
        point.update((options or {}).get((code, vtune), {}))
        if (code, vtune) == worst:
            point.update(amplitude=0.3, idd=9e-3, spikes=WORST_SPIKES)
        if (code, vtune) == runner_up:
            point.update(spikes=RUNNER_UP_SPIKES)
        write_point(folder / f"tuning_c{code}_v{name_vtune}.txt", value, **point)
    return folder


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("tuning"), plan())


@pytest.mark.parametrize("order", ["first", "last"])
def test_band_plan(tmp_path, order):
    result = figures(run_script("tuning.py", write_run(tmp_path, plan(order), WORST[order])))

    # all 16 points by name
    for (code, vtune), value in plan(order).items():
        assert result[f"f_c{code}_v{vtune}_mhz"] == pytest.approx(value, abs=0.1)
        swing = 600 if (code, vtune) == WORST[order] else 1200
        assert result[f"swing_c{code}_v{vtune}_mvpp"] == pytest.approx(swing, abs=1.5)

    # band plan worked by hand from TOP_MHZ
    assert result["bracket_mhz"] == pytest.approx(305, abs=0.2)
    assert result["band_margin_mhz"] == pytest.approx(15, abs=0.2)
    assert result["overlap_mhz"] == pytest.approx(50, abs=0.2)

    # worst point put first or last
    assert result["swing_mvpp"] == pytest.approx(600, abs=1.5)
    assert result["power_mw"] == pytest.approx(1.2 * 9.0, abs=1e-3)
    assert result["dead_points"] == 0

    # stress by magnitude and floors, worst point against the runner-up
    assert result["stress_pair_gd_v"] == pytest.approx(1.9, abs=1e-6)
    assert result["stress_switch_gd_v"] == pytest.approx(1.31, abs=1e-6)
    assert result["stress_peak_v"] == pytest.approx(1.9, abs=1e-6)
    assert result["floor_tail_v"] == pytest.approx(0.05, abs=1e-6)
    assert result["floor_switch_v"] == pytest.approx(0.1, abs=1e-6)
    assert result["node_floor_v"] == pytest.approx(0.05, abs=1e-6)


def test_plain_run(plain):
    result = figures(run_script("tuning.py", plain))
    assert result["settle_drift_mhz"] == pytest.approx(drift_mhz(), abs=0.1)
    assert result["overlap_mhz"] == pytest.approx(110, abs=0.2)
    assert result["power_mw"] == pytest.approx(9.6, abs=1e-3)
    assert result["swing_mvpp"] == pytest.approx(1200, abs=1.5)
    assert result["feed_ripple_mv"] == pytest.approx(2, abs=0.01)

    # excursions before the window do not count
    assert result["stress_pair_gd_v"] == pytest.approx(0.84, abs=1e-3)
    assert result["stress_switch_gd_v"] == pytest.approx(0.1, abs=1e-6)
    assert result["stress_peak_v"] == pytest.approx(0.84, abs=1e-3)
    assert result["floor_tail_v"] == pytest.approx(0.3, abs=1e-6)
    assert result["floor_switch_v"] == pytest.approx(0.1, abs=1e-6)
    assert result["node_floor_v"] == pytest.approx(0.1, abs=1e-6)
    assert "pair_vgd_peak_v" not in result and "switch_node_peak_v" not in result


@pytest.mark.parametrize("ripples", [(6e-3, 9e-3), (9e-3, 6e-3)])
def test_feed_ripple(tmp_path, ripples):
    # each point rides on its own DC, far from the nominal 1.2 V and from the other
    options = {(0, 200): {"vdd_dc": 1.17, "ripple": ripples[0]},
               (7, 1000): {"vdd_dc": 1.26, "ripple": ripples[1]}}
    result = figures(run_script("tuning.py", write_run(tmp_path, plan(), options=options)))
    assert result["feed_ripple_mv"] == pytest.approx(9, abs=0.01)
    assert result["power_mw"] == pytest.approx(1.26 * 8, abs=1e-3)


def test_signoff_dir_is_default(plain):
    result = figures(run_script("tuning.py", signoff_dir=plain))
    assert result["band_margin_mhz"] == pytest.approx(15, abs=0.2)


def test_swapped_vtune_is_caught(tmp_path):
    result = run_script("tuning.py", write_run(tmp_path, plan(), swap=True))
    assert_fails(result, "wrong sign")


def test_dead_point(tmp_path):
    freq = plan()
    freq[3, 1000] = None
    result = figures(run_script("tuning.py", write_run(tmp_path, freq)))
    assert result["f_c3_v1000_mhz"] == -1
    assert result["f_c3_v200_mhz"] == pytest.approx(5980, abs=0.1)
    assert result["dead_points"] == 1
    for name in ("bracket_mhz", "band_margin_mhz", "overlap_mhz"):
        assert result[name] == -1000
    assert result["swing_mvpp"] < 50


def test_bands_that_miss(tmp_path):
    freq = {key: value + 500 for key, value in plan().items()}
    result = figures(run_script("tuning.py", write_run(tmp_path, freq)))
    assert result["bracket_mhz"] == pytest.approx(-195, abs=0.2)
    assert result["band_margin_mhz"] == pytest.approx(-195, abs=0.2)
    assert result["overlap_mhz"] == pytest.approx(110, abs=0.2)


@pytest.mark.parametrize("excess", [EXCESS_MHZ, -EXCESS_MHZ], ids=["falling", "rising"])
def test_settle_drift(tmp_path, excess):
    # Short runs written at the settled tops move by the whole drift.
    run = write_run(tmp_path, plan(), excess_mhz=excess, lift_mhz=0)
    result = figures(run_script("tuning.py", run))
    drift = drift_mhz(excess)
    assert result["settle_drift_mhz"] == pytest.approx(drift, abs=0.1)

    # only the short runs' tops are corrected
    assert result["f_c0_v200_mhz"] == pytest.approx(TOP_MHZ[0], abs=0.1)
    for code in CODES[1:]:
        assert result[f"f_c{code}_v200_mhz"] == pytest.approx(TOP_MHZ[code] - drift, abs=0.1)
    for code in CODES:
        assert result[f"f_c{code}_v1000_mhz"] == pytest.approx(TOP_MHZ[code] - SPAN_MHZ, abs=0.1)

    # Code 0's top and code 7's bottom set the bracket, and code 4's top the margin.
    assert result["bracket_mhz"] == pytest.approx(305, abs=0.2)
    assert result["band_margin_mhz"] == pytest.approx(15 - drift, abs=0.2)
    assert result["overlap_mhz"] == pytest.approx(110 - drift, abs=0.2)


def test_settling_point_dead(tmp_path):
    freq = plan()
    freq[SETTLE] = None
    result = figures(run_script("tuning.py", write_run(tmp_path, freq)))
    assert result["settle_drift_mhz"] == -1000
    assert result["f_c0_v200_mhz"] == -1
    assert result["dead_points"] == 1
    for name in ("bracket_mhz", "band_margin_mhz", "overlap_mhz"):
        assert result[name] == -1000

    # tops left as read
    for code in CODES[1:]:
        assert result[f"f_c{code}_v200_mhz"] == pytest.approx(TOP_MHZ[code] + drift_mhz(),
                                                              abs=0.1)


# BAD RUNS

def test_settling_run_too_short(tmp_path):
    run = write_run(tmp_path, plan(), options={SETTLE: {"time": TIME}})
    assert_fails(run_script("tuning.py", run),
                 f"{run / 'tuning_c0_v200.txt'}: ends at 10.000 ns, "
                 "where the settling run needs 25 ns")


def test_settling_point_starts_late(tmp_path):
    # Oscillation from 6.5 ns leaves about nine periods before 8 ns.
    run = write_run(tmp_path, plan(), options={SETTLE: {"silent_until": 6.5e-9}})
    result = run_script("tuning.py", run)
    assert_fails(result, "tuning_c0_v200.txt: outd before 8 ns: ")
    assert re.search(r"outd before 8 ns: \d whole periods in the window, at least 20 needed$",
                     result.stderr.strip()), result.stderr


def test_settling_point_quiet_early(tmp_path):
    # 0.12 Vpp up to 8.5 ns reads as a dead tone in the early window.
    run = write_run(tmp_path, plan(), options={SETTLE: {"quiet_until": 8.5e-9}})
    assert_fails(run_script("tuning.py", run),
                 "tuning_c0_v200.txt: outd before 8 ns: no oscillation yet, though the run "
                 "settles later")


def test_missing_file(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    (run / "tuning_c5_v1000.txt").unlink()
    assert_fails(run_script("tuning.py", run), "tuning_c5_v1000.txt: cannot read")


def test_missing_column(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    drop_column(run / "tuning_c2_v200.txt", "vdd")
    assert_fails(run_script("tuning.py", run), "missing column vdd")


@pytest.mark.parametrize("family, names", [("st_", ("st_pair_gd", "st_switch_gd")),
                                           ("fl_", ("fl_tail", "fl_switch"))])
def test_missing_family(plain, tmp_path, family, names):
    run = copy_run(plain, tmp_path)
    for path in run.iterdir():
        for name in names:
            drop_column(path, name)
    assert_fails(run_script("tuning.py", run), f"tuning_c0_v200.txt: no {family} column")


def test_points_disagree_on_columns(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    drop_column(run / "tuning_c3_v1000.txt", "fl_switch")
    assert_fails(run_script("tuning.py", run),
                 "tuning_c3_v1000.txt: stress and floor columns differ from tuning_c0_v200.txt "
                 "(missing: fl_switch, extra: none)")


def test_extra_column_at_one_point(tmp_path):
    run = write_run(tmp_path, plan(), options={(7, 200): {"extra": {"st_bank_gd": 0}}})
    assert_fails(run_script("tuning.py", run), "(missing: none, extra: st_bank_gd)")


@pytest.mark.parametrize("name, message", [("st_Gate", "'st_Gate' cannot name a figure"),
                                           ("fl_", "'fl_' cannot name a figure"),
                                           ("st_peak", "stress_peak_v is printed twice")])
def test_unusable_column_name(tmp_path, name, message):
    extra = {"extra": {name: 0}}
    run = write_run(tmp_path, plan(), options={point: extra for point in plan()})
    assert_fails(run_script("tuning.py", run), message)


def test_text_in_field(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    replace_field(run / "tuning_c7_v200.txt", "idd", "8.0e-3mA", line=4000)
    assert_fails(run_script("tuning.py", run), "is not a number")


def test_nan_in_stress_column(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    replace_field(run / "tuning_c6_v1000.txt", "st_switch_gd", "nan", line=4000)
    assert_fails(run_script("tuning.py", run),
                 "tuning_c6_v1000.txt:4001: value 'nan' is not finite")


def test_short_row(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    cut_row(run / "tuning_c0_v1000.txt", line=4000)
    assert_fails(run_script("tuning.py", run), "8 fields where the header has 9")


def test_no_folder():
    assert_fails(run_script("tuning.py"), "SIGNOFF_DIR")
