import numpy as np
import pytest

from conftest import assert_fails, drop_column, figures, run_script, write_table

STEP = 20e-9
FINE = 0.1e-9
START, RELEASE, END = 20e-9, 345e-9, 80.3e-6
TAIL_AFTER_OFF = 0.3e-6  # en_bias falls this long before the end
TAU = 12e-6
FINAL = 0.7266
RUNNING_A = 0.62e-3
OFF_A = 0.4e-6  # powered down
OFF_TAU = 2e-9
SPAN = 100e-9
CORE_LEAD = 25e-9  # en_core falls a cycle before en_bias


def write_run(folder, jump, before=0.05e-3, end=END, fast_falls=1, spike=None, off_before_release=False,
              running=RUNNING_A, core_lead=CORE_LEAD):
    off = RELEASE - 100e-9 if off_before_release else end - TAIL_AFTER_OFF
    # fine around the edges, as the simulator steps there, and coarse between
    # on one integer grid of FINE, so that no two times print alike
    def ticks(start, stop, step):
        return np.arange(round(start / FINE), round(stop / FINE), round(step / FINE))

    time = FINE * np.unique(np.concatenate((ticks(0.0, 1e-6, 0.5e-9), ticks(1e-6, end, STEP),
                                            ticks(off - 200e-9, end + FINE, FINE))))
    after = np.clip(time - RELEASE, 0.0, None)
    # the fine precharge leaves `before`, the release adds `jump`, and both relax with TAU
    tailbias = np.where(time < RELEASE, FINAL + before, FINAL + (before + jump) * np.exp(-after / TAU))
    tailbias = np.where(time < off, tailbias, 0.0)
    fast = np.where((time > START) & (time < RELEASE), 1.2, 0.0)
    if fast_falls == 2:
        fast = np.where((time > RELEASE + 1e-6) & (time < RELEASE + 2e-6), 1.2, fast)

    # The supply falls to its powered-down level with OFF_TAU, or holds `spike` amperes for 60 ns.
    since = np.clip(time - off, 0.0, None)
    idd = np.where(time < off, running, OFF_A + (running - OFF_A) * np.exp(-since / OFF_TAU))
    if spike is not None:
        idd = np.where((time >= off) & (time < off + 60e-9), spike, idd)
    idd = np.where(time < START, OFF_A, idd)
    write_table(folder / "release.txt", {
        "time": time, "tailbias": tailbias, "en_bias": np.where((time > START) & (time < off), 1.2, 0.0),
        "bias_fast": fast, "en_core": np.where((time > RELEASE - 200e-9) & (time < off - core_lead), 1.2, 0.0),
        "vdd": np.full_like(time, 1.2), "idd": idd})
    return folder


def test_known_step(tmp_path):
    values = figures(run_script("release.py", write_run(tmp_path, 0.1e-3)))
    assert values["release_step_mv"] == pytest.approx(0.15, abs=0.003)
    assert values["before_release_mv"] == pytest.approx(0.05, abs=0.003)
    # the mean over the 5 us before the power-down, where 0.15 mV has decayed by exp(-6.6)
    assert values["tailbias_v"] == pytest.approx(FINAL, abs=2e-5)


def test_sign_and_size(tmp_path):
    down = figures(run_script("release.py", write_run(tmp_path, -0.4e-3, before=0.0)))
    assert down["release_step_mv"] == pytest.approx(0.4, abs=0.005)
    assert down["before_release_mv"] == pytest.approx(0.0, abs=0.003)


