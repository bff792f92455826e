# ------------------------------------------------------------------------------
# tests/test_liberty_writer.py  Liberty writer on a small fake table
# ------------------------------------------------------------------------------

import re

import pytest
from liberty.parser import parse_liberty

from slipr import kit, liberty, tables

CELL    = "sg13g2_IOPadOut4mA"
TRI16   = "sg13g2_IOPadTriOut16mA"
INOUT30 = "sg13g2_IOPadInOut30mA"
CORNER  = "ss_1p08V_3p00V_125C"
ARC_KEY = "c2p_to_pad_combinational"

# Header of the kit's sg13g2_io_typ_1p2V_3p3V_25C.lib
KIT_HEADER = {
    "input_threshold_pct_rise":      50,
    "input_threshold_pct_fall":      50,
    "output_threshold_pct_rise":     50,
    "output_threshold_pct_fall":     50,
    "slew_lower_threshold_pct_rise": 10,
    "slew_lower_threshold_pct_fall": 10,
    "slew_upper_threshold_pct_rise": 90,
    "slew_upper_threshold_pct_fall": 90,
    "slew_derate_from_library":      1,
}
KIT_UNITS = {
    "current_unit":            "1uA",
    "leakage_power_unit":      "1pW",
    "pulling_resistance_unit": "1kohm",
    "time_unit":               "1ns",
    "voltage_unit":            "1V",
}

# Six significant digits, written exactly
VALUES = {
    "cell_rise":       [[1.31503, 2.61538], [2.51563, 3.80781]],
    "cell_fall":       [[1.14271, 2.41752], [2.30119, 2.71828]],
    "rise_transition": [[1.52107, 5.81236], [1.60482, 5.90017]],
    "fall_transition": [[1.44913, 5.50128], [1.53006, 5.61394]],
}


def fake_data():
    arc = {"related_pin": "c2p", "pin": "pad",
           "timing_type": "combinational", "timing_sense": "positive_unate",
           "index_1": [0.1, 1.26], "index_2": [1.0, 4.0]}
    for kind, values in VALUES.items():
        arc[kind] = [list(row) for row in values]
    return {
        "cell":        CELL,
        "corner":      CORNER,
        "conditions":  {"process": "ss", "vdd": 1.08, "iovdd": 3.0, "temp": 125},
        "arcs":        {ARC_KEY: arc},
        "capacitance": {"c2p": {"rise_capacitance": 0.00412, "fall_capacitance": 0.00396}},
    }


def made_up_arc(related_pin, pin, timing_type, timing_sense, slews=(0.1, 2.5), loads=(1.0, 10.0)):
    """An arc with made-up tables of the given grid"""
    # Transitions stay below 1.2 ns, so a pad's max_capacitance is its last load
    arc = {"related_pin": related_pin, "pin": pin, "timing_type": timing_type,
           "timing_sense": timing_sense, "index_1": list(slews), "index_2": list(loads)}
    for kind in tables.TABLE_KINDS:
        step = 0.3 if kind.endswith("transition") else 1.0
        arc[kind] = [[step * (1 + i + j) for j in range(len(loads))] for i in range(len(slews))]
    return arc


def tri_data(cell=TRI16, enable=(2.5, 10.0), disable=(2.5, 10.0), drive=(2.5, 10.0)):
    """Tables of a three-state cell, each arc's last slew and load given"""
    def arc(related_pin, timing_type, sense, last):
        return made_up_arc(related_pin, "pad", timing_type, sense, (0.1, last[0]), (1.0, last[1]))

    arcs = {
        "c2p_to_pad_combinational":          arc("c2p", "combinational", "positive_unate", drive),
        "c2p_en_to_pad_three_state_enable":  arc("c2p_en", "three_state_enable", "positive_unate", enable),
        "c2p_en_to_pad_three_state_disable": arc("c2p_en", "three_state_disable", "negative_unate", disable),
    }
    caps = {"c2p": {"rise_capacitance": 0.004, "fall_capacitance": 0.004},
            "c2p_en": {"rise_capacitance": 0.004, "fall_capacitance": 0.004}}
    if cell == INOUT30:
        arcs["pad_to_p2c_combinational"] = made_up_arc("pad", "p2c", "combinational", "positive_unate",
                                                       (0.12, 3.5), (0.005, 0.24))
        caps["pad"] = {"rise_capacitance": 0.2, "fall_capacitance": 0.2}
    data = fake_data()
    data.update(cell=cell, arcs=arcs, capacitance=caps)
    return data


