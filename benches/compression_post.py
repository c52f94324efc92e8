"""Gain drop of the compression bench: small-signal gain less the gain at -15 dBm."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hagmix import figures  # noqa: E402

if __name__ == "__main__":
    sys.exit(figures.report(figures.compression(Path(os.environ.get("SIGNOFF_DIR", ".")))))
