"""Merge the parallel MOS fingers of an extracted netlist into multi-finger devices.

Magic writes every gate stripe of a multi-finger transistor as its own device, so the core's
bias PMOS came out as 130 PSP instances, which made the mixer transient three times slower.
Fingers that share gate, bulk, model, length and the same pair of source and drain nets are
one device: their widths, junction areas and perimeters add and ng counts them. A device whose
terminals are all on one net is a shorted dummy and is dropped, as LVS drops it.
Usage: merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
ADDED = ("w", "as", "ad", "ps", "pd")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)", text.strip().lower())
    if not match or match[2] not in SCALE:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def card(words):
    """Name, nodes, model and parameters of a subcircuit instance line."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise ValueError(f"no model in: {' '.join(words)}")
    parameters = dict(word.split("=", 1) for word in words[split:])
    return words[0], words[1:split - 1], words[split - 1], parameters


def merge(text):
    lines, groups, order = [], {}, []
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0][0] not in "Xx":
            lines.append(raw)
            continue
        name, nodes, model, parameters = card(words)
        if len(nodes) > 1 and len(set(nodes)) == 1:
            continue
        if model.lower() not in MOS_MODELS:
            lines.append(raw)
            continue
        drain, gate, source, bulk = nodes
        key = (model, gate, bulk, frozenset((drain, source)), number(parameters["l"]))
        if key not in groups:
            groups[key] = (name, nodes, model, dict(parameters), [])
            order.append(key)
            lines.append(key)
        if drain != groups[key][1][0]:
            parameters = dict(parameters)
            for one, other in (("as", "ad"), ("ps", "pd")):
                if one in parameters and other in parameters:
                    parameters[one], parameters[other] = parameters[other], parameters[one]
        groups[key][4].append(parameters)
    merged = []
    for line in lines:
        if not isinstance(line, tuple):
            merged.append(line)
            continue
        name, nodes, model, first, fingers = groups[line]
        values = dict(first)
        for key in ADDED:
            if key in first:
                values[key] = f"{sum(number(each[key]) for each in fingers):.6g}"
        values["ng"] = str(sum(int(number(each.get("ng", "1"))) for each in fingers))
        merged.append(" ".join([name, *nodes, model] + [f"{key}={value}" for key, value in values.items()]))
    return "\n".join(merged) + "\n"


def main(source, target):
    text = Path(source).read_text()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* {Path(target).name}: written by layout/merge_fingers.py from {Path(source).name}\n" + merge(text))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    sys.exit(main(*sys.argv[1:]))
