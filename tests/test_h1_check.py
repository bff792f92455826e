# ------------------------------------------------------------------------------
# tests/test_h1_check.py  H1's fixed points, judging and listing
# ------------------------------------------------------------------------------

import json
import math

import pytest

from slipr import arcs, corners, kit, netlist
from slipr.checks import diode_bias, holdout, pending

CELL   = "sg13g2_IOPadOut4mA"
CORNER = corners.parse("tt_1p20V_3p30V_25C")
KEY    = "c2p_to_pad_combinational"
ROW    = f"slipr:arc:{CELL}/{CORNER.name}/{KEY}"


def arc(slews, loads, timing_type="combinational"):
    return arcs.Arc("c2p", "pad", timing_type, "positive_unate", arcs.ROUTINE,
                    slews=list(slews), loads=list(loads))


# ==============================================================================
# Fixed points
# ==============================================================================

def test_every_interval_of_both_axes_and_the_last_pair():
    # Four slew intervals and two load intervals, paired in turn
    pairs = holdout.intervals(arc([0.1, 0.2, 0.4, 0.8, 1.6], [1.0, 2.0, 4.0]))
    assert pairs == [(0, 0), (1, 1), (2, 0), (3, 1)]


def test_more_load_intervals_than_slew_intervals():
    pairs = holdout.intervals(arc([0.1, 0.2, 0.4], [1.0, 2.0, 4.0, 8.0, 16.0]))
    assert pairs == [(0, 0), (1, 1), (0, 2), (1, 3)]


def test_last_pair_added_where_the_turn_misses_it():
    # Six slew and five load intervals, as the 7 by 6 kit grids
    pairs = holdout.intervals(arc(range(1, 8), range(1, 7)))
    assert pairs[:6] == [(0, 0), (1, 1), (2, 2), (3, 3), (4, 4), (5, 0)]
    assert pairs[-1] == (5, 4)
    assert len(pairs) == 7


def test_points_are_the_middles_of_their_intervals():
    found = holdout.points(arc([0.12, 0.3, 0.9], [0.005, 0.012, 0.024]))
    assert found == [(0.21, 0.0085), (0.6, 0.018)]


def test_disable_arc_takes_one_point_a_slew_interval():
    found = holdout.points(arc([0.1, 0.2, 0.4, 0.8], [1.0, 2.0, 4.0], "three_state_disable"))
    assert [slew for slew, _ in found] == [0.15, 0.3, 0.6]


def test_one_point_axis_fails():
    with pytest.raises(holdout.HoldoutError, match="two points"):
        holdout.intervals(arc([0.1], [1.0, 2.0]))


@pytest.mark.parametrize("cell", arcs.CELLS)
def test_every_planned_arc_has_points_off_its_grid(cell):
    plan = arcs.plan(cell)
    for planned in plan.arcs:
        for slew, load in holdout.points(planned):
            assert planned.slews[0] < slew < planned.slews[-1]
            assert slew not in planned.slews
            assert planned.loads[0] < load < planned.loads[-1]
            assert load not in planned.loads


@pytest.mark.parametrize("cell", arcs.CELLS)
def test_planned_points_count_the_jobs_of_every_arc(tmp_path, cell):
    plan = arcs.plan(cell)
    header = kit.header()
    diodes = netlist.diodes(cell, netlist.kit_subckts())
    work = [job for planned in plan.arcs
            for job in holdout.arc_jobs(plan, planned, CORNER, header, diodes, {}, tmp_path)]
    assert holdout.planned_points(plan) == sum(job["points"] for job in work)
    assert len(work) == sum(len(holdout.points(planned)) for planned in plan.arcs)


# ==============================================================================
# Judging against the written table
# ==============================================================================

# Table on a 3 by 3 grid, curved in both axes with a cross term, ns
SLEWS = [0.2, 0.6, 1.0]
LOADS = [0.01, 0.04, 0.08]


def curved(n, x, y):
    return (1.0 + 0.4 * n) * (0.05 * math.exp(1.3 * x) + 40.0 * y * y + 6.0 * x * x * y) + 0.02 * n


def entry():
    table = {"index_1": SLEWS, "index_2": LOADS}
    for n, kind in enumerate(arcs.ROUTINE):
        table[kind] = [[curved(n, x, y) for y in LOADS] for x in SLEWS]
    return table


