import json
import math
import os
import re
import subprocess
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

# unit rows: net, bottom edge and width of each track, from the HBT's origin
PITCH, ROW_PITCH = 8.0, 25.0
TOP_TRACKS = [("vss", 5.0, 0.3), ("b", 6.1, 0.6), ("vss", 7.5, 0.3), ("a", 8.6, 0.6),
              ("vss", 10.0, 0.3), ("c4", 11.1, 0.6), ("vss", 12.5, 0.3), ("x", 13.6, 0.6)]
BOTTOM_TRACKS = [("vb", -8.4, 0.8), ("vss", -9.8, 0.8)]
REPLICA_TOP = [("vb", 5.0, 0.6), ("xr", 6.4, 0.6)]
REPLICA_BOTTOM = [("vb", -8.4, 0.8), ("xr", -9.8, 0.8), ("vss", -11.2, 0.8)]

# Q1 (xq1), Q3, Q4 and Q6 in two rows, each kind centred on the array's middle
ROWS = [
    ["dummy", "xq1a", "xq3a", "xq4a", "xq6a", "xq6b", "xq4b", "xq3b", "xq1b", "dummy"],
    ["dummy", "xq6c", "xq4c", "xq3c", "xq1c", "xq1d", "xq3d", "xq4d", "xq6d", "dummy"],
]
REPLICA = ["dummy", "xqr1", "xqr3", "dummy"]
# collector, base and the far end of the emitter resistor
UNITS = {
    "xq1": ("a", "vb", "x"), "xq3": ("x", "x", "vss"), "xq4": ("c4", "x", "vss"), "xq6": ("b", "b", "vss"),
    "xqr1": ("vb", "vb", "xr"), "xqr3": ("xr", "xr", "vss"), "dummy": ("vss", "vss", "vss"),
}
# room for trims of the RF stage's resistor lengths and capacitor sides (about +25 %)
RESISTOR_SLOT, CAPACITOR_SLOT, PORT_RESISTOR_SLOT, VB_CAPACITOR_SLOT = 2.25, 3.8, 0.75, 37.5

# west side, array ends, trunks and quad
EDGE_WEST = -16.0
PTAP_WEST, PTAP_EAST = -5.6, 76.2
X_VERTICAL, VB_VERTICAL, IB_VERTICAL = (-10.0, -9.0), (-7.4, -6.6), (-11.2, -10.4)
VERTICALS = {"c4": (78.4, 79.4), "a": (80.9, 81.9), "b": (83.4, 84.4)}
TRUNKS = {"a": (0.0, 1.0), "c4": (-4.0, -3.0), "b": (-8.0, -7.0)}
TRUNK_WEST = 78.4
BLEED_X = 87.0
BLEED_VERTICALS = {"bla": (87.1, 87.9), "blb": (89.0, 89.8)}
QUAD_X, QUAD_PITCH = 96.5, 11.0
LO_UPPER, LO_LOWER = (-3.2, -2.4), (-4.6, -3.8)
BIAS_X = QUAD_X + 18.5
VQB_VERTICAL = (QUAD_X + 20.5, QUAD_X + 21.3)
EDGE_EAST = QUAD_X + 23.5
LOAD_Y = 5.4

# PMOS bank: origin x, instance, parts it is split into
PMOS_Y, PMOS_ROW_PITCH = 17.4, 11.8
PMOS_ROWS = [
    [(0.0, "xmbla", 4), (18.86, "xmblb", 4), (37.72, "xmblb", 4), (56.58, "xmbla", 4)],
    [(0.0, "xmblb", 4), (18.86, "xmbla", 4), (37.72, "xmbla", 4), (56.58, "xmblb", 4)],
    [(10.81, "xmrep", 2), (33.81, "xmref", 1), (41.63, "xmrep", 2)],
]
DRAINS = {"xmbla": "bla", "xmblb": "blb", "xmrep": "vb", "xmref": "ib"}
PMOS_TRACKS = [{"bla": 6.4, "blb": 7.8}, {"bla": 6.4, "blb": 7.8}, {"vb": 6.4, "ib": 7.8}]
VCC_VERTICAL = (74.2, 75.2)
VCC_BUS = (PMOS_Y - 2.4, PMOS_Y - 1.6)
EDGE_NORTH = PMOS_Y + 2 * PMOS_ROW_PITCH + 8.6

# south: replica row and the vb capacitor below the quad
REPLICA_Y = -43.0
CVB_X, CVB_TOP = 80.0, -15.0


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


