# ------------------------------------------------------------------------------
# tests/test_step_control.py  Transient step bound and counted retries
# ------------------------------------------------------------------------------

import dataclasses
import pickle
import re

import pytest

from slipr import arcs, characterise, corners, decks, kit, netlist, spice
from slipr.decks import stimulus
from slipr.spice import SpiceError

_TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


@pytest.fixture(scope="module")
def header():
    return kit.header()


def deck_of(cell, corner_name, slew, loads, header, **kwargs):
    plan = arcs.plan(cell)
    arc = dataclasses.replace(plan.arcs[0], slews=[slew], loads=list(loads))
    corner = corners.parse(corner_name)
    return plan, arc, decks.combinational_deck(
        plan, arc, slew, corner, header, netlist.diodes(cell), **kwargs)


# ==============================================================================
# Step bound
# ==============================================================================

def test_step_bound_by_ramp():
    assert stimulus.max_step_ns(0.025, 10.0) == pytest.approx(0.025 / 4)


def test_step_bound_by_transition():
    assert stimulus.max_step_ns(4.375, 0.08) == pytest.approx(0.08 / 40)


@pytest.mark.parametrize("ramp, transition", [(1.0, 2.0), (2.0, 1.0)])
def test_step_takes_the_smaller_bound_in_either_order(ramp, transition):
    expected = min(ramp / stimulus.RAMP_STEPS, transition / stimulus.TRANSITION_STEPS)
    assert stimulus.max_step_ns(ramp, transition) == pytest.approx(expected)


def test_step_floor():
    assert stimulus.max_step_ns(1e-6, 1e-6) == stimulus.MIN_STEP_NS
    assert stimulus.edge_step_ns(1e-6, 1e-6) == stimulus.MIN_STEP_NS


@pytest.mark.parametrize("transition, edge, expected", [(10.0, 0.2, 0.05), (1.0, 2.0, 0.025)])
def test_edge_rule_takes_the_smaller_bound_in_either_order(transition, edge, expected):
    assert stimulus.edge_step_ns(transition, edge) == pytest.approx(expected)


def test_output_pad_step_ignores_the_ramp():
    # 0.025 ns ramp, 10 ns transition, 0.2 ns unloaded edge
    plan = arcs.plan("sg13g2_IOPadOut4mA")
    assert stimulus.timing_step_ns(plan, 0.025, 10.0) == pytest.approx(0.2 / 4)
    assert stimulus.timing_step_ns(plan, 100.0, 10.0) == pytest.approx(0.2 / 4)


def test_input_pad_keeps_the_ramp_rule():
    plan = arcs.plan("sg13g2_IOPadIn")
    assert stimulus.timing_step_ns(plan, 0.025, 10.0) == pytest.approx(0.025 / 4)
    assert stimulus.tolerance_lines(plan) == []


@pytest.mark.parametrize("cell, lines", [("sg13g2_IOPadIn", 0), ("sg13g2_IOPadOut30mA", 1),
                                         ("sg13g2_IOPadInOut30mA", 1)])
def test_timing_decks_state_their_tolerance_before_any_analysis(header, cell, lines):
    plan = arcs.plan(cell)
    corner = corners.parse(corners.DEFAULT)
    for arc in plan.arcs:
        deck, *_ = decks.DECKS[arc.timing_type](plan, arc, arc.slews[0], corner, header, [])
        found = re.findall(r"^option reltol=(\S+)$", deck, re.M)
        assert found == [f"{stimulus.TIMING_RELTOL:g}"] * lines
        if lines:
            first = min(deck.index(word) for word in ("\ntran ", "\nop\n") if word in deck)
            assert deck.index("option reltol=") < first


def test_transition_estimate_of_the_output_pad():
    # 0.2 ns unloaded, 2.2 times 0.45 kohm times 2 pF
    plan = arcs.plan("sg13g2_IOPadOut4mA")
    assert stimulus.transition_ns(plan, 2.0) == pytest.approx(0.2 + 2.2 * 0.45 * 2.0)


