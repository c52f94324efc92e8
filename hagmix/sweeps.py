"""Sweeps too long for CI, run as command benches of benches/sweeps.toml by make targets.

python3 -m hagmix.sweeps rf_band|compression_sweep|if_response   (in the run folder that signoff gives)
python3 -m hagmix.sweeps record NAME RUN_FOLDER CSV         (copies a sweep's table, or the wakeup
                                                           bench's record, into doc/data)
python3 -m hagmix.sweeps compare COMPRESSION_CSV MODEL_CSV  (the model's compression against the transistors')

Each sweep point is a whole-mixer transient in a folder of its own. Points run JOBS at a time
(four unless SWEEP_JOBS says otherwise), one ngspice thread each."""

import csv
import math
import os
import sys
import time
from datetime import date
from pathlib import Path

from hagmix import figures
from hagmix.figures import conversion
from hagmix.fit import curve_agreement
from hagmix.measure import MeasureError, column, read_waveforms
from hagmix.decks import finish, launch, signoff_values, simulate

DECKS = Path("benches/sweeps")
SETTLE = 15e-9
LO_HZ = 77.0e9


def point_gain(folder, rf_hz, lo_hz, window):
    if_hz = abs(rf_hz - lo_hz)
    also = (lo_hz, rf_hz, if_hz, 2 * lo_hz, lo_hz + rf_hz)
    return conversion(folder / "out.dat", folder / "port.dat", rf_hz, if_hz, window, also)[1]


def run_points(folder, values, points):
    """points: {name: (rf_hz, lo_hz, prf_dbm, window)}; returns {name: gain_db or MeasureError}."""
    jobs = int(os.environ.get("SWEEP_JOBS", "4"))
    pending, running, gains = list(points.items()), [], {}
    while pending or running:
        while pending and len(running) < jobs:
            name, (rf_hz, lo_hz, prf, window) = pending.pop(0)
            place = folder / name
            place.mkdir(exist_ok=True)
            running.append((name, *launch(DECKS / "chain.sp", place, values | {
                "PRF": prf, "FRF": f"{rf_hz:.6g}", "FLO": f"{lo_hz:.6g}", "STOP": f"{window[1]:.6g}"})))
        while all(process.poll() is None for _, process, _ in running):
            time.sleep(1)
        entry = next(entry for entry in running if entry[1].poll() is not None)
        running.remove(entry)
        name, process, log = entry
        try:
            finish(process, log)
            rf_hz, lo_hz, _, window = points[name]
            gains[name] = point_gain(folder / name, rf_hz, lo_hz, window)
        except (MeasureError, OSError, ValueError) as error:
            gains[name] = MeasureError(str(error))
    return gains


def window_for(if_hz):
    """Whole IF periods after the settling time, at least 2 ns."""
    periods = max(1, math.ceil(2e-9 * if_hz - 1e-9))
    return SETTLE, SETTLE + periods / if_hz


def rf_band(folder, values):
    points = {f"rf_{ghz}ghz": (ghz * 1e9, ghz * 1e9 - 0.5e9, -30, window_for(0.5e9)) for ghz in (76, 77, 78, 79, 80, 81)}
    gains = run_points(folder, values, points)
    s11 = {}
    try:
        simulate(DECKS / "rf_s11.sp", folder, values)
        waves = read_waveforms(folder / "rf_s11.dat")
        for frequency, value in zip(column(waves, "frequency"), column(waves, "s11")):
            s11[round(frequency / 1e9, 3)] = value
    except (MeasureError, OSError) as error:
        print(f"note: rf_s11 not computed: {error}")
    rows = [("rf_ghz", "lo_ghz", "gain_db", "s11_db")]
    for name, (rf_hz, lo_hz, _, _) in points.items():
        rows.append((rf_hz / 1e9, lo_hz / 1e9, gains[name], s11.get(round(rf_hz / 1e9, 3), MeasureError("no s11 point"))))
    return rows


def compression(folder, values):
    # 1 dB steps about the 1 dB points of tt and slow_cold
    powers = (-30, -20, -15, -12, -10, -9, -8, -7, -6, -4, -2, 0)
    points = {f"prf_{power}dbm": (77.5e9, LO_HZ, power, window_for(0.5e9)) for power in powers}
    gains = run_points(folder, values, points)
    rows = [("prf_dbm", "gain_db")]
    rows += [(power, gains[f"prf_{power}dbm"]) for power in powers]
    return rows


def if_response(folder, values):
    frequencies = (10e6, 50e6, 100e6, 250e6, 500e6, 1e9)
    points = {f"if_{round(f / 1e6)}mhz": (LO_HZ + f, LO_HZ, -30, window_for(f)) for f in frequencies}
    gains = run_points(folder, values, points)
    rows = [("if_mhz", "gain_db")]
    rows += [(round(f / 1e6), gains[f"if_{round(f / 1e6)}mhz"]) for f in frequencies]
    return rows


SWEEPS = {"rf_band": rf_band, "compression_sweep": compression, "if_response": if_response}


