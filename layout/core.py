import json
import math
import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "gds" / "cells"
OUTPUT = ROOT / "build" / "gds" / "core.gds"

LAYERS = {
    "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
# metal below: cut layer, cut size, cut space, enclosure below, enclosure above
VIAS = {
    "m1": ("v1", 0.19, 0.29, 0.05, 0.05),
    "m2": ("v2", 0.19, 0.29, 0.05, 0.05),
    "m3": ("v3", 0.19, 0.29, 0.05, 0.05),
    "m4": ("v4", 0.19, 0.29, 0.05, 0.05),
    "m5": ("tv1", 0.42, 0.42, 0.1, 0.42),
}

# unit array: two rows facing each other, the lower one mirrored and offset by half a pitch, so that the
# emitter resistors of both rows interleave in one band with the split node x along its middle
PITCH = 6.64
ROW_Y = (0.0, -10.97)
ROWS = [
    ["dummy", "xq3a", "xq4a", "xq4b", "xq1a", "xq1b", "xq3b", "dummy"],
    ["dummy", "xq3c", "xq1c", "xq1d", "xq4c", "xq4d", "xq3d", "dummy"],
]
# collector, base and the far end of the emitter resistor
UNITS = {
    "xq1": ("a", "vb", "x"), "xq3": ("x", "x", "vss"), "xq4": ("c4", "x", "vss"),
    "xqr1": ("vb", "vb", "xr"), "xqr3": ("xr", "xr", "vss"), "dummy": ("vss", "vss", "vss"),
}
# side of each Q1's base stack, away from the a and c4 crossings
VB_SIDE = {"xq1a": 1, "xq1b": 1, "xq1c": -1, "xq1d": 1}

# unit geometry, in a unit's own frame with the band on its negative side
RESISTOR_TOP, RESISTOR_SLOT = -4.36, 2.25
CAPACITOR_BOTTOM, CAPACITOR_SLOT = -2.9, 2.9
STRAP, RISER, BASE_STACK, TIE = (0.15, 0.85), (-1.6, -1.3), (1.3, 1.6), (1.2, 1.44)
# collector vias sit on the side facing the unit's partner in the row, so that no track passes over an emitter
COLLECTOR_VIA = (1.1, 1.75)
TRACK, JOG = (1.01, 1.25), (2.4, 2.64)
ISLAND = (0.15, -4.43, 0.85, -3.73)
CHAIN = (-3.5, -2.9)

# band, substrate ties at the rows' ends, port resistor at the band's west end
SPINE, SPINE_WEST = (-5.585, -5.385), 2.8
TIES = ((-4.9, 50.6), (-1.6, 53.9))
RF_X, RF_WEST, PORT_RESISTOR_SLOT = -5.43, -6.6, 0.75

# a crosses the band and jogs over the upper row to its hop; c4 crosses past the upper row and jogs on Metal5 to Q6
THROUGH = {"a": 21.6, "c4": 31.3}
C4_JOG = (4.55, 4.85)
A_BLEED, BLEED_SLOT = 20.0, 1.125
VB_RAIL = (-19.9, -19.5)

# switching quad over the upper row: pair a mirrored below, pair b above, bases facing the LO channel;
# Q6 sits at the west end of both rows
QUAD_X, QUAD_PITCH = 4.5 * PITCH - 5.0, 8.15
QUAD_Y = (7.56, 13.32)
Q6_PITCH = 5.8
Q6 = [QUAD_X - Q6_PITCH, QUAD_X - 2 * Q6_PITCH]
Q6_B = 10.44
HOP = {"a": 4.5 * PITCH, "c4": QUAD_X - 1.5 * Q6_PITCH}
LO_LOW, LO_HIGH = (9.25, 9.65), (11.23, 11.63)
TWIST = 30.5
IF_STRAP = {"west": (-2.1, -1.5), "east": (3.35, 3.95)}
BIAS_X = 39.2
LOAD_Y = 18.13
VCC_BAR = (24.6, 25.0)
IF_TOP = 26.0

# south: bias replica, PMOS bank with the vb capacitor over it
REPLICA_Y = -24.3
REPLICA = ["dummy", "xqr1", "xqr3", "dummy"]
REPLICA_VSS = (-32.3, -31.9)
PMOS_X, PMOS_Y, PMOS_ROW_PITCH = -12.0, -66.0, 11.8
PMOS_ROWS = [
    [(0.0, "xmbla", 4), (18.86, "xmblb", 4), (37.72, "xmblb", 4), (56.58, "xmbla", 4)],
    [(0.0, "xmblb", 4), (18.86, "xmbla", 4), (37.72, "xmbla", 4), (56.58, "xmblb", 4)],
    [(10.81, "xmrep", 2), (33.81, "xmref", 1), (41.63, "xmrep", 2)],
]
DRAINS = {"xmbla": "bla", "xmblb": "blb", "xmrep": "vb", "xmref": "ib"}
PMOS_TRACKS = [{"bla": 6.4, "blb": 7.8}, {"bla": 6.4, "blb": 7.8}, {"vb": 6.4, "ib": 7.8}]
IB_VERTICAL, VB_VERTICAL = (-13.8, -13.0), (-8.6, -7.8)
# gate line of the bleed rows, a port of its own between the ib line and the bank
VBL_VERTICAL = (-12.75, -12.25)
VCC_VERTICAL, BLB_VERTICAL = (62.2, 63.2), (64.6, 65.4)
BLA_VERTICAL = (A_BLEED - 0.3, A_BLEED + 0.3)
CVB_X, CVB_TOP, VB_CAPACITOR_SLOT = 20.0, -36.0, 37.5
EDGE_WEST, EDGE_EAST = -14.3, 66.2

# power-down switches: x and vb in the west column, xr between the replica's resistors, the bleed
# holds east of the replica on a shared source; the off line on Metal2 under the first three, the
# off_ab line in its track under the holds, and the hold pin on Metal2 above it
OFF_LINE = (-33.2, -32.9)
OFF_END = 9.0
HOLD_DROP, HOLD_BAR = 31.0, (-31.9, -31.6)
X_PULL_DOWN = (-7.3, -25.265)
X_SWITCH, VB_SWITCH, XR_SWITCH = (-7.35, -27.6), (-11.2, -27.85), (9.2, -29.5)
WEST_VSS, VB_TAP = (-29.3, -28.9), (-8.6, -7.8)
BLEED_SWITCH_Y, BLEED_SWITCH_X = -30.6, (24.5, 37.4)
BLA_HOP = (-33.45, -32.65)


# schematic sizes

def number(text):
    match = re.fullmatch(r"([-+\d.e]+)(meg|[fpnumk]?)", text)
    return float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}[match[2]]


