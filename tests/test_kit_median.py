# ------------------------------------------------------------------------------
# tests/test_kit_median.py  Check K1, medians against the kit's tables
# ------------------------------------------------------------------------------

import copy
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slipr import corners, kit, tables
from slipr.checks import kit_median
from slipr.checks.kit_median import KitMedianError

ROOT       = Path(__file__).resolve().parents[1]
CELL       = "sg13g2_IOPadOut4mA"
OTHER      = "sg13g2_IOPadIn"
TRI_STATE  = "sg13g2_IOPadTriOut16mA"
DISABLE    = "c2p_en_to_pad_three_state_disable"
KIT_CORNER = "typ_1p2V_3p3V_25C"
ARC_KEY    = "c2p_to_pad_combinational"
SCALE      = 1.10

# Made-up capacitance ratios, none marked
EVEN       = [{"cell": CELL, "pin": "c2p", "edge": edge, "ours": 0.04, "kit": 0.04, "ratio": 1.0}
              for edge in kit_median.EDGES]

# Made-up pad load limits
LIMITS     = [{"cell": CELL, "pin": "pad", "ours": 1.2, "kit": 1.0, "ratio": 1.2}]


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


def tri_state_arc(timing_type, related_pin="c2p_en", sense="positive_unate"):
    """One arc of TRI_STATE on the kit's grid, kit values times SCALE"""
    arc = {"related_pin": related_pin, "pin": "pad",
           "timing_type": timing_type, "timing_sense": sense}
    for kind in tables.TABLE_KINDS:
        index_1, index_2, values = kit.kit_table(TRI_STATE, "pad", related_pin, kind, KIT_CORNER,
                                                 timing_type=timing_type)
        arc["index_1"] = index_1.tolist()
        arc["index_2"] = index_2.tolist()
        arc[kind] = (values * SCALE).tolist()
    return arc


def tri_state_data():
    """TRI_STATE with its three arcs and made-up pin capacitances"""
    arcs = {
        "c2p_to_pad_combinational":         tri_state_arc("combinational", "c2p"),
        "c2p_en_to_pad_three_state_enable": tri_state_arc("three_state_enable"),
        DISABLE:                            tri_state_arc("three_state_disable",
                                                          sense="negative_unate"),
    }
    capacitance = {pin: {"rise_capacitance": 0.03, "fall_capacitance": 0.03}
                   for pin in ("c2p", "c2p_en")}
    capacitance["pad"] = {"rise_capacitance": 0.25, "fall_capacitance": 0.25}
    return {"cell": TRI_STATE, "corner": corners.DEFAULT, "arcs": arcs, "capacitance": capacitance}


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


def test_corner_report_on_corner_without_kit_library(tmp_path):
    corner = corners.parse("tt_1p20V_3p30V_85C")
    with pytest.raises(KitMedianError, match="the kit ships no library at tt_1p20V_3p30V_85C"):
        kit_median.corner_report(corner, [CELL], tmp_path)


# ==============================================================================
# Command at shipped and unshipped corners
# ==============================================================================

SHIPPED = ("tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C, ss_1p35V_3p00V_125C, "
           "ff_1p32V_3p60V_m40C and ff_1p65V_3p60V_m40C")


def write_scaled(build, corner_name, scale):
    """CELL's tables under a corner, kit values times scale, with c2p's capacitance"""
    data = dict(scaled_data(scale), corner=corner_name)
    data["capacitance"] = {"c2p": {"rise_capacitance": 0.04, "fall_capacitance": 0.04}}
    folder = build / "tables" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.json").write_text(json.dumps(data))


def k1_command(build, corner_name, cells=CELL):
    return subprocess.run([sys.executable, "-m", "slipr", "--build", str(build), "k1",
                           "--corner", corner_name, "--cells", cells],
                          cwd=ROOT, capture_output=True, text=True)


# Two of the slice's corners, and one a degree and one 10 mV past a shipped corner
@pytest.mark.parametrize("name", ["tt_1p20V_3p30V_85C", "tt_1p20V_3p30V_0C",
                                  "tt_1p20V_3p30V_26C", "tt_1p21V_3p30V_25C"])
def test_command_does_not_apply_at_an_unshipped_corner(tmp_path, name):
    # Tables that would miss, so a comparison could only fail
    write_scaled(tmp_path, name, 1.30)
    result = k1_command(tmp_path, name)
    line = f"K1 {name} does not apply, the kit ships its libraries only at {SHIPPED}\n"
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout == line
    assert (tmp_path / "reports" / name / "k1.txt").read_text() == line
    assert not (tmp_path / "reports" / name / "k1.png").exists()


