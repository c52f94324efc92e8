"""Bench figures from the waveform files that the decks write."""

import math

import numpy as np

from hagmix.measure import MeasureError, available_dbm, column, imbalance, power_dbm, read_waveforms, tone

LO_HZ = 77.0e9
RF_HZ = 77.5e9
IF_HZ = 0.5e9
WINDOW = (15e-9, 17e-9)
KNOWN = (LO_HZ, RF_HZ, IF_HZ, 2 * LO_HZ, LO_HZ + RF_HZ)
SOURCE_OHMS = 50.0
LOAD_OHMS = 100.0
LO_AVAILABLE_DBM = 0.0
QUAD_A = ("xqa1", "xqa2")
QUAD_B = ("xqb1", "xqb2")


def _quad_current(waves, devices):
    return sum(column(waves, f"@q.xdut.xcore.xquad.{device}.qnpn13g2[ie]") for device in devices)


def gain_db(folder, suffix=""):
    """Available-power conversion gain from the RF source to the 100 ohm differential load."""
    out = read_waveforms(folder / f"out{suffix}.dat")
    port = read_waveforms(folder / f"port{suffix}.dat")
    differential = column(out, "v(out_p)") - column(out, "v(out_n)")
    if_amplitude = tone(column(out, "time"), differential, IF_HZ, *WINDOW, also=KNOWN)
    source = tone(column(port, "time"), column(port, "v(rf_src)"), RF_HZ, *WINDOW, also=KNOWN)
    return power_dbm(if_amplitude, LOAD_OHMS) - available_dbm(source, SOURCE_OHMS)


def mixer(folder, vdd):
    """Each figure is tried apart, so a missing file or probe voids only the figures that use it."""
    found = {}

    def attempt(name, compute):
        try:
            found[name] = compute()
        except (MeasureError, OSError, ValueError) as error:
            found[name] = MeasureError(str(error))

    attempt("gain_db", lambda: gain_db(folder))

    def balance():
        waves = read_waveforms(folder / "quad.dat")
        time = column(waves, "time")
        current_a = tone(time, _quad_current(waves, QUAD_A), RF_HZ, *WINDOW, also=KNOWN)
        current_b = tone(time, _quad_current(waves, QUAD_B), RF_HZ, *WINDOW, also=KNOWN)
        return imbalance(current_a, current_b)

    attempt("imbalance", balance)
    if isinstance(found["imbalance"], tuple):
        found["imbalance_db"], found["imbalance_deg"] = found.pop("imbalance")
    else:
        found["imbalance_db"] = found["imbalance_deg"] = found.pop("imbalance")

    def isolation():
        waves = read_waveforms(folder / "port.dat")
        leak = tone(column(waves, "time"), column(waves, "v(rf_in)") - column(waves, "v(rf_src)"), LO_HZ, *WINDOW, also=KNOWN)
        return LO_AVAILABLE_DBM - power_dbm(leak, SOURCE_OHMS)

    attempt("isolation_db", isolation)

    def power():
        if not math.isfinite(vdd) or vdd <= 0:
            raise MeasureError("the supply voltage is not known")
        waves = read_waveforms(folder / "supply.dat")
        time, current = column(waves, "time"), column(waves, "i(vcc)")
        inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
        return -1e3 * vdd * float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    attempt("power_mw", power)
    return found


def compression(folder):
    found = {}
    try:
        found["gain_small_db"] = gain_db(folder, "_small")
        found["gain_large_db"] = gain_db(folder, "_large")
        found["gain_drop_db"] = found["gain_small_db"] - found["gain_large_db"]
    except (MeasureError, OSError, ValueError) as error:
        found["gain_drop_db"] = MeasureError(str(error))
    return found


def report(found):
    """Print 'name = value' for each figure and a plain line for each that could not be computed."""
    failed = 0
    for name, value in found.items():
        if isinstance(value, Exception):
            print(f"note: {name} not computed: {value}")
            failed += 1
        else:
            print(f"{name} = {value:.6g}")
    return 1 if failed and failed == len(found) else 0
