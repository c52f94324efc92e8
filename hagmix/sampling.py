"""Mean and sigma of the mixer's branch balance, gain and IF common mode over the mismatch
samples of a signoff sim run, and each sample's figures.

python3 -m hagmix.sampling RECORD OUT_FOLDER [OUT_FOLDER ...] writes a table of them to RECORD.
"""

import math
import re
import sys
from datetime import date
from pathlib import Path

from hagmix.measure import MeasureError

FIGURES = ("imbalance_db", "imbalance_deg", "gain_db", "if_cm_v")


def read_figures(path):
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: unreadable line '{line}'") from None
    return found


def samples(folder):
    """{corner: {figure: [values]}} from the sample runs under FOLDER/spec/mixer."""
    runs = sorted(Path(folder, "spec", "mixer").glob("*_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"{folder}: no mismatch samples of the mixer bench")
    found = {}
    for run in runs:
        corner = run.name.rsplit("_sample_", 1)[0]
        figures = read_figures(run / "post.log") if (run / "post.log").is_file() else {}
        for name in FIGURES:
            if name not in figures or not math.isfinite(figures[name]):
                raise MeasureError(f"{run}: no {name}")
            found.setdefault(corner, {}).setdefault(name, []).append(figures[name])
    return found


def statistics(values):
    if len(values) < 2:
        raise MeasureError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


HEADINGS = ("Amplitude (dB)", "Phase (degrees)", "Gain (dB)", "IF common mode (V)")


def table(found):
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Samples"]
    rows += [f"     - {heading.replace(' (', ' mean (')}\n     - {heading.replace(' (', ' sigma (')}" for heading in HEADINGS]
    for corner in sorted(found):
        cells = [corner, str(len(found[corner]["imbalance_db"]))]
        for name in FIGURES:
            mean, sigma = statistics(found[corner][name])
            cells += [f"{mean:.4f}", f"{sigma:.4f}"] if name == "if_cm_v" else [f"{mean:.3f}", f"{sigma:.3f}"]
        rows.append(f"   * - {cells[0]}")
        rows += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(rows) + "\n"


def sample_table(found, corner):
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Sample"]
    rows += [f"     - {heading}" for heading in HEADINGS]
    for index, values in enumerate(zip(*(found[corner][name] for name in FIGURES)), start=1):
        rows.append(f"   * - {index}")
        rows += [f"     - {value:.4f}" if name == "if_cm_v" else f"     - {value:.3f}" for name, value in zip(FIGURES, values)]
    return "\n".join(rows) + "\n"


def main(record, folders):
    found = {}
    for folder in folders:
        found.update(samples(folder))
    heading = "Mixer branch balance over 50 mismatch samples"
    made = date.fromtimestamp(max(Path(folder).stat().st_mtime for folder in folders)).isoformat()
    text = (f"{heading}\n{'=' * len(heading)}\n\n"
            "Written by ``make mismatch50`` (``python3 -m hagmix.sampling``) from the runs ``signoff sim"
            f" signoff/hagmix.toml mixer --samples 50`` of {made} on the extracted core, other blocks"
            " schematic. Sigma is the sample standard deviation.\n\n" + table(found))
    for corner in sorted(found):
        heading = f"Samples at {corner}"
        text += f"\n{heading}\n{'-' * len(heading)}\n\n" + sample_table(found, corner)
    Path(record).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m hagmix.sampling RECORD OUT_FOLDER [OUT_FOLDER ...]")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2:]))
    except MeasureError as error:
        sys.exit(f"sampling: {error}")