def track(tracks, net, uy):
    for name, y, width in tracks:
        if name == net:
            return uy + y, uy + y + width
    return None


# unit cell

def unit(name, ux, uy, top, bottom):
    """One HBT with its emitter resistor below, wired up to the row's tracks."""
    kind = name if name in UNITS else name[:-1]
    collector, base, far = UNITS[kind]
    place(npn(1), ux, uy)

    # emitter resistor: top contact fixed under the HBT, body grown downward with its length
    resistor = None if kind in ("xq6", "dummy") else name.replace("xqr", "xrr").replace("xq", "xre")
    length = microns(resistor or "xre3a", "l")
    assert length <= RESISTOR_SLOT, f"{resistor} is longer than its slot"
    low, high = place(rppd(resistor or "xre3a"), ux - 1.25, uy - 4.36 - length)

    # emitter strap, labelled with the schematic's node so that the unit keeps its name after extraction
    if kind == "xq6":
        via("m2", "m4", ux - 0.45, uy - 0.4, ux + 0.45, uy + 0.4)
        y0, y1 = track(top, "c4", uy)
        rect("m4", ux - 0.45, uy - 0.4, ux + 0.45, y1)
        via("m3", "m4", ux - 0.45, y0, ux + 0.45, y1)
    else:
        rect("m2", ux - 0.45, high[1], ux + 0.45, uy - 0.785)
        if kind != "dummy":
            label("m2", "xrf/" + NODES[name][2], ux, uy - 3.0)
    contact_cuts(high, ux - 0.4, ux + 0.4)

    # collector up
    if kind != "dummy":
        rect("m1", ux - 0.5, uy + 1.01, ux + 0.5, uy + 4.7)
        via("m1", "m2", ux - 0.5, uy + 4.0, ux + 0.5, uy + 4.7)
        y0, y1 = track(top, collector, uy)
        rect("m2", ux - 0.5, uy + 4.0, ux + 0.5, y1)
        via("m2", "m3", ux - 0.5, y0, ux + 0.5, y1)

    # a diode's base joins its collector on the east side; other bases go out west to their track
    if base == collector:
        rect("m1", ux + 0.925, uy + 1.01, ux + 2.55, uy + 1.25)
        rect("m1", ux + 2.15, uy - 1.26, ux + 2.55, uy + 1.25)
        rect("m1", ux + 0.975, uy - 1.26, ux + 2.55, uy - 1.02)
    if base != collector or kind == "dummy":
        rect("m1", ux - 2.55, uy - 1.26, ux - 0.975, uy - 1.02)
        cuts("m1", ux - 2.45, uy - 1.235, ux - 2.25, uy - 1.045)
        below = track(bottom, base, uy)
        y0, y1 = below or track(top, base, uy)
        rect("m2", ux - 2.55, y0 if below else uy - 1.26, ux - 2.15, uy - 1.02 if below else y1)
        via("m2", "m3", ux - 2.55, y0, ux - 2.15, y1)

    # far end of the resistor: down to its track, or up on Metal4 beside the HBT
    below = track(bottom, far, uy)
    if kind == "xq6":
        rect("m2", ux - 0.45, low[1], ux + 0.45, high[3])
    if below:
        contact_cuts(low, ux - 0.4, ux + 0.4)
        rect("m2", ux - 0.45, below[0], ux + 0.45, low[3])
        via("m2", "m3", ux - 0.45, below[0], ux + 0.45, below[1])
    else:
        y0, y1 = track(top, far, uy)
        via("m1", "m4", ux - 1.2, low[1], ux - 0.6, low[3])
        rect("m4", ux - 1.2, low[1], ux - 0.6, y1)
        via("m3", "m4", ux - 1.2, y0, ux - 0.6, y1)

    if kind == "dummy":
        rect("m2", ux - 2.55, high[1], ux + 0.45, high[3])
    if kind != "dummy" and NODES[name][2] in EMITTER_CAPACITORS:
        emitter_capacitor(EMITTER_CAPACITORS[NODES[name][2]], ux, uy, bottom)


