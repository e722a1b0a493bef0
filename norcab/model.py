"""The equations of model/norcab.va in Python, their fit to transistor runs, and the calibration search of cal_ctrl."""

import math

import numpy as np

from .measure import MeasureError

# the values of OpenVAF's constants.vams, so that both sides agree to the nanovolt
BOLTZMANN_OVER_Q = 1.3806503e-23 / 1.602176462e-19
CELSIUS0 = 273.15

# parameters that the bench fits, starting from the defaults of model/norcab.va, and their bounds
FITTED = {
    "vbe0": (0.66299, 0.3, 1.0),
    "vg": (1.03509, 0.8, 1.6),
    "xti": (-0.2441, -10.0, 20.0),
    "tnf": (-2.963e-4, -5e-3, 5e-3),
    "lsb": (5.172e-4, 1e-5, 5e-3),
    "offset": (0.0, -0.05, 0.05),
    "psr": (1.6e-6, -0.1, 0.1),
}

# the rest are the kit's or the design's values, the same as the defaults of model/norcab.va; the gain
# is the drawn R2/R1, since a fitted one trades against vbe0 and lsb and then misstates the hbt mismatch
FIXED = {"tnom": 27.0, "gain": 3.75, "ratio": 8.0, "tcr": 3.1e-3, "tcr2": 0.3e-6, "balance": 16.0, "vnom": 3.3}
MISMATCH = {"dq1": 0.0, "dq2": 0.0, "dmirror": 0.0, "dres": 0.0}


def defaults():
    return {name: start for name, (start, _, _) in FITTED.items()} | FIXED | MISMATCH


def vbg(params, code, half, swap, avdd, temp_c):
    """Output of the model with its logic inputs at full levels and the supply well above von."""
    p = defaults() | params
    code, half, swap = np.asarray(code, float), np.asarray(half, float), np.asarray(swap, float)
    avdd, temp_c = np.asarray(avdd, float), np.asarray(temp_c, float)
    t = temp_c + CELSIUS0
    t0 = p["tnom"] + CELSIUS0
    dt = t - t0
    vt = BOLTZMANN_OVER_Q * t
    vt0 = BOLTZMANN_OVER_Q * t0

    side_a = 1.0 + p["offset"] + p["dmirror"] + p["lsb"] * (code + 0.5 * half)
    side_b = 1.0 + p["lsb"] * p["balance"]
    k = np.where(swap > 0.5, side_b / side_a, side_a / side_b)

    n = p["ratio"] * (1.0 + p["dq1"]) / (1.0 + p["dq2"])
    nf = 1.0 + p["tnf"] * dt
    dv = nf * vt * np.log(n / k)
    current = (dv / k) / (vt0 * math.log(p["ratio"])) / (1.0 + p["tcr"] * dt + p["tcr2"] * dt * dt)
    vbe2 = (p["vg"] - (p["vg"] - p["vbe0"]) * t / t0 - p["xti"] * vt * np.log(t / t0)
            + nf * vt * np.log(current / (1.0 + p["dq2"])))
    return vbe2 + p["gain"] * (1.0 + p["dres"]) * dv * (1.0 + 1.0 / k) + p["psr"] * (avdd - p["vnom"])


def search(params, avdd, temp_c):
    """The successive approximation of cal_ctrl: a bit stays when vbg(B) < vbg(A). Returns the final code."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        state_a = vbg(params, trial, 0, 0, avdd, temp_c)
        state_b = vbg(params, trial, 0, 1, avdd, temp_c)
        if state_b < state_a:
            code = trial
    return code


def fit(code, half, swap, avdd, temp_c, volts):
    """Least-squares fit of the FITTED parameters to transistor outputs; returns (params, residuals in V)."""
    from scipy.optimize import least_squares

    columns = [np.asarray(column, float) for column in (code, half, swap, avdd, temp_c, volts)]
    lengths = {column.size for column in columns}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasureError("the fit needs equal, non-empty columns")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("the fit data hold a value that is not a number")
    code, half, swap, avdd, temp_c, volts = columns
    if np.unique(code).size < 2 or np.unique(temp_c).size < 4:
        raise MeasureError("the fit needs at least two codes and four temperatures")

    names = list(FITTED)
    start = np.array([FITTED[name][0] for name in names])
    low = np.array([FITTED[name][1] for name in names])
    high = np.array([FITTED[name][2] for name in names])
    scale = np.array([0.01, 0.01, 0.1, 1e-5, 1e-5, 1e-4, 1e-4])

    def residual(x):
        return vbg(dict(zip(names, x)), code, half, swap, avdd, temp_c) - volts

    result = least_squares(residual, start, bounds=(low, high), x_scale=scale, xtol=1e-10, ftol=1e-10, gtol=1e-10,
                           max_nfev=5000)
    if result.status <= 0:
        raise MeasureError(f"the fit did not converge: {result.message}")
    params = dict(zip(names, (float(x) for x in result.x)))
    return params, residual(result.x)


def card(params, name="norcab_fit"):
    """A .model card for the compiled model."""
    values = FIXED | params
    body = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    return f".model {name} norcab {body}"