def pin_group(text, cell, pin):
    return parse_liberty(text).get_group("cell", cell).get_group("pin", pin)


def number(group, key):
    return float(group[key])


@pytest.fixture
def written(tmp_path):
    path = liberty.write_library(fake_data(), tmp_path / "out" / f"{CELL}.lib")
    return path.read_text()


# ==============================================================================
# Text
# ==============================================================================

@pytest.mark.parametrize("temp, marked", [(125, False), (126, True), (150, True)])
def test_model_extrapolation_comment_above_125C(tmp_path, temp, marked):
    data = fake_data()
    data["conditions"]["temp"] = temp
    text = liberty.write_library(data, tmp_path / f"{CELL}.lib").read_text()
    note = f"{temp} C is model extrapolation above the 125 C range of the kit's device and diode models"
    assert (f"/* {note} */" in text) is marked
    assert (f'comment : "slipr characterisation of {CELL}, corner {CORNER}, {note}";' in text) is marked


def test_four_table_kinds(written):
    for kind in tables.TABLE_KINDS:
        assert len(re.findall(rf"^\s+{kind} \(delay_template_2x2_1\) {{$", written, re.M)) == 1


def test_timing_sense(written):
    assert "timing_sense : positive_unate;" in written
    assert 'related_pin : "c2p";' in written


def test_related_rails_follow_kit_view(written):
    lib = parse_liberty(written)
    cell = lib.get_group("cell", CELL)
    view = kit.cell_view(CELL)
    expected = {"pad": ("iovdd", "iovss"), "c2p": ("vdd", "vss")}
    for pin, rails in expected.items():
        group = cell.get_group("pin", pin)
        ours = (str(group["related_power_pin"]), str(group["related_ground_pin"]))
        assert ours == rails
        kit_rails = (view["pins"][pin]["related_power_pin"], view["pins"][pin]["related_ground_pin"])
        assert kit_rails == rails


def test_pg_pins(written):
    cell = parse_liberty(written).get_group("cell", CELL)
    rails = {}
    for group in cell.get_groups("pg_pin"):
        name = str(group.args[0])
        rails[name] = (str(group["pg_type"]), str(group["voltage_name"]).strip('"'))
    assert rails == {
        "iovdd": ("primary_power",  "iovdd"),
        "iovss": ("primary_ground", "iovss"),
        "vdd":   ("primary_power",  "vdd"),
        "vss":   ("primary_ground", "vss"),
    }


def test_voltage_map_from_conditions(written):
    assert "voltage_map (vdd, 1.08);" in written
    assert "voltage_map (iovdd, 3);" in written
    assert "voltage_map (vss, 0);" in written
    assert "voltage_map (iovss, 0);" in written
    assert "nom_temperature : 125;" in written


def test_kit_header_thresholds(written):
    for key, value in KIT_HEADER.items():
        assert f"  {key} : {value};" in written
    for key, value in KIT_UNITS.items():
        assert f'  {key} : "{value}";' in written
    assert "  capacitive_load_unit (1, pf);" in written
    assert "  delay_model : table_lookup;" in written


def test_input_capacitance(written):
    c2p = parse_liberty(written).get_group("cell", CELL).get_group("pin", "c2p")
    assert float(c2p["rise_capacitance"]) == 0.00412
    assert float(c2p["fall_capacitance"]) == 0.00396
    assert float(c2p["capacitance"]) == pytest.approx(0.00404)


def test_value_round_trips(written):
    pad = parse_liberty(written).get_group("cell", CELL).get_group("pin", "pad")
    timing = pad.get_groups("timing")[0]
    values = timing.get_group("cell_fall").get_array("values")
    assert float(values[1][1]) == VALUES["cell_fall"][1][1]
    index_2 = timing.get_group("rise_transition").get_array("index_2")
    assert [float(v) for v in index_2[0]] == [1.0, 4.0]


