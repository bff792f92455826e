# ------------------------------------------------------------------------------
# tests/test_convergence_study.py  Helpers of the convergence study script
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "study" / "convergence.py"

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

FIGURES_KIT     = {"delay_rise": 0.0313, "delay_fall": 0.7400, "slew_rise": 0.1520, "slew_fall": 0.1842}
FIGURES_SWAPPED = {"delay_rise": 0.0310, "delay_fall": 0.7400, "slew_rise": 0.1600, "slew_fall": 0.1842}


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("convergence", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def result(cell, temp, cards, converged, figures=None, outcome="converged", failure=None):
    return {
        "cell": cell, "temp": temp, "cards": cards, "folder": "build/study/convergence/x",
        "converged": converged, "outcome": outcome, "failure": failure,
        "error": None if converged else "ngspice exited with 1",
        "figures": figures or {}, "points": 608 if converged else 407, "seconds": 0.5,
    }


def context():
    return {
        "commit":     "abc1234",
        "changed":    [],
        "header":     {"input_threshold_pct_rise": 50.0, "slew_lower_threshold_pct_rise": 10.0,
                       "slew_upper_threshold_pct_rise": 90.0, "slew_derate_from_library": 1.0},
        "probe":      {"version": "45", "itl5": "Warning: option itl5 is currently unsupported."},
        "bound":      100000,
        "conditions": {"sg13g2_IOPadIn": {"related_pin": "pad", "pin": "p2c",
                                          "slew": 0.6, "load": 0.096}},
        "kit_tt_ns":  700.9,
    }


# ==============================================================================
# Study decks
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
# Report
# ==============================================================================

def test_difference_in_percent(study):
    assert study.difference_pct(1.01, 1.0) == pytest.approx(1.0)
    assert study.difference_pct(0.5, 1.0) == pytest.approx(-50.0)


def test_differences_need_both_card_sets(study):
    results = [
        result("sg13g2_IOPadIn", -40, "kit",     True,  FIGURES_KIT),
        result("sg13g2_IOPadIn", -40, "swapped", True,  FIGURES_SWAPPED),
        result("sg13g2_IOPadIn", 25,  "kit",     False, outcome="timestep too small at 5.491 ns"),
        result("sg13g2_IOPadIn", 25,  "swapped", True,  FIGURES_SWAPPED),
    ]
    rows = study.differences(results)
    assert [(row["cell"], row["temp"]) for row in rows] == [("sg13g2_IOPadIn", -40)]
    assert rows[0]["pct"]["slew_rise"] == pytest.approx(-5.0)


def test_report_sections_and_rows(study):
    results = [
        result("sg13g2_IOPadIn", -40, "kit",     True,  FIGURES_KIT),
        result("sg13g2_IOPadIn", -40, "swapped", True,  FIGURES_SWAPPED),
        result("sg13g2_IOPadIn", 25,  "kit",     False, outcome="timestep too small at 5.491 ns",
               failure="doAnalyses: TRAN:  Timestep too small; time = 5.49126e-09"),
    ]
    text = study.report(results, context())
    titles = [line for line in text.splitlines() if line.startswith("## ")]
    assert titles[0] == "## 1. Design"
    assert [title.split()[1] for title in titles] == [f"{n}." for n in range(1, len(titles) + 1)]
    assert "`python3 study/convergence.py` at commit abc1234" in text
    assert "2 of 3 runs converged" in text
    assert "| timestep too small at 5.491 ns |" in text
    assert "-5.0000" in text
    assert "sg13g2_IOPadOut4mA has no comparison at -40 C" in text
    assert "$PDK_ROOT/ihp-sg13g2" in text
    assert re.search(r"[\s(`]/\w", text) is None


def test_table_columns_aligned(study):
    lines = study.table(["Cell", "Seconds"], [["sg13g2_IOPadIn", "0.50"], ["x", "121.03"]]).splitlines()
    assert len({len(line) for line in lines}) == 1
