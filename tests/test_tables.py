# ------------------------------------------------------------------------------
# tests/test_tables.py  Table interpolation and table file checks
# ------------------------------------------------------------------------------

import copy
import json
import math

import pytest

from slipr import tables
from slipr.tables import TableError

# Curved in both axes with a cross term that changes from cell to cell, so a
# value read from the wrong interval misses the right cell's bilinear value
SLEWS = [0.1, 0.5, 2.0]
LOADS = [1.0, 3.0, 10.0, 25.0]


def curved(x, y):
    return 0.2 + math.exp(0.9 * x) * (1.0 + 0.04 * y * y) + 0.15 * x * x * y


def curved_values(offset=0):
    scale = 1.0 + 0.25 * offset
    return [[scale * curved(x, y) for y in LOADS] for x in SLEWS]


def good_arc():
    arc = {
        "related_pin": "c2p", "pin": "pad",
        "timing_type": "combinational", "timing_sense": "positive_unate",
        "index_1": list(SLEWS), "index_2": list(LOADS),
    }
    for offset, kind in enumerate(tables.TABLE_KINDS):
        arc[kind] = curved_values(offset)
    return arc


def good_data():
    return {
        "cell":        "sg13g2_IOPadOut4mA",
        "corner":      "tt_1p20V_3p30V_25C",
        "arcs":        {"c2p_to_pad_combinational": good_arc()},
        "capacitance": {"c2p": {"rise_capacitance": 0.004, "fall_capacitance": 0.0039}},
    }


def write_json(path, data):
    path.write_text(json.dumps(data))
    return path


def by_cell(values, i, j, x, y):
    """Bilinear value from the corners of cell (i, j), extended past them"""
    u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    low  = values[i][j] + (values[i][j + 1] - values[i][j]) * v
    high = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * v
    return low + (high - low) * u


def neighbours(i, j):
    """Cells one interval off in either axis or both"""
    return [(i + di, j + dj) for di in (-1, 0, 1) for dj in (-1, 0, 1)
            if (di or dj) and 0 <= i + di < len(SLEWS) - 1 and 0 <= j + dj < len(LOADS) - 1]


def assert_neighbours_differ(values, i, j, x, y):
    expected = by_cell(values, i, j, x, y)
    for k, m in neighbours(i, j):
        assert abs(by_cell(values, k, m, x, y) - expected) > 1e-4 * abs(expected), (k, m)


# ==============================================================================
# Interpolation on a curved table
# ==============================================================================

def test_table_is_not_bilinear():
    # Slopes change between intervals on every row and column
    values = curved_values()
    for row in values:
        slopes = [(b - a) / (y1 - y0) for a, b, y0, y1 in zip(row, row[1:], LOADS, LOADS[1:])]
        assert len(set(round(s, 9) for s in slopes)) == len(slopes)
    for column in zip(*values):
        slopes = [(b - a) / (x1 - x0) for a, b, x0, x1 in zip(column, column[1:], SLEWS, SLEWS[1:])]
        assert len(set(round(s, 9) for s in slopes)) == len(slopes)
    twists = [values[i + 1][j + 1] - values[i + 1][j] - values[i][j + 1] + values[i][j]
              for i in range(len(SLEWS) - 1) for j in range(len(LOADS) - 1)]
    assert len(set(round(t, 9) for t in twists)) == len(twists)


def test_grid_entries_read_back_all_differ():
    # Every entry distinct, so a swap of axes or of two entries would show
    arc = good_arc()
    for offset, kind in enumerate(tables.TABLE_KINDS):
        index_1, index_2, values = tables.table(arc, kind, where="test")
        read = [tables.interpolate(index_1, index_2, values, x, y) for x in SLEWS for y in LOADS]
        expected = [v for row in curved_values(offset) for v in row]
        assert read == pytest.approx(expected, rel=1e-12)
        assert len(set(read)) == len(read)


CELLS = [(i, j) for i in range(len(SLEWS) - 1) for j in range(len(LOADS) - 1)]


@pytest.mark.parametrize("i, j", CELLS, ids=[f"cell{i}{j}" for i, j in CELLS])
def test_point_off_grid_in_both_axes(i, j):
    # u = 0.3 along slew, v = 0.65 along load, inside every cell
    x = SLEWS[i] + 0.3 * (SLEWS[i + 1] - SLEWS[i])
    y = LOADS[j] + 0.65 * (LOADS[j + 1] - LOADS[j])
    values = curved_values()
    assert_neighbours_differ(values, i, j, x, y)
    value = tables.interpolate(SLEWS, LOADS, values, x, y)
    assert value == pytest.approx(by_cell(values, i, j, x, y), rel=1e-12)


def test_point_in_last_interval_of_each_axis():
    # (1.2, 20.5) lies in [0.5, 2.0] and [10, 25], u = 7/15 and v = 0.7
    values = curved_values(2)
    assert_neighbours_differ(values, 1, 2, 1.2, 20.5)
    value = tables.interpolate(SLEWS, LOADS, values, 1.2, 20.5)
    assert value == pytest.approx(by_cell(values, 1, 2, 1.2, 20.5), rel=1e-12)


