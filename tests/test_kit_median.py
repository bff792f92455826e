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
    # A pooled median can hide one cell whose netlist is wrong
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


# ==============================================================================
# Classes above the bound and their cause
# ==============================================================================

SLEWS = [0.12, 0.6, 1.2, 3.5]
LOADS = [0.024, 0.096, 0.24]
NAME  = f"{OTHER} pad to p2c cell_rise"

# Kit values flat along slew, rising with load
FILL  = [[0.08, 0.14, 0.23]] * len(SLEWS)

# Measured values crossing zero between 0.6 and 1.2 ns at every load
CROSS = [[0.05, 0.10, 0.19], [0.01, 0.06, 0.15], [-0.10, -0.05, -0.01], [-0.60, -0.55, -0.50]]

# Kit and measured values rising along both axes, all positive
GROW  = [[0.10, 0.20, 0.40], [0.20, 0.30, 0.50], [0.30, 0.40, 0.60], [0.60, 0.70, 0.90]]


def class_rows(theirs, ours, error=60.0, name=NAME, slews=SLEWS, loads=LOADS):
    """One class on a slew by load grid, every entry with the same error."""
    return [{"cell": name.split()[0], "class": name, "slew": slew, "load": load,
             "ours": float(ours[i][j]), "kit": float(theirs[i][j]), "error_pct": float(error)}
            for i, slew in enumerate(slews) for j, load in enumerate(loads)]


@pytest.mark.parametrize("error, marked", [(25.0001, True), (24.9999, False), (25.0, False)])
def test_class_mark_at_bound(error, marked):
    rows = class_rows(FILL, CROSS, error) + rows_of(CELL, [3.0] * 12)
    result, _ = kit_median.judge(rows)
    assert (NAME in kit_median.marks(result, rows)) == marked
    text = kit_median.report(corners.DEFAULT, KIT_CORNER, result, [], rows)
    class_line = next(line for line in text.splitlines() if line.strip().startswith(NAME))
    assert ("*" in class_line) == marked
    assert ("cause" in text) == marked
    assert "c2p to pad cell_rise" not in kit_median.marks(result, rows)


def test_mark_is_not_a_gate():
    # One class of the cell at 67 %, the cell's median at 3 %
    rows = class_rows(FILL, CROSS, 67.0)
    rows += rows_of(OTHER, [3.0] * 40, f"{OTHER} pad to p2c cell_fall")
    result, misses = kit_median.judge(rows)
    text = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows)
    assert misses == []
    assert NAME in kit_median.marks(result, rows)
    assert text.rstrip().endswith("verdict            pass")


def test_cause_fill_and_sign_change():
    found = kit_median.cause(class_rows(FILL, CROSS))
    assert found["near_constant"] == ["slew"]
    assert found["spread_slew_pct"] == 0.0

    # (0.23 - 0.08) / 0.14 along load
    assert found["spread_load_pct"] == pytest.approx(100 * 0.15 / 0.14)
    assert found["sign_slew"] == ["between 0.6 and 1.2 ns at 0.024 to 0.24 pF"]
    assert found["sign_load"] == []
    assert found["text"] == "kit table near-constant along slew while measured values change sign"


def test_cause_not_determined():
    found = kit_median.cause(class_rows(GROW, GROW))
    assert found["near_constant"] == []
    assert found["sign_slew"] == [] and found["sign_load"] == []
    assert found["text"] == "cause not determined"


def test_cause_fill_alone_and_sign_change_alone():
    assert kit_median.cause(class_rows(FILL, GROW))["text"] == "kit table near-constant along slew"
    assert kit_median.cause(class_rows(GROW, CROSS))["text"] == "measured values change sign"


def test_sign_change_along_load():
    ours = [[-0.05, 0.02, 0.10]] * len(SLEWS)
    found = kit_median.cause(class_rows(GROW, ours))
    assert found["sign_slew"] == []
    assert found["sign_load"] == ["between 0.024 and 0.096 pF at 0.12 to 3.5 ns"]


def test_sign_change_at_loads_apart_stays_apart():
    # Loads 0.024 and 0.24 cross between the same slews, 0.096 does not
    ours = [[0.05, 0.10, 0.05], [0.01, 0.06, 0.01], [-0.10, 0.05, -0.10], [-0.60, 0.01, -0.60]]
    found = kit_median.cause(class_rows(GROW, ours))
    assert found["sign_slew"] == ["between 0.6 and 1.2 ns at 0.024 pF",
                                  "between 0.6 and 1.2 ns at 0.24 pF"]


def spread_fill(first_pct, second_pct):
    """Kit values at two loads, each rising along slew by the given spread of its median."""
    steps = np.linspace(-0.5, 0.5, len(SLEWS))
    low = 1.0 * (1 + first_pct / 100 * steps)
    high = 2.0 * (1 + second_pct / 100 * steps)
    return [[a, b] for a, b in zip(low, high)]


@pytest.mark.parametrize("factor, flat", [(1.001, False), (0.999, True)])
def test_near_constant_at_its_limit(factor, flat):
    spread = kit_median.NEAR_CONSTANT_PCT * factor
    theirs = spread_fill(spread, spread)
    ours = [[-1.0, -1.0]] * len(SLEWS)
    found = kit_median.cause(class_rows(theirs, ours, loads=LOADS[:2]))
    assert found["spread_slew_pct"] == pytest.approx(spread, rel=1e-9)
    assert ("slew" in found["near_constant"]) == flat


