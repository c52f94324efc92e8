"""Post script of the benches: python3 -m hagmix.post BENCH, run by signoff in the project root."""

import os
import sys
from pathlib import Path

from hagmix import figures
from hagmix.measure import MeasureError


def vce(folder):
    try:
        peaks, highest = figures.vce_peaks(folder)
    except MeasureError as error:
        return {"vce_max": error}
    found = {f"vce_{path.replace('.', '_')}": value for path, value in sorted(peaks.items(), key=lambda item: -item[1])}
    return found | {"vce_max": highest}


def number(name):
    return float(os.environ.get(name, "nan"))


# the figures each bench's run folder gives, computed from what its deck wrote
FIGURES = {
    "mixer": lambda folder: figures.mixer(folder, number("SIGNOFF_VDD")),
    "compression": figures.compression,
    "noise": lambda folder: figures.noise(folder, number("SIGNOFF_TEMP")),
    "vce": vce,
    "rf_ac": figures.rf_ac,
}


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench not in FIGURES:
        print(f"note: no figures are defined for a bench named {bench}")
        return 1
    return figures.report(FIGURES[bench](folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