def emitter_capacitor(name, ux, uy, bottom):
    """A unit's emitter capacitor over its resistor: Metal5 plate to vss, top plate from the emitter strap."""
    width, length = microns(name, "w"), microns(name, "l")
    assert max(width, length) <= CAPACITOR_SLOT, f"{name} is larger than its slot"
    cell = cmim(name)
    place(cell, ux - width / 2, uy - 3.3 - length)
    via("m2", "m5", ux - 0.35, uy - 2.15, ux + 0.35, uy - 1.45)
    cuts("m5", ux - 0.25, uy - 2.05, ux + 0.25, uy - 1.55)
    # the strap's Top Metal1 covers the PCell's top plate whole, so that no notch is left at any trim
    x0, y0, x1, _ = boxes(cell, "tm1")[0]
    rect("tm1", min(ux - 0.82, ux - width / 2 + x0), uy - 3.3 - length + y0, max(ux + 0.82, ux - width / 2 + x1), uy - 0.98)
    plate = uy - 3.9 - length
    via("m4", "m5", ux + 1.0, plate, ux + 1.7, plate + 0.7)
    y0, y1 = track(bottom, "vss", uy)
    rect("m4", ux + 1.0, y0, ux + 1.7, plate + 0.7)
    via("m3", "m4", ux + 1.0, y0, ux + 1.7, y1)


def row(names, uy, top, bottom, ends):
    """A row of units and its tracks; ends gives a track's reach where it goes past the row."""
    for column, name in enumerate(names):
        unit(name, column * PITCH, uy, top, bottom)
    for net, y, width in top + bottom:
        west, east = ends.get(net, (-PITCH / 2, (len(names) - 0.5) * PITCH))
        rect("m3", west, uy + y, east, uy + y + width)


def ptap_strip(x, y0, y1):
    """Substrate tie, with Metal2 over its whole length."""
    x0, _, x1, _ = place(device("ptap1", w="0.78u", l=um(y1 - y0)), x, y0)[0]
    via("m1", "m2", x0, y0 + 0.2, x1, y1 - 0.2)
    rect("m2", x0, y0, x1, y1)
    return x0, x1


# blocks

def array():
    rows = [0.0, -ROW_PITCH]
    ptap_ends = (PTAP_WEST, PTAP_EAST + 0.78)
    ends = {"x": (X_VERTICAL[0], (len(ROWS[0]) - 0.5) * PITCH), "vb": (VB_VERTICAL[0], (len(ROWS[0]) - 0.5) * PITCH),
            "vss": ptap_ends} | {net: (-PITCH / 2, max(x1 for _, x1 in VERTICALS.values())) for net in VERTICALS}
    for names, uy in zip(ROWS, rows):
        row(names, uy, TOP_TRACKS, BOTTOM_TRACKS, ends)

    # substrate ties on vss at both ends, the shields and the vss tracks tied to them
    for x in (PTAP_WEST, PTAP_EAST):
        x0, x1 = ptap_strip(x, rows[-1] + BOTTOM_TRACKS[-1][1], rows[0] + TOP_TRACKS[-1][1] + TOP_TRACKS[-1][2])
        for uy in rows:
            for net, y, width in TOP_TRACKS + BOTTOM_TRACKS:
                if net == "vss":
                    via("m2", "m3", x0, uy + y, x1, uy + y + width)
    label("m2", "vss", (x0 + x1) / 2, -ROW_PITCH / 2)

    # x and vb gathered on the west side
    for net, (x0, x1) in (("x", X_VERTICAL), ("vb", VB_VERTICAL)):
        spans = [track(TOP_TRACKS + BOTTOM_TRACKS, net, uy) for uy in rows]
        for y0, y1 in spans:
            via("m3", "m4", x0, y0, x1, y1)
        if net == "x":
            rect("m4", x0, spans[-1][0], x1, spans[0][1])

    # a, b and c4: one vertical each, then trunks of one length and width to the quad
    for net, (x0, x1) in VERTICALS.items():
        spans = [track(TOP_TRACKS, net, uy) for uy in rows]
        rect("m4", x0, spans[-1][0], x1, spans[0][1])
        for y0, y1 in spans + [TRUNKS[net]]:
            via("m3", "m4", x0, y0, x1, y1)
        rect("m3", TRUNK_WEST, TRUNKS[net][0], QUAD_X - 0.925, TRUNKS[net][1])


def rf_input():
    """Port resistor turned to run east-west; its east contact stays put as its length changes."""
    assert microns("xrin", "l") <= PORT_RESISTOR_SLOT, "xrin is longer than its slot"
    west, east = sorted(place(rppd("xrin"), -11.8, -17.5, rotation=90))
    y0, y1 = east[1] + 0.5, east[3] - 0.5
    via("m1", "m3", east[0], y0, east[2], y1)
    rect("m3", east[0], y0, X_VERTICAL[1], y1)
    via("m3", "m4", X_VERTICAL[0], y0, X_VERTICAL[1], y1)
    via("m1", "m3", west[0], y0, west[2], y1)
    rect("m3", EDGE_WEST, y0, west[2], y1)
    label("m3", "rf", EDGE_WEST + 0.5, (y0 + y1) / 2)


