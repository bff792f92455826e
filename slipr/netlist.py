# ------------------------------------------------------------------------------
# slipr/netlist.py  Cell hierarchies from the kit with swapped diodes
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

SWAPPED      = {"dantenna": "slipr_dantenna"}
CARD_NAMES   = {"darea": "slipr_darea", "dperim": "slipr_dperim"}
DIODE_KINDS  = ("dantenna", "dpantenna", "slipr_dantenna")
SUBSTRATE    = "sub!"
SUBSTRATE_TIE = "Vslipr_substrate sub! iovss 0"

_TT = re.compile(r"\s*\btt\s*=\s*[-+]?[0-9.]+(?:[eE][-+]?\d+)?", re.I)


class NetlistError(RuntimeError):
    """Kit netlist or diode card unusable"""


@dataclass
class Subckt:
    name:  str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Instance:
    name:   str
    nodes:  list
    callee: str
    params: dict


# ==============================================================================
# Parsing
# ==============================================================================

def parse_subckts(text):
    """Subcircuits of a SPICE file"""
    joined, numbers = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
            numbers.append(number)
    subckts = {}
    current = None
    for number, line in zip(numbers, joined):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = Subckt(words[1], ports)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt: {line}")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"line {len(text.splitlines())}: the file ends inside "
                           f"subcircuit {current.name}, which has no .ends")
    return subckts


def parse_instance(line):
    words = line.split()
    plain = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return Instance(words[0], plain[:-1], plain[-1], params)


def kit_subckts():
    path = kit.io_spice()
    try:
        return parse_subckts(path.read_text())
    except UnicodeDecodeError as error:
        line = path.read_bytes()[:error.start].count(b"\n") + 1
        raise NetlistError(f"kit netlist {path} line {line}: not UTF-8 text") from error
    except NetlistError as error:
        raise NetlistError(f"kit netlist {path} {error}") from error


def _kit_netlist():
    """Kit netlist as a message names it"""
    try:
        return f"kit netlist {kit.io_spice()}"
    except kit.KitError:
        return "kit netlist"


def hierarchy(cell, subckts):
    """Hierarchy under a cell, children first"""
    if cell not in subckts:
        raise NetlistError(f"{_kit_netlist()} has no subcircuit {cell}")
    order = []

    def visit(name):
        if name in order:
            return
        for line in subckts[name].lines:
            if line[0] in "Xx":
                callee = parse_instance(line).callee
                if callee in subckts:
                    visit(callee)
        order.append(name)

    visit(cell)
    return order


# ==============================================================================
# Diode cards
# ==============================================================================

def _card(text, name):
    match = re.search(rf"^\.MODEL\s+{name}\s+D\s*\(.*?\)", text, re.M | re.I | re.S)
    if not match:
        raise NetlistError(f"kit diode cards have no model {name}")
    return match.group(0)


def kit_transit_times():
    """Diode transit times in seconds"""
    text = kit.diode_cards().read_text()
    result = {}
    for subckt, card in (("dantenna", "darea"), ("dpantenna", "dparea")):
        match = re.search(r"\btt\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", _card(text, card), re.I)
        result[subckt] = float(match.group(1)) if match else 0.0
    result["slipr_dantenna"] = result["dantenna"]
    return result


def scaled_name(kind, divisor):
    """Subcircuit of a diode kind with the kit's tt divided"""
    return f"slipr_{kind}_tt{divisor:g}"


def _card_copies(title, subckt, names, tt_of):
    """Copies of the kit's darea and dperim cards and of dantenna under own names

    tt_of gives a card's new tt clause from the card's name and the kit's tt
    in seconds, None where the card has none, or an empty text to remove it.
    """
    text = kit.diode_cards().read_text()
    lines = [f"* Copies of the kit's darea and dperim cards with {title} (slipr.netlist)"]
    for kit_name, own_name in names.items():
        card = _card(text, kit_name)
        match = re.search(r"\btt\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", card, re.I)
        clause = tt_of(kit_name, float(match.group(1)) if match else None)
        card = re.sub(rf"(\.MODEL\s+){kit_name}\b", rf"\g<1>{own_name}", card, flags=re.I)
        card = _TT.sub(clause, card)
        lines.append(card)
    match = re.search(r"^\.subckt\s+dantenna\b.*?^\.ends\s+dantenna", text, re.M | re.S | re.I)
    if not match:
        raise NetlistError("kit diode cards have no subcircuit dantenna")
    body = re.sub(r"\bdantenna\b", subckt, match.group(0))
    for kit_name, own_name in names.items():
        body = re.sub(rf"\b{kit_name}\b", own_name, body)
    lines.append(body)
    return "\n".join(lines) + "\n"