@pytest.mark.parametrize("first, second", [(0.5, 3.0), (3.0, 0.5)], ids=["wide last", "wide first"])
def test_spread_is_the_largest_over_lines(first, second):
    ours = [[1.0, 1.0]] * len(SLEWS)
    rows = class_rows(spread_fill(first, second), ours, loads=LOADS[:2])
    for given in (rows, rows[::-1]):
        found = kit_median.cause(given)
        assert found["spread_slew_pct"] == pytest.approx(3.0, rel=1e-9)
        assert found["near_constant"] == []


def test_cause_on_the_kit_table():
    # The kit's own pad to p2c cell_rise against measured values crossing zero
    rows = []
    for kind in tables.TABLE_KINDS:
        slews, loads, theirs = kit.kit_table(OTHER, "p2c", "pad", kind, KIT_CORNER)
        ours = theirs * SCALE
        if kind == "cell_rise":
            ours = theirs + 0.3 - 0.4 * slews[:, None]
        rows += class_rows(theirs, ours, name=f"{OTHER} pad to p2c {kind}",
                           slews=slews.tolist(), loads=loads.tolist())
    found = kit_median.cause([r for r in rows if r["class"] == NAME])
    assert found["spread_slew_pct"] < kit_median.NEAR_CONSTANT_PCT
    assert found["near_constant"] == ["slew"]
    assert found["sign_slew"]
    assert found["text"].endswith("while measured values change sign")


def test_cause_of_no_entry():
    with pytest.raises(KitMedianError):
        kit_median.cause([])


@pytest.mark.parametrize("damage", ["missing point", "twice", "nan", "kit zero", "one slew",
                                    "no kit"])
def test_cause_of_garbled_class(damage):
    rows = class_rows(FILL, CROSS)
    if damage == "missing point":
        del rows[4]
    elif damage == "twice":
        rows[4] = dict(rows[5])
    elif damage == "nan":
        rows[4]["ours"] = float("nan")
    elif damage == "kit zero":
        rows[4]["kit"] = 0.0
    elif damage == "one slew":
        rows = [r for r in rows if r["slew"] == SLEWS[0]]
    elif damage == "no kit":
        del rows[4]["kit"]
    with pytest.raises(KitMedianError):
        kit_median.cause(rows)


def test_report_without_rows_of_a_marked_class():
    rows = class_rows(FILL, CROSS)
    result, misses = kit_median.judge(rows)
    with pytest.raises(KitMedianError):
        kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows_of(CELL, [3.0]))


def test_report_of_a_marked_class():
    rows = class_rows(FILL, CROSS) + rows_of(CELL, [3.0] * 20)
    result, misses = kit_median.judge(rows)
    lines = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows).splitlines()
    at = lines.index(next(line for line in lines if line.strip().startswith(NAME)
                          and line.rstrip().endswith("%")))
    assert lines[at + 1].split()[:4] == ["kit", "spread,", "slew", "0"]
    assert "sign change, slew     between 0.6 and 1.2 ns at 0.024 to 0.24 pF" in lines[at + 3]
    assert lines[at + 4].split(None, 1) == ["cause", "kit table near-constant along slew while "
                                                     "measured values change sign"]


# ==============================================================================
# Plot
# ==============================================================================

def test_plot_bound_line_and_title(tmp_path):
    rows = class_rows(FILL, CROSS, 60.0) + rows_of(CELL, [1.0, 3.0, 30.0, 150.0])
    result, _ = kit_median.judge(rows)
    path = tmp_path / "k1.png"
    figure = kit_median.plot(result, path, corners.DEFAULT, KIT_CORNER)
    assert path.exists() and path.stat().st_size > 10_000

    assert corners.DEFAULT in figure._suptitle.get_text()
    assert KIT_CORNER in figure._suptitle.get_text()
    axes = figure.get_axes()
    assert len(axes) == 2
    for axis in axes:
        bound = [line for line in axis.get_lines() if list(line.get_xdata()) == [25.0, 25.0]]
        assert len(bound) == 1
        assert axis.get_title()
    assert "%" in axes[-1].get_xlabel()

    # Bars at their true widths, each area the count of its bin
    widths = [patch.get_width() for patch in axes[0].patches]
    assert widths == [2, 3, 5, 5, 5, 5, 10, 15, 25, 25]
    areas = [patch.get_width() * patch.get_height() for patch in axes[0].patches]
    assert areas == pytest.approx([1, 1, 0, 0, 0, 0, 1, 0, 0, 0])
    assert "1 entries above 100 %" in [text.get_text() for text in axes[0].texts]


def test_plot_of_garbled_histogram(tmp_path):
    result, _ = kit_median.judge(rows_of(CELL, [1.0, 3.0]))
    result["classes"]["c2p to pad cell_rise"]["histogram"] = [1, 1]
    with pytest.raises(KitMedianError):
        kit_median.plot(result, tmp_path / "k1.png", corners.DEFAULT, KIT_CORNER)


def test_plot_of_no_class(tmp_path):
    result, _ = kit_median.judge(rows_of(CELL, [1.0, 3.0]))
    result["classes"] = {}
    with pytest.raises(KitMedianError):
        kit_median.plot(result, tmp_path / "k1.png", corners.DEFAULT, KIT_CORNER)
    assert not (tmp_path / "k1.png").exists()
