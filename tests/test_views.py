# ------------------------------------------------------------------------------
# tests/test_views.py  Pins and pad attributes against kit views
# ------------------------------------------------------------------------------

import pytest
from liberty.parser import parse_liberty

from slipr import corners, kit, liberty, tables
from slipr.checks import views

OUT4    = "sg13g2_IOPadOut4mA"
OUT30   = "sg13g2_IOPadOut30mA"
TRI16   = "sg13g2_IOPadTriOut16mA"
INOUT30 = "sg13g2_IOPadInOut30mA"
IN      = "sg13g2_IOPadIn"
CORNER  = corners.parse(corners.DEFAULT)
SLOW    = corners.parse("ss_1p08V_3p00V_125C")

# Arcs of the architecture, section 2, as related pin, pin, timing type and sense
DRIVE = ("c2p", "pad", "combinational", "positive_unate")
TRI   = [DRIVE,
         ("c2p_en", "pad", "three_state_enable",  "positive_unate"),
         ("c2p_en", "pad", "three_state_disable", "negative_unate")]
READ  = ("pad", "p2c", "combinational", "positive_unate")
ARCS  = {
    IN:      [READ],
    OUT4:    [DRIVE],
    OUT30:   [DRIVE],
    TRI16:   TRI,
    INOUT30: TRI + [READ],
}

VERILOG = """
module padcell (iovdd, iovss, vdd, vss, pad, p2c);
	inout iovdd;
	inout iovss;
	inout vdd;
	inout vss;
	inout pad;
	output p2c;
	assign p2c = pad;
endmodule
"""


def pins(**directions):
    """Pin attributes of a made-up pad cell, pad pin flagged, one arc to p2c."""
    out = {}
    for name, direction in directions.items():
        out[name] = {key: None for key in views.PIN_KEYS}
        out[name]["direction"] = direction
        out[name]["is_pad"] = "true" if name == "pad" else None
        out[name]["arcs"] = {("pad", "combinational", "positive_unate")} if name == "p2c" else set()
    return out


def cell(**directions):
    attributes = {"area": 14400.0, "pad_cell": "true", "dont_touch": "true", "dont_use": "true",
                  "cell_footprint": "input", "pad_drivers": 1.0, "bond_pads": 1.0}
    voltages = {kind: set() for kind in views.VOLTAGES}
    return {"attributes": attributes, "pins": pins(**directions), "voltages": voltages}


def fake_arc(related_pin, pin, timing_type, timing_sense):
    """An arc on a 2 by 2 grid with made-up values"""
    # Transitions reach 1.2 ns at 1 + 9 * 0.6 / 1.5 = 4.6 pF
    arc = {"related_pin": related_pin, "pin": pin, "timing_type": timing_type,
           "timing_sense": timing_sense, "index_1": [0.1, 2.5], "index_2": [1.0, 10.0]}
    for kind in tables.TABLE_KINDS:
        arc[kind] = [[1.0, 2.0], [1.5, 2.5]]
    for kind in ("rise_transition", "fall_transition"):
        arc[kind] = [[0.5, 2.0], [0.6, 2.1]]
    return arc


def write_cell(build, name, corner=CORNER, arcs=None):
    """A written library of one kit cell with made-up tables, its inputs given a capacitance."""
    view = kit.cell_view(name)
    caps = {pin: {"rise_capacitance": 0.01, "fall_capacitance": 0.01}
            for pin, attrs in view["pins"].items() if attrs["direction"] in ("input", "inout")}
    arcs = ARCS[name] if arcs is None else arcs
    data = {
        "cell":        name,
        "corner":      corner.name,
        "conditions":  {"vdd": corner.vdd, "iovdd": corner.iovdd, "temp": corner.temp},
        "arcs":        {f"{a[0]}_to_{a[1]}_{a[2]}": fake_arc(*a) for a in arcs},
        "capacitance": caps,
    }
    return liberty.write_library(data, build / "lib" / corner.name / f"{name}.lib", view=view)


