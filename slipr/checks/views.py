# ------------------------------------------------------------------------------
# slipr/checks/views.py  Pins and pad attributes against kit views
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from .. import kit, tables

SUPPLIES   = {"iovdd", "iovss", "vdd", "vss"}
CELL_KEYS  = ("area", "pad_cell", "dont_touch", "dont_use",
              "cell_footprint", "pad_drivers", "bond_pads")
PIN_KEYS   = ("direction", "is_pad", "function", "three_state", "drive_current",
              "related_power_pin", "related_ground_pin", "input_voltage", "output_voltage")
NUMBERS    = {"area", "drive_current", "pad_drivers", "bond_pads"}
VOLTAGES   = ("input_voltage", "output_voltage")


class ViewError(ValueError):
    """Unreadable view or missing cell"""


# ==============================================================================
# Verilog
# ==============================================================================

def verilog_ports(text, cell):
    """Signal ports and directions"""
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


# ==============================================================================
# Liberty
# ==============================================================================

def _value(key, value):
    """Unquoted text or number"""
    if value is None:
        return None
    text = str(value).strip().strip('"')
    if key in NUMBERS:
        try:
            return float(text)
        except ValueError as error:
            raise ViewError(f"{key} {text!r} is not a number") from error
    return text


def read_library(path):
    """Parsed Liberty file"""
    path = Path(path)
    if not path.exists():
        raise ViewError(f"Liberty file missing: {path}")
    try:
        return parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise ViewError(f"{path} can't be parsed: {error}") from error


def library_cell(library, cell, where):
    """Cell and pin attributes"""
    # get_group asserts rather than raising KeyError on a missing group
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise ViewError(f"{where} has {len(groups)} cell groups {cell}, not one")
    out = cell_attributes(groups[0], f"{where} {cell}")
    out["voltages"] = {kind: {str(group.args[0]).strip('"') for group in library.get_groups(kind)}
                       for kind in VOLTAGES}
    return out


def liberty_cell(path, cell):
    return library_cell(read_library(path), cell, path)


