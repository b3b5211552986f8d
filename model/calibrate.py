#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import deck  # noqa: E402
import phase_noise  # noqa: E402
import startup  # noqa: E402
import tank  # noqa: E402
import vcomeas  # noqa: E402
from vcomeas import MeasurementError  # noqa: E402

ROOT = deck.ROOT
CODES = range(8)
FIT_TUNES = (0.2, 0.4, 0.6, 0.8, 1.0)
CHECK_TUNES = (0.3, 0.5, 0.7, 0.9)
CHECK_CODES = (0, 3, 4, 7)  # both ends and the bit-2 step
STEP_CODE = 4
STEP_SUPPLIES = (1.14, 1.26)  # the pushing range
FIT_STEP_TUNES = (0.2, 1.0)  # ends, where the amplitude moves the frequency most
CHECK_STEP_TUNES = (0.3, 0.9)
NOISE_TUNES = (0.2, 0.6, 1.0)
STRING_STEP_UA = 5.0  # into VOFF, which moves the VON tap of the same string with it
TAIL_STEP_UA = 2.0  # into the tail's reference, 3.5 % of the tail at tt; IBIAS moves the tail little, as the PTAT loop sets it
F_REF = 5.8e9
KICK_V = 1e-3  # the specification's largest imbalance at en_core

# One transient a point. The tank starts from a kick, and the window that
# begins 2.8 ns later reads within about 3 MHz of the one that ends at 10 ns
# (tt and slow_hot, codes 0 and 7 at both Vtune ends). It holds 20 periods
# down to 4.8 GHz.
SETTLE_S = 2.8e-9
WINDOW_S = 4.2e-9
RUN_S = 7.1e-9

# A 4 ps step, with the trapezoidal rule's frequency error taken out (below).
# At tt, on twelve calibration points, the corrected reads sit 0.4 to 1.4 MHz
# under those of a 2 ps step corrected the same way, and the runs take half
# the time.
STEP_PS = 4

# The conversions of the phase-noise estimate keep growing for about 50 ns
# after start-up, while the varactor gates settle to the swing (three of their
# 15 ns time constants), so their runs are read after 40 ns, at the step of
# the calibration runs.
NOISE_SETTLE_S = 40e-9
NOISE_RUN_S = 44.3e-9


class BenchError(Exception):
    pass


def trapezoid_corrected(freq, step_ps):
    """The frequency that a tank makes, from the one read off a fixed-step trapezoidal run.

    The trapezoidal rule maps an oscillation at f to one at atan(pi f h) / (pi h) for a step
    h, about 10 MHz low at 5.8 GHz and 4 ps, so the tank's own is tan(pi f h) / (pi h).
    """
    h = step_ps * 1e-12
    return float(np.tan(np.pi * freq * h) / (np.pi * h))


# TRANSISTOR RUNS

def point_name(code, tune, supply, tail=0.0, string=0.0):
    name = f"p_c{code}_v{round(tune * 1000)}_s{round(supply * 1000)}"
    return name + (f"_t{round(tail)}" if tail else "") + (f"_o{round(string)}" if string else "")


def transient_control(points, run_s, settle_s, step_ps):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code, tune, supply, tail, string in points:
        lines += [
            f"alterparam bit0 = {code & 1}",
            f"alterparam bit1 = {(code >> 1) & 1}",
            f"alterparam bit2 = {(code >> 2) & 1}",
            f"alterparam vtune_mv = {round(tune * 1000)}",
            f"alterparam vsup = {supply}",
            f"alterparam tail_ua = {tail}",
            f"alterparam voff_ua = {string}",
            "reset",
            f"tran {step_ps}p {run_s * 1e9:.2f}n {settle_s * 1e9:.2f}n {step_ps}p",
            f"wrdata {point_name(code, tune, supply, tail, string)}.txt outd tankd idd voff_pin",
        ]
    return "\n".join(lines + [".endc"])


