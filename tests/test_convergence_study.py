# ------------------------------------------------------------------------------
# tests/test_convergence_study.py  Helpers of the convergence study script
# ------------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from slipr import spice
from slipr.spice import SpiceError


DECK = """\
* slipr deck
.control
set num_threads=1
tran 1e-11 8e-09
meas tran delay_rise_0 trig v(pad) val=1.65 rise=1 targ v(p2c) val=0.6 rise=1
destroy all
.endc
.end
"""

TIMESTEP_LOG = """\
 Reference value :  0.00000e+00\rdoAnalyses: TRAN:  Timestep too small; time = 5.49126e-09, timestep = 1.788e-23: trouble with node "xdut.x1"

tran simulation(s) aborted
points = 4.070000e+02
reached = 5.491260e-09
"""

BOUND_LOG = """\
1 : condition met: stop  after 100000
doAnalyses: pause requested
tran simulation interrupted
Error: measure  delay_rise_0  trig(TARG) : out of interval
points = 1.000000e+05
reached = 4.228000e-10
"""

GOOD_LOG = "delay_rise_0 = 1.000000e-09\n"

FIGURES_KIT     = {"delay_rise": 0.0313, "delay_fall": 0.7400, "slew_rise": 0.1520, "slew_fall": 0.1842}
FIGURES_SWAPPED = {"delay_rise": 0.0310, "delay_fall": 0.7400, "slew_rise": 0.1600, "slew_fall": 0.1842}

CELL   = "sg13g2_IOPadIn"
CORNER = "tt_1p20V_3p30V_25C"
OTHER  = "ss_1p08V_3p00V_125C"
SMALL  = "doAnalyses: TRAN:  Timestep too small; time = 5.49126e-09"


@pytest.fixture(scope="module")
def study(study_script):
    return study_script("convergence")


def compared(cell, corner, cards, converged, figures=None, outcome="converged", failure=None):
    return {
        "kind": "compare", "cell": cell, "corner": corner, "cards": cards,
        "folder": "build/study/convergence/x", "converged": converged, "outcome": outcome,
        "failure": failure, "error": None if converged else "ngspice exited with 1",
        "figures": figures or {}, "points": 608 if converged else 407,
        "seconds": 0.5, "cpu_seconds": 0.4,
    }


def attempt(method="trap", before=None):
    return {"method": method, "window_scale": 1.0, "before": before}


def product(cell, corner, deck, converged=True, attempts=None, seconds=1.0, failure=None):
    return {
        "kind": "product", "cell": cell, "corner": corner, "deck": deck, "points": 7,
        "folder": "build/study/convergence/product/x", "converged": converged,
        "attempts": attempts or [attempt()],
        "error": None if converged else f"ngspice reported in deck.log: {failure}",
        "failure": None if converged else failure, "seconds": seconds, "cpu_seconds": seconds,
    }


def failed_product(cell=CELL, corner=CORNER, deck="arc slew 0.64"):
    return product(cell, corner, deck, converged=False, failure=SMALL,
                   attempts=[attempt(), attempt("gear", SMALL)])


def empty_slice():
    return {"studies": [{"file": "study/slice_1.toml", "name": "slice_1", "corners": 1, "cells": 1},
                        {"file": "study/slice_2.toml", "name": "slice_2", "corners": 1, "cells": 1}],
            "rows": [], "retries": [], "tables": 2}


def context():
    conditions = {"related_pin": "pad", "pin": "p2c", "slew": 0.6, "load": 0.096,
                  "slews": 7, "loads": 7, "pins": ["pad"]}
    return {
        "commit":     "abc1234",
        "changed":    [],
        "header":     {"input_threshold_pct_rise": 50.0, "slew_lower_threshold_pct_rise": 10.0,
                       "slew_upper_threshold_pct_rise": 90.0, "slew_derate_from_library": 1.0},
        "probe":      {"version": "45", "itl5": "Warning: option itl5 is currently unsupported."},
        "bound":      100000,
        "workers":    4,
        "folder":     "build/study/convergence",
        "wall_s":     12.5,
        "conditions": {CELL: conditions},
        "kit_tt_ns":  700.9,
        "slice":      empty_slice(),
    }


# ==============================================================================
# Comparison decks
# ==============================================================================

def test_bound_follows_thread_setting(study):
    lines = study.bounded(DECK, 5000).splitlines()
    assert lines[lines.index("set num_threads=1") + 1] == "stop after 5000"
    assert lines.index("stop after 5000") < lines.index("tran 1e-11 8e-09")


