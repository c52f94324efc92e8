"""The datasheet's curves, drawn from the figures recorded in doc/data (make plots)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DATA = Path(__file__).parent / "data"
OUT = Path(__file__).parent
STYLE = {"figsize": (5.0, 3.2), "dpi": 110}


def table(name):
    lines = [line for line in (DATA / name).read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def number(text):
    return float(text) if text not in ("", "failed") else None


def points(rows, x, y):
    pairs = [(number(row[x]), number(row[y])) for row in rows]
    return [p for p, q in pairs if q is not None], [q for p, q in pairs if q is not None]


def model_curve(curve, corner="tt"):
    rows = [row for row in table(f"model_{corner}.csv") if row["curve"] == curve]
    return [float(row["x"]) for row in rows], [float(row["value"]) for row in rows]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)
    print(f"wrote doc/{name}")


def model_and_transistors(curve, name, column, xlabel, title, logarithmic=False):
    figure, axes = plt.subplots(**STYLE)
    x, y = model_curve(curve)
    axes.plot(x, y, label="model")
    x, y = points(table(name), column, "gain_db")
    axes.plot(x, y, "o", label="transistors, extracted core")
    if logarithmic:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return figure


def gain_against_if():
    save(model_and_transistors("if", "if_response.csv", "if_mhz", "IF (MHz), LO 77 GHz",
                               "Conversion gain against IF, tt, -30 dBm RF", logarithmic=True), "gain_if.png")


# the compression figure's corners: the transistors' table and the model's, both in doc/data
COMPRESSION = {"tt": "compression.csv", "slow_cold": "compression_slow_cold.csv"}


def gain_against_power():
    """Both corners in one figure, each the model's curve and the transistors' points in one
    colour. A corner whose tables are not recorded yet is left out with a note, and the figure
    counts as not drawn only when neither corner is there."""
    figure, axes = plt.subplots(**STYLE)
    drawn = []
    for (corner, name), colour in zip(COMPRESSION.items(), ("tab:blue", "tab:orange")):
        if not (DATA / name).is_file() or not (DATA / f"model_{corner}.csv").is_file():
            print(f"plots: compression: no {name} or model_{corner}.csv in doc/data, so {corner} is left out")
            continue
        x, y = model_curve("compression", corner)
        axes.plot(x, y, color=colour, label=f"model, {corner}")
        x, y = points(table(name), "prf_dbm", "gain_db")
        axes.plot(x, y, "o", color=colour, label=f"transistors, extracted core, {corner}")
        drawn.append(corner)
    if not drawn:
        plt.close(figure)
        raise OSError("no corner of the compression figure is recorded in doc/data")
    axes.set_xlabel("available RF power (dBm), 77.5 GHz")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Gain against RF input power, {' and '.join(drawn)}, IF 500 MHz", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "compression.png")


def rf_band():
    rows = table("rf_band.csv")
    figure, axes = plt.subplots(**STYLE)
    x, y = points(rows, "rf_ghz", "gain_db")
    axes.plot(x, y, "o-", label="conversion gain")
    axes.set_xlabel("RF (GHz), IF 500 MHz")
    axes.set_ylabel("conversion gain (dB)")
    other = axes.twinx()
    x, y = points(rows, "rf_ghz", "s11_db")
    other.plot(x, y, "s--", color="tab:red", label="input return loss (S11)")
    other.set_ylabel("S11 (dB)")
    axes.set_title("RF band, tt, transistors with the extracted core", fontsize=9)
    axes.grid(True, alpha=0.3)
    lines = axes.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="center left")
    save(figure, "rf_band.png")


def imbalance():
    rows = table("imbalance.csv")
    figure, axes = plt.subplots(**STYLE)
    corners = [row["corner"] for row in rows]
    place = range(len(rows))
    mean = [float(row["mean_db"]) for row in rows]
    spread = [3 * float(row["sigma_db"]) for row in rows]
    axes.errorbar(place, mean, yerr=spread, fmt="o", capsize=4, label="mean and 3 sigma, 10 mismatch samples")
    axes.plot(place, [float(row["nominal_db"]) for row in rows], "x", label="nominal")
    axes.axhline(1, color="gray", linestyle=":")
    axes.axhline(-1, color="gray", linestyle=":")
    axes.set_xticks(list(place), corners)
    axes.set_ylabel("branch amplitude imbalance (dB)")
    axes.set_title("RF branch imbalance per corner, extracted core", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "imbalance.png")


def wakeup():
    rows = table("wakeup.csv")
    time = [float(row["time_ns"]) for row in rows]
    figure, (currents, voltages) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.4), dpi=110)
    finals = rows[-1]
    for key, label in (("quad_ma", "quad"), ("bleed_ma", "bleeds"), ("ib_lo_ua", "ib_lo"), ("ib_if_ua", "ib_if")):
        final = float(finals[key])
        currents.plot(time, [100 * float(row[key]) / final for row in rows], label=label)
    currents.set_ylabel("current (% of final)")
    currents.axvline(1000, color="grey", lw=0.8, ls="--")
    currents.legend(fontsize=8, ncol=2)
    currents.grid(True, alpha=0.3)
    currents.set_title("Wake-up at tt, en rising at 0 ns", fontsize=9)
    voltages.plot(time, [float(row["drop_v"]) for row in rows], label="IF load drop")
    voltages.plot(time, [float(row["vqb_v"]) - 2.0 for row in rows], label="vqb less 2 V")
    voltages.axvline(1000, color="grey", lw=0.8, ls="--")
    voltages.set_xlabel("time after en rises (ns)")
    voltages.set_ylabel("voltage (V)")
    voltages.legend(fontsize=8)
    voltages.grid(True, alpha=0.3)
    save(figure, "wakeup.png")


def main(names):
    plots = {"gain_if": gain_against_if, "compression": gain_against_power, "rf_band": rf_band, "imbalance": imbalance,
             "wakeup": wakeup}
    failed = 0
    for name in names or plots:
        try:
            plots[name]()
        except (OSError, KeyError, ValueError) as error:
            print(f"plots: {name} not drawn: {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