def edit(path, old, new):
    """Replace one line of a written library, which must hold it once."""
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


# ==============================================================================
# Verilog ports
# ==============================================================================

def test_verilog_ports_drop_supplies():
    assert views.verilog_ports(VERILOG, "padcell") == {"pad": "inout", "p2c": "output"}


def test_verilog_without_module_fails():
    with pytest.raises(views.ViewError):
        views.verilog_ports(VERILOG, "othercell")


def test_verilog_port_without_direction_fails():
    garbled = VERILOG.replace("\toutput p2c;\n", "")
    with pytest.raises(views.ViewError):
        views.verilog_ports(garbled, "padcell")


# ==============================================================================
# Comparison
# ==============================================================================

def test_pad_pin_inout_in_verilog_passes():
    ours = cell(pad="input", p2c="output")
    assert views.compare("padcell", ours, ours, {"pad": "inout", "p2c": "output"}) == []


def test_core_pin_inout_in_verilog_fails():
    ours = cell(pad="input", p2c="output")
    misses = views.compare("padcell", ours, ours, {"pad": "inout", "p2c": "inout"})
    assert len(misses) == 1 and "p2c" in misses[0]


def test_direction_against_kit_liberty_fails():
    ours = cell(pad="input", p2c="output")
    theirs = cell(pad="output", p2c="output")
    misses = views.compare("padcell", ours, theirs, {"pad": "inout", "p2c": "output"})
    assert any("kit's Liberty" in m for m in misses)


def test_missing_pin_fails():
    ours = cell(pad="input")
    theirs = cell(pad="input", p2c="output")
    misses = views.compare("padcell", ours, theirs, {"pad": "inout", "p2c": "output"})
    assert len(misses) == 2


@pytest.mark.parametrize("key", views.CELL_KEYS)
def test_cell_attribute_absent_here_fails(key):
    ours, theirs = cell(pad="input", p2c="output"), cell(pad="input", p2c="output")
    ours["attributes"][key] = None
    misses = views.compare("padcell", ours, theirs, {"pad": "inout", "p2c": "output"})
    assert len(misses) == 1 and key in misses[0]


@pytest.mark.parametrize("key", views.CELL_KEYS)
def test_cell_attribute_absent_in_kit_fails(key):
    ours, theirs = cell(pad="input", p2c="output"), cell(pad="input", p2c="output")
    theirs["attributes"][key] = None
    misses = views.compare("padcell", ours, theirs, {"pad": "inout", "p2c": "output"})
    assert len(misses) == 1 and key in misses[0]


def test_arc_only_here_fails():
    ours, theirs = cell(pad="input", p2c="output"), cell(pad="input", p2c="output")
    ours["pins"]["p2c"]["arcs"].add(("pad", "combinational", "negative_unate"))
    misses = views.compare("padcell", ours, theirs, {"pad": "inout", "p2c": "output"})
    assert len(misses) == 1 and "negative_unate are not in the kit's Liberty" in misses[0]


def test_arc_only_in_kit_fails():
    ours, theirs = cell(pad="input", p2c="output"), cell(pad="input", p2c="output")
    theirs["pins"]["p2c"]["arcs"].add(("pad", "combinational", "negative_unate"))
    misses = views.compare("padcell", ours, theirs, {"pad": "inout", "p2c": "output"})
    assert len(misses) == 1 and "negative_unate of the kit's Liberty are missing here" in misses[0]


def test_voltage_group_defined_passes():
    ours = cell(pad="input", p2c="output")
    ours["pins"]["pad"]["input_voltage"] = "pad"
    ours["voltages"]["input_voltage"] = {"pad"}
    assert views.compare("padcell", ours, ours, {"pad": "inout", "p2c": "output"}) == []


@pytest.mark.parametrize("kind", views.VOLTAGES)
def test_voltage_group_undefined_fails(kind):
    ours = cell(pad="input", p2c="output")
    ours["pins"]["pad"][kind] = "pad"
    ours["voltages"][kind] = {"core"}
    misses = views.compare("padcell", ours, ours, {"pad": "inout", "p2c": "output"})
    assert misses == [f"padcell: pad names {kind} pad, which the library does not define"]