def test_step_does_not_follow_the_delay(header):
    # Two input pad decks whose delays differ in sign share one step
    _, _, (fast, _, _, _) = deck_of("sg13g2_IOPadIn", corners.DEFAULT, 0.12, [0.096], header)
    _, _, (slow, _, _, _) = deck_of("sg13g2_IOPadIn", corners.DEFAULT, 3.5, [0.096], header)
    assert _TRAN.search(fast).group(3) == _TRAN.search(slow).group(3)


def test_every_tran_states_its_largest_step(header):
    plan, arc, (deck, _, _, _) = deck_of("sg13g2_IOPadOut4mA", corners.DEFAULT, 0.64,
                                         [1.0, 2.0, 10.0], header)
    found = _TRAN.findall(deck)
    assert len(found) == 3
    ramp = min(stimulus.ramps_ns(0.64, header))
    for (step, _, largest), load in zip(found, arc.loads):
        expected = stimulus.timing_step_ns(plan, ramp, stimulus.transition_ns(plan, load)) * 1e-9
        assert float(largest) == pytest.approx(expected, rel=1e-6)
        assert float(step) == float(largest)


@pytest.mark.parametrize("method", ["trap", "gear"])
def test_method_line(header, method):
    _, _, (deck, _, _, _) = deck_of("sg13g2_IOPadOut4mA", corners.DEFAULT, 0.64, [2.0], header,
                                    method=method)
    assert re.findall(r"^option method=(\w+)$", deck, re.M) == [method]


def test_unknown_method(header):
    with pytest.raises(ValueError):
        deck_of("sg13g2_IOPadOut4mA", corners.DEFAULT, 0.64, [2.0], header, method="euler")


def test_capacitance_deck_states_its_largest_step(header):
    plan = arcs.plan("sg13g2_IOPadOut4mA")
    deck, *_ = decks.capacitance_deck(plan, plan.pins[0], corners.parse(corners.DEFAULT),
                                      header, netlist.diodes(plan.cell), method="gear")
    assert len(_TRAN.findall(deck)) == 1
    assert "option method=gear" in deck


# ==============================================================================
# Retries
# ==============================================================================

class Recorder:
    """Deck maker that records the window scale and method of each call."""

    def __init__(self):
        self.calls = []

    def __call__(self, window_scale=1.0, method="trap"):
        self.calls.append((window_scale, method))
        return f"* deck {window_scale} {method}\n"


def job(tmp_path):
    return {"name": "cell arc slew 1", "points": 1, "folder": str(tmp_path / "run"),
            "files": {}, "required": [], "keep": False, "make": Recorder()}


def scripted(monkeypatch, outcomes):
    """spice.run that raises or returns each outcome in turn."""
    queue = list(outcomes)

    def run(folder, deck, files, required, keep=False, read=None):
        outcome = queue.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return dict(outcome)

    monkeypatch.setattr(spice, "run", run)
    return queue


TIMESTEP = SpiceError("run", "ngspice reported in deck.log: Timestep too small", timestep=True)
MISSING  = SpiceError("run", "measure failed: delay_rise_0", missing=True)
OTHER    = SpiceError("run", "ngspice reported in deck.log: singular matrix")

# Second failures with their own text, so each attempt shows its own
TIMESTEP_LATE = SpiceError("run", "ngspice reported in deck.log: Timestep too small; time = 2e-09",
                           timestep=True)
MISSING_FALL  = SpiceError("run", "measure failed: delay_fall_0", missing=True)
MISSING_SLEW  = SpiceError("run", "measurements missing from log: slew_fall_0", missing=True)


def test_timestep_failure_retried_once_with_gear(tmp_path, monkeypatch):
    scripted(monkeypatch, [TIMESTEP, {"delay_rise_0": 1e-9}])
    one = job(tmp_path)
    results = characterise.run_job(one)
    assert one["make"].calls == [(1.0, "trap"), (1.0, "gear")]
    assert results["_attempts"] == 2
    assert len(results["_retries"]) == 1
    assert results["_retries"][0].startswith("gear integration after")


