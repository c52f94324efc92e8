"""Decks that a command bench writes into its run folder and runs with ngspice."""

import os
import re
import subprocess
from pathlib import Path

from hagmix.figures import report
from hagmix.measure import MeasureError

FAILED = re.compile(r"(?im)^\s*(error\b|.*simulation interrupted|.*timestep too small|.*no simulations run)")


def signoff_values():
    """The $NAME tokens that every deck may use, from the environment signoff gives a command."""
    values = {"SIGNOFF_HEADER": os.environ.get("SIGNOFF_HEADER", ""), "SIGNOFF_NETLIST": os.environ.get("SIGNOFF_NETLIST", ""),
              "ROOT": Path.cwd().resolve()}
    if not values["SIGNOFF_HEADER"] or not values["SIGNOFF_NETLIST"]:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return values


def prepare(deck, folder, values):
    """Copy a deck into the run folder with its $NAME tokens replaced."""
    text = Path(deck).read_text()
    for name, value in values.items():
        text = text.replace(f"${name}", str(value))
    left = re.findall(r"\$[A-Z][A-Z_]+", text)
    if left:
        raise MeasureError(f"{Path(deck).name}: no value for {', '.join(sorted(set(left)))}")
    # one thread a run: ngspice's own default of two makes the parallel runs of a sign-off
    # oversubscribe the cores
    text = re.sub(r"(?m)^\.control$", ".control\nset num_threads=1", text, count=1)
    path = Path(folder) / Path(deck).name
    path.write_text(text)
    return path


def launch(deck, folder, values):
    """Start ngspice on a prepared copy of the deck; its output goes to a log beside it."""
    path = prepare(deck, folder, values)
    log = path.with_suffix(".log")
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=output, stderr=subprocess.STDOUT)
    return process, log


def finish(process, log):
    process.wait()
    if process.returncode != 0 or FAILED.search(log.read_text(errors="replace")):
        raise MeasureError(f"{log.stem}: ngspice failed (exit {process.returncode}), see {log}")


def simulate(deck, folder, values):
    finish(*launch(deck, folder, values))


# a failed operating point stops a run instead of falling back to a transient one
NEWTON_ONLY = "optran 1 1 1 0 1u 0"


def converge(deck, folder, values, solvers):
    """Run a deck with each solver option set in turn ($SOLVER, with $OPTRAN as NEWTON_ONLY) until
    one converges; returns the options. Every run that converges is a full dc solution."""
    failures = []
    for solver in solvers:
        try:
            simulate(deck, folder, values | {"SOLVER": solver, "OPTRAN": NEWTON_ONLY})
            return solver
        except MeasureError as error:
            failures.append(f"{solver}: {error}")
    raise MeasureError(f"{Path(deck).name} converged with no solver option set ({'; '.join(failures)})")


def command(benches, bench):
    """The body of a command bench: benches[bench](folder, values) gives its figures and the lines
    to print before them (the options each deck converged with); returns the exit status."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench not in benches:
        print(f"note: no command bench named {bench}")
        return 1
    try:
        found, lines = benches[bench](folder, signoff_values())
    except (MeasureError, OSError) as error:
        print(f"note: the {bench} decks did not run: {error}")
        return 1
    for line in lines:
        print(line)
    return report(found)

