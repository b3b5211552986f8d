"""The model's tank equations, as in model/vco_model.sv, and their fit to transistor runs."""
import numpy as np

DF_POINTS = 32
THETA = np.pi * (np.arange(DF_POINTS) + 0.5) / DF_POINTS
WEIGHT = np.sin(THETA) ** 2
TUNE_MID = 0.6  # V

# Fitted by least squares, in this order, from these starting values
TANK_START = {"l_eff": 0.6e-9, "c_fixed": 0.35e-12, "c_unit": 35e-15, "c_couple": 1.35e-12,
              "c_var_min": 0.30e-12, "c_var_max": 0.90e-12, "v_edge": -0.45, "v_slope": 0.12}
SWING_NAMES = ("swing_ref", "swing_freq", "swing_tune", "swing_supply")


class FitError(Exception):
    pass


class Tank:
    def __init__(self, params):
        self.p = dict(params)

    def varactor_c(self, v):
        p = self.p
        return p["c_var_min"] + 0.5 * (p["c_var_max"] - p["c_var_min"]) * (
            1.0 - np.tanh((v - p["v_edge"]) / p["v_slope"]))

    def varactor_large(self, tune, gate_peak):
        v = np.multiply.outer(gate_peak, np.cos(THETA)) - np.asarray(tune)[..., None]
        return 2.0 * np.sum(self.varactor_c(v) * WEIGHT, axis=-1) / DF_POINTS

    def varactor_side(self, tune, tank_peak):
        c_couple = self.p["c_couple"]
        c_var = self.varactor_c(-np.asarray(tune, dtype=float))
        for _ in range(3):
            c_var = self.varactor_large(tune, tank_peak * c_couple / (c_couple + c_var))
        return c_couple * c_var / (c_couple + c_var)

    def freq(self, code, tune, tank_peak):
        p = self.p
        c_side = p["c_fixed"] + p["c_unit"] * np.asarray(code) + self.varactor_side(tune, tank_peak)
        return 1.0 / (2.0 * np.pi * np.sqrt(p["l_eff"] * c_side))

    def swing(self, freq, tune, supply):
        p = self.p
        return p["swing_ref"] * (1.0 + p["swing_freq"] * (freq / p["f_ref"] - 1.0)
                                 + p["swing_tune"] * (np.asarray(tune) - TUNE_MID)) \
            * (1.0 + p["swing_supply"] * (np.asarray(supply) - p["vdd_ref"]))

    def settled_freq(self, code, tune, supply):
        freq = np.full(np.shape(tune), self.p["f_ref"], dtype=float)
        for _ in range(4):
            freq = self.freq(code, tune, self.swing(freq, tune, supply))
        return freq


# FIT

def fit_swing(points, f_ref, vdd_ref):
    """Tank peak a side against frequency, Vtune and VDD, linear in each about the reference."""
    freq, tune, supply, peak = (np.array([point[name] for point in points])
                                for name in ("freq", "tune", "supply", "tank_peak"))
    nominal = np.isclose(supply, vdd_ref)
    if np.count_nonzero(nominal) < 3 or np.count_nonzero(~nominal) < 1:
        raise FitError("the swing fit needs three points at the corner's VDD and one off it")

    rows = np.column_stack([np.ones(np.count_nonzero(nominal)), freq[nominal] / f_ref - 1.0,
                            tune[nominal] - TUNE_MID])
    (ref, slope_freq, slope_tune), *_ = np.linalg.lstsq(rows, peak[nominal], rcond=None)
    swing = {"swing_ref": ref, "swing_freq": slope_freq / ref, "swing_tune": slope_tune / ref}

    # VDD's share, from the points off the corner's VDD against the nominal plane
    base = ref * (1.0 + swing["swing_freq"] * (freq[~nominal] / f_ref - 1.0)
                  + swing["swing_tune"] * (tune[~nominal] - TUNE_MID))
    dv = supply[~nominal] - vdd_ref
    swing["swing_supply"] = float(np.sum((peak[~nominal] / base - 1.0) * dv) / np.sum(dv * dv))
    return swing


def fit_tank(points, fixed, names, iterations=200):
    """Levenberg-Marquardt on the relative frequency error of every point."""
    code, tune, supply, freq = (np.array([point[name] for point in points], dtype=float)
                                for name in ("code", "tune", "supply", "freq"))
    start = np.array([TANK_START[name] for name in names])

    def residual(x):
        params = dict(fixed)
        params.update(zip(names, start * (1.0 + x)))
        model = Tank(params).settled_freq(code, tune, supply)
        return model / freq - 1.0

    x = np.zeros(len(start))
    r = residual(x)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = np.zeros(len(x))
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(x + delta)
            if np.all(np.isfinite(trial)) and trial @ trial < r @ r:
                x, r = x + delta, trial
                damping = max(damping / 3.0, 1e-9)
                break
            damping *= 4.0
            if damping > 1e9:
                break
        if damping > 1e9 or np.max(np.abs(delta)) < 1e-9:
            break

    if not np.all(np.isfinite(r)):
        raise FitError("the tank fit did not converge")
    params = dict(fixed)
    params.update(zip(names, start * (1.0 + x)))

    # The C-V edge may come out mirrored, which is the same curve.
    if params.get("v_slope", 1.0) < 0:
        params["v_slope"] = -params["v_slope"]
        params["c_var_min"], params["c_var_max"] = params["c_var_max"], params["c_var_min"]
    return params, float(np.max(np.abs(r)) * 100.0)
