"""Parameters of the behavioural model from block runs of the transistors, and the figures
that the model bench reads from the model's own runs."""

import math

import numpy as np
from scipy.optimize import least_squares

from hagmix.measure import MeasureError, imbalance


class NoCompression(MeasureError):
    """A block run that compresses by 0.05 dB at fewer than two of its points."""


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


def fundamental(shape, amplitude, *parameters):
    """Fundamental amplitude of shape(x, *parameters) for a sine x of the given peak amplitude,
    by the mean of 1024 samples over one period (the shapes here are odd and smooth enough that
    this is exact to well under 0.01 dB)."""
    theta = (np.arange(1024) + 0.5) * 2 * math.pi / 1024
    drive = np.multiply.outer(np.asarray(amplitude, float), np.sin(theta))
    return 2 * np.mean(shape(drive, *parameters) * np.sin(theta), axis=-1)


def knee(x, limit, sharpness):
    """Limiter y = x / (1 + |x / limit|^n)^(1/n): linear for small x, flat at +-limit for large x,
    and the larger n, the sharper the knee between (n near 2 bends about as tanh does). A class-A
    stage whose current cannot pass its bias current takes this shape."""
    x = np.asarray(x, float)
    return x / (1 + np.abs(x / limit) ** sharpness) ** (1 / sharpness)


def rise_held(x, limit, sharpness):
    """A differential swing x across two nodes whose rising node is held back by knee() at the
    given limit while the falling node moves freely: x / 2 + knee(x / 2)."""
    x = np.asarray(x, float)
    return x / 2 + knee(x / 2, limit, sharpness)


# bounds of the knee's sharpness n in limit_fit: below 1 the shape has no knee, and above 30 it
# is a hard clip to well under 0.01 dB
SHARPNESS = (1.0, 30.0)


def limit_fit(linear, measured, shape=knee):
    """Limit L and sharpness n of shape(x, L, n) that best fit measured fundamentals (peak
    amplitudes of a block's output) against the linear ones (its small-signal gain times the
    drive), by least squares on the gain drop in dB. The order of the points does not matter.

    Fails when a value is missing or not positive, when fewer than two points compress by
    0.05 dB (two parameters need two), or when the limit lies outside 1/50 to 50 times the
    largest linear amplitude."""
    linear = _finite(linear, "linear amplitudes")
    measured = _finite(measured, "measured amplitudes")
    if linear.shape != measured.shape or linear.ndim != 1 or linear.size < 3 or np.any(linear <= 0) or np.any(measured <= 0):
        raise MeasureError("a compression fit needs three positive amplitudes or more of each, one measured per linear")
    drop = 20 * np.log10(measured / linear)
    if np.count_nonzero(drop < -0.05) < 2:
        raise NoCompression("the run compresses at fewer than two points, so no knee can be fitted")

    def residuals(logs):
        return 20 * np.log10(fundamental(shape, linear, *np.exp(logs)) / linear) - drop

    low = [math.log(linear.max() / 50), math.log(SHARPNESS[0])]
    high = [math.log(linear.max() * 50), math.log(SHARPNESS[1])]
    best = None
    for start_limit in np.geomspace(linear.max() / 20, linear.max() * 5, 8):
        for start_sharpness in (1.5, 3.0, 8.0):
            found = least_squares(residuals, [math.log(start_limit), math.log(start_sharpness)], bounds=(low, high))
            if best is None or found.cost < best.cost:
                best = found
    if min(abs(best.x[0] - low[0]), abs(best.x[0] - high[0])) < 1e-3:
        raise MeasureError("the compression fit found no limit inside its range")
    limit, sharpness = np.exp(best.x)
    return float(limit), float(sharpness)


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


def _curve(power_dbm, gain_db, what):
    """A gain curve sorted by power; fails on a missing value, a power given twice or fewer than
    two points."""
    power_dbm = _finite(power_dbm, f"{what} powers")
    gain_db = _finite(gain_db, f"{what} gains")
    if power_dbm.shape != gain_db.shape or power_dbm.size < 2:
        raise MeasureError(f"a {what} needs two points or more, one gain per power")
    order = np.argsort(power_dbm)
    power_dbm, gain_db = power_dbm[order], gain_db[order]
    if np.any(np.diff(power_dbm) == 0):
        raise MeasureError(f"a power of the {what} is given twice")
    return power_dbm, gain_db


def input_p1db(power_dbm, gain_db):
    """Available input power where the gain has fallen 1 dB below its value at the lowest power,
    by linear interpolation between the two powers that bracket the first such fall."""
    power_dbm, gain_db = _curve(power_dbm, gain_db, "compression curve")
    drop = gain_db[0] - gain_db
    above = np.nonzero(drop >= 1)[0]
    if above.size == 0:
        raise MeasureError(f"the gain falls by {drop.max():.2f} dB at most, so the 1 dB point lies above {power_dbm[-1]:g} dBm")
    index = above[0]
    if index == 0:
        raise MeasureError("the curve starts compressed")
    fraction = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(power_dbm[index - 1] + fraction * (power_dbm[index] - power_dbm[index - 1]))



def curve_agreement(power_dbm, gain_db, model_power_dbm, model_gain_db):
    """Largest difference of a model's gain curve from the transistors' up to the transistors'
    1 dB compression point: returns (their input P1dB, model less transistors in dB where the
    difference is largest in size, the power there). The model's curve is interpolated
    linearly at each transistor power up to the P1dB and at the P1dB itself, where the
    transistors' gain is 1 dB below their gain at their lowest power; each curve may be in any
    order. Fails when a value is missing or when the model's curve does not span those powers."""
    p1db = input_p1db(power_dbm, gain_db)
    power_dbm = np.asarray(power_dbm, float)
    gain_db = np.asarray(gain_db, float)
    model_power_dbm, model_gain_db = _curve(model_power_dbm, model_gain_db, "model curve")
    below = power_dbm < p1db
    points = np.append(power_dbm[below], p1db)
    transistors = np.append(gain_db[below], gain_db[np.argmin(power_dbm)] - 1)
    if points.min() < model_power_dbm[0] - 0.05 or p1db > model_power_dbm[-1]:
        raise MeasureError(f"the model's curve ({model_power_dbm[0]:g} to {model_power_dbm[-1]:g} dBm) does not span "
                           f"{points.min():g} to {p1db:.2f} dBm")
    difference = np.interp(points, model_power_dbm, model_gain_db) - transistors
    worst = int(np.argmax(np.abs(difference)))
    return p1db, float(difference[worst]), float(points[worst])


def limit_or_none(linear, measured, shape=knee):
    """limit_fit(), or None for a run that does not compress at two of its points or more: that
    mechanism does not limit within the levels the run covers. Other faults still raise."""
    try:
        return limit_fit(linear, measured, shape)
    except NoCompression:
        return None
