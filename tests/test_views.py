# ------------------------------------------------------------------------------
# tests/test_views.py  Pins and pad attributes against kit views
# ------------------------------------------------------------------------------

import pytest

from slipr import corners, kit, liberty
from slipr.checks import views

OUT4   = "sg13g2_IOPadOut4mA"
TRI16  = "sg13g2_IOPadTriOut16mA"
IN     = "sg13g2_IOPadIn"
CORNER = corners.parse(corners.DEFAULT)
SLOW   = corners.parse("ss_1p08V_3p00V_125C")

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
    """Pin attributes of a made-up pad cell, pad pin flagged."""
    out = {}
    for name, direction in directions.items():
        out[name] = {key: None for key in views.PIN_KEYS}
        out[name]["direction"] = direction
        out[name]["is_pad"] = "true" if name == "pad" else None
    return out


def cell(**directions):
    attributes = {"area": 14400.0, "pad_cell": "true", "dont_touch": "true", "dont_use": "true"}
    return {"attributes": attributes, "pins": pins(**directions)}


def write_cell(build, name, corner=CORNER):
    """A written library of one kit cell, no arcs, its inputs given a capacitance."""
    view = kit.cell_view(name)
    caps = {pin: {"rise_capacitance": 0.01, "fall_capacitance": 0.01}
            for pin, attrs in view["pins"].items() if attrs["direction"] in ("input", "inout")}
    data = {
        "cell":        name,
        "corner":      corner.name,
        "conditions":  {"vdd": corner.vdd, "iovdd": corner.iovdd, "temp": corner.temp},
        "arcs":        {},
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


# ==============================================================================
# Written libraries against the kit's own Liberty file
# ==============================================================================

@pytest.mark.parametrize("name", [OUT4, IN, TRI16])
def test_written_library_passes(tmp_path, capsys, name):
    write_cell(tmp_path, name)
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
]


@pytest.mark.parametrize("key, name, old, new", CHANGES,
                         ids=[f"{c[0]} {c[1]} {i}" for i, c in enumerate(CHANGES)])
def test_written_library_that_differs_fails(tmp_path, capsys, key, name, old, new):
    edit(write_cell(tmp_path, name), old, new)
    assert views.main(CORNER, [name], tmp_path) == 1
    captured = capsys.readouterr()
    assert "views: FAIL" in captured.out
    assert key in captured.err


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