# ==============================================================================
# Pad attributes and cell areas
# ==============================================================================

def test_pad_attributes_from_the_kit(written):
    cell = parse_liberty(written).get_group("cell", CELL)
    assert str(cell["cell_footprint"]).strip('"') == "inout"
    assert (number(cell, "pad_drivers"), number(cell, "bond_pads")) == (1.0, 1.0)


def test_cell_areas_defined_before_the_cell(written):
    header = written[:written.index(f"  cell ({CELL})")]
    assert "  define_cell_area (pad_drivers, pad_driver_sites);\n" in header
    assert "  define_cell_area (bond_pads, pad_slots);\n" in header


@pytest.mark.parametrize("key", ["pad_drivers", "bond_pads"])
def test_cell_area_without_definition_fails(tmp_path, key):
    header = kit.header()
    header["define_cell_area"] = {k: v for k, v in header["define_cell_area"].items() if k != key}
    with pytest.raises(kit.KitError, match=f"cell has {key} and the kit header no define_cell_area"):
        liberty.write_library(fake_data(), tmp_path / "bad.lib", header=header)


def test_cell_without_pad_attributes_leaves_them_out(tmp_path):
    view = kit.cell_view(CELL)
    for key in ("cell_footprint", "pad_drivers", "bond_pads"):
        del view[key]
    text = liberty.write_library(fake_data(), tmp_path / "out.lib", view=view).read_text()
    cell = text[text.index(f"  cell ({CELL})"):]
    for key in ("cell_footprint", "pad_drivers", "bond_pads"):
        assert f"{key} :" not in cell


# ==============================================================================
# Pin voltage groups
# ==============================================================================

def voltage_levels(text, kind, name):
    groups = parse_liberty(text).get_groups(kind, name)
    assert len(groups) == 1
    return {key: float(groups[0][key]) for key in
            {"input_voltage": ("vil", "vih", "vimin", "vimax"),
             "output_voltage": ("vol", "voh", "vomin", "vomax")}[kind]}


def test_voltage_groups_take_the_corner_supplies(written):
    # The corner's 1.08 V and 3.0 V, not the kit's 1.2 V and 3.3 V
    assert voltage_levels(written, "input_voltage", "core") == {
        "vil": 0.0, "vih": 1.08, "vimin": 0.0, "vimax": 1.08}
    assert voltage_levels(written, "output_voltage", "pad") == {
        "vol": 0.0, "voh": 3.0, "vomin": 0.0, "vomax": 3.0}
    assert parse_liberty(written).get_groups("input_voltage", "pad") == []
    assert parse_liberty(written).get_groups("output_voltage", "core") == []


def test_pins_name_their_voltage_groups(written):
    c2p, pad = pin_group(written, CELL, "c2p"), pin_group(written, CELL, "pad")
    assert str(c2p["input_voltage"]).strip('"') == "core"
    assert str(pad["output_voltage"]).strip('"') == "pad"
    assert c2p["output_voltage"] is None and pad["input_voltage"] is None


def test_bidirectional_cell_gets_four_groups(tmp_path):
    text = liberty.write_library(tri_data(INOUT30), tmp_path / "out.lib").read_text()
    for kind, name, level in (("input_voltage", "pad", 3.0), ("input_voltage", "core", 1.08),
                              ("output_voltage", "pad", 3.0), ("output_voltage", "core", 1.08)):
        assert max(voltage_levels(text, kind, name).values()) == level
    pad = pin_group(text, INOUT30, "pad")
    assert [str(pad[kind]).strip('"') for kind in ("input_voltage", "output_voltage")] == ["pad", "pad"]


