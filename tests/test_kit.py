# ------------------------------------------------------------------------------
# tests/test_kit.py  Kit views, LEF sizes and index grids
# ------------------------------------------------------------------------------

import numpy as np
import pytest
from liberty.parser import parse_liberty

from slipr import kit, liberty

CELL = "sg13g2_IOPadOut4mA"

# A made-up cell group with every attribute that the writer copies
GROUP = """
library (nokit) {
  cell (sg13g2_IOPadOut4mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_footprint : "inout";
    pad_drivers : 1;
    bond_pads : 1;
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      drive_current : 4;
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
    pin (c2p) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
  }
}
"""

LEF = """
MACRO sg13g2_IOPadOut4mAx
    CLASS PAD ;
    SIZE 1.000 BY 1.000 ;
END sg13g2_IOPadOut4mAx

MACRO sg13g2_IOPadOut4mA
    CLASS PAD ;
    ORIGIN 0 0 ;
    SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadOut4mA
"""

SLEWS = (0.02, 0.1, 0.5)
LOADS = (1.0, 4.0)

# One arc on a 2 by 2 grid with made-up values
ARC = {"related_pin": "c2p", "pin": "pad", "timing_type": "combinational",
       "timing_sense": "positive_unate", "index_1": [0.1, 2.5], "index_2": [1.0, 10.0],
       "cell_rise":       [[1.0, 2.0], [1.5, 2.5]],
       "cell_fall":       [[1.0, 2.0], [1.5, 2.5]],
       "rise_transition": [[0.4, 0.9], [0.5, 1.1]],
       "fall_transition": [[0.4, 0.9], [0.5, 1.1]]}


def use_group(monkeypatch, text):
    """Serve a made-up cell group in place of the kit's."""
    group = parse_liberty(text).get_group("cell", CELL)
    monkeypatch.setattr(kit, "cell_group", lambda cell, kit_corner=kit.HEADER_LIB: group)


def without(line):
    assert GROUP.count(line) == 1, line
    return GROUP.replace(line, "")


def written_cell(tmp_path, view):
    """Cell text of a library written with a view, no arcs."""
    data = {
        "cell":        CELL,
        "corner":      "tt_1p20V_3p30V_25C",
        "conditions":  {"vdd": 1.2, "iovdd": 3.3, "temp": 25},
        "arcs":        {"c2p_to_pad_combinational": ARC},
        "capacitance": {"c2p": {"rise_capacitance": 0.004, "fall_capacitance": 0.004}},
    }
    text = liberty.write_library(data, tmp_path / f"{CELL}.lib", view=view).read_text()
    return text[text.index(f"  cell ({CELL})"):]


def header_of(text):
    """Header of the kit's typical Liberty, library group closed after it"""
    return text[:text.index("\n cell (")] + "\n}\n"


def use_header(monkeypatch, tmp_path, old=None, new=""):
    """Serve the kit header, one line changed, in place of the kit's Liberty."""
    text = header_of(kit.io_liberty(kit.HEADER_LIB).read_text())
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "nokit.lib"
    path.write_text(text)
    parsed = parse_liberty(text)
    monkeypatch.setattr(kit, "io_liberty", lambda kit_corner: path)
    monkeypatch.setattr(kit, "liberty", lambda kit_corner: parsed)
    return path


# ==============================================================================
# Cell view
# ==============================================================================

def test_view_of_a_full_group(monkeypatch):
    use_group(monkeypatch, GROUP)
    view = kit.cell_view(CELL)
    assert view["area"] == 14400.0
    assert (view["pad_cell"], view["dont_touch"], view["dont_use"]) == (True, True, True)
    assert (view["cell_footprint"], view["pad_drivers"], view["bond_pads"]) == ("inout", 1, 1)
    assert view["pins"]["pad"] == {
        "direction": "output", "is_pad": True, "function": "c2p", "drive_current": "4",
        "output_voltage": "pad", "related_power_pin": "iovdd", "related_ground_pin": "iovss",
    }
    assert view["pins"]["c2p"] == {
        "direction": "input", "input_voltage": "core",
        "related_power_pin": "vdd", "related_ground_pin": "vss",
    }


def test_full_group_is_written(monkeypatch, tmp_path):
    use_group(monkeypatch, GROUP)
    text = written_cell(tmp_path, kit.cell_view(CELL))
    for line in ('    cell_footprint : "inout";', "    pad_drivers : 1;", "    bond_pads : 1;",
                 '      output_voltage : "pad";', '      input_voltage : "core";'):
        assert f"{line}\n" in text


@pytest.mark.parametrize("line", ['    cell_footprint : "inout";\n', "    pad_drivers : 1;\n",
                                  "    bond_pads : 1;\n"])
