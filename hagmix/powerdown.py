"""Power-down structure and HBT stress through the mode changes, from ngspice raw records."""

import math
from collections import deque
from pathlib import Path

import numpy as np

from hagmix.figures import crest
from hagmix.measure import MeasureError, column, node_voltage, raw_table, read_raw
from hagmix.netlist import flatten, read_deck

RAILS = ("vcc", "0")
SWITCH_ON_V = 1.0
TIED_STRESS_VCE_V = 1.5
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# records of the stress bench; each one's active sample is the reference for its conduction test
RECORDS = ("supply", "fast", "wake", "shut", "lo")
WORST_LISTED = 5
# the LO reaches the quad only through the balun's pair; while neither conducts the quad bases see
# the LO's leakage alone (millivolts in the power-down record), so no crest lift is added
LO_DRIVERS = ("xdut.xlo.xq1", "xdut.xlo.xq2")
ERRORS = (MeasureError, OSError, ValueError)


def read_operating_point(path):
    """Node voltages of a binary ngspice raw file of one operating point ({name: value}), or of the
    last point of a dc sweep of the supply, which reaches the power-down state by continuation
    where a lone operating point may not converge."""
    names, table = raw_table(path, "an operating point")
    sweep = bool(names) and names[0] in ("v-sweep", "v(v-sweep)")
    if "time" in names or (table.shape[0] != 1 and not sweep):
        raise MeasureError(f"{path}: {table.shape[0]} points of {names[0] if names else 'nothing'}, not one operating point")
    last = table[-1]
    if not np.all(np.isfinite(last)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: float(last[index]) for index, name in enumerate(names)}



def switch_on(element, values):
    drain, gate, source = (node_voltage(values, node, element.path) for node in element.nodes[:3])
    if element.kind == "nmos":
        return gate - min(drain, source) > SWITCH_ON_V
    return max(drain, source) - gate > SWITCH_ON_V


class Structure:
    """Conducting paths of the flattened deck at an operating point, the nodes they hold to a
    rail, and the HBTs whose base they join to the emitter."""

    def __init__(self, elements, values):
        self.hbts = [element for element in elements if element.kind == "hbt"]
        if "vcc" not in {node for element in elements for node in element.nodes}:
            raise MeasureError("the netlist has no node vcc")
        if not self.hbts:
            raise MeasureError("the netlist holds no HBT")

        # a voltage source holds the node it drives but is no path, so vcc and vss stay apart
        self.paths, sources = {}, {}
        for element in elements:
            switch = element.kind in ("nmos", "pmos")
            if element.kind in ("resistor", "inductor") or (switch and switch_on(element, values)):
                ends, graph = ((element.nodes[0], element.nodes[2]) if switch else element.nodes), self.paths
            elif element.kind == "vsource":
                ends, graph = element.nodes, sources
            else:
                continue
            for one, other in (ends, ends[::-1]):
                graph.setdefault(one, []).append((other, element.path))
        self.held = self._reach(RAILS, (self.paths, sources))

        users = {}
        for element in elements:
            if element.kind in ("nmos", "pmos", "hbt"):
                role = "gate" if element.kind != "hbt" else "base"
                users.setdefault(element.nodes[1], []).append(f"{role} of {element.path}")
        self.floating = {node: names for node, names in sorted(users.items()) if node not in self.held}
        self.ties = {hbt.path: self.route(hbt.nodes[1], hbt.nodes[2]) for hbt in self.hbts}

    @staticmethod
    def _reach(starts, graphs):
        seen, queue = set(starts), deque(starts)
        while queue:
            node = queue.popleft()
            for graph in graphs:
                for other, _ in graph.get(node, ()):
                    if other not in seen:
                        seen.add(other)
                        queue.append(other)
        return seen

    def route(self, start, stop):
        """Element names of a shortest chain of conducting paths from start to stop, or None."""
        if start == stop:
            return []
        came = {start: None}
        queue = deque([start])
        while queue:
            node = queue.popleft()
            for other, name in self.paths.get(node, ()):
                if other in came:
                    continue
                came[other] = (node, name)
                if other == stop:
                    chain = []
                    while came[other]:
                        other, name = came[other]
                        chain.append(name)
                    return chain[::-1]
                queue.append(other)
        return None


def _when(seconds):
    if seconds is None:
        return "in the operating point"
    if abs(seconds) >= 1e-6:
        return f"at {seconds * 1e6:.4f} us"
    return f"at {seconds * 1e9:.3f} ns"


