"""Model bench: fits the behavioural model to block runs of the transistors at one corner, runs
the model, and compares it with one conversion gain of the whole mixer in transistors.

python3 -m hagmix.model, run by signoff in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER
and SIGNOFF_NETLIST set. Exits non-zero when a simulation fails or a figure is not computed."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hagmix import decks, fit, mixing
from hagmix.decks import signoff_values, simulate
from hagmix.figures import IF_HZ, KNOWN, RF_HZ, conversion, gain_db
from hagmix.measure import MeasureError, column, read_waveforms, tone

DECKS = Path("benches/model")
SOURCE = Path("model/hagmix.va")
CORE_WINDOW = (0.4e-9, 1.2e-9)
ETA_WINDOW = (5e-9, 7e-9)
BUFFER_WINDOW = (2e-9, 6e-9)
MODEL_WINDOW = (0.5e-9, 2.5e-9)
# rf source peaks for -30, -15, -10, -5 and 0 dBm available
CORE_LEVELS = ("0.02", "0.1125", "0.2", "0.3557", "0.6325")
BUFFER_LEVELS = ("0.02", "0.2", "0.3", "0.4", "0.5", "0.6", "0.8", "1.0", "1.2")
# current peaks injected at the if nodes: 10 uA, then to about twice the quad's if current at the
# mixer's 1 dB point
IF_LEVELS = ("1e-05", "0.0002", "0.0003", "0.0004", "0.0005", "0.0006", "0.0008", "0.001")
IF_WINDOW = (2e-9, 6e-9)
MODEL_LEVELS = (-40, -30, *range(-25, 11))
# the model's input resistance and the benches' source: a volt of source EMF drives 10 mA into
# the matched model
MODEL_INPUT_OHMS = 50.0
SOURCE_OHMS = 50.0
# the differential load of the benches, into which the followers' sink current is fitted
LOAD_OHMS = 100.0


def read_pairs(path):
    """'name value [value]' lines of a deck's echo file; two values are a complex number."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: unreadable line '{line}'") from None
        if len(numbers) not in (1, 2):
            raise MeasureError(f"{path}: unreadable line '{line}'")
        found[words[0]] = numbers[0] if len(numbers) == 1 else complex(*numbers)
    return found


def core_ac(folder):
    """k as the model has it (RF current over the current into its matched input), the branch
    ratio, and the IF nodes' operating point."""
    found = read_pairs(folder / "core_ac.txt")
    per_volt, ratio_db, ratio_deg = fit.branch_currents(found)
    k = per_volt * (SOURCE_OHMS + MODEL_INPUT_OHMS)
    for name in ("if_p_dc", "if_n_dc"):
        if not isinstance(found.get(name), float):
            raise MeasureError(f"core_ac.txt: no {name}")
    return {"k": k, "ratio_db": ratio_db, "ratio_deg": ratio_deg, "if_dc": (found["if_p_dc"] + found["if_n_dc"]) / 2}


def core_eta(folder, per_volt):
    """Switching efficiency: the IF current that the quad delivers with the LO on, over (2/pi)
    times the rf current of the quad held switched (from the ac run) at the same source EMF.
    It takes in all that the LO does to the rf current, such as the product at 2 f_lo - f_rf
    that the moving quad emitters give the branches and that the quad also converts to IF."""
    waves = read_waveforms(folder / "core_eta.dat")
    time = column(waves, "time")
    if_current = tone(time, column(waves, "i(vhold_p)") - column(waves, "i(vhold_n)"), IF_HZ, *ETA_WINDOW, also=KNOWN)
    emf = tone(time, column(waves, "v(rf_src)"), RF_HZ, *ETA_WINDOW, also=KNOWN)
    return fit.efficiency(if_current, per_volt * emf)


def if_path(folder):
    """Transimpedance per ampere of difference between the if_p and if_n currents. The deck's
    source drives i into one node and out of the other, a difference of 2 i, hence the half."""
    waves = read_waveforms(folder / "if_path.dat")
    frequency = column(waves, "frequency")
    h0, pole = fit.one_pole(frequency, (column(waves, "z_re") + 1j * column(waves, "z_im")) / 2)
    return abs(h0), pole