def test_command_does_not_apply_without_tables(tmp_path):
    result = k1_command(tmp_path, "tt_1p20V_3p30V_85C", f"{CELL} {OTHER}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("K1 tt_1p20V_3p30V_85C does not apply, ")


@pytest.mark.parametrize("name", [corners.DEFAULT, KIT_CORNER])
@pytest.mark.parametrize("scale, status", [(1.24, 0), (1.26, 1)])
def test_command_at_a_shipped_corner_judges(tmp_path, name, scale, status):
    write_scaled(tmp_path, corners.DEFAULT, scale)
    result = k1_command(tmp_path, name)
    assert result.returncode == status, result.stderr
    report = (tmp_path / "reports" / corners.DEFAULT / "k1.txt").read_text()
    assert result.stdout == report
    assert "does not apply" not in report
    assert (f"K1 median of {CELL} 26.00% exceeds 25%" in report) == (status == 1)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_command_at_a_shipped_corner_fails_on_its_tables(tmp_path, damage):
    write_scaled(tmp_path, corners.DEFAULT, 1.10)
    path = tmp_path / "tables" / corners.DEFAULT / f"{CELL}.json"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:-40])
    result = k1_command(tmp_path, corners.DEFAULT)
    assert result.returncode == 2
    assert result.stderr.startswith("slipr: ") and "Traceback" not in result.stderr
    assert str(path) in result.stderr


# ==============================================================================
# Enable and disable arcs
# ==============================================================================

@pytest.mark.parametrize("timing_type, name", [
    ("combinational",       f"{TRI_STATE} c2p to pad cell_rise"),
    ("three_state_enable",  f"{TRI_STATE} c2p_en to pad three_state_enable cell_rise"),
    ("three_state_disable", f"{TRI_STATE} c2p_en to pad three_state_disable cell_rise"),
])
def test_class_name_of_each_timing_type(timing_type, name):
    related_pin = "c2p" if timing_type == "combinational" else "c2p_en"
    arc = {"related_pin": related_pin, "pin": "pad", "timing_type": timing_type}
    assert kit_median.class_name(TRI_STATE, arc, "cell_rise") == name


def test_every_tri_state_entry_ten_percent_off():
    rows = kit_median.entries(tri_state_data(), KIT_CORNER)
    assert len(rows) == (4 + 4 + 4) * 7 * 6
    errors = np.array([r["error_pct"] for r in rows])
    assert np.all(np.abs(errors - 10.0) < 1e-9)
    disable = {r["class"] for r in rows if "three_state_disable" in r["class"]}
    assert disable == {f"{TRI_STATE} c2p_en to pad three_state_disable {kind}"
                       for kind in tables.TABLE_KINDS}


def test_disable_arc_compared_on_all_four_tables():
    data = tri_state_data()
    kinds = {r["class"].rsplit(" ", 1)[1] for r in kit_median.entries(data, KIT_CORNER)
             if "three_state_disable" in r["class"]}
    assert kinds == set(tables.TABLE_KINDS)


@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_disable"])
def test_kit_arc_of_the_same_timing_type(timing_type):
    rows = kit_median.entries(tri_state_data(), KIT_CORNER)
    other = ({"three_state_enable", "three_state_disable"} - {timing_type}).pop()
    for kind in tables.TABLE_KINDS:
        _, _, own = kit.kit_table(TRI_STATE, "pad", "c2p_en", kind, KIT_CORNER,
                                  timing_type=timing_type)
        _, _, wrong = kit.kit_table(TRI_STATE, "pad", "c2p_en", kind, KIT_CORNER,
                                    timing_type=other)
        assert abs(own[0, 0] - wrong[0, 0]) > 0.1 and abs(own[-1, -1] - wrong[-1, -1]) > 0.1
        name = f"{TRI_STATE} c2p_en to pad {timing_type} {kind}"
        found = np.array([r["kit"] for r in rows if r["class"] == name]).reshape(own.shape)
        assert np.array_equal(found, own)


def test_disable_entry_by_hand():
    # Kit typical disable cell_rise 1.14816 and cell_fall 1.3591 ns at 0.02 ns, 1 pF
    data = tri_state_data()
    arc = data["arcs"][DISABLE]
    arc["cell_rise"] = [[1.30] * 6] * 7
    arc["cell_fall"] = [[1.30] * 6] * 7
    rows = kit_median.entries(data, KIT_CORNER)
    at = {r["class"].rsplit(" ", 1)[1]: r for r in rows if "three_state_disable" in r["class"]
          and r["slew"] == 0.02 and r["load"] == 1.0}
    assert at["cell_rise"]["error_pct"] == pytest.approx(100.0 * 0.15184 / 1.14816, rel=1e-6)
    assert at["cell_fall"]["error_pct"] == pytest.approx(100.0 * 0.0591 / 1.3591, rel=1e-6)
    assert at["cell_rise"]["error_pct"] == pytest.approx(13.22, abs=0.01)


@pytest.mark.parametrize("timing_type", [None, "three_state", "Combinational"])
def test_unknown_timing_type(timing_type):
    data = tri_state_data()
    if timing_type is None:
        del data["arcs"][DISABLE]["timing_type"]
    else:
        data["arcs"][DISABLE]["timing_type"] = timing_type
    with pytest.raises(KitMedianError, match=f"{TRI_STATE} {DISABLE}: timing type"):
        kit_median.entries(data, KIT_CORNER)