def test_count_printed_before_destroy(study):
    lines = study.bounded(DECK).splitlines()
    assert lines[lines.index("destroy all") - 1] == "print points reached"


def test_sweep_deck_refused(study):
    with pytest.raises(ValueError):
        study.bounded(DECK.replace("destroy all", "destroy all\ndestroy all"))


def test_six_shipped_corners_and_three_pads(study):
    from slipr import arcs, corners
    assert len(study.CORNERS) == 6
    assert {c.kit_name for c in study.CORNERS} == set(corners.KIT_CORNERS)
    assert study.CELLS == ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")
    assert set(study.CELLS) < set(arcs.CELLS)


# ==============================================================================
# Log reading
# ==============================================================================

def test_timestep_outcome(study):
    assert study.outcome(TIMESTEP_LOG, False) == "timestep too small at 5.491 ns"
    assert study.first_failure(TIMESTEP_LOG).startswith("doAnalyses: TRAN:  Timestep too small")


def test_bound_outcome(study):
    assert study.outcome(BOUND_LOG, False) == "stopped at the step bound at 0.423 ns"
    assert study.first_failure(BOUND_LOG) == "1 : condition met: stop  after 100000"


def test_converged_outcome(study):
    assert study.outcome("points = 6.080000e+02\n", True) == "converged"
    assert study.first_failure("points = 6.080000e+02\n") is None


# ==============================================================================
# Product runs
# ==============================================================================

class Maker:
    """Deck maker of run_job, any window scale and method."""

    def __call__(self, window_scale=1.0, method="trap"):
        return f"* deck {window_scale} {method}\n"


def scripted(monkeypatch, outcomes):
    """spice.run that writes each log in turn and raises or returns."""
    queue = list(outcomes)

    def run(folder, deck, files, required, keep=False, read=None):
        text, outcome = queue.pop(0)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "deck.log").write_text(text)
        if isinstance(outcome, Exception):
            raise outcome
        return dict(outcome)

    monkeypatch.setattr(spice, "run", run)


