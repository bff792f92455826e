# ------------------------------------------------------------------------------
# slipr/liberty.py  Liberty writer, one library a cell and corner
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import corners, files, kit, tables

RAILS = (
    ("iovdd", "primary_power"),
    ("iovss", "primary_ground"),
    ("vdd",   "primary_power"),
    ("vss",   "primary_ground"),
)

# Written only where the kit's cell group has them
CELL_FLAGS = kit.CELL_FLAGS
CELL_AREAS = kit.CELL_AREAS

# Lower and upper levels of each pin voltage group
VOLTAGE_LEVELS = {
    "input_voltage":  (("vil", "vimin"), ("vih", "vimax")),
    "output_voltage": (("vol", "vomin"), ("voh", "vomax")),
}
POWER_RAILS = {rail for rail, kind in RAILS if kind == "primary_power"}

# The kit's output transition limit, which sets its pads' max_capacitance
TRANSITION_LIMIT_NS = 1.2

# Arcs whose output transition bounds a pad's load
DRIVING_TYPES = ("combinational", "three_state_enable")
RELEASE_TYPE  = "three_state_disable"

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


def voltage_groups(view, conditions, where):
    """Supply level of each input_voltage and output_voltage group the pins name"""
    groups = {}
    for pin, attrs in view["pins"].items():
        for kind in VOLTAGE_LEVELS:
            name = attrs.get(kind)
            if name is None:
                continue
            rail = attrs["related_power_pin"]
            if rail not in POWER_RAILS:
                raise kit.KitError(f"{where}: pin {pin} names {kind} {name} "
                                   f"on {rail}, which is no supply rail")
            first = groups.setdefault((kind, name), (rail, pin))
            if first[0] != rail:
                raise kit.KitError(f"{where}: pins {first[1]} and {pin} name {kind} {name}, "
                                   f"one on {first[0]} and one on {rail}")

    levels = {}
    for rail in {rail for rail, _ in groups.values()}:
        try:
            levels[rail] = float(conditions[rail])
        except (KeyError, TypeError, ValueError):
            levels[rail] = np.nan
        if not np.isfinite(levels[rail]):
            raise tables.TableError(f"{where}: conditions give no {rail} level")

    order = list(VOLTAGE_LEVELS)
    ordered = sorted(groups.items(), key=lambda item: order.index(item[0][0]))
    return {key: levels[rail] for key, (rail, _) in ordered}


def pin_limits(data, view, where):
    """max_transition and max_capacitance of each pin"""
    # The least of the arcs' last points, so no table extrapolates within the limit
    arcs = data["arcs"]
    for key, arc in arcs.items():
        for end in ("related_pin", "pin"):
            if not isinstance(arc.get(end), str):
                raise tables.TableError(f"{where} {key}: arc has no {end}")

    # A pin whose only arcs were left out has no characterised range
    dropped = [entry["table"] for entry in data.get("left_out", {}).values()]
    left_out = {arc[end] for arc in dropped for end in ("related_pin", "pin")}
    limits = {}
    for pin, attrs in view["pins"].items():
        direction = attrs["direction"]
        entry, slews = {}, []
        if pin in left_out and not any(pin in (a["related_pin"], a["pin"]) for a in arcs.values()):
            limits[pin] = entry
            continue
        if direction in ("input", "inout"):
            slews = [_last(arc, "index_1", key, where) for key, arc in arcs.items()
                     if arc.get("related_pin") == pin]
            if not slews and direction == "input":
                raise tables.TableError(f"{where}: {direction} pin {pin} is related pin of no arc, "
                                        "so it has no max_transition")
        if direction in ("output", "inout"):
            ending = {key: arc for key, arc in arcs.items() if arc.get("pin") == pin}
            if not ending:
                raise tables.TableError(f"{where}: {direction} pin {pin} ends no arc, "
                                        "so it has no max_capacitance")
            last_load = min(_last(arc, "index_2", key, where) for key, arc in ending.items())

            # A pad stops where its slowest driven transition reaches the kit's limit
            if attrs.get("is_pad") is True:
                dropped_driving = any(arc["pin"] == pin and arc.get("timing_type") in DRIVING_TYPES
                                      for arc in dropped)
                load = pad_load_limit(ending, dropped_driving, f"{where} pin {pin}")
                if load is not None:
                    entry["max_capacitance"] = min(load, last_load)
            else:
                entry["max_capacitance"] = last_load

            # Outputs carry the largest transition characterised, else OpenSTA
            # binds them to default_max_transition, an input limit. A disable
            # arc's transition is the driver's release, which no load sets.
            slews += [_largest_transition(arc, key, where) for key, arc in ending.items()
                      if arc.get("timing_type") != RELEASE_TYPE]
        if slews:
            entry["max_transition"] = min(slews)
        limits[pin] = entry
    return limits