def run(values):
    """Results of one single-load deck, seconds"""
    rise, fall, slew_rise, slew_fall = values
    return {"delay_rise_0": rise * 1e-9, "delay_fall_0": fall * 1e-9,
            "slew_rise_0": slew_rise * 1e-9, "slew_fall_0": slew_fall * 1e-9}


def direct_runs(planned, shift_ns=0.0):
    return [run(tuple(curved(n, x, y) + (shift_ns if n == 0 else 0.0) for n in range(4)))
            for x, y in holdout.points(planned)]


def by_cell(values, i, j, x, y):
    u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    low = values[i][j] + (values[i][j + 1] - values[i][j]) * v
    high = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * v
    return low + (high - low) * u


def test_points_judged_in_their_own_cells_both_axes_and_last_interval():
    planned = arc(SLEWS, LOADS)
    rows = holdout.judge_arc(entry(), planned, direct_runs(planned), ["f"] * 2, 1.0)

    # (0.4, 0.025) in the first cells, (0.8, 0.06) in the last of both axes
    assert [(r["slew"], r["load"]) for r in rows[::4]] == [(0.4, 0.025), (0.8, 0.06)]
    for row, (i, j) in zip(rows[::4], [(0, 0), (1, 1)]):
        values = entry()["cell_rise"]
        expected = by_cell(values, i, j, row["slew"], row["load"])
        for k in range(2):
            for m in range(2):
                if (k, m) != (i, j):
                    assert abs(by_cell(values, k, m, row["slew"], row["load"]) - expected) > 1e-3 * expected
        assert row["table"] == pytest.approx(expected, rel=1e-12)
        assert row["direct"] == pytest.approx(curved(0, row["slew"], row["load"]), rel=1e-12)


def test_derate_divides_the_direct_transition():
    planned = arc(SLEWS, LOADS)
    rows = holdout.judge_arc(entry(), planned, direct_runs(planned), ["f"] * 2, 0.5)
    rise = [r for r in rows if r["kind"] == "rise_transition"][0]
    assert rise["direct"] == pytest.approx(2 * curved(2, rise["slew"], rise["load"]))


def test_table_on_another_grid_fails():
    planned = arc([0.2, 0.6, 1.1], LOADS)
    with pytest.raises(holdout.HoldoutError, match="index_1 is not the arc's grid"):
        holdout.judge_arc(entry(), planned, direct_runs(planned), ["f"] * 2, 1.0)


def test_missing_measure_fails():
    planned = arc(SLEWS, LOADS)
    runs = direct_runs(planned)
    del runs[1]["delay_fall_0"]
    with pytest.raises(KeyError):
        holdout.judge_arc(entry(), planned, runs, ["f"] * 2, 1.0)


def test_garbled_table_fails():
    planned = arc(SLEWS, LOADS)
    table = entry()
    table["cell_fall"][1][1] = math.nan
    with pytest.raises(Exception, match="non-finite"):
        holdout.judge_arc(table, planned, direct_runs(planned), ["f"] * 2, 1.0)


def test_result_count_must_match_the_points():
    planned = arc(SLEWS, LOADS)
    with pytest.raises(holdout.HoldoutError, match="1 results for 2"):
        holdout.judge_arc(entry(), planned, direct_runs(planned)[:1], ["f"], 1.0)


def row(margin, table=0.1, direct=0.1):
    return {"arc": KEY, "kind": "cell_rise", "slew": 0.4, "load": 2.0,
            "table": table, "direct": direct, "margin": margin}


@pytest.mark.parametrize("order", [(0.4, 1.2), (1.2, 0.4)])
def test_worst_in_both_orders(order):
    rows = [row(m) for m in order]
    assert holdout.worst(rows)["margin"] == 1.2


def test_no_rows_fails():
    with pytest.raises(holdout.HoldoutError):
        holdout.worst([])


# ==============================================================================
# Listing
# ==============================================================================

MISS = row(1.3, table=0.1065, direct=0.1000)


def left_out(figures=MISS):
    return {KEY: {"check": "H1", "misses": ["miss"], "h1": figures, "table": {}}}


def test_listed_text_gives_signed_error_and_share():
    assert holdout.listed_text(MISS) == ["H1 worst error +6.5 ps (+6.5 %)"]
    assert holdout.listed_text(row(1.3, table=0.0935, direct=0.1)) == ["H1 worst error -6.5 ps (-6.5 %)"]