def bleeds():
    """Bleed resistors beside the a and b trunks, mirrored about the quad's centre line."""
    for name, net, drain, mirror in (("xrbla", "a", "bla", False), ("xrblb", "b", "blb", True)):
        trunk = TRUNKS[net]
        edge = trunk[0] if mirror else trunk[1]
        pins = place(rppd(name), BLEED_X, edge - 1.4 if mirror else edge + 1.4, mirror=mirror)
        near, far = sorted(pins, key=lambda box: abs(box[1] - edge))
        x0, x1 = BLEED_X, BLEED_X + microns(name, "w")
        contact_cuts(near, x0 + 0.1, x1 - 0.1)
        rect("m2", x0, min(near[1], trunk[0]), x1, max(near[3], trunk[1]))
        via("m2", "m3", x0, trunk[0], x1, trunk[1])
        contact_cuts(far, x0 + 0.1, x1 - 0.1)
        v0, v1 = BLEED_VERTICALS[drain]
        rect("m2", x0, far[1], v1, far[3])
        via("m2", "m4", v0, far[1] - 0.5 if mirror else far[1], v1, far[3] if mirror else far[3] + 0.5)
        rect("m4", v0, far[1] - 0.5 if mirror else far[1], v1, PMOS_Y + PMOS_ROW_PITCH + PMOS_TRACKS[1][drain] + 0.8)