# ==============================================================================
# Written libraries against the kit's own Liberty file
# ==============================================================================

@pytest.mark.parametrize("name", list(ARCS))
def test_written_library_passes(tmp_path, capsys, name):
    write_cell(tmp_path, name)
    assert views.main(CORNER, [name], tmp_path) == 0
    assert "views: pass" in capsys.readouterr().out


@pytest.mark.parametrize("name", [OUT4, OUT30, TRI16, INOUT30])
def test_pad_load_limit_apart_from_the_kit_passes(tmp_path, capsys, name):
    # The written max_capacitance is the project's own, the kit's is not asked for
    text = write_cell(tmp_path, name).read_text()
    pad = parse_liberty(text).get_group("cell", name).get_group("pin", "pad")
    assert float(pad["max_capacitance"]) == 4.6
    assert kit.pin_max_capacitance(name, "pad") not in (4.6, 10.0)
    assert views.main(CORNER, [name], tmp_path) == 0
    assert "views: pass" in capsys.readouterr().out


def test_slow_corner_reads_the_slow_kit_library(tmp_path, capsys):
    write_cell(tmp_path, OUT4, SLOW)
    assert views.main(SLOW, [OUT4], tmp_path) == 0
    assert "sg13g2_io_slow_1p08V_3p0V_125C.lib" in capsys.readouterr().out


# Each attribute that the writer copies, changed or dropped in the written file
CHANGES = [
    ("area",               OUT4,  "    area : 14400;",                  "    area : 14401;"),
    ("pad_cell",           OUT4,  "    pad_cell : true;",               "    pad_cell : false;"),
    ("dont_touch",         OUT4,  "    dont_touch : true;\n",           ""),
    ("dont_use",           OUT4,  "    dont_use : true;",               "    dont_use : false;"),
    ("pins",               OUT4,  "    pin (c2p) {",                    "    pin (c2p_in) {"),
    ("direction",          OUT4,  '      direction : "output";',        '      direction : "inout";'),
    ("direction",          OUT4,  '      direction : "input";',         '      direction : "output";'),
    ("is_pad",             OUT4,  "      is_pad : true;\n",             ""),
    ("function",           OUT4,  '      function : "c2p";',            '      function : "!c2p";'),
    ("three_state",        OUT4,  '      function : "c2p";',
                                  '      function : "c2p";\n      three_state : "c2p_en\'";'),
    ("three_state",        TRI16, '      three_state : "c2p_en\'";',  '      three_state : "c2p_en";'),
    ("drive_current",      OUT4,  "      drive_current : 4;",           "      drive_current : 16;"),
    ("related_power_pin",  OUT4,  "      related_power_pin : iovdd;",   "      related_power_pin : vdd;"),
    ("related_ground_pin", OUT4,  "      related_ground_pin : iovss;",  "      related_ground_pin : vss;"),
    ("cell_footprint",     OUT4,  '    cell_footprint : "inout";',      '    cell_footprint : "input";'),
    ("cell_footprint",     OUT4,  '    cell_footprint : "inout";\n',    ""),
    ("pad_drivers",        OUT4,  "    pad_drivers : 1;",               "    pad_drivers : 2;"),
    ("bond_pads",          OUT4,  "    bond_pads : 1;\n",               ""),
    ("input_voltage",      OUT4,  '      input_voltage : "core";',      '      input_voltage : "pad";'),
    ("output_voltage",     OUT4,  '      output_voltage : "pad";\n',    ""),
    ("output_voltage",     IN,    '      output_voltage : "core";',     '      output_voltage : "pad";'),
    ("input_voltage",      OUT4,  "  input_voltage (core) {",           "  input_voltage (corex) {"),
    ("positive_unate",     OUT4,  "        timing_sense : positive_unate;",
                                  "        timing_sense : negative_unate;"),
    ("three_state_enable", TRI16, "        timing_type : three_state_enable;",
                                  "        timing_type : combinational;"),
    ("p2c",                IN,    '        related_pin : "pad";',         '        related_pin : "c2p";'),
]


