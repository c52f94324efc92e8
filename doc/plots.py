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


def model_curve(curve):
    rows = [row for row in table("model_tt.csv") if row["curve"] == curve]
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


def gain_against_power():
    save(model_and_transistors("compression", "compression.csv", "prf_dbm", "available RF power (dBm), 77.5 GHz",
                               "Gain against RF input power, tt, IF 500 MHz"), "compression.png")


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


def main(names):
    plots = {"gain_if": gain_against_if, "compression": gain_against_power, "rf_band": rf_band, "imbalance": imbalance}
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