def product_job(study, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    return {"kind": "product", "name": f"{CORNER} {CELL} arc slew 0.64", "cell": CELL,
            "corner": CORNER, "deck": "arc slew 0.64", "points": 7,
            "folder": str(tmp_path / "run"), "files": {}, "required": [], "keep": False,
            "make": Maker()}


STEP_FAILURE = SpiceError("run", f"ngspice reported in deck.log: {SMALL}", timestep=True)
MEASURE_GONE = SpiceError("run", "measure failed: delay_rise_0 out of interval", missing=True)


def test_retry_listed_with_the_failure_before_it(study, tmp_path, monkeypatch):
    job = product_job(study, tmp_path, monkeypatch)
    scripted(monkeypatch, [(TIMESTEP_LOG, STEP_FAILURE), (GOOD_LOG, {"delay_rise_0": 1e-9})])
    result = study.run_product(job)
    assert result["converged"] is True
    assert [a["method"] for a in result["attempts"]] == ["trap", "gear"]
    listed = study.retries(result)
    assert len(listed) == 1
    assert listed[0]["retry"] == "gear integration"
    assert listed[0]["after"] == STEP_FAILURE.reason


def test_doubled_window_listed_with_its_scale(study, tmp_path, monkeypatch):
    job = product_job(study, tmp_path, monkeypatch)
    scripted(monkeypatch, [(BOUND_LOG, MEASURE_GONE), (GOOD_LOG, {"delay_rise_0": 1e-9})])
    result = study.run_product(job)
    assert result["attempts"] == [
        {"method": "trap", "window_scale": 1.0, "before": None},
        {"method": "trap", "window_scale": 2.0, "before": MEASURE_GONE.reason},
    ]
    assert [r["retry"] for r in study.retries(result)] == ["window doubled"]


def test_converged_run_has_no_retry(study, tmp_path, monkeypatch):
    job = product_job(study, tmp_path, monkeypatch)
    scripted(monkeypatch, [(GOOD_LOG, {"delay_rise_0": 1e-9})])
    result = study.run_product(job)
    assert len(result["attempts"]) == 1
    assert study.retries(result) == []


def test_second_step_failure_kept_as_a_failure(study, tmp_path, monkeypatch):
    job = product_job(study, tmp_path, monkeypatch)
    scripted(monkeypatch, [(TIMESTEP_LOG, STEP_FAILURE), (TIMESTEP_LOG, STEP_FAILURE)])
    result = study.run_product(job)
    assert result["converged"] is False
    assert result["attempts"] == [
        {"method": "trap", "window_scale": 1.0, "before": None},
        {"method": "gear", "window_scale": 1.0, "before": STEP_FAILURE.reason},
    ]
    assert result["failure"].startswith("doAnalyses: TRAN:  Timestep too small")
    assert "Timestep too small" in result["error"]


def test_failed_product_run_listed_in_the_report(study):
    results = [product(CELL, CORNER, "arc slew 0.12"), failed_product()]
    text = study.report(results, context())
    failures = text.split("## 6. Failed product decks")[1].split("## 7.")[0]
    assert f"- {CORNER} {CELL} arc slew 0.64, 2 attempts (trap and gear)" in failures
    assert SMALL in failures
    retries = text.split("## 5. Retries of product decks")[1].split("## 6.")[0]
    assert f"- {CORNER} {CELL} arc slew 0.64: gear integration after `{SMALL}`." in retries
    assert "1 of 2 product decks converged, with 1 retry." in text


def isolated(study, tmp_path, monkeypatch):
    """Study folders under tmp_path and a fixed commit."""
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    monkeypatch.setattr(study, "REPORT", tmp_path / "runs" / "convergence.md")
    monkeypatch.setattr(study.provenance, "commit", lambda: "abc1234")
    monkeypatch.setattr(study.provenance, "changed", lambda: [])
    monkeypatch.setattr(study, "slice_record", empty_slice)


def test_failed_product_run_fails_the_study(study, tmp_path, monkeypatch):
    failure = failed_product()
    planned = [{"kind": "product", "corner": CORNER, "cell": CELL, "deck": failure["deck"]}]
    isolated(study, tmp_path, monkeypatch)
    monkeypatch.setattr(study, "compare_jobs", lambda subckts, hdr: ([], context()["conditions"]))
    monkeypatch.setattr(study, "product_jobs", lambda subckts, hdr: planned)
    monkeypatch.setattr(study, "probe_itl5", lambda: context()["probe"])
    monkeypatch.setattr(study.jobs, "run_all", lambda *args, **kwargs: [failure])
    assert study.main() == 1
    assert "arc slew 0.64, 2 attempts" in (tmp_path / "runs" / "convergence.md").read_text()

    monkeypatch.setattr(study.jobs, "run_all",
                        lambda *args, **kwargs: [product(CELL, CORNER, failure["deck"])])
    assert study.main() == 0


def test_comparison_failure_does_not_fail_the_study(study, tmp_path, monkeypatch):
    run = compared(CELL, CORNER, "kit", False, outcome="timestep too small at 5.491 ns",
                   failure=SMALL)
    planned = [{"kind": "compare", "corner": CORNER, "cell": CELL, "cards": "kit"}]
    isolated(study, tmp_path, monkeypatch)
    monkeypatch.setattr(study, "compare_jobs", lambda subckts, hdr: (planned, context()["conditions"]))
    monkeypatch.setattr(study, "product_jobs", lambda subckts, hdr: [])
    monkeypatch.setattr(study, "probe_itl5", lambda: context()["probe"])
    monkeypatch.setattr(study.jobs, "run_all", lambda *args, **kwargs: [run])
    assert study.main() == 0


# ==============================================================================
# Result checks
# ==============================================================================

def planned_of(results, study):
    return [study.key(r) for r in results]


def test_whole_results_pass(study):
    results = [product(CELL, CORNER, "arc slew 0.12"), failed_product(),
               compared(CELL, CORNER, "kit", True, FIGURES_KIT)]
    study.check(planned_of(results, study), results)


def test_missing_result_fails(study):
    results = [product(CELL, CORNER, "arc slew 0.12"), product(CELL, CORNER, "arc slew 0.24")]
    with pytest.raises(study.StudyError, match="no result"):
        study.check(planned_of(results, study), results[:1])


def test_doubled_result_fails(study):
    results = [product(CELL, CORNER, "arc slew 0.12")]
    with pytest.raises(study.StudyError, match="twice"):
        study.check(planned_of(results, study), results * 2)


def test_unplanned_result_fails(study):
    results = [product(CELL, CORNER, "arc slew 0.12"), product(CELL, OTHER, "arc slew 0.12")]
    with pytest.raises(study.StudyError, match="not planned"):
        study.check(planned_of(results[:1], study), results)


@pytest.mark.parametrize("name, value", [
    ("seconds",   "1.0"),
    ("seconds",   float("nan")),
    ("seconds",   -0.1),
    ("points",    0),
    ("attempts",  []),
    ("attempts",  [attempt("euler")]),
    ("attempts",  [attempt(), attempt("gear", None)]),
    ("converged", "yes"),
    ("error",     "ngspice exited with 1"),
])
def test_garbled_product_result_fails(study, name, value):
    result = product(CELL, CORNER, "arc slew 0.12")
    result[name] = value
    with pytest.raises(study.StudyError):
        study.check(planned_of([result], study), [result])


@pytest.mark.parametrize("name", ["attempts", "seconds", "deck", "kind"])
def test_product_result_without_a_field_fails(study, name):
    result = product(CELL, CORNER, "arc slew 0.12")
    planned = planned_of([result], study)
    del result[name]
    with pytest.raises(study.StudyError):
        study.check(planned, [result])


@pytest.mark.parametrize("figures", [
    {**FIGURES_KIT, "slew_fall": float("inf")},
    {name: value for name, value in FIGURES_KIT.items() if name != "delay_fall"},
    {**FIGURES_KIT, "delay_rise": "0.0313"},
])
def test_garbled_comparison_figures_fail(study, figures):
    result = compared(CELL, CORNER, "kit", True, figures)
    with pytest.raises(study.StudyError):
        study.check(planned_of([result], study), [result])


def test_failed_comparison_with_figures_fails(study):
    result = compared(CELL, CORNER, "kit", False, FIGURES_KIT)
    with pytest.raises(study.StudyError):
        study.check(planned_of([result], study), [result])


def test_result_of_unknown_kind_fails(study):
    with pytest.raises(study.StudyError):
        study.check([], [{"kind": "other"}])


# ==============================================================================
# Summaries
# ==============================================================================

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_deck_in_either_order(study, order):
    decks = [product(CELL, CORNER, "arc slew 0.12", seconds=2.0),
             product(CELL, CORNER, "arc slew 3.5", seconds=2.5)]
    rows = study.budget([decks[i] for i in order])
    row = rows[(CELL, CORNER)]
    assert row["slowest"] == "arc slew 3.5"
    assert row["slowest_s"] == pytest.approx(2.5)
    assert row["core_s"] == pytest.approx(4.5)


def test_budget_counts_runs_attempts_retries_and_failures(study):
    results = [product(CELL, CORNER, "arc slew 0.12"),
               product(CELL, CORNER, "arc slew 0.24", attempts=[attempt(), attempt("gear", SMALL)]),
               failed_product(),
               product(CELL, OTHER, "arc slew 0.12"),
               compared(CELL, CORNER, "kit", True, FIGURES_KIT)]
    rows = study.budget(results)
    assert {k: rows[(CELL, CORNER)][k] for k in ("decks", "runs", "attempts", "retries", "failures")} \
        == {"decks": 3, "runs": 21, "attempts": 5, "retries": 2, "failures": 1}
    totals = study.corner_totals(rows)
    assert totals[OTHER]["decks"] == 1
    assert totals[CORNER]["failures"] == 1


def test_difference_in_percent(study):
    assert study.difference_pct(1.01, 1.0) == pytest.approx(1.0)
    assert study.difference_pct(0.5, 1.0) == pytest.approx(-50.0)


def test_differences_need_both_card_sets(study):
    results = [
        compared(CELL, OTHER,  "kit",     True,  FIGURES_KIT),
        compared(CELL, OTHER,  "swapped", True,  FIGURES_SWAPPED),
        compared(CELL, CORNER, "kit",     False, outcome="timestep too small at 5.491 ns"),
        compared(CELL, CORNER, "swapped", True,  FIGURES_SWAPPED),
    ]
    rows = study.differences(results)
    assert [(row["cell"], row["corner"]) for row in rows] == [(CELL, OTHER)]
    assert rows[0]["pct"]["slew_rise"] == pytest.approx(-5.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_difference_in_either_order(study, order):
    rows = [{"cell": CELL, "corner": CORNER,
             "pct": {"delay_rise": 0.5, "delay_fall": 0.1, "slew_rise": 0.0, "slew_fall": 0.0}},
            {"cell": CELL, "corner": OTHER,
             "pct": {"delay_rise": 0.0, "delay_fall": -0.7, "slew_rise": 0.0, "slew_fall": 0.0}}]
    largest = study.largest_differences([rows[i] for i in order])
    assert largest[CELL] == {"corner": OTHER, "figure": "delay_fall", "pct": -0.7}


# ==============================================================================
# Report
# ==============================================================================

def test_report_sections_and_rows(study):
    results = [
        product(CELL, CORNER, "arc slew 0.12"),
        compared(CELL, OTHER,  "kit",     True,  FIGURES_KIT),
        compared(CELL, OTHER,  "swapped", True,  FIGURES_SWAPPED),
        compared(CELL, CORNER, "kit",     False, outcome="timestep too small at 5.491 ns",
                 failure=SMALL),
    ]
    text = study.report(results, context())
    titles = [line for line in text.splitlines() if line.startswith("## ")]
    assert titles[0] == "## 1. Design"
    assert [title.split()[1] for title in titles] == [f"{n}." for n in range(1, len(titles) + 1)]
    assert re.search(r"\| Command      \| `python3 study/convergence.py` +\|", text)
    assert "| Commit       | abc1234" in text
    assert "| Workers      | 4, one ngspice thread each" in text
    assert "| Run folder   | build/study/convergence" in text
    assert "2 of 3 comparison runs converged" in text
    assert "1 of 1 product decks converged, with 0 retries." in text
    assert "No product deck needed a retry." in text
    assert "Every product deck converged." in text
    assert "| timestep too small at 5.491 ns |" in text
    assert "-5.0000" in text
    assert f"{CELL} has no comparison at {CORNER}, where its kit-card run did not converge." in text
    assert "sg13g2_IOPadOut4mA has no comparison runs at tt_1p20V_3p30V_25C," in text
    assert "$PDK_ROOT/ihp-sg13g2" in text
    assert re.search(r"[\s(`]/\w", text) is None


def test_report_names_every_corner(study):
    text = study.report([product(CELL, CORNER, "arc slew 0.12")], context())
    for corner in study.CORNERS:
        assert f"| {corner.name}" in text


def test_error_shown_only_when_it_names_another_line(study):
    failure = failed_product()
    assert study.raised(failure) == ""
    failure["error"] = "ngspice exited with 1"
    assert study.raised(failure) == " (ngspice exited with 1)"


def test_table_columns_aligned(study):
    lines = study.table(["Cell", "Seconds"], [["sg13g2_IOPadIn", "0.50"], ["x", "121.03"]]).splitlines()
    assert len({len(line) for line in lines}) == 1


# ==============================================================================
# Automotive slice
# ==============================================================================

ARC      = "pad_to_p2c_combinational"
HOT      = "tt_1p20V_3p30V_150C"
STEP     = ("ngspice reported in deck.log: doAnalyses: TRAN:  Timestep too small; "
            "time = 5.49126e-09, timestep = 1.788e-23: trouble with node \"xdut.x1\"")
DEVICE   = ("ngspice reported in deck.log: doAnalyses: TRAN:  Timestep too small; "
            "time = 5.41716e-08, timestep = 3.15625e-22: trouble with slipr_darea-instance "
            "d.xdut.xdcndiode.xdcdiode[0].d1")
MEASURE  = "measure failed: Error: measure  delay_rise_0  trig(TARG) : out of interval"
N1_PASS  = {"forward_v": 0.01, "judged_v": 0.01, "share": 1e-9, "second_look": []}
N1_MISS  = {"forward_v": 0.30, "judged_v": 0.30, "judged_at": "pad slew 0.64 ns: iovss to pad",
            "share": 1e-9, "second_look": []}


def study_files(root, first, second=(), cells=(CELL,)):
    """Both slice study files under root, with the corners given"""
    for name, corner_list in (("slice_1", first), ("slice_2", second or [OTHER])):
        text = (f'name    = "{name}"\n'
                f"cells   = {json.dumps(list(cells))}\n"
                f"corners = {json.dumps(list(corner_list))}\n")
        (root / "study").mkdir(exist_ok=True)
        (root / "study" / f"{name}.toml").write_text(text)


def retry(deck, kind="gear integration", after=STEP, cached=False):
    return {"deck": f"{CELL} {deck}", "retry": f"{kind} after: {after}", "cached": cached}


def part(decks, attempts=None, cached=0):
    return {"decks": decks, "runs": decks, "attempts": decks if attempts is None else attempts,
            "core_s": 1.0, "cached": cached, "cached_core_s": 0.0}


def budget_of(parts, retries=()):
    return {"parts": parts, "runs": 1, "core_s": 1.0, "cached": 0, "cached_core_s": 0.0,
            "wall_s": 1.0, "retries": list(retries)}


def table_file(root, corner, retries=(), parts=None, h1_retries=(), n1=N1_PASS, **changes):
    """A made-up table file of the slice cell at one corner, a change of None drops its key"""
    parts = parts or {ARC: part(11, 11 + sum(not r["cached"] for r in retries)),
                      "capacitance pad": part(1), "diode current": part(1)}
    h1_parts = {f"H1 {ARC}": part(11, 11 + len(h1_retries))}
    data = {"cell": CELL, "corner": corner, "arcs": {}, "capacitance": {}, "left_out": {},
            "n1": n1, "budget": budget_of(parts, retries),
            "h1": {"rows": [], "worst": {}, "budget": budget_of(h1_parts, h1_retries)}}
    data.update(changes)
    data = {name: value for name, value in data.items() if value is not None}
    path = root / "build" / "tables" / corner / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def sliced(study, root):
    record = study.slice_record(root)
    return record, "\n".join(study.slice_sections(record))


def row_of(record, corner):
    return next(row for row in record["rows"] if row["corner"] == corner)


def test_slice_retry_listed_with_cell_corner_arc_and_slew(study, tmp_path):
    study_files(tmp_path, [CORNER])
    table_file(tmp_path, CORNER, retries=[retry(f"{ARC} slew 0.64")])
    table_file(tmp_path, OTHER)
    record, text = sliced(study, tmp_path)
    assert len(record["retries"]) == 1
    listed = record["retries"][0]
    assert {name: listed[name] for name in ("cell", "corner", "part", "arc", "slew", "load")} == \
        {"cell": CELL, "corner": CORNER, "part": "characterisation", "arc": ARC,
         "slew": "0.64", "load": None}
    assert listed["retry"] == "gear integration"
    assert listed["node"] == "xdut.x1"
    assert re.search(rf"\| {CELL} +\| {CORNER} +\| characterisation \| {ARC} \| 0.64 +\| +\| "
                     r"gear integration \| timestep too small at 5.491 ns \| xdut.x1 +\| no", text)


def test_slice_corner_without_retry_shown_with_zero(study, tmp_path):
    study_files(tmp_path, [CORNER])
    table_file(tmp_path, CORNER, retries=[retry(f"{ARC} slew 0.64")])
    table_file(tmp_path, OTHER)
    record, text = sliced(study, tmp_path)
    assert [row["corner"] for row in record["rows"]] == [CORNER, OTHER]
    quiet = row_of(record, OTHER)
    assert (quiet["decks"], quiet["retries"], quiet["look_retries"], quiet["h1_retries"]) == (13, 0, 0, 0)
    assert re.search(rf"\| {OTHER} \| {CELL} \| 13 +\| 0 +\| 0 +\| 0 +\| 0 +\| 11 +\| 0 +\| 0 +\|", text)


def test_slice_without_retries_says_so(study, tmp_path):
    study_files(tmp_path, [CORNER])
    table_file(tmp_path, CORNER)
    table_file(tmp_path, OTHER)
    _, text = sliced(study, tmp_path)
    assert "No deck of the slice needed a retry." in text
    assert "with 0 retries and 0 failed second looks." in text


def test_slice_h1_and_second_look_retries_counted(study, tmp_path):
    study_files(tmp_path, [CORNER])
    looks = [{"deck": f"{ARC} slew 0.64 ns", "converged": False, "failure": "no"}]
    parts = {ARC: part(11), "capacitance pad": part(1), "diode current": part(1),
             f"{ARC} second look": part(1, 2)}
    table_file(tmp_path, CORNER, parts=parts,
               retries=[retry(f"{ARC} slew 0.64 second look", after=DEVICE)],
               h1_retries=[retry(f"H1 {ARC} slew 0.9 ns load 0.096 pF", "window doubled", MEASURE)],
               n1=dict(N1_PASS, second_look=looks))
    table_file(tmp_path, OTHER)
    record, text = sliced(study, tmp_path)
    row = row_of(record, CORNER)
    assert (row["decks"], row["retries"], row["looks"], row["look_retries"], row["look_failures"],
            row["h1_decks"], row["h1_retries"]) == (13, 0, 1, 1, 1, 11, 1)
    h1, look = sorted(record["retries"], key=lambda r: r["part"])
    assert (h1["part"], h1["slew"], h1["load"], h1["retry"]) == ("H1", "0.9", "0.096", "window doubled")
    assert h1["after"] == "measure outside the window"
    assert (look["part"], look["slew"], look["node"]) == \
        ("second look", "0.64", "d.xdut.xdcndiode.xdcdiode[0].d1 (slipr_darea)")
    assert "with 2 retries and 1 failed second look." in text
    assert re.search(rf"\| {CORNER} +\| H1 +\| {ARC} \| 0.9 +\| 0.096 +\| window doubled", text)


def test_slice_cached_deck_shown(study, tmp_path):
    study_files(tmp_path, [CORNER])
    parts = {ARC: part(11, 10, cached=1), "capacitance pad": part(1), "diode current": part(1)}
    table_file(tmp_path, CORNER, parts=parts, retries=[retry(f"{ARC} slew 0.64", cached=True)])
    table_file(tmp_path, OTHER)
    record, text = sliced(study, tmp_path)
    assert record["retries"][0]["cached"] is True
    assert row_of(record, CORNER)["cached"] == 1
    assert re.search(r"\| xdut.x1 +\| yes +\|", text)
    assert "The slice ran 26 characterisation decks, 0 second looks and 22 H1 decks, 1 of them " \
        "read from build/cache/, with 1 retry" in text


def test_slice_cell_kept_out_on_n1_runs_no_h1(study, tmp_path):
    study_files(tmp_path, [CORNER])
    table_file(tmp_path, CORNER, n1=N1_MISS, h1=None)
    table_file(tmp_path, OTHER, h1=None)
    with pytest.raises(study.StudyError, match=rf"{OTHER}/{CELL}.json passes N1 but has no H1"):
        study.slice_record(tmp_path)

    table_file(tmp_path, OTHER)
    record, text = sliced(study, tmp_path)
    assert row_of(record, CORNER)["h1_run"] is False
    assert re.search(rf"\| {CORNER} +\| {CELL} \| 13 +\| 0 +\| 0 +\| 0 +\| 0 +\| not run +\| not run", text)
    assert "N1 kept 1 cell and corner out of the library" in text


def test_slice_corner_past_the_models_marked(study, tmp_path):
    study_files(tmp_path, [HOT])
    table_file(tmp_path, HOT, retries=[retry(f"{ARC} slew 0.64")])
    table_file(tmp_path, OTHER)
    _, text = sliced(study, tmp_path)
    assert f"| {HOT}* |" in text
    assert f"| {OTHER}  |" in text
    assert "Corners marked * run above 125 C, and 150 C is model extrapolation" in text
    assert re.search(rf"\| {CELL} +\| {HOT}\* +\| characterisation", text)


@pytest.mark.parametrize("name", ["study/slice_1.toml", "study/slice_2.toml"])
def test_slice_missing_table_file_fails(study, tmp_path, name):
    study_files(tmp_path, [CORNER])
    table_file(tmp_path, CORNER)
    table_file(tmp_path, OTHER)
    missing = CORNER if name.endswith("1.toml") else OTHER
    (tmp_path / "build" / "tables" / missing / f"{CELL}.json").unlink()
    with pytest.raises(study.StudyError,
                       match=rf"build/tables/{missing}/{CELL}.json is missing, run make study STUDY={name}"):
        study.slice_record(tmp_path)


def test_slice_table_file_without_budget_fails(study, tmp_path):
    study_files(tmp_path, [CORNER])
    table_file(tmp_path, CORNER, budget=None)
    table_file(tmp_path, OTHER)
    with pytest.raises(study.StudyError, match=rf"{CORNER}/{CELL}.json has no budget"):
        study.slice_record(tmp_path)


def test_slice_h1_section_without_budget_fails(study, tmp_path):
    study_files(tmp_path, [CORNER])
    table_file(tmp_path, CORNER, h1={"rows": [], "worst": {}})
    table_file(tmp_path, OTHER)
    with pytest.raises(study.StudyError, match=rf"{CORNER}/{CELL}.json has no H1 budget"):
        study.slice_record(tmp_path)


@pytest.mark.parametrize("entry", [
    "gear integration after: timestep too small",
    {"deck": f"{CELL} {ARC} slew 0.64", "retry": "gear after: x", "cached": False},
    {"deck": f"{CELL} {ARC} slew 0.64", "retry": f"gear integration after: {STEP}", "cached": "no"},
    {"deck": f"{CELL} {ARC} slew 0.64", "cached": False},
    {"deck": f"sg13g2_IOPadOut4mA {ARC} slew 0.64", "retry": f"window doubled after: {MEASURE}",
     "cached": False},
    {"deck": f"{CELL} c2p_to_pad_combinational slew 0.64", "retry": f"window doubled after: {MEASURE}",
     "cached": False},
    {"deck": f"{CELL} {ARC} slew fast", "retry": f"window doubled after: {MEASURE}", "cached": False},
    {"deck": f"{CELL} H1 {ARC} slew 0.9 ns load 0.096 pF", "retry": f"window doubled after: {MEASURE}",
     "cached": False},
])
def test_slice_garbled_retry_fails(study, tmp_path, entry):
    study_files(tmp_path, [CORNER])
    path = table_file(tmp_path, CORNER, retries=[retry(f"{ARC} slew 0.64")])
    data = json.loads(path.read_text())
    data["budget"]["retries"] = [entry]
    path.write_text(json.dumps(data))
    table_file(tmp_path, OTHER)
    with pytest.raises(study.StudyError, match=rf"{CORNER}/{CELL}.json has a "):
        study.slice_record(tmp_path)


def test_slice_attempts_that_disagree_with_retries_fail(study, tmp_path):
    study_files(tmp_path, [CORNER])
    parts = {ARC: part(11), "capacitance pad": part(1), "diode current": part(1)}
    table_file(tmp_path, CORNER, parts=parts, retries=[retry(f"{ARC} slew 0.64")])
    table_file(tmp_path, OTHER)
    with pytest.raises(study.StudyError, match=rf"part {ARC} counts 11 attempts, its decks and retries make 12"):
        study.slice_record(tmp_path)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slice_most_retries_in_either_order(study, tmp_path, order):
    corner_list = [CORNER, HOT]
    study_files(tmp_path, [corner_list[i] for i in order])
    entries = [retry(f"{ARC} slew 0.64"), retry(f"{ARC} slew 3.5", "window doubled", MEASURE)]
    table_file(tmp_path, CORNER, retries=entries[:1])
    table_file(tmp_path, HOT, retries=[entries[i] for i in order])
    table_file(tmp_path, OTHER)
    record, text = sliced(study, tmp_path)
    assert [row_of(record, c)["retries"] for c in corner_list] == [1, 2]
    assert study.most_retries(record["rows"])["corner"] == HOT
    assert f"The most retries of one cell at one corner were 2, for {CELL} at {HOT}." in text
    assert "with 3 retries" in text


def test_slice_corner_in_both_files_fails(study, tmp_path):
    study_files(tmp_path, [CORNER], [CORNER])
    table_file(tmp_path, CORNER)
    with pytest.raises(study.StudyError, match=f"slice corner {CORNER} is in both"):
        study.slice_record(tmp_path)


def test_missing_slice_fails_before_any_run(study, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    study_files(tmp_path, [CORNER])

    def refused(*args, **kwargs):
        raise AssertionError("the study began its own runs")

    for name in ("compare_jobs", "product_jobs", "probe_itl5"):
        monkeypatch.setattr(study, name, refused)
    monkeypatch.setattr(study.jobs, "run_all", refused)
    with pytest.raises(study.StudyError, match="make study STUDY=study/slice_1.toml"):
        study.main()


def test_report_reads_the_slice(study):
    record = empty_slice()
    record["rows"] = [{"corner": CORNER, "temp": 25, "cell": CELL, "study": "study/slice_1.toml",
                       "decks": 13, "looks": 0, "h1_run": True, "h1_decks": 11, "cached": 0,
                       "retries": 0, "look_retries": 0, "look_failures": 0, "h1_retries": 0}]
    text = study.report([product(CELL, CORNER, "arc slew 0.12")], dict(context(), slice=record))
    design = text.split("## 1. Design")[1].split("## 2.")[0]
    assert "the 2 corners of study/slice_1.toml and study/slice_2.toml" in design
    assert "| Slice files  | study/slice_1.toml and study/slice_2.toml" in text
    assert "| Slice tables | 2 table files under build/tables/, read only" in text
    titles = [line for line in text.splitlines() if line.startswith("## ")]
    assert titles[-3:] == ["## 10. Convergence of the automotive slice",
                           "## 11. Retries of the automotive slice", "## 12. Scope"]


def test_slice_second_looks_that_disagree_with_n1_fail(study, tmp_path):
    study_files(tmp_path, [CORNER])
    parts = {ARC: part(11), "capacitance pad": part(1), "diode current": part(1),
             f"{ARC} second look": part(2)}
    table_file(tmp_path, CORNER, parts=parts)
    table_file(tmp_path, OTHER)
    with pytest.raises(study.StudyError, match="budgets 2 second looks and its N1 summary holds 0"):
        study.slice_record(tmp_path)