def test_disable_without_a_cell_table():
    data = tri_state_data()
    del data["arcs"][DISABLE]["cell_fall"]
    with pytest.raises(tables.TableError):
        kit_median.entries(data, KIT_CORNER)


def rescaled(arc, kinds, scale):
    for kind in kinds:
        arc[kind] = (np.array(arc[kind]) / SCALE * scale).tolist()


def test_medians_cover_every_class():
    # Enable tables and disable transitions 40 % off, disable delays 60 % off
    data = tri_state_data()
    data["arcs"].pop("c2p_to_pad_combinational")
    rescaled(data["arcs"]["c2p_en_to_pad_three_state_enable"], tables.TABLE_KINDS, 1.40)
    rescaled(data["arcs"][DISABLE], ("cell_rise", "cell_fall"), 1.60)
    rescaled(data["arcs"][DISABLE], ("rise_transition", "fall_transition"), 1.40)
    rows = kit_median.entries(data, KIT_CORNER)
    result, misses = kit_median.judge(rows)
    assert result["entries"] == 8 * 42
    assert result["cells"][TRI_STATE] == pytest.approx(40.0)
    assert result["pooled"] == pytest.approx(40.0)
    assert result["classes"][f"{TRI_STATE} c2p_en to pad three_state_disable cell_fall"]["median"] \
        == pytest.approx(60.0)
    assert misses == ["K1 pooled median 40.00% exceeds 25%",
                      f"K1 median of {TRI_STATE} 40.00% exceeds 25%"]


def disable_rows(ours_of, kind="cell_rise"):
    """One disable class against the kit's table, measured values from the kit's"""
    slews, loads, theirs = kit.kit_table(TRI_STATE, "pad", "c2p_en", kind, KIT_CORNER,
                                         timing_type="three_state_disable")
    ours = ours_of(slews, loads, theirs)
    name = f"{TRI_STATE} c2p_en to pad three_state_disable {kind}"
    errors = 100.0 * np.abs(ours - theirs) / theirs
    return [{"cell": TRI_STATE, "class": name, "slew": float(slew), "load": float(load),
             "ours": float(ours[i, j]), "kit": float(theirs[i, j]),
             "error_pct": float(errors[i, j])}
            for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def test_cause_of_a_flat_disable_class():
    # Both tables flat along load, so the kit's flatness is no fill
    rows = disable_rows(lambda slews, loads, theirs: np.repeat(2.0 * theirs[:, :1], loads.size, 1))
    found = kit_median.cause(rows)
    assert found["near_constant"] == ["load"]
    assert found["shared_constant"] == ["load"]
    assert found["spread_load_pct"] < 0.01
    assert found["spread_slew_pct"] > 15.0
    assert found["text"] == "cause not determined"


def spread_along_load(theirs, loads, spread_pct, sign=1.0):
    """Measured rows twice the kit's first column, each spread by the given share of its median"""
    steps = np.linspace(-0.5, 0.5, loads.size)
    return sign * 2.0 * theirs[:, :1] * (1 + spread_pct / 100 * steps[None, :])


@pytest.mark.parametrize("factor, shared", [(1.001, False), (0.999, True)])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["positive", "negative"])
def test_measured_near_constant_at_its_limit(factor, shared, sign):
    spread = kit_median.NEAR_CONSTANT_PCT * factor
    found = kit_median.cause(disable_rows(
        lambda slews, loads, theirs: spread_along_load(theirs, loads, spread, sign)))
    assert found["near_constant"] == ["load"]
    assert (found["shared_constant"] == ["load"]) == shared


@pytest.mark.parametrize("wide", ["first", "last"])
def test_measured_spread_is_the_largest_over_lines(wide):
    def ours_of(slews, loads, theirs):
        ours = spread_along_load(theirs, loads, 0.5)
        row = 0 if wide == "first" else -1
        ours[row] = spread_along_load(theirs, loads, 3.0)[row]
        return ours
    found = kit_median.cause(disable_rows(ours_of))
    assert found["shared_constant"] == []
    assert found["text"] == "kit table near-constant along load"


def test_measured_line_about_zero_is_not_flat():
    # A median of zero leaves any width unbounded
    def ours_of(slews, loads, theirs):
        ours = np.repeat(theirs[:, :1], loads.size, 1)
        ours[2] = np.linspace(-0.01, 0.01, loads.size) * np.array([1, 1, 0, 0, 1, 1])
        return ours
    found = kit_median.cause(disable_rows(ours_of))
    assert found["shared_constant"] == []


def test_cause_of_a_disable_class_rising_with_load():
    # Measured values rising 0.105 ns per pF, as a 1 kohm pull to a 10 % move would add
    rows = disable_rows(lambda slews, loads, theirs: theirs + 0.105 * loads[None, :] + 0.4)
    found = kit_median.cause(rows)
    assert found["near_constant"] == ["load"]
    assert found["shared_constant"] == []
    assert found["text"] == "kit table near-constant along load"


