"""Flat list of the HBTs of a SPICE deck, with the nodes that ngspice gives their pins."""

import re
from pathlib import Path

from hagmix.measure import MeasureError

HBT_MODELS = ("npn13g2",)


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
    """Cards of a deck with its .include files read in, the kit's model files left out."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    seen.add(path.resolve())
    cards = []
    for card in _cards(path.read_text(errors="replace")):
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


def hbts(cards):
    """[(instance path, collector node, emitter node)] for every HBT reached from the top level."""
    subckts, top, inside = {}, [], None
    for card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            subckts[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            inside = None
        elif head.startswith(".control"):
            break
        elif head.startswith("x"):
            (subckts[inside][1] if inside else top).append(card)
    found = []

    def walk(cards, prefix, ports):
        for card in cards:
            name, nodes, model = _instance(card)
            path = prefix + name
            mapped = [ports.get(node, node if node == "0" else (prefix + node if prefix else node)) for node in nodes]
            if model in HBT_MODELS:
                found.append((path, mapped[0], mapped[2]))
            elif model in subckts:
                formal, body = subckts[model]
                if len(formal) != len(mapped):
                    raise MeasureError(f"{path}: {len(mapped)} nodes for {model}, which has {len(formal)} ports")
                walk(body, path + ".", dict(zip(formal, mapped)))

    walk(top, "", {})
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
