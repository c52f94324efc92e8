"""Command bench of the power-down state: python3 -m hagmix.modes, run by signoff in the project root.

The power-down operating point has many nodes that only leakage defines, and ngspice's newton steps
from its first guess sometimes run the HBT thermal nodes to nan there. Each deck is therefore run
with a fixed list of solver options, in order, until one converges; every run that converges is a
full dc solution, and the options used are printed."""

import os
import sys
from pathlib import Path

from hagmix import figures, powerdown
from hagmix.decks import signoff_values, simulate
from hagmix.measure import MeasureError

DECKS = Path("benches/powerdown")
SOLVERS = (
    "reltol=1e-4",
    "reltol=1e-4 rshunt=1e12",
    "reltol=1e-4 gmin=1e-11",
    "reltol=1e-4 rshunt=1e12 gmin=1e-11",
    "reltol=1e-4 gmin=1e-10 rshunt=1e11",
    "reltol=1e-4 klu",
)


def converge(deck, folder, values):
    """Run a deck with each solver option set in turn until one converges; returns the options."""
    failures = []
    for solver in SOLVERS:
        try:
            simulate(DECKS / deck, folder, values | {"SOLVER": solver})
            return solver
        except MeasureError as error:
            failures.append(f"{solver}: {error}")
    raise MeasureError(f"{deck} converged with no solver option set ({'; '.join(failures)})")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found, lines = {}, []
    try:
        values = signoff_values()
        for deck in ("pd_dc.sp", "pd_share.sp", "pd_lo.sp"):
            lines.append(f"{deck} converged with .option {converge(deck, folder, values)}")
    except MeasureError as error:
        print(f"note: the power-down decks did not run: {error}")
        return 1
    for line in lines:
        print(line)
    structure, notes = powerdown.pd_stress(folder, "pd_dc.sp")
    for line in notes:
        print(line)
    found |= structure | figures.powerdown(folder) | figures.powerdown_lo(folder)
    return figures.report(found)


if __name__ == "__main__":
    sys.exit(main())
