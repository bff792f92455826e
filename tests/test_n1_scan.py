# ------------------------------------------------------------------------------
# tests/test_n1_scan.py  N1 transit-time scan on made-up and real runs
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from slipr import netlist, scan, spice
from slipr.checks import diode_bias
from slipr.checks.diode_bias import DiodeBiasError

CELL     = "sg13g2_IOPadInOut30mA"
DECK     = "pad_to_p2c_combinational slew 0.12 ns"

# One value of each table at one load, first run as the log prints it
VALUES   = [("delay_rise_0", "cell_rise", 0.24), ("delay_fall_0", "cell_fall", 0.24),
            ("slew_rise_0", "rise_transition", 0.24), ("slew_fall_0", "fall_transition", 0.24)]
FIRST    = {"delay_rise_0": 2.233841e-10, "delay_fall_0": 5.886554e-10,
            "slew_rise_0": 3.60374e-10, "slew_fall_0": 3.173666e-10}

# Moves of cell_fall at the kit's tt, each scaled down by the divisor
KIT_MOVE = 0.348e-12


# ==============================================================================
# Made-up scan points
# ==============================================================================

def points(moves=None, failures=None, growth=None):
    """Reference and scan results, each value moving in proportion to tt

    moves gives a value's move at the kit's tt, growth a factor on the move
    at one divisor, failures a failure text at one divisor.
    """
    moves = moves or {"delay_fall_0": KIT_MOVE, "delay_rise_0": 1.9e-15,
                      "slew_rise_0": -0.96e-15, "slew_fall_0": 0.0297e-12}
    growth = growth or {}
    failures = failures or {}
    out = []
    for divisor in (None,) + scan.DIVISORS:
        if divisor in failures:
            out.append((divisor, {"_failed": failures[divisor]}))
            continue
        result = {"_waves": {}, "_waves_at": {}}
        for name, _, _ in VALUES:
            # Waveform values carry digits past the log's
            base = FIRST[name] + 0.3e-16
            step = 0.0 if divisor is None else moves[name] / divisor * growth.get(divisor, 1.0)
            result["_waves"][name] = base + step
            result["_waves_at"][name] = 4.6e-10
            result[name] = float(f"{base + step:.6e}")
        out.append((divisor, result))
    return out


def judged(**kwargs):
    return diode_bias.scan_look(DECK, VALUES, FIRST, points(**kwargs))


# ==============================================================================
# Verdicts
# ==============================================================================

def test_proportional_scan_passes_on_its_scaled_move():
    item = judged()
    assert item["passes"] and item["verdict"] == "pass"
    assert item["scaled"]["value"] == "cell_fall"
    assert item["scaled"]["move_s"] == pytest.approx(KIT_MOVE, rel=1e-6)
    assert [p["divisor"] for p in item["points"]] == [None, 10000, 1000, 100]
    assert item["points"][3]["largest"]["move_s"] == pytest.approx(KIT_MOVE / 100, rel=1e-6)


@pytest.mark.parametrize("factor, holds", [(1.99, True), (2.01, False), (1 / 1.99, True),
                                           (1 / 2.01, False)],
                         ids=["inside-fast", "past-fast", "inside-slow", "past-slow"])
@pytest.mark.parametrize("decade", ["first", "second"])
def test_proportion_either_side_of_a_factor_of_two(decade, factor, holds):
    # The middle point moves to break the first decade one way and the second the other
    if decade == "first":
        growth = {1000: factor, 100: factor}
    else:
        growth = {100: factor}
    item = judged(growth=growth)
    assert item["passes"] is holds
    if not holds:
        assert item["verdict"] == "not in proportion"
        assert "grows" in item["reason"] and "not within 2 of 10" in item["reason"]


@pytest.mark.parametrize("order", ["rise-larger", "fall-larger"])
def test_largest_scaled_move_picked_in_both_orders(order):
    big, small = 0.9e-12, 0.2e-12
    rise, fall = (big, small) if order == "rise-larger" else (small, big)
    item = judged(moves={"delay_rise_0": rise, "delay_fall_0": fall,
                         "slew_rise_0": 1e-15, "slew_fall_0": 1e-15})
    assert item["passes"]
    assert item["scaled"]["value"] == ("cell_rise" if order == "rise-larger" else "cell_fall")
    assert item["scaled"]["move_s"] == pytest.approx(big, rel=1e-6)