def test_report_of_a_marked_disable_class():
    rows = disable_rows(lambda slews, loads, theirs: np.repeat(2.0 * theirs[:, :1], loads.size, 1))
    result, misses = kit_median.judge(rows, capacitance=EVEN)
    name = rows[0]["class"]
    lines = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows,
                              load_limits=LIMITS).splitlines()
    at = lines.index(next(line for line in lines if line.strip().startswith(name)
                          and line.rstrip().endswith("%")))
    assert lines[at + 3].split() == ["sign", "change", "none"]
    assert lines[at + 4].split(None, 2) == ["both", "near-constant", "kit and measured, along load"]
    assert lines[at + 5].split(None, 1) == ["cause", "cause not determined"]
    marked = next(line for line in lines if line.strip().startswith(name) and "*" in line)
    assert len(marked.split()) == len(name.split()) + 1 + len(kit_median.BINS_PCT) - 1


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
    result, _ = kit_median.judge(rows, capacitance=EVEN)
    assert (NAME in kit_median.marks(result, rows)) == marked
    text = kit_median.report(corners.DEFAULT, KIT_CORNER, result, [], rows, load_limits=LIMITS)
    class_line = next(line for line in text.splitlines() if line.strip().startswith(NAME))
    assert ("*" in class_line) == marked
    assert ("cause" in text) == marked
    assert "c2p to pad cell_rise" not in kit_median.marks(result, rows)


def test_mark_is_not_a_gate():
    # One class of the cell at 67 %, the cell's median at 3 %
    rows = class_rows(FILL, CROSS, 67.0)
    rows += rows_of(OTHER, [3.0] * 40, f"{OTHER} pad to p2c cell_fall")
    result, misses = kit_median.judge(rows, capacitance=EVEN)
    text = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows, load_limits=LIMITS)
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
    result, misses = kit_median.judge(rows, capacitance=EVEN)
    with pytest.raises(KitMedianError):
        kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows_of(CELL, [3.0]),
                          load_limits=LIMITS)


def test_report_of_a_marked_class():
    rows = class_rows(FILL, CROSS) + rows_of(CELL, [3.0] * 20)
    result, misses = kit_median.judge(rows, capacitance=EVEN)
    lines = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows,
                              load_limits=LIMITS).splitlines()
    at = lines.index(next(line for line in lines if line.strip().startswith(NAME)
                          and line.rstrip().endswith("%")))
    assert lines[at + 1].split()[:4] == ["kit", "spread,", "slew", "0"]
    assert "sign change, slew     between 0.6 and 1.2 ns at 0.024 to 0.24 pF" in lines[at + 3]
    assert lines[at + 4].split(None, 1) == ["cause", "kit table near-constant along slew while "
                                                     "measured values change sign"]


# ==============================================================================
# Pin capacitance against the kit
# ==============================================================================

def capacitance_data(cell=CELL, pin="c2p", rise=0.04, fall=0.04):
    return {"cell": cell, "corner": corners.DEFAULT, "arcs": {},
            "capacitance": {pin: {"rise_capacitance": rise, "fall_capacitance": fall}}}


@pytest.fixture
def kit_even(monkeypatch):
    """Kit capacitance of 0.1 pF for every pin and edge"""
    monkeypatch.setattr(kit, "pin_capacitance", lambda cell, pin, kit_corner=kit.HEADER_LIB:
                        {"rise_capacitance": 0.1, "fall_capacitance": 0.1})


def judged_ratios(data):
    measured = kit_median.ratios(data, KIT_CORNER)
    result, _ = kit_median.judge(rows_of(CELL, [3.0]), capacitance=measured)
    return {row["edge"]: row for row in result["capacitance"]}


def test_ratio_by_hand():
    # Kit typical c2p of sg13g2_IOPadOut4mA, rise 0.0380628 and fall 0.0403686 pF
    found = judged_ratios(capacitance_data(rise=0.0400, fall=0.0300))
    assert found["rise"]["ratio"] == pytest.approx(0.0400 / 0.0380628, rel=1e-9)
    assert found["fall"]["ratio"] == pytest.approx(0.0300 / 0.0403686, rel=1e-9)
    assert found["rise"]["ratio"] == pytest.approx(1.0509, abs=1e-4)
    assert found["fall"]["ratio"] == pytest.approx(0.7432, abs=1e-4)
    assert (found["rise"]["marked"], found["fall"]["marked"]) == (False, True)
    assert (found["rise"]["cause"], found["fall"]["cause"]) == (None, "unknown, not measured")


@pytest.mark.parametrize("ratio, marked", [(1.2501, True), (1.25, False), (1.2499, False),
                                           (0.7999, True), (0.8, False), (0.8001, False)])
def test_ratio_at_the_bound(kit_even, ratio, marked):
    found = judged_ratios(capacitance_data(rise=0.1 * ratio, fall=0.1 * ratio))
    for edge in kit_median.EDGES:
        assert found[edge]["ratio"] == pytest.approx(ratio, rel=1e-12)
        assert found[edge]["marked"] == marked