@pytest.mark.parametrize("reason, problems", [
    ("left out: H1 worst error +6.5 ps (+6.5 %)", 0),
    ("left out: H1 worst error +6.6 ps (+6.5 %)", 1),
    ("left out: H1 worst error -6.5 ps (-6.5 %)", 1),
    ("left out on H1", 1),
])
def test_row_must_state_the_measured_error(reason, problems):
    assert len(holdout.listing_problems(CELL, CORNER.name, left_out(), {ROW: reason})) == problems


def test_unlisted_miss_fails():
    (line,) = holdout.listing_problems(CELL, CORNER.name, left_out(), {})
    assert f"does not list {ROW}" in line


def test_row_of_another_corner_does_not_list_the_miss():
    other = f"slipr:arc:{CELL}/tt_1p20V_3p30V_m40C/{KEY}"
    (line,) = holdout.listing_problems(CELL, CORNER.name, left_out(),
                                       {other: "H1 worst error +6.5 ps (+6.5 %)"})
    assert "does not list" in line


def test_h1_entry_without_figures_fails():
    with pytest.raises(holdout.HoldoutError, match="no H1 figures"):
        holdout.listing_problems(CELL, CORNER.name, {KEY: {"check": "H1", "misses": []}}, {})


def test_n1_listing_leaves_h1_entries_alone():
    assert diode_bias.listing_problems(CELL, CORNER.name, left_out(), {}) == []


def test_stale_row_of_a_written_arc_fails():
    (line,) = diode_bias.stale_rows(CELL, CORNER.name, {}, {ROW: "H1 worst error +6.5 ps (+6.5 %)"})
    assert "is written" in line
    assert diode_bias.stale_rows(CELL, CORNER.name, left_out(), {ROW: "x"}) == []


@pytest.mark.parametrize("key, reason, fails", [
    (ROW, "left out: H1 worst error +6.5 ps (+6.5 %)", False),
    (ROW, "left out: N1 forward bias 327 mV", False),
    (ROW, "left out of the library", True),
    (f"slipr:arc:{CELL}/{KEY}", "left out: H1 worst error +6.5 ps (+6.5 %)", True),
    (f"slipr:arc:{CELL}/nokit_25C/{KEY}", "left out: H1 worst error +6.5 ps (+6.5 %)", True),
])
def test_open_list_screen_of_arc_rows(tmp_path, key, reason, fails):
    assert (pending.problem(key, reason, tmp_path) is not None) is fails


# ==============================================================================
# Report
# ==============================================================================

def data(worst=MISS, out=True):
    return {"h1": {"rows": [worst], "worst": {KEY: worst}}, "left_out": left_out() if out else {}}


def test_report_names_the_miss_and_its_row():
    text = holdout.report(CELL, CORNER, data(), {})
    assert f"left out {KEY}, NOT LISTED as {ROW}" in text
    assert "H1 worst error +6.5 ps (+6.5 %)" in text
    assert "verdict                 left out c2p_to_pad_combinational" in text


def test_report_marks_a_corner_past_the_model_range():
    hot = corners.parse("tt_1p20V_3p30V_150C")
    text = holdout.report(CELL, hot, data(row(0.5), out=False), {})
    assert text.splitlines()[0].endswith(" *")
    assert "150 C is model extrapolation above the 125 C range" in text
    assert "verdict                 pass" in text
    assert " *" not in holdout.report(CELL, CORNER, data(row(0.5), out=False), {}).splitlines()[0]


def test_report_without_h1_section_fails():
    with pytest.raises(holdout.HoldoutError, match="no H1 section"):
        holdout.report(CELL, CORNER, {"left_out": {}}, {})


# ==============================================================================
# Check of a cell
# ==============================================================================

def test_missing_table_file_fails(tmp_path):
    with pytest.raises(Exception, match="table file missing"):
        holdout.check(CELL, CORNER, tmp_path)


def test_arc_in_no_plan_fails(tmp_path):
    path = tmp_path / "tables" / CORNER.name / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    stray = dict(entry(), related_pin="c2p", pin="pad", timing_type="combinational",
                 timing_sense="positive_unate")
    path.write_text(json.dumps({"cell": CELL, "corner": CORNER.name, "capacitance": {},
                                "arcs": {"c2p_to_p2c_combinational": stray}}))
    with pytest.raises(holdout.HoldoutError, match="in no plan"):
        holdout.check(CELL, CORNER, tmp_path)
