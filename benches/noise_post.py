"""SSB noise figure estimate of the noise bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hagmix import figures  # noqa: E402

if __name__ == "__main__":
    found = figures.noise(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ.get("SIGNOFF_TEMP", "nan")))
    sys.exit(figures.report(found))