def pd_stress(folder, deck="run.sp"):
    """Figures and plain lines of the power-down operating point (pd_op.raw) and of the short LO
    run (pd_lo.raw), on the netlist of the deck named."""
    folder = Path(folder)
    names = ("pd_floating_nodes", "pd_vce_max_v", "pd_vce_untied_max_v", "pd_vce_tied_max_v", "pd_tied_vbe_max_v")
    try:
        elements = flatten(read_deck(folder / deck))
        operating = read_operating_point(folder / "pd_op.raw")
        structure = Structure(elements, operating)
    except ERRORS as error:
        return {name: MeasureError(str(error)) for name in (*names, "pd_a_v", "pd_b_v")}, []

    found, lines = {"pd_floating_nodes": len(structure.floating)}, []
    for node, users in structure.floating.items():
        lines.append(f"note: floating node {node} ({', '.join(users)})")
    for hbt in structure.hbts:
        chain = structure.ties[hbt.path]
        if chain is not None:
            lines.append(f"tied {hbt.path}: base {hbt.nodes[1]} to emitter {hbt.nodes[2]} through "
                         + (", ".join(chain) if chain else "one node"))

    # operating point first, then every sample of the lo record
    try:
        record = read_raw(folder / "pd_lo.raw")
        time = column(record, "time")
        untied, tied, tied_vbe = [], [], []
        for hbt in structure.hbts:
            collector, base, emitter = (node_voltage(operating, node, hbt.path) for node in hbt.nodes[:3])
            waves = [np.broadcast_to(node_voltage(record, node, hbt.path), time.shape) for node in hbt.nodes[:3]]
            vce, vbe = waves[0] - waves[2], waves[1] - waves[2]
            peak = max((collector - emitter, None), (crest(time, vce), float(time[np.argmax(vce)])), key=lambda item: item[0])
            if structure.ties[hbt.path] is None:
                untied.append((peak, hbt.path))
                continue
            tied.append((peak, hbt.path))
            standing = [(abs(base - emitter), None)] if collector - emitter > TIED_STRESS_VCE_V else []
            standing += [(abs(float(vbe[at])), float(time[at])) for at in np.flatnonzero(vce > TIED_STRESS_VCE_V)]
            if standing:
                tied_vbe.append((max(standing, key=lambda item: item[0]), hbt.path))
    except ERRORS as error:
        for name in names[1:]:
            found[name] = MeasureError(str(error))
    else:
        for name, group, what in (("pd_vce_max_v", untied + tied, "VCE"), ("pd_vce_untied_max_v", untied, "VCE"),
                                  ("pd_vce_tied_max_v", tied, "VCE"), ("pd_tied_vbe_max_v", tied_vbe, "|VBE|")):
            if not group:
                continue
            (value, when), path = max(group, key=lambda item: item[0][0])
            found[name] = value
            lines.append(f"worst for {name}: {path}, {value:.4f} V of {what} {_when(when)}")
        if not untied:
            found["pd_vce_untied_max_v"] = MeasureError("every HBT is tied")
        if not tied:
            found["pd_vce_tied_max_v"] = MeasureError("no HBT is tied")
        if not tied_vbe:
            found["pd_tied_vbe_max_v"] = 0.0
            lines.append(f"no tied HBT stands above {TIED_STRESS_VCE_V} V of VCE, so pd_tied_vbe_max_v reads 0")

    nodes = {node for element in elements for node in element.nodes}
    for name, node in (("pd_a_v", "xdut.a"), ("pd_b_v", "xdut.b")):
        if node in nodes:
            try:
                found[name] = node_voltage(operating, node, name)
            except MeasureError as error:
                found[name] = error
    return found, lines


def _conducting(vbe, active, celsius):
    """Samples at which an HBT carries at least a tenth of its active current, read from its VBE."""
    threshold = vbe[active] - BOLTZMANN * (celsius + 273.15) / CHARGE * math.log(10)
    return vbe >= threshold


EN_HIGH_V = 0.6


def _active(waves, name):
    """The record's active sample: for the LO record its first (the LO-off operating point), for
    the others the last sample at which en is high."""
    if name == "lo":
        return 0
    high = np.flatnonzero(column(waves, "v(en)") >= EN_HIGH_V)
    if high.size == 0:
        raise MeasureError(f"en is never high in stress_{name}.raw, so it has no active sample")
    return int(high[-1])


def _record(folder, name, hbts):
    waves = read_raw(folder / f"stress_{name}.raw")
    time = column(waves, "time")
    active = _active(waves, name)
    found = {}
    for hbt in hbts:
        collector, base, emitter = (np.broadcast_to(node_voltage(waves, node, f"{hbt.path} in stress_{name}.raw"), time.shape)
                                    for node in hbt.nodes[:3])
        found[hbt.path] = (collector - emitter, base - emitter)
    return time, found, active


