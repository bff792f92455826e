# ------------------------------------------------------------------------------
# tests/test_slew_sweep_study.py  Points and choices of the slew sweep
# ------------------------------------------------------------------------------

import numpy as np
import pytest

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def study(study_script):
    return study_script("slew_sweep")


def sweep(function, slews, loads):
    """One corner whose four tables follow function(slew, load) in ns."""
    table = np.array([[function(s, l) for l in loads] for s in slews])
    return {"c": {kind: table.copy() for kind in KINDS}}


# ==============================================================================
# Points
# ==============================================================================

def test_dense_slews_hold_grid_raster_and_extra(study):
    slews = study.dense_slews([0.12, 0.24, 0.6], raster=0.1, extra=[0.385])
    assert slews == [0.12, 0.2, 0.24, 0.3, 0.385, 0.4, 0.5, 0.6]


def test_dense_loads_hold_middles_and_raster(study):
    loads = study.dense_loads([0.02, 0.04, 0.08], extra=[0.07], raster=0.01, top=0.05)
    assert loads == [0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08]


def test_candidates_are_round_off_the_grid_and_off_the_cases(study):
    points = [0.12, 0.2, 0.25, 0.3, 0.6, 1.7]
    assert study.candidates(points, [0.12, 0.3, 0.6], step=0.1) == [0.2, 1.7]
    assert study.candidates(points, [0.12, 0.3, 0.6], step=0.1, excluded=[1.7]) == [0.2]


# ==============================================================================
# Interpolation of the whole sweep
# ==============================================================================

# Grid whose corners all differ, and points off it in both axes and past it
GRID_SLEWS  = [0.1, 0.4, 1.0]
GRID_LOADS  = [1.0, 2.0, 5.0]
GRID_VALUES = [[1.0, 1.3, 2.9], [1.7, 2.2, 4.1], [2.5, 3.6, 7.3]]


def test_interpolation_matches_the_product_reader(study):
    from slipr import tables

    slews, loads = [0.1, 0.25, 0.7, 0.95, 1.3], [1.0, 1.5, 3.5, 4.9, 6.0]
    ours = study.interpolate_all(GRID_SLEWS, GRID_LOADS, GRID_VALUES, slews, loads)
    for i, slew in enumerate(slews):
        for k, load in enumerate(loads):
            assert ours[i, k] == pytest.approx(tables.interpolate(GRID_SLEWS, GRID_LOADS, GRID_VALUES, slew, load))


def test_interpolation_in_the_last_interval_by_hand(study):
    # slew 0.85 is u = 0.75 of the last slew interval, load 4.25 is v = 0.75
    value = study.interpolate_all(GRID_SLEWS, GRID_LOADS, GRID_VALUES, [0.85], [4.25])[0, 0]
    expected = 2.2 * 0.25 * 0.25 + 3.6 * 0.75 * 0.25 + 4.1 * 0.25 * 0.75 + 7.3 * 0.75 * 0.75
    assert value == pytest.approx(expected)


def test_margins_take_the_larger_allowance(study):
    direct = np.array([0.100, 0.010, -0.100])
    table = np.array([0.105, 0.012, -0.106])
    assert study.margins(table, direct) == pytest.approx([1.0, 1.0, 1.2])


def test_margins_refuse_a_value_not_finite(study):
    with pytest.raises(study.SweepError):
        study.margins(np.array([np.nan]), np.array([0.1]))


# ==============================================================================
# Misses and choices
# ==============================================================================

def test_straight_tables_miss_nowhere(study):
    slews, loads = [0.1, 0.2, 0.3, 0.4], [1.0, 2.0]
    values = sweep(lambda s, l: 1.0 + s + 0.1 * l, slews, loads)
    missed, rows = study.misses(values, slews, loads, [0.1, 0.4], loads)
    assert missed == [] and len(rows) == 4 * 2 * 2


def test_bend_is_missed_and_cleared(study):
    # A knee at 0.5 ns: 1 ns flat, then 1 ns per ns; interpolation from
    # 0.1 to 0.9 misses the knee by 0.2 ns
    slews = [round(0.1 * k, 6) for k in range(1, 10)]
    loads = [1.0, 2.0]
    values = sweep(lambda s, l: 1.0 + max(0.0, s - 0.5), slews, loads)
    missed, _ = study.misses(values, slews, loads, [0.1, 0.9], loads, only_grid_loads=True)
    assert {row["slew"] for row in missed} >= {0.5}
    grid_slews, grid_loads, steps = study.choose(values, slews, loads, ([0.1, 0.9], loads))
    assert grid_slews == [0.1, 0.5, 0.9] and grid_loads == loads
    assert steps == [{"axis": "slew", "value": 0.5, "misses": 0, "worst": pytest.approx(0.0)}]