def _largest_transition(arc, key, where):
    """Largest rise or fall transition of a checked arc"""
    return max(float(np.max(tables.table(arc, kind, where=f"{where} {key}")[2]))
               for kind in ("rise_transition", "fall_transition"))


def _last(arc, axis, key, where):
    """Last point of one checked index of an arc"""
    index_1, index_2, _ = tables.table(arc, tables.TABLE_KINDS[0], where=f"{where} {key}")
    return float({"index_1": index_1, "index_2": index_2}[axis][-1])


def pad_load_limit(ending, dropped_driving, where):
    """Load at which a pad's slowest driven transition reaches the kit's limit"""
    # None where every driving arc was left out, as the pin then has no range
    driving = {}
    for key, arc in ending.items():
        kind = arc.get("timing_type")
        if kind in DRIVING_TYPES:
            driving[key] = arc
        elif kind != RELEASE_TYPE:
            raise tables.TableError(f"{where} {key}: timing type {kind!r} is neither "
                                    f"{', '.join(DRIVING_TYPES)} nor {RELEASE_TYPE}")
    if not driving:
        if dropped_driving:
            return None
        raise tables.TableError(f"{where}: no {' or '.join(DRIVING_TYPES)} arc, "
                                "so it has no max_capacitance")
    loads, slowest = slowest_transition(driving, where)
    return load_at_transition(loads, slowest, where)


def slowest_transition(arcs, where):
    """Loads and the largest transition at each, over arcs, slews and edges"""
    loads, slowest = None, None
    for key, arc in arcs.items():
        for kind in ("rise_transition", "fall_transition"):
            _, index_2, values = tables.table(arc, kind, where=f"{where} {key}")
            if loads is None:
                loads = index_2
            elif not np.array_equal(index_2, loads):
                raise tables.TableError(f"{where} {key}: loads {_row(index_2)} differ from "
                                        f"{_row(loads)} of the pin's other driving arcs")
            column = np.max(values, axis=0)
            slowest = column if slowest is None else np.maximum(slowest, column)
    return loads, slowest


def load_at_transition(loads, slowest, where, limit=TRANSITION_LIMIT_NS):
    """Load at which the slowest transition reaches the limit, else the last load"""
    loads = np.asarray(loads, dtype=float)
    slowest = np.asarray(slowest, dtype=float)
    if loads.ndim != 1 or loads.size < 2 or slowest.shape != loads.shape:
        raise tables.TableError(f"{where}: {slowest.size} transitions on {loads.size} loads, "
                                "where two or more loads and one transition each are needed")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(slowest))):
        raise tables.TableError(f"{where}: a load or transition is not finite")
    if np.any(np.diff(loads) <= 0):
        raise tables.TableError(f"{where}: loads {_row(loads)} are not increasing")

    # Past the limit at the first load, the first interval extended downward.
    # Where that reaches the limit at no positive load, no load meets it, and
    # 0 pF makes OpenSTA flag every load.
    if slowest[0] > limit:
        step = slowest[1] - slowest[0]
        if step <= 0:
            return 0.0
        load = loads[0] - (slowest[0] - limit) * (loads[1] - loads[0]) / step
        return float(max(load, 0.0))

    # First crossing, linear between loads
    reached = np.flatnonzero(slowest >= limit)
    if reached.size == 0:
        return float(loads[-1])
    k = int(reached[0])
    if k == 0:
        return float(loads[0])
    share = (limit - slowest[k - 1]) / (slowest[k] - slowest[k - 1])
    return float(loads[k - 1] + share * (loads[k] - loads[k - 1]))


def default_max_transition(view, limits, where):
    # The least, so a net without a limit of its own stays inside every input's grid
    slews = [limits[pin]["max_transition"] for pin, attrs in view["pins"].items()
             if attrs["direction"] in ("input", "inout") and "max_transition" in limits[pin]]
    if not slews:
        raise tables.TableError(f"{where}: no input or inout pin to set default_max_transition")
    return min(slews)