def cell_attributes(group, where):
    """Copied attributes and arcs"""
    attributes = {key: _value(key, group[key]) for key in CELL_KEYS}
    pins = {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        pins[name] = {key: _value(key, pin[key]) for key in PIN_KEYS}
        pins[name]["arcs"] = timing_arcs(pin, f"{where} pin {name}")
    return {"attributes": attributes, "pins": pins}


def timing_arcs(pin, where):
    """Timing arcs of one pin"""
    # An absent timing_type is combinational in Liberty, an absent sense stays None
    arcs = set()
    for timing in pin.get_groups("timing"):
        related = timing["related_pin"]
        if related is None:
            raise ViewError(f"{where}: a timing group has no related_pin")
        kind = _value("timing_type", timing["timing_type"]) or "combinational"
        arcs.add((_value("related_pin", related), kind,
                  _value("timing_sense", timing["timing_sense"])))
    return arcs


def kit_liberty(corner):
    """Kit io Liberty of a corner"""
    # Cell and pin attributes are the same in every shipped corner
    return kit.io_liberty(corner.kit_name or kit.HEADER_LIB)


# ==============================================================================
# Read back against the table file
# ==============================================================================

def library_arcs(path, cell):
    """Arc keys of a written library"""
    found = liberty_cell(path, cell)
    return {f"{related}_to_{pin}_{kind}"
            for pin, attrs in found["pins"].items() for related, kind, _ in attrs["arcs"]}


def read_back(data, path):
    """Lines and problems of a written library against its table file"""
    cell = data["cell"]
    path = Path(path)
    written = set(data["arcs"])
    entries = data.get("left_out", {})
    if not isinstance(entries, dict) or not all(isinstance(e, dict) for e in entries.values()):
        raise tables.TableError(f"{cell} {data['corner']}: left-out arcs can't be read")
    left_out = {key: entry.get("check", "N1") for key, entry in entries.items()}

    # A cell whose every arc is left out has no library, so a file there is stale
    if written:
        found = library_arcs(path, cell)
        lines = [f"read back {path}, {len(written)} written arc{'s' if len(written) > 1 else ''} "
                 "present"]
    elif path.exists():
        return [], [f"{path} is there, where every arc of {cell} is left out"]
    else:
        found = set()
        lines = [f"read back {path}, no library as every arc of {cell} is left out"]

    problems = [f"{path} holds {key}, which {left_out[key]} left out"
                for key in sorted(found & set(left_out))]
    problems += [f"{path} lacks {key}, which the table file writes"
                 for key in sorted(written - found)]
    problems += [f"{path} holds {key}, which the table file does not list"
                 for key in sorted(found - written - set(left_out))]
    if problems:
        return [], problems
    lines += [f"read back {path}, {key} left out on {check} and absent"
              for key, check in left_out.items()]
    return lines, []


# ==============================================================================
# Comparison
# ==============================================================================

def _shown(value):
    if value is None:
        return "absent"
    return f"{value:g}" if isinstance(value, float) else value


def _arcs_shown(arcs):
    return ", ".join(" ".join(_shown(part) for part in arc) for arc in sorted(arcs, key=str))


def compare(cell, ours, theirs, verilog, left_out=()):
    """Disagreements, none to pass"""
    misses = []

    # Cell attributes
    for key in CELL_KEYS:
        mine, other = ours["attributes"][key], theirs["attributes"][key]
        if mine != other:
            misses.append(f"{cell}: {key} is {_shown(mine)} here, {_shown(other)} in the kit's Liberty")

    # Pins and arcs
    pins, kit_pins = ours["pins"], theirs["pins"]
    if set(pins) != set(kit_pins):
        misses.append(f"{cell}: Liberty pins {sorted(pins)} differ from the kit's {sorted(kit_pins)}")
    if set(pins) != set(verilog):
        misses.append(f"{cell}: Liberty pins {sorted(pins)} differ from Verilog ports {sorted(verilog)}")
    for pin in sorted(set(pins) & set(kit_pins)):
        for key in PIN_KEYS:
            mine, other = pins[pin][key], kit_pins[pin][key]
            if mine != other:
                misses.append(f"{cell}: {pin} {key} is {_shown(mine)} here, "
                              f"{_shown(other)} in the kit's Liberty")
        mine, other = pins[pin]["arcs"], kit_pins[pin]["arcs"]
        if mine - other:
            misses.append(f"{cell}: {pin} timing arcs {_arcs_shown(mine - other)} "
                          "are not in the kit's Liberty")

        # Left-out arcs not asked for
        missing = {arc for arc in other - mine if (pin, *arc) not in set(left_out)}
        if missing:
            misses.append(f"{cell}: {pin} timing arcs {_arcs_shown(missing)} "
                          "of the kit's Liberty are missing here")

    # Voltage groups
    for pin in sorted(pins):
        for kind in VOLTAGES:
            name = pins[pin][kind]
            if name is not None and name not in ours["voltages"][kind]:
                misses.append(f"{cell}: {pin} names {kind} {name}, which the library does not define")

    # Directions against Verilog
    for pin in sorted(set(pins) & set(verilog)):
        mine, other = pins[pin]["direction"], verilog[pin]
        if mine == other:
            continue

        # The kit's Verilog declares every pad pin inout, Liberty input or output
        if other == "inout" and pins[pin]["is_pad"] == "true" and mine in ("input", "output"):
            continue
        misses.append(f"{cell}: {pin} is {mine} in Liberty and {other} in Verilog")
    return misses


def left_out_arcs(path):
    """Left-out arcs of a table file"""
    # Without the file every kit arc is asked for, so it can only fail
    if not Path(path).exists():
        return []
    try:
        data = tables.load(path)
    except tables.TableError as error:
        raise ViewError(str(error)) from error
    out = []
    for key, entry in data.get("left_out", {}).items():
        try:
            arc = entry["table"]
            out.append((arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"]))
        except (KeyError, TypeError) as error:
            raise ViewError(f"{path}: left-out arc {key} can't be read") from error
    return out


def main(corner, cells, build):
    misses = []
    kit_path = kit_liberty(corner)
    kit_library = read_library(kit_path)
    verilog = kit.io_verilog().read_text()
    for cell in cells:
        ours = liberty_cell(Path(build) / "lib" / corner.name / f"{cell}.lib", cell)
        theirs = library_cell(kit_library, cell, kit_path)
        left_out = left_out_arcs(Path(build) / "tables" / corner.name / f"{cell}.json")
        for arc in left_out:
            print(f"views {cell}: {arc[0]} arc {_arcs_shown([arc[1:]])} left out by the characteriser")
        misses += compare(cell, ours, theirs, verilog_ports(verilog, cell), left_out)
        print(f"views {cell}: {len(ours['pins'])} signal pins compared with {kit_path.name}")
    for miss in misses:
        print(f"views: {miss}", file=sys.stderr)
    print(f"views: {'FAIL' if misses else 'pass'}")
    return 1 if misses else 0
