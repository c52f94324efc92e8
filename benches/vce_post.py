"""Peak VCE of every HBT in the vce bench, found from the netlist that was simulated."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hagmix.figures import vce_peaks  # noqa: E402
from hagmix.measure import MeasureError  # noqa: E402

if __name__ == "__main__":
    try:
        peaks, highest = vce_peaks(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"note: vce_max not computed: {error}")
        sys.exit(1)
    for path, value in sorted(peaks.items(), key=lambda item: -item[1]):
        print(f"vce_{path.replace('.', '_')} = {value:.4f}")
    print(f"vce_max = {highest:.4f}")
