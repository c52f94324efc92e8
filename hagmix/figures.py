"""Bench figures from the waveform files that the decks write."""

import math

import numpy as np

from hagmix.measure import MeasureError, available_dbm, average, node_voltage, column, imbalance, power_dbm, read_raw, read_waveforms, tone, worst
from hagmix.netlist import core_rf_stage, hbts, read_deck

LO_HZ = 77.0e9
RF_HZ = 77.5e9
IF_HZ = 0.5e9
WINDOW = (15e-9, 17e-9)
RF_AC_WINDOW = (0.4e-9, 1.2e-9)
KNOWN = (LO_HZ, RF_HZ, IF_HZ, 2 * LO_HZ, LO_HZ + RF_HZ)
SOURCE_OHMS = 50.0
LOAD_OHMS = 100.0
LO_AVAILABLE_DBM = 0.0
QUAD_A = ("xqa1", "xqa2")
QUAD_B = ("xqb1", "xqb2")


def _quad_current(waves, devices):
    """Quad emitter currents under the names that the extracted core gives its devices."""
    return sum(column(waves, f"@q.xdut.xcore.xquad_{device}.qnpn13g2[ie]") for device in devices)


def branch_balance(folder, window, also=KNOWN):
    """Amplitude and phase imbalance of the RF currents into the quad's two pairs."""
    waves = read_waveforms(folder / "quad.dat")
    time = column(waves, "time")
    current_a = tone(time, _quad_current(waves, QUAD_A), RF_HZ, *window, also=also)
    current_b = tone(time, _quad_current(waves, QUAD_B), RF_HZ, *window, also=also)
    return imbalance(current_a, current_b)


def if_common_mode(folder, window=WINDOW):
    """DC level of the quad's IF nodes, (if_p + if_n) / 2, in volts."""
    waves = read_waveforms(folder / "if_nodes.dat")
    common = (column(waves, "v(xdut.if_p)") + column(waves, "v(xdut.if_n)")) / 2
    return average(column(waves, "time"), common, *window)


def rf_ac(folder):
    """Branch balance with the LO off, from the short transient of the rf_ac bench."""
    try:
        amplitude, phase = branch_balance(folder, RF_AC_WINDOW, also=())
        return {"rf_branch_db": amplitude, "rf_branch_deg": phase}
    except (MeasureError, OSError, ValueError) as error:
        return {"rf_branch_db": MeasureError(str(error)), "rf_branch_deg": MeasureError(str(error))}


def conversion(out_file, port_file, rf_hz=RF_HZ, if_hz=IF_HZ, window=WINDOW, also=KNOWN):
    """Available RF power (dBm) and available-power conversion gain (dB) from the RF source to
    the 100 ohm differential load, from a run's output and source waveforms."""
    out = read_waveforms(out_file)
    port = read_waveforms(port_file)
    differential = column(out, "v(out_p)") - column(out, "v(out_n)")
    if_amplitude = tone(column(out, "time"), differential, if_hz, *window, also=also)
    source = tone(column(port, "time"), column(port, "v(rf_src)"), rf_hz, *window, also=also)
    available = available_dbm(source, SOURCE_OHMS)
    return available, power_dbm(if_amplitude, LOAD_OHMS) - available


def gain_db(folder, suffix=""):
    return conversion(folder / f"out{suffix}.dat", folder / f"port{suffix}.dat")[1]


def mixer(folder, vdd):
    """Each figure is tried apart, so a missing file or probe voids only the figures that use it."""
    found = {}

    def attempt(name, compute):
        try:
            found[name] = compute()
        except (MeasureError, OSError, ValueError) as error:
            found[name] = MeasureError(str(error))

    attempt("gain_db", lambda: gain_db(folder))

    attempt("imbalance", lambda: branch_balance(folder, WINDOW))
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
    attempt("if_cm_v", lambda: if_common_mode(folder))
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


BOLTZMANN = 1.380649e-23
LO_PEAK_DIFFERENTIAL = 0.6
UNSWITCHED_WINDOW = 0.1