def stress(folder, celsius, records=(), drivers=None, deck="run.sp"):
    """Figures and plain lines of HBT stress over the records that a bench lists (all of them when it
    lists none): while each device conducts, and whatever its current. A device's LO crest lift is
    added at the samples where one of the LO drivers conducts."""
    folder = Path(folder)
    records = list(records) or list(RECORDS)
    unknown = [name for name in records if name not in RECORDS]
    try:
        if unknown:
            raise MeasureError(f"no record named {', '.join(unknown)} (known: {', '.join(RECORDS)})")
        if not math.isfinite(celsius):
            raise MeasureError("the temperature is not known")
        hbts = [element for element in flatten(read_deck(folder / deck)) if element.kind == "hbt"]
        if not hbts:
            raise MeasureError("the netlist holds no HBT")
    except ERRORS as error:
        names = ["stress_vce_max_v", "stress_vce_all_max_v"]
        names += [f"stress_{name}_vce{kind}_max_v" for name in records if name in RECORDS for kind in ("", "_all")]
        return {name: MeasureError(str(error)) for name in names}, []

    found, lines = {}, []
    lift = {hbt.path: 0.0 for hbt in hbts}
    lift_error = None
    if "lo" in records:
        try:
            time, waves, active = _record(folder, "lo", hbts)
            lift = {path: max(crest(time, vce) - float(vce[0]), 0.0) for path, (vce, _) in waves.items()}
            peaks = []
            for path, (vce, vbe) in waves.items():
                inside = _conducting(vbe, active, celsius)
                at = int(np.argmax(np.where(inside, vce, -np.inf)))
                peaks.append((float(vce[at]), path, float(time[at])))
            value, path, when = max(peaks)
            found["stress_lo_vce_max_v"] = value
            lines.append(f"worst in the lo record: {path}, {value:.4f} V of VCE while conducting {_when(when)}")
        except ERRORS as error:
            lift_error = MeasureError(f"no LO crest lift: {error}")
            found["stress_lo_vce_max_v"] = MeasureError(str(error))
    else:
        lines.append("no lo record, so the stress figures carry no LO crest lift")

    # each device's worst sample in every record without the lo, while it conducts and at any current
    worst, worst_all = {}, {}
    failed = lift_error
    for name in records:
        if name == "lo":
            continue
        try:
            if lift_error:
                raise lift_error
            time, waves, active = _record(folder, name, hbts)
            named = LO_DRIVERS if drivers is None else drivers
            present = [path for path in named if path in waves]
            if not present:
                raise MeasureError(f"none of the LO drivers {', '.join(named)} is in the netlist")
            driven = np.zeros(time.shape, dtype=bool)
            for path in present:
                driven |= _conducting(waves[path][1], active, celsius)
            record_worst = {}
            for path, (vce, vbe) in waves.items():
                stressed = vce + np.where(driven, lift[path], 0.0)
                for kind, table, where in (("", worst, _conducting(vbe, active, celsius)),
                                           ("_all", worst_all, np.ones(time.shape, dtype=bool))):
                    at = int(np.argmax(np.where(where, stressed, -np.inf)))
                    added = lift[path] if driven[at] else 0.0
                    entry = (float(vce[at]) + added, name, float(time[at]), float(vce[at]), added)
                    if kind not in record_worst or entry[0] > record_worst[kind][0]:
                        record_worst[kind] = entry
                    if path not in table or entry[0] > table[path][0]:
                        table[path] = entry
            for kind, entry in record_worst.items():
                found[f"stress_{name}_vce{kind}_max_v"] = entry[0]
        except ERRORS as error:
            for kind in ("", "_all"):
                found[f"stress_{name}_vce{kind}_max_v"] = MeasureError(str(error))
            failed = failed or MeasureError(f"stress_{name}.raw: {error}")

    for figure, table, what in (("stress_vce_all_max_v", worst_all, "at any current"), ("stress_vce_max_v", worst, "while conducting")):
        if failed:
            found[figure] = failed
            continue
        if not table:
            found[figure] = MeasureError("no record without the LO to read")
            continue
        ranked = sorted(table.items(), key=lambda item: -item[1][0])
        path, (value, name, when, vce, crest_lift) = ranked[0]
        found = {figure: value} | found
        lines.append(f"worst stress {what}: {path} in the {name} record {_when(when)}")
        for rank, (path, (value, name, when, vce, crest_lift)) in enumerate(ranked[:WORST_LISTED], start=1):
            lines.append(f"stress {what} {rank}: {path}, {name} {_when(when)}, VCE {vce:.4f} V, lift {crest_lift:.4f} V, "
                         f"stress {value:.4f} V")
    return found, lines