def run_points(folder, env, name, points, run_s=RUN_S, settle_s=SETTLE_S, step_ps=STEP_PS):
    # The tail step goes into the drain of the bias's reference unit, as in the
    # pushing bench; the operating point carries it through the filter.
    circuit = "\n".join((deck.circuit("benches/oscillator.spice", env), ".param tail_ua=0 voff_ua=0",
                         "Itail 0 xdut.xbias.ref {tail_ua*1u}", "Ivoff 0 xdut.voff {voff_ua*1u}",
                         "Bvoff voff_pin 0 v=v(xdut.voff)", ".save voff_pin"))
    parts = deck.jobs()
    decks = [(f"{name}{part}", circuit + "\n" + transient_control(points[part::parts], run_s, settle_s,
                                                                      step_ps))
             for part in range(parts) if points[part::parts]]
    deck.run_many(folder, decks, parts)
    measured = []
    for code, tune, supply, tail, string in points:
        table = vcomeas.read_table(folder / f"{point_name(code, tune, supply, tail, string)}.txt",
                                   ("outd", "tankd", "idd", "voff_pin"))
        out = vcomeas.final_tone(table, "outd", WINDOW_S)
        tank_tone = vcomeas.final_tone(table, "tankd", WINDOW_S)
        if out.dead or tank_tone.dead:
            raise BenchError(f"{table.path}: no oscillation in the window")
        measured.append({
            "code": code, "tune": tune, "supply": supply, "tail": tail, "string": string,
            "freq": trapezoid_corrected(out.freq, step_ps), "out_pp": out.swing, "tank_pp": tank_tone.swing,
            "tank_peak": tank_tone.swing / 4.0,
            "idd": vcomeas.final_mean(table["time"], table["idd"], WINDOW_S),
            "voff": vcomeas.final_mean(table["time"], table["voff_pin"], WINDOW_S),
        })
    return measured


def departure(t, x, start, stop):
    """Times, distance from the final value and index of its peak, within start to stop."""
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], x[inside]
    error = np.abs(values - values[-1])
    peak = int(np.argmax(error))
    if error[peak] < 1e-4:
        raise BenchError(f"no step to time after {start * 1e9:g} ns")
    return times, error, peak


