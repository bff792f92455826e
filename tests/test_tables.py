# ------------------------------------------------------------------------------
# tests/test_tables.py  Table interpolation and table file checks
# ------------------------------------------------------------------------------

import copy
import json

import pytest

from slipr import tables
from slipr.tables import TableError

# Bilinear surface with unequal terms, reproduced exactly by interpolation
A, B, C, D = 0.30, 1.70, 0.45, 0.11
SLEWS      = [0.1, 0.5, 2.0]
LOADS      = [1.0, 3.0, 10.0]


def surface(x, y):
    return A + B * x + C * y + D * x * y


def bilinear_values():
    return [[surface(x, y) for y in LOADS] for x in SLEWS]


def good_arc():
    values = bilinear_values()
    arc = {
        "related_pin": "c2p", "pin": "pad",
        "timing_type": "combinational", "timing_sense": "positive_unate",
        "index_1": list(SLEWS), "index_2": list(LOADS),
    }
    for offset, kind in enumerate(tables.TABLE_KINDS):
        arc[kind] = [[v + offset for v in row] for row in values]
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


# ==============================================================================
# Interpolation on a bilinear surface
# ==============================================================================

def test_grid_entries_read_back_all_differ():
    # Every entry distinct, so a swap of axes or of two entries would show
    arc = good_arc()
    for offset, kind in enumerate(tables.TABLE_KINDS):
        index_1, index_2, values = tables.table(arc, kind, where="test")
        read = [tables.interpolate(index_1, index_2, values, x, y) for x in SLEWS for y in LOADS]
        assert read == pytest.approx([surface(x, y) + offset for x in SLEWS for y in LOADS], rel=1e-12)
        assert len(set(read)) == len(read)


def test_point_off_grid_in_both_axes():
    value = tables.interpolate(SLEWS, LOADS, bilinear_values(), 0.3, 2.0)
    assert value == pytest.approx(surface(0.3, 2.0), rel=1e-12)


def test_point_in_last_interval_of_each_axis():
    value = tables.interpolate(SLEWS, LOADS, bilinear_values(), 1.2, 6.5)
    assert value == pytest.approx(surface(1.2, 6.5), rel=1e-12)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_exact_grid_points(i, j):
    values = bilinear_values()
    value = tables.interpolate(SLEWS, LOADS, values, SLEWS[i], LOADS[j])
    assert value == pytest.approx(values[i][j], rel=1e-12)


def test_extrapolation_beyond_last_point():
    value = tables.interpolate(SLEWS, LOADS, bilinear_values(), 3.0, 14.0)
    assert value == pytest.approx(surface(3.0, 14.0), rel=1e-12)


def test_extrapolation_below_first_point():
    value = tables.interpolate(SLEWS, LOADS, bilinear_values(), 0.02, 0.5)
    assert value == pytest.approx(surface(0.02, 0.5), rel=1e-12)


# ==============================================================================
# Interpolation on a table that is not bilinear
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
        tables.interpolate([0.1], LOADS, [bilinear_values()[0]], 0.1, 2.0)


# ==============================================================================
# Table files
# ==============================================================================

def test_good_file_loads(tmp_path):
    data = tables.load(write_json(tmp_path / "good.json", good_data()))
    arc = data["arcs"]["c2p_to_pad_combinational"]
    index_1, index_2, values = tables.table(arc, "cell_rise")
    assert index_1.tolist() == SLEWS
    assert index_2.tolist() == LOADS
    assert values.shape == (3, 3)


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
    arc["index_2"] = [1.0, 3.0, 3.0]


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
