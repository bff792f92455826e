# ------------------------------------------------------------------------------
# slipr/kit.py  Kit paths, Liberty header, index grids and views
# ------------------------------------------------------------------------------

import os
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.tokenized import ParserError, UnexpectedEndOfFile, UnexpectedToken

KIT          = "ihp-sg13g2"
HEADER_LIB   = "typ_1p2V_3p3V_25C"
TABLE_KINDS  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CELL_FLAGS   = ("pad_cell", "dont_touch", "dont_use")
CELL_AREAS   = ("pad_drivers", "bond_pads")

# One group opening or simple attribute a line, as the kit writes them
_GROUP_LINE  = re.compile(r'^\s*(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{')
_SIMPLE_LINE = re.compile(r'^\s*(\w+)\s*:\s*"?([^";]*?)"?\s*;')
_QUOTED      = re.compile(r'"[^"]*"')


class KitError(RuntimeError):
    """Kit missing or incomplete"""


# ==============================================================================
# Paths
# ==============================================================================

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if root is None:
        raise KitError(f"PDK_ROOT is not set, set it to the folder that holds {KIT}")
    if not root.strip():
        raise KitError(f"PDK_ROOT is empty, set it to the folder that holds {KIT}")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    if not (Path(root) / KIT).is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {KIT} folder")
    return Path(root)


def kit_dir():
    return pdk_root() / KIT


def io_dir():
    return kit_dir() / "libs.ref" / "sg13g2_io"


def io_spice():
    return _existing(io_dir() / "spice" / "sg13g2_io.spi")


def io_lef():
    return _existing(io_dir() / "lef" / "sg13g2_io.lef")


def io_verilog():
    return _existing(io_dir() / "verilog" / "sg13g2_io.v")


def io_liberty(kit_corner):
    return _existing(io_dir() / "lib" / f"sg13g2_io_{kit_corner}.lib")


