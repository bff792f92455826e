# ------------------------------------------------------------------------------
# tests/test_holdout.py  Off-grid tolerance, brackets, one point and run folders
# ------------------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from slipr import arcs, corners, jobs, kit, netlist
from slipr.checks import holdout


# ==============================================================================
# Tolerance
# ==============================================================================

@pytest.mark.parametrize("direct_ps, table_ps, passes", [
    (100.0, 104.99, True),     # 5% of 100 ps is 5 ps
    (100.0, 105.01, False),
    (100.0, 94.99,  False),
    (-100.0, -95.01, True),    # negative delays take 5% of their size
    (-100.0, -94.99, False),
    (10.0,  11.99,  True),     # 2 ps floor
    (10.0,  12.01,  False),
    (-15.18, -17.17, True),
    (-15.18, -17.19, False),
])
def test_tolerance_just_inside_and_past(direct_ps, table_ps, passes):
    assert holdout.within(table_ps * 1e-3, direct_ps * 1e-3) is passes


def test_margin_in_both_orders_uses_the_direct_value():
    # 2 ps against 100 ps allows 5 ps, against 2 ps allows 2 ps
    assert holdout.margin(0.002, 0.100) == pytest.approx(98 / 5)
    assert holdout.margin(0.100, 0.002) == pytest.approx(98 / 2)
    assert holdout.margin(0.100, 0.104) == pytest.approx(4 / 5.2)
    assert holdout.margin(0.104, 0.100) == pytest.approx(4 / 5)


@pytest.mark.parametrize("table, direct", [(math.nan, 0.1), (0.1, math.inf), (None, 0.1)])
def test_value_not_finite_fails(table, direct):
    with pytest.raises(holdout.HoldoutError):
        holdout.margin(table, direct)


# ==============================================================================
# Brackets
# ==============================================================================

def test_bracket_inside_on_a_point_and_past_the_end():
    index = [0.12, 0.6, 0.9, 1.2]
    assert holdout.bracket(index, 0.885) == (0.6, 0.9)
    assert holdout.bracket(index, 0.9) == (0.6, 0.9)
    assert holdout.bracket(index, 1.1) == (0.9, 1.2)
    assert holdout.bracket(index, 3.0) == (0.9, 1.2)
    assert holdout.bracket(index, 0.05) == (0.12, 0.6)


@pytest.mark.parametrize("index, value", [([0.5], 0.4), ([0.1, 0.2], -0.1), ([0.1, 0.2], math.nan)])
def test_bracket_refuses_bad_input(index, value):
    with pytest.raises(holdout.HoldoutError):
        holdout.bracket(index, value)


# ==============================================================================
# One point from made-up runs
# ==============================================================================

def run(values):
    """Results of one deck with one figure set per load, in seconds."""
    out = {}
    for k, (rise, fall, slew_rise, slew_fall) in enumerate(values):
        out.update({f"delay_rise_{k}": rise * 1e-9, f"delay_fall_{k}": fall * 1e-9,
                    f"slew_rise_{k}": slew_rise * 1e-9, f"slew_fall_{k}": slew_fall * 1e-9})
    return out


# Corners of one grid cell, all different, ns
LOW  = run([(0.010, 0.80, 0.15, 0.18), (0.030, 0.90, 0.25, 0.28)])
HIGH = run([(0.050, 1.00, 0.35, 0.38), (0.110, 1.30, 0.55, 0.68)])


def hand_bilinear(corner_values, u, v):
    (a, b), (c, d) = corner_values
    return a * (1 - u) * (1 - v) + b * (1 - u) * v + c * u * (1 - v) + d * u * v


# Table of each kind on a 3 by 3 grid, curved in both axes with a cross term
# that changes from cell to cell, ns
SLEW_GRID = [0.2, 0.6, 1.0]
LOAD_GRID = [0.01, 0.04, 0.08]
KINDS     = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def curved(n, x, y):
    return (1.0 + 0.4 * n) * (0.05 * math.exp(1.3 * x) + 40.0 * y * y + 6.0 * x * x * y) + 0.02 * n


