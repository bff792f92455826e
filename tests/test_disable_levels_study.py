# ------------------------------------------------------------------------------
# tests/test_disable_levels_study.py  Share measures and interpolation of the study
# ------------------------------------------------------------------------------

import re

import pytest

from slipr import arcs, corners, decks, kit, netlist

CELL   = "sg13g2_IOPadTriOut16mA"
CORNER = corners.parse("ff_1p65V_3p60V_m40C")

# Made-up times in ns at 10% to 90%, falling as the share rises
TIMES  = [1.9, 1.8, 1.7, 1.6, 1.5, 1.4, 1.3, 1.2, 1.1]


@pytest.fixture(scope="module")
def study(study_script):
    return study_script("disable_levels")


@pytest.fixture(scope="module")
def deck():
    plan = arcs.plan(CELL)
    arc = next(arc for arc in plan.arcs if arc.timing_type == "three_state_disable")
    subckts = netlist.kit_subckts()
    made, _, _, _ = decks.disable_deck(plan, arc, arc.slews[0], CORNER, kit.header(),
                                       netlist.diodes(CELL, subckts))
    return made


def measures(text, edge):
    return re.findall(rf"^meas tran (level_\d+_{edge}) ", text, re.M)


def result_of(study):
    """Run results holding every share measure"""
    result = {f"delay_{edge}": 1.9e-9 for edge in study.EDGES}
    result.update({f"slew_{edge}": 0.8e-9 for edge in study.EDGES})
    for edge in study.EDGES:
        result.update({study.level_name(edge, p): t * 1e-9 for p, t in zip(study.SHARES_PCT, TIMES)})
    return result


# ==============================================================================
# Deck edit
# ==============================================================================

def test_nine_measures_added_per_edge(study, deck):
    edited = study.add_levels(deck)
    for edge in study.EDGES:
        assert measures(deck, edge) == []
        assert measures(edited, edge) == study.level_names(edge)
        assert len(study.level_names(edge)) == 9
        assert f"val=$share_50_{edge} {edge}=1" in edited
        assert f"let share_50_{edge} = 0.5 * i(vsense)" in edited

    # The product's own lines stay as they were
    assert [line for line in edited.splitlines() if not re.search(r"level_\d+|share_\d+", line)] \
        == deck.splitlines()


def test_missing_anchor_fails(study, deck):
    for anchor in ("meas tran delay_fall ", "let ninety_rise = ", "set ninety_fall = "):
        broken = "\n".join(line for line in deck.splitlines() if not line.startswith(anchor))
        with pytest.raises(study.StudyError, match=f"0 lines starting '{anchor}', not one"):
            study.add_levels(broken)


def test_share_other_than_ten_percent_fails(study, deck):
    with pytest.raises(study.StudyError, match="is not 10% of a current"):
        study.add_levels(deck.replace("let tenth_rise = 0.1 *", "let tenth_rise = 0.2 *"))


# ==============================================================================
# Shares
# ==============================================================================

def test_share_by_hand(study, monkeypatch):
    monkeypatch.setattr(study, "SHARES_PCT", (30, 40, 50))
    assert study.crossing([1.0, 1.2, 1.4], 1.3) == pytest.approx(45.0)


def test_share_on_a_falling_current(study):
    # 1.45 ns lies halfway between the 50% and 60% times
    assert study.crossing(TIMES, 1.45) == pytest.approx(55.0)
    assert study.crossing(TIMES, 1.9) == pytest.approx(10.0)
    assert study.crossing(TIMES, 1.1) == pytest.approx(90.0)


def test_kit_value_outside_the_span_has_none(study):
    assert study.crossing(TIMES, 2.0) is None
    assert study.crossing(TIMES, 1.0) is None
    assert study.outside(TIMES, 2.0) == "after the 10% point"
    assert study.outside(TIMES, 1.0) == "before the 90% point"


def test_times_out_of_order_fail(study):
    with pytest.raises(study.StudyError, match="not in order"):
        study.crossing([1.9, 1.8, 1.85, 1.6, 1.5, 1.4, 1.3, 1.2, 1.1], 1.7)


def test_least_and_greatest_in_both_orders(study):
    for values in ([40.0, 60.0], [60.0, 40.0], [None, 60.0, 40.0]):
        assert study.extremes(values) == (40.0, 60.0)
    assert study.extremes([None, None]) == (None, None)


def test_straight_fall_estimate(study):
    # Medians 400 ps offset and 800 ps fall, half the fall above the 10% point
    assert study.straight_fall([0.3, 0.4, 0.5], [0.8, 0.7, 0.9]) == pytest.approx(50.0)


# ==============================================================================
# Results
# ==============================================================================

def test_missing_measure_fails(study):
    entry = {"cell": CELL, "corner": CORNER.name, "kit_corner": CORNER.kit_name, "slew": 0.02,
             "index": 0, "job": {"name": f"{CELL} {CORNER.name} slew 0.02"}}
    result = dict(result_of(study), _seconds=1.0, _attempts=1, _retries=[])
    record = study.record_of(entry, result)
    assert record["edges"]["fall"]["times"] == pytest.approx(TIMES)

    del result["level_70_fall"]
    with pytest.raises(study.StudyError, match="slew 0.02: results lack level_70_fall"):
        study.record_of(entry, result)


def test_failed_run_keeps_no_values(study):
    entry = {"cell": CELL, "corner": CORNER.name, "kit_corner": CORNER.kit_name, "slew": 0.02,
             "index": 0, "job": {"name": "failed run"}}
    record = study.record_of(entry, {"_error": "ngspice exited with 1", "_seconds": 1.0,
                                     "_attempts": 3, "_retries": []})
    assert record["edges"] is None
    kit_tables = {(CELL, CORNER.kit_name): {edge: {"values": [1.5], "spread_ps": 0.0}
                                            for edge in study.EDGES}}
    rows = study.slew_rows([record], kit_tables)
    assert all(row["failed"] and "share" not in row for row in rows)
    entry, _ = study.summary(rows)
    assert entry["failed"] == 1 and entry["least"] is None and entry["estimate"] is None


def test_report_names_a_failed_run(study):
    good = {"cell": CELL, "corner": CORNER.name, "kit_corner": CORNER.kit_name, "slew": 0.02,
            "index": 0, "job": {"name": f"{CELL} {CORNER.name} slew 0.02"}}
    bad = dict(good, slew=0.1, index=1, job={"name": f"{CELL} {CORNER.name} slew 0.1"})
    records = [study.record_of(good, dict(result_of(study), _seconds=2.0, _attempts=1, _retries=[])),
               study.record_of(bad, {"_error": "ngspice exited with 1", "_seconds": 1.0,
                                     "_attempts": 3, "_retries": []})]
    kit_tables = {(CELL, CORNER.kit_name): {edge: {"values": [1.45, 1.45], "spread_ps": 0.0}
                                            for edge in study.EDGES}}
    rows = study.slew_rows(records, kit_tables)
    entries = study.summary(rows)
    context = {"commit": "abc1234", "changed": [], "ngspice": "45", "workers": 2, "cores": 8,
               "wall_s": 3.0, "runs": 4}
    text = study.report(records, rows, entries, kit_tables, context)
    assert f"- {CELL} {CORNER.name} slew 0.1: `ngspice exited with 1`" in text
    row, = [line for line in text.split("## 3.")[1].split("## 4.")[0].splitlines()
            if line.startswith(f"| {CELL} ") and "| fall " in line]
    assert [c.strip() for c in row.split("|")[4:8]] == ["55.0", "55.0", "0", "1"]
    assert "| Core-seconds        | 3.0 " in text