@pytest.mark.parametrize("rise, fall", [(0.13, 0.10), (0.10, 0.13), (0.07, 0.10), (0.10, 0.07)])
def test_unequal_rise_and_fall(kit_even, rise, fall):
    found = judged_ratios(capacitance_data(rise=rise, fall=fall))
    assert found["rise"]["ratio"] == pytest.approx(rise / 0.1)
    assert found["fall"]["ratio"] == pytest.approx(fall / 0.1)
    assert found["rise"]["marked"] == (rise != 0.10)
    assert found["fall"]["marked"] == (fall != 0.10)


def test_ratios_of_every_pin():
    rows = kit_median.ratios(tri_state_data(), KIT_CORNER)
    assert [(r["pin"], r["edge"]) for r in rows] == [(pin, edge) for pin in ("c2p", "c2p_en", "pad")
                                                     for edge in kit_median.EDGES]
    assert all(r["cell"] == TRI_STATE for r in rows)
    assert rows[4]["kit"] != rows[5]["kit"]


@pytest.mark.parametrize("cell, pin", [(CELL, "pad"), (CELL, "c2p_en")],
                         ids=["pin without capacitance", "pin not in the kit"])
def test_missing_kit_capacitance(cell, pin):
    with pytest.raises(KitMedianError, match=f"^{cell} pin {pin}: no kit capacitance"):
        kit_median.ratios(capacitance_data(cell, pin), KIT_CORNER)


def test_kit_corner_without_capacitance():
    with pytest.raises(KitMedianError, match=f"^{CELL} pin c2p"):
        kit_median.ratios(capacitance_data(), "nokit")


@pytest.mark.parametrize("value", [0.0, -0.02, float("nan"), float("inf"), "0.04", None, True])
@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("edge", kit_median.EDGES)
def test_garbled_or_non_positive_capacitance(monkeypatch, value, side, edge):
    key = f"{edge}_capacitance"
    theirs = {"rise_capacitance": 0.1, "fall_capacitance": 0.1}
    data = capacitance_data(rise=0.1, fall=0.1)
    (data["capacitance"]["c2p"] if side == "ours" else theirs)[key] = value
    monkeypatch.setattr(kit, "pin_capacitance", lambda cell, pin, kit_corner=kit.HEADER_LIB: theirs)
    with pytest.raises(KitMedianError, match=f"^{CELL} pin c2p"):
        kit_median.ratios(data, KIT_CORNER)


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_capacitance_key_missing(monkeypatch, side):
    theirs = {"rise_capacitance": 0.1}
    data = capacitance_data()
    if side == "ours":
        theirs["fall_capacitance"] = 0.1
        del data["capacitance"]["c2p"]["fall_capacitance"]
    monkeypatch.setattr(kit, "pin_capacitance", lambda cell, pin, kit_corner=kit.HEADER_LIB: theirs)
    with pytest.raises(KitMedianError, match=f"^{CELL} pin c2p .*no fall_capacitance"):
        kit_median.ratios(data, KIT_CORNER)


@pytest.mark.parametrize("capacitance", [{}, None, [0.04], {"c2p": 0.04}],
                         ids=["empty", "none", "list", "bare number"])
def test_no_measured_capacitance(kit_even, capacitance):
    data = capacitance_data()
    data["capacitance"] = capacitance
    with pytest.raises(KitMedianError, match=CELL):
        kit_median.ratios(data, KIT_CORNER)


@pytest.mark.parametrize("damage", ["empty", "no ratio", "nan ratio"])
def test_garbled_ratio_rows(damage):
    given = [dict(row) for row in EVEN]
    if damage == "empty":
        given = []
    elif damage == "no ratio":
        del given[1]["ratio"]
    else:
        given[1]["ratio"] = float("nan")
    with pytest.raises(KitMedianError):
        kit_median.judge(rows_of(CELL, [3.0]), capacitance=given)


def test_report_capacitance_section(kit_even):
    data = capacitance_data(rise=0.13, fall=0.10)
    result, misses = kit_median.judge(rows_of(CELL, [3.0]),
                                      capacitance=kit_median.ratios(data, KIT_CORNER))
    lines = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses,
                              rows_of(CELL, [3.0]), load_limits=LIMITS).splitlines()
    at = lines.index("  Each pin's capacitance is listed with the kit's and their ratio, "
                     "rise and fall apart.")
    assert lines[at + 1].split() == ["cell", "pin", "edge", "ours", "pF", "kit", "pF",
                                     "ratio", "cause"]
    assert lines[at + 2].split(None, 6) == [CELL, "c2p", "rise", "0.13000", "0.10000", "1.3000*",
                                            "unknown, not measured"]
    assert lines[at + 3].split() == [CELL, "c2p", "fall", "0.10000", "0.10000", "1.0000"]
    assert "  * ratio above 1.25 or below 0.8, reported and not bound" in lines
    assert misses == []


# ==============================================================================
# Pad load limit against the kit
# ==============================================================================