def test_second_timestep_failure_fails_the_run(tmp_path, monkeypatch):
    scripted(monkeypatch, [TIMESTEP, TIMESTEP, {"delay_rise_0": 1e-9}])
    one = job(tmp_path)
    with pytest.raises(SpiceError) as caught:
        characterise.run_job(one)
    assert caught.value.timestep is True
    assert one["make"].calls == [(1.0, "trap"), (1.0, "gear")]


def test_window_doubled_at_most_twice(tmp_path, monkeypatch):
    scripted(monkeypatch, [MISSING, MISSING, MISSING, {"delay_rise_0": 1e-9}])
    one = job(tmp_path)
    with pytest.raises(SpiceError) as caught:
        characterise.run_job(one)
    assert caught.value.missing is True
    assert one["make"].calls == [(1.0, "trap"), (2.0, "trap"), (4.0, "trap")]


def test_gear_then_longer_window(tmp_path, monkeypatch):
    scripted(monkeypatch, [TIMESTEP, MISSING, {"delay_rise_0": 1e-9}])
    one = job(tmp_path)
    results = characterise.run_job(one)
    assert one["make"].calls == [(1.0, "trap"), (1.0, "gear"), (2.0, "gear")]
    assert results["_attempts"] == 3


def test_other_failure_not_retried(tmp_path, monkeypatch):
    scripted(monkeypatch, [OTHER, {"delay_rise_0": 1e-9}])
    one = job(tmp_path)
    with pytest.raises(SpiceError):
        characterise.run_job(one)
    assert one["make"].calls == [(1.0, "trap")]


def test_attempts_of_a_converged_run(tmp_path, monkeypatch):
    scripted(monkeypatch, [TIMESTEP, MISSING, {"delay_rise_0": 1e-9}])
    results = characterise.run_job(job(tmp_path))
    assert results["_record"] == [
        {"method": "trap", "window_scale": 1.0, "failure": TIMESTEP.reason},
        {"method": "gear", "window_scale": 1.0, "failure": MISSING.reason},
        {"method": "gear", "window_scale": 2.0, "failure": None},
    ]
    assert results["_retries"] == [f"gear integration after: {TIMESTEP.reason}",
                                   f"window doubled after: {MISSING.reason}"]


def test_failure_after_gear_carries_both_attempts(tmp_path, monkeypatch):
    scripted(monkeypatch, [TIMESTEP, TIMESTEP_LATE])
    with pytest.raises(SpiceError) as caught:
        characterise.run_job(job(tmp_path))
    assert caught.value.reason == TIMESTEP_LATE.reason
    assert caught.value.attempts == [
        {"method": "trap", "window_scale": 1.0, "failure": TIMESTEP.reason},
        {"method": "gear", "window_scale": 1.0, "failure": TIMESTEP_LATE.reason},
    ]


def test_window_failure_carries_three_attempts(tmp_path, monkeypatch):
    scripted(monkeypatch, [MISSING, MISSING_FALL, MISSING_SLEW])
    with pytest.raises(SpiceError) as caught:
        characterise.run_job(job(tmp_path))
    assert caught.value.attempts == [
        {"method": "trap", "window_scale": 1.0, "failure": MISSING.reason},
        {"method": "trap", "window_scale": 2.0, "failure": MISSING_FALL.reason},
        {"method": "trap", "window_scale": 4.0, "failure": MISSING_SLEW.reason},
    ]


def test_failure_without_retry_carries_one_attempt(tmp_path, monkeypatch):
    scripted(monkeypatch, [OTHER])
    with pytest.raises(SpiceError) as caught:
        characterise.run_job(job(tmp_path))
    assert caught.value.attempts == [{"method": "trap", "window_scale": 1.0,
                                      "failure": OTHER.reason}]