def scaled_cards(divisor):
    """Copies of the kit's darea and dperim cards with tt divided"""
    if not divisor > 1:
        raise NetlistError(f"transit-time divisor {divisor!r} is not above 1")
    def divided(kit_name, tt):
        if tt is None:
            raise NetlistError(f"kit diode card {kit_name} has no tt to divide")
        return f" tt={tt / divisor:.6e}"

    names = {kit_name: f"slipr_{kit_name}_tt{divisor:g}" for kit_name in CARD_NAMES}
    return _card_copies(f"tt divided by {divisor:g}", scaled_name("dantenna", divisor), names,
                        divided)


def swapped_cards():
    """Diode cards without transit time"""
    text = _card_copies("tt removed", SWAPPED["dantenna"], CARD_NAMES, lambda kit_name, tt: "")
    if re.search(r"\btt\s*=", text, re.I):
        raise NetlistError("tt left in a swapped card")
    return text


# ==============================================================================
# Rendering
# ==============================================================================

def swap_line(line):
    """Device line on the swapped diode"""
    if line[0] not in "Xx":
        return line
    instance = parse_instance(line)
    if instance.callee not in SWAPPED:
        return line
    words = line.split()
    index = max(i for i, w in enumerate(words) if w == instance.callee)
    words[index] = SWAPPED[instance.callee]
    return " ".join(words)


def _subckt_text(name, sub, lines):
    """One subcircuit block under a given name"""
    out = [f".subckt {name} {' '.join(sub.ports)}", *lines]
    if any(SUBSTRATE in line.split() for line in sub.lines):
        if "iovss" not in sub.ports:
            raise NetlistError(f"{sub.name} uses {SUBSTRATE} but has no iovss port")
        # rppd body terminal, held by the cell's P guard ring on iovss
        out.append(SUBSTRATE_TIE)
    out += [f".ends {name}", ""]
    return out


def render(cell, subckts=None, swap=True, divisor=None):
    """Netlist text of one cell, on the swapped, the kit's or tt-divided cards"""
    subckts = subckts or kit_subckts()
    if divisor is not None:
        return _render_scaled(cell, subckts, divisor)
    out = [
        f"* {cell}: kit hierarchy from sg13g2_io.spi, written by slipr.netlist",
        "* Device lines are the kit's; dantenna instances use slipr_dantenna."
        if swap else "* Device lines and diode cards are the kit's.",
        "",
    ]
    if swap:
        out.append(swapped_cards())
    for name in hierarchy(cell, subckts):
        sub = subckts[name]
        out += _subckt_text(name, sub, [swap_line(line) if swap else line for line in sub.lines])
    return "\n".join(out)


def _render_scaled(cell, subckts, divisor):
    """Netlist text with every dantenna instance on the kit's cards, tt divided"""
    scaled = {kind: scaled_name(kind, divisor) for kind in SWAPPED}

    def line_of(line):
        if line[0] not in "Xx" or parse_instance(line).callee not in scaled:
            return line
        return _with_callee(line, scaled[parse_instance(line).callee])

    out = [
        f"* {cell}: kit hierarchy from sg13g2_io.spi, written by slipr.netlist",
        f"* Device lines are the kit's; dantenna instances use the kit's cards with tt "
        f"divided by {divisor:g}.",
        "",
        scaled_cards(divisor),
    ]
    for name in hierarchy(cell, subckts):
        out += _subckt_text(name, subckts[name], [line_of(line) for line in subckts[name].lines])
    return "\n".join(out)


# ==============================================================================
# Kit cards on named instances
# ==============================================================================

def _with_callee(line, callee):
    """Instance line calling another subcircuit"""
    words = line.split()
    index = max(i for i, w in enumerate(words) if i > 0 and "=" not in w)
    words[index] = callee
    return " ".join(words)


def card_text(callee, transit=None):
    """Card a diode subcircuit carries, as a report names it"""
    transit = transit or kit_transit_times()
    if callee in SWAPPED.values():
        return f"{callee}, tt removed"
    return f"{callee}, the kit's, tt {transit[callee]:.4g} s"


def _diode_callee(kind, restored):
    """Subcircuit a diode instance calls in a render"""
    if kind in SWAPPED and not restored:
        return SWAPPED[kind]
    return kind