@pytest.mark.parametrize("order", [("c2p", "c2p_en"), ("c2p_en", "c2p")])
def test_pins_on_two_supplies_naming_one_group_fail(tmp_path, order):
    view = kit.cell_view(TRI16)
    view["pins"]["c2p_en"]["related_power_pin"] = "iovdd"
    view["pins"] = {pin: view["pins"][pin] for pin in ("pad",) + order}
    with pytest.raises(kit.KitError, match=(f"pins {order[0]} and {order[1]} name input_voltage core, "
                                            "one on .* and one on")):
        liberty.write_library(tri_data(), tmp_path / "bad.lib", view=view)


def test_pin_naming_a_group_on_a_ground_rail_fails(tmp_path):
    view = kit.cell_view(CELL)
    view["pins"]["c2p"]["related_power_pin"] = "vss"
    with pytest.raises(kit.KitError, match="pin c2p names input_voltage core on vss"):
        liberty.write_library(fake_data(), tmp_path / "bad.lib", view=view)


@pytest.mark.parametrize("level", [None, "high", float("nan")])
def test_corner_without_a_supply_level_fails(tmp_path, level):
    data = fake_data()
    if level is None:
        del data["conditions"]["iovdd"]
    else:
        data["conditions"]["iovdd"] = level
    with pytest.raises(tables.TableError, match="conditions give no iovdd level"):
        liberty.write_library(data, tmp_path / "bad.lib")


# ==============================================================================
# Characterised range
# ==============================================================================

def test_range_from_the_last_grid_point(written):
    assert number(pin_group(written, CELL, "c2p"), "max_transition") == 1.26
    assert pin_group(written, CELL, "c2p")["max_capacitance"] is None
    assert "  default_max_transition : 1.26;\n" in written


def test_pad_load_limit_of_the_fake_table(written):
    # Slowest 1.60482 ns at 1 pF and 5.90017 ns at 4 pF, so the limit lies below
    # the table: 1 - (1.60482 - 1.2) * 3 / (5.90017 - 1.60482) = 0.717262 pF
    assert number(pin_group(written, CELL, "pad"), "max_capacitance") == 0.717262


def test_output_limit_is_the_largest_transition(written):
    # Largest of VALUES' rise and fall transitions
    assert number(pin_group(written, CELL, "pad"), "max_transition") == 5.90017


@pytest.mark.parametrize("drive_first", [True, False])
def test_output_limit_is_the_least_over_its_arcs(tmp_path, drive_first):
    data = tri_data()
    drive = data["arcs"]["c2p_to_pad_combinational"]
    enable = data["arcs"]["c2p_en_to_pad_three_state_enable"]
    low = {"rise_transition": [[0.25, 0.45], [0.35, 0.55]],
           "fall_transition": [[0.2, 0.6], [0.4, 0.3]]}
    (enable if drive_first else drive).update(low)
    text = liberty.write_library(data, tmp_path / "out.lib").read_text()
    assert number(pin_group(text, TRI16, "pad"), "max_transition") == 0.6


def test_output_limit_leaves_the_disable_transition_out(tmp_path):
    # The disable arc's release time, 0.2 ns, is below every other arc's
    data = tri_data()
    disable = data["arcs"]["c2p_en_to_pad_three_state_disable"]
    disable["rise_transition"] = [[0.2, 0.2], [0.2, 0.2]]
    disable["fall_transition"] = [[0.2, 0.2], [0.2, 0.2]]
    text = liberty.write_library(data, tmp_path / "out.lib").read_text()
    assert number(pin_group(text, TRI16, "pad"), "max_transition") == 0.9


def test_pin_of_left_out_arcs_has_no_limit(tmp_path):
    data = tri_data(INOUT30)
    data["left_out"] = {"pad_to_p2c_combinational":
                        {"misses": ["N1"], "table": data["arcs"].pop("pad_to_p2c_combinational")}}
    text = liberty.write_library(data, tmp_path / "out.lib").read_text()
    p2c = pin_group(text, INOUT30, "p2c")
    assert p2c["max_capacitance"] is None and p2c["max_transition"] is None
    assert number(pin_group(text, INOUT30, "pad"), "max_capacitance") == 10.0


@pytest.mark.parametrize("enable, disable, least_load", [((1.5, 10.0), (2.0, 7.0), 7.0),
                                                         ((2.0, 10.0), (1.5, 12.0), 10.0)])
