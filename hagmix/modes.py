"""Command benches of the power-down mode: python3 -m hagmix.modes powerdown|lo_port|wakeup|stress, run by
signoff in the project root.

The power-down operating point has many nodes that only leakage defines, and ngspice's newton steps
from its first guess sometimes run the HBT thermal nodes to nan there. Each deck is therefore run
with a fixed list of solver options, in order, until one converges; every run that converges is a
full dc solution, and the options used are printed."""

import os
import re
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
    "reltol=2e-4 rshunt=1e11 gmin=1e-11",
    "reltol=1e-3",
    "reltol=1e-3 gmin=1e-11",
    "reltol=1e-4 rshunt=1e10",
    "reltol=1e-4 rshunt=1e12 gmin=1e-10 klu",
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


def lo_port(folder, values):
    """LO input return loss at 77 GHz in both modes, as the decks print it."""
    found, lines = {}, []
    for mode in ("on", "off"):
        deck = f"lo_{mode}.sp"
        lines.append(f"{deck} converged with .option {converge(deck, folder, values)}")
        name = f"lo_return_loss_{mode}_db"
        match = re.search(rf"^{name} = (\S+)$", (folder / f"lo_{mode}.log").read_text(errors="replace"), re.M)
        try:
            found[name] = float(match[1]) if match else MeasureError(f"{deck} printed no {name}")
        except ValueError:
            found[name] = MeasureError(f"{deck} printed {name} as {match[1]}")
    return found, lines


def powerdown_state(folder, values):
    lines = [f"{deck} converged with .option {converge(deck, folder, values)}" for deck in ("pd_dc.sp", "pd_share.sp", "pd_lo.sp")]
    structure, notes = powerdown.pd_stress(folder, "pd_dc.sp")
    return structure | figures.powerdown(folder) | figures.powerdown_lo(folder), lines + notes


def wakeup(folder, values):
    lines = [f"{deck} converged with .option {converge(deck, folder, values)}" for deck in ("wake_final.sp", "wake_run.sp")]
    return figures.wakeup(folder), lines


def stress(folder, values):
    """Every HBT's VCE while it conducts through the supply's start-up, the wake-up and the
    shut-down at 3.6 V, with its LO crest lift where the LO balun's pair conducts."""
    lines = [f"{deck} converged with .option {converge(deck, folder, values)}"
             for deck in ("stress_supply.sp", "stress_wake.sp", "stress_lo.sp")]
    found, notes = powerdown.stress(folder, float(os.environ.get("SIGNOFF_TEMP", "nan")), ("supply", "wake", "lo"),
                                    deck="stress_lo.sp")
    return found, lines + notes


BENCHES = {"powerdown": powerdown_state, "lo_port": lo_port, "wakeup": wakeup, "stress": stress}


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench not in BENCHES:
        print(f"note: no command bench named {bench}")
        return 1
    try:
        found, lines = BENCHES[bench](folder, signoff_values())
    except MeasureError as error:
        print(f"note: the {bench} decks did not run: {error}")
        return 1
    for line in lines:
        print(line)
    return figures.report(found)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