def render_kit_cards(cell, paths, subckts=None, top="xdut"):
    """Netlist text with the kit's card on named diode instances alone, and their cards

    Each subcircuit on the way to a restored instance is copied under a new
    name, so that other instances of the same subcircuit keep the swapped card.
    """
    subckts = subckts or kit_subckts()
    found = {diode["path"]: diode for diode in diodes(cell, subckts, top)}
    for path in paths:
        if path not in found:
            raise NetlistError(f"{cell} has no diode instance {path}; its diodes are "
                               f"{', '.join(found)}")
    named = list(dict.fromkeys(paths))
    restored = {tuple(path.split(".")[1:]) for path in named if found[path]["kind"] in SWAPPED}

    # Copy of each subcircuit on a restored path, keyed by instance steps
    copies, order = {}, []

    def visit(name, steps):
        if steps in copies:
            return
        if steps:
            copies[steps] = f"{name}_kit{len(copies)}"
        for line in subckts[name].lines:
            if line[0] not in "Xx":
                continue
            instance = parse_instance(line)
            child = steps + (instance.name.lower(),)
            if instance.callee in subckts and any(r[:len(child)] == child for r in restored):
                visit(instance.callee, child)
        order.append((name, steps))

    if restored:
        visit(cell, ())

    def lines_of(name, steps):
        out = []
        for line in subckts[name].lines:
            if line[0] not in "Xx":
                out.append(line)
                continue
            child = steps + (parse_instance(line).name.lower(),)
            if child in copies:
                out.append(_with_callee(line, copies[child]))
            elif child in restored:
                out.append(line)
            else:
                out.append(swap_line(line))
        return out

    cards, transit = [], kit_transit_times()
    for path in named:
        kind = found[path]["kind"]
        back = tuple(path.split(".")[1:]) in restored
        first, repeat = _diode_callee(kind, False), _diode_callee(kind, back)
        cards.append({"path": path, "kind": kind, "first": first, "repeat": repeat,
                      "restored": back, "first_card": card_text(first, transit),
                      "repeat_card": card_text(repeat, transit)})

    out = [
        f"* {cell}: kit hierarchy from sg13g2_io.spi, written by slipr.netlist",
        "* Device lines are the kit's; dantenna instances use slipr_dantenna, with the",
        "* kit's card asked for on these instances:",
    ]
    for card in cards:
        if card["restored"]:
            out.append(f"*   {card['path']}, the kit's {card['repeat']} through copies of "
                       f"the subcircuits on its path")
        else:
            out.append(f"*   {card['path']}, a {card['kind']} instance, which keeps the kit's "
                       f"card in every render, so nothing changes")
    out += ["", swapped_cards()]

    # Copies before the cell that calls them, children first
    for name in hierarchy(cell, subckts):
        if name != cell:
            out += _subckt_text(name, subckts[name], [swap_line(line) for line in subckts[name].lines])
    for name, steps in order:
        if steps:
            out += _subckt_text(copies[steps], subckts[name], lines_of(name, steps))
    out += _subckt_text(cell, subckts[cell], lines_of(cell, ()))
    return "\n".join(out), cards


def ports(cell, subckts=None):
    subckts = subckts or kit_subckts()
    if cell not in subckts:
        raise NetlistError(f"{_kit_netlist()} has no subcircuit {cell}")
    return list(subckts[cell].ports)


def has_node(cell, path, subckts=None):
    """Dotted node path found under a cell"""
    subckts = subckts or kit_subckts()
    *instances, node = path.lower().split(".")
    name = cell
    for step in instances:
        if name not in subckts:
            return False
        found = [parse_instance(line) for line in subckts[name].lines
                 if line[0] in "Xx" and line.split()[0].lower() == step]
        if len(found) != 1:
            return False
        name = found[0].callee
    if name not in subckts:
        return False
    sub = subckts[name]
    nodes = {p.lower() for p in sub.ports}
    for line in sub.lines:
        if line[0] in "Xx":
            nodes.update(n.lower() for n in parse_instance(line).nodes)
    return node in nodes


def write(cell, folder, subckts=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    path.write_text(render(cell, subckts))
    return path


# ==============================================================================
# Diode instances
# ==============================================================================

def diodes(cell, subckts=None, top="xdut"):
    """Antenna and ESD diodes of a cell"""
    subckts = subckts or kit_subckts()
    found = []

    def walk(name, path, nodes):
        sub = subckts[name]
        mapping = dict(zip(sub.ports, nodes))
        for line in sub.lines:
            if line[0] not in "Xx":
                continue
            instance = parse_instance(line)
            resolved = [mapping.get(n, f"{path}.{n}") for n in instance.nodes]
            child = f"{path}.{instance.name.lower()}"
            if instance.callee in subckts:
                walk(instance.callee, child, resolved)
            elif instance.callee in DIODE_KINDS:
                found.append({
                    "path":    child,
                    "kind":    instance.callee,
                    "anode":   resolved[0],
                    "cathode": resolved[1],
                    "l":       instance.params.get("l"),
                    "w":       instance.params.get("w"),
                })

    walk(cell, top, ports(cell, subckts))
    return found