@pytest.mark.parametrize("i", range(len(SLEWS)))
@pytest.mark.parametrize("j", range(len(LOADS)))
def test_exact_grid_points(i, j):
    values = curved_values()
    value = tables.interpolate(SLEWS, LOADS, values, SLEWS[i], LOADS[j])
    assert value == pytest.approx(values[i][j], rel=1e-12)


@pytest.mark.parametrize("x, y, i, j", [
    (3.0,  40.0, 1, 2),    # past the end of both axes
    (0.02, 0.5,  0, 0),    # below the first point of both
    (3.0,  0.5,  1, 0),    # past the slews, below the loads
    (0.02, 40.0, 0, 2),    # below the slews, past the loads
])
def test_extrapolation_extends_the_outer_cell(x, y, i, j):
    values = curved_values(1)
    assert_neighbours_differ(values, i, j, x, y)
    value = tables.interpolate(SLEWS, LOADS, values, x, y)
    assert value == pytest.approx(by_cell(values, i, j, x, y), rel=1e-12)


# ==============================================================================
# Interpolation worked out on a small table
# ==============================================================================

ROUGH_1      = [0.0, 1.0, 3.0]
ROUGH_2      = [0.0, 2.0, 4.0]
ROUGH_VALUES = [[1.0,  2.0,  4.0],
                [3.0,  5.0,  9.0],
                [6.0, 10.0, 20.0]]


def test_rough_table_inside_by_hand():
    # (1.5, 2.5): u = 0.25 on [1, 3], v = 0.25 on [2, 4]
    # 5*0.75*0.75 + 10*0.25*0.75 + 9*0.75*0.25 + 20*0.25*0.25 = 7.625
    value = tables.interpolate(ROUGH_1, ROUGH_2, ROUGH_VALUES, 1.5, 2.5)
    assert value == pytest.approx(7.625, rel=1e-12)


def test_rough_table_extrapolated_by_hand():
    # (4, 1): u = 1.5 on [1, 3], v = 0.5 on [0, 2]
    # 3*(-0.5)*0.5 + 6*1.5*0.5 + 5*(-0.5)*0.5 + 10*1.5*0.5 = 10.0
    value = tables.interpolate(ROUGH_1, ROUGH_2, ROUGH_VALUES, 4.0, 1.0)
    assert value == pytest.approx(10.0, rel=1e-12)


def test_interpolation_needs_two_points_an_axis():
    with pytest.raises(TableError):
        tables.interpolate([0.1], LOADS, [curved_values()[0]], 0.1, 2.0)


# ==============================================================================
# Table files
# ==============================================================================

def test_good_file_loads(tmp_path):
    data = tables.load(write_json(tmp_path / "good.json", good_data()))
    arc = data["arcs"]["c2p_to_pad_combinational"]
    index_1, index_2, values = tables.table(arc, "cell_rise")
    assert index_1.tolist() == SLEWS
    assert index_2.tolist() == LOADS
    assert values.shape == (3, 4)


def test_missing_file(tmp_path):
    with pytest.raises(TableError):
        tables.load(tmp_path / "absent.json")


def test_file_that_is_not_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "sg13g2_IOPadOut4mA", "arcs": {')
    with pytest.raises(TableError):
        tables.load(path)


@pytest.mark.parametrize("key", ["cell", "corner", "arcs", "capacitance"])
def test_file_without_top_key(tmp_path, key):
    data = good_data()
    del data[key]
    with pytest.raises(TableError):
        tables.load(write_json(tmp_path / "short.json", data))


# ==============================================================================
# Table faults, through table() and through load()
# ==============================================================================

def missing_kind(arc):
    del arc["fall_transition"]


def wrong_shape(arc):
    arc["cell_rise"] = [row[:2] for row in arc["cell_rise"]]


def nan_value(arc):
    arc["cell_fall"][1][2] = float("nan")


def null_value(arc):
    arc["rise_transition"][2][0] = None


def slews_decreasing(arc):
    arc["index_1"] = [0.5, 0.1, 2.0]


def loads_repeated(arc):
    arc["index_2"] = [1.0, 3.0, 3.0, 25.0]


FAULTS = [missing_kind, wrong_shape, nan_value, null_value, slews_decreasing, loads_repeated]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f.__name__)
def test_fault_in_table(fault):
    arc = copy.deepcopy(good_arc())
    fault(arc)
    with pytest.raises(TableError):
        for kind in tables.TABLE_KINDS:
            tables.table(arc, kind, where="test")


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f.__name__)
def test_fault_in_file(tmp_path, fault):
    data = good_data()
    fault(data["arcs"]["c2p_to_pad_combinational"])
    with pytest.raises(TableError):
        tables.load(write_json(tmp_path / "fault.json", data))


def test_ragged_row_in_file(tmp_path):
    data = good_data()
    data["arcs"]["c2p_to_pad_combinational"]["cell_rise"][1].pop()
    with pytest.raises(TableError):
        tables.load(write_json(tmp_path / "ragged.json", data))