def test_least_last_point_of_a_pins_arcs(tmp_path, enable, disable, least_load):
    text = liberty.write_library(tri_data(enable=enable, disable=disable),
                                 tmp_path / "out.lib").read_text()
    assert number(pin_group(text, TRI16, "c2p_en"), "max_transition") == 1.5
    assert number(pin_group(text, TRI16, "c2p"), "max_transition") == 2.5
    assert number(pin_group(text, TRI16, "pad"), "max_capacitance") == least_load


@pytest.mark.parametrize("drive, enable, least", [((2.5, 10.0), (1.5, 10.0), 1.5),
                                                  ((1.5, 10.0), (2.5, 10.0), 1.5)])
def test_default_max_transition_is_the_least_input_limit(tmp_path, drive, enable, least):
    text = liberty.write_library(tri_data(drive=drive, enable=enable, disable=enable),
                                 tmp_path / "out.lib").read_text()
    limits = {pin: number(pin_group(text, TRI16, pin), "max_transition") for pin in ("c2p", "c2p_en")}
    assert sorted(limits.values()) == [1.5, 2.5]
    assert number(parse_liberty(text), "default_max_transition") == least


def test_bidirectional_pad_gets_both_limits(tmp_path):
    text = liberty.write_library(tri_data(INOUT30), tmp_path / "out.lib").read_text()
    pad, p2c = pin_group(text, INOUT30, "pad"), pin_group(text, INOUT30, "p2c")
    # The pad's input limit, 3.5 ns, lies past its largest output transition,
    # and the pad is the least limited of the inputs and inouts
    assert number(pad, "max_capacitance") == 10.0
    assert number(pad, "max_transition") == 0.9
    assert number(p2c, "max_capacitance") == 0.24
    assert number(parse_liberty(text), "default_max_transition") == 0.9


@pytest.mark.parametrize("cell, dropped, message", [
    (TRI16,   ("c2p_en_to_pad_three_state_enable", "c2p_en_to_pad_three_state_disable"),
     "input pin c2p_en is related pin of no arc"),
    (INOUT30, ("pad_to_p2c_combinational",), "output pin p2c ends no arc"),
])
def test_input_pin_without_an_arc_fails(tmp_path, cell, dropped, message):
    data = tri_data(cell)
    for key in dropped:
        del data["arcs"][key]
    with pytest.raises(tables.TableError, match=f"{cell} {CORNER}: {message}"):
        liberty.write_library(data, tmp_path / "bad.lib")


def test_output_pin_without_an_arc_fails(tmp_path):
    view = kit.cell_view(CELL)
    view["pins"]["p2c"] = dict(kit.cell_view("sg13g2_IOPadIn")["pins"]["p2c"])
    with pytest.raises(tables.TableError, match=f"{CELL} {CORNER}: output pin p2c ends no arc"):
        liberty.write_library(fake_data(), tmp_path / "bad.lib", view=view)


# ==============================================================================
# Pad load limit
# ==============================================================================

LIMIT = liberty.TRANSITION_LIMIT_NS
LOADS = (1.0, 2.0, 4.0, 8.0)

# Slowest over slews and edges 0.60, 1.05, 1.70 and 3.00 ns; no two corners equal
RISE  = [[0.50, 0.90, 1.70, 2.90], [0.60, 1.00, 1.60, 3.00]]
FALL  = [[0.40, 0.80, 1.40, 2.50], [0.55, 1.05, 1.50, 2.60]]

# Crossing between 2 and 4 pF, 2 + 2 * (1.2 - 1.05) / (1.70 - 1.05)
BY_HAND = 2.46154


def driven_arc(related_pin, timing_type, rise, fall, loads=LOADS):
    """A pad arc on two slews with the given transitions"""
    sense = "negative_unate" if timing_type == "three_state_disable" else "positive_unate"
    arc = made_up_arc(related_pin, "pad", timing_type, sense, (0.1, 2.5), loads)
    arc["rise_transition"] = [list(row) for row in rise]
    arc["fall_transition"] = [list(row) for row in fall]
    return arc