def read_noise(path):
    """{contribution: output noise density in V/sqrt(Hz)} of one 'print all' of a noise1 plot."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such noise file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, _, value = line.rpartition(" = ")
        try:
            found[name.strip().lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable line '{line}'") from None
    if "onoise_spectrum" not in found:
        raise MeasureError(f"{path}: no onoise_spectrum")
    return found


def device_totals(found):
    """The per-device totals among the contributions: names that no other contribution extends."""
    names = [name for name in found if name.startswith("onoise_") and name != "onoise_spectrum"]
    parents = {name for name in names for other in names if other != name and other.startswith(name) and other[len(name)] in "_ "}
    totals = {name[len("onoise_"):]: found[name] for name in names if name in parents or not any(
        name.startswith(other) and name[len(other)] in "_ " for other in names if other != name)}
    return totals


def _in_rf_stage(name, core_rf):
    """Whether a noise contribution's device (such as q.xcore.xrf.xq1a.qnpn13g2) is part of the
    RF stage or of the port network ahead of it."""
    parts = name.split(".")
    if "xport" in parts:
        return True
    return "xcore" in parts and parts.index("xcore") + 1 < len(parts) and parts[parts.index("xcore") + 1] in core_rf


def _split(found, core_rf, source="rrf"):
    totals = device_totals(found)
    if source not in totals:
        raise MeasureError(f"no noise contribution from the source resistor {source}")
    rf_stage = sum(value ** 2 for name, value in totals.items() if _in_rf_stage(name, core_rf))
    if rf_stage <= 0:
        raise MeasureError("no noise contribution from the RF stage")
    return totals[source] ** 2, rf_stage, found["onoise_spectrum"] ** 2


def noise(folder, celsius):
    """SSB noise figure estimate: twice the switched rf-band noise factor (signal and image band) plus
    the if-band noise of the quad, loads and buffer, weighted by the time the lo leaves each pair
    unswitched, referred to the input through the conversion gain (2/pi) of the switched quad."""
    try:
        core_rf = core_rf_stage(read_deck(folder / "run.sp"))
        source, rf_stage, _ = _split(read_noise(folder / "noise_rf.txt"), core_rf)
        factor_rf = (source + rf_stage) / source
        words = dict(line.split() for line in (folder / "transfer.txt").read_text().splitlines() if line.strip())
        transfer = {key: float(words[key]) for key in ("h_rf", "z_rf", "z_if")}
        if min(transfer.values()) <= 0:
            raise MeasureError("a transfer is zero")
        gain = 2 / math.pi * transfer["h_rf"] / transfer["z_rf"] * transfer["z_if"]
        if_band = []
        for name in ("switched", "balanced"):
            source_if, rf_if, total = _split(read_noise(folder / f"noise_if_{name}.txt"), core_rf)
            if_band.append(total - source_if - rf_if)
        unswitched = 2 / math.pi * math.asin(UNSWITCHED_WINDOW / LO_PEAK_DIFFERENTIAL)
        output = (1 - unswitched) * if_band[0] + unswitched * if_band[1]
        reference = gain ** 2 * 4 * BOLTZMANN * (celsius + 273.15) * SOURCE_OHMS
        factor = 2 * factor_rf + output / reference
        return {"nf_ssb_db": 10 * math.log10(factor), "nf_rf_band_db": 10 * math.log10(factor_rf),
                "nf_if_share_pct": 100 * (output / reference) / factor}
    except (MeasureError, OSError, ValueError, KeyError) as error:
        return {"nf_ssb_db": MeasureError(str(error))}


def crest(time, values):
    """Highest value of a sampled waveform. A parabola through the highest sample and its two
    neighbours gives back the part of a crest that falls between samples (at 26 samples a period
    of 77 GHz, up to 0.7 % of the swing)."""
    values = np.broadcast_to(values, np.shape(time))
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        return float(values[index])
    span = time[index + 1] - time[index - 1]
    curve, slope, top = np.polyfit((time[index - 1:index + 2] - time[index]) / span, values[index - 1:index + 2], 2)
    if curve >= 0:
        return float(values[index])
    return float(top - slope ** 2 / (4 * curve))


def vce_peaks(folder):
    """Peak collector-emitter voltage of every HBT of the simulated deck over the whole record,
    and the worst of them."""
    waves = read_raw(folder / "vce.raw")
    time = column(waves, "time")
    peaks = {path: crest(time, node_voltage(waves, collector, path) - node_voltage(waves, emitter, path))
             for path, collector, emitter in hbts(read_deck(folder / "vce.sp"))}
    return peaks, worst(peaks.values(), key=lambda value: value)


WAKE_EDGE = 2.001e-6
SHUT_EDGE = 3.201e-6
SETTLE = 1e-6
QUAD_DEVICES = {"a": QUAD_A, "b": QUAD_B}
BRANCH_UNITS = {"a": "xq1", "b": "xq4"}
REFERENCES = {"ib_lo": "@n.xdut.xlo.xmpr.nsg13_hv_pmos[ids]", "ib_if": "@n.xdut.xif.xm_ref.nsg13_hv_pmos[ids]"}


def _sample(waves, name, at):
    time, values = column(waves, "time"), column(waves, name)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the record of {name}")
    return float(np.interp(at, time, values))


def wake_state(waves, at):
    """Bias state of the macro at one time of a wake-up record: the quad's pair currents, the bleed
    currents (each RF branch's collector current less its quad pair's), the blocks' reference
    currents, vqb and the IF load drop."""
    state = {}
    for side, devices in QUAD_DEVICES.items():
        quad = -sum(_sample(waves, f"@q.xdut.xcore.xquad_{device}.qnpn13g2[ie]", at) for device in devices)
        branch = sum(_sample(waves, f"@q.xdut.xcore.xrf_{BRANCH_UNITS[side]}{unit}.qnpn13g2[ic]", at) for unit in "abcd")
        state[f"quad_{side}"] = quad
        state[f"bleed_{side}"] = branch - quad
    for name, probe in REFERENCES.items():
        state[name] = abs(_sample(waves, probe, at))
    state["vqb"] = _sample(waves, "v(xdut.vqb)", at)
    state["drop"] = _sample(waves, "v(vcc)", at) - (_sample(waves, "v(xdut.if_p)", at) + _sample(waves, "v(xdut.if_n)", at)) / 2
    return state


def wake_table(folder, points=121):
    """Rows of the wake-up record from 100 ns before en rises to 1.1 us after, for the datasheet:
    time from the en edge, the quad and bleed currents of both sides, the reference currents of the
    balun and the IF buffer, vqb and the IF load drop."""
    waves = read_waveforms(folder / "wake_record")
    rows = []
    for at in np.linspace(WAKE_EDGE - 100e-9, WAKE_EDGE + 1.1e-6, points):
        state = wake_state(waves, at)
        rows.append({"time_ns": 1e9 * (at - WAKE_EDGE), "quad_ma": 1e3 * (state["quad_a"] + state["quad_b"]),
                     "bleed_ma": 1e3 * (state["bleed_a"] + state["bleed_b"]), "ib_lo_ua": 1e6 * state["ib_lo"],
                     "ib_if_ua": 1e6 * state["ib_if"], "vqb_v": state["vqb"], "drop_v": state["drop"]})
    return rows


def wakeup(folder):
    """Bias state 1 us after en rises against the mixing operating point, and the supply current
    1 us after en falls, from the wake-up bench's record."""
    found = {}
    try:
        record = read_waveforms(folder / "wake_record")
    except (MeasureError, OSError, ValueError) as error:
        record = MeasureError(str(error))
    try:
        if isinstance(record, Exception):
            raise record
        final = wake_state(read_waveforms(folder / "wake_final"), 0.0)
        settled = wake_state(record, WAKE_EDGE + SETTLE)
        errors = {}
        for name, value in final.items():
            if name == "vqb":
                continue
            if abs(value) < 1e-12:
                raise MeasureError(f"the final {name} is zero")
            errors[name] = 100 * abs(settled[name] - value) / abs(value)
        for name in ("quad_a", "quad_b", "bleed_a", "bleed_b", "ib_lo", "ib_if"):
            found[f"wake_{name}_error_pct"] = errors[name]
        found["wake_current_error_pct"] = worst(errors[name] for name in errors if name != "drop")
        found["wake_drop_error_pct"] = errors["drop"]
        found["wake_vqb_error_mv"] = 1e3 * abs(settled["vqb"] - final["vqb"])
        found["final_quad_ma"] = 1e3 * (final["quad_a"] + final["quad_b"])
        found["final_bleed_ma"] = 1e3 * (final["bleed_a"] + final["bleed_b"])
    except (MeasureError, OSError, ValueError) as error:
        for name in ("wake_current_error_pct", "wake_drop_error_pct", "wake_vqb_error_mv"):
            found[name] = MeasureError(str(error))
    try:
        if isinstance(record, Exception):
            raise record
        found["shut_supply_ua"] = -1e6 * _sample(record, "i(vcc)", SHUT_EDGE + SETTLE)
    except (MeasureError, OSError, ValueError) as error:
        found["shut_supply_ua"] = MeasureError(str(error))
    return found