@pytest.mark.parametrize("key, name, old, new", CHANGES,
                         ids=[f"{c[0]} {c[1]} {i}" for i, c in enumerate(CHANGES)])
def test_written_library_that_differs_fails(tmp_path, capsys, key, name, old, new):
    edit(write_cell(tmp_path, name), old, new)
    assert views.main(CORNER, [name], tmp_path) == 1
    captured = capsys.readouterr()
    assert "views: FAIL" in captured.out
    assert key in captured.err


@pytest.mark.parametrize("name, arc", [(TRI16, 1), (TRI16, 2), (INOUT30, 2)])
def test_written_library_missing_an_arc_fails(tmp_path, capsys, name, arc):
    kept = [a for number, a in enumerate(ARCS[name]) if number != arc]
    write_cell(tmp_path, name, arcs=kept)
    assert views.main(CORNER, [name], tmp_path) == 1
    related_pin, pin, timing_type, timing_sense = ARCS[name][arc]
    assert (f"{pin} timing arcs {related_pin} {timing_type} {timing_sense} "
            "of the kit's Liberty are missing here") in capsys.readouterr().err


def test_written_library_with_an_arc_more_fails(tmp_path, capsys):
    write_cell(tmp_path, OUT4, arcs=ARCS[OUT4] + [("c2p", "pad", "combinational", "negative_unate")])
    assert views.main(CORNER, [OUT4], tmp_path) == 1
    assert "pad timing arcs c2p combinational negative_unate are not in" in capsys.readouterr().err


# ==============================================================================
# Missing and garbled inputs
# ==============================================================================

def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(views.ViewError):
        views.main(CORNER, [OUT4], tmp_path)


def test_truncated_liberty_file_fails(tmp_path):
    path = write_cell(tmp_path, OUT4)
    path.write_text(path.read_text()[:-4])
    with pytest.raises(views.ViewError):
        views.main(CORNER, [OUT4], tmp_path)


def test_written_library_without_the_cell_fails(tmp_path):
    path = write_cell(tmp_path, OUT4)
    path.rename(path.with_name(f"{IN}.lib"))
    with pytest.raises(views.ViewError):
        views.main(CORNER, [IN], tmp_path)


def test_drive_current_not_a_number_fails(tmp_path):
    edit(write_cell(tmp_path, OUT4), "      drive_current : 4;", '      drive_current : "four";')
    with pytest.raises(views.ViewError):
        views.main(CORNER, [OUT4], tmp_path)


def test_timing_group_without_related_pin_fails(tmp_path):
    edit(write_cell(tmp_path, OUT4), '        related_pin : "c2p";\n', "")
    with pytest.raises(views.ViewError, match="pin pad: a timing group has no related_pin"):
        views.main(CORNER, [OUT4], tmp_path)


def test_pad_drivers_not_a_number_fails(tmp_path):
    edit(write_cell(tmp_path, OUT4), "    pad_drivers : 1;", '    pad_drivers : "one";')
    with pytest.raises(views.ViewError, match="pad_drivers"):
        views.main(CORNER, [OUT4], tmp_path)


def test_corner_the_kit_does_not_ship_reads_the_typical_views(tmp_path):
    corner = corners.parse("tt_1p20V_3p30V_85C")
    write_cell(tmp_path, OUT4, corner)
    assert views.main(corner, [OUT4], tmp_path) == 0
    edit(write_cell(tmp_path, OUT4, corner), '      direction : "output";', '      direction : "inout";')
    assert views.main(corner, [OUT4], tmp_path) == 1


def test_kit_not_installed_fails(tmp_path, monkeypatch):
    write_cell(tmp_path, OUT4)
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        views.main(CORNER, [OUT4], tmp_path)
