# ------------------------------------------------------------------------------
# tests/test_views.py  Pin names and directions against kit views
# ------------------------------------------------------------------------------

import pytest

from slipr.checks import views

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
    return {name: {"direction": d, "is_pad": name == "pad"} for name, d in directions.items()}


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
    ours = pins(pad="input", p2c="output")
    assert views.compare("padcell", ours, ours, {"pad": "inout", "p2c": "output"}) == []


def test_core_pin_inout_in_verilog_fails():
    ours = pins(pad="input", p2c="output")
    misses = views.compare("padcell", ours, ours, {"pad": "inout", "p2c": "inout"})
    assert len(misses) == 1 and "p2c" in misses[0]


def test_direction_against_kit_liberty_fails():
    ours = pins(pad="input", p2c="output")
    theirs = pins(pad="output", p2c="output")
    misses = views.compare("padcell", ours, theirs, {"pad": "inout", "p2c": "output"})
    assert any("kit's Liberty" in m for m in misses)


def test_missing_pin_fails():
    ours = pins(pad="input")
    theirs = pins(pad="input", p2c="output")
    misses = views.compare("padcell", ours, theirs, {"pad": "inout", "p2c": "output"})
    assert len(misses) == 2


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(views.ViewError):
        views.liberty_pins(tmp_path / "none.lib", "padcell")