POWERDOWN_SUPPLIES = {"core": "i(vcc_core)", "lo_balun": "i(vcc_lo)", "if_buffer": "i(vcc_if)",
                      "bias_ptat": "i(vcc_bias)", "enable": "i(vcc_enable)"}
LO_START = 1.2e-6
LO_WINDOW = (LO_START + 0.3e-9, LO_START + 1.3e-9)


def powerdown(folder):
    """Power-down supply current in uA at the last point of the supply sweeps: of the macro, and of
    each block of the macro's blocks on ammeters of their own."""
    try:
        total = read_waveforms(folder / "pd_current")
        share = read_waveforms(folder / "pd_share")
        found = {"pd_current_ua": -1e6 * float(column(total, "i(vcc)")[-1])}
        for block, name in POWERDOWN_SUPPLIES.items():
            found[f"pd_{block}_ua"] = 1e6 * float(column(share, name)[-1])
        found["pd_shares_ua"] = sum(found[f"pd_{block}_ua"] for block in POWERDOWN_SUPPLIES)
        return found
    except (MeasureError, OSError, ValueError) as error:
        return {"pd_current_ua": MeasureError(str(error)), "pd_enable_ua": MeasureError(str(error))}


def powerdown_lo(folder):
    """Power-down supply current in uA with the LO at +3 dBm, the mean over 77 whole LO periods of
    the power-down run, whose steps are uneven."""
    try:
        waves = read_raw(folder / "pd_lo.raw")
        name = next((key for key in ("i(vcc)", "vcc#branch") if key in waves), None)
        if name is None:
            raise MeasureError("no supply current in pd_lo.raw")
        time, current = column(waves, "time"), waves[name]
        if time[0] > LO_WINDOW[0] or time[-1] < LO_WINDOW[1] - 1e-15:
            raise MeasureError(f"pd_lo.raw does not cover {LO_WINDOW[0]:g} to {LO_WINDOW[1]:g} s")
        inside = (time >= LO_WINDOW[0]) & (time <= LO_WINDOW[1])
        if inside.sum() < 8 * 77:
            raise MeasureError("fewer than eight samples a period in the LO window")
        grid = np.linspace(*LO_WINDOW, 20 * 77 + 1)
        mean = float(np.trapezoid(np.interp(grid, time, current), grid) / (LO_WINDOW[1] - LO_WINDOW[0]))
        return {"pd_current_lo_ua": -1e6 * mean}
    except (MeasureError, OSError, ValueError) as error:
        return {"pd_current_lo_ua": MeasureError(str(error))}