def instances(*names):
    sizes, nodes, models = {}, {}, {}
    for name in names:
        for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
            words = line.lower().split()
            if words and words[0].startswith("x"):
                sizes[words[0]] = {key: number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
                *nodes[words[0]], models[words[0]] = [word for word in words[1:] if "=" not in word]
    return sizes, nodes, models


SIZES, NODES, MODELS = instances("rf_stage", "quad")
# emitter capacitors of the units, found by the node they hang on
EMITTER_CAPACITORS = {NODES[name][0]: name for name in NODES if MODELS[name] == "cap_cmim" and NODES[name][1] == "vss"}


def microns(name, key):
    """A size in um on the drawing grid, within LVS's 1 % tolerance.

    MIM sides go to 10 nm, since the PCell centres its Vmim cuts on the plate."""
    grid = 0.01 if MODELS[name] == "cap_cmim" else 0.005
    return round(SIZES[name][key] * 1e6 / grid) * grid


def um(value):
    return f"{round(value, 3):g}u"


# kit device cells

library = gdstk.Library("core")
core = library.new_cell("core")
devices = {}


def device(pcell, **params):
    """A kit PCell, made by KLayout in its own process and read back as a flat cell."""
    name = pcell + "".join(f"_{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
    if name not in devices:
        path = CELLS / f"{name}.gds"
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(Path(__file__).with_name("pcell.py")),
                        name, pcell, json.dumps(params), str(path)], check=True, env=os.environ | {"KLAYOUT_PATH": kit})
        devices[name] = gdstk.read_gds(str(path)).cells[0]
        library.add(devices[name])
    return devices[name]


def npn(nx):
    return device("npn13G2", Nx=nx)


def rppd(name):
    return device("rppd", w=um(microns(name, "w")), l=um(microns(name, "l")))


def cmim(name):
    return device("cmim", w=um(microns(name, "w")), l=um(microns(name, "l")))


def boxes(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])]
    return sorted([(x0, y0, x1, y1) for (x0, y0), (x1, y1) in found], key=lambda box: (box[1], box[0]))


def moved(box, origin, rotation, mirror):
    points = [(box[0], box[1]), (box[2], box[3])]
    if mirror:
        points = [(x, -y) for x, y in points]
    for _ in range(round(rotation / 90) % 4):
        points = [(-y, x) for x, y in points]
    xs, ys = [x + origin[0] for x, _ in points], [y + origin[1] for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def place(cell, x, y, rotation=0, mirror=False):
    """Place a device; returns its Metal1 shapes where they now lie, lowest first."""
    core.add(gdstk.Reference(cell, (x, y), rotation=math.radians(rotation), x_reflection=mirror))
    return sorted((moved(box, (x, y), rotation, mirror) for box in boxes(cell, "m1")), key=lambda box: (box[1], box[0]))


# drawing

def rect(layer, x0, y0, x1, y1):
    layer, datatype = LAYERS[layer]
    core.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer, datatype=datatype))


placed_cuts = {}