def test_error_pickles_with_its_attempts(tmp_path, monkeypatch):
    scripted(monkeypatch, [TIMESTEP, TIMESTEP_LATE])
    with pytest.raises(SpiceError) as caught:
        characterise.run_job(job(tmp_path))
    copy = pickle.loads(pickle.dumps(caught.value))
    assert copy.attempts == caught.value.attempts
    assert len(copy.attempts) == 2
    assert (copy.folder, copy.reason, copy.missing, copy.timestep, str(copy)) == \
        (caught.value.folder, caught.value.reason, False, True, str(caught.value))


def test_error_raised_outside_run_job_has_no_attempts():
    error = SpiceError("run", "ngspice exited with 1")
    assert error.attempts == []
    assert pickle.loads(pickle.dumps(error)).attempts == []


def test_retries_in_the_budget_and_report():
    jobs = [{"name": "a", "points": 6}, {"name": "b", "points": 6}]
    results = [{"_attempts": 1, "_seconds": 1.0, "_retries": []},
               {"_attempts": 2, "_seconds": 3.0, "_retries": ["gear integration after: x"]}]
    budget = characterise.run_budget(jobs, results, ["arc", "arc"], 2.5)
    assert budget["retries"] == [{"deck": "b", "retry": "gear integration after: x", "cached": False}]
    assert budget["parts"]["arc"] == {"decks": 2, "runs": 12, "attempts": 3, "core_s": 4.0,
                                      "cached": 0, "cached_core_s": 0.0}
    text = characterise.runs_report("cell", "corner", budget)
    assert "retries                 1" in text
    assert "b: gear integration after: x" in text


# ==============================================================================
# Points that stopped ngspice before
# ==============================================================================

def point_job(tmp_path, cell, corner_name, slew, loads, header):
    """A run_job entry for one slew of a cell's arc at chosen loads."""
    plan = arcs.plan(cell)
    arc = plan.arcs[0] if loads is None else dataclasses.replace(plan.arcs[0], loads=list(loads))
    corner = corners.parse(corner_name)
    diodes = netlist.diodes(cell)
    _, required, _, _ = decks.combinational_deck(plan, arc, slew, corner, header, diodes)
    return arc, {
        "name": f"{cell} slew {slew:g}", "points": len(arc.loads), "folder": str(tmp_path / "run"),
        "files": {"dut.sp": netlist.render(cell)}, "required": required, "keep": False,
        "make": characterise._Maker(decks.combinational_deck, plan, arc, slew, corner,
                                    header, diodes),
    }


@pytest.mark.spice
def test_fast_cold_output_pad_converges(tmp_path, header):
    # Stopped with "Timestep too small" at the end of the falling ramp at
    # 2 pF, run after 1 pF, when the step was a twenty-fifth of the tau
    _, one = point_job(tmp_path, "sg13g2_IOPadOut4mA", "ff_1p65V_3p60V_m40C", 0.64, [1.0, 2.0], header)
    results = characterise.run_job(one)
    assert 0.5e-9 < results["delay_fall_1"] < 1.5e-9
    assert results["_attempts"] <= 2


@pytest.mark.spice
def test_slow_hot_input_pad_converges(tmp_path, header):
    # Largest slew at the slow hot corner, every load of the grid
    arc, one = point_job(tmp_path, "sg13g2_IOPadIn", "ss_1p08V_3p00V_125C", 3.5, None, header)
    results = characterise.run_job(one)
    assert all(results[f"delay_rise_{k}"] < 0 for k in range(len(arc.loads)))
    assert results["_attempts"] <= 2


# ==============================================================================
# Counted stop
# ==============================================================================

def test_counted_stop_follows_the_thread_line():
    deck = stimulus.counted_stop("* deck\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n", 5000)
    assert "set num_threads=1\nstop after 5000\ntran 1p 1n\n" in deck


@pytest.mark.parametrize("text", ["* deck\ntran 1p 1n\n", "set num_threads=1\nset num_threads=1\n"])
def test_counted_stop_needs_one_thread_line(text):
    with pytest.raises(ValueError, match="lines 'set num_threads=1'"):
        stimulus.counted_stop(text, 5000)