def flat(values):
    """Both slews of a table with one transition row"""
    return [list(values), list(values)]


def pad_data(drive, enable=None, disable=None):
    """TRI16 with the given pad arcs, the made-up ones elsewhere"""
    data = tri_data()
    arcs = data["arcs"]
    loads = drive["index_2"]
    arcs["c2p_to_pad_combinational"] = drive
    arcs["c2p_en_to_pad_three_state_enable"] = enable or driven_arc(
        "c2p_en", "three_state_enable", flat([0.1] * len(loads)), flat([0.1] * len(loads)), loads)
    arcs["c2p_en_to_pad_three_state_disable"] = disable or driven_arc(
        "c2p_en", "three_state_disable", flat([0.1] * len(loads)), flat([0.1] * len(loads)), loads)
    return data


def pad_limit(tmp_path, data):
    text = liberty.write_library(data, tmp_path / "out.lib").read_text()
    return number(pin_group(text, TRI16, "pad"), "max_capacitance")


@pytest.mark.parametrize("swapped", [False, True], ids=["rise slowest", "fall slowest"])
def test_pad_load_limit_by_hand(tmp_path, swapped):
    rise, fall = (FALL, RISE) if swapped else (RISE, FALL)
    data = pad_data(driven_arc("c2p", "combinational", rise, fall))
    assert pad_limit(tmp_path, data) == BY_HAND


@pytest.mark.parametrize("slowest, load", [
    ([0.30, 0.50, 0.90, 1.50], 6.0),
    ([1.50, 2.10, 2.70, 3.30], 0.5),
    ([0.30, 0.50, 0.90, 1.10], 8.0),
], ids=["last interval", "below the first load", "never"])
def test_pad_load_limit_cases(slowest, load):
    assert liberty.load_at_transition(LOADS, slowest, "case") == pytest.approx(load, rel=1e-12)


@pytest.mark.parametrize("first, load", [
    (LIMIT * (1 + 1e-3), 1.0 - LIMIT * 1e-3 / (2.0 - LIMIT * (1 + 1e-3))),
    (LIMIT,              1.0),
    (LIMIT * (1 - 1e-3), 1.0 + LIMIT * 1e-3 / (2.0 - LIMIT * (1 - 1e-3))),
], ids=["just past at the first load", "at the first load", "just inside at the first load"])
def test_pad_load_limit_at_the_first_load(first, load):
    assert liberty.load_at_transition(LOADS, [first, 2.0, 3.0, 4.0], "case") == pytest.approx(load)


@pytest.mark.parametrize("last, load", [
    (LIMIT * (1 - 1e-3), 8.0),
    (LIMIT,              8.0),
    (LIMIT * (1 + 1e-3), 4.0 + 4.0 * (LIMIT - 1.0) / (LIMIT * (1 + 1e-3) - 1.0)),
], ids=["just inside at the last load", "at the last load", "just past at the last load"])
def test_pad_load_limit_at_the_last_load(last, load):
    found = liberty.load_at_transition(LOADS, [0.4, 0.6, 1.0, last], "case")
    assert found == pytest.approx(load)
    assert (found < 8.0) == (last > LIMIT)


@pytest.mark.parametrize("slowest", [[1.50, 1.60, 1.70, 1.80], [1.50, 1.50, 1.70, 1.80],
                                     [1.50, 1.40, 1.70, 1.80], [1.30, 1.40, 1.70, 1.80]],
                         ids=["extension below zero", "flat first interval",
                              "falling first interval", "extension to zero"])
def test_pad_past_the_limit_at_every_load_gets_zero(slowest):
    # The first case's first interval, 0.1 ns a pF, reaches 1.2 ns at -2 pF
    assert liberty.load_at_transition(LOADS, slowest, "case") == 0.0


def test_pad_past_the_limit_at_the_first_load_just_above_zero():
    # 1.2999 ns at 1 pF and 0.1 ns a pF reach 1.2 ns at 0.001 pF
    found = liberty.load_at_transition(LOADS, [1.2999, 1.3999, 1.70, 1.80], "case")
    assert found == pytest.approx(0.001, rel=1e-6)