def main(arguments):
    if arguments[:1] == ["record"] and len(arguments) == 4:
        return record(*arguments[1:])
    if arguments[:1] == ["compare"] and len(arguments) == 3:
        return compare(*arguments[1:])
    if len(arguments) != 1 or arguments[0] not in SWEEPS:
        print(__doc__)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        values = signoff_values()
    except MeasureError as error:
        print(f"note: {error}")
        return 1
    rows = SWEEPS[arguments[0]](folder, values)
    failed = 0
    with (folder / "sweep.csv").open("w", newline="") as output:
        writer = csv.writer(output)
        for row in rows:
            cells = []
            for cell in row:
                if isinstance(cell, Exception):
                    print(f"note: {row[0]}: {cell}")
                    failed += 1
                    cells.append("failed")
                else:
                    cells.append(f"{cell:.6g}" if isinstance(cell, float) else cell)
            writer.writerow(cells)
    for row in rows[1:]:
        key = f"{rows[0][0]}_{row[0]:g}".replace("-", "m").replace(".", "p")
        for name, cell in zip(rows[0][1:], row[1:]):
            if not isinstance(cell, Exception) and name.endswith("_db"):
                print(f"{key}_{name} = {cell:.6g}")
    return 1 if failed else 0


def record_wakeup(run_folder, table):
    """The wake-up record of a wakeup bench run as a table, with a header naming the run."""
    folder = next(iter(sorted(Path(run_folder, "spec", "wakeup").glob("*/wake_record"))), None)
    if folder is None:
        print(f"record: no wake-up record under {run_folder}/spec/wakeup")
        return 1
    rows = figures.wake_table(folder.parent)
    netlist = (folder.parent / "cells.spice").read_text(errors="replace").splitlines()[:3]
    core = "extracted core" if any("extracted" in line for line in netlist) else "schematic core"
    lines = [",".join(rows[0])] + [",".join(f"{value:.6g}" for value in row.values()) for row in rows]
    Path(table).write_text(
        f"# written by python3 -m hagmix.sweeps record wakeup from 'signoff sim signoff/hagmix.toml wakeup"
        f" --corner {folder.parent.name}' of {date.today().isoformat()}; transistors, {core}, other blocks"
        " schematic\n" + "\n".join(lines) + "\n")
    print(f"recorded {table}")
    return 0


def record(name, run_folder, table):
    """Copy a sweep's table with a header naming the run that made it; failed points stay in."""
    if name == "wakeup":
        return record_wakeup(run_folder, table)
    corner_folder = next(iter(sorted(Path(run_folder, "spec", name).glob("*/sweep.csv"))), None)
    if corner_folder is None:
        print(f"record: no sweep.csv under {run_folder}/spec/{name}")
        return 1
    corner = corner_folder.parent.name
    netlist = (corner_folder.parent / "cells.spice").read_text(errors="replace").splitlines()[:3]
    core = "extracted core" if any("extracted" in line for line in netlist) else "schematic core"
    if name == "model":
        run, source = "signoff/hagmix.toml model", f"model, fitted to block runs with the {core}"
    else:
        run, source = f"benches/sweeps.toml {name}", f"transistors, {core}, other blocks schematic"
    Path(table).parent.mkdir(parents=True, exist_ok=True)
    Path(table).write_text(
        f"# written by make sweeps (python3 -m hagmix.sweeps record) from 'signoff sim {run}"
        f" --corner {corner}' of {date.today().isoformat()}; {source}\n" + corner_folder.read_text())
    print(f"recorded {table}")
    return 0


def recorded(table):
    """The header line and the rows of a table recorded in doc/data; 'failed' cells read as nan."""
    lines = Path(table).read_text().splitlines()
    header = next((line for line in lines if line.startswith("#")), "")
    rows = list(csv.DictReader(line for line in lines if line and not line.startswith("#")))
    for row in rows:
        for name, cell in row.items():
            if cell == "failed":
                row[name] = "nan"
    return header, rows


def compare(compression_table, model_table):
    """The model's gain curve against the transistors' compression sweep of the same corner:
    the largest difference up to the transistors' 1 dB point."""
    try:
        header, rows = recorded(compression_table)
        power = [float(row["prf_dbm"]) for row in rows]
        gain = [float(row["gain_db"]) for row in rows]
        model_header, model_rows = recorded(model_table)
        model_rows = [row for row in model_rows if row["curve"] == "compression"]
        p1db, difference, where = curve_agreement(power, gain, [float(row["x"]) for row in model_rows],
                                                  [float(row["value"]) for row in model_rows])
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"compare: {compression_table} against {model_table}: {error}")
        return 1
    corners = [part.split("--corner ")[1].split("'")[0] for part in (header, model_header) if "--corner " in part]
    if len(corners) != 2 or corners[0] != corners[1]:
        print(f"compare: the tables name different corners or none ({', '.join(corners) or 'none'})")
        return 1
    print(f"compression {corners[0]}: transistors 1 dB down at {p1db:.2f} dBm, largest model difference up to "
          f"there {difference:+.3f} dB at {where:.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