def cuts(metal, x0, y0, x1, y1):
    layer, size, space, _, _ = VIAS[metal]
    pitch = size + space
    columns, rows = (max(1, int((length + space + 1e-6) // pitch)) for length in (x1 - x0, y1 - y0))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    taken = placed_cuts.setdefault(layer, {})
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            # where two via boxes overlap, the cuts drawn first stand
            key = (round(x / pitch), round(y / pitch))
            near = [point for i in (-1, 0, 1) for j in (-1, 0, 1) for point in taken.get((key[0] + i, key[1] + j), [])]
            if any(abs(x - u) < pitch - 1e-6 and abs(y - v) < pitch - 1e-6 for u, v in near):
                continue
            taken.setdefault(key, []).append((x, y))
            rect(layer, x, y, x + size, y + size)


def via(lower, upper, x0, y0, x1, y1):
    """Every metal from lower to upper over the box, with cuts between each pair."""
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        rect(metal, x0, y0, x1, y1)
    for metal in METALS[first:last]:
        margin = max(VIAS[metal][3:])
        cuts(metal, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def contact_cuts(box, x0, x1):
    """Via1 cuts on a device's 0.3 um Metal1 contact strip, between x0 and x1."""
    cuts("m1", x0, box[1] + 0.055, x1, box[3] - 0.055)


def label(metal, text, x, y):
    core.add(gdstk.Label(text, (x, y), layer=LAYERS[metal][0], texttype=25))


def frame(x, y, mirror):
    """Maps boxes from a device's own frame to the core's, mirrored about its x axis if asked."""
    sign = -1 if mirror else 1

    def box(x0, y0, x1, y1):
        ya, yb = y + sign * y0, y + sign * y1
        return x + x0, min(ya, yb), x + x1, max(ya, yb)
    return box


def ptap_strip(x, y0, y1):
    """Substrate tie, with Metal2 over its whole length."""
    x0, _, x1, _ = place(device("ptap1", w="0.78u", l=um(y1 - y0)), x, y0)[0]
    via("m1", "m2", x0, y0 + 0.2, x1, y1 - 0.2)
    rect("m2", x0, y0, x1, y1)
    return x0, x1


# unit cell

def emitter_resistor(name, ux, uy, mirror):
    """The near contact stays under the HBT and the body grows toward the band's middle; returns near, far."""
    length = microns(name, "l")
    assert length <= RESISTOR_SLOT, f"{name} is longer than its slot"
    offset = -RESISTOR_TOP + length
    pins = place(rppd(name), ux - 1.25, uy + offset if mirror else uy - offset, mirror=mirror)
    return sorted(pins, key=lambda pin: abs((pin[1] + pin[3]) / 2 - uy))


def tie(box):
    """Collector to base on the east side."""
    rect("m1", *box(0.925, 1.01, TIE[1], 1.25))
    rect("m1", *box(TIE[0], -1.26, TIE[1], 1.25))
    rect("m1", *box(0.975, -1.26, TIE[1], -1.02))


def emitter_capacitor(name, ux, uy, mirror, box):
    """MIM over the HBT's half toward the band: Metal5 plate on the row's vss chain, top plate from an island on the strap."""
    width, length = microns(name, "w"), microns(name, "l")
    assert max(width, length) <= CAPACITOR_SLOT, f"{name} is larger than its slot"
    cell = cmim(name)
    place(cell, ux - width / 2, uy - CAPACITOR_BOTTOM - length if mirror else uy + CAPACITOR_BOTTOM)
    via("m2", "m5", *box(*ISLAND))
    cuts("m5", *box(ISLAND[0] + 0.1, ISLAND[1] + 0.1, ISLAND[2] - 0.1, ISLAND[3] - 0.1))
    # the Top Metal1 covers the PCell's top plate whole, so that no notch is left at any trim
    x0, y0, x1, y1 = boxes(cell, "tm1")[0]
    top = CAPACITOR_BOTTOM + max(y1, length - y0)
    rect("tm1", *box(min(-0.32, x0 - width / 2), ISLAND[1] - 0.28, max(1.32, x1 - width / 2), top))


def unit(name, ux, uy, mirror, reach, resistor=True, side=1):
    """One HBT with its emitter resistor and capacitor; reach collects how far each net's track must go."""
    kind = name if name in UNITS else name[:-1]
    collector, base, far = UNITS[kind]
    box = frame(ux, uy, mirror)
    place(npn(1), ux, uy, mirror=mirror)

    # emitter strap, labelled with the schematic's node so that the unit keeps its name after extraction
    if resistor:
        near, far_pin = emitter_resistor(name.replace("xq", "xre") if kind != "dummy" else "xre3a", ux, uy, mirror)
        rect("m2", *box(STRAP[0], RESISTOR_TOP + 0.13, STRAP[1], -0.785))
        contact_cuts(near, ux + STRAP[0] + 0.05, ux + STRAP[1] - 0.05)
    if kind != "dummy":
        label("m2", "xrf/" + NODES[name][2], *box(0.5, -2.5, 0.5, -2.5)[:2])
        if NODES[name][2] in EMITTER_CAPACITORS:
            emitter_capacitor(EMITTER_CAPACITORS[NODES[name][2]], ux, uy, mirror, box)

    # dummies: every terminal on the chain
    if kind == "dummy":
        rect("m2", *box(-0.45, CHAIN[0], 0.45, -0.785))
        cuts("m1", *box(-0.4, -1.235, 0.4, -1.045))
        via("m2", "m5", *box(-0.45, CHAIN[0], 0.45, CHAIN[1]))

    # collector out to its side and up to its track over the row
    if collector in ("a", "c4"):
        x0, x1 = sorted((side * COLLECTOR_VIA[0], side * COLLECTOR_VIA[1]))
        rect("m1", *box(min(x0, -0.925), TRACK[0], max(x1, 0.925), TRACK[1]))
        via("m1", "m3", *box(x0, TRACK[0], x1, TRACK[1]))
        reach[collector] += [ux + x0, ux + x1]
    elif collector == base:
        tie(box)

    # base: x drops to the spine, vb goes up to Metal4 and away from the band
    if base == "x":
        rect("m1", *box(RISER[0], -1.26, -0.975, -1.02))
        cuts("m1", *box(RISER[0] + 0.05, -1.235, RISER[1] - 0.05, -1.045))
        start = box(0, -0.995, 0, -0.995)[1]
        rect("m2", ux + RISER[0], start, ux + RISER[1], SPINE[1] if mirror else SPINE[0])
        reach["x"].append(ux + RISER[1])
    elif base == "vb":
        x0, x1 = sorted((VB_SIDE[name] * BASE_STACK[0], VB_SIDE[name] * BASE_STACK[1]))
        rect("m1", *box(min(x0, -0.975), -1.26, max(x1, 0.975), -1.02))
        stack = box(x0, -1.5, x1, -0.99)
        via("m1", "m4", *stack)
        centre = ux + (x0 + x1) / 2
        rect("m4", centre - 0.1, VB_RAIL[0], centre + 0.1, stack[3])
        reach["vb"].append(centre)

    # far end: x onto the spine, vss up to Metal5 and over to the other row's chain
    if resistor and far == "x":
        contact_cuts(far_pin, ux - 0.3, ux + 0.3)
        rect("m2", ux - 0.35, min(far_pin[1], SPINE[0]), ux + 0.35, max(far_pin[3], SPINE[1]))
        reach["x"].append(ux + 0.35)
    elif resistor:
        # the stack is kept to the contact row's middle, so that it clears the spine at the shortest trim
        middle = (far_pin[1] + far_pin[3]) / 2
        via("m1", "m5", ux - 0.4, middle - 0.1, ux + 0.4, middle + 0.1)
        other = frame(0, ROW_Y[0] if mirror else ROW_Y[1], not mirror)(0, CHAIN[0], 0, CHAIN[1])
        rect("m5", ux - 0.35, min(far_pin[1], other[3]), ux + 0.35, max(far_pin[3], other[1]))


# blocks

def array():
    reach = defaultdict(list)
    tracks = {}
    for row, names in enumerate(ROWS):
        mirror = row == 1
        kinds = [name[:-1] for name in names]
        for column, name in enumerate(names):
            ux = column * PITCH + (PITCH / 2 if mirror else 0)
            first = kinds.index(kinds[column]) == column
            # the port resistor takes the band's west end in place of the west dummies' resistors
            unit(name, ux, ROW_Y[row], mirror, reach, resistor=column > 0, side=1 if first else -1)

        # collector tracks, out to the band crossings, the quad hops and the a bleed
        box = frame(0, ROW_Y[row], mirror)
        for net in ("a", "c4"):
            extra = {(0, "a"): [HOP["a"]], (0, "c4"): [HOP["c4"]],
                     (1, "a"): [THROUGH["a"], A_BLEED], (1, "c4"): [THROUGH["c4"]]}[row, net]
            xs = reach.pop(net) + [x + offset for x in extra for offset in (-0.15, 0.15)]
            tracks[row, net] = box(min(xs), TRACK[0], max(xs), TRACK[1])
            rect("m3", *tracks[row, net])
    label("m3", "a", HOP["a"] + 1.0, sum(TRACK) / 2)

    # c4 crosses from the lower row's track to above the upper row, then jogs west to the Q6 hop
    x = THROUGH["c4"]
    via("m3", "m4", x - 0.15, tracks[1, "c4"][1], x + 0.15, tracks[1, "c4"][3])
    rect("m4", x - 0.1, tracks[1, "c4"][1], x + 0.1, C4_JOG[1])
    for end in (x, HOP["c4"]):
        via("m4", "m5", end - 0.15, C4_JOG[0], end + 0.15, C4_JOG[1])
    rect("m5", HOP["c4"] - 0.15, C4_JOG[0], x + 0.15, C4_JOG[1])

    # a crosses up to the upper row's collector side and jogs east to its hop
    x = THROUGH["a"]
    via("m3", "m4", x - 0.15, tracks[1, "a"][1], x + 0.15, tracks[1, "a"][3])
    rect("m4", x - 0.1, tracks[1, "a"][1], x + 0.1, JOG[1])
    rect("m4", x - 0.1, JOG[0], HOP["a"] + 0.1, JOG[1])

    # split node spine, from the port resistor's contact to the last riser
    rect("m2", SPINE_WEST, SPINE[0], max(reach["x"]), SPINE[1])

    # vb rail south of the array
    rect("m3", VB_VERTICAL[0], VB_RAIL[0], max(reach["vb"]) + 0.15, VB_RAIL[1])
    for x in reach["vb"]:
        via("m3", "m4", x - 0.15, VB_RAIL[0], x + 0.15, VB_RAIL[1])

    # substrate ties at both ends of both rows, on the chains
    for row, (west, east) in enumerate(TIES):
        mirror = row == 1
        box = frame(0, ROW_Y[row], mirror)
        span = box(0, -3.2, 0, 3.6)
        chain = box(0, CHAIN[0], 0, CHAIN[1])
        for x in (west, east):
            x0, x1 = ptap_strip(x, span[1], span[3])
            via("m2", "m5", x0, max(chain[1], span[1]), x1, min(chain[3], span[3]))
        rect("m5", west, chain[1], east + 0.78, chain[3])
    label("m2", "vss", TIES[0][0] + 0.39, 2.0)

    # the rows' ties joined east of the band, the replica's tie west of it
    (north_west, north_east), (south_west, south_east) = TIES
    rect("m2", north_east, -8.9, north_east + 0.78, -3.2)
    rect("m2", north_east, -8.9, south_east + 0.78, -8.3)
    rect("m2", north_west, REPLICA_Y + 3.6, north_west + 0.78, -14.0)
    rect("m2", north_west, -14.57, south_west + 0.78, -14.0)


def rf_input():
    """Port resistor at the band's west end, its x contact under the spine's end."""
    length = microns("xrin", "l")
    assert length <= PORT_RESISTOR_SLOT, "xrin is longer than its slot"
    y0 = (SPINE[0] + SPINE[1]) / 2 - length - 0.28
    rf, x = sorted(place(rppd("xrin"), RF_X, y0))
    contact_cuts(x, SPINE_WEST, x[2] - 0.3)
    contact_cuts(rf, rf[0] + 0.1, rf[0] + 1.6)
    rect("m2", RF_WEST, rf[1], rf[0] + 1.7, rf[3])
    label("m2", "rf", RF_WEST + 0.3, (rf[1] + rf[3]) / 2)


def quad():
    """Switching quad and Q6, with the LO channel between the rows and the IF straps outside the columns."""
    west, east = QUAD_X, QUAD_X + QUAD_PITCH
    lower, upper = QUAD_Y
    places = {"xqa1": (west, lower, True), "xqa2": (east, lower, True),
              "xqb2": (west, upper, False), "xqb1": (east, upper, False)}
    for name, (x, y, mirror) in places.items():
        box = frame(x, y, mirror)
        place(npn(int(SIZES[name]["nx"])), x, y, mirror=mirror)

        # base into its LO track, collector onto the IF strap
        track = LO_LOW if mirror else LO_HIGH
        base = box(2.05, -1.26, 2.65, -1.02)
        cuts("m1", base[0] + 0.1, base[1] + 0.025, base[2] - 0.1, base[3] - 0.025)
        rect("m2", base[0], min(base[1], track[0]), base[2], max(base[3], track[1]))
        via("m2", "m3", base[0], track[0], base[2], track[1])
        # collector out to the column's outer side, where the IF strap runs clear of the emitter pads
        strap = IF_STRAP["west" if x == west else "east"]
        rect("m1", *box(min(strap[0], -0.925), 1.02, max(strap[1], 2.775), 1.46))
        via("m1", "m4", *box(strap[0], 1.02, strap[1], 1.46))

    # emitter bars of the pairs
    rect("m2", west + 2.775, lower - 0.3, east - 0.925, lower + 0.3)
    rect("m2", west - 0.925, upper - 0.3, east - 0.925, upper + 0.3)
    label("m2", "b", (west + east) / 2 + 0.9, upper)

    # a and c4 rise from the upper row's tracks
    x = HOP["a"]
    via("m3", "m4", x - 0.15, TRACK[0], x + 0.15, TRACK[1])
    rect("m4", x - 0.1, TRACK[0], x + 0.1, lower + 0.3)
    via("m2", "m4", x - 0.3, lower - 0.3, x + 0.3, lower + 0.3)
    x = HOP["c4"]
    via("m3", "m4", x - 0.15, TRACK[0], x + 0.15, TRACK[1])
    rect("m4", x - 0.1, TRACK[0], x + 0.1, upper + 0.3)

    # Q6 diodes, a pair at the west end of each row: emitters on c4, bases and collectors on b, which joins pair b
    for name, x, y, mirror in (("xq6a", Q6[0], lower, True), ("xq6b", Q6[1], lower, True),
                               ("xq6c", Q6[0], upper, False), ("xq6d", Q6[1], upper, False)):
        box = frame(x, y, mirror)
        place(npn(1), x, y, mirror=mirror)
        tie(box)
    for y in (lower, upper):
        rect("m2", min(Q6) - 0.925, y - 0.1, max(Q6) + 0.925, y + 0.1)
        via("m2", "m4", HOP["c4"] - 0.3, y - 0.3, HOP["c4"] + 0.3, y + 0.1)
    # b: each column's bases joined across the gap, the columns joined on Metal3
    for x in Q6:
        low, high = frame(x, lower, True)(-0.3, -1.26, 0.3, -1.04), frame(x, upper, False)(-0.3, -1.26, 0.3, -1.04)
        cuts("m1", low[0] + 0.05, low[1] + 0.025, low[2] - 0.05, low[3] - 0.025)
        cuts("m1", high[0] + 0.05, high[1] + 0.025, high[2] - 0.05, high[3] - 0.025)
        rect("m2", low[0], low[1], low[2], high[3])
        via("m2", "m3", low[0], Q6_B - 0.15, low[2], Q6_B + 0.15)
    rect("m3", min(Q6) - 0.3, Q6_B - 0.15, max(Q6) + 0.3, Q6_B + 0.15)
    tie_top = frame(Q6[0], upper, False)(TIE[0], -1.26, TIE[1], 1.25)
    cuts("m1", tie_top[0] + 0.025, upper - 0.2, tie_top[2] - 0.025, upper + 0.2)
    rect("m2", tie_top[0], upper - 0.15, west - 0.925, upper + 0.15)

    # LO channel: the tracks swap between the columns, so each base meets its own track
    start = west + 2.05
    rect("m3", start, LO_LOW[0], TWIST + 0.3, LO_LOW[1])                  # lo_p, west column
    rect("m3", TWIST - 0.3, LO_LOW[0], TWIST + 0.3, LO_HIGH[1])
    rect("m3", TWIST - 0.3, LO_HIGH[0], EDGE_EAST, LO_HIGH[1])            # lo_p, east column
    rect("m3", start, LO_HIGH[0], TWIST - 1.0, LO_HIGH[1])                # lo_n, west column
    via("m3", "m4", TWIST - 1.6, LO_HIGH[0], TWIST - 1.0, LO_HIGH[1])
    rect("m4", TWIST - 1.6, LO_LOW[0], TWIST - 1.0, LO_HIGH[1])
    rect("m4", TWIST - 1.6, LO_LOW[0], TWIST + 1.6, LO_LOW[1])
    via("m3", "m4", TWIST + 1.0, LO_LOW[0], TWIST + 1.6, LO_LOW[1])
    rect("m3", TWIST + 1.0, LO_LOW[0], EDGE_EAST, LO_LOW[1])              # lo_n, east column
    label("m3", "lo_p", EDGE_EAST - 0.4, sum(LO_HIGH) / 2)
    label("m3", "lo_n", EDGE_EAST - 0.4, sum(LO_LOW) / 2)

    # base bias resistors along the tracks, their far ends joined on vqb
    ends = []
    for name, track, y in (("xrbp", LO_HIGH, LO_HIGH[1] + 1.57), ("xrbn", LO_LOW, LO_LOW[0] - 0.55)):
        near, far = sorted(place(rppd(name), BIAS_X, y, rotation=270))
        cuts("m1", near[0] + 0.055, near[1] + 0.1, near[2] - 0.055, near[3] - 0.1)
        rect("m2", near[0] - 0.05, min(near[1], track[0]), near[2] + 0.05, max(near[3], track[1]))
        via("m2", "m3", near[0] - 0.05, track[0], near[2] + 0.05, track[1])
        via("m1", "m4", far[0], far[1], far[2], far[3])
        ends.append(far)
    rect("m4", ends[0][0], ends[1][1], ends[0][2], ends[0][3])
    label("m4", "vqb", (ends[0][0] + ends[0][2]) / 2, ends[0][3] - 0.3)

    # IF straps outside the columns, with the loads between them
    for name, x, net, side in (("xrlp", west, "if_p", "west"), ("xrln", east, "if_n", "east")):
        x0, x1 = (x + offset for offset in IF_STRAP[side])
        rect("m4", x0, lower - 1.46, x1, IF_TOP)
        label("m4", net, (x0 + x1) / 2, IF_TOP - 0.3)
        width = microns(name, "w")
        left = x1 + 0.6 if side == "west" else x0 - 0.6 - width
        low, high = place(rppd(name), left, LOAD_Y)
        via("m1", "m3", low[0], low[1], low[2], low[3])
        rect("m3", min(low[0], x0), low[1], max(low[2], x1), low[3])
        via("m3", "m4", x0, low[1], x1, low[3])
        via("m1", "m3", high[0], high[1], high[2], high[3])
        rect("m3", high[0], high[1], high[2], VCC_BAR[1])
    # the loads' top is vl, which the header in if_buffer ties to vcc while mixing
    rect("m3", west - 2.5, VCC_BAR[0], east + 4.0, VCC_BAR[1])
    label("m3", "vl", east + 3.5, sum(VCC_BAR) / 2)

    # b bleed above the upper Q6 pair, fed from b's link to pair b
    x = tie_top[2] + 0.8
    near, far = sorted(place(rppd("xrblb"), x - 0.5, LOAD_Y))
    rect("m2", x - 0.2, upper - 0.15, x + 0.2, near[3])
    contact_cuts(near, x - 0.15, x + 0.15)
    via("m1", "m5", far[0] + 0.1, far[1], far[2] - 0.1, far[3])
    rect("m5", far[0] + 0.1, far[1], BLB_VERTICAL[1], far[3])

    # substrate tie west of Q6, joined to the array's west tie
    x0, x1 = ptap_strip(min(Q6) - 5.1, lower - 3.2, lower + 3.2)
    rect("m2", TIES[0][0], 3.0, x1, lower - 2.7)


def a_bleed():
    """a bleed below the lower row, hung from its a track."""
    x = A_BLEED
    length = microns("xrbla", "l")
    assert length <= BLEED_SLOT, "xrbla is longer than its slot"
    y0 = ROW_Y[1] - 3.78 - 0.42 - 0.61 - length
    low, high = place(rppd("xrbla"), x - 0.5, y0)
    track = frame(x, ROW_Y[1], True)(-0.15, TRACK[0], 0.15, TRACK[1])
    via("m3", "m4", *track)
    rect("m4", x - 0.1, high[1], x + 0.1, track[3])
    via("m1", "m4", high[0] + 0.1, high[1], high[2] - 0.1, high[3])
    via("m1", "m4", low[0] + 0.1, low[1], low[2] - 0.1, low[3])
    return low[1]


def replica():
    """Bias replica: Q1 and Q3 units in a row of their own, between dummies."""
    uy = REPLICA_Y
    far_ends = {}
    for column, name in enumerate(REPLICA):
        ux = column * PITCH
        box = frame(ux, uy, False)
        kind = name if name in UNITS else "dummy"
        place(npn(1), ux, uy)
        near, far = emitter_resistor({"xqr1": "xrr1", "xqr3": "xrr3"}.get(name, "xrr3"), ux, uy, False)
        rect("m2", *box(STRAP[0], RESISTOR_TOP + 0.13, STRAP[1], -0.785))
        contact_cuts(near, ux + STRAP[0] + 0.05, ux + STRAP[1] - 0.05)
        tie(box)
        if kind != "dummy":
            label("m2", "xrf/" + NODES[name][2], ux + 0.5, uy - 2.5)
        else:
            rect("m2", *box(-0.45, -1.285, 0.45, -0.785))
            cuts("m1", *box(-0.4, -1.235, 0.4, -1.045))
            via("m2", "m3", *box(-0.45, -1.285, 0.45, -0.985))
            rect("m3", ux - 0.45, REPLICA_VSS[0], ux + 0.45, uy - 0.985)
        far_ends[name] = far

        if name == "xqr1":
            via("m1", "m2", *box(-0.3, 1.01, 0.3, 1.25))
            rect("m2", ux - 0.3, uy + 1.01, ux + 0.3, VB_RAIL[1])
            via("m2", "m3", ux - 0.3, VB_RAIL[0], ux + 0.3, VB_RAIL[1])
        if name == "xqr3":
            rect("m1", *box(RISER[0], -1.26, -0.975, -1.02))
            cuts("m1", *box(RISER[0] + 0.05, -1.235, RISER[1] - 0.05, -1.045))
            xr = far_ends["xqr1"]
            rect("m2", ux + RISER[0], xr[1], ux + RISER[1], uy - 0.995)
            contact_cuts(xr, xr[0] + 1.0, xr[2] - 0.2)
            rect("m2", xr[0] + 0.9, xr[1], ux + RISER[1], xr[3])
        if name != "xqr1":
            via("m1", "m3", far[0] + 0.8, far[1], far[2] - 0.8, far[3])
            rect("m3", far[0] + 0.8, REPLICA_VSS[0], far[2] - 0.8, far[3])
    rect("m3", TIES[0][0], REPLICA_VSS[0], CVB_X + 2.6, REPLICA_VSS[1])
    x0, x1 = ptap_strip(TIES[0][0], uy - 3.2, uy + 3.6)
    rect("m2", x0, REPLICA_VSS[0], x1, uy - 3.2)
    via("m2", "m3", x0, REPLICA_VSS[0], x1, REPLICA_VSS[1])


def pmos_bank():
    """HV PMOS mirror in 12-finger parts: bleeds in two common-centroid rows, replica and reference above."""
    rows = []
    for index, parts in enumerate(PMOS_ROWS):
        y0 = PMOS_Y + index * PMOS_ROW_PITCH
        first, last = PMOS_X + parts[0][0], None
        for offset, name, pieces in parts:
            x = PMOS_X + offset
            fingers = int(SIZES[name]["ng"]) // pieces
            place(device("pmosHV", w=um(microns(name, "w") / pieces), l=um(microns(name, "l")), ng=fingers), x, y0)
            width = fingers * 1.38 + 0.3
            strips = [x + 0.15 + 1.38 * k for k in range(fingers + 1)]
            last = x + width

            # sources to the bottom bus, drains to the top bus
            for k, centre in enumerate(strips):
                y = y0 + 0.1 if k % 2 == 0 else y0 + 4.4
                rect("m1", centre - 0.195, y, centre + 0.195, y + 0.5)
                cuts("m1", centre - 0.145, y + 0.05, centre + 0.145, y + 0.45)
            rect("m2", x, y0 + 0.05, x + width, y0 + 0.65)
            cuts("m2", x + 0.1, y0 + 0.1, x + width - 0.1, y0 + 0.6)
            rect("m2", x, y0 + 4.35, x + width, y0 + 4.95)

            # gates joined by a poly bar above the drains
            for k in range(fingers):
                gate = x + 0.34 + 1.38 * k
                rect("gatpoly", gate, y0 + 5.18, gate + 1.0, y0 + 5.95)
                rect("cont", gate + 0.42, y0 + 5.645, gate + 0.58, y0 + 5.805)
            rect("gatpoly", x + 0.34, y0 + 5.5, x + 1.38 * fingers - 0.04, y0 + 5.95)

            # drains up to their net's track
            t0 = y0 + PMOS_TRACKS[index][DRAINS[name]]
            for k in (1, fingers - 1 if fingers % 2 == 0 else fingers):
                rect("m2", strips[k] - 0.3, y0 + 4.35, strips[k] + 0.3, t0 + 0.8)
                via("m2", "m3", strips[k] - 0.3, t0, strips[k] + 0.3, t0 + 0.8)
        rows.append(y0)

        # gate bar to ib, vcc bus over the sources and the well tie, well and thick oxide over the row
        gate_line = VBL_VERTICAL if index < 2 else IB_VERTICAL
        rect("m1", min(first, gate_line[0]), y0 + 5.6, last, y0 + 5.85)
        via("m1", "m4", gate_line[0], y0 + 5.55, gate_line[1], y0 + 5.9)
        rect("m3", first, y0 - 2.4, VCC_VERTICAL[1], y0 + 0.65)
        via("m3", "m4", VCC_VERTICAL[0], y0 - 2.4, VCC_VERTICAL[1], y0 + 0.65)
        tie = place(device("ntap1", w="1u", l=um(last - first)), last, y0 - 2.4, rotation=90)[0]
        for x in range(math.ceil(first) + 1, int(last) - 2, 6):
            via("m1", "m3", x, tie[1], x + 1.5, tie[3])
        rect("nwell", first - 0.62, y0 - 2.9, last + 0.62, y0 + 6.4)
        rect("tgo", first - 0.62, y0 - 0.62, last + 0.62, y0 + 6.4)
        for net, y in PMOS_TRACKS[index].items():
            x0 = {"vb": VB_VERTICAL[0], "ib": IB_VERTICAL[0]}.get(net, first)
            x1 = BLB_VERTICAL[1] if net == "blb" else last
            rect("m3", x0, y0 + y, x1, y0 + y + 0.8)
            if net == "blb":
                via("m3", "m4", BLB_VERTICAL[0], y0 + y, x1, y0 + y + 0.8)
            if net == "bla":
                via("m3", "m4", *BLA_VERTICAL[:1], y0 + y, BLA_VERTICAL[1], y0 + y + 0.8)

    rect("m4", VCC_VERTICAL[0], rows[0] - 2.4, VCC_VERTICAL[1], VCC_BAR[1])
    label("m4", "vcc", sum(VCC_VERTICAL) / 2, VCC_BAR[0] - 0.5)
    ib = rows[-1] + PMOS_TRACKS[-1]["ib"]
    rect("m4", IB_VERTICAL[0], rows[-1] + 5.55, IB_VERTICAL[1], ib + 0.8)
    via("m3", "m5", IB_VERTICAL[0], ib, IB_VERTICAL[1], ib + 0.8)
    rect("m5", EDGE_WEST, ib, IB_VERTICAL[1], ib + 0.8)
    label("m5", "ib", EDGE_WEST + 0.4, ib + 0.4)
    rect("m4", VBL_VERTICAL[0], rows[0] + 5.55, VBL_VERTICAL[1], rows[1] + 6.35)
    via("m4", "m5", VBL_VERTICAL[0], rows[1] + 5.55, VBL_VERTICAL[1], rows[1] + 6.35)
    rect("m5", EDGE_WEST, rows[1] + 5.55, VBL_VERTICAL[1], rows[1] + 6.35)
    label("m5", "vbl", EDGE_WEST + 0.4, rows[1] + 5.95)
    vb = rows[-1] + PMOS_TRACKS[-1]["vb"]
    via("m3", "m4", VB_VERTICAL[0], vb, VB_VERTICAL[1], vb + 0.8)
    rect("m4", VB_VERTICAL[0], vb, VB_VERTICAL[1], VB_RAIL[1])
    via("m3", "m4", VB_VERTICAL[0], VB_RAIL[0], VB_VERTICAL[1], VB_RAIL[1])
    return rows


def bleed_lines(bla_bottom):
    """bla down from its bleed to the bank's bla tracks, blb down the east side."""
    rect("m4", BLA_VERTICAL[0], PMOS_Y + PMOS_TRACKS[0]["bla"], BLA_VERTICAL[1], bla_bottom + 0.3)
    blb = LOAD_Y + microns("xrblb", "l") + 0.43
    rect("m4", BLB_VERTICAL[0], PMOS_Y + PMOS_TRACKS[0]["blb"], BLB_VERTICAL[1], PMOS_Y + PMOS_ROW_PITCH + 8.6)
    rect("m5", BLB_VERTICAL[0], PMOS_Y + PMOS_ROW_PITCH + 7.8, BLB_VERTICAL[1], blb)
    via("m4", "m5", BLB_VERTICAL[0], PMOS_Y + PMOS_ROW_PITCH + 7.8, BLB_VERTICAL[1], PMOS_Y + PMOS_ROW_PITCH + 8.6)


def vb_capacitor():
    """vb capacitor over the PMOS bank: top plate up to the vb rail, Metal5 plate to the replica's vss bar."""
    width, length = microns("xcvb", "w"), microns("xcvb", "l")
    assert max(width, length) <= VB_CAPACITOR_SLOT, "xcvb is larger than its slot"
    place(cmim("xcvb"), CVB_X, CVB_TOP - length)
    x = CVB_X + 10.0
    rect("tm1", x, CVB_TOP - length / 2, x + 1.64, VB_RAIL[1] + 0.6)
    via("m3", "m5", x + 0.2, VB_RAIL[0] - 0.2, x + 1.44, VB_RAIL[1] + 0.2)
    cuts("m5", x + 0.3, VB_RAIL[0] - 0.1, x + 1.34, VB_RAIL[1] + 0.1)
    rect("m3", VB_VERTICAL[0], VB_RAIL[0], x + 1.44, VB_RAIL[1])
    rect("m5", CVB_X + 1.8, CVB_TOP + 0.5, CVB_X + 2.6, REPLICA_VSS[1])
    via("m3", "m5", CVB_X + 1.8, REPLICA_VSS[0], CVB_X + 2.6, REPLICA_VSS[1])


# power-down switches

def switch(name, x, y):
    """An HV NMOS with its gate vertical; returns its west and east Metal1 strips and its gate."""
    cell = device("nmosHV", w=um(microns(name, "w")), l=um(microns(name, "l")), ng=1)
    west, east = sorted(place(cell, x, y), key=lambda box: box[0])
    gate = moved(boxes(cell, "gatpoly")[0], (x, y), 0, False)
    return west, east, gate


def gate_contact(gate, x, side):
    """Poly from the gate's end below (side -1) or above (side 1) to a contact at x; returns its Metal1 pad."""
    edge = gate[1] if side < 0 else gate[3]
    far = edge + side * 0.5
    rect("gatpoly", x - 0.225, edge, x + 0.225, far)
    low, high = sorted((far - side * 0.07, far - side * 0.23))
    rect("cont", x - 0.08, low, x + 0.08, high)
    rect("m1", x - 0.13, low, x + 0.13, high)
    return x - 0.13, low, x + 0.13, high


def onto_off_line(pad):
    """Metal1 from a gate pad down to the off line."""
    rect("m1", pad[0], OFF_LINE[0], pad[2], pad[3])
    via("m1", "m2", pad[0] - 0.02, OFF_LINE[0], pad[2] + 0.02, OFF_LINE[1])


def x_pull_down():
    """x through its 10 kohm resistor to a switch, the resistor hung from the west end of xrin's x contact."""
    x, y = X_PULL_DOWN
    low, high = sorted(place(rppd("xrpdx"), x, y), key=lambda box: box[1])
    rect("m1", high[2], high[1], RF_X + 0.02, high[3])

    drain, source, gate = switch("xmpdx", *X_SWITCH)
    rect("m1", drain[0], drain[1], drain[2], low[3])
    rect("m1", source[0], source[1], TIES[0][0] + 0.64, source[3])
    onto_off_line(gate_contact(gate, (gate[0] + gate[2]) / 2, -1))


def vb_pull_down():
    """vb switch beside the vb line, its source on a Metal2 bar to the replica's tie."""
    source, drain, gate = switch("xmpdvb", *VB_SWITCH)
    rect("m1", drain[0], drain[1], VB_TAP[1], drain[3])
    via("m1", "m4", VB_TAP[0], drain[1], VB_TAP[1], drain[3])
    rect("m1", source[0] - 0.93, source[1], source[2], source[3])
    via("m1", "m2", source[0] - 0.93, source[1], source[0] - 0.43, source[3])
    rect("m2", source[0] - 0.93, WEST_VSS[0], source[0] - 0.43, source[3])
    rect("m2", source[0] - 0.93, WEST_VSS[0], TIES[0][0] + 0.64, WEST_VSS[1])
    onto_off_line(gate_contact(gate, (gate[0] + gate[2]) / 2, -1))


def xr_pull_down():
    """xr switch between the replica's two resistors: drain onto the xr strap, source to xrr3's far contact."""
    drain, source, gate = switch("xmpdxr", *XR_SWITCH)
    body = REPLICA_Y - microns("xrr1", "l") + RESISTOR_TOP
    low, high = body - 0.43, body - 0.13
    rect("m1", drain[0], low, drain[2], drain[3])
    via("m1", "m2", drain[0] - 0.07, low, drain[0] + 0.23, high)
    rect("m1", source[0], low, source[0] + 0.3, source[3])
    rect("m1", source[0], low, 2 * PITCH - 1.0, high)

    # gate over the switch, then west of it down to the off line
    pad = gate_contact(gate, (gate[0] + gate[2]) / 2, 1)
    x = XR_SWITCH[0] - 1.0
    rect("m1", x, pad[1] - 0.05, pad[2], pad[3] + 0.05)
    onto_off_line((x, pad[1], x + 0.26, pad[3]))


def bleed_holds():
    """Holds of bla and blb in one row, sources on a shared strap that leaves on Metal2 as the hold pin;
    bla hops under the replica's vss bar onto its Metal4 line."""
    drain_a, source_a, gate_a = switch("xmpda", BLEED_SWITCH_X[0], BLEED_SWITCH_Y)
    source_b, drain_b, gate_b = switch("xmpdb", BLEED_SWITCH_X[1], BLEED_SWITCH_Y)
    bottom, top = BLEED_SWITCH_Y, BLEED_SWITCH_Y + 0.5

    # shared source, down to the hold bar and east to the edge
    rect("m1", source_a[0], bottom, source_b[2], top)
    x = HOLD_DROP
    via("m1", "m2", x, bottom, x + 0.6, top)
    rect("m2", x, HOLD_BAR[0], x + 0.6, top)
    rect("m2", x, HOLD_BAR[0], EDGE_EAST, HOLD_BAR[1])
    label("m2", "hold", EDGE_EAST - 0.4, sum(HOLD_BAR) / 2)

    # bla: west under the replica's vss bar, then up its line
    x = BLEED_SWITCH_X[0]
    rect("m1", x - 0.6, bottom, drain_a[2], top)
    via("m1", "m3", x - 0.6, bottom, x, top)
    rect("m3", x - 0.6, BLA_HOP[0], x, top)
    rect("m3", BLA_VERTICAL[0], BLA_HOP[0], x, BLA_HOP[1])
    via("m3", "m4", BLA_VERTICAL[0], BLA_HOP[0], BLA_VERTICAL[1], BLA_HOP[1])

    # blb: east on Metal5 to its line
    x = drain_b[2]
    rect("m1", drain_b[0], bottom, x + 0.6, top)
    via("m1", "m5", x, bottom, x + 0.6, top)
    rect("m5", x, bottom, BLB_VERTICAL[1], top)

    # gates on the off_ab line, which runs east to the edge
    for gate in (gate_a, gate_b):
        onto_off_line(gate_contact(gate, (gate[0] + gate[2]) / 2, -1))
    start = (gate_a[0] + gate_a[2]) / 2 - 0.15
    rect("m2", start, OFF_LINE[0], EDGE_EAST, OFF_LINE[1])
    label("m2", "off_ab", EDGE_EAST - 0.4, sum(OFF_LINE) / 2)


def power_down():
    x_pull_down()
    vb_pull_down()
    xr_pull_down()
    bleed_holds()
    rect("m2", EDGE_WEST, OFF_LINE[0], OFF_END, OFF_LINE[1])
    label("m2", "off", EDGE_WEST + 0.4, sum(OFF_LINE) / 2)


def main():
    CELLS.mkdir(parents=True, exist_ok=True)
    array()
    rf_input()
    quad()
    bla_bottom = a_bleed()
    replica()
    pmos_bank()
    bleed_lines(bla_bottom)
    vb_capacitor()
    power_down()
    library.write_gds(str(OUTPUT))


if __name__ == "__main__":
    main()
