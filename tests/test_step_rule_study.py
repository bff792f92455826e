# ------------------------------------------------------------------------------
# tests/test_step_rule_study.py  Helpers of the step rule study script
# ------------------------------------------------------------------------------

import re

import pytest

from slipr import arcs, corners, kit, netlist
from slipr.decks import DECKS, stimulus

_TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


@pytest.fixture(scope="module")
def study(study_script):
    return study_script("step_rule")


@pytest.fixture(scope="module")
def header():
    return kit.header()


# ==============================================================================
# Rules
# ==============================================================================

def test_ramp_rule_is_the_ramp_bound(study):
    assert study.ramp_step(0.025, 10.0, 0.2) == stimulus.max_step_ns(0.025, 10.0)


@pytest.mark.parametrize("cell", ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"])
def test_product_step_is_the_product_bound(study, cell):
    plan = arcs.plan(cell)
    assert study.product_step(plan, 0.025, 10.0) == stimulus.timing_step_ns(plan, 0.025, 10.0)


def test_transition_rule_drops_the_ramp(study):
    assert study.transition_step(0.025, 10.0, 0.2) == pytest.approx(10.0 / 40)


@pytest.mark.parametrize("transition, edge, expected", [(10.0, 0.2, 0.05), (1.0, 2.0, 0.025)])
def test_edge_rule_takes_the_smaller_bound_in_either_order(study, transition, edge, expected):
    assert study.edge_step(0.025, transition, edge) == pytest.approx(expected)


def test_rules_keep_the_floor(study):
    for rule in (study.ramp_step, study.transition_step, study.edge_step):
        assert rule(1e-6, 1e-6, 1e-6) == stimulus.MIN_STEP_NS


# ==============================================================================
# Decks
# ==============================================================================

def rule_maker(study, header, cell, timing_type, rule, loads=(1.0, 7.0), slew=0.02):
    plan = arcs.plan(cell)
    arc = next(a for a in plan.arcs if a.timing_type == timing_type)
    plan, arc = study.narrowed_arc(cell, arc.key, [slew], list(loads))
    corner = corners.parse(corners.DEFAULT)
    diodes = netlist.diodes(cell)

    def make(window_scale=1.0, method="trap"):
        return DECKS[timing_type](plan, arc, slew, corner, header, diodes,
                                  window_scale=window_scale, method=method)[0]

    inputs = study.step_inputs(plan, arc, slew, header)
    sized = stimulus.sized(plan, arc)
    return make, study.RuleMaker(make, rule, inputs, sized), inputs


@pytest.mark.parametrize("timing_type", ["combinational", "three_state_enable", "three_state_disable"])
def test_rule_sets_every_tran_line_and_keeps_the_stop(study, header, timing_type):
    make, maker, inputs = rule_maker(study, header, "sg13g2_IOPadTriOut16mA", timing_type, "edge")
    before, after = _TRAN.findall(make()), _TRAN.findall(maker())
    assert len(before) == len(after) == len(inputs)
    for (_, stop, _), (step, new_stop, largest), values in zip(before, after, inputs):
        assert float(new_stop) == pytest.approx(float(stop), rel=1e-6)
        assert float(largest) == float(step) == pytest.approx(study.edge_step(*values) * 1e-9, rel=1e-6)


def test_reference_rule_steps_one_picosecond(study, header):
    _, maker, _ = rule_maker(study, header, "sg13g2_IOPadOut4mA", "combinational", "reference")
    assert {float(largest) for _, _, largest in _TRAN.findall(maker())} == {1e-12}


def test_misaligned_step_inputs_fail(study, header):
    # At 2.5 ns the two loads' transition bounds set two different steps
    make, _, inputs = rule_maker(study, header, "sg13g2_IOPadOut4mA", "combinational", "edge",
                                 slew=2.5)
    assert inputs[0] != inputs[-1]
    plan = stimulus.sized(*study.narrowed_arc("sg13g2_IOPadOut4mA", "c2p_to_pad_combinational", [2.5], [1.0, 7.0]))
    swapped = study.RuleMaker(make, "edge", list(reversed(inputs)), plan)
    with pytest.raises(study.StudyError, match="product rule gives"):
        swapped()


def test_missing_step_input_fails(study, header):
    make, _, inputs = rule_maker(study, header, "sg13g2_IOPadOut4mA", "combinational", "edge")
    with pytest.raises(study.StudyError, match="tran lines"):
        plan = stimulus.sized(*study.narrowed_arc("sg13g2_IOPadOut4mA", "c2p_to_pad_combinational",
                                                  [0.02], [1.0, 7.0]))
        study.RuleMaker(make, "edge", inputs[:-1], plan)()


# ==============================================================================
# Results
# ==============================================================================

def record(rule, values, seconds=1.0, points=1, error=None, slew=0.33):
    return {"group": "table", "cell": "cell", "corner": "tt", "arc": "arc", "timing_type": "combinational",
            "slew": slew, "loads": [1.0], "rule": rule, "points": points, "seconds": seconds,
            "error": error, "values": values, "retries": []}


def test_difference_against_the_reference(study):
    rows = study.differences([record("reference", {"cell_fall 0.33 1": 1.000}),
                              record("product", {"cell_fall 0.33 1": 1.002})])
    assert rows[0]["pct"] == pytest.approx(0.2)
    assert rows[0]["ps"] == pytest.approx(2.0)


def test_difference_keeps_its_sign(study):
    rows = study.differences([record("reference", {"cell_fall 0.33 1": -0.5}),
                              record("product", {"cell_fall 0.33 1": -0.501})])
    assert rows[0]["pct"] == pytest.approx(-0.2)
    assert rows[0]["ps"] == pytest.approx(-1.0)


def test_missing_reference_fails(study):
    with pytest.raises(study.StudyError, match="no reference"):
        study.differences([record("product", {"cell_fall 0.33 1": 1.0})])


def test_values_named_apart_from_the_reference_fail(study):
    with pytest.raises(study.StudyError, match="differ in name"):
        study.differences([record("reference", {"cell_fall 0.33 1": 1.0}),
                           record("product", {"cell_rise 0.33 1": 1.0})])


def test_failed_run_gives_no_difference(study):
    rows = study.differences([record("reference", {"cell_fall 0.33 1": 1.0}),
                              record("product", None, error="timestep too small")])
    assert rows == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_size_in_either_order(study, order):
    rows = [{"pct": 0.1}, {"pct": -0.3}, {"pct": 0.2}][::order]
    assert study.worst(rows)["pct"] == -0.3


def test_worst_of_nothing_fails(study):
    with pytest.raises(study.StudyError):
        study.worst([])


def test_cost_per_point(study):
    records = [record("edge", {}, seconds=3.0, points=6), record("edge", {}, seconds=1.0, points=2)]
    assert study.cost(records, "edge") == pytest.approx(0.5)
    with pytest.raises(study.StudyError):
        study.cost(records, "product")


def ladder_rows(study, worst_by_rule):
    return [{"rule": rule, "pct": pct} for rule, pct in worst_by_rule.items()]


def test_same_accuracy_step_is_the_largest_that_fits(study):
    worst_by_rule = {"edge": 0.05, "fixed 2 ps": 0.001, "fixed 5 ps": 0.01, "fixed 10 ps": 0.04,
                     "fixed 20 ps": 0.06, "fixed 50 ps": 0.3}
    assert study.same_accuracy_step(ladder_rows(study, worst_by_rule), "edge") == 0.01


def test_same_accuracy_step_of_a_rule_finer_than_the_ladder(study):
    worst_by_rule = {"edge": 0.0001, "fixed 2 ps": 0.001, "fixed 5 ps": 0.01, "fixed 10 ps": 0.04,
                     "fixed 20 ps": 0.06, "fixed 50 ps": 0.3}
    assert study.same_accuracy_step(ladder_rows(study, worst_by_rule), "edge") is None


def test_tolerance_rule_adds_its_option_after_the_method(study, header):
    _, maker, _ = rule_maker(study, header, "sg13g2_IOPadOut4mA", "combinational", "edge, reltol")
    deck = maker(method="gear")
    assert "option method=gear\noption reltol=0.0001\n" in deck
    _, plain, _ = rule_maker(study, header, "sg13g2_IOPadOut4mA", "combinational", "edge")
    assert "reltol" not in plain()


def test_product_tolerance_taken_out_for_the_ramp_rule(study, header):
    make, maker, _ = rule_maker(study, header, "sg13g2_IOPadOut4mA", "combinational", "ramp")
    assert "option reltol=0.0001" in make()
    assert "reltol" not in maker()


@pytest.mark.parametrize("pcts, failed, expected", [
    ((0.2, -0.19), None, ["edge"]),
    ((0.2001, 0.1), None, []),
    ((-0.2001, 0.1), None, []),
    ((0.1, 0.1), "timestep too small", []),
])
def test_within_bound_just_inside_and_past(study, pcts, failed, expected):
    diffs = [{"rule": "edge", "pct": pct} for pct in pcts]
    records = [record("edge", {}, error=failed)]
    assert study.within_bound(records, diffs) == expected


@pytest.mark.parametrize("cell, rule", [("sg13g2_IOPadIn", "ramp"), ("sg13g2_IOPadOut4mA", "edge, reltol")])
def test_product_rule_of_each_cell(study, cell, rule):
    assert study.product_rule(cell) == rule