def stdcell_liberty(kit_corner="typ_1p20V_25C"):
    return _existing(kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{kit_corner}.lib")


def model_dir():
    return _existing(kit_dir() / "libs.tech" / "ngspice" / "models")


def diode_cards():
    return _existing(model_dir() / "diodes.lib")


def spiceinit():
    return _existing(kit_dir() / "libs.tech" / "ngspice" / ".spiceinit")


def _existing(path):
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


# ==============================================================================
# Liberty views
# ==============================================================================

@lru_cache(maxsize=8)
def liberty(kit_corner):
    """Parsed kit Liberty of one corner"""
    path = io_liberty(kit_corner)
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        line = path.read_bytes()[:error.start].count(b"\n") + 1
        raise KitError(f"{_place(path, line)}: not UTF-8 text") from error
    except OSError as error:
        raise KitError(f"{_place(path)} can't be read: {error.strerror or error}") from error
    try:
        return parse_liberty(text)
    except ExceptionWithLineNum as error:
        # The parser counts lines from 0, and past the last at the end of file
        line = min(error.line_num + 1, max(len(text.splitlines()), 1))
        raise KitError(f"{_place(path, line)}: {_parse_reason(error.e)}") from error
    except ParserError as error:
        raise KitError(f"{_place(path)} does not hold exactly one library group") from error


def _parse_reason(error):
    """Parser failure in words"""
    if isinstance(error, UnexpectedEndOfFile):
        return "the file ends inside a statement"
    if isinstance(error, UnexpectedToken):
        return f"expected {_token(error.expected)}, found {_token(error.actual)}"
    return f"{type(error).__name__} {error}".strip()


def _token(value):
    if value is None:
        return "the end of the file"
    if isinstance(value, (list, tuple)):
        value = "".join(str(part) for part in value)
    value = str(value)
    return value if value.startswith("'") else f"'{value}'"


def _place(path, line=None):
    return f"kit Liberty {path}" if line is None else f"kit Liberty {path} line {line}"


def _line_of(path, pattern):
    """First matching line from 1, or None"""
    compiled = re.compile(pattern)
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if compiled.search(line):
            return number
    return None


def _unquote(value):
    return str(value).strip().strip('"')


def _header_value(lib, key, path):
    values = lib.get_attributes(key)
    if not values:
        raise KitError(f"{_place(path)} header has no {key}")
    if len(values) > 1:
        line = _line_of(path, rf"^\s*{key}\s*[:(]")
        raise KitError(f"{_place(path, line)}: header states {key} {len(values)} times")
    return values[0]


def header():
    """Units, thresholds and derate"""
    path = io_liberty(HEADER_LIB)
    lib = liberty(HEADER_LIB)
    keys = (
        "delay_model", "time_unit", "voltage_unit", "current_unit",
        "pulling_resistance_unit", "leakage_power_unit",
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
    )
    out = {}
    for key in keys:
        out[key] = _unquote(_header_value(lib, key, path))
    out["capacitive_load_unit"] = tuple(_header_value(lib, "capacitive_load_unit", path))
    out["define_cell_area"] = _cell_areas(lib, path)
    for key in keys[6:]:
        try:
            value = float(out[key])
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            line = _line_of(path, rf"^\s*{key}\s*:")
            raise KitError(f"{_place(path, line)}: header {key} {out[key]!r} is not a number")
        out[key] = value
    return out


def _cell_areas(lib, path):
    """Resource of each pad area attribute"""
    # Liberty allows pad_drivers and bond_pads only after their define_cell_area
    areas = {}
    for statement in lib.get_attributes("define_cell_area"):
        if not isinstance(statement, list) or len(statement) != 2:
            line = _line_of(path, r"^\s*define_cell_area\s*\((?![^,()]*,[^,()]*\))")
            raise KitError(f"{_place(path, line)}: define_cell_area {statement!r} "
                           "does not name an area and a resource")
        name, resource = (_unquote(part) for part in statement)
        if name not in CELL_AREAS:
            continue
        if name in areas:
            line = _line_of(path, rf"^\s*define_cell_area\s*\(\s*{name}\s*,")
            raise KitError(f"{_place(path, line)}: header defines cell area {name} twice")
        areas[name] = resource
    return areas


def cell_group(cell, kit_corner=HEADER_LIB):
    groups = liberty(kit_corner).get_groups("cell", cell)
    if len(groups) != 1:
        count = len(groups) or "no"
        raise KitError(f"{_place(io_liberty(kit_corner))} has {count} cell {cell}")
    return groups[0]


def pin_group(cell, pin, kit_corner=HEADER_LIB):
    pins = cell_group(cell, kit_corner).get_groups("pin", pin)
    if len(pins) != 1:
        count = len(pins) or "no"
        raise KitError(f"{_place(io_liberty(kit_corner))}: cell {cell} has {count} pin {pin}")
    return pins[0]


def timing_group(cell, pin, related_pin, kit_corner=HEADER_LIB, timing_type="combinational"):
    for timing in pin_group(cell, pin, kit_corner).get_groups("timing"):
        kind = _unquote(timing["timing_type"] or "combinational")
        if _unquote(timing["related_pin"]) == related_pin and kind == timing_type:
            return timing
    raise KitError(f"{_place(io_liberty(kit_corner))}: cell {cell} has no {timing_type} arc "
                   f"{related_pin} to {pin}")


def kit_table(cell, pin, related_pin, kind, kit_corner=HEADER_LIB, timing_type="combinational"):
    """Index and values of one kit table"""
    path = io_liberty(kit_corner)
    timing = timing_group(cell, pin, related_pin, kit_corner, timing_type)
    arc = related_pin if timing_type == "combinational" else f"{related_pin} {timing_type}"
    what = f"cell {cell} pin {pin} related pin {arc} {kind}"
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise KitError(f"{_place(path)}: {what} appears {len(groups)} times, not once")
    table = groups[0]

    def fail(message, key, row=None):
        line = _table_line(path, cell, pin, related_pin, kind, key, row, timing_type)
        raise KitError(f"{_place(path, line)}: {what} {message}")

    rows = {key: _table_rows(table, key, fail) for key in ("index_1", "index_2", "values")}
    for key in ("index_1", "index_2"):
        if len(rows[key]) != 1:
            fail(f"{key} has {len(rows[key])} rows, not one", key)
    index_1 = np.array(rows["index_1"][0])
    index_2 = np.array(rows["index_2"][0])

    if len(rows["values"]) != index_1.size:
        fail(f"values has {len(rows['values'])} rows, index_1 has {index_1.size} entries", "values")
    for number, row in enumerate(rows["values"], 1):
        if len(row) != index_2.size:
            fail(f"values row {number} has {len(row)} entries, index_2 has {index_2.size}",
                 "values", number)
    return index_1, index_2, np.array(rows["values"])


def pin_capacitance(cell, pin, kit_corner=HEADER_LIB):
    """Rise and fall capacitance of one kit pin, in pF"""
    return {key: _pin_number(cell, pin, key, kit_corner)
            for key in ("rise_capacitance", "fall_capacitance")}


def pin_max_capacitance(cell, pin, kit_corner=HEADER_LIB):
    """max_capacitance of one kit pin, in pF"""
    return _pin_number(cell, pin, "max_capacitance", kit_corner)


def _pin_number(cell, pin, key, kit_corner):
    """One finite number a kit pin states once"""
    path = io_liberty(kit_corner)
    group = pin_group(cell, pin, kit_corner)
    found = group.get_attributes(key)
    if not found:
        raise KitError(f"{_place(path)}: cell {cell} pin {pin} has no {key}")
    if len(found) > 1:
        line = _pin_line(path, cell, pin, key)
        raise KitError(f"{_place(path, line)}: cell {cell} pin {pin} states {key} "
                       f"{len(found)} times")
    text = _unquote(found[0])
    try:
        value = float(text)
    except ValueError:
        value = np.nan
    if not np.isfinite(value):
        line = _pin_line(path, cell, pin, key)
        raise KitError(f"{_place(path, line)}: cell {cell} pin {pin} {key} {text!r} "
                       "is not a number")
    return value


def _pin_line(path, cell, pin, key):
    """Line of a pin attribute, else None"""
    start = re.compile(rf"^\s*{key}\s*:")
    stack = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        group = _GROUP_LINE.match(line)
        if group:
            stack.append((group[1], group[2]))
        elif start.match(line) and stack[-2:] == [("cell", cell), ("pin", pin)]:
            return number
        for _ in range(_QUOTED.sub("", line).count("}")):
            if not stack:
                return None
            stack.pop()
    return None


def _table_rows(table, key, fail):
    """Rows of numbers of a table attribute"""
    found = table.get_attributes(key)
    if len(found) != 1:
        fail(f"has {len(found) or 'no'} {key}", key)
    strings = found[0] if isinstance(found[0], list) else [found[0]]
    rows = []
    for number, item in enumerate(strings, 1):
        row = []
        text = str(getattr(item, "value", item)).replace("\\\n", "")
        for position, entry in enumerate(text.split(","), 1):
            try:
                value = float(entry)
            except ValueError:
                value = np.nan
            if not np.isfinite(value):
                fail(f"{key} row {number} entry {position} is {entry.strip()!r}, not a number",
                     key, number)
            row.append(value)
        rows.append(row)
    return rows


def _table_line(path, cell, pin, related_pin, kind, key, row=None, timing_type="combinational"):
    """Line of a table attribute or row, else None"""
    lines = path.read_text(errors="replace").splitlines()
    start = re.compile(rf"^\s*{key}\s*\(")
    stack = []
    for number, line in enumerate(lines, 1):
        group = _GROUP_LINE.match(line)
        simple = _SIMPLE_LINE.match(line)
        if group:
            stack.append({"name": group[1], "arg": group[2], "attributes": {}})
            if _in_table(stack, cell, pin, kind):
                stack[-2]["found"] = number
        elif simple and stack:
            stack[-1]["attributes"][simple[1]] = simple[2]
        elif start.match(line) and _in_table(stack, cell, pin, kind):
            stack[-2]["found"] = _row_line(lines, number, row)
        for _ in range(_QUOTED.sub("", line).count("}")):
            if not stack:
                return None
            frame = stack.pop()
            attributes = frame["attributes"]
            if ("found" in frame and attributes.get("related_pin") == related_pin
                    and attributes.get("timing_type", "combinational") == timing_type):
                return frame["found"]
    return None


def _in_table(stack, cell, pin, kind):
    if len(stack) < 4:
        return False
    frames = [(frame["name"], frame["arg"]) for frame in stack[-4:-1]]
    return frames == [("cell", cell), ("pin", pin), ("timing", "")] and stack[-1]["name"] == kind


def _row_line(lines, start, row):
    """Line of one quoted row"""
    if row is None:
        return start
    count = 0
    for number in range(start, len(lines) + 1):
        text = lines[number - 1]
        if number == start:
            text = text.split("(", 1)[1]
        count += len(_QUOTED.findall(text))
        if count >= row:
            return number
        if ")" in _QUOTED.sub("", text):
            break
    return start


def index_grid(cell, pin, related_pin, timing_type="combinational", kinds=TABLE_KINDS):
    """Slew and load indices of an arc"""
    grids = {}
    for kind in kinds:
        index_1, index_2, _ = kit_table(cell, pin, related_pin, kind, timing_type=timing_type)
        grids[kind] = (tuple(index_1), tuple(index_2))
    if len(set(grids.values())) != 1:
        shapes = ", ".join(f"{kind} {len(i1)}x{len(i2)}" for kind, (i1, i2) in grids.items())
        raise KitError(f"kit tables of {cell} {related_pin} to {pin} {timing_type} differ in grid: {shapes}")
    index_1, index_2 = grids[kinds[0]]
    return list(index_1), list(index_2)


def cell_view(cell):
    """Area, pad and pin attributes of a cell"""
    # An attribute the kit lacks stays out, so it is never written as false
    group = cell_group(cell)

    def flag(value, where):
        text = _unquote(value)
        if text not in ("true", "false"):
            raise KitError(f"kit Liberty {where} is {text!r}, neither true nor false")
        return text == "true"

    def count(value, where):
        text = _unquote(value)
        try:
            number = float(text)
        except ValueError:
            number = np.nan
        if not (np.isfinite(number) and number >= 0 and number == int(number)):
            raise KitError(f"kit Liberty {where} is {text!r}, not a count")
        return int(number)

    # Cell attributes
    if group["area"] is None:
        raise KitError(f"kit Liberty cell {cell} has no area")
    view = {"area": float(group["area"]), "pins": {}}
    for key in CELL_FLAGS:
        if group[key] is not None:
            view[key] = flag(group[key], f"{cell} {key}")
    if group["cell_footprint"] is not None:
        view["cell_footprint"] = _unquote(group["cell_footprint"])
    for key in CELL_AREAS:
        if group[key] is not None:
            view[key] = count(group[key], f"{cell} {key}")

    # Pin attributes
    for pin in group.get_groups("pin"):
        name = _unquote(pin.args[0])
        entry = {}
        for key in ("direction", "related_power_pin", "related_ground_pin"):
            if pin[key] is None:
                raise KitError(f"kit Liberty cell {cell} pin {name} has no {key}")
            entry[key] = _unquote(pin[key])
        if pin["is_pad"] is not None:
            entry["is_pad"] = flag(pin["is_pad"], f"{cell} pin {name} is_pad")
        for key in ("function", "three_state", "drive_current",
                    "input_voltage", "output_voltage"):
            if pin[key] is not None:
                entry[key] = _unquote(pin[key])
        view["pins"][name] = entry

    # Area against the LEF
    width, height = lef_size(cell)
    if abs(width * height - view["area"]) > 1e-6 * view["area"]:
        raise KitError(f"{cell}: LEF size {width} by {height} disagrees with Liberty area {view['area']}")
    return view


@lru_cache(maxsize=None)
def _lef_text():
    return io_lef().read_text()


def lef_size(cell):
    """Width and height of one LEF macro"""
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      _lef_text(), re.S | re.M)
    if not macro:
        raise KitError(f"kit LEF has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise KitError(f"kit LEF MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))
