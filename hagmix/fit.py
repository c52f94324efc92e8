"""Parameters of the behavioural model from block runs of the transistors, and the figures
that the model bench reads from the model's own runs."""

import math

import numpy as np
from scipy.optimize import minimize_scalar

from hagmix.measure import MeasureError, imbalance


def _finite(values, what):
    values = np.asarray(values, dtype=complex if np.iscomplexobj(values) else float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: no values, or a value that is not finite")
    return values


def one_pole(frequency, response):
    """Low-frequency value and pole of H(f) = h0 / (1 + j f / fp), fitted to complex samples.

    1/H is linear in f, so the fit is linear least squares on its real and imaginary parts.
    h0 keeps its sign, which is the probe's."""
    frequency = _finite(frequency, "frequencies")
    response = _finite(np.asarray(response, complex), "response")
    if frequency.shape != response.shape or frequency.size < 2:
        raise MeasureError("a one-pole fit needs two points or more, one response per frequency")
    inverse = 1 / response
    basis = np.column_stack([np.ones_like(frequency), frequency])
    # 1/H = 1/h0 + j f / (h0 fp)
    (real_part, _), *_ = np.linalg.lstsq(basis, inverse.real, rcond=None)
    (_, slope), *_ = np.linalg.lstsq(basis, inverse.imag, rcond=None)
    if real_part == 0 or slope == 0 or (real_part > 0) != (slope > 0):
        raise MeasureError("the response is not a low-pass one-pole response")
    h0 = 1 / real_part
    return h0, 1 / (h0 * slope)


def _fundamental(shape, drive):
    """Fundamental amplitude of shape(drive sin(theta)) over one period, by the mean of 256
    samples (exact for the smooth, odd shapes used here)."""
    theta = (np.arange(256) + 0.5) * 2 * math.pi / 256
    return 2 * np.mean(shape(np.multiply.outer(drive, np.sin(theta))) * np.sin(theta), axis=-1)


def tanh_fundamental(amplitude, limit):
    """Fundamental of limit * tanh(x / limit) for a sine x of the given peak amplitude."""
    return _fundamental(lambda x: limit * np.tanh(x / limit), np.asarray(amplitude, float))


def tanh_limit(linear, measured):
    """Limit L of y = L tanh(x / L) that best fits measured fundamentals (peak amplitudes of the
    output) against the linear ones (the small-signal gain times the drive), by least squares
    on the gain drop in dB."""
    linear = _finite(linear, "linear amplitudes")
    measured = _finite(measured, "measured amplitudes")
    if linear.shape != measured.shape or linear.size < 2 or np.any(linear <= 0) or np.any(measured <= 0):
        raise MeasureError("a compression fit needs two positive amplitudes or more of each")
    drop = 20 * np.log10(measured / linear)
    if drop.min() > -0.05:
        raise MeasureError("the run does not compress, so no limit can be fitted")

    def error(log_limit):
        return float(np.sum((20 * np.log10(tanh_fundamental(linear, math.exp(log_limit)) / linear) - drop) ** 2))

    low, high = math.log(linear.max() / 50), math.log(linear.max() * 50)
    found = minimize_scalar(error, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    if not found.success or min(abs(found.x - low), abs(found.x - high)) < 1e-3:
        raise MeasureError("the compression fit found no limit inside its range")
    return math.exp(found.x)


def branch_currents(states):
    """Differential rf current, amplitude ratio (dB) and phase (degrees, less 180) of branch a
    over branch b from the quad held switched each way.

    states holds the complex currents of the hold sources: high_p and high_n with lo_p high
    (pair a into if_p, pair b into if_n), low_p and low_n with lo_n high (b into if_p, a into
    if_n). Averaging the two states takes out any difference between the two IF sides."""
    for name in ("high_p", "high_n", "low_p", "low_n"):
        if name not in states or not np.isfinite(states[name]) or states[name] == 0:
            raise MeasureError(f"no current {name} from the core's ac run")
    ratio = np.sqrt((states["high_p"] / states["high_n"]) * (states["low_n"] / states["low_p"]))
    # the root's branch: pick the one near the direct ratio of the first state
    if abs(np.angle(ratio / (states["high_p"] / states["high_n"]))) > math.pi / 2:
        ratio = -ratio
    differential = (abs(states["high_p"] - states["high_n"]) + abs(states["low_n"] - states["low_p"])) / 2
    return (differential, *imbalance(complex(ratio), 1.0))


def efficiency(if_current, rf_current):
    """Switching efficiency: the IF current at the quad's outputs over the (2/pi) times rf
    current that ideal square-wave switching would give, as complex peak amplitudes."""
    if rf_current == 0 or not np.isfinite(rf_current) or not np.isfinite(if_current):
        raise MeasureError("no rf current into the quad")
    return abs(if_current) / (2 / math.pi * abs(rf_current))


def flatness(gain_db):
    """Spread of a gain curve in dB, highest less lowest."""
    gain_db = _finite(gain_db, "gain curve")
    return float(gain_db.max() - gain_db.min())


def input_p1db(power_dbm, gain_db):
    """Available input power where the gain has fallen 1 dB below its value at the lowest power,
    by linear interpolation between the two powers that bracket the first such fall."""
    power_dbm = _finite(power_dbm, "powers")
    gain_db = _finite(gain_db, "gains")
    if power_dbm.shape != gain_db.shape or power_dbm.size < 2:
        raise MeasureError("a compression curve needs two points or more, one gain per power")
    order = np.argsort(power_dbm)
    power_dbm, gain_db = power_dbm[order], gain_db[order]
    if np.any(np.diff(power_dbm) == 0):
        raise MeasureError("a power is given twice")
    drop = gain_db[0] - gain_db
    above = np.nonzero(drop >= 1)[0]
    if above.size == 0:
        raise MeasureError(f"the gain falls by {drop.max():.2f} dB at most, so the 1 dB point lies above {power_dbm[-1]:g} dBm")
    index = above[0]
    if index == 0:
        raise MeasureError("the curve starts compressed")
    fraction = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(power_dbm[index - 1] + fraction * (power_dbm[index] - power_dbm[index - 1]))