def limit(name, linear, measured, shape=fit.knee):
    """A block's knee; a run that does not compress gets none, a limit a thousand times above
    its largest linear amplitude, which the model passes straight."""
    found = fit.limit_or_none(linear, measured, shape)
    if found is None:
        print(f"note: {name} does not compress within its run, so the model gives it no knee")
        return float(np.max(linear)) * 1e3, 2.0
    return found


def core_large(folder):
    """Saturating differential current of the rf stage, quad held switched: its limit and knee."""
    emf, current = [], []
    for level in CORE_LEVELS:
        waves = read_waveforms(folder / f"core_large_{level}")
        time = column(waves, "time")
        emf.append(abs(tone(time, column(waves, "v(rf_src)"), RF_HZ, *CORE_WINDOW)))
        current.append(abs(tone(time, column(waves, "i(vhold_p)") - column(waves, "i(vhold_n)"), RF_HZ, *CORE_WINDOW)))
    emf, current = np.array(emf), np.array(current)
    small = current[0] / emf[0]
    return limit("core_large", small * emf, current)


def if_buffer_large(folder):
    """The followers: their small-signal gain, the sink current that holds their load current
    (the fitted limit of the differential output over the load) with its knee, and the output
    common mode."""
    drive, output, common = [], [], None
    also = (2 * IF_HZ, 3 * IF_HZ)
    for level in BUFFER_LEVELS:
        waves = read_waveforms(folder / f"if_buffer_large_{level}")
        time = column(waves, "time")
        drive.append(abs(tone(time, column(waves, "v(in_p)") - column(waves, "v(in_n)"), IF_HZ, *BUFFER_WINDOW, also=also)))
        output.append(abs(tone(time, column(waves, "v(out_p)") - column(waves, "v(out_n)"), IF_HZ, *BUFFER_WINDOW, also=also)))
        if common is None:
            inside = (time >= BUFFER_WINDOW[0]) & (time < BUFFER_WINDOW[1])
            common = float(np.mean(column(waves, "v(out_p)")[inside] + column(waves, "v(out_n)")[inside]) / 2)
    drive, output = np.array(drive), np.array(output)
    small = output[0] / drive[0]
    knee_limit, sharpness = limit("if_buffer_large", small * drive, output)
    return {"afol": small, "isink": knee_limit / LOAD_OHMS, "nsink": sharpness, "vcm": common}


def if_path_large(folder):
    """The IF-node sources: how far a rising IF node gets above its level before its source
    holds it back, and the knee, from the differential swing of the IF nodes against a
    differential current injected there."""
    current, swing = [], []
    also = (2 * IF_HZ, 3 * IF_HZ)
    for level in IF_LEVELS:
        waves = read_waveforms(folder / f"if_path_large_{level}")
        time = column(waves, "time")
        current.append(float(level))
        swing.append(abs(tone(time, column(waves, "v(if_p)") - column(waves, "v(if_n)"), IF_HZ, *IF_WINDOW, also=also)))
    current, swing = np.array(current), np.array(swing)
    small = swing[0] / current[0]
    return limit("if_path_large", small * current, swing, fit.rise_held)


def model_card(parameters, corner, vdd):
    names = ("k", "isat", "nrf", "ratio_db", "ratio_deg", "eta", "zif", "fif", "afol", "vtop", "ntop", "isink", "nsink", "vcm")
    values = f"rin={MODEL_INPUT_OHMS:g} rload={LOAD_OHMS:g} " + " ".join(f"{name}={parameters[name]:.6g}" for name in names)
    return (f"* model parameters fitted by python3 -m hagmix.model at {corner} from block runs of the transistors\n"
            f".param vdd={vdd}\n.model hagmix_model hagmix {values}\n")


def model_gains(folder):
    found = [conversion(folder / f"model_out_{level}", folder / f"model_port_{level}", window=MODEL_WINDOW)
             for level in MODEL_LEVELS]
    return np.array([power for power, _ in found]), np.array([gain for _, gain in found])


