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


# the macro's leaf blocks besides the core, each in spice/NAME.spice
BLOCKS = ("lo_balun", "if_buffer", "bias_ptat", "enable_input", "sequencer")
WARM = Path("benches/warm.sp")
# the transient that reaches the mixing state stopped on a timestep at fast_hot_high with the
# header's reltol of 1e-3 (failure notes); 1e-5 took past signoff's 30 minutes
WARM_SOLVERS = ("reltol=1e-4", "reltol=1e-4 rshunt=1e10", "reltol=1e-4 gmin=1e-11")


def block_includes(netlist):
    """Includes of the leaf blocks that signoff's netlist does not define (a configuration that
    lists the core alone takes the other blocks from their schematics)."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    return [f".include $ROOT/spice/{block}.spice" for block in BLOCKS if block not in defined]


def warm_start(folder, values):
    """An include of .nodeset lines for the macro (xdut) at the end of a supply-ramp transient with en
    high, written once into the run folder; returned as the line that replaces $WARM."""
    path = Path(folder) / "warm_nodes.spice"
    if not path.is_file():
        blocks = "\n".join(block_includes(values["SIGNOFF_NETLIST"])) if values.get("SIGNOFF_NETLIST") else ""
        solver = converge(WARM, folder, values | {"BLOCKS": blocks}, WARM_SOLVERS)
        written = Path(folder) / "warm_nodes.txt"
        if not written.is_file():
            raise MeasureError(f"{WARM.name} wrote no node voltages")
        lines = [f".nodeset {line[4:]}" for line in written.read_text().splitlines() if line.startswith(".ic v(xdut.")]
        if not lines:
            raise MeasureError(f"{written} holds no node of the macro")
        path.write_text(f"* from {WARM.name} with .option {solver}\n" + "\n".join(lines) + "\n")
    return f".include {path.resolve()}"


def warm_values(text, folder, values):
    """values with the warm-start token filled in, where the deck holds it and the values lack it."""
    if re.search(r"\$WARM\b", text) and "WARM" not in values:
        values = values | {"WARM": warm_start(folder, values)}
    return values


def prepare(deck, folder, values):
    """Copy a deck into the run folder with its $NAME tokens replaced. A deck with $WARM gets the
    nodesets of warm_start unless the values bring their own."""
    text = Path(deck).read_text()
    values = warm_values(text, folder, values)
    # longest names first, so that a name leaves the longer ones that it begins alone; twice, since
    # a value may hold a token of its own ($ROOT in the block includes)
    for _ in range(2):
        for name in sorted(values, key=len, reverse=True):
            text = text.replace(f"${name}", str(values[name]))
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
    values = warm_values(Path(deck).read_text(), folder, values)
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