def test_choice_does_not_depend_on_corner_order(study):
    slews = [round(0.1 * k, 6) for k in range(1, 10)]
    loads = [1.0, 2.0]
    first = sweep(lambda s, l: 1.0 + max(0.0, s - 0.5), slews, loads)["c"]
    second = sweep(lambda s, l: 1.0 + 2.0 * max(0.0, s - 0.3), slews, loads)["c"]
    one = study.choose({"a": first, "b": second}, slews, loads, ([0.1, 0.9], loads))
    two = study.choose({"b": second, "a": first}, slews, loads, ([0.1, 0.9], loads))
    assert one == two and len(one[2]) == 2


def test_grid_point_missing_from_sweep_fails(study):
    slews, loads = [0.1, 0.2, 0.3], [1.0, 2.0]
    values = sweep(lambda s, l: s, slews, loads)
    with pytest.raises(study.SweepError):
        study.misses(values, slews, loads, [0.1, 0.35], loads)


def test_load_bend_is_cleared_by_a_load(study):
    # A knee at 2.0 pF along load, the same at every slew
    slews = [0.1, 0.2]
    loads = [round(0.004 * k, 6) for k in range(1, 11)]
    values = sweep(lambda s, l: 1.0 + 50.0 * max(0.0, l - 0.02), slews, loads)
    grid_slews, grid_loads, _ = study.choose(values, slews, loads, (slews, [0.004, 0.04]))
    assert grid_slews == slews and grid_loads == [0.004, 0.02, 0.04]


def test_excluded_point_is_never_added(study):
    slews = [round(0.1 * k, 6) for k in range(1, 10)]
    loads = [1.0, 2.0]
    values = sweep(lambda s, l: 1.0 + 0.8 * max(0.0, s - 0.5), slews, loads)
    grid_slews, _, _ = study.choose(values, slews, loads, ([0.1, 0.9], loads), excluded=([0.5], []))
    assert grid_slews == [0.1, 0.4, 0.6, 0.9]


def test_nothing_left_to_add_fails(study):
    slews, loads = [0.1, 0.15, 0.2], [1.0, 2.0]
    values = sweep(lambda s, l: 1.0 + (10.0 if s == 0.15 else 0.0), slews, loads)
    with pytest.raises(study.SweepError):
        study.choose(values, slews, loads, ([0.1, 0.2], loads))


def test_missing_result_fails(study):
    job_list = [{"corner": "c", "slew_index": 0}]
    result = {"delay_rise_0": 1e-9, "delay_fall_0": 1e-9, "slew_rise_0": 1e-9, "slew_fall_0": 1e-9}
    with pytest.raises(study.SweepError):
        study.collect(job_list, [result], [0.1, 0.2], [1.0], 1.0)


def test_report_from_a_smooth_sweep(study):
    slews = [0.12, 0.6, 0.885, 1.2, 1.7, 2.4]
    loads = [0.005, 0.05, 0.088, 0.1]
    table = sweep(lambda s, l: 0.1 + 0.2 * s + 3.0 * l, slews, loads)["c"]
    values = {name: table for name, _, _ in study.CASES}
    context = {"command": "study", "commit": "abc1234", "ngspice": "ngspice-45", "workers": 2,
               "wall_s": 10.0, "core_s": 20.0, "runs": 48, "retries": []}
    base = ([0.12, 0.6, 1.2, 2.4], [0.005, 0.05, 0.1])
    text = study.report(context, values, slews, loads, base, base, [])
    for title in ("## 3. Base grid", "## 4. Added points", "## 5. Off-grid cases"):
        assert title in text
    assert "The added slews are none, and the added loads are none" in text
    assert "0 of" in text and "No run was retried." in text
    assert "| tt_1p20V_3p30V_25C | cell_rise | 0.885 | 0.088 |" in text


def test_zero_crossings_by_straight_lines(study):
    # Crossing at 0.35 on one corner, none on the other, both orders
    slews, loads = [0.1, 0.2, 0.4, 0.6], [0.05, 0.088]
    falling = sweep(lambda s, l: 0.07 - 0.2 * s, slews, loads)["c"]
    positive = sweep(lambda s, l: 0.1 + s, slews, loads)["c"]
    for order in (("a", "b"), ("b", "a")):
        values = {name: {"a": falling, "b": positive}[name] for name in order}
        found = study.crossings(values, slews, loads, 0.088)
        assert found["a"] == pytest.approx([0.35])
        assert found["b"] == []