def grid_values(n):
    return [[curved(n, x, y) for y in LOAD_GRID] for x in SLEW_GRID]


def grid_run(i, columns):
    """Made-up run at one grid slew, the loads of the given columns"""
    return run([tuple(curved(n, SLEW_GRID[i], LOAD_GRID[j]) for n in range(4)) for j in columns])


def by_cell(values, i, j, x, y):
    """Bilinear value from the corners of cell (i, j), extended past them"""
    u = (x - SLEW_GRID[i]) / (SLEW_GRID[i + 1] - SLEW_GRID[i])
    v = (y - LOAD_GRID[j]) / (LOAD_GRID[j + 1] - LOAD_GRID[j])
    low  = values[i][j] + (values[i][j + 1] - values[i][j]) * v
    high = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * v
    return low + (high - low) * u


def judged_on_grid(slew, load):
    """Rows of one point, its runs taken at the grid points that bracket it"""
    slews = holdout.bracket(SLEW_GRID, slew)
    loads = holdout.bracket(LOAD_GRID, load)
    columns = [LOAD_GRID.index(value) for value in loads]
    low, high = (grid_run(SLEW_GRID.index(value), columns) for value in slews)
    point = run([tuple(curved(n, slew, load) for n in range(4))])
    return {r["kind"]: r for r in holdout.judge_point([low, high, point], slews, loads, slew, load, 1.0)}


@pytest.mark.parametrize("slew, load, i, j", [
    (0.3, 0.025, 0, 0),    # u = 0.25, v = 0.5, first interval of each axis
    (0.9, 0.05,  1, 1),    # u = 0.75, v = 0.25, last interval of each axis
    (0.5, 0.07,  0, 1),    # first slew interval, last load interval
    (0.7, 0.02,  1, 0),    # last slew interval, first load interval
    (1.2, 0.09,  1, 1),    # u = 1.5, v = 1.25, past the end of each axis
])
def test_point_against_its_own_cell(slew, load, i, j):
    rows = judged_on_grid(slew, load)
    assert list(rows) == list(KINDS)
    for n, kind in enumerate(KINDS):
        values = grid_values(n)
        expected = by_cell(values, i, j, slew, load)

        # Any other cell gives a value well away from this one
        for k in range(2):
            for m in range(2):
                if (k, m) != (i, j):
                    assert abs(by_cell(values, k, m, slew, load) - expected) > 1e-3 * expected

        direct = curved(n, slew, load)
        allowance_ps = max(2.0, 0.05 * direct * 1e3)
        assert rows[kind]["table"] == pytest.approx(expected, rel=1e-9)
        assert rows[kind]["direct"] == pytest.approx(direct, rel=1e-9)
        assert rows[kind]["margin"] == pytest.approx(abs(expected - direct) * 1e3 / allowance_ps, rel=1e-6)


def test_point_on_a_two_point_grid_past_the_end():
    # u = 1.5 and v = 1.25 extend the only interval of each axis
    slews, loads, slew, load = (0.6, 1.0), (0.04, 0.08), 1.2, 0.09
    rows = holdout.judge_point([LOW, HIGH, run([(0.0, 0.0, 0.0, 0.0)])], slews, loads, slew, load, 1.0)
    fall = next(r for r in rows if r["kind"] == "cell_fall")
    assert fall["table"] == pytest.approx(hand_bilinear(((0.80, 0.90), (1.00, 1.30)), 1.5, 1.25))


def test_derate_scales_transitions_only():
    slews, loads = (0.6, 1.0), (0.04, 0.08)
    point = run([(0.010, 0.80, 0.15, 0.18)])
    rows = {r["kind"]: r for r in holdout.judge_point([LOW, HIGH, point], slews, loads, 0.6, 0.04, 0.5)}
    assert rows["cell_rise"]["direct"] == pytest.approx(0.010)
    assert rows["rise_transition"]["direct"] == pytest.approx(0.30)
    assert rows["fall_transition"]["table"] == pytest.approx(0.36)


