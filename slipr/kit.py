# ------------------------------------------------------------------------------
# slipr/kit.py  Kit paths, Liberty header, index grids and views
# ------------------------------------------------------------------------------

import os
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

KIT          = "ihp-sg13g2"
HEADER_LIB   = "typ_1p2V_3p3V_25C"
TABLE_KINDS  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class KitError(RuntimeError):
    """The kit is missing, or one of its files lacks what is asked."""


# ==============================================================================
# Paths
# ==============================================================================

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={root}")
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
    """Parsed kit Liberty library of one shipped corner."""
    return parse_liberty(io_liberty(kit_corner).read_text())


def _unquote(value):
    return str(value).strip().strip('"')


def header():
    """Units, thresholds and derate of the kit's Liberty header."""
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
        value = lib[key]
        if value is None:
            raise KitError(f"kit Liberty header has no {key}")
        out[key] = _unquote(value)
    load = lib.get_attributes("capacitive_load_unit")
    if not load:
        raise KitError("kit Liberty header has no capacitive_load_unit")
    out["capacitive_load_unit"] = tuple(load[0])
    for key in keys[6:]:
        out[key] = float(out[key])
    return out


def cell_group(cell, kit_corner=HEADER_LIB):
    lib = liberty(kit_corner)
    try:
        return lib.get_group("cell", cell)
    except KeyError as error:
        raise KitError(f"kit Liberty {kit_corner} has no cell {cell}") from error


def timing_group(cell, pin, related_pin, kit_corner=HEADER_LIB, timing_type="combinational"):
    group = cell_group(cell, kit_corner).get_group("pin", pin)
    for timing in group.get_groups("timing"):
        kind = _unquote(timing["timing_type"] or "combinational")
        if _unquote(timing["related_pin"]) == related_pin and kind == timing_type:
            return timing
    raise KitError(f"kit {kit_corner} has no {timing_type} arc {related_pin} to {pin} on {cell}")


def kit_table(cell, pin, related_pin, kind, kit_corner=HEADER_LIB):
    """Index and values of one kit table, for comparison and grids only."""
    timing = timing_group(cell, pin, related_pin, kit_corner)
    try:
        table = timing.get_group(kind)
    except KeyError as error:
        raise KitError(f"kit {kit_corner} {cell} {related_pin} to {pin} has no {kind}") from error
    index_1 = np.asarray(table.get_array("index_1")).ravel().astype(float)
    index_2 = np.asarray(table.get_array("index_2")).ravel().astype(float)
    values = np.asarray(table.get_array("values"), dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise KitError(f"kit table {cell} {kind} has shape {values.shape}")
    return index_1, index_2, values


def index_grid(cell, pin, related_pin):
    """Slew and load indices of an arc, read from the kit's cell group."""
    grids = {}
    for kind in TABLE_KINDS:
        index_1, index_2, _ = kit_table(cell, pin, related_pin, kind)
        grids[kind] = (tuple(index_1), tuple(index_2))
    if len(set(grids.values())) != 1:
        kinds = ", ".join(f"{kind} {len(i1)}x{len(i2)}" for kind, (i1, i2) in grids.items())
        raise KitError(f"kit tables of {cell} {related_pin} to {pin} differ in grid: {kinds}")
    index_1, index_2 = grids[TABLE_KINDS[0]]
    return list(index_1), list(index_2)


def cell_view(cell):
    """Area, pad attributes and pin attributes from the kit's views.

    An attribute that the kit's cell group lacks is left out of the view,
    so that the writer leaves it out rather than writing false.
    """
    group = cell_group(cell)

    def flag(value, where):
        text = _unquote(value)
        if text not in ("true", "false"):
            raise KitError(f"kit Liberty {where} is {text!r}, neither true nor false")
        return text == "true"

    # Cell attributes
    if group["area"] is None:
        raise KitError(f"kit Liberty cell {cell} has no area")
    view = {"area": float(group["area"]), "pins": {}}
    for key in ("pad_cell", "dont_touch", "dont_use"):
        if group[key] is not None:
            view[key] = flag(group[key], f"{cell} {key}")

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
    """Width and height of one LEF macro, read between MACRO and its END."""
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      _lef_text(), re.S | re.M)
    if not macro:
        raise KitError(f"kit LEF has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise KitError(f"kit LEF MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))
