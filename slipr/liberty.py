# ------------------------------------------------------------------------------
# slipr/liberty.py  Liberty writer, one library a cell and corner
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import kit, tables

RAILS = (
    ("iovdd", "primary_power"),
    ("iovss", "primary_ground"),
    ("vdd",   "primary_power"),
    ("vss",   "primary_ground"),
)

# Written only where the kit's cell group has them
CELL_FLAGS = ("pad_cell", "dont_touch", "dont_use")

HEADER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def _flag(value):
    return "true" if value else "false"


def _num(value):
    return f"{float(value):.6g}"


def _row(values):
    return ", ".join(_num(v) for v in values)


def _template_name(index_1, index_2, names):
    key = (tuple(index_1), tuple(index_2))
    if key not in names:
        names[key] = f"delay_template_{len(index_1)}x{len(index_2)}_{len(names) + 1}"
    return names[key]


def write_library(data, path, header=None, view=None):
    """Liberty text of one cell at one corner from its tables."""
    header = header or kit.header()
    cell = data["cell"]
    view = view or kit.cell_view(cell)
    corner = data["corner"]
    conditions = data["conditions"]
    templates = {}
    for arc in data["arcs"].values():
        _template_name(arc["index_1"], arc["index_2"], templates)

    out = []
    put = out.append
    put(f"/* {cell} at {corner}, written by slipr.liberty from the project's ngspice runs */")
    put(f"library ({cell}_{corner}) {{")
    put(f'  comment : "slipr characterisation of {cell}, corner {corner}";')
    put(f"  delay_model : {header['delay_model']};")
    load_value, load_unit = header["capacitive_load_unit"]
    put(f"  capacitive_load_unit ({_num(load_value)}, {load_unit});")
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit",
                "time_unit", "voltage_unit"):
        put(f'  {key} : "{header[key]}";')
    for key in HEADER_KEYS:
        put(f"  {key} : {_num(header[key])};")
    put(f"  voltage_map (vdd, {_num(conditions['vdd'])});")
    put(f"  voltage_map (iovdd, {_num(conditions['iovdd'])});")
    put("  voltage_map (vss, 0);")
    put("  voltage_map (iovss, 0);")
    put("  nom_process : 1;")
    put(f"  nom_temperature : {_num(conditions['temp'])};")
    put(f"  nom_voltage : {_num(conditions['vdd'])};")
    put(f"  operating_conditions ({corner}) {{")
    put("    process : 1;")
    put(f"    temperature : {_num(conditions['temp'])};")
    put(f"    voltage : {_num(conditions['vdd'])};")
    put("  }")
    put(f"  default_operating_conditions : {corner};")
    for (index_1, index_2), name in templates.items():
        put(f"  lu_table_template ({name}) {{")
        put("    variable_1 : input_net_transition;")
        put("    variable_2 : total_output_net_capacitance;")
        put(f'    index_1 ("{_row(index_1)}");')
        put(f'    index_2 ("{_row(index_2)}");')
        put("  }")

    put(f"  cell ({cell}) {{")
    put(f"    area : {_num(view['area'])};")
    for key in CELL_FLAGS:
        if key in view:
            put(f"    {key} : {_flag(view[key])};")
    for rail, kind in RAILS:
        put(f"    pg_pin ({rail}) {{")
        put(f"      pg_type : {kind};")
        put(f'      voltage_name : "{rail}";')
        put("    }")
    for pin, attrs in view["pins"].items():
        put(f"    pin ({pin}) {{")
        put(f'      direction : "{attrs["direction"]}";')
        if "is_pad" in attrs:
            put(f"      is_pad : {_flag(attrs['is_pad'])};")
        if "function" in attrs:
            put(f'      function : "{attrs["function"]}";')
        if "three_state" in attrs:
            put(f'      three_state : "{attrs["three_state"]}";')
        if "drive_current" in attrs:
            put(f"      drive_current : {_num(attrs['drive_current'])};")
        put(f"      related_power_pin : {attrs['related_power_pin']};")
        put(f"      related_ground_pin : {attrs['related_ground_pin']};")
        caps = data["capacitance"].get(pin)
        if caps:
            rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
            put(f"      capacitance : {_num((rise + fall) / 2)};")
            put(f"      rise_capacitance : {_num(rise)};")
            put(f"      fall_capacitance : {_num(fall)};")
        elif attrs["direction"] in ("input", "inout"):
            raise tables.TableError(f"{cell} {corner}: input pin {pin} has no measured capacitance")
        for arc in data["arcs"].values():
            if arc["pin"] != pin:
                continue
            name = _template_name(arc["index_1"], arc["index_2"], templates)
            put("      timing () {")
            put(f'        related_pin : "{arc["related_pin"]}";')
            put(f"        timing_sense : {arc['timing_sense']};")
            put(f"        timing_type : {arc['timing_type']};")
            for kind in tables.kinds(arc):
                index_1, index_2, values = tables.table(arc, kind, where=f"{cell} {corner}")
                put(f"        {kind} ({name}) {{")
                put(f'          index_1 ("{_row(index_1)}");')
                put(f'          index_2 ("{_row(index_2)}");')
                rows = [f'"{_row(r)}"' for r in np.atleast_2d(values)]
                put("          values ( \\")
                put(",  \\\n".join(f"            {r}" for r in rows) + " \\")
                put("          );")
                put("        }")
            put("      }")
        put("    }")
    put("  }")
    put("}")
    text = "\n".join(out) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