@pytest.mark.parametrize("swapped", [False, True], ids=["data first", "enable first"])
def test_slowest_of_data_and_enable_arcs(tmp_path, swapped):
    # Alone each crosses at 3 pF; their larger values at each load cross at 2.66667 pF
    first = flat([0.60, 1.00, 1.40, 2.00])
    second = flat([0.70, 1.10, 1.30, 1.90])
    slow = flat([0.1] * 4)
    data_rise, enable_fall = (second, first) if swapped else (first, second)
    data = pad_data(driven_arc("c2p", "combinational", data_rise, slow),
                    driven_arc("c2p_en", "three_state_enable", slow, enable_fall))
    assert pad_limit(tmp_path, data) == 2.66667


def test_disable_transition_does_not_set_the_pad_load(tmp_path):
    slow = flat([5.0] * 4)
    data = pad_data(driven_arc("c2p", "combinational", RISE, FALL),
                    disable=driven_arc("c2p_en", "three_state_disable", slow, slow))
    assert pad_limit(tmp_path, data) == BY_HAND


def test_pad_load_limit_with_the_enable_arc_left_out(tmp_path):
    data = pad_data(driven_arc("c2p", "combinational", RISE, FALL))
    key = "c2p_en_to_pad_three_state_enable"
    data["left_out"] = {key: {"misses": ["N1"], "table": data["arcs"].pop(key)}}
    assert pad_limit(tmp_path, data) == BY_HAND


def test_pad_with_every_driving_arc_left_out_has_no_load_limit(tmp_path):
    data = pad_data(driven_arc("c2p", "combinational", RISE, FALL))
    data["left_out"] = {key: {"misses": ["N1"], "table": data["arcs"].pop(key)}
                        for key in ("c2p_to_pad_combinational", "c2p_en_to_pad_three_state_enable")}
    text = liberty.write_library(data, tmp_path / "out.lib").read_text()
    assert pin_group(text, TRI16, "pad")["max_capacitance"] is None


def test_pad_with_only_a_disable_arc_fails(tmp_path):
    data = pad_data(driven_arc("c2p", "combinational", RISE, FALL))
    for key in ("c2p_to_pad_combinational", "c2p_en_to_pad_three_state_enable"):
        del data["arcs"][key]
    with pytest.raises(tables.TableError, match="pad: no combinational or three_state_enable arc"):
        liberty.write_library(data, tmp_path / "bad.lib")


def test_core_output_keeps_its_last_load(tmp_path):
    # p2c's transition crosses 1.2 ns inside its grid, and p2c is no pad
    data = tri_data(INOUT30)
    p2c = data["arcs"]["pad_to_p2c_combinational"]
    p2c["rise_transition"] = [[0.5, 1.5], [0.6, 1.6]]
    text = liberty.write_library(data, tmp_path / "out.lib").read_text()
    assert number(pin_group(text, INOUT30, "p2c"), "max_capacitance") == 0.24


def test_data_and_enable_arcs_on_different_loads_fail(tmp_path):
    data = pad_data(driven_arc("c2p", "combinational", RISE, FALL),
                    driven_arc("c2p_en", "three_state_enable", RISE, FALL, (1.0, 2.0, 4.0, 7.0)))
    with pytest.raises(tables.TableError, match="differ from"):
        liberty.write_library(data, tmp_path / "bad.lib")


def test_pad_arc_of_unknown_timing_type_fails(tmp_path):
    data = pad_data(driven_arc("c2p", "combinational", RISE, FALL))
    data["arcs"]["c2p_en_to_pad_three_state_enable"]["timing_type"] = "rising_edge"
    with pytest.raises(tables.TableError, match="timing type 'rising_edge'"):
        liberty.write_library(data, tmp_path / "bad.lib")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "slow"])
def test_garbled_pad_transition_fails(tmp_path, value):
    data = pad_data(driven_arc("c2p", "combinational", RISE, FALL))
    data["arcs"]["c2p_en_to_pad_three_state_enable"]["fall_transition"][1][2] = value
    with pytest.raises(tables.TableError):
        liberty.write_library(data, tmp_path / "bad.lib")