def write_curves(path, parameters, powers, gains, frequency, response):
    """The model's parameters and curves, for the datasheet (make sweeps records them)."""
    rows = ["curve,x,value"]
    rows += [f"param,{name},{value:.6g}" for name, value in parameters.items()]
    rows += [f"compression,{power:.4g},{gain:.6g}" for power, gain in zip(powers, gains)]
    # the ac run holds the lo, so it lacks the 2/pi of switching; the curve is put at the
    # transient's gain at 500 MHz
    offset = gains[MODEL_LEVELS.index(-30)] - float(np.interp(500e6, frequency, response))
    rows += [f"if,{f / 1e6:.6g},{gain + offset:.6g}" for f, gain in zip(frequency[::10], response[::10])]
    path.write_text("\n".join(rows) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = os.environ.get("SIGNOFF_VDD", "")
    found, parameters = {}, {}
    pool = ThreadPoolExecutor(max_workers=1)
    try:
        values = signoff_values() | {"OSDI": folder / "hagmix.osdi"}
        if not vdd:
            raise MeasureError("SIGNOFF_VDD must be set")

        # model compiled from source for this run
        done = subprocess.run(["openvaf", str(SOURCE.resolve()), "-o", str(values["OSDI"])], capture_output=True, text=True)
        if done.returncode != 0 or not values["OSDI"].is_file():
            raise MeasureError(f"openvaf failed: {done.stdout}{done.stderr}")

        # the comparison, never a fitting input, runs beside the block runs on a thread of its own
        chain = pool.submit(decks.converge, DECKS / "chain.sp", folder, dict(values), mixing.SOLVERS)

        # block runs of the transistors
        decks.converge(DECKS / "core_ac.sp", folder, values, mixing.SOLVERS)
        parameters.update(core_ac(folder))
        values["IF_DC"] = f"{parameters['if_dc']:.6g}"
        decks.converge(DECKS / "core_eta.sp", folder, values, mixing.SOLVERS)
        parameters["eta"] = core_eta(folder, parameters["k"] / (SOURCE_OHMS + MODEL_INPUT_OHMS))
        decks.converge(DECKS / "if_path.sp", folder, values, mixing.SOLVERS)
        parameters["zif"], parameters["fif"] = if_path(folder)
        decks.converge(DECKS / "core_large.sp", folder, values | {"LEVELS": " ".join(CORE_LEVELS)}, mixing.SOLVERS)
        parameters["isat"], parameters["nrf"] = core_large(folder)
        decks.converge(DECKS / "if_path_large.sp", folder, values | {"LEVELS": " ".join(IF_LEVELS)}, mixing.SOLVERS)
        parameters["vtop"], parameters["ntop"] = if_path_large(folder)
        decks.converge(DECKS / "if_buffer_large.sp", folder, values | {"LEVELS": " ".join(BUFFER_LEVELS)}, mixing.SOLVERS)
        parameters.update(if_buffer_large(folder))
        (folder / "model_params.spice").write_text(model_card(parameters, corner, vdd))

        # the model
        simulate(DECKS / "model_tran.sp", folder, values | {"LEVELS": " ".join(map(str, MODEL_LEVELS))})
        powers, gains = model_gains(folder)
        simulate(DECKS / "model_ac.sp", folder, values)
        waves = read_waveforms(folder / "model_ac.dat")
        frequency, response = column(waves, "frequency"), column(waves, "gain")
        found["model_gain_db"] = float(gains[MODEL_LEVELS.index(-30)])
        found["if_flatness_db"] = fit.flatness(response[frequency <= 500e6 * (1 + 1e-9)])
        write_curves(folder / "sweep.csv", parameters, powers, gains, frequency, response)
        found["input_p1db_dbm"] = fit.input_p1db(powers, gains)

        chain.result()
        found["chain_gain_db"] = gain_db(folder, "_chain")
        found["gain_error_db"] = abs(found["model_gain_db"] - found["chain_gain_db"])
    except (MeasureError, OSError, ValueError) as error:
        print(f"note: model bench stopped: {error}")
        status = 1
    else:
        status = 0
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    for name, value in parameters.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
