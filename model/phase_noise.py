#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import deck

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
OFFSET_HZ = 1e6
RATIO_LIMITS = (0.5, 2.0)
TEST_RESISTORS = {"rppd": "w=1u l=27u", "rhigh": "w=0.5u l=17u"}  # gate returns, bank returns
SENSE_F = 1e-3  # tail node to ground, an AC short from 1 MHz up
POINT_KEYS = ("code", "vtune", "vdd", "f0_hz", "tank_peak_v", "tank_q", "loss_s", "kv_hz_per_v",
              "kt_hz", "ks_hz_per_v")
DEFAULT_POINT = {"code": 4, "vtune": 0.6, "vdd": 1.2, "f0_hz": 5.67e9, "tank_peak_v": 0.51,
                 "tank_q": 8.0, "loss_s": 2.5e-3, "kv_hz_per_v": -6e8, "kt_hz": 2e6,
                 "ks_hz_per_v": 2e7}
VOFF = "xdut.voff"
BANK_NODE = "xdut.xcore.xbank_xu0_a"  # labelled in the layout; bit 0 is off at every even code
CORE = "xdut.xcore"
TAILBIAS = "xdut.tailbias"
FILTER = "n.xdut.xbias.xrf.nr1"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SAVE = re.compile(r"^\s*\.save\b.*$", re.IGNORECASE | re.MULTILINE)
OP_LINE = re.compile(r"^operating_point (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
GM_LINE = re.compile(r"^tail_gm_ac (\S+)\s*$", re.MULTILINE)
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


class PhaseNoiseError(Exception):
    pass


# CHECKED NUMBERS

def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PhaseNoiseError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise PhaseNoiseError(f"{name} is not finite ({number})")
    return number


def positive(name, value):
    number = finite(name, value)
    if number <= 0:
        raise PhaseNoiseError(f"{name} must be positive, not {number}")
    return number


def checked_point(point):
    missing = [key for key in POINT_KEYS if key not in point]
    if missing:
        raise PhaseNoiseError(f"point lacks {', '.join(missing)}")
    values = {key: finite(key, point[key]) for key in POINT_KEYS}
    for key in ("vdd", "f0_hz", "tank_peak_v", "tank_q", "loss_s"):
        positive(key, values[key])
    code = values["code"]
    if code != int(code) or not 0 <= code <= 7:
        raise PhaseNoiseError(f"code must be an integer from 0 to 7, not {code}")
    return values


def decibels(name, ratio):
    ratio = positive(name, ratio)
    return 10.0 * math.log10(ratio)


# LEESON AND FM ARITHMETIC

def thermal_energy(temp_c):
    return BOLTZMANN * (finite("temp_c", temp_c) + KELVIN)


def signal_power(tank_peak_v, loss_s):
    """Power in the tank loss; the differential peak is twice each node's."""
    swing = 2.0 * positive("tank_peak_v", tank_peak_v)
    return swing ** 2 * positive("loss_s", loss_s) / 2.0


def noise_factor(temp_c, tank_peak_v, loss_s, tail_current_a, pair_gamma, tail_noise_2f0_a2_hz):
    """The tank's own noise plus the pair's and the tail's shares, as (total, pair, tail)."""
    # F = 1 + 4 gamma I R / (pi V0) + (4/9) R S_tail(2 f0) / (4 k T), from "Physical processes
    # of phase noise in differential LC oscillators" (Rael and Abidi, 2000), with R the
    # differential tank resistance, V0 the differential peak and the tail's 4 k T gamma gm
    # replaced by its measured density near 2 f0.
    resistance = 1.0 / positive("loss_s", loss_s)
    swing = 2.0 * positive("tank_peak_v", tank_peak_v)
    pair = 4.0 * positive("pair_gamma", pair_gamma) * positive("tail_current_a", tail_current_a) \
        * resistance / (math.pi * swing)
    tail = 4.0 / 9.0 * resistance * positive("tail_noise_2f0_a2_hz", tail_noise_2f0_a2_hz) \
        / (4.0 * thermal_energy(temp_c))
    return 1.0 + pair + tail, pair, tail


def leeson(f0_hz, tank_q, power_w, factor, temp_c, offset_hz=OFFSET_HZ):
    """L(offset) = 10 log10(2 F k T / P_s (f0 / (2 Q offset))^2), in dBc/Hz."""
    ratio = 2.0 * positive("noise factor", factor) * thermal_energy(temp_c) \
        / positive("signal power", power_w) \
        * (positive("f0_hz", f0_hz) / (2.0 * positive("tank_q", tank_q)
                                       * positive("offset", offset_hz))) ** 2
    return decibels("Leeson ratio", ratio)


def fm(gain_hz_per_unit, density_per_rthz, offset_hz=OFFSET_HZ):
    """Narrow-band FM: L = 10 log10((K v_n)^2 / (2 offset^2)), in dBc/Hz."""
    spread = (finite("conversion gain", gain_hz_per_unit)
              * positive("noise density", density_per_rthz)) ** 2
    return decibels("FM noise", spread / (2.0 * positive("offset", offset_hz) ** 2))


def gate_return_fm(kv_hz_per_v, gate_noise_v_rthz, offset_hz=OFFSET_HZ):
    # Vtune moves both varactors, a gate only its own, so each gate converts at Kv / 2. The two
    # returns are independent and add in power.
    return fm(finite("kv_hz_per_v", kv_hz_per_v) / 2.0, gate_noise_v_rthz, offset_hz) \
        + 10.0 * math.log10(2.0)


def bank_return_fm(ks_hz_per_v, string_noise_v_rthz, node_noise_v_rthz, off_nodes,
                   offset_hz=OFFSET_HZ):
    # The VOFF and VON string moves every off node together, so its noise converts at the whole
    # gain. Each node's own return resistor moves that node alone, at 1/N of the gain, and the N
    # returns add in power: N (K/N)^2 = K^2 / N.
    own = max(positive("node noise", node_noise_v_rthz) ** 2
              - positive("string noise", string_noise_v_rthz) ** 2, 0.0)
    density = math.sqrt(string_noise_v_rthz ** 2 + own / positive("off nodes", off_nodes))
    return fm(finite("ks_hz_per_v", ks_hz_per_v), density, offset_hz)


def tailbias_fm(kt_hz, tail_gm_s, tail_current_a, tailbias_noise_v_rthz, offset_hz=OFFSET_HZ):
    gain = finite("kt_hz", kt_hz) * positive("tail_gm_s", tail_gm_s) \
        / positive("tail_current_a", tail_current_a)
    return fm(gain, tailbias_noise_v_rthz, offset_hz)


def tail_fm(kt_hz, tail_current_a, tail_noise_a_rthz, offset_hz=OFFSET_HZ):
    gain = finite("kt_hz", kt_hz) / positive("tail_current_a", tail_current_a)
    return fm(gain, tail_noise_a_rthz, offset_hz)


def power_sum(levels):
    return 10.0 * math.log10(sum(10.0 ** (finite("level", level) / 10.0) for level in levels))


# NETLIST

def subckt_text(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return match.group(0) if match else None


def core_text(circuit):
    """vco_core as simulated: inlined in the circuit or in an included netlist."""
    found = subckt_text(circuit, "vco_core")
    if found:
        return found
    for path in INCLUDE.findall(circuit):
        try:
            found = subckt_text(Path(path).read_text(), "vco_core")
        except OSError as error:
            raise PhaseNoiseError(f"{path}: cannot read ({error.strerror})") from None
        if found:
            return found
    raise PhaseNoiseError("no vco_core subcircuit in the circuit or its includes")


def core_devices(circuit):
    """Kit MOS of vco_core by their gate: tail stack, enable switch and cross pair."""
    text = re.sub(r"\n\s*\+", " ", core_text(circuit))
    groups = {"tail": [], "enable": [], "pair": []}
    for line in text.splitlines():
        fields = re.sub(r"\s[$;].*", "", line).split()
        if not fields or fields[0][0].lower() != "x":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) != 5 or not re.fullmatch(r"sg13_\w+_[np]mos", nodes[4], re.IGNORECASE):
            continue
        element = f"n.{CORE}.{fields[0].lower()}.n{nodes[4].lower()}"
        gate = nodes[1].lower()
        if gate in ("tailbias", "en_core"):
            groups["tail"].append(element)
        if gate == "en_core":
            groups["enable"].append(element)
        if gate in ("ta", "tb"):
            groups["pair"].append(element)
    empty = [name for name, elements in groups.items() if not elements]
    if empty:
        raise PhaseNoiseError(f"vco_core has no {', '.join(empty)} devices")
    return groups


def gate_node(circuit):
    core = core_text(circuit)
    if re.search(r"\bxvar_ga\b", core, re.IGNORECASE):
        return f"{CORE}.xvar_ga"
    if re.search(r"^\s*xvar\s", core, re.IGNORECASE | re.MULTILINE):
        return f"{CORE}.xvar.ga"
    raise PhaseNoiseError("vco_core has no varactor gate xvar_ga or xvar.ga")


def header_line(circuit):
    includes = INCLUDE.findall(circuit)
    if not includes:
        raise PhaseNoiseError("the circuit includes no corner header")
    return f".include {includes[0]}"


# RUNS

def control(lines):
    return "\n".join([".control", "set num_threads=1", "set sqrnoise",
                      "set filetype=ascii", *lines, ".endc"])


def simulate(folder, name, text, temp_c):
    # KLU is ngspice 45's choice only under 'option klu', and .noise then stops with an
    # error, so every deck pins Sparse 1.3 against a .spiceinit that selects KLU.
    try:
        log = deck.run(folder, name, text).read_text(errors="replace")
    except deck.DeckError as error:
        raise PhaseNoiseError(str(error)) from error
    if "Using KLU" in log or "Using SPARSE" not in log:
        raise PhaseNoiseError(f"{folder}/{name}.log: the runs did not use Sparse 1.3")
    temps = [float(value) for value in TEMP_LINE.findall(log)]
    if not temps or any(abs(temp - temp_c) > 0.01 for temp in temps):
        raise PhaseNoiseError(f"{folder}/{name}.log: simulated at {temps} C, not {temp_c} C")
    return log


def read_noise(path, freqs):
    """Spectral densities (V^2/Hz) of an ASCII raw file, checked as finite and non-negative."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PhaseNoiseError(f"{path}: cannot read ({error.strerror})") from None
    try:
        plot = next(line for line in lines if line.startswith("Plotname:"))
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        fields = " ".join(lines[lines.index("Values:") + 1:]).split()
        data = np.array([float(field) for field in fields]).reshape(-1, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise PhaseNoiseError(f"{path}: not an ASCII raw file ({error})") from None
    if "Noise Spectral Density" not in plot:
        raise PhaseNoiseError(f"{path}: {plot.strip()}, not a noise spectrum")
    if len(data) != len(freqs) or not np.allclose(data[:, 0], freqs, rtol=1e-6):
        raise PhaseNoiseError(f"{path}: frequencies {data[:, 0]} instead of {freqs}")
    if not np.all(np.isfinite(data)):
        raise PhaseNoiseError(f"{path}: noise values that are not finite")
    # The trap of negative thermal noise in a fully-on switch shows up here.
    if np.any(data < 0):
        bad = sorted({names[k] for k in np.flatnonzero(np.any(data < 0, axis=0))})
        raise PhaseNoiseError(f"{path}: negative noise in {', '.join(bad[:5])}")

    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)

    def column(name):
        found = columns.get(name)
        if not found:
            raise PhaseNoiseError(f"{path}: no vector {name}")
        if len(found) > 1:
            raise PhaseNoiseError(f"{path}: vector {name} appears {len(found)} times")
        return data[:, found[0]]
    return column


def resistor_check(folder, circuit, temp_c):
    """Output noise of each kit poly resistor against sqrt(4 k T R), R from a DC run."""
    parts = ["kit poly resistor noise", header_line(circuit), ".option sparse"]
    lines = ["op"]
    for model, size in TEST_RESISTORS.items():
        parts += [f"Vdrive_{model} in_{model} 0 dc 0 ac 1",
                  f"Xnoise_{model} in_{model} out_{model} 0 {model} {size}",
                  f"Rload_{model} out_{model} 0 1e12",
                  f"Vdc_{model} dc_{model} 0 dc 10m",
                  f"Xdc_{model} dc_{model} 0 0 {model} {size}"]
        lines += [f"let resistance = -0.01 / i(vdc_{model})",
                  f'echo "measured_resistance {model} $&resistance"']
    for model in TEST_RESISTORS:
        lines += [f"noise v(out_{model}) vdrive_{model} dec 1 {OFFSET_HZ:g} {OFFSET_HZ:g}",
                  f"write phase_noise_resistor_{model}.raw"]
    log = simulate(folder, "phase_noise_resistor", "\n".join(parts + [control(lines)]), temp_c)

    values = dict(re.findall(r"^measured_resistance (\w+) (\S+)\s*$", log, re.MULTILINE))
    ratios = {}
    for model in TEST_RESISTORS:
        if model not in values:
            raise PhaseNoiseError(f"{folder}/phase_noise_resistor.log: no DC resistance of {model}")
        resistance = positive(f"{model} resistance", values[model])
        noise = read_noise(Path(folder) / f"phase_noise_resistor_{model}.raw", [OFFSET_HZ])
        ratio = math.sqrt(noise("onoise_spectrum")[0] / (4.0 * thermal_energy(temp_c) * resistance))
        ratios[model] = positive(f"{model} noise ratio", ratio)
        if not RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]:
            raise PhaseNoiseError(
                f"{model} makes {ratio:.3f} times the thermal noise of its {resistance:.0f} Ohm "
                f"in .noise, outside {RATIO_LIMITS[0]} to {RATIO_LIMITS[1]}")
    return ratios


def point_runs(folder, circuit, temp_c, point):
    """Operating point, tail gm and the three .noise runs of one point."""
    # At the pair's symmetric (unstable) point the tank nodes carry no meaningful noise. The tail
    # node is held at AC ground through Csense, so its current does not pass through the pair,
    # and the line shorts the tank at 1 MHz, which leaves the bias and gate node noise valid.
    groups = core_devices(circuit)
    gate = gate_node(circuit)
    code = int(point["code"])
    name = f"phase_noise_c{code}_v{round(point['vtune'] * 1000)}_s{round(point['vdd'] * 1000)}"
    twice_f0 = 2.0 * point["f0_hz"]

    parts = [SAVE.sub("", circuit), "",
             "* NOISE SENSE",
             f"Csense {CORE}.tail tsense {SENSE_F:g}",
             "Vsense tsense 0 0",
             "Hsense isense 0 Vsense 1",
             "Vnoise nnoise 0 dc 0 ac 1",
             f"Igm 0 {TAILBIAS} dc 0 ac 1",
             ".option sparse"]
    lines = [f"alterparam bit0 = {code % 2}", f"alterparam bit1 = {code // 2 % 2}",
             f"alterparam bit2 = {code // 4}", f"alterparam vtune_mv = {point['vtune'] * 1000:g}",
             f"alterparam vsup = {point['vdd']:g}", "reset", "op"]
    for element in groups["tail"] + groups["pair"]:
        lines += [f"let drain_current = @{element}[ids]", f"let transconductance = @{element}[gm]",
                  f'echo "operating_point {element} $&drain_current $&transconductance"']
    lines += [f"ac lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}",
              f"let tail_gm = mag(i(vsense) / v({TAILBIAS}))", 'echo "tail_gm_ac $&tail_gm"']
    # Each two-point .noise leaves a spectrum plot and an integrated one, hence the odd numbers.
    for number, (output, part) in enumerate((("isense", "tail"), (TAILBIAS, "tailbias"),
                                             (gate, "gate"), (VOFF, "voff"), (BANK_NODE, "bank"))):
        lines += [f"noise v({output}) vnoise lin 2 {OFFSET_HZ:g} {twice_f0:.6e} 1",
                  f"setplot noise{2 * number + 1}", f"write {name}_{part}.raw"]
    log = simulate(folder, name, "\n".join(parts + [control(lines)]), temp_c)

    found = {element: (ids, gm) for element, ids, gm in OP_LINE.findall(log)}
    op = {}
    for element in groups["tail"] + groups["pair"]:
        if element not in found:
            raise PhaseNoiseError(f"{folder}/{name}.log: no operating point of {element}")
        op[element] = tuple(finite(f"{element} {quantity}", value)
                            for quantity, value in zip(("ids", "gm"), found[element]))
    gm_lines = GM_LINE.findall(log)
    if len(gm_lines) != 1:
        raise PhaseNoiseError(f"{folder}/{name}.log: no tail gm from the AC run")

    folder = Path(folder)
    return {"groups": groups, "op": op, "tail_gm_s": positive("tail gm", gm_lines[0]),
            "tail": read_noise(folder / f"{name}_tail.raw", [OFFSET_HZ, twice_f0]),
            "tailbias": read_noise(folder / f"{name}_tailbias.raw", [OFFSET_HZ, twice_f0]),
            "gate": read_noise(folder / f"{name}_gate.raw", [OFFSET_HZ, twice_f0]),
            "voff": read_noise(folder / f"{name}_voff.raw", [OFFSET_HZ, twice_f0]),
            "bank": read_noise(folder / f"{name}_bank.raw", [OFFSET_HZ, twice_f0])}


# ESTIMATE

def estimate(folder, circuit, temp_c, point):
    """Phase noise at 1 MHz of one point, an estimate from .noise at its operating point."""
    temp_c = finite("temp_c", temp_c)
    point = checked_point(point)
    ratios = resistor_check(folder, circuit, temp_c)
    runs = point_runs(folder, circuit, temp_c, point)
    groups, op, tail = runs["groups"], runs["op"], runs["tail"]

    # TAIL AND PAIR
    tail_noise = sum(tail(f"onoise_{element}") for element in groups["tail"])
    tail_current = sum(abs(op[element][0]) for element in groups["enable"])
    # The line shorts the tank at 1 MHz, so the pair's channel noise reaches the sense whole.
    pair_thermal = sum(tail(f"onoise_{element}_idid")[0] for element in groups["pair"])
    pair_gm = sum(abs(op[element][1]) for element in groups["pair"])
    pair_gamma = pair_thermal / (4.0 * thermal_energy(temp_c) * positive("pair gm", pair_gm))

    # LEESON
    power = signal_power(point["tank_peak_v"], point["loss_s"])
    factor, pair_share, tail_share = noise_factor(
        temp_c, point["tank_peak_v"], point["loss_s"], tail_current, pair_gamma, tail_noise[1])
    levels = {"leeson_dbc_hz": leeson(point["f0_hz"], point["tank_q"], power, factor, temp_c)}

    # FM PATHS
    tailbias_noise = math.sqrt(runs["tailbias"]("onoise_spectrum")[0])
    gate_noise = math.sqrt(runs["gate"]("onoise_spectrum")[0])
    levels["tailbias_fm_dbc_hz"] = tailbias_fm(point["kt_hz"], runs["tail_gm_s"], tail_current,
                                               tailbias_noise)
    levels["gate_return_fm_dbc_hz"] = gate_return_fm(point["kv_hz_per_v"], gate_noise)
    code = int(point["code"])
    if code & 1:
        raise PhaseNoiseError("the bank node probed is off only at even codes")
    off_nodes = 2 * sum(1 << bit for bit in range(3) if not code >> bit & 1)
    voff_noise = math.sqrt(runs["voff"]("onoise_spectrum")[0])
    bank_noise = math.sqrt(runs["bank"]("onoise_spectrum")[0])
    levels["bank_return_fm_dbc_hz"] = bank_return_fm(point["ks_hz_per_v"], voff_noise, bank_noise,
                                                     off_nodes)
    # The tail's own noise at 1 MHz converts to FM the same way as the bias's.
    levels["tail_fm_dbc_hz"] = tail_fm(point["kt_hz"], tail_current, math.sqrt(tail_noise[0]))

    result = dict(levels)
    result["phase_noise_dbc_hz"] = power_sum(levels.values())
    result.update({
        "noise_factor": factor,
        "pair_noise_factor": pair_share,
        "tail_noise_factor": tail_share,
        "pair_gamma": pair_gamma,
        "signal_power_w": power,
        "tail_current_a": tail_current,
        "tail_gm_s": runs["tail_gm_s"],
        "tail_noise_a_rthz": math.sqrt(tail_noise[0]),
        "tail_noise_2f0_a_rthz": math.sqrt(tail_noise[1]),
        "tailbias_noise_v_rthz": tailbias_noise,
        "filter_noise_v_rthz": math.sqrt(runs["tailbias"](f"onoise_{FILTER}")[0]),
        "gate_noise_v_rthz": gate_noise,
        "voff_noise_v_rthz": voff_noise,
        "bank_node_noise_v_rthz": bank_noise,
        "resistor_noise_ratio": max(ratios.values(), key=lambda ratio: abs(math.log(ratio))),
        "rppd_noise_ratio": ratios["rppd"],
        "rhigh_noise_ratio": ratios["rhigh"],
    })
    return {key: finite(key, value) for key, value in result.items()}


# WHILE DESIGNING

def main(arguments):
    # The kit's OSDI models load from the .spiceinit that signoff writes, as in every run of
    # the model bench; SPICE_USERINIT_DIR names its folder.
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PhaseNoiseError(f"not set: {', '.join(missing)}")
    point = dict(DEFAULT_POINT)
    for argument in arguments:
        key, _, value = argument.partition("=")
        if key not in POINT_KEYS or not value:
            raise PhaseNoiseError(f"{argument!r}: expected KEY=VALUE with KEY one of "
                                  f"{', '.join(POINT_KEYS)}")
        point[key] = finite(key, value)
    env = {name: str(Path(os.environ[name]).resolve()) for name in names[:2]}
    circuit = deck.circuit("benches/oscillator.spice", env)
    result = estimate(os.environ["SIGNOFF_DIR"], circuit, float(os.environ["SIGNOFF_TEMP"]), point)
    print("phase noise at 1 MHz offset: an estimate from .noise at the operating point",
          file=sys.stderr)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PhaseNoiseError, deck.DeckError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
