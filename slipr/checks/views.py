# ------------------------------------------------------------------------------
# slipr/checks/views.py  Pin names and directions against kit views
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .. import kit

SUPPLIES = {"iovdd", "iovss", "vdd", "vss"}


class ViewError(ValueError):
    """A view that lacks the cell or can't be read."""


def verilog_ports(text, cell):
    """Signal ports of one Verilog module with their directions."""
    match = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise ViewError(f"Verilog has no module {cell}")
    names = [n.strip() for n in match.group(1).split(",") if n.strip()]
    directions = {}
    for kind, rest in re.findall(r"\b(input|output|inout)\s+([^;]+);", match.group(2)):
        for name in rest.replace("wire", " ").split(","):
            directions[name.strip()] = kind
    missing = [n for n in names if n not in directions]
    if missing:
        raise ViewError(f"Verilog {cell}: no direction for {', '.join(missing)}")
    return {n: directions[n] for n in names if n not in SUPPLIES}


def liberty_pins(path, cell):
    path = Path(path)
    if not path.exists():
        raise ViewError(f"Liberty file missing: {path}")
    library = parse_liberty(path.read_text())
    try:
        group = library.get_group("cell", cell)
    except KeyError as error:
        raise ViewError(f"{path} has no cell {cell}") from error
    return cell_pins(group)


def cell_pins(group):
    """Direction and pad flag of each pin of a Liberty cell group."""
    pins = {}
    for pin in group.get_groups("pin"):
        pins[str(pin.args[0]).strip('"')] = {
            "direction": str(pin["direction"]).strip('"'),
            "is_pad":    str(pin["is_pad"]).strip('"') == "true",
        }
    return pins


def compare(cell, ours, theirs, verilog):
    """Lines naming each disagreement; an empty list passes.

    A pad pin that Liberty gives as input or output may be inout in the
    kit's Verilog, which declares every pad pin so.
    """
    misses = []
    if set(ours) != set(theirs):
        misses.append(f"{cell}: Liberty pins {sorted(ours)} differ from the kit's {sorted(theirs)}")
    if set(ours) != set(verilog):
        misses.append(f"{cell}: Liberty pins {sorted(ours)} differ from Verilog ports {sorted(verilog)}")
    for pin in sorted(set(ours) & set(theirs)):
        if ours[pin]["direction"] != theirs[pin]["direction"]:
            misses.append(f"{cell}: {pin} is {ours[pin]['direction']} here, "
                          f"{theirs[pin]['direction']} in the kit's Liberty")
    for pin in sorted(set(ours) & set(verilog)):
        mine, other = ours[pin]["direction"], verilog[pin]
        if mine == other:
            continue
        if other == "inout" and ours[pin]["is_pad"] and mine in ("input", "output"):
            continue
        misses.append(f"{cell}: {pin} is {mine} in Liberty and {other} in Verilog")
    return misses


def main(corner, cells, build):
    misses = []
    verilog = kit.io_verilog().read_text()
    for cell in cells:
        ours = liberty_pins(Path(build) / "lib" / corner.name / f"{cell}.lib", cell)
        theirs = cell_pins(kit.cell_group(cell))
        misses += compare(cell, ours, theirs, verilog_ports(verilog, cell))
        print(f"views {cell}: {len(ours)} signal pins compared")
    for miss in misses:
        print(f"views: {miss}", file=sys.stderr)
    print(f"views: {'FAIL' if misses else 'pass'}")
    return 1 if misses else 0