def test_load_limit_of_the_kit_table_by_hand():
    # Kit typical rise at 2.5 ns, the slowest: 1.10115 ns at 1 pF, 1.98822 ns at 2 pF,
    # 1 + (1.2 - 1.10115) / (1.98822 - 1.10115) = 1.11143 pF against the kit's 1.11146
    row, = kit_median.load_limits(scaled_data(1.0), KIT_CORNER)
    assert (row["cell"], row["pin"]) == (CELL, "pad")
    assert row["ours"] == pytest.approx(1.11143, abs=1e-5)
    assert row["kit"] == 1.11146
    assert row["ratio"] == pytest.approx(row["ours"] / 1.11146, rel=1e-12)


def test_load_limits_of_a_three_state_pad():
    # Kit tables times 1.1, so the slowest transition reaches 1.2 ns sooner
    row, = kit_median.load_limits(tri_state_data(), KIT_CORNER)
    assert (row["cell"], row["pin"], row["kit"]) == (TRI_STATE, "pad", 4.21412)
    assert 3.0 < row["ours"] < 4.0


def test_load_limit_with_the_driving_arcs_left_out():
    data = tri_state_data()
    data["left_out"] = {key: {"misses": ["N1"], "table": data["arcs"].pop(key)}
                        for key in (ARC_KEY, "c2p_en_to_pad_three_state_enable")}
    row, = kit_median.load_limits(data, KIT_CORNER)
    assert (row["ours"], row["ratio"], row["kit"]) == (None, None, 4.21412)


def test_load_limit_of_a_garbled_table_fails():
    data = scaled_data(1.0)
    data["arcs"][ARC_KEY]["rise_transition"][0][0] = float("nan")
    with pytest.raises(KitMedianError, match="rise_transition holds a non-finite value"):
        kit_median.load_limits(data, KIT_CORNER)


def test_load_limit_without_kit_value_fails():
    with pytest.raises(KitMedianError, match=f"^{CELL} pin pad: no kit max_capacitance"):
        kit_median.load_limits(scaled_data(1.0), "nokit")


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_load_limit_with_non_positive_kit_value_fails(monkeypatch, value):
    monkeypatch.setattr(kit, "pin_max_capacitance", lambda cell, pin, kit_corner: value)
    with pytest.raises(KitMedianError, match="not positive"):
        kit_median.load_limits(scaled_data(1.0), KIT_CORNER)


def test_kit_pin_without_max_capacitance_fails():
    with pytest.raises(kit.KitError, match=f"cell {CELL} pin c2p has no max_capacitance"):
        kit.pin_max_capacitance(CELL, "c2p", KIT_CORNER)


def test_report_load_limit_section():
    rows = LIMITS + [{"cell": TRI_STATE, "pin": "pad", "ours": None, "kit": 4.21412, "ratio": None}]
    result, misses = kit_median.judge(rows_of(CELL, [3.0]), capacitance=EVEN)
    lines = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows_of(CELL, [3.0]),
                              load_limits=rows).splitlines()
    at = next(n for n, line in enumerate(lines) if "output pad pin's max_capacitance" in line)
    assert "1.2 ns" in lines[at]
    assert lines[at + 2].split() == ["cell", "pin", "ours", "pF", "kit", "pF", "ratio"]
    assert lines[at + 3].split() == [CELL, "pad", "1.20000", "1.00000", "1.2000"]
    assert lines[at + 4].split() == [TRI_STATE, "pad", "none", "4.21412", "driving", "arcs",
                                     "left", "out"]


def test_report_of_cells_without_an_output_pad():
    result, misses = kit_median.judge(rows_of(CELL, [3.0]), capacitance=EVEN)
    text = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows_of(CELL, [3.0]),
                             load_limits=[])
    assert "  no output pad among the cells\n" in text


def test_report_without_capacitance():
    result, misses = kit_median.judge(rows_of(CELL, [3.0]))
    with pytest.raises(KitMedianError, match="capacitance"):
        kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows_of(CELL, [3.0]),
                          load_limits=LIMITS)


def test_main_writes_both_sections(tmp_path):
    folder = tmp_path / "tables" / corners.DEFAULT
    folder.mkdir(parents=True)
    (folder / f"{TRI_STATE}.json").write_text(json.dumps(tri_state_data()))
    status = kit_median.main(corners.parse(corners.DEFAULT), [TRI_STATE], tmp_path)
    text = (tmp_path / "reports" / corners.DEFAULT / "k1.txt").read_text()
    assert status == 0
    assert f"{TRI_STATE} c2p_en to pad three_state_disable cell_fall" in text
    assert "Each pin's capacitance is listed" in text
    assert [line.split()[:3] for line in text.splitlines()].count([TRI_STATE, "pad", "fall"]) == 1
    limit, = [line.split() for line in text.splitlines() if line.split()[:2] == [TRI_STATE, "pad"]
              and len(line.split()) == 5]
    assert limit[3] == "4.21412"
    assert (tmp_path / "reports" / corners.DEFAULT / "k1.png").exists()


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