def test_missing_measure_fails():
    point = run([(0.01, 0.8, 0.15, 0.18)])
    del point["delay_fall_0"]
    with pytest.raises(KeyError):
        holdout.judge_point([LOW, HIGH, point], (0.6, 1.0), (0.04, 0.08), 0.7, 0.07, 1.0)


# ==============================================================================
# Run folders of the fixed points
# ==============================================================================

CELL   = "sg13g2_IOPadOut4mA"
CORNER = corners.parse(corners.DEFAULT)

# Stand-in ngspice, its first call failing where asked, then the chosen log
FIRST_FAILS = """#!/bin/sh
if [ -n "$SLIPR_FAIL_FIRST" ] && mkdir "$SLIPR_FAIL_FIRST" 2>/dev/null; then
    echo "$PWD" > "$SLIPR_FAIL_FIRST/folder"
    echo "stand-in run refused"
    exit 1
fi
cat "$SLIPR_FAKE_LOG"
"""


@pytest.fixture
def cell_runs(tmp_path, monkeypatch):
    """CELL's table file on its planned grid, a stand-in ngspice whose log
    holds every measure of H1's decks, and the cell's run folder"""
    plan = arcs.plan(CELL)
    table = {}
    for arc in plan.arcs:
        shape = (len(arc.slews), len(arc.loads))
        table[arc.key] = {"related_pin": arc.related_pin, "pin": arc.pin,
                          "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                          "index_1": arc.slews, "index_2": arc.loads,
                          **{kind: np.full(shape, 1.0).tolist() for kind in KINDS}}
    path = tmp_path / "tables" / CORNER.name / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": CELL, "corner": CORNER.name, "arcs": table,
                                "capacitance": {}}))

    header = kit.header()
    diodes = netlist.diodes(CELL, netlist.kit_subckts())
    names = sorted({name for arc in plan.arcs
                    for job in holdout.arc_jobs(plan, arc, CORNER, header, diodes, {}, tmp_path)
                    for name in job["required"]})
    log = tmp_path / "chosen.log"
    log.write_text("".join(f"{name} = 1.000000e-09\n" for name in names))

    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FIRST_FAILS)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("SLIPR_FAKE_LOG", str(log))
    monkeypatch.delenv("SLIPR_FAIL_FIRST", raising=False)
    return tmp_path / "runs" / CORNER.name / CELL


def test_good_runs_leave_no_folder(tmp_path, cell_runs):
    data = holdout.check(CELL, CORNER, tmp_path, workers=2)
    points = sum(len(holdout.points(arc)) for arc in arcs.plan(CELL).arcs)
    assert len(data["h1"]["rows"]) == 4 * points
    assert not cell_runs.exists()


def test_failed_run_keeps_its_folder_alone(tmp_path, cell_runs, monkeypatch):
    marker = tmp_path / "first"
    monkeypatch.setenv("SLIPR_FAIL_FIRST", str(marker))
    with pytest.raises(jobs.JobError, match="1 of 7 decks failed"):
        holdout.check(CELL, CORNER, tmp_path, workers=1)
    failed = Path((marker / "folder").read_text().strip())
    assert [path for path in cell_runs.rglob("*") if path.is_dir()] == [failed]
    assert "stand-in run refused" in (failed / "deck.log").read_text()


def test_kept_runs_keep_their_folders(tmp_path, cell_runs):
    holdout.check(CELL, CORNER, tmp_path, workers=2, keep=True)
    points = sum(len(holdout.points(arc)) for arc in arcs.plan(CELL).arcs)
    kept = sorted(path for path in cell_runs.rglob("deck.sp"))
    assert len(kept) == points
