"""Waveform reading and tone extraction for the HAGMIX benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveforms ({', '.join(waves)})") from None


def tone(time, signal, frequency, start, stop, also=()):
    """Complex peak amplitude of one tone in [start, stop), fitted together with an offset, a ramp
    and the other known tones (also).

    The window must hold a whole number of periods of each. The ramp term keeps a slow thermal
    drift out of the lowest bins, where a plain DFT would read it as signal."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    for each in (frequency, *also):
        periods = each * (stop - start)
        if each <= 0 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
            raise MeasureError(f"{each:g} Hz is not a whole number of periods in {stop - start:g} s")
    periods = frequency * (stop - start)
    inside = (time >= start - 1e-18) & (time < stop - 1e-18)
    if inside.sum() < 8 * max(1, round(periods)) or time[0] > start + 1e-15 or time[-1] < stop - 2 * (time[1] - time[0]):
        raise MeasureError(f"the waveform does not cover {start:g} to {stop:g} s densely enough for {frequency:g} Hz")
    span = np.diff(time[inside])
    if span.max() > 1.01 * span.min():
        raise MeasureError("the samples are not evenly spaced; linearize before writing")
    t = time[inside] - start
    columns = [np.ones_like(t), t / (stop - start) - 0.5]
    for each in (frequency, *(other for other in also if other != frequency)):
        columns += [np.cos(2 * math.pi * each * t), np.sin(2 * math.pi * each * t)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return complex(coefficients[2], -coefficients[3])


def average(time, signal, start, stop):
    """Mean of an evenly sampled waveform over [start, stop). Over whole periods of its tones this is
    its DC level."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    inside = (time >= start - 1e-18) & (time < stop - 1e-18)
    if inside.sum() < 2 or time[0] > start + 1e-15 or time[-1] < stop - 2 * (time[1] - time[0]):
        raise MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    span = np.diff(time[inside])
    if span.max() > 1.01 * span.min():
        raise MeasureError("the samples are not evenly spaced; linearize before writing")
    return float(np.mean(signal[inside]))


def power_dbm(amplitude, ohms):
    """Power of a sine of the given peak amplitude across a resistance, in dBm."""
    watts = abs(amplitude) ** 2 / (2 * ohms)
    if watts <= 0:
        raise MeasureError("zero power has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def available_dbm(open_circuit_peak, source_ohms):
    return power_dbm(open_circuit_peak / 2, source_ohms)


def imbalance(current_a, current_b):
    """Amplitude ratio in dB and the phase difference less 180 degrees, in (-180, 180]."""
    if current_a == 0 or current_b == 0:
        raise MeasureError("a branch current is zero")
    ratio = current_a / current_b
    degrees = math.degrees(np.angle(ratio)) - 180.0
    degrees = (degrees + 180.0) % 360.0 - 180.0
    if degrees == -180.0:
        degrees = 180.0
    return 20 * math.log10(abs(ratio)), degrees


def worst(values, key=abs):
    """The value that is furthest from zero (by key), whatever their order."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value to compare is not finite")
    return max(values, key=key)


def raw_table(path, what="a transient"):
    """Names and the table of points of a binary ngspice raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [header[start + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: unreadable header") from None
    if any("complex" in line.lower() for line in header if line.startswith("Flags:")):
        raise MeasureError(f"{path}: complex data, not {what}")
    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    if points < 1 or body.size < count * points:
        raise MeasureError(f"{path}: {body.size} values where {count} x {points} were announced")
    return names, body[: count * points].reshape(points, count)


def read_raw(path):
    """Vectors of a binary ngspice raw file of a real (transient) analysis."""
    names, table = raw_table(path)
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[0]} point, not a record")
    return {name: table[:, index] for index, name in enumerate(names)}


def node_voltage(values, node, user):
    """A node's voltage, a number or an array over a record, by the names ngspice gives it; user
    names who needs it."""
    if node in ("0", "gnd"):
        return 0.0
    for name in (f"v({node})", node):
        if name in values:
            return values[name]
    raise MeasureError(f"{user}: no voltage for node {node}")
