# ------------------------------------------------------------------------------
# tests/test_slew_sweep_study.py  Points and choices of the slew sweep
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "study" / "slew_sweep.py"

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("slew_sweep", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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


def test_dense_loads_hold_middles(study):
    assert study.dense_loads([0.02, 0.04, 0.08], extra=[0.07]) == [0.02, 0.03, 0.04, 0.06, 0.07, 0.08]


def test_candidates_are_round_and_off_the_grid(study):
    assert study.candidates([0.12, 0.2, 0.25, 0.3, 0.6], [0.12, 0.3, 0.6], step=0.1) == [0.2]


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
    assert study.choose(values, slews, loads, [0.1, 0.9], loads) == [0.5]


def test_choice_does_not_depend_on_corner_order(study):
    slews = [round(0.1 * k, 6) for k in range(1, 10)]
    loads = [1.0, 2.0]
    first = sweep(lambda s, l: 1.0 + max(0.0, s - 0.5), slews, loads)["c"]
    second = sweep(lambda s, l: 1.0 + 2.0 * max(0.0, s - 0.3), slews, loads)["c"]
    one = study.choose({"a": first, "b": second}, slews, loads, [0.1, 0.9], loads)
    two = study.choose({"b": second, "a": first}, slews, loads, [0.1, 0.9], loads)
    assert one == two and len(one) == 2


def test_grid_point_missing_from_sweep_fails(study):
    slews, loads = [0.1, 0.2, 0.3], [1.0, 2.0]
    values = sweep(lambda s, l: s, slews, loads)
    with pytest.raises(study.SweepError):
        study.misses(values, slews, loads, [0.1, 0.35], loads)


def test_nothing_left_to_add_fails(study):
    slews, loads = [0.1, 0.15, 0.2], [1.0, 2.0]
    values = sweep(lambda s, l: 1.0 + (10.0 if s == 0.15 else 0.0), slews, loads)
    with pytest.raises(study.SweepError):
        study.choose(values, slews, loads, [0.1, 0.2], loads)


def test_missing_result_fails(study):
    job_list = [{"corner": "c", "slew_index": 0}]
    result = {"delay_rise_0": 1e-9, "delay_fall_0": 1e-9, "slew_rise_0": 1e-9, "slew_fall_0": 1e-9}
    with pytest.raises(study.SweepError):
        study.collect(job_list, [result], [0.1, 0.2], [1.0], 1.0)