def test_power_down_current(tmp_path):
    values = figures(run_script("release.py", write_run(tmp_path, 0.1e-3)))
    assert values["running_ma"] == pytest.approx(RUNNING_A * 1e3, abs=1e-4)
    # mean of OFF_A + (RUNNING_A - OFF_A) exp(-t / OFF_TAU) over SPAN, against RUNNING_A; the
    # edge of en_bias reads half a sample early, so the window holds that much running current
    lead = FINE / 2
    charge = (RUNNING_A * lead + OFF_A * (SPAN - lead)
              + (RUNNING_A - OFF_A) * OFF_TAU * (1 - np.exp(-(SPAN - lead) / OFF_TAU)))
    assert values["powerdown_mean_pct"] == pytest.approx(100 * charge / SPAN / RUNNING_A, abs=0.005)
    assert values["powerdown_mean_pct"] == pytest.approx(2.11, abs=0.01)


def test_power_down_spike(tmp_path):
    values = figures(run_script("release.py", write_run(tmp_path, 0.1e-3, spike=4e-3)))
    # 4 mA for 60 ns, then the decay of the rest from RUNNING_A, which has no time left to matter
    tail = OFF_A + (RUNNING_A - OFF_A) * (np.exp(-60e-9 / OFF_TAU) * OFF_TAU / SPAN)
    mean = 4e-3 * 60e-9 / SPAN + OFF_A * 40e-9 / SPAN + (tail - OFF_A)
    assert values["powerdown_mean_pct"] == pytest.approx(100 * mean / RUNNING_A, abs=0.2)
    assert values["powerdown_mean_pct"] > 380


def test_short_run_fails(tmp_path):
    assert_fails(run_script("release.py", write_run(tmp_path, 0.1e-3, end=30e-6)),
                 "release.txt: en_bias falls 29.4 us after the release, at least 60 us needed")


def test_short_power_down_fails(tmp_path):
    run = write_run(tmp_path, 0.1e-3)
    table = np.loadtxt(run / "release.txt", skiprows=1)
    header = (run / "release.txt").read_text().splitlines()[0].split()
    keep = table[:, 0] <= END - TAIL_AFTER_OFF + 50e-9
    write_table(run / "release.txt", {name: table[keep, index] for index, name in enumerate(header)})
    assert_fails(run_script("release.py", run),
                 "release.txt: run ends 50.0 ns after en_bias falls, at least 100 ns needed")


def test_power_down_before_release_fails(tmp_path):
    assert_fails(run_script("release.py", write_run(tmp_path, 0.1e-3, off_before_release=True)),
                 "release.txt: en_bias must fall once, after bias_fast")


def test_no_running_current_fails(tmp_path):
    assert_fails(run_script("release.py", write_run(tmp_path, 0.1e-3, running=0.0)),
                 "release.txt: no running supply current before the power-down")


def test_second_fall_fails(tmp_path):
    assert_fails(run_script("release.py", write_run(tmp_path, 0.1e-3, fast_falls=2)), "must fall once")


def test_core_that_never_falls_fails(tmp_path):
    assert_fails(run_script("release.py", write_run(tmp_path, 0.1e-3, core_lead=-1.0)),
                 "en_core must fall once before en_bias")


def test_running_current_is_read_before_en_core_falls(tmp_path):
    # The bias's fine phase ends with en_core; the current after it is not the running one.
    run = write_run(tmp_path, 0.1e-3, core_lead=75e-9)
    table = np.loadtxt(run / "release.txt", skiprows=1)
    header = (run / "release.txt").read_text().splitlines()[0].split()
    columns = {name: table[:, index] for index, name in enumerate(header)}
    off = END - TAIL_AFTER_OFF
    columns["idd"] = np.where((columns["time"] > off - 75e-9) & (columns["time"] < off), 2 * RUNNING_A,
                              columns["idd"])
    write_table(run / "release.txt", columns)
    assert figures(run_script("release.py", run))["running_ma"] == pytest.approx(RUNNING_A * 1e3, abs=1e-4)


@pytest.mark.parametrize("column", ["bias_fast", "en_core", "idd"])
def test_missing_column_fails(tmp_path, column):
    write_run(tmp_path, 0.1e-3)
    drop_column(tmp_path / "release.txt", column)
    assert_fails(run_script("release.py", tmp_path), f"missing column {column}")