def settling_time(t, x, start, stop):
    """Area over height of the departure from the final value: tau for an exponential.

    A delay between start and the first movement counts in, as the model has none of its own.
    """
    times, error, peak = departure(t, x, start, stop)
    tail = x[(t >= start) & (t <= stop)][-max(len(times) // 10, 2):]
    if tail.max() - tail.min() > 0.01 * error[peak]:
        raise BenchError(f"not settled by {stop * 1e9:g} ns")
    return float(np.trapezoid(error[peak:], times[peak:]) / error[peak])


def decay_time(t, x, start, stop):
    """Time constant of the exponential tail after a peak, from 40 % down to 5 % of the peak."""
    times, error, peak = departure(t, x, start, stop)
    after = np.arange(len(error)) > peak
    band = after & (error < 0.4 * error[peak]) & (error > 0.05 * error[peak])
    if np.count_nonzero(band) < 10 or error[-1] > 0.05 * error[peak]:
        raise BenchError(f"no exponential tail between {start * 1e9:g} and {stop * 1e9:g} ns")
    slope, offset = np.polyfit(times[band], np.log(error[band]), 1)
    residual = np.log(error[band]) - (slope * times[band] + offset)
    if slope >= 0 or np.sqrt(np.mean(residual ** 2)) > 0.1:
        raise BenchError(f"the tail after {start * 1e9:g} ns is not an exponential decay")
    return float(-1.0 / slope)


def run_states(folder, env):
    """Currents and time constants of the quiet states."""
    circuit = deck.circuit("model/states.spice", env)
    control = "\n".join((".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                         "tran 0.1n 800n 0 0.5n", "wrdata states.txt idd tailbias gate", ".endc"))
    deck.run(folder, "states", circuit + "\n" + control)
    table = vcomeas.read_table(folder / "states.txt", ("idd", "tailbias", "gate"))
    t, idd = table["time"], table["idd"]

    def mean(start, stop):
        return vcomeas.time_mean(t, idd, start * 1e-9, stop * 1e-9)

    return {
        "idd_off": mean(50, 150),
        "idd_bias": mean(450, 500),
        "idd_buffer": mean(600, 650) - mean(450, 500),
        "tau_bias_ns": settling_time(t, table["tailbias"], 150e-9, 350e-9) * 1e9,
        "tau_gate_ns": decay_time(t, table["gate"], 650e-9, 800e-9) * 1e9,
    }


def run_filter_ac(folder, env):
    """Time constant of the tail filter, from its AC transfer from the reference to TAILBIAS."""
    circuit = phase_noise.SAVE.sub("", deck.strip_control(deck.circuit("benches/oscillator.spice", env)))
    control = "\n".join((
        ".save v(xdut.tailbias) v(xdut.xbias.ref)",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "ac dec 40 100 100meg",
        "let transfer = mag(v(xdut.tailbias) / v(xdut.xbias.ref))",
        "wrdata filter_ac.txt transfer", ".endc"))
    deck.run(folder, "filter_ac", "\n".join((circuit, "Iac 0 xdut.xbias.ref dc 0 ac 1u", control)))
    table = vcomeas.read_table(folder / "filter_ac.txt", ("transfer",), scale="frequency")
    return filter_time_constant(table["frequency"], table["transfer"], table.path)


def filter_time_constant(freq, transfer, source="the filter's AC run"):
    """1 / (2 pi f) at the frequency where the transfer has fallen 3 dB from its low-frequency value."""
    freq, transfer = np.asarray(freq, float), np.asarray(transfer, float)
    if len(freq) < 3 or not np.all(np.isfinite(transfer)) or np.any(np.diff(freq) <= 0):
        raise BenchError(f"{source}: no usable transfer")
    level = transfer[0]
    if not 0.5 < level < 2.0:
        raise BenchError(f"{source}: low-frequency transfer {level:.3f}, not near 1")
    below = np.flatnonzero(transfer < level / np.sqrt(2.0))
    if not len(below) or below[0] == 0:
        raise BenchError(f"{source}: the transfer never falls 3 dB")
    k = below[0]
    corner = np.exp(np.interp(np.log(level / np.sqrt(2.0)), np.log(transfer[[k, k - 1]]),
                              np.log(freq[[k, k - 1]])))
    return 1e9 / (2.0 * np.pi * corner)


def run_tank_ac(folder, env):
    """Loaded Q and start-up margin at the middle code, from the start-up bench's circuit."""
    circuit = deck.strip_control(deck.circuit("benches/startup.spice", env))
    control = "\n".join((
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"alterparam bit2 = {(STEP_CODE >> 2) & 1}", "alterparam vtune_mv = 600", "reset",
        "ac lin 801 4g 8g",
        *(f"let {column} = {'real' if column.endswith('_re') else 'imag'}(i(v{column[1:-3]}a))"
          for column in startup.COLUMNS),
        "wrdata tank_ac.txt " + " ".join(startup.COLUMNS),
        ".endc"))
    deck.run(folder, "tank_ac", circuit + "\n" + control)
    return tank_quality(vcomeas.read_table(folder / "tank_ac.txt", startup.COLUMNS, scale="frequency"))


def tank_quality(table):
    """Resonance, start-up margin, loss and loaded Q: f dB/df / 2G at the zero of B."""
    f_res, margin = startup.resonance(table)
    freq = table["frequency"]
    susceptance = table["yline_im"] + table["ybuf_im"] + table["yon_im"]
    slope = float(np.interp(f_res, freq, np.gradient(susceptance, freq)))
    loss = float(np.interp(f_res, freq, table["yline_re"] + table["ybuf_re"] + table["yoff_re"]))
    if slope <= 0:
        raise BenchError(f"{table.path}: the susceptance falls through resonance")
    return {"tank_q": f_res * slope / (2.0 * loss), "start_margin": margin, "loss_s": loss,
            "f_res": f_res}


# MODEL RUNS

def write_params(path, params, corner):
    order = ("l_eff", "c_fixed", "c_unit", "c_couple", "c_var_min", "c_var_max", "v_edge", "v_slope",
             "swing_ref", "f_ref", "vdd_ref", "swing_freq", "swing_tune", "swing_supply",
             "buffer_gain", "tank_q", "start_margin", "kick_v", "tau_gate_ns", "tau_bias_ns",
             "tau_filter_ns", "idd_off", "idd_bias", "idd_buffer", "idd_core", "idd_core_supply")
    lines = [f"# {corner}: written by model/calibrate.py from the model bench's transistor runs"]
    for name in order:
        value = params[name]
        if not np.isfinite(value):
            raise BenchError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params_path, points, supply):
    folder = Path(folder)
    points_path = folder / "model_points.txt"
    points_path.write_text("".join(f"{code} {tune} {vdd}\n" for code, tune, vdd, *_ in points))
    image = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", f'-DMODEL_PARAMS="{params_path}"', "-o", str(image),
                    str(ROOT / "model" / "vco_model.sv"), str(ROOT / "model" / "points_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+points={points_path}", f"+vdd={supply}"],
                            capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "done" not in lines:
        raise BenchError(f"the model run failed; see {folder / 'model.log'}")

    return parse_model(lines, len(points), folder / "model.log")


def parse_model(lines, count, log="the model's log"):
    """Frequencies of the points in order, and the wake-up figures."""
    freqs, wake = [], {}
    for line in lines:
        fields = line.split()
        try:
            if fields[:1] == ["point"]:
                freqs.append(float(fields[4]))
            elif fields[:1] == ["wake"]:
                if fields[1] in wake:
                    raise BenchError(f"{fields[1]} printed twice; see {log}")
                wake[fields[1]] = float(fields[2])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable model line {line!r}; see {log}") from None
    if len(freqs) != count or set(wake) != {"settle_ns", "idd_off_a"}:
        raise BenchError(f"the model printed {len(freqs)} of {count} points; see {log}")
    values = np.array(freqs + list(wake.values()))
    if not np.all(np.isfinite(values)) or min(freqs) <= 0:
        raise BenchError(f"the model printed a frequency that is not a positive number; see {log}")
    return np.array(freqs), wake


def varactor_gain(points, tune):
    """df/dVtune of the transistor runs at a calibration Vtune, from its neighbours."""
    tunes = sorted(points)
    index = tunes.index(tune)
    low, high = tunes[max(index - 1, 0)], tunes[min(index + 1, len(tunes) - 1)]
    if low == high:
        raise BenchError("the varactor gain needs two Vtune points")
    return (points[high]["freq"] - points[low]["freq"]) / (high - low)


def agreement(model_freqs, tran_freqs):
    """Largest relative difference, in percent, of either sign."""
    model_freqs, tran_freqs = np.asarray(model_freqs, float), np.asarray(tran_freqs, float)
    if len(model_freqs) != len(tran_freqs) or len(model_freqs) == 0:
        raise BenchError("model and transistor points differ in number")
    errors = (model_freqs / tran_freqs - 1.0) * 100.0
    return errors, float(np.max(np.abs(errors)))


# BENCH

def fit(calibration, states, ac, supply):
    fixed = dict(f_ref=F_REF, vdd_ref=supply, c_couple=tank.TANK_START["c_couple"])
    fixed.update(tank.fit_swing(calibration, F_REF, supply))
    params, fit_error = tank.fit_tank(
        calibration, fixed, ("l_eff", "c_fixed", "c_unit", "c_var_min", "c_var_max", "v_edge", "v_slope"))

    params["buffer_gain"] = float(np.mean([p["out_pp"] / p["tank_pp"] for p in calibration]))
    params["tank_q"] = ac["tank_q"]
    params["start_margin"] = ac["start_margin"]
    params["kick_v"] = KICK_V
    params.update({name: states[name] for name in
                   ("idd_off", "idd_bias", "idd_buffer", "tau_bias_ns", "tau_filter_ns", "tau_gate_ns")})

    # Core current against VDD, from the supply steps at the step code
    core = [(p["supply"], p["idd"] - states["idd_bias"] - states["idd_buffer"])
            for p in calibration if p["code"] == STEP_CODE]
    volts, amps = np.array(core).T
    slope, intercept = np.polyfit(volts, amps, 1)
    params["idd_core"] = float(intercept + slope * supply)
    params["idd_core_supply"] = float(slope)
    return params, fit_error


def measure(folder):
    env = deck.environment()
    supply = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    figures = vcomeas.Figures()

    fit_points = [(code, tune, supply, 0, 0) for code in CODES for tune in FIT_TUNES]
    fit_points += [(STEP_CODE, tune, vdd, 0, 0) for vdd in STEP_SUPPLIES for tune in FIT_STEP_TUNES]
    check_points = [(code, tune, supply, 0, 0) for code in CHECK_CODES for tune in CHECK_TUNES]
    check_points += [(STEP_CODE, tune, vdd, 0, 0) for vdd in STEP_SUPPLIES for tune in CHECK_STEP_TUNES]
    noise_points = [(STEP_CODE, tune, supply, tail, 0) for tune in NOISE_TUNES for tail in (0, TAIL_STEP_UA)]
    string_points = [(STEP_CODE, tune, supply, 0, STRING_STEP_UA) for tune in NOISE_TUNES]

    states = run_states(folder, env)
    states["tau_filter_ns"] = run_filter_ac(folder, env)
    ac = run_tank_ac(folder, env)
    calibration = run_points(folder, env, "calibration", fit_points)
    params, fit_error = fit(calibration, states, ac, supply)
    params_path = folder / "params.txt"
    write_params(params_path, params, corner)

    checks = run_points(folder, env, "check", check_points)
    model_freq, wake = run_model(folder, params_path, check_points, supply)
    errors, worst_error = agreement(model_freq, [point["freq"] for point in checks])
    for freq, point, error in zip(model_freq, checks, errors):
        label = f"c{point['code']}_v{round(point['tune'] * 1000)}_s{round(point['supply'] * 1000)}"
        figures.add(f"tran_{label}_mhz", point["freq"] / 1e6, ".3f")
        figures.add(f"model_{label}_mhz", freq / 1e6, ".3f")
    figures.add("freq_error_pct", worst_error, ".4f")
    figures.add("fit_error_pct", fit_error, ".4f")

    # Phase noise at the step code, worst of three Vtune. The tail current's
    # change is read from the supply current, as the step's own current does
    # not pass through VDD. The settled runs go to a folder of their own, since
    # their names are those of the calibration points. The bank returns' path
    # stays some 10 dB under the total, so its conversion comes from the short runs.
    calibrated = {p["tune"]: p for p in calibration if p["code"] == STEP_CODE and p["supply"] == supply}
    noise_folder = folder / "noise"
    noise_folder.mkdir(exist_ok=True)
    settled = run_points(noise_folder, env, "settled", noise_points, NOISE_RUN_S, NOISE_SETTLE_S)
    centre = {p["tune"]: p for p in settled if not p["tail"]}
    tail_stepped = {p["tune"]: p for p in settled if p["tail"]}
    string_stepped = {p["tune"]: p for p in run_points(folder, env, "steps", string_points)}
    circuit = deck.strip_control(deck.circuit("benches/oscillator.spice", env))
    worst = None
    for tune in NOISE_TUNES:
        base, point, string = centre[tune], tail_stepped[tune], string_stepped[tune]
        slope = varactor_gain(calibrated, tune)
        tail = base["idd"] - states["idd_bias"] - states["idd_buffer"]
        change = (point["idd"] - base["idd"]) / tail
        if not change > 1e-3:
            raise BenchError(f"the tail step moved the tail current by {change * 100:.3f} % only")
        kt_hz = (point["freq"] - base["freq"]) / change
        noise = phase_noise.estimate(folder, circuit, float(env["SIGNOFF_TEMP"]), {
            "code": STEP_CODE, "vtune": tune, "vdd": supply, "f0_hz": base["freq"],
            "tank_peak_v": base["tank_peak"], "tank_q": ac["tank_q"], "loss_s": ac["loss_s"],
            "kv_hz_per_v": float(slope), "kt_hz": kt_hz,
            "ks_hz_per_v": (string["freq"] - calibrated[tune]["freq"])
            / (string["voff"] - calibrated[tune]["voff"])})
        label = f"v{round(tune * 1000)}"
        figures.add(f"phase_noise_{label}_dbc_hz", noise["phase_noise_dbc_hz"], ".2f")
        figures.add(f"tailbias_fm_{label}_dbc_hz", noise["tailbias_fm_dbc_hz"], ".2f")
        figures.add(f"gate_return_fm_{label}_dbc_hz", noise["gate_return_fm_dbc_hz"], ".2f")
        figures.add(f"tail_conversion_{label}_mhz_per_mv",
                    noise["tail_gm_s"] / noise["tail_current_a"] * kt_hz / 1e9, ".4f")
        if worst is None or noise["phase_noise_dbc_hz"] > worst[1]["phase_noise_dbc_hz"]:
            worst = (tune, noise)
    tune, noise = worst
    figures.add("phase_noise_vtune_v", tune, ".2f")
    for name in ("leeson_dbc_hz", "tailbias_fm_dbc_hz", "gate_return_fm_dbc_hz",
                 "bank_return_fm_dbc_hz", "tail_fm_dbc_hz", "phase_noise_dbc_hz"):
        figures.add(name, noise[name], ".2f")
    figures.add("tailbias_noise_nv_rthz", noise["tailbias_noise_v_rthz"] * 1e9, ".2f")
    figures.add("filter_noise_nv_rthz", noise["filter_noise_v_rthz"] * 1e9, ".2f")

    # The model's own figures
    figures.add("settle_ns", wake["settle_ns"], ".2f")
    figures.add("l_eff_nh", params["l_eff"] * 1e9, ".4f")
    figures.add("c_unit_ff", params["c_unit"] * 1e15, ".3f")
    figures.add("tank_q", params["tank_q"], ".3f")
    figures.add("start_margin", params["start_margin"], ".3f")
    figures.add("tau_gate_ns", params["tau_gate_ns"], ".3f")
    figures.add("idd_off_ua", params["idd_off"] * 1e6, ".4f")
    return figures


def main():
    try:
        folder = Path(deck.environment()["SIGNOFF_DIR"])
        figures = measure(folder)
    except (deck.DeckError, BenchError, MeasurementError, tank.FitError,
            phase_noise.PhaseNoiseError, subprocess.CalledProcessError) as error:
        print(f"calibrate.py: {error}", file=sys.stderr)
        return 1
    for line in figures.lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
