# ------------------------------------------------------------------------------
# tests/test_kit_median.py  Check K1, medians against the kit's tables
# ------------------------------------------------------------------------------

import copy

import numpy as np
import pytest

from slipr import corners, kit, tables
from slipr.checks import kit_median
from slipr.checks.kit_median import KitMedianError

CELL       = "sg13g2_IOPadOut4mA"
OTHER      = "sg13g2_IOPadIn"
KIT_CORNER = "typ_1p2V_3p3V_25C"
ARC_KEY    = "c2p_to_pad_combinational"
SCALE      = 1.10


def rows_of(cell, errors, name="c2p to pad cell_rise"):
    return [{"cell": cell, "class": name, "slew": 0.1, "load": 1.0,
             "ours": 1.0, "kit": 1.0, "error_pct": float(error)} for error in errors]


def scaled_data(scale=SCALE):
    """Our tables for CELL on the kit's grid, kit values times scale."""
    arc = {"related_pin": "c2p", "pin": "pad",
           "timing_type": "combinational", "timing_sense": "positive_unate"}
    for kind in tables.TABLE_KINDS:
        index_1, index_2, values = kit.kit_table(CELL, "pad", "c2p", kind, KIT_CORNER)
        arc["index_1"] = index_1.tolist()
        arc["index_2"] = index_2.tolist()
        arc[kind] = (values * scale).tolist()
    return {"cell": CELL, "corner": corners.DEFAULT, "arcs": {ARC_KEY: arc}, "capacitance": {}}


def swapped_edges(data):
    swapped = copy.deepcopy(data)
    arc = swapped["arcs"][ARC_KEY]
    arc["cell_rise"], arc["cell_fall"] = arc["cell_fall"], arc["cell_rise"]
    return swapped


# ==============================================================================
# Judging synthetic rows
# ==============================================================================

def test_pooled_median_just_past_bound():
    result, misses = kit_median.judge(rows_of(CELL, [10.0, 25.0001, 60.0]))
    assert result["pooled"] == pytest.approx(25.0001)
    assert any("pooled median" in m for m in misses)


def test_pooled_median_just_under_bound():
    result, misses = kit_median.judge(rows_of(CELL, [10.0, 24.9999, 60.0]))
    assert result["pooled"] == pytest.approx(24.9999)
    assert misses == []


def test_pooled_median_hides_a_wrong_cell():
    # Issue case: K1's pooled median hides a cell whose netlist is wrong
    rows = rows_of(CELL, [100.0] * 168) + rows_of(OTHER, [3.0] * 1300, "pad to p2c cell_rise")
    result, misses = kit_median.judge(rows)
    assert result["pooled"] == pytest.approx(3.0)
    assert result["entries"] == 1468
    assert len(misses) == 1
    assert CELL in misses[0]
    assert OTHER not in misses[0]
    assert "pooled" not in misses[0]


def test_cell_median_just_past_bound():
    rows = rows_of(CELL, [10.0, 25.0001, 60.0]) + rows_of(OTHER, [1.0] * 5, "pad to p2c cell_rise")
    result, misses = kit_median.judge(rows)
    assert result["cells"][CELL] == pytest.approx(25.0001)
    assert result["pooled"] < 25.0
    assert len(misses) == 1 and f"K1 median of {CELL}" in misses[0]


def test_cell_median_just_inside_bound():
    rows = rows_of(CELL, [10.0, 24.9999, 60.0]) + rows_of(OTHER, [1.0] * 5, "pad to p2c cell_rise")
    result, misses = kit_median.judge(rows)
    assert result["cells"][CELL] == pytest.approx(24.9999)
    assert misses == []


PAST   = 25.0001
INSIDE = 24.9999


@pytest.mark.parametrize("first, second", [(CELL, OTHER), (OTHER, CELL)], ids=["cell first", "other first"])
@pytest.mark.parametrize("past", [CELL, OTHER])
def test_cell_medians_either_side_of_bound(first, second, past):
    median = {CELL: INSIDE, OTHER: INSIDE, past: PAST}
    rows = rows_of(first, [median[first]] * 3) + rows_of(second, [median[second]] * 3, "other class")
    result, misses = kit_median.judge(rows)
    assert result["cells"] == pytest.approx(median)
    assert [m for m in misses if "pooled" not in m] == [f"K1 median of {past} {PAST:.2f}% exceeds 25%"]