def test_pad_loads_not_increasing_fail(tmp_path):
    data = pad_data(driven_arc("c2p", "combinational", RISE, FALL, (1.0, 2.0, 2.0, 8.0)),
                    driven_arc("c2p_en", "three_state_enable", RISE, FALL, (1.0, 2.0, 2.0, 8.0)),
                    driven_arc("c2p_en", "three_state_disable", RISE, FALL, (1.0, 2.0, 2.0, 8.0)))
    with pytest.raises(tables.TableError, match="not increasing"):
        liberty.write_library(data, tmp_path / "bad.lib")


@pytest.mark.parametrize("loads, slowest, message", [
    (LOADS, [0.3, 0.5, float("nan"), 1.5], "not finite"),
    (LOADS, [0.3, 0.5, float("inf"), 1.5], "not finite"),
    ((1.0, 2.0, float("nan"), 8.0), [0.3, 0.5, 0.9, 1.5], "not finite"),
    ((1.0, 4.0, 2.0, 8.0), [0.3, 0.5, 0.9, 1.5], "not increasing"),
    ((1.0, 2.0, 2.0, 8.0), [0.3, 0.5, 0.9, 1.5], "not increasing"),
    (LOADS, [0.3, 0.5, 0.9], "3 transitions on 4 loads"),
    ((1.0,), [1.5], "1 transitions on 1 loads"),
], ids=["nan transition", "infinite transition", "nan load", "loads falling", "load repeated",
        "one transition short", "one load"])
def test_garbled_load_limit_input_fails(loads, slowest, message):
    with pytest.raises(tables.TableError, match=message):
        liberty.load_at_transition(loads, slowest, "case")


# ==============================================================================
# Faults
# ==============================================================================

def test_arc_without_fall_transition(tmp_path):
    data = fake_data()
    del data["arcs"][ARC_KEY]["fall_transition"]
    with pytest.raises(tables.TableError):
        liberty.write_library(data, tmp_path / "bad.lib")


def test_input_pin_without_capacitance(tmp_path):
    data = fake_data()
    data["capacitance"] = {}
    with pytest.raises(tables.TableError):
        liberty.write_library(data, tmp_path / "bad.lib")


@pytest.mark.parametrize("end", ["related_pin", "pin"])
def test_arc_without_an_end_fails(tmp_path, end):
    data = fake_data()
    del data["arcs"][ARC_KEY][end]
    with pytest.raises(tables.TableError, match=f"{ARC_KEY}: arc has no {end}"):
        liberty.write_library(data, tmp_path / "bad.lib")


@pytest.mark.parametrize("axis, garbled", [("index_1", [1.26, 0.1]), ("index_1", ["x", 1.26]),
                                           ("index_2", [1.0, float("inf")]), ("index_2", [])])
def test_garbled_index_fails(tmp_path, axis, garbled):
    data = fake_data()
    data["arcs"][ARC_KEY][axis] = garbled
    with pytest.raises(tables.TableError):
        liberty.write_library(data, tmp_path / "bad.lib")


# ==============================================================================
# Arc note
# ==============================================================================

def test_arc_note_written_inside_its_timing_group(tmp_path):
    data = tri_data(INOUT30)
    data["arcs"]["pad_to_p2c_combinational"]["note"] = "N1 passed by a transit-time scan"
    text = liberty.write_library(data, tmp_path / f"{INOUT30}.lib").read_text()
    assert text.count("/* N1 passed by a transit-time scan */") == 1
    group = pin_group(text, INOUT30, "p2c")
    assert len(group.get_groups("timing")) == 1


def test_arc_note_that_closes_a_comment_fails(tmp_path):
    data = tri_data(INOUT30)
    data["arcs"]["pad_to_p2c_combinational"]["note"] = "ends */ early"
    with pytest.raises(tables.TableError, match="closes a comment"):
        liberty.write_library(data, tmp_path / f"{INOUT30}.lib")
