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

from hagmix import decks, figures, powerdown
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
    """Run one of the power-down decks through the solver option sets in turn."""
    return decks.converge(DECKS / deck, folder, values, SOLVERS)


def lo_port(folder, values):
    """LO input return loss at 77 GHz: mixing from an ac analysis at the operating point, as its
    deck prints it, and power-down from a tone after a supply ramp."""
    found, lines = {}, []
    lines.append(f"lo_on.sp converged with .option {converge('lo_on.sp', folder, values)}")
    match = re.search(r"^lo_return_loss_on_db = (\S+)$", (folder / "lo_on.log").read_text(errors="replace"), re.M)
    try:
        found["lo_return_loss_on_db"] = float(match[1]) if match else MeasureError("lo_on.sp printed no lo_return_loss_on_db")
    except ValueError:
        found["lo_return_loss_on_db"] = MeasureError(f"lo_on.sp printed lo_return_loss_on_db as {match[1]}")
    lines.append(f"lo_off.sp converged with .option {converge('lo_off.sp', folder, values | {'LO_TONE': figures.tone_pwl()})}")
    try:
        found["lo_return_loss_off_db"] = figures.lo_return_loss(folder)
    except (MeasureError, OSError, ValueError) as error:
        found["lo_return_loss_off_db"] = MeasureError(str(error))
    return found, lines


def powerdown_state(folder, values):
    lines = [f"{deck} converged with .option {converge(deck, folder, values)}" for deck in ("pd_dc.sp", "pd_share.sp", "pd_lo.sp")]
    structure, notes = powerdown.pd_stress(folder, "pd_dc.sp")
    return structure | figures.powerdown(folder) | figures.powerdown_lo(folder), lines + notes


def wakeup(folder, values):
    lines = [f"{deck} converged with .option {converge(deck, folder, values)}" for deck in ("wake_final.sp", "wake_run.sp")]
    return figures.wakeup(folder), lines


def stress(folder, values):
    """Every HBT's VCE through the supply's start-up (10 us and 100 ns ramps), the wake-up and the
    shut-down at 3.6 V, at any current and while it conducts, with its LO crest lift where the LO
    balun's pair conducts."""
    records = ("supply", "fast", "wake", "lo")
    lines = [f"stress_{name}.sp converged with .option {converge(f'stress_{name}.sp', folder, values)}" for name in records]
    found, notes = powerdown.stress(folder, float(os.environ.get("SIGNOFF_TEMP", "nan")), records, deck="stress_lo.sp")
    return found, lines + notes


BENCHES = {"powerdown": powerdown_state, "lo_port": lo_port, "wakeup": wakeup, "stress": stress}


def main(bench):
    return decks.command(BENCHES, bench)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
