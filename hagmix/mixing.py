"""Command benches of the mixing mode: python3 -m hagmix.mixing mixer|compression|rf_ac|vqb_loop|vce|if_cm,
run by signoff in the project root for each corner and mismatch sample.

With the enable and its sequencer in the macro, ngspice's newton steps from its first guess run the
HBT thermal nodes to nan in some corners and samples, and gmin and source stepping then fail too
(failure notes). Each bench's deck in benches/ is therefore run as a command: the deck is copied
into the run folder with signoff's header and netlist in place of the project's include and its
solver options left open, then run with a fixed list of option sets, in order, until one converges.
A run that fails never falls back to a transient operating point. The options used are printed,
then the deck's own figures and those of its post step."""

import math
import re
import sys
from pathlib import Path

from hagmix import decks, post
from hagmix.measure import MeasureError

DECKS = Path("benches")

# sparse with a 10 Gohm shunt first: of the 44 mixer decks of the release run of 2026-12-20, run
# as operating points alone, it converged in 38, where klu, the plain decks' solver, had converged
# in 25; its transient takes about a tenth longer. A shunt of 100 Mohm or more draws under 40 nA
# at any node, against milliamperes in every branch these benches read.
SOLVERS = (
    "rshunt=1e10",
    "klu",
    "klu rshunt=1e8",
    "klu gmin=1e-11 rshunt=1e9",
    "rshunt=1e8",
    "klu rshunt=1e10",
    "rshunt=1e9",
    "reltol=1e-4 rshunt=1e9",
    "klu reltol=1e-4",
    "gmin=1e-11 rshunt=1e10",
)

# signoff's header and netlist, then the levels above the leaf cells
HEADER = (".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST")
LEVELS = (".include $ROOT/spice/enable.spice", ".include $ROOT/spice/hagmix_top.spice")

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)


def command_deck(bench, folder, netlist, warm="$WARM"):
    """The bench's deck with signoff's header and netlist included (and the blocks that the netlist
    lacks), its klu line taken out, and $SOLVER and $OPTRAN in place; written under the run
    folder's templates/ and returned."""
    text = (DECKS / f"{bench}.sp").read_text()
    lines = text.splitlines()
    if ".include ../spice/hagmix.spice" not in lines or ".control" not in lines:
        raise MeasureError(f"{bench}.sp: no include of the macro or no control block to replace")
    out = []
    for line in lines:
        if line == ".include ../spice/hagmix.spice":
            out += [*HEADER, *decks.block_includes(netlist), *LEVELS, warm]
        elif line.strip().lower() == ".option klu":
            continue
        elif line == ".control":
            out += [".option $SOLVER", "", ".control", "$OPTRAN"]
        else:
            out.append(line)
    path = Path(folder) / "templates" / f"{bench}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


def deck_figures(bench, folder):
    """The figures that the deck prints itself (echo and print lines of the form name = number)."""
    log = (Path(folder) / f"{bench}.log").read_text(errors="replace")
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = MeasureError(f"{bench}.sp printed {name} as {value}")
    return found


def mixing_bench(bench, post, solvers=SOLVERS, warm="$WARM"):
    """A mixing bench for decks.command: its deck through the solver options, then the figures that
    the deck prints and those of its post step."""
    def run(folder, values):
        solver = decks.converge(command_deck(bench, folder, values["SIGNOFF_NETLIST"], warm), folder, values, solvers)
        return deck_figures(bench, folder) | post(folder), [f"{bench}.sp converged with .option {solver}"]
    return run


# the post step's figures where the deck writes waveforms; vqb_loop and if_cm print their own
BENCHES = {bench: mixing_bench(bench, post.FIGURES.get(bench, lambda folder: {}))
           for bench in ("mixer", "compression", "rf_ac", "vqb_loop", "vce", "if_cm")}
# the start-up decks keep their own shunt of 1 Tohm, which leaks far too little to start the core, so
# no option set here sets a shunt
STARTUP_SOLVERS = (
    "reltol=1e-4",
    "reltol=1e-4 gmin=1e-11",
    "reltol=1e-4 klu",
    "reltol=1e-4 gmin=1e-10",
    "reltol=1e-3",
    "reltol=1e-4 klu gmin=1e-11",
)
COPY_FIGURES = ("copy_final_rf", "copy_final_lo", "copy_final_if", "copy_final_cm", "copy_final_drop", "copy_celsius")
HELD_FIGURES = ("held_rf", "held_lo", "held_if", "held_cm", "held_drop")


def startup(folder, values):
    """The bias start-up: a copy started by a bench kick gives the final values (startup_copy.sp); the
    core released from zero current with the supply up is read 1 us later (startup_held.sp); the
    ramped case is judged against both (startup.sp, with their figures as COPY_ and HELD_ tokens).
    Each runs from all nodes at zero or from a trivial operating point, with no nodesets."""
    lines, tokens = [], {}
    for deck, names in (("startup_copy", COPY_FIGURES), ("startup_held", HELD_FIGURES)):
        solver = converge(deck, folder, values)
        lines.append(f"{deck}.sp converged with .option {solver}")
        found = deck_figures(deck, folder)
        for name in names:
            if not isinstance(found.get(name), float) or not math.isfinite(found[name]):
                raise MeasureError(f"{deck}.sp gave no value for {name}")
            tokens[name.upper()] = found[name]
    solver = converge("startup", folder, values | tokens)
    lines.append(f"startup.sp converged with .option {solver}")
    return deck_figures("startup", folder), lines


def converge(deck, folder, values):
    return decks.converge(command_deck(deck, folder, values["SIGNOFF_NETLIST"], ""), folder, values, STARTUP_SOLVERS)


BENCHES["startup"] = startup


def main(bench):
    return decks.command(BENCHES, bench)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