def write_library(data, path, header=None, view=None):
    """Liberty text of one cell at one corner from its tables."""
    header = header or kit.header()
    cell = data["cell"]
    view = view or kit.cell_view(cell)
    corner = data["corner"]
    conditions = data["conditions"]
    where = f"{cell} {corner}"

    # Limits, voltage groups and area resources
    limits = pin_limits(data, view, where)
    groups = voltage_groups(view, conditions, where)
    for key in CELL_AREAS:
        if key in view and key not in header["define_cell_area"]:
            raise kit.KitError(f"{where}: cell has {key} and the kit header no define_cell_area for it")

    # Templates
    templates = {}
    for arc in data["arcs"].values():
        _template_name(arc["index_1"], arc["index_2"], templates)

    out = []
    put = out.append
    put(f"/* {cell} at {corner}, written by slipr.liberty from the project's ngspice runs */")
    comment = f"slipr characterisation of {cell}, corner {corner}"
    if corners.extrapolated(conditions["temp"]):
        note = corners.extrapolation_note(conditions["temp"])
        put(f"/* {note} */")
        comment += f", {note}"
    put(f"library ({cell}_{corner}) {{")
    put(f'  comment : "{comment}";')
    put(f"  delay_model : {header['delay_model']};")
    load_value, load_unit = header["capacitive_load_unit"]
    put(f"  capacitive_load_unit ({_num(load_value)}, {load_unit});")
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit",
                "time_unit", "voltage_unit"):
        put(f'  {key} : "{header[key]}";')
    for name, resource in header["define_cell_area"].items():
        put(f"  define_cell_area ({name}, {resource});")
    for key in HEADER_KEYS:
        put(f"  {key} : {_num(header[key])};")
    put(f"  default_max_transition : {_num(default_max_transition(view, limits, where))};")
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
    for (kind, name), level in groups.items():
        (low, least), (high, most) = VOLTAGE_LEVELS[kind]
        put(f"  {kind} ({name}) {{")
        put(f"    {low} : 0;")
        put(f"    {high} : {_num(level)};")
        put(f"    {least} : 0;")
        put(f"    {most} : {_num(level)};")
        put("  }")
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
    if "cell_footprint" in view:
        put(f'    cell_footprint : "{view["cell_footprint"]}";')
    for key in CELL_AREAS:
        if key in view:
            put(f"    {key} : {_num(view[key])};")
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
        for kind in VOLTAGE_LEVELS:
            if kind in attrs:
                put(f'      {kind} : "{attrs[kind]}";')
        put(f"      related_power_pin : {attrs['related_power_pin']};")
        put(f"      related_ground_pin : {attrs['related_ground_pin']};")
        for key, value in limits[pin].items():
            put(f"      {key} : {_num(value)};")
        caps = data["capacitance"].get(pin)
        if caps:
            rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
            put(f"      capacitance : {_num((rise + fall) / 2)};")
            put(f"      rise_capacitance : {_num(rise)};")
            put(f"      fall_capacitance : {_num(fall)};")
        elif attrs["direction"] in ("input", "inout"):
            raise tables.TableError(f"{where}: input pin {pin} has no measured capacitance")
        for arc in data["arcs"].values():
            if arc["pin"] != pin:
                continue
            name = _template_name(arc["index_1"], arc["index_2"], templates)
            put("      timing () {")
            put(f'        related_pin : "{arc["related_pin"]}";')
            put(f"        timing_sense : {arc['timing_sense']};")
            put(f"        timing_type : {arc['timing_type']};")
            for kind in tables.TABLE_KINDS:
                index_1, index_2, values = tables.table(arc, kind, where=where)
                put(f"        {kind} ({name}) {{")
                put(f'          index_1 ("{_row(index_1)}");')
                put(f'          index_2 ("{_row(index_2)}");')
                rows = [f'"{_row(r)}"' for r in np.atleast_2d(values)]
                put("          values ( \\")
                put(",  \\\n".join(f"            {r}" for r in rows) + " \\")
                put("          );")
                put("        }")
            if arc.get("note"):
                if "*/" in arc["note"]:
                    raise tables.TableError(f"{where}: arc note closes a comment: {arc['note']}")
                put(f"        /* {arc['note']} */")
            put("      }")
        put("    }")
    put("  }")
    put("}")
    text = "\n".join(out) + "\n"
    return files.write_text(path, text)