@pytest.mark.parametrize("kit_move, passes", [(0.999e-12, True), (1.001e-12, False)])
def test_scaled_move_either_side_of_the_allowance(kit_move, passes):
    item = judged(moves={"delay_rise_0": 1e-15, "delay_fall_0": kit_move,
                         "slew_rise_0": 1e-15, "slew_fall_0": 1e-15})
    assert item["passes"] is passes
    if not passes:
        assert item["verdict"] == "moved"


def test_scan_point_that_does_not_converge_fails():
    item = judged(failures={1000: "ngspice reported in deck.log: Timestep too small"})
    assert not item["passes"] and item["verdict"] == "did not converge"
    assert "tt divided by 1000" in item["reason"] and "Timestep too small" in item["reason"]


def test_reference_that_does_not_converge_fails():
    item = judged(failures={None: "ngspice reported in deck.log: condition met: stop"})
    assert item["verdict"] == "did not converge" and "reference" in item["reason"]


def test_move_below_the_resolution_is_undecided():
    # A value that does not move at all can't show its growth
    item = judged(moves={"delay_rise_0": 0.0, "delay_fall_0": KIT_MOVE,
                         "slew_rise_0": 1e-15, "slew_fall_0": 1e-15})
    assert not item["passes"] and item["verdict"] == "unresolved"
    assert "cell_rise" in item["reason"]


def test_move_just_past_the_resolution_is_resolved():
    resolution = scan.resolution(4.6e-10)
    small = 1.01 * resolution * 10000
    item = judged(moves={"delay_rise_0": small, "delay_fall_0": KIT_MOVE,
                         "slew_rise_0": 1e-15, "slew_fall_0": 1e-15})
    assert item["verdict"] != "unresolved"


def test_reference_that_is_not_the_first_run_fails():
    found = points()
    found[0][1]["delay_fall_0"] = FIRST["delay_fall_0"] + 3e-16
    item = diode_bias.scan_look(DECK, VALUES, FIRST, found)
    assert item["verdict"] == "reference differs"


def test_waveform_that_disagrees_with_the_log_fails():
    found = points()
    found[2][1]["_waves"]["slew_fall_0"] += 2e-16
    item = diode_bias.scan_look(DECK, VALUES, FIRST, found)
    assert item["verdict"] == "waveform differs" and "slew_fall_0" in item["reason"]


@pytest.mark.parametrize("drop", [None, 100])
def test_missing_scan_point_fails(drop):
    found = [point for point in points() if point[0] != drop]
    with pytest.raises(DiodeBiasError, match="scan holds points"):
        diode_bias.scan_look(DECK, VALUES, FIRST, found)


def test_missing_or_garbled_value_fails():
    found = points()
    found[3][1]["delay_fall_0"] = "5.9e-10x"
    with pytest.raises(DiodeBiasError, match="delay_fall_0"):
        diode_bias.scan_look(DECK, VALUES, FIRST, found)


def test_unreadable_deck_keeps_the_arc_out():
    item = diode_bias.scan_look(DECK, VALUES, FIRST, [], unread="no trig and targ measure")
    assert not item["passes"] and item["verdict"] == "cannot run"


# ==============================================================================
# Look, row and note
# ==============================================================================

def look_of(item):
    repeat = {"_failed": "ngspice reported in deck.log: 1 : condition met: stop  after 5000",
              "_stopped": True}
    return diode_bias.look(DECK, [], [], VALUES, FIRST, repeat, item)


def test_passing_scan_passes_the_stopped_look():
    look = look_of(judged())
    assert look["passes"] and not look["converged"]
    note = diode_bias.scan_note([look["scan"]])
    assert "not a run of the kit's card" in note and "cell_fall 0.348 ps" in note


@pytest.mark.parametrize("kwargs, stated", [
    ({"failures": {100: "Timestep too small"}}, "transit-time scan did not converge"),
    ({"growth": {100: 3.0}}, "transit-time scan not in proportion"),
    ({"moves": {"delay_rise_0": 1e-15, "delay_fall_0": 1.3e-12, "slew_rise_0": 1e-15,
                "slew_fall_0": 1e-15}}, "transit-time scan moves cell_fall 1.3 ps"),
])
def test_row_states_the_scan_verdict(kwargs, stated):
    look = look_of(judged(**kwargs))
    assert not look["passes"]
    figures = {"judged_v": 0.327, "judged_at": "x", "share": None, "second_look": [look]}
    listed = diode_bias.listed_text(figures)
    assert listed == ["N1 forward bias 327 mV", stated]
    assert diode_bias.listed_figures(f"left out: {', '.join(listed)}; the scan ran") == listed
    assert "transit-time scan" in diode_bias.look_failure(look)