def test_empty_rows():
    with pytest.raises(KitMedianError):
        kit_median.judge([])


def test_non_finite_error():
    with pytest.raises(KitMedianError):
        kit_median.judge(rows_of(CELL, [1.0, float("nan")]))


LOW  = rows_of(CELL,  [1.0, 30.0, 2.0])
HIGH = rows_of(OTHER, [60.0, 40.0, 50.0], "pad to p2c cell_fall")


@pytest.mark.parametrize("rows", [LOW + HIGH, HIGH + LOW, (LOW + HIGH)[::-1]],
                         ids=["low first", "high first", "reversed"])
def test_unequal_cell_medians_in_any_order(rows):
    result, misses = kit_median.judge(rows)
    assert result["cells"] == {CELL: 2.0, OTHER: 50.0}
    assert result["pooled"] == pytest.approx(35.0)
    assert result["classes"]["c2p to pad cell_rise"]["median"] == 2.0
    assert result["classes"]["pad to p2c cell_fall"]["median"] == 50.0
    assert len(misses) == 2
    assert not any(CELL in m for m in misses)
    assert any(OTHER in m for m in misses)


# ==============================================================================
# Entries against the kit's tables
# ==============================================================================

def test_every_entry_ten_percent_off():
    rows = kit_median.entries(scaled_data(), KIT_CORNER)
    assert len(rows) == 4 * 7 * 6
    errors = np.array([r["error_pct"] for r in rows])
    assert np.all(np.abs(errors - 10.0) < 1e-9)
    assert {r["class"] for r in rows} == {f"{CELL} c2p to pad {k}" for k in tables.TABLE_KINDS}


@pytest.mark.xfail(strict=True, reason="K1 misses a swapped edge: with transitions 10% off and "
                                       "cell_rise and cell_fall swapped, the pooled and per-cell "
                                       "medians stay at 10%, and judge() has no per-class bound")
def test_swapped_edges_raise_the_median():
    plain, _ = kit_median.judge(kit_median.entries(scaled_data(), KIT_CORNER))
    swapped, _ = kit_median.judge(kit_median.entries(swapped_edges(scaled_data()), KIT_CORNER))
    assert swapped["pooled"] > plain["pooled"] + 1.0
    assert swapped["cells"][CELL] > plain["cells"][CELL] + 1.0


def test_one_entry_by_hand():
    # Kit typical cell_rise 1.48454 and cell_fall 1.33709 ns at 0.02 ns, 1 pF
    swapped = kit_median.entries(swapped_edges(scaled_data()), KIT_CORNER)
    entry = next(r for r in swapped if r["class"] == f"{CELL} c2p to pad cell_rise"
                 and r["slew"] == 0.02 and r["load"] == 1.0)
    by_hand = 100.0 * abs(1.10 * 1.33709 - 1.48454) / 1.48454
    assert entry["error_pct"] == pytest.approx(by_hand, rel=1e-4)
    assert entry["error_pct"] < 1.0


def test_swapped_edges_show_in_class_medians():
    plain, _ = kit_median.judge(kit_median.entries(scaled_data(), KIT_CORNER))
    swapped, _ = kit_median.judge(kit_median.entries(swapped_edges(scaled_data()), KIT_CORNER))
    name = f"{CELL} c2p to pad cell_fall"
    assert plain["classes"][name]["median"] == pytest.approx(10.0)
    assert swapped["classes"][name]["median"] > 15.0


@pytest.mark.parametrize("arcs", [{}, None], ids=["empty", "none"])
def test_no_arc_list(arcs):
    data = scaled_data()
    data["arcs"] = arcs
    with pytest.raises(KitMedianError):
        kit_median.entries(data, KIT_CORNER)


def test_nan_in_our_table():
    data = scaled_data()
    data["arcs"][ARC_KEY]["rise_transition"][3][2] = float("nan")
    with pytest.raises(tables.TableError):
        kit_median.entries(data, KIT_CORNER)


def test_kit_corner_not_shipped():
    with pytest.raises(kit.KitError):
        kit_median.entries(scaled_data(), "nokit")


def test_main_on_corner_without_kit_library(tmp_path):
    corner = corners.parse("tt_1p20V_3p30V_85C")
    with pytest.raises(KitMedianError):
        kit_median.main(corner, [CELL], tmp_path)