def quad():
    """Switching quad: pair a on top, pair b mirrored below it, bases facing the LO channel."""
    top_y, bottom_y = sum(TRUNKS["a"]) / 2, sum(TRUNKS["b"]) / 2
    west, east = QUAD_X, QUAD_X + QUAD_PITCH
    places = {"xqa1": (west, top_y, False), "xqa2": (east, top_y, False),
              "xqb2": (west, bottom_y, True), "xqb1": (east, bottom_y, True)}
    for name, (x, y, mirror) in places.items():
        metal = place(npn(int(SIZES[name]["nx"])), x, y, mirror=mirror)
        base, collector = (metal[-1], metal[0]) if mirror else (metal[0], metal[-1])
        pad = boxes(npn(int(SIZES[name]["nx"])), "m2")[0]
        trunk = TRUNKS["b" if mirror else "a"]
        cuts("m2", x + pad[0] + 0.05, trunk[0] + 0.05, x + pad[2] - 0.05, trunk[1] - 0.05)

        # base into the LO track beside it
        centre = (base[0] + base[2]) / 2
        lo = LO_LOWER if mirror else LO_UPPER
        cuts("m1", centre - 0.35, base[1] + 0.025, centre + 0.35, base[3] - 0.025)
        rect("m2", centre - 0.4, base[1] + 0.02 if mirror else lo[0], centre + 0.4, lo[1] if mirror else base[3] - 0.02)
        via("m2", "m3", centre - 0.4, lo[0], centre + 0.4, lo[1])

        # collector up to the IF strap
        via("m1", "m4", x + 0.325, collector[1], x + 1.525, collector[3])

    # a and b run on over their pair's emitters
    for net in ("a", "b"):
        rect("m3", QUAD_X - 0.925, TRUNKS[net][0], east + 2.775, TRUNKS[net][1])
    label("m3", "a", QUAD_X - 2.0, sum(TRUNKS["a"]) / 2)
    label("m3", "b", QUAD_X - 2.0, sum(TRUNKS["b"]) / 2)

    # LO channel: the tracks swap places between the columns, so every base meets its own track
    twist = west + 5.7
    rect("m3", west + 0.525, LO_UPPER[0], twist + 0.8, LO_UPPER[1])      # lo_p, west column
    rect("m3", twist, LO_LOWER[0], twist + 0.8, LO_UPPER[1])
    rect("m3", twist, LO_LOWER[0], EDGE_EAST, LO_LOWER[1])                # lo_p, east column
    rect("m3", west + 0.525, LO_LOWER[0], twist - 0.8, LO_LOWER[1])      # lo_n, west column
    via("m3", "m4", twist - 1.6, LO_LOWER[0], twist - 0.8, LO_LOWER[1])
    rect("m4", twist - 1.6, LO_LOWER[0], twist - 0.8, LO_UPPER[1])
    rect("m4", twist - 1.6, LO_UPPER[0], twist + 2.4, LO_UPPER[1])
    via("m3", "m4", twist + 1.6, LO_UPPER[0], twist + 2.4, LO_UPPER[1])
    rect("m3", twist + 1.6, LO_UPPER[0], EDGE_EAST, LO_UPPER[1])          # lo_n, east column
    label("m3", "lo_p", EDGE_EAST - 0.4, sum(LO_LOWER) / 2)
    label("m3", "lo_n", EDGE_EAST - 0.4, sum(LO_UPPER) / 2)

    # base bias resistors, mirrored about the channel, joined to vqb east of them
    ends = []
    for name, lo, mirror in (("xrbn", LO_UPPER, False), ("xrbp", LO_LOWER, True)):
        edge = lo[0] if mirror else lo[1]
        near, far = sorted(place(rppd(name), BIAS_X, edge - 0.9 if mirror else edge + 0.9, mirror=mirror),
                           key=lambda box: abs(box[1] - edge))
        x0, x1 = BIAS_X, BIAS_X + microns(name, "w")
        contact_cuts(near, x0 + 0.1, x1 - 0.1)
        rect("m2", x0, min(near[1], lo[0]), x1, max(near[3], lo[1]))
        via("m2", "m3", x0, lo[0], x1, lo[1])
        contact_cuts(far, x0 + 0.1, x1 - 0.1)
        rect("m2", x0, far[1], VQB_VERTICAL[1], far[3])
        ends.append(far[1] - 0.5 if mirror else far[3] + 0.5)
        via("m2", "m4", VQB_VERTICAL[0], min(far[1], ends[-1]), VQB_VERTICAL[1], max(far[3], ends[-1]))
    rect("m4", VQB_VERTICAL[0], min(ends), VQB_VERTICAL[1], max(ends))
    label("m4", "vqb", sum(VQB_VERTICAL) / 2, max(ends) - 0.3)

    # IF straps from the collectors to the north edge, with the loads on them
    for name, x, net in (("xrlp", west, "if_p"), ("xrln", east, "if_n")):
        x0, x1 = x + 0.325, x + 1.525
        rect("m4", x0, bottom_y - 1.46, x1, EDGE_NORTH)
        width = microns(name, "w")
        low, high = place(rppd(name), (x0 + x1 - width) / 2, LOAD_Y)
        via("m1", "m4", x0, low[1], x1, low[3])
        via("m1", "m3", high[0], high[1], high[2], high[3])
        rect("m3", high[0], high[1], high[2], VCC_BUS[1])
        label("m4", net, (x0 + x1) / 2, EDGE_NORTH - 0.4)
    rect("m3", VCC_VERTICAL[0], VCC_BUS[0], east + 2.0, VCC_BUS[1])

    # substrate tie west of the quad, fed from the array's east tie
    x0, x1 = ptap_strip(QUAD_X - 5.0, TRUNKS["b"][0] - 1.5, TRUNKS["a"][1] + 1.5)
    rect("m2", PTAP_EAST, -6.0, x1, -5.2)