def test_absent_pad_area_attribute_is_left_out(monkeypatch, tmp_path, line):
    use_group(monkeypatch, without(line))
    key = line.split(":")[0].strip()
    view = kit.cell_view(CELL)
    assert key not in view
    text = written_cell(tmp_path, view)
    assert f"{key} :" not in text
    for other in {"cell_footprint", "pad_drivers", "bond_pads"} - {key}:
        assert f"    {other} :" in text


@pytest.mark.parametrize("line", ['      output_voltage : "pad";\n', '      input_voltage : "core";\n'])
def test_absent_pin_voltage_is_left_out(monkeypatch, tmp_path, line):
    use_group(monkeypatch, without(line))
    kind, name = line.split(":")[0].strip(), line.split('"')[1]
    text = written_cell(tmp_path, kit.cell_view(CELL))
    assert f"{kind} :" not in text
    assert f"{kind} ({name})" not in text


@pytest.mark.parametrize("key", ["pad_drivers", "bond_pads"])
@pytest.mark.parametrize("value", ["many", "1.5", "-1", '""'])
def test_garbled_pad_count_fails(monkeypatch, key, value):
    use_group(monkeypatch, GROUP.replace(f"    {key} : 1;", f"    {key} : {value};"))
    with pytest.raises(kit.KitError, match=f"{key} is .*, not a count"):
        kit.cell_view(CELL)


def test_kit_cells_have_their_pad_attributes():
    footprints = {"sg13g2_IOPadIn": "input", "sg13g2_IOPadOut4mA": "inout",
                  "sg13g2_IOPadOut30mA": "inout", "sg13g2_IOPadTriOut16mA": "tri_out",
                  "sg13g2_IOPadInOut30mA": "inout"}
    for cell, footprint in footprints.items():
        view = kit.cell_view(cell)
        assert (view["cell_footprint"], view["pad_drivers"], view["bond_pads"]) == (footprint, 1, 1)


@pytest.mark.parametrize("key", ["pad_cell", "dont_touch", "dont_use"])
def test_absent_cell_attribute_is_left_out(monkeypatch, tmp_path, key):
    use_group(monkeypatch, without(f"    {key} : true;\n"))
    view = kit.cell_view(CELL)
    assert key not in view
    text = written_cell(tmp_path, view)
    assert f"{key} :" not in text
    for other in {"pad_cell", "dont_touch", "dont_use"} - {key}:
        assert f"    {other} : true;\n" in text


@pytest.mark.parametrize("key", ["pad_cell", "dont_touch", "dont_use"])
def test_false_cell_attribute_is_written_false(monkeypatch, tmp_path, key):
    use_group(monkeypatch, GROUP.replace(f"    {key} : true;", f"    {key} : false;"))
    view = kit.cell_view(CELL)
    assert view[key] is False
    assert f"    {key} : false;\n" in written_cell(tmp_path, view)


def test_absent_is_pad_is_left_out(monkeypatch, tmp_path):
    use_group(monkeypatch, without("      is_pad : true;\n"))
    view = kit.cell_view(CELL)
    assert "is_pad" not in view["pins"]["pad"]
    assert "is_pad" not in written_cell(tmp_path, view)


def test_garbled_flag_fails(monkeypatch):
    use_group(monkeypatch, GROUP.replace("    dont_use : true;", "    dont_use : maybe;"))
    with pytest.raises(kit.KitError, match="dont_use"):
        kit.cell_view(CELL)


def test_pin_without_direction_fails(monkeypatch):
    use_group(monkeypatch, without('      direction : "input";\n'))
    with pytest.raises(kit.KitError, match=f"{CELL} pin c2p has no direction"):
        kit.cell_view(CELL)


@pytest.mark.parametrize("key", ["related_power_pin", "related_ground_pin"])
def test_pin_without_rail_fails(monkeypatch, key):
    line = {"related_power_pin": "      related_power_pin : iovdd;\n",
            "related_ground_pin": "      related_ground_pin : iovss;\n"}[key]
    use_group(monkeypatch, without(line))
    with pytest.raises(kit.KitError, match=f"{CELL} pin pad has no {key}"):
        kit.cell_view(CELL)


def test_cell_without_area_fails(monkeypatch):
    use_group(monkeypatch, without("    area : 14400;\n"))
    with pytest.raises(kit.KitError, match="no area"):
        kit.cell_view(CELL)


# ==============================================================================
# Header cell areas
# ==============================================================================

def test_header_cell_areas_of_the_kit():
    assert kit.header()["define_cell_area"] == {"pad_drivers": "pad_driver_sites",
                                                "bond_pads": "pad_slots"}