def test_plot_of_five_cells(tmp_path):
    cells = {
        OTHER:                   [("pad", "p2c", "combinational")],
        CELL:                    [("c2p", "pad", "combinational")],
        "sg13g2_IOPadOut30mA":   [("c2p", "pad", "combinational")],
        TRI_STATE:               [("c2p", "pad", "combinational"),
                                  ("c2p_en", "pad", "three_state_enable"),
                                  ("c2p_en", "pad", "three_state_disable")],
        "sg13g2_IOPadInOut30mA": [("c2p", "pad", "combinational"),
                                  ("c2p_en", "pad", "three_state_enable"),
                                  ("c2p_en", "pad", "three_state_disable"),
                                  ("pad", "p2c", "combinational")],
    }
    rows = []
    for cell, arcs in cells.items():
        for related_pin, pin, timing_type in arcs:
            arc = {"related_pin": related_pin, "pin": pin, "timing_type": timing_type}
            for number, kind in enumerate(tables.TABLE_KINDS):
                name = kit_median.class_name(cell, arc, kind)
                rows += rows_of(cell, [1.0 + 10 * number, 30.0], name)
    result, _ = kit_median.judge(rows)
    assert len(result["classes"]) == 4 + 4 + 4 + 12 + 16

    path = tmp_path / "k1.png"
    figure = kit_median.plot(result, path, corners.DEFAULT, KIT_CORNER)
    assert path.exists() and path.stat().st_size > 10_000
    axes = figure.get_axes()
    assert len(axes) == len(result["classes"])
    assert sorted(axis.get_title().split(",")[0] for axis in axes) == sorted(result["classes"])
    for axis in axes:
        bound = [line for line in axis.get_lines() if list(line.get_xdata()) == [25.0, 25.0]]
        assert len(bound) == 1
    width, height = figure.get_size_inches()
    assert height < 30.0
    assert sum("%" in axis.get_xlabel() for axis in axes) == 2


# ==============================================================================
# Kit transition tables that repeat a delay table
# ==============================================================================

def test_kit_disable_transition_repeats_its_delay():
    rows = kit_median.entries(tri_state_data(), KIT_CORNER)
    prefix = f"{TRI_STATE} c2p_en to pad three_state_disable"
    assert kit_median.repeats_delay(f"{prefix} rise_transition", rows) == "cell_rise"
    assert kit_median.repeats_delay(f"{prefix} fall_transition", rows) == "cell_fall"


def test_enable_transition_does_not_repeat_its_delay():
    rows = kit_median.entries(tri_state_data(), KIT_CORNER)
    prefix = f"{TRI_STATE} c2p_en to pad three_state_enable"
    assert kit_median.repeats_delay(f"{prefix} rise_transition", rows) is None
    assert kit_median.repeats_delay(f"{prefix} cell_rise", rows) is None


@pytest.mark.parametrize("scale", [1.0 + 2e-9, 1.0 - 2e-9])
def test_one_kit_value_off_is_no_repeat(scale):
    rows = kit_median.entries(tri_state_data(), KIT_CORNER)
    name = f"{TRI_STATE} c2p_en to pad three_state_disable fall_transition"
    first = next(r for r in rows if r["class"] == name)
    first["kit"] *= scale
    assert kit_median.repeats_delay(name, rows) is None


def test_disable_transition_marked_with_the_repeat():
    # Our transition a third of the kit's, which repeats the delay
    data = tri_state_data()
    rescaled(data["arcs"][DISABLE], ("rise_transition", "fall_transition"), 0.3)
    rows = kit_median.entries(data, KIT_CORNER)
    result, _ = kit_median.judge(rows)
    marked = kit_median.marks(result, rows)
    name = f"{TRI_STATE} c2p_en to pad three_state_disable fall_transition"
    assert marked[name]["text"] == "kit transition table repeats its cell_fall table"


# ==============================================================================
# Measured values offset from the kit's
# ==============================================================================

def offset_rows(offset_ns, width_pct, kind="cell_fall"):
    """Disable rows offset from the kit's, the offset varying by a share of itself along slew"""
    def ours_of(slews, loads, theirs):
        steps = np.linspace(-0.5, 0.5, slews.size)[:, None]
        return theirs + offset_ns * (1 + width_pct / 100 * steps)
    return disable_rows(ours_of, kind)