def test_report_prints_every_scan_point():
    lines = "\n".join(diode_bias.look_report([look_of(judged())]))
    for tag in ("reference, tt removed", "tt divided by 10000", "tt divided by 1000",
                "tt divided by 100 "):
        assert tag in lines
    assert "resting on a scaled move, not a run of the kit's card" in lines
    assert "+3.4800e-03 ps" in lines


# ==============================================================================
# Decks and waveforms
# ==============================================================================

TWO_LOADS = """set num_threads=1
stop after 5000
tran 1e-12 8e-9 0 1e-12
meas tran delay_rise_0 trig v(pad) val=1.65 rise=1 targ v(p2c) val=0.6 rise=1
meas tran slew_fall_0 trig v(p2c) val=1.08 fall=1 targ v(p2c) val=0.12 fall=1
print forward_0_0
destroy all
tran 1e-12 8e-9 0 1e-12
meas tran delay_rise_1 trig v(pad) val=1.65 rise=1 targ v(p2c) val=0.6 rise=1
destroy all
.endc
"""


def test_wave_deck_writes_each_transient_once():
    deck, names = scan.wave_deck(TWO_LOADS)
    assert names == ["wave_0.txt", "wave_1.txt"]
    assert deck.count("wrdata wave_0.txt v(pad) v(p2c)\ndestroy all") == 1
    assert deck.count("wrdata wave_1.txt v(pad) v(p2c)\ndestroy all") == 1
    assert "set numdgt=15\nset wr_singlescale\n" in deck
    assert deck.replace("set numdgt=15\nset wr_singlescale\n", "").replace(
        "wrdata wave_0.txt v(pad) v(p2c)\n", "").replace("wrdata wave_1.txt v(pad) v(p2c)\n", "") \
        == TWO_LOADS


@pytest.mark.parametrize("deck", [
    "set num_threads=1\ntran 1 2\nmeas tran held find v(pad) at=1n\ndestroy all\n",
    "set num_threads=1\ntran 1 2\n",
    "tran 1 2\nmeas tran d trig v(a) val=1 rise=1 targ v(b) val=1 rise=1\ndestroy all\n",
], ids=["find-measure", "no-destroy", "no-head"])
def test_deck_the_scan_cannot_read_fails(deck):
    with pytest.raises(scan.ScanError):
        scan.wave_deck(deck)


def test_crossing_against_closed_form():
    # 0 to 1 V over 1 ns crosses 0.5 V at 0.5 ns, and 1 to 0 V over 2 to 2.5 ns at 2.25 ns
    time = np.array([0.0, 1e-9, 2e-9, 2.5e-9])
    volts = np.array([0.0, 1.0, 1.0, 0.0])
    assert scan.crossing(time, volts, 0.5, "rise", 1) == pytest.approx(0.5e-9, rel=1e-15)
    assert scan.crossing(time, volts, 0.5, "fall", 1) == pytest.approx(2.25e-9, rel=1e-15)
    with pytest.raises(scan.ScanError, match="rise crossing 2"):
        scan.crossing(time, volts, 0.5, "rise", 2)


def test_evaluate_takes_each_measure_from_the_wave():
    # Straight segments put pad at 1.65 V at 0.5 ns, p2c at 0.6 V at 1.5 ns on
    # the way up, and at 1.08 and 0.12 V at 2.1 and 2.9 ns on the way down
    (block, _) = scan.measures(TWO_LOADS)
    text = "\n".join(["0 0 0", "1e-9 3.3 0", "2e-9 3.3 1.2", "3e-9 3.3 0"])
    found = scan.evaluate(block, text)
    assert found["delay_rise_0"] == pytest.approx(1.0e-9, rel=1e-12)
    assert found["slew_fall_0"] == pytest.approx(0.8e-9, rel=1e-12)
    assert found["delay_rise_0_at"] == pytest.approx(1.5e-9, rel=1e-12)


def test_measure_with_no_crossing_fails():
    (block, _) = scan.measures(TWO_LOADS)
    flat = "\n".join(["0 0 0", "1e-9 3.3 0", "2e-9 3.3 0"])
    with pytest.raises(scan.ScanError, match="rise crossing 1 of 0.6 V not found"):
        scan.evaluate(block, flat)


@pytest.mark.parametrize("text, match", [
    ("0 0 1\n1e-9 x 1\n", "unparsed waveform line"),
    ("0 0\n1e-9 1\n", "columns"),
    ("", "no line"),
    ("0 0 1\n0 1 1\n", "does not increase"),
    ("0 0 1\n1e-9 nan 1\n", "non-finite"),
], ids=["garbled", "columns", "empty", "time", "nan"])
def test_garbled_waveform_fails(text, match):
    with pytest.raises(scan.ScanError, match=match):
        scan.read_wave(text, 2)