PORT_WINDOW = (LO_START + 13 / LO_HZ, LO_START + 39 / LO_HZ)
PORT_TONE_V = 0.02
PORT_STEP = 0.25e-12


def tone_pwl(stop=LO_START + 0.6e-9):
    """The power-down port deck's LO tone as pwl pairs, 0 V until LO_START, then a 77 GHz sine of
    PORT_TONE_V with a corner every PORT_STEP."""
    times = LO_START + np.arange(0, stop - LO_START + PORT_STEP / 2, PORT_STEP)
    pairs = ["0 0"] + [f"{t:.12e} {PORT_TONE_V * math.sin(2 * math.pi * LO_HZ * (t - LO_START)):.6e}" for t in times]
    return "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))


def lo_return_loss(folder):
    """LO input return loss in dB from the 77 GHz amplitudes at the port and behind its 50 ohm
    source: gamma = 2 v(lo_in) / v(lo_src) - 1."""
    waves = read_waveforms(folder / "lo_off_port")
    time = column(waves, "time")
    if time[0] > PORT_WINDOW[0] or time[-1] < PORT_WINDOW[1] or np.sum((time >= PORT_WINDOW[0]) & (time <= PORT_WINDOW[1])) < 8 * 26:
        raise MeasureError("the power-down port record does not cover its window densely enough")
    # the solver's steps are uneven; the tones are read on an even grid of 0.1 ps
    grid = np.arange(PORT_WINDOW[0], PORT_WINDOW[1] + 0.05e-12, 0.1e-12)
    port = tone(grid, np.interp(grid, time, column(waves, "v(lo_in)")), LO_HZ, *PORT_WINDOW)
    source = tone(grid, np.interp(grid, time, column(waves, "v(lo_src)")), LO_HZ, *PORT_WINDOW)
    if abs(source) == 0:
        raise MeasureError("no LO tone at the source")
    return -20 * math.log10(abs(2 * port / source - 1))
