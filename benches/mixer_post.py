"""Figures of the mixer bench, each computed on its own from the waveforms of one run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hagmix import figures  # noqa: E402

if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sys.exit(figures.report(figures.mixer(folder, float(os.environ.get("SIGNOFF_VDD", "nan")))))