def pmos_bank():
    """HV PMOS mirror in 12-finger parts: bleeds in two common-centroid rows, replica and reference above."""
    rows = []
    for index, parts in enumerate(PMOS_ROWS):
        y0 = PMOS_Y + index * PMOS_ROW_PITCH
        first, last = parts[0][0], None
        for x, name, pieces in parts:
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
        rect("m1", IB_VERTICAL[0], y0 + 5.6, last, y0 + 5.85)
        via("m1", "m4", IB_VERTICAL[0], y0 + 5.55, IB_VERTICAL[1], y0 + 5.9)
        rect("m3", first, y0 - 2.4, VCC_VERTICAL[1], y0 + 0.65)
        via("m3", "m4", VCC_VERTICAL[0], y0 - 2.4, VCC_VERTICAL[1], y0 + 0.65)
        tie = place(device("ntap1", w="1u", l=um(last - first)), last, y0 - 2.4, rotation=90)[0]
        for x in range(math.ceil(first) + 1, int(last) - 2, 6):
            via("m1", "m3", x, tie[1], x + 1.5, tie[3])
        rect("nwell", first - 0.62, y0 - 2.9, last + 0.62, y0 + 6.4)
        rect("tgo", first - 0.62, y0 - 0.62, last + 0.62, y0 + 6.4)
        for net, y in PMOS_TRACKS[index].items():
            x0 = {"vb": VB_VERTICAL[0], "ib": IB_VERTICAL[0]}.get(net, first)
            x1 = BLEED_VERTICALS[net][1] if net in BLEED_VERTICALS else last
            rect("m3", x0, y0 + y, x1, y0 + y + 0.8)
            if net in BLEED_VERTICALS:
                via("m3", "m4", BLEED_VERTICALS[net][0], y0 + y, x1, y0 + y + 0.8)

    rect("m4", VCC_VERTICAL[0], rows[0] - 2.4, VCC_VERTICAL[1], rows[-1] + 0.65)
    label("m3", "vcc", VCC_VERTICAL[0] - 1.0, rows[0] - 1.0)
    ib = rows[-1] + PMOS_TRACKS[-1]["ib"]
    rect("m4", IB_VERTICAL[0], rows[0] + 5.55, IB_VERTICAL[1], ib + 0.8)
    via("m3", "m5", IB_VERTICAL[0], ib, IB_VERTICAL[1], ib + 0.8)
    rect("m5", EDGE_WEST, ib, IB_VERTICAL[1], ib + 0.8)
    label("m5", "ib", EDGE_WEST + 0.4, ib + 0.4)
    vb = rows[-1] + PMOS_TRACKS[-1]["vb"]
    via("m3", "m4", VB_VERTICAL[0], vb, VB_VERTICAL[1], vb + 0.8)
    return vb + 0.8


def south(vb_top):
    """Bias replica row, and the vb capacitor below the quad."""
    uy = REPLICA_Y
    reach = {"vb": (VB_VERTICAL[0], 3.5 * PITCH), "vss": (PTAP_WEST, 3.5 * PITCH), "xr": (-PITCH / 2, 29.0)}
    row(REPLICA, uy, REPLICA_TOP, REPLICA_BOTTOM, reach)
    # the two ties stay apart on Metal1 and join on Metal2
    joint = -ROW_PITCH + BOTTOM_TRACKS[-1][1]
    x0, x1 = ptap_strip(PTAP_WEST, uy + REPLICA_BOTTOM[-1][1], joint - 0.4)
    rect("m2", x0, joint - 0.4, x1, joint)
    y0, y1 = track(REPLICA_BOTTOM, "vss", uy)
    via("m2", "m3", x0, y0, x1, y1)
    spans = [track(REPLICA_BOTTOM, "xr", uy), track(REPLICA_TOP, "xr", uy)]
    rect("m4", 28.2, spans[0][0], 29.0, spans[1][1])
    for y0, y1 in spans:
        via("m3", "m4", 28.2, y0, 29.0, y1)
    x0, x1 = VB_VERTICAL
    spans = [track(REPLICA_BOTTOM, "vb", uy), track(REPLICA_TOP, "vb", uy)]
    rect("m4", x0, spans[0][0], x1, vb_top)
    for y0, y1 in spans:
        via("m3", "m4", x0, y0, x1, y1)

    # vb capacitor: top plate from the replica's vb track, Metal5 plate to the array's east tie
    width, length = microns("xcvb", "w"), microns("xcvb", "l")
    assert max(width, length) <= VB_CAPACITOR_SLOT, "xcvb is larger than its slot"
    place(cmim("xcvb"), CVB_X, CVB_TOP - length)
    y0, y1 = spans[1]
    rect("m3", 3.5 * PITCH, y0, 77.3, y1)
    via("m3", "m5", 76.5, y0 - 0.1, 77.3, y1 + 0.1)
    cuts("m5", 76.6, y0, 77.2, y1)
    rect("tm1", 76.08, (y0 + y1) / 2 - 0.82, CVB_X + width / 2, max((y0 + y1) / 2 + 0.82, CVB_TOP - length / 2))
    via("m2", "m4", PTAP_EAST, -27.0, PTAP_EAST + 0.78, -26.2)
    rect("m4", PTAP_EAST, -27.0, CVB_X + 1.3, -26.2)
    via("m4", "m5", CVB_X + 0.5, -27.0, CVB_X + 1.3, -26.2)


def main():
    CELLS.mkdir(parents=True, exist_ok=True)
    array()
    rf_input()
    bleeds()
    quad()
    south(pmos_bank())
    library.write_gds(str(OUTPUT))


if __name__ == "__main__":
    main()
