# ------------------------------------------------------------------------------
# tests/test_liberty_writer.py  Liberty writer on a small fake table
# ------------------------------------------------------------------------------

import re

import pytest
from liberty.parser import parse_liberty

from slipr import kit, liberty, tables

CELL    = "sg13g2_IOPadOut4mA"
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


@pytest.fixture
def written(tmp_path):
    path = liberty.write_library(fake_data(), tmp_path / "out" / f"{CELL}.lib")
    return path.read_text()


# ==============================================================================
# Text
# ==============================================================================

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