def test_header_without_a_cell_area_leaves_it_out(monkeypatch, tmp_path):
    use_header(monkeypatch, tmp_path, "  define_cell_area (bond_pads, pad_slots);\n")
    assert kit.header()["define_cell_area"] == {"pad_drivers": "pad_driver_sites"}


def test_header_cell_area_of_another_name_is_left_out(monkeypatch, tmp_path):
    use_header(monkeypatch, tmp_path, "  define_cell_area (bond_pads, pad_slots);",
               "  define_cell_area (bond_pads, pad_slots);\n  define_cell_area (nokit_area, sites);")
    assert set(kit.header()["define_cell_area"]) == {"pad_drivers", "bond_pads"}


@pytest.mark.parametrize("statement", ["define_cell_area (bond_pads);",
                                       "define_cell_area (bond_pads, pad_slots, sites);"])
def test_garbled_header_cell_area_fails(monkeypatch, tmp_path, statement):
    path = use_header(monkeypatch, tmp_path, "define_cell_area (bond_pads, pad_slots);", statement)
    line = path.read_text().splitlines().index(f"  {statement}") + 1
    with pytest.raises(kit.KitError, match=f"line {line}: define_cell_area .* does not name"):
        kit.header()


def test_header_cell_area_twice_fails(monkeypatch, tmp_path):
    use_header(monkeypatch, tmp_path, "  define_cell_area (bond_pads, pad_slots);",
               "  define_cell_area (bond_pads, pad_slots);\n  define_cell_area (bond_pads, sites);")
    with pytest.raises(kit.KitError, match="defines cell area bond_pads twice"):
        kit.header()


# ==============================================================================
# LEF size against the Liberty area
# ==============================================================================

@pytest.mark.parametrize("scale", [1 + 2e-6, 1 - 2e-6])
def test_lef_area_just_past_tolerance_fails(monkeypatch, scale):
    use_group(monkeypatch, GROUP)
    monkeypatch.setattr(kit, "lef_size", lambda cell: (80.0, 180.0 * scale))
    with pytest.raises(kit.KitError, match="disagrees with Liberty area"):
        kit.cell_view(CELL)


@pytest.mark.parametrize("scale", [1 + 0.5e-6, 1 - 0.5e-6])
def test_lef_area_just_inside_tolerance_passes(monkeypatch, scale):
    use_group(monkeypatch, GROUP)
    monkeypatch.setattr(kit, "lef_size", lambda cell: (80.0, 180.0 * scale))
    assert kit.cell_view(CELL)["area"] == 14400.0


def test_lef_area_mismatch_in_lef_text(monkeypatch):
    use_group(monkeypatch, GROUP)
    monkeypatch.setattr(kit, "_lef_text", lambda: LEF.replace("SIZE 80.000 BY", "SIZE 40.000 BY"))
    with pytest.raises(kit.KitError, match="disagrees with Liberty area"):
        kit.cell_view(CELL)


def test_lef_size_reads_its_own_macro(monkeypatch):
    monkeypatch.setattr(kit, "_lef_text", lambda: LEF)
    assert kit.lef_size(CELL) == (80.0, 180.0)
    assert kit.lef_size(f"{CELL}x") == (1.0, 1.0)


def test_lef_macro_without_size_fails(monkeypatch):
    # The next macro's SIZE must not be taken for this one's
    text = LEF.replace("    SIZE 1.000 BY 1.000 ;\n", "")
    monkeypatch.setattr(kit, "_lef_text", lambda: text)
    with pytest.raises(kit.KitError, match="has no SIZE"):
        kit.lef_size(f"{CELL}x")


def test_lef_without_macro_fails(monkeypatch):
    monkeypatch.setattr(kit, "_lef_text", lambda: LEF)
    with pytest.raises(kit.KitError, match="no MACRO"):
        kit.lef_size("sg13g2_IOPadIn")


def test_kit_lef_sizes():
    for cell in ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"):
        assert kit.lef_size(cell) == (80.0, 180.0)


# ==============================================================================
# Index grids
# ==============================================================================

def use_grids(monkeypatch, grids):
    """Serve one made-up grid for each table kind in place of the kit's."""
    def table(cell, pin, related_pin, kind, kit_corner=kit.HEADER_LIB, timing_type="combinational"):
        index_1, index_2 = grids.get(kind, (SLEWS, LOADS))
        return np.array(index_1), np.array(index_2), np.ones((len(index_1), len(index_2)))
    monkeypatch.setattr(kit, "kit_table", table)


def test_equal_grids_pass(monkeypatch):
    use_grids(monkeypatch, {})
    assert kit.index_grid(CELL, "pad", "c2p") == (list(SLEWS), list(LOADS))


