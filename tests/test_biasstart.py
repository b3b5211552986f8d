import numpy as np
import pytest

from conftest import assert_fails, copy_run, drop_column, figures, run_script, write_table

TIME = np.arange(0, 500e-9 + 1e-15, 20e-12)
START = 20e-9


def settling(final, tau, delay=10e-9):
    # zero until en_bias plus a delay, then an exponential approach to final
    on = np.clip(TIME - START - delay, 0, None)
    return np.where(TIME > START + delay, final * (1 - np.exp(-on / tau)), 0.0)


def write_point(path, tau_tail, tau_voff, overshoot, stop=500e-9):
    keep = TIME <= stop
    time = TIME[keep]
    # second-order step of the loop: peak overshoot set by the damping
    zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
    wn = 2 * np.pi * 30e6
    after = np.clip(TIME - 300e-9, 0, None)
    wd = wn * np.sqrt(1 - zeta ** 2)
    step = 1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * after))
    pg = 0.7 + 8e-3 * np.where(TIME > 300e-9, step, 0.0)
    en = np.where(TIME > START, 1.2, 0.0)
    write_table(path, {"time": time, "tailbias": settling(0.70, tau_tail)[keep],
                       "voff": settling(0.56, tau_voff)[keep], "pg": pg[keep],
                       "en_bias": en[keep], "vdd": np.full_like(time, 1.2)})


def write_run(folder, taus=((10e-9, 20e-9, 0.05), (14e-9, 15e-9, 0.12)), stop=500e-9):
    for code, (tau_tail, tau_voff, overshoot) in zip((0, 7), taus):
        write_point(folder / f"biasstart_c{code}.txt", tau_tail, tau_voff, overshoot, stop)
    return folder


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("biasstart"))


def test_known_settling(plain):
    result = figures(run_script("biasstart.py", plain))
    # 10 ns delay plus ln(200) time constants to 0.5 %
    assert result["tailbias_start_ns_c0"] == pytest.approx(10 + 10 * np.log(200), abs=0.2)
    assert result["tailbias_start_ns_c7"] == pytest.approx(10 + 14 * np.log(200), abs=0.2)
    assert result["voff_start_ns_c0"] == pytest.approx(10 + 20 * np.log(200), abs=0.2)
    assert result["bias_start_ns"] == result["tailbias_start_ns_c7"]
    assert result["voff_start_ns"] == result["voff_start_ns_c0"]
    assert result["overshoot_pct_c0"] == pytest.approx(5, abs=0.3)
    assert result["loop_overshoot_pct"] == pytest.approx(12, abs=0.3)


def test_worst_in_both_orders(tmp_path):
    run = write_run(tmp_path, taus=((14e-9, 15e-9, 0.12), (10e-9, 20e-9, 0.05)))
    result = figures(run_script("biasstart.py", run))
    assert result["bias_start_ns"] == pytest.approx(10 + 14 * np.log(200), abs=0.2)
    assert result["voff_start_ns"] == pytest.approx(10 + 20 * np.log(200), abs=0.2)
    assert result["loop_overshoot_pct"] == pytest.approx(12, abs=0.3)


def test_not_settled_before_step(tmp_path):
    run = write_run(tmp_path, taus=((10e-9, 60e-9, 0.05), (14e-9, 15e-9, 0.12)))
    assert_fails(run_script("biasstart.py", run), "voff is still moving before the loop step")


def test_short_run(tmp_path):
    assert_fails(run_script("biasstart.py", write_run(tmp_path, stop=320e-9)),
                 "run ends before the loop step has settled")


def test_missing_file(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    (run / "biasstart_c7.txt").unlink()
    assert_fails(run_script("biasstart.py", run), "biasstart_c7.txt: cannot read")


def test_missing_column(plain, tmp_path):
    run = copy_run(plain, tmp_path)
    drop_column(run / "biasstart_c0.txt", "pg")
    assert_fails(run_script("biasstart.py", run), "missing column pg")
