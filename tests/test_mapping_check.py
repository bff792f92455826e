# ------------------------------------------------------------------------------
# tests/test_mapping_check.py  Check Y1, Yosys maps a pad design
# ------------------------------------------------------------------------------

import pytest

from slipr import corners, kit, liberty, tables
from slipr.checks import mapping
from slipr.checks.mapping import MappingError, StatError

IN     = "sg13g2_IOPadIn"
OUT4   = "sg13g2_IOPadOut4mA"
OUT30  = "sg13g2_IOPadOut30mA"
TRI16  = "sg13g2_IOPadTriOut16mA"
BIDIR  = "sg13g2_IOPadInOut30mA"
FLOP   = "sg13g2_dfrbpq_1"
CORNER = corners.parse(corners.DEFAULT)
PADS   = {IN: 14400.0, OUT4: 14400.0}
STDS   = {FLOP: 48.9888}

# Yosys 0.69 stat -liberty of the design with the two required pads
STAT = r"""
10. Printing statistics.

=== pad_ring ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
        5        - wires
        5        - wire bits
        5        - public wires
        5        - public wire bits
        3        - ports
        3        - port bits
        3 2.88E+04 cells
        1    14400   sg13g2_IOPadIn
        1    14400   sg13g2_IOPadOut4mA
        1   48.989   sg13g2_dfrbpq_1

   Chip area for module '\pad_ring': 28848.988800
     of which used for sequential elements: 48.988800 (0.17%)
"""

IN_LINE   = "        1    14400   sg13g2_IOPadIn\n"
OUT4_LINE = "        1    14400   sg13g2_IOPadOut4mA\n"


def made_up_arc(related_pin, pin, timing_type, timing_sense):
    """An arc on a 2 by 2 grid with made-up values"""
    arc = {"related_pin": related_pin, "pin": pin, "timing_type": timing_type,
           "timing_sense": timing_sense, "index_1": [0.1, 2.5], "index_2": [1.0, 10.0]}
    for kind in tables.TABLE_KINDS:
        arc[kind] = [[0.4, 0.9], [0.5, 1.1]]
    return arc


