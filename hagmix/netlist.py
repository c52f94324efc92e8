"""Flat element lists of SPICE decks, with the nodes that ngspice gives their pins."""

import re
from dataclasses import dataclass
from pathlib import Path

from hagmix.measure import MeasureError

HBT_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
MOS_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)
INDUCTOR_MODELS = ("inductor_q15",)


def _cards(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_deck(path, seen=None):
    """Cards of a deck with its .include files read in, the kit's model files left out.

    The first line of the deck itself is its title, as ngspice reads it; included files have none."""
    path = Path(path)
    top = seen is None
    seen = set() if seen is None else seen
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    seen.add(path.resolve())
    text = path.read_text(errors="replace")
    if top:
        text = text.partition("\n")[2]
    cards = []
    for card in _cards(text):
        match = re.match(r"""(?i)\.include\s+["']?([^"'\s]+)""", card)
        if match:
            other = (path.parent / match[1]) if not Path(match[1]).is_absolute() else Path(match[1])
            if "libs.tech" in str(other) or other.resolve() in seen:
                continue
            cards += read_deck(other, seen)
        else:
            cards.append(card)
    return cards


def _instance(card):
    words = card.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"cannot read the instance '{card}'")
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()


@dataclass(frozen=True)
class Element:
    """One device of the flattened deck. Nodes are in the kit's pin order: hbt (c, b, e, s),
    nmos and pmos (d, g, s, b), resistor, inductor and capacitor (p, n), sources (+, -)."""
    path: str
    kind: str
    nodes: tuple
    card: str


def _words(card):
    """Words of a card with parameter groups closed up, so 'l = {2 * w}' stays one word."""
    card = re.sub(r"\{[^}]*\}", lambda match: match[0].replace(" ", ""), card)
    card = re.sub(r"\s*=\s*", "=", card)
    return card.split()


def _plain(words):
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def _leaf(name, nodes, model, card):
    """The element for a kit device or a lumped inductor, or None for anything else."""
    pins = {"hbt": (4, 5), "resistor": (3,), "capacitor": (2,), "inductor": (2,), "nmos": (4,), "pmos": (4,)}
    if model in HBT_MODELS:
        kind = "hbt"
    elif model in MOS_MODELS:
        kind = MOS_MODELS[model]
    elif model in RESISTOR_MODELS:
        kind = "resistor"
    elif model in CAPACITOR_MODELS:
        kind = "capacitor"
    elif model in INDUCTOR_MODELS:
        kind = "inductor"
    else:
        return None
    if len(nodes) not in pins[kind]:
        raise MeasureError(f"'{card}': {len(nodes)} nodes for {model}")

    # the third pin of a kit resistor is its substrate, and the fifth of an hbt its thermal node
    keep = {"hbt": 4, "resistor": 2}.get(kind, len(nodes))
    return Element(name, kind, tuple(nodes[:keep]), card)


def _parse(cards):
    """Subcircuits (first definition of each name, as ngspice keeps), top-level cards and global nodes."""
    subckts, top, globals_, inside, body = {}, [], {"0"}, None, None
    control = False
    for card in cards:
        words = _words(card)
        head = words[0].lower()
        if control:
            control = not head.startswith(".endc")
            continue
        if head.startswith(".control"):
            control = True
        elif head == ".subckt":
            if inside is not None:
                raise MeasureError(f"'{card}': a subcircuit defined inside {inside}")
            if len(words) < 2:
                raise MeasureError(f"cannot read the card '{card}'")
            inside, body = words[1].lower(), []
            if inside not in subckts:
                subckts[inside] = ([word.lower() for word in _plain(words[2:])], body)
        elif head == ".ends":
            if inside is None:
                raise MeasureError(f"'{card}' with no subcircuit open")
            inside = None
        elif head == ".global":
            globals_ |= {word.lower() for word in words[1:]}
        elif head.startswith("."):
            continue
        else:
            (body if inside is not None else top).append(card)
    if inside is not None:
        raise MeasureError(f"subcircuit {inside} has no .ends")
    return subckts, top, globals_


def flatten(cards):
    """Every element reached from the top level, named and connected as ngspice flattens them
    (xdut.xbias.xmp1 on node xdut.xbias.pgate). Ground is 0, whether written 0 or gnd."""
    subckts, top, globals_ = _parse(cards)
    found = []

    def walk(cards, prefix, ports, stack):
        def node(name):
            name = "0" if name in ("0", "gnd") else name
            if name in ports:
                return ports[name]
            return name if name in globals_ or not prefix else prefix + name

        for card in cards:
            words = _words(card)
            name = words[0].lower()
            path = prefix + name
            letter = name[0]
            if letter == "x":
                plain = _plain(words[1:])
                if len(plain) < 2:
                    raise MeasureError(f"cannot read the instance '{card}'")
                nodes, model = [node(word.lower()) for word in plain[:-1]], plain[-1].lower()
                leaf = _leaf(path, nodes, model, card)
                if leaf:
                    found.append(leaf)
                elif model in subckts:
                    formal, body = subckts[model]
                    if len(formal) != len(nodes):
                        raise MeasureError(f"{path}: {len(nodes)} nodes for {model}, which has {len(formal)} ports")
                    if model in stack:
                        raise MeasureError(f"{path}: subcircuit {model} instantiates itself")
                    walk(body, path + ".", dict(zip(formal, nodes)), stack + (model,))
                else:
                    raise MeasureError(f"{path}: no subcircuit or kit device named {model}")
            elif letter in "rclvib":
                if len(words) < 3 or "=" in words[1] + words[2]:
                    raise MeasureError(f"cannot read the card '{card}'")
                kind = {"r": "resistor", "c": "capacitor", "l": "inductor", "v": "vsource", "i": "isource"}.get(letter)
                if letter == "b":
                    if not re.search(r"(?i)\b[vi]=", " ".join(words)):
                        raise MeasureError(f"cannot read the behavioural source '{card}'")
                    kind = "vsource" if re.search(r"(?i)\bv=", " ".join(words)) else "isource"
                found.append(Element(path, kind, (node(words[1].lower()), node(words[2].lower())), card))
            else:
                raise MeasureError(f"{path}: element '{card}' is of a kind the flattening does not read")

    walk(top, "", {}, ())
    return found


def hbts(cards):
    """[(instance path, collector node, emitter node)] for every HBT reached from the top level."""
    found = [(element.path, element.nodes[0], element.nodes[2]) for element in flatten(cards) if element.kind == "hbt"]
    if not found:
        raise MeasureError("the netlist holds no HBT")
    return found


QUAD_NODES = {"if_p", "if_n", "lo_p", "lo_n", "vqb"}


def core_rf_stage(cards):
    """Lower-case names of the instances of subcircuit core that belong to the RF stage.

    On the schematic that is the rf_stage instance xrf. On the extracted core, which is flat and
    keeps few device names, it is every device that touches none of the quad's own nodes."""
    inside, found, seen = False, set(), False
    for card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "core"
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xrcq":
            name, nodes, model = _instance(card)
            if name == "xrf" or (name != "xquad" and not QUAD_NODES & set(nodes)):
                found.add(name)
    if not seen:
        raise MeasureError("the netlist holds no subcircuit core")
    return found