@pytest.mark.parametrize("kind", kit.TABLE_KINDS)
def test_slews_differ_in_one_table(monkeypatch, kind):
    use_grids(monkeypatch, {kind: ((0.02, 0.1, 0.6), LOADS)})
    with pytest.raises(kit.KitError, match="differ in grid"):
        kit.index_grid(CELL, "pad", "c2p")


@pytest.mark.parametrize("kind", kit.TABLE_KINDS)
def test_loads_differ_in_one_table(monkeypatch, kind):
    use_grids(monkeypatch, {kind: (SLEWS, (1.0, 4.0, 7.0))})
    with pytest.raises(kit.KitError, match="differ in grid"):
        kit.index_grid(CELL, "pad", "c2p")


def test_kit_grid_of_an_output_pad():
    slews, loads = kit.index_grid(CELL, "pad", "c2p")
    assert slews == [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
    assert loads == [1.0, 2.0, 3.0, 4.0, 7.0, 10.0]


# ==============================================================================
# Pin capacitance
# ==============================================================================

# A made-up library with one pin's capacitance, rise and fall unequal
CAPACITANCE = """library (nokit) {
  cell (sg13g2_IOPadOut4mA) {
    pin (pad) {
      direction : "output";
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.0262;
      rise_capacitance : 0.0271;
      fall_capacitance : 0.0253;
    }
  }
}
"""


@pytest.fixture
def made_up_kit(tmp_path, monkeypatch):
    """Serve a made-up Liberty text as the kit's header corner."""
    kit.liberty.cache_clear()
    folder = tmp_path / "pdk" / kit.KIT / "libs.ref" / "sg13g2_io" / "lib"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def use(text):
        kit.liberty.cache_clear()
        path = folder / f"sg13g2_io_{kit.HEADER_LIB}.lib"
        path.write_text(text)
        return path

    yield use
    kit.liberty.cache_clear()


def test_capacitance_of_a_pin(made_up_kit):
    made_up_kit(CAPACITANCE)
    assert kit.pin_capacitance(CELL, "c2p") == {"rise_capacitance": 0.0271,
                                               "fall_capacitance": 0.0253}


@pytest.mark.parametrize("key", ["rise_capacitance", "fall_capacitance"])
def test_capacitance_missing(made_up_kit, key):
    made_up_kit("".join(line + "\n" for line in CAPACITANCE.splitlines() if key not in line))
    with pytest.raises(kit.KitError, match=f"cell {CELL} pin c2p has no {key}$"):
        kit.pin_capacitance(CELL, "c2p")


@pytest.mark.parametrize("key, line", [("rise_capacitance", 9), ("fall_capacitance", 10)])
@pytest.mark.parametrize("garbled", ["abc", "nan", "inf"])
def test_capacitance_not_a_number(made_up_kit, key, line, garbled):
    path = made_up_kit(CAPACITANCE.replace(f"{key} : 0.02", f"{key} : {garbled} ; x : 0.02"))
    with pytest.raises(kit.KitError) as error:
        kit.pin_capacitance(CELL, "c2p")
    assert str(error.value) == (f"kit Liberty {path} line {line}: cell {CELL} pin c2p {key} "
                                f"'{garbled}' is not a number")


def test_capacitance_stated_twice(made_up_kit):
    made_up_kit(CAPACITANCE.replace("      fall_capacitance : 0.0253;\n",
                                    "      fall_capacitance : 0.0253;\n"
                                    "      fall_capacitance : 0.0254;\n"))
    message = f"line 10: cell {CELL} pin c2p states fall_capacitance 2 times"
    with pytest.raises(kit.KitError, match=message):
        kit.pin_capacitance(CELL, "c2p")


@pytest.mark.parametrize("cell, pin, found", [(CELL, "c2p_en", "no pin c2p_en"),
                                              ("sg13g2_IOPadIn", "pad", "no cell sg13g2_IOPadIn")])
def test_capacitance_of_a_missing_pin_or_cell(made_up_kit, cell, pin, found):
    made_up_kit(CAPACITANCE)
    with pytest.raises(kit.KitError, match=found):
        kit.pin_capacitance(cell, pin)


def test_kit_capacitance_of_a_tri_state_pad():
    # The pad pin of the tri-state cells states both edges, the output pad's none
    values = kit.pin_capacitance("sg13g2_IOPadTriOut16mA", "pad")
    assert set(values) == {"rise_capacitance", "fall_capacitance"}
    assert values["rise_capacitance"] != values["fall_capacitance"]
    assert all(0 < value < 1 for value in values.values())
    with pytest.raises(kit.KitError, match="pin pad has no rise_capacitance"):
        kit.pin_capacitance(CELL, "pad")