def kit_arcs(cell):
    """Related pin, pin, type and sense of each of the kit's timing groups"""
    found = []
    for pin in kit.cell_group(cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            found.append((str(timing["related_pin"]).strip('"'), str(pin.args[0]).strip('"'),
                          str(timing["timing_type"] or "combinational").strip('"'),
                          str(timing["timing_sense"]).strip('"')))
    return found


def write_minimal(build, cell, area, drop=None):
    """A Liberty file of one pad with the kit's pins and arcs, made-up tables and our area.

    A dropped pin is renamed in the written file, so that the design's
    port of that name is missing from the library.
    """
    view = dict(kit.cell_view(cell), area=area)
    arcs = kit_arcs(cell)
    caps = {pin: {"rise_capacitance": 0.01, "fall_capacitance": 0.01}
            for pin, attrs in view["pins"].items() if attrs["direction"] in ("input", "inout")}
    data = {
        "cell":        cell,
        "corner":      CORNER.name,
        "conditions":  {"vdd": CORNER.vdd, "iovdd": CORNER.iovdd, "temp": CORNER.temp},
        "arcs":        {f"{a[0]}_to_{a[1]}_{a[2]}": made_up_arc(*a) for a in arcs},
        "capacitance": caps,
    }
    path = liberty.write_library(data, build / "lib" / CORNER.name / f"{cell}.lib", view=view)
    if drop is not None:
        text = path.read_text()
        text = text.replace(f"pin ({drop})", f"pin ({drop}_renamed)")
        text = text.replace(f'related_pin : "{drop}"', f'related_pin : "{drop}_renamed"')
        path.write_text(text)
    return path


# ==============================================================================
# Parsing stat
# ==============================================================================

def test_stat_parses():
    stat = mapping.parse_stat(STAT)
    assert stat["cells"] == {IN: (1, "14400"), OUT4: (1, "14400"), FLOP: (1, "48.989")}
    assert stat["total"] == (3, "2.88E+04")
    assert stat["chip_area"] == "28848.988800"
    assert stat["counts"]["ports"] == 3


@pytest.mark.parametrize("text", [
    "",
    STAT.replace("=== pad_ring ===", "=== other ==="),
    STAT.replace("   Chip area for module '\\pad_ring': 28848.988800\n", ""),
    STAT.replace("   Chip area", "   Chip araa"),
    STAT.replace("    14400   sg13g2_IOPadIn", "  1.4.400   sg13g2_IOPadIn"),
    STAT.replace("        3 2.88E+04 cells", "        4 2.88E+04 cells"),
    STAT.replace(IN_LINE, IN_LINE + "        1        - submodules\n"),
    STAT + "\n=== pad_ring ===\n",
], ids=["empty", "other module", "no chip area", "garbled line", "garbled area",
        "counts differ", "submodules", "second section"])
def test_garbled_stat_fails(text):
    with pytest.raises(StatError):
        mapping.parse_stat(text)


# ==============================================================================
# Areas against the libraries
# ==============================================================================

def test_required_pads_pass():
    rows, misses = mapping.judge(mapping.parse_stat(STAT), PADS, STDS)
    assert misses == []
    assert [r["source"] for r in rows] == ["ours", "ours", "stdcell", "sum", "sum"]


def test_half_unit_follows_the_printed_form():
    # Three decimals in the column, three significant digits past seven characters
    assert mapping.half_unit("14400", 3) == pytest.approx(5e-4)
    assert mapping.half_unit("2.88E+04", 3) == pytest.approx(50.0)
    assert mapping.half_unit("7.2E+04", 3) == pytest.approx(500.0)
    assert mapping.half_unit("28848.988800", 6) == pytest.approx(5e-7)


@pytest.mark.parametrize("offset, fails", [(4e-4, False), (6e-4, True)],
                         ids=["just inside", "just past"])
def test_pad_area_at_column_tolerance(offset, fails):
    pads = dict(PADS, **{IN: 14400.0 + offset})
    _, misses = mapping.judge(mapping.parse_stat(STAT), pads, STDS)
    assert any(m.startswith(f"{IN}: stat area") for m in misses) == fails


@pytest.mark.parametrize("offset, fails", [(40.0, False), (60.0, True)],
                         ids=["just inside", "just past"])
def test_rounded_pad_area_at_column_tolerance(offset, fails):
    stat = mapping.parse_stat(STAT.replace("    14400   sg13g2_IOPadIn", " 1.44E+04   sg13g2_IOPadIn"))
    pads = dict(PADS, **{IN: 14400.0 + offset})
    _, misses = mapping.judge(stat, pads, STDS)
    assert any(m.startswith(f"{IN}: stat area") for m in misses) == fails


@pytest.mark.parametrize("offset, fails", [(4e-7, False), (6e-7, True)],
                         ids=["just inside", "just past"])
def test_chip_area_at_tolerance(offset, fails):
    _, misses = mapping.judge(mapping.parse_stat(STAT), PADS, {FLOP: 48.9888 + offset})
    assert any("chip area" in m for m in misses) == fails
    assert not any(m.startswith(FLOP) for m in misses)


@pytest.mark.parametrize("text", [STAT, STAT.replace(IN_LINE + OUT4_LINE, OUT4_LINE + IN_LINE)],
                         ids=["in first", "out first"])
def test_unequal_pad_areas_in_either_order(text):
    _, misses = mapping.judge(mapping.parse_stat(text), {IN: 14400.0, OUT4: 14401.0}, STDS)
    assert any(m.startswith(f"{OUT4}: stat area") for m in misses)
    assert not any(m.startswith(IN) for m in misses)


def test_unknown_area_and_unmapped_cell_fail():
    text = (STAT.replace(OUT4_LINE, "        1        -   sg13g2_IOPadOut4mA\n")
                .replace("   sg13g2_dfrbpq_1", "   $_DFF_P_")
                .replace("\n   Chip", "   Area for cell type \\sg13g2_IOPadOut4mA is unknown!\n\n   Chip"))
    _, misses = mapping.judge(mapping.parse_stat(text), PADS, STDS)
    assert any(m == f"{OUT4}: stat knows no area of it" for m in misses)
    assert any(m == f"{OUT4}: stat reports no area" for m in misses)
    assert any(m.startswith("$_DFF_P_: no library") for m in misses)


def test_pad_missing_from_stat_fails():
    _, misses = mapping.judge(mapping.parse_stat(STAT), dict(PADS, **{OUT30: 14400.0}), STDS)
    assert f"{OUT30}: stat reports no such cell" in misses


# ==============================================================================
# Design and libraries
# ==============================================================================

def test_design_places_the_later_pads_on_request():
    text = (mapping.YOSYS / "pad_ring.v").read_text()
    assert mapping.optional_cells(text) == [OUT30, TRI16, BIDIR]
    placed, misses = mapping.placement([IN, OUT4], [IN, OUT4, OUT30, "sg13g2_Corner"],
                                       [OUT30, TRI16, BIDIR])
    assert placed == [IN, OUT4, OUT30]
    assert misses == ["sg13g2_Corner: the Y1 design has no place for it"]


def test_script_defines_optional_pads():
    text = mapping.script({IN: "in.lib", OUT4: "out4.lib", OUT30: "out30.lib"}, "std.lib")
    assert "read_verilog -DUSE_sg13g2_IOPadOut30mA pad_ring.v" in text
    assert text.count("read_liberty -lib") == 4
    assert text.splitlines()[-1].count("-liberty") == 4


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / f"{IN}.lib"
    path.write_text(f"library ({IN}) {{ cell ({IN}) {{ area : 14400;\n")
    with pytest.raises(MappingError, match="garbled"):
        mapping.library_area(path, IN)


# A required pad neither asked for nor written, the other written
@pytest.mark.parametrize("written, absent", [(IN, OUT4), (OUT4, IN)])
def test_design_without_a_required_pad_does_not_apply(tmp_path, capsys, written, absent):
    write_minimal(tmp_path, written, 14400.0)
    assert mapping.main(CORNER, [written], tmp_path) == 0
    line = (f"Y1 {CORNER.name} does not apply, the design needs {absent}, which is neither "
            f"among the built cells nor written\n")
    assert capsys.readouterr().out == line
    assert (tmp_path / "reports" / CORNER.name / "y1.txt").read_text() == line
    assert not (tmp_path / "yosys").exists()


def test_design_without_either_required_pad_does_not_apply(tmp_path, capsys):
    write_minimal(tmp_path, OUT30, 14400.0)
    assert mapping.main(CORNER, [OUT30], tmp_path) == 0
    assert capsys.readouterr().out == (
        f"Y1 {CORNER.name} does not apply, the design needs {IN} and {OUT4}, which are neither "
        f"among the built cells nor written\n")


def test_required_pad_written_earlier_is_placed(tmp_path):
    write_minimal(tmp_path, IN, 14400.0)
    write_minimal(tmp_path, OUT4, 14400.0)
    assert mapping.main(CORNER, [IN], tmp_path) == 0
    text = (tmp_path / "reports" / CORNER.name / "y1.txt").read_text()
    assert f"pads placed        {IN}, {OUT4}" in text
    assert "does not apply" not in text


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_built_pad_that_can_not_be_read_fails_alone(tmp_path, damage):
    path = write_minimal(tmp_path, IN, 14400.0)
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:200])
    assert mapping.main(CORNER, [IN], tmp_path) == 1
    text = (tmp_path / "reports" / CORNER.name / "y1.txt").read_text()
    assert "does not apply" not in text
    assert str(path) in text