@pytest.mark.parametrize("factor, shifted", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("offset", [0.5, -0.5], ids=["later", "earlier"])
def test_offset_at_its_limit(factor, shifted, offset):
    found = kit_median.cause(offset_rows(offset, kit_median.OFFSET_SPREAD_PCT * factor))
    assert found["shifted"] == shifted
    assert found["offset_ns"] == pytest.approx(offset)
    if shifted:
        assert found["text"] == (f"measured values offset from the kit's by a near-constant "
                                 f"{offset * 1000:+.0f} ps")
    else:
        assert found["text"] == "cause not determined"


def test_no_offset_where_values_agree():
    found = kit_median.cause(class_rows(GROW, GROW))
    assert found["offset_ns"] == 0.0
    assert not found["shifted"]


def test_offset_on_a_table_whose_corners_all_differ():
    # Offsets 0.40 to 0.43 ns at the four corners, kit values all different
    ours = [[g + 0.40 + 0.01 * i + 0.005 * j for j, g in enumerate(row)] for i, row in enumerate(GROW)]
    found = kit_median.cause(class_rows(GROW, ours))
    assert found["shifted"]
    assert found["offset_width_ns"] == pytest.approx(0.04)
    assert found["offset_ns"] == pytest.approx(np.median([0.40 + 0.01 * i + 0.005 * j
                                                          for i in range(4) for j in range(3)]))


def transition_rows(value_ns, kind="fall_transition"):
    """Our disable transition held at one value against the kit's table"""
    return disable_rows(lambda slews, loads, theirs: np.full_like(theirs, value_ns), kind)


@pytest.mark.parametrize("offset, fall, level", [
    (0.4, 0.8, 50.0),        # half the fall, 10 + 80 * 0.5
    (0.1, 0.8, 20.0),
    (0.8, 0.8, 90.0),
])
def test_disable_offset_by_hand(offset, fall, level):
    rows = offset_rows(offset, 0.0) + transition_rows(fall)
    name = rows[0]["class"]
    weighed = kit_median.disable_offset(name, kit_median.cause(rows[:42]), rows)
    assert weighed["fall_ns"] == pytest.approx(fall)
    assert weighed["share"] == pytest.approx(offset / fall)
    assert weighed["level_pct"] == pytest.approx(level)
    assert weighed["text"] == (f"the kit's delay ends near the driver current's {level:.0f}% point "
                               "on a straight fall")


def test_disable_offset_takes_its_own_edge():
    # The rise transition of the same arc must not weigh the fall delay
    rows = offset_rows(0.4, 0.0) + transition_rows(0.8) + transition_rows(0.2, "rise_transition")
    weighed = kit_median.disable_offset(rows[0]["class"], kit_median.cause(rows[:42]), rows)
    assert weighed["level_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("offset, fall, words", [
    (-0.2, 0.8, "after the driver current's 10% point"),
    (1.2, 0.8, "before the driver current's 90% point"),
])
def test_disable_offset_outside_the_fall(offset, fall, words):
    rows = offset_rows(offset, 0.0) + transition_rows(fall)
    weighed = kit_median.disable_offset(rows[0]["class"], kit_median.cause(rows[:42]), rows)
    assert weighed["level_pct"] is None
    assert words in weighed["text"]


def test_disable_offset_without_its_transition_fails():
    rows = offset_rows(0.4, 0.0)
    with pytest.raises(KitMedianError, match="no fall_transition"):
        kit_median.disable_offset(rows[0]["class"], kit_median.cause(rows), rows)


@pytest.mark.parametrize("fall", [0.0, float("nan")])
def test_disable_offset_on_a_garbled_transition_fails(fall):
    rows = offset_rows(0.4, 0.0) + transition_rows(fall)
    with pytest.raises(KitMedianError, match="not a positive number"):
        kit_median.disable_offset(rows[0]["class"], kit_median.cause(rows[:42]), rows)


def test_enable_or_unshifted_class_is_not_weighed():
    rows = offset_rows(0.4, 20.0) + transition_rows(0.8)
    assert kit_median.disable_offset(rows[0]["class"], kit_median.cause(rows[:42]), rows) is None
    found = {"shifted": True, "offset_cause": True, "offset_ns": 0.4}
    assert kit_median.disable_offset(f"{TRI_STATE} c2p_en to pad three_state_enable cell_fall",
                                     found, rows) is None


def test_marked_disable_class_reports_its_offset():
    rows = offset_rows(0.4, 0.0) + transition_rows(0.8)
    result, misses = kit_median.judge(rows, capacitance=EVEN)
    name = rows[0]["class"]
    marked = kit_median.marks(result, rows)
    assert marked[name]["text"] == ("measured values offset from the kit's by a near-constant "
                                    "+400 ps, so the kit's delay ends near the driver current's "
                                    "50% point on a straight fall")
    text = kit_median.report(corners.DEFAULT, KIT_CORNER, result, misses, rows, load_limits=LIMITS)
    assert "median +400.0 ps, 0.0 ps from least to greatest" in text
    assert "current fall          800.0 ps from 90 % to 10 % of the held current " \
           "(median fall_transition), offset 0.50 of it" in text


def test_offset_behind_an_earlier_cause_is_not_weighed():
    # A shift that a sign change explains first is no disable offset
    found = kit_median.cause(class_rows(GROW, [[g - 0.35 for g in row] for row in GROW]))
    assert found["shifted"] and not found["offset_cause"]
    assert found["text"] == "measured values change sign"
    name = f"{TRI_STATE} c2p_en to pad three_state_disable cell_fall"
    assert kit_median.disable_offset(name, found, transition_rows(0.8)) is None


@pytest.mark.parametrize("offset, fall, level", [(0.4, 0.8, 50.0), (0.0, 0.8, 10.0), (0.8, 0.8, 90.0)])
def test_straight_fall_share_by_hand(offset, fall, level):
    assert kit_median.straight_fall_pct(offset, fall) == pytest.approx(level)
