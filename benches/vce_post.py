"""Peak VCE of every HBT in the vce bench, found from the netlist that was simulated."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from hagmix.measure import MeasureError, read_raw  # noqa: E402
from hagmix.netlist import hbts, read_deck  # noqa: E402


def _node(waves, node, device):
    if node in ("0", "gnd"):
        return 0.0
    for name in (f"v({node})", node):
        if name in waves:
            return waves[name]
    raise MeasureError(f"{device}: no waveform for node {node}")


def peaks(folder):
    waves = read_raw(folder / "vce.raw")
    found = {}
    for path, collector, emitter in hbts(read_deck(folder / "run.sp")):
        found[path] = float(np.max(_node(waves, collector, path) - _node(waves, emitter, path)))
    return found


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = peaks(folder)
    except MeasureError as error:
        print(f"note: vce_max not computed: {error}")
        sys.exit(1)
    for path, value in sorted(found.items(), key=lambda item: -item[1]):
        print(f"vce_{path.replace('.', '_')} = {value:.4f}")
    print(f"vce_max = {max(found.values()):.4f}")
