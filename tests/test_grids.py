# ------------------------------------------------------------------------------
# tests/test_grids.py  Added index points, reading and merging
# ------------------------------------------------------------------------------

import pytest

from slipr import arcs, grids

POINT = """
[[added]]
cell     = "sg13g2_IOPadIn"
arc      = "pad_to_p2c_combinational"
axis     = "index_1"
value    = {value}
shown_by = "runs/slew_sweep.md"
"""


def write(tmp_path, text):
    path = tmp_path / "grids.toml"
    path.write_text(text)
    return path


# ==============================================================================
# Reading
# ==============================================================================

def test_points_sorted_in_either_order(tmp_path):
    for first, second in ((1.8, 0.9), (0.9, 1.8)):
        path = write(tmp_path, POINT.format(value=first) + POINT.format(value=second))
        assert grids.added("sg13g2_IOPadIn", "pad_to_p2c_combinational", "index_1", path) == [0.9, 1.8]


def test_points_of_other_arcs_and_axes_left_out(tmp_path):
    text = POINT.format(value=0.9) + POINT.format(value=1.8).replace("index_1", "index_2")
    path = write(tmp_path, text)
    assert grids.added("sg13g2_IOPadIn", "pad_to_p2c_combinational", "index_1", path) == [0.9]
    assert grids.added("sg13g2_IOPadIn", "pad_to_p2c_combinational", "index_2", path) == [1.8]
    assert grids.added("sg13g2_IOPadOut4mA", "pad_to_p2c_combinational", "index_1", path) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(grids.GridError, match="missing"):
        grids.points(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(grids.GridError, match="not TOML"):
        grids.points(write(tmp_path, "[[added]\ncell = "))


@pytest.mark.parametrize("change, message", [
    (("index_1", "index_3"), "axis"),
    (("value    = 0.9", "value    = -0.9"), "positive"),
    (("value    = 0.9", "value    = 0.0"), "positive"),
    (("value    = 0.9", 'value    = "0.9"'), "positive"),
    (("value    = 0.9", "value    = true"), "positive"),
    (('shown_by = "runs/slew_sweep.md"', 'shown_by = " "'), "names no run"),
    (('shown_by = "runs/slew_sweep.md"', ""), "keys"),
    (('cell     = "sg13g2_IOPadIn"', 'cell = "sg13g2_IOPadIn"\ntable = "x"'), "keys"),
])
def test_bad_point_fails(tmp_path, change, message):
    text = POINT.format(value=0.9).replace(*change)
    with pytest.raises(grids.GridError, match=message):
        grids.points(write(tmp_path, text))


def test_repeated_point_fails(tmp_path):
    with pytest.raises(grids.GridError, match="repeats"):
        grids.points(write(tmp_path, POINT.format(value=0.9) * 2))


def test_unknown_table_fails(tmp_path):
    with pytest.raises(grids.GridError, match="unknown"):
        grids.points(write(tmp_path, "[[removed]]\ncell = 'x'\n"))


# ==============================================================================
# Merging
# ==============================================================================

def test_merge_sorts_added_values_in():
    assert grids.merge([0.12, 0.6, 1.2, 2.4], [1.8, 0.9], "arc") == [0.12, 0.6, 0.9, 1.2, 1.8, 2.4]


def test_merge_refuses_a_kit_point():
    with pytest.raises(grids.GridError, match="already a kit point"):
        grids.merge([0.6, 1.2], [1.2], "arc")


def test_committed_points_name_planned_arcs():
    planned = {(cell, arc.key) for cell in arcs.CELLS for arc in arcs.plan(cell).arcs}
    assert grids.unplaced(planned) == []


def test_plan_holds_the_committed_points():
    for entry in grids.points():
        plan = arcs.plan(entry["cell"])
        arc = next(a for a in plan.arcs if a.key == entry["arc"])
        axis = arc.slews if entry["axis"] == "index_1" else arc.loads
        assert entry["value"] in axis
        assert axis == sorted(axis)