def test_asked_library_missing_fails(tmp_path):
    for cell in (IN, OUT4):
        write_minimal(tmp_path, cell, 14400.0)
    assert mapping.main(CORNER, [IN, OUT4, OUT30], tmp_path) == 1
    text = (tmp_path / "reports" / CORNER.name / "y1.txt").read_text()
    assert f"{OUT30}: library missing" in text
    assert not (tmp_path / "yosys").exists()


# ==============================================================================
# Yosys on written libraries
# ==============================================================================

def test_yosys_maps_every_pad(tmp_path):
    # Areas apart from the kit's, so stat can only have them from our files
    cells = [IN, OUT4, OUT30, TRI16, BIDIR]
    for index, cell in enumerate(cells):
        write_minimal(tmp_path, cell, 14400.0 + 10 * (index + 1))
    assert mapping.main(CORNER, cells, tmp_path) == 0
    stat = mapping.parse_stat((tmp_path / "yosys" / CORNER.name / "stat.txt").read_text())
    assert {c: stat["cells"][c] for c in cells} == {
        c: (1, f"{14400 + 10 * (i + 1)}") for i, c in enumerate(cells)}


def test_yosys_error_fails(tmp_path):
    write_minimal(tmp_path, IN, 14400.0)
    write_minimal(tmp_path, OUT4, 14400.0, drop="c2p")
    assert mapping.main(CORNER, [IN, OUT4], tmp_path) == 1
    text = (tmp_path / "reports" / CORNER.name / "y1.txt").read_text()
    assert "yosys exited with status 1" in text
    assert "does not have a port named 'c2p'" in text