def test_garbled_log_of_a_scan_run_fails():
    results, failures, _ = spice.parse_log("delay_fall_0 = 5.88655x-10\n")
    assert failures and "garbled number" in failures[0]


# ==============================================================================
# Cards with tt divided
# ==============================================================================

def card_params(text, name):
    match = re.search(rf"^\.MODEL\s+{name}\s+D\s*\((.*?)\)", text, re.M | re.I | re.S)
    return dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)))


@pytest.mark.parametrize("divisor", scan.DIVISORS)
def test_scaled_cards_divide_tt_alone(divisor):
    kit_text = netlist.kit.diode_cards().read_text()
    ours = netlist.scaled_cards(divisor)
    for kit_name in netlist.CARD_NAMES:
        theirs = card_params(kit_text, kit_name)
        mine = card_params(ours, f"slipr_{kit_name}_tt{divisor:g}")
        assert float(mine.pop("tt")) == pytest.approx(float(theirs.pop("tt")) / divisor, rel=1e-6)
        assert mine == theirs


def test_scaled_render_puts_every_dantenna_on_the_divided_card():
    text = netlist.render(CELL, divisor=100)
    swapped = netlist.render(CELL)
    assert "slipr_dantenna " not in text and " slipr_dantenna_tt100 " in text
    assert text.count("slipr_dantenna_tt100 l=") == swapped.count("slipr_dantenna l=")
    assert text.count(" dpantenna ") == swapped.count(" dpantenna ")


def test_divisor_not_above_one_fails():
    with pytest.raises(netlist.NetlistError, match="not above 1"):
        netlist.scaled_cards(1)


# ==============================================================================
# One real scan point against ngspice's own measure
# ==============================================================================

@pytest.mark.spice
def test_waveform_measure_matches_ngspice(tmp_path):
    deck = """* rc edge
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 1e-12 6e-9 0 1e-12
meas tran delay_rise_0 trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
destroy all
.endc
.end
"""
    text, names = scan.wave_deck(deck)
    result = spice.run(tmp_path / "run", text, {}, ["delay_rise_0"], read=tuple(names))
    (block,) = scan.measures(text)
    found = scan.evaluate(block, result["_file"][0])
    assert abs(found["delay_rise_0"] - result["delay_rise_0"]) <= \
        diode_bias.log_unit(result["delay_rise_0"])
    # After a 1 ns ramp into 1 ns of RC the output is 1 - (e - 1) exp(-t / 1 ns),
    # which crosses 0.5 V at ln(2 (e - 1)) ns, 0.73447 ns after the input's 0.5 ns
    assert found["delay_rise_0"] == pytest.approx((math.log(2 * (math.e - 1)) - 0.5) * 1e-9,
                                                   rel=2e-3)


# ==============================================================================
# Through the characteriser, on made-up runs
# ==============================================================================

STOPPED = "ngspice reported in deck.log: 1 : condition met: stop  after 5000"


@pytest.fixture
def stopped(runs, monkeypatch):
    """Made-up runs whose repeat stops at its count, and made-up scan points"""
    from slipr import characterise
    runs.repeat = spice.SpiceError("runs/p2c", STOPPED, stopped=True)
    runs.scans = []
    runs.scan_failures = {}

    def run_scan(job):
        runs.scans.append(job)
        divisor = None if job["name"].endswith("reference") else \
            int(job["name"].rsplit("tt", 1)[1])
        if divisor in runs.scan_failures:
            return {"_failed": runs.scan_failures[divisor], "_seconds": 0.0, "_attempts": 1,
                    "_retries": []}
        out = {"_seconds": 0.0, "_attempts": 1, "_retries": [], "_waves": {}, "_waves_at": {}}
        for name in job["required"]:
            if name.startswith("forward_"):
                out[job["rename"].get(name, name)] = QUIET_BIAS
                continue
            renamed = job["rename"].get(name, name)
            step = 0.0 if divisor is None else KIT_MOVE / divisor
            out[renamed] = float(f"{runs.value + step:.6e}")
            out["_waves"][renamed] = runs.value + step
            out["_waves_at"][renamed] = 1e-9
        return out

    monkeypatch.setattr(characterise, "run_scan", run_scan)
    return runs


QUIET_BIAS = 0.1


@pytest.fixture
def runs(monkeypatch):
    import test_n1_second_look as second
    made_up = second.Runs()
    from slipr import characterise

    def run_all(function, job_list, label, workers_count=None, **kwargs):
        made_up.labels.append(label)
        return [function(job) for job in job_list]

    monkeypatch.setattr(characterise.jobs, "run_all", run_all)
    monkeypatch.setattr(characterise, "run_job", made_up.result)
    return made_up


def test_stopped_repeat_takes_a_scan_that_writes_the_arc(tmp_path, stopped):
    from slipr import characterise, corners, liberty
    corner = corners.parse("tt_1p20V_3p30V_25C")
    data = characterise.characterise(CELL, corner, tmp_path)
    assert [job["name"].rsplit(" ", 1)[1] for job in stopped.scans] == \
        ["reference", "tt10000", "tt1000", "tt100"]
    reference, *divided = stopped.scans
    assert "slipr_dantenna l=" in reference["files"]["dut.sp"]
    for job, divisor in zip(divided, scan.DIVISORS):
        assert f"slipr_dantenna_tt{divisor} l=" in job["files"]["dut.sp"]
        assert "stop after 5000" in job["make"]() and "wrdata wave_0.txt" in job["make"]()
    assert stopped.labels[-1] == f"{CELL} {corner.name} transit-time scan"
    arc = data["arcs"]["pad_to_p2c_combinational"]
    assert "not a run of the kit's card" in arc["note"]
    (look,) = data["n1"]["second_look"]
    assert look["passes"] and look["scan"]["verdict"] == "pass"
    assert data["budget"]["parts"]["pad_to_p2c_combinational transit-time scan"]["decks"] == 4
    figures = data["n1"]["parts"]["pad_to_p2c_combinational"]
    assert figures["judged_v"] < diode_bias.FORWARD_LIMIT_V
    assert figures["second_look"][0]["scan"]["verdict"] == "pass"
    text = liberty.write_library(data, tmp_path / "out.lib").read_text()
    assert "/* N1 passed by a transit-time scan, not a run of the kit's card" in text


def test_scan_point_that_fails_keeps_the_arc_out(tmp_path, stopped):
    from slipr import characterise, corners
    stopped.scan_failures = {100: "ngspice reported in deck.log: Timestep too small"}
    data = characterise.characterise(CELL, corners.parse("tt_1p20V_3p30V_25C"), tmp_path)
    entry = data["left_out"]["pad_to_p2c_combinational"]
    assert diode_bias.listed_text(entry["figures"])[-1] == "transit-time scan did not converge"
    assert "note" not in entry["table"]


def test_repeat_that_fails_otherwise_takes_no_scan(tmp_path, stopped):
    from slipr import characterise, corners
    stopped.repeat = spice.SpiceError("runs/p2c", "ngspice reported in deck.log: Timestep too small",
                                      timestep=True)
    data = characterise.characterise(CELL, corners.parse("tt_1p20V_3p30V_25C"), tmp_path)
    assert stopped.scans == []
    assert "pad_to_p2c_combinational" in data["left_out"]


def test_scan_figures_from_waveforms_go_into_a_table_file():
    # Waveform values come from numpy, and the table file is JSON
    import json
    found = points()
    for _, result in found:
        result["_waves"] = {name: np.float64(value) for name, value in result["_waves"].items()}
    item = diode_bias.scan_look(DECK, VALUES, FIRST, found)
    assert item["passes"]
    json.dumps(item)
    assert type(scan.crossing(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "rise", 1)) is float


def test_scan_run_takes_its_measures_from_the_waveform(monkeypatch):
    from slipr import characterise
    deck = TWO_LOADS.split("tran 1e-12 8e-9 0 1e-12\nmeas tran delay_rise_1")[0] + ".endc\n"
    (block,) = scan.measures(deck)
    text = "\n".join(["0 0 0", "1e-9 3.3 0", "2e-9 3.3 1.2", "3e-9 3.3 0"])
    monkeypatch.setattr(characterise, "run_job", lambda job: {"delay_rise_0": 1.0e-9,
                                                              "_file": (text,)})
    job = {"measures": [block], "rename": {"delay_rise_0": "delay_rise_7"}}
    result = characterise.run_scan(job)
    assert result["_waves"]["delay_rise_7"] == pytest.approx(1.0e-9, rel=1e-12)
    assert result["_waves_at"]["delay_rise_7"] == pytest.approx(1.5e-9, rel=1e-12)
    assert result["delay_rise_7"] == 1.0e-9 and "_file" not in result
