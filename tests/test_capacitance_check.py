# ------------------------------------------------------------------------------
# tests/test_capacitance_check.py  Check C1, decks, figures and bounds
# ------------------------------------------------------------------------------

import dataclasses
import json
import math

import numpy as np
import pytest

from slipr import arcs, corners, decks, kit, netlist, spice
from slipr.checks import capacitance
from slipr.checks.capacitance import CapacitanceCheckError

CORNER   = corners.parse(corners.DEFAULT)
IN_CELL  = "sg13g2_IOPadIn"
OUT_CELL = "sg13g2_IOPadOut4mA"

# Junction law of the integration and diode tests
CJ0_PF   = 1.0
VJ       = 0.8
GRADING  = 0.5

# Latch node levels of the output pad's fake logs, both latches 3.3 V to 0 V
LEVELS = [(3.3, 0.0), (3.3, 0.0)]


def ac_log(values_f, latch_f=(), levels=()):
    """ngspice log text of echoed capacitances in farads and latch levels in volts."""
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
    lines += [f"cap_ac_{k} = {value}" for k, value in enumerate(values_f)]
    lines += [f"cap_latch_{k} = {value}" for k, value in enumerate(latch_f)]
    for k, (start, end) in enumerate(levels):
        lines += [f"level_start_{k} = {start}", f"level_end_{k} = {end}"]
    return "\n".join(lines) + "\n"


def write_table(build, cell, entry):
    path = build / "tables" / CORNER.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"cell": cell, "corner": CORNER.name, "arcs": {}, "capacitance": entry}
    path.write_text(json.dumps(data))
    return path


def row(rise, fall, small, pin="pad"):
    return {"cell": IN_CELL, "pin": pin, "rise": rise, "fall": fall, "small_signal": small}


def job(folder, points, cell=IN_CELL, latch_points=capacitance.LATCH_POINTS, dut="* dut\n"):
    plan = arcs.plan(cell)
    return {"folder": str(folder), "files": {"dut.sp": dut}, "plan": plan, "pin": plan.pins[0],
            "corner": CORNER, "bias_points": points, "latch_points": latch_points}


def junction_pf(volts):
    return CJ0_PF / (1.0 + volts / VJ) ** GRADING


def junction_mean_pf(swing):
    """Closed form of the junction law integrated from 0 V to swing, over swing."""
    area = CJ0_PF * VJ / (1.0 - GRADING) * ((1.0 + swing / VJ) ** (1.0 - GRADING) - 1.0)
    return area / swing


# ==============================================================================
# Bound and worst edge
# ==============================================================================

@pytest.mark.parametrize("share, fails", [(1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)])
def test_bound(share, fails):
    rows, misses = capacitance.judge([row(0.1 * share, 0.1, 0.1)])
    assert bool(misses) == fails
    assert rows[0]["worst_edge"] == "rise"
    if fails:
        assert "rise capacitance" in misses[0]
        assert "beyond 5%" in misses[0]


@pytest.mark.parametrize("rise_pct, fall_pct, worst", [
    (3.0, -4.5, "fall"),
    (4.5, -3.0, "rise"),
    (-4.0, 2.0, "rise"),
    (2.0, -4.0, "fall"),
])
def test_worst_of_rise_and_fall(rise_pct, fall_pct, worst):
    rows, misses = capacitance.judge([row(1 + rise_pct / 100, 1 + fall_pct / 100, 1.0)])
    assert misses == []
    assert rows[0]["worst_edge"] == worst
    expected = rise_pct if worst == "rise" else fall_pct
    assert rows[0]["worst_pct"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("rise, fall, edge", [(1.02, 1.07, "fall"), (1.07, 1.02, "rise")])
def test_miss_names_worst_edge(rise, fall, edge):
    _, misses = capacitance.judge([row(rise, fall, 1.0)])
    assert len(misses) == 1
    assert misses[0].startswith(f"C1 {IN_CELL} pad: {edge} capacitance")
    assert "+7.00%" in misses[0]


def test_difference_against_the_small_signal_figure():
    # 0.105 against 0.100 is 5% of the small-signal figure, not of the charge figure
    assert capacitance.difference_pct(0.105, 0.100) == pytest.approx(5.0, rel=1e-12)


# ==============================================================================
# Charge figures from the tables
# ==============================================================================

def test_charge_figures_read(tmp_path):
    path = write_table(tmp_path, IN_CELL, {"pad": {"rise_capacitance": 0.1115, "fall_capacitance": 0.1116}})
    figures = capacitance.charge_figures(path, ["pad"])
    assert figures == {"pad": {"rise": 0.1115, "fall": 0.1116}}


def test_no_table_file(tmp_path):
    with pytest.raises(CapacitanceCheckError, match="table file missing"):
        capacitance.charge_figures(tmp_path / "tables" / "none.json", ["pad"])


def test_table_file_not_json(tmp_path):
    path = write_table(tmp_path, IN_CELL, {})
    path.write_text("{ not json")
    with pytest.raises(CapacitanceCheckError, match="not JSON"):
        capacitance.charge_figures(path, ["pad"])


def test_no_capacitance_for_pin(tmp_path):
    path = write_table(tmp_path, IN_CELL, {"c2p": {"rise_capacitance": 0.04, "fall_capacitance": 0.04}})
    with pytest.raises(CapacitanceCheckError, match="no capacitance for pin pad"):
        capacitance.charge_figures(path, ["pad"])


def test_no_fall_capacitance(tmp_path):
    path = write_table(tmp_path, IN_CELL, {"pad": {"rise_capacitance": 0.1115}})
    with pytest.raises(CapacitanceCheckError, match="no fall_capacitance"):
        capacitance.charge_figures(path, ["pad"])


@pytest.mark.parametrize("value", ["0.1115", None, True, [0.1], float("nan"), float("inf"), 0.0, -0.1])
def test_garbled_charge_figure(tmp_path, value):
    path = write_table(tmp_path, IN_CELL, {"pad": {"rise_capacitance": value, "fall_capacitance": 0.1116}})
    with pytest.raises(CapacitanceCheckError, match="pad rise_capacitance"):
        capacitance.charge_figures(path, ["pad"])


# ==============================================================================
# Capacitances from the log
# ==============================================================================

def test_log_read_in_pf(tmp_path, fake_ngspice):
    fake_ngspice(ac_log(["1.1E-13", "1.05E-13", "1.2E-13"]))
    result = capacitance.run_job(job(tmp_path / "run", 3))
    assert "error" not in result
    assert result["capacitance"].tolist() == pytest.approx([0.11, 0.105, 0.12], rel=1e-12)
    assert not (tmp_path / "run").exists()


def test_missing_measure(tmp_path, fake_ngspice):
    text = "\n".join(line for line in ac_log(["1.1E-13"] * 5).splitlines()
                     if not line.startswith("cap_ac_3 "))
    fake_ngspice(text)
    result = capacitance.run_job(job(tmp_path / "run", 5))
    assert "capacitance" not in result
    assert "cap_ac_3" in result["error"]
    assert str(tmp_path / "run") in result["error"]
    assert (tmp_path / "run" / "ac" / "deck.log").exists()


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "abc", "1.1E-1x3"])
def test_garbled_measure(tmp_path, fake_ngspice, word):
    fake_ngspice(ac_log(["1.1E-13", word, "1.2E-13"]))
    result = capacitance.run_job(job(tmp_path / "run", 3))
    assert "capacitance" not in result
    assert str(tmp_path / "run") in result["error"]


@pytest.mark.parametrize("word", ["0", "-2.5E-14"])
def test_capacitance_not_positive(tmp_path, fake_ngspice, word):
    fake_ngspice(ac_log(["1.1E-13", word, "1.2E-13"]))
    result = capacitance.run_job(job(tmp_path / "run", 3))
    assert "cap_ac_1 at 1.6500 V" in result["error"]
    assert "not positive" in result["error"]
    assert str(tmp_path / "run") in result["error"]


# ==============================================================================
# Whole check with a fake ngspice
# ==============================================================================

def constant_log(picofarads, latch_picofarads=0.0):
    return ac_log([f"{picofarads * 1e-12:.6E}"] * capacitance.BIAS_POINTS,
                  [f"{latch_picofarads * 1e-12:.6E}"] * capacitance.LATCH_POINTS, LEVELS)


@pytest.mark.parametrize("rise, fails", [(0.1048, False), (0.1052, True)])
def test_main_judges_and_writes_report(tmp_path, fake_ngspice, capsys, rise, fails):
    write_table(tmp_path, IN_CELL, {"pad": {"rise_capacitance": rise, "fall_capacitance": 0.1}})
    fake_ngspice(constant_log(0.1))
    status = capacitance.main(CORNER, [IN_CELL], tmp_path)
    text = (tmp_path / "reports" / CORNER.name / "c1.txt").read_text()
    assert status == (1 if fails else 0)
    assert text == capsys.readouterr().out
    assert ("verdict                FAIL" in text) == fails
    assert f"{IN_CELL}       pad      0.{round(rise * 1e5):05d}   0.10000   0.10000" in text


def test_main_two_cells_in_a_pool(tmp_path, fake_ngspice):
    # The output pad's latch share adds 0.012 pF times 1 over its 1.2 V swing
    write_table(tmp_path, IN_CELL, {"pad": {"rise_capacitance": 0.11, "fall_capacitance": 0.11}})
    write_table(tmp_path, OUT_CELL, {"c2p": {"rise_capacitance": 0.11, "fall_capacitance": 0.11}})
    fake_ngspice(constant_log(0.1, 0.012))
    assert capacitance.main(CORNER, [IN_CELL, OUT_CELL], tmp_path, workers=2) == 1
    text = (tmp_path / "reports" / CORNER.name / "c1.txt").read_text()
    assert f"{IN_CELL}       pad      0.11000   0.11000   0.10000   0.00000" in text
    assert f"{OUT_CELL}   c2p      0.11000   0.11000   0.11000   0.01000" in text
    assert f"C1 {IN_CELL} pad: rise capacitance" in text
    assert f"C1 {OUT_CELL}" not in text


def test_main_without_tables(tmp_path, fake_ngspice):
    fake_ngspice(constant_log(0.1))
    assert capacitance.main(CORNER, [IN_CELL], tmp_path) == 1
    text = (tmp_path / "reports" / CORNER.name / "c1.txt").read_text()
    assert f"C1 {IN_CELL}: table file missing" in text


def test_main_names_the_folder_of_a_failed_run(tmp_path, fake_ngspice):
    write_table(tmp_path, IN_CELL, {"pad": {"rise_capacitance": 0.1, "fall_capacitance": 0.1}})
    fake_ngspice(ac_log(["1E-13"] * (capacitance.BIAS_POINTS - 1)))
    assert capacitance.main(CORNER, [IN_CELL], tmp_path) == 1
    text = (tmp_path / "reports" / CORNER.name / "c1.txt").read_text()
    folder = tmp_path / "runs" / CORNER.name / IN_CELL / "c1_pad" / "ac"
    assert f"C1 {IN_CELL} pad: measurements missing from log: cap_ac_{capacitance.BIAS_POINTS - 1} " \
           f"(run folder {folder})" in text
    assert (folder / "deck.log").exists()


def test_main_without_latch_levels(tmp_path, fake_ngspice):
    write_table(tmp_path, OUT_CELL, {"c2p": {"rise_capacitance": 0.1, "fall_capacitance": 0.1}})
    fake_ngspice(ac_log(["1E-13"] * capacitance.BIAS_POINTS, ["0"] * capacitance.LATCH_POINTS))
    assert capacitance.main(CORNER, [OUT_CELL], tmp_path) == 1
    text = (tmp_path / "reports" / CORNER.name / "c1.txt").read_text()
    assert f"C1 {OUT_CELL} c2p: measurements missing from log: level_start_0" in text


# ==============================================================================
# Integration
# ==============================================================================

def test_junction_law_against_closed_form():
    swing = 3.3
    exact = junction_mean_pf(swing)
    bias = capacitance.biases(swing)
    error = capacitance.integrate(bias, junction_pf(bias)) / exact - 1
    half = capacitance.integrate(bias[::2], junction_pf(bias[::2])) / exact - 1
    assert abs(error) < 1e-5

    # Half the points give four times the error
    assert 3.5 < half / error < 4.5


def test_straight_line_integrated_exactly():
    bias = capacitance.biases(1.2, 5)
    assert capacitance.integrate(bias, 0.03 + 0.01 * bias) == pytest.approx(0.036, rel=1e-12)


def test_uneven_biases():
    # 1 pF over 0 to 1 V and 3 pF over 1 to 3 V hold 7 pC
    assert capacitance.integrate([0.0, 1.0, 1.0 + 1e-12, 3.0], [1.0, 1.0, 3.0, 3.0]) == \
        pytest.approx(7 / 3, rel=1e-9)


@pytest.mark.parametrize("bias, values", [
    ([0.0, 0.5, 0.5], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 0.5], [1.0, 1.0, 1.0]),
    ([0.0, 0.5, 1.0], [1.0, math.nan, 1.0]),
    ([0.0, 0.5, 1.0], [1.0, 1.0]),
    ([0.0], [1.0]),
])
def test_integration_refused(bias, values):
    with pytest.raises(CapacitanceCheckError):
        capacitance.integrate(bias, values)


@pytest.mark.parametrize("points", [1, 2, 4, 512])
def test_bias_count_odd(points):
    with pytest.raises(ValueError):
        capacitance.biases(3.3, points)


def test_biases_span_the_swing():
    bias = capacitance.biases(3.3)
    assert bias[0] == 0.0
    assert bias[-1] == pytest.approx(3.3, rel=1e-15)
    assert bias.size == capacitance.BIAS_POINTS
    assert bias[::2][-1] == bias[-1]


# ==============================================================================
# Deck
# ==============================================================================

def deck_lines(cell, points=5, latch_points=3):
    plan = arcs.plan(cell)
    levels = LEVELS if plan.pins[0].latches else None
    deck, required, bias, _ = capacitance.ac_deck(plan, plan.pins[0], CORNER, points, levels=levels,
                                                  latch_points=latch_points)
    return [line.strip() for line in deck.splitlines()], required, bias


def charge_deck_lines(cell):
    plan = arcs.plan(cell)
    deck = decks.capacitance_deck(plan, plan.pins[0], CORNER, kit.header(), netlist.diodes(cell))[0]
    return [line.strip() for line in deck.splitlines()]


@pytest.mark.parametrize("cell, swing", [(IN_CELL, 3.3), (OUT_CELL, 1.2)])
def test_bias_sweep_of_pin_supply(cell, swing):
    lines, required, bias = deck_lines(cell)
    altered = [float(line.split("=")[1]) for line in lines if line.startswith("alter vpin dc")]
    assert altered == pytest.approx(np.linspace(0.0, swing, 5).tolist(), abs=1e-12)
    assert bias.tolist() == pytest.approx(altered, abs=1e-12)
    assert required[:5] == [f"cap_ac_{k}" for k in range(5)]


def test_one_ac_point_per_bias_and_results_last():
    lines, required, _ = deck_lines(IN_CELL)
    acs = [i for i, line in enumerate(lines) if line.startswith("ac lin 1 ")]
    echoes = [i for i, line in enumerate(lines) if line.startswith("echo cap_ac_")]
    assert len(acs) == len(echoes) == len(required)
    assert max(acs) < min(echoes)
    assert "set num_threads=1" in lines
    assert sum(line.startswith("let cap_ac_") and "-imag(i(vpin))" in line for line in lines) == 5
    assert not any(line.startswith("Vlatch_") for line in lines)


def test_latches_held_then_moved():
    lines, required, _ = deck_lines(OUT_CELL, points=5, latch_points=3)
    assert required == [f"cap_ac_{k}" for k in range(5)] + [f"cap_latch_{k}" for k in range(3)]
    holds = [line for line in lines if line.startswith("Vlatch_")]
    assert holds == [f"Vlatch_{k} xdut.{node} 0 dc 3.300000e+00 ac 0"
                     for k, node in enumerate(arcs.GATE_LATCHES)]

    # Pin sweep first with unit AC on the pin, then the latch path at 1.2 V
    last_pin = max(i for i, line in enumerate(lines) if line.startswith("alter vpin dc"))
    assert lines[last_pin] == "alter vpin dc = 1.200000e+00"
    moves = [line for line in lines if line.startswith("alter vlatch_0 dc")]
    assert moves == [f"alter vlatch_0 dc = {v}" for v in ("3.300000e+00", "1.650000e+00", "0.000000e+00")]
    assert min(i for i, line in enumerate(lines) if line.startswith("alter vlatch_")) > last_pin
    assert "alter vpin acmag = 0" in lines
    assert "alter vlatch_1 acmag = 3.300000e+00" in lines
    assert "alter vlatch_1 acphase = 180" in lines


@pytest.mark.parametrize("levels", [None, [(3.3, 0.0)]], ids=["none", "one of two"])
def test_latch_levels_missing(levels):
    plan = arcs.plan(OUT_CELL)
    with pytest.raises(CapacitanceCheckError, match="latch levels missing"):
        capacitance.ac_deck(plan, plan.pins[0], CORNER, 5, levels=levels)


def test_latch_node_not_in_the_netlist():
    plan = arcs.plan(OUT_CELL)
    pin = dataclasses.replace(plan.pins[0], latches=("xgatelu.xngate_levelup.nonode",))
    with pytest.raises(CapacitanceCheckError, match="no latch node"):
        capacitance.ac_deck(plan, pin, CORNER, 5, levels=[(3.3, 0.0)])


def test_levels_deck_reads_both_ends():
    plan = arcs.plan(OUT_CELL)
    deck, names = capacitance.levels_deck(plan, plan.pins[0], CORNER)
    lines = [line.strip() for line in deck.splitlines()]
    assert names == ["level_start_0", "level_start_1", "level_end_0", "level_end_1"]
    assert [line for line in lines if line.startswith("alter vpin dc")] == \
        ["alter vpin dc = 0.000000e+00", "alter vpin dc = 1.200000e+00"]
    assert lines.count("op") == 2
    assert f"let level_end_1 = v(xdut.{arcs.GATE_LATCHES[1]})" in lines


def test_latch_share_by_hand():
    # 2 fC per unit of the path, constant, over a 1.2 V swing
    steps = np.linspace(0.0, 1.0, 5)
    assert capacitance.latch_share(steps, np.full(5, 0.002), 1.2) == pytest.approx(0.002 / 1.2)
    assert capacitance.latch_share(np.zeros(0), np.zeros(0), 1.2) == 0.0
    with pytest.raises(CapacitanceCheckError):
        capacitance.latch_share(steps, np.full(4, 0.002), 1.2)


def test_latch_values_may_be_negative_not_garbled(tmp_path, fake_ngspice):
    fake_ngspice(ac_log(["1E-13"] * 3, ["-1E-15", "2E-15", "nan"], LEVELS))
    result = capacitance.run_job(job(tmp_path / "run", 3, OUT_CELL, latch_points=3))
    assert "cap_latch_2 = nan" in result["error"]
    fake_ngspice(ac_log(["1E-13"] * 3, ["-1E-15", "2E-15", "3E-15"], LEVELS))
    result = capacitance.run_job(job(tmp_path / "run", 3, OUT_CELL, latch_points=3))
    assert result["latch"].tolist() == pytest.approx([-0.001, 0.002, 0.003])


@pytest.mark.parametrize("cell", [IN_CELL, OUT_CELL])
def test_conditions_of_the_charge_deck(cell):
    ours, theirs = deck_lines(cell)[0], charge_deck_lines(cell)

    def picked(lines):
        heads = (".lib", ".include", ".temp", "Vvdd", "Vvss", "Viovdd", "Viovss", "Vside_",
                 "Cload_", "Xdut")
        return [line for line in lines if line.startswith(heads)]

    assert picked(ours) == picked(theirs)
    assert any(line.startswith("Cload_") for line in ours)


def test_side_sources_rendered():
    plan = arcs.plan(OUT_CELL)
    pin = dataclasses.replace(plan.pins[0], side={"c2p_en": "vdd"})
    deck, _, _, _ = capacitance.ac_deck(plan, pin, CORNER, 3, levels=LEVELS)
    assert "Vside_c2p_en c2p_en 0 1.2" in deck.splitlines()


# ==============================================================================
# Hand calculations in ngspice
# ==============================================================================

def fake_pad(element):
    """The input pad's ports around one element from pad to iovss.

    The junction card is measured at the corner's temperature, so that its
    capacitance is the law's without ngspice's temperature scaling.
    """
    ports = " ".join(netlist.ports(IN_CELL))
    return (f".subckt {IN_CELL} {ports}\n{element}\nRcore p2c vss 1k\n.ends {IN_CELL}\n"
            f".model slipr_junction d is=1e-18 cjo={CJ0_PF}p vj={VJ} m={GRADING} tnom={CORNER.temp:g}\n")


def run_fake_pad(tmp_path, element, points):
    result = capacitance.run_job(job(tmp_path / "run", points, dut=fake_pad(element)))
    assert "error" not in result, result.get("error")
    return result["bias"], result["capacitance"]


@pytest.mark.spice
def test_linear_capacitor_charge_by_hand(tmp_path):
    # 2 pF from 0 to 3.3 V holds 2e-12 * 3.3 = 6.6 pC
    bias, values = run_fake_pad(tmp_path, "Cpad pad iovss 2p", 5)
    assert values.tolist() == pytest.approx([2.0] * 5, rel=1e-4)
    charge_pc = capacitance.integrate(bias, values) * bias[-1]
    assert charge_pc == pytest.approx(6.6, rel=1e-4)


@pytest.mark.spice
def test_reverse_junction_follows_bias(tmp_path):
    # Pad above iovss reverse-biases the junction, whose capacitance falls with bias
    bias, values = run_fake_pad(tmp_path, "Dpad iovss pad slipr_junction", 33)
    assert values.tolist() == pytest.approx(junction_pf(bias).tolist(), rel=1e-5)

    # 33 points leave the trapezoid rule 2.5e-4 above the closed form
    assert capacitance.integrate(bias, values) == pytest.approx(junction_mean_pf(3.3), rel=5e-4)


@pytest.mark.spice
def test_linear_capacitor_by_charge_over_swing(tmp_path):
    # The charge deck on the same 2 pF moves 6.6 pC on each edge
    plan = arcs.plan(IN_CELL)
    deck, required, swing, _, _ = decks.capacitance_deck(plan, plan.pins[0], CORNER,
                                                         kit.header(), [])
    results = spice.run(tmp_path / "run", deck, {"dut.sp": fake_pad("Cpad pad iovss 2p")},
                        required[:2])
    assert swing == 3.3
    assert -results["charge_rise"] == pytest.approx(6.6e-12, rel=1e-3)
    assert results["charge_fall"] == pytest.approx(6.6e-12, rel=1e-3)


# Two latch nodes, each driven to -2.75 times the pin through 1 kohm and
# coupled to the pin by 0.5 pF, under the output pad's instance names
FAKE_LATCHES = f"""
.subckt slipr_fake_latch i
Edrive drive 0 i 0 -2.75
Rdrive drive lvld 1k
Ccouple i lvld 0.5p
.ends slipr_fake_latch
.subckt slipr_fake_gate i
Xngate_levelup i slipr_fake_latch
Xpgate_levelup i slipr_fake_latch
.ends slipr_fake_gate
.subckt {OUT_CELL} {" ".join(netlist.ports(OUT_CELL))}
Xgatelu c2p slipr_fake_gate
Rpad pad iovss 1k
.ends {OUT_CELL}
"""


@pytest.mark.spice
def test_latch_charge_by_hand(tmp_path):
    # Each latch node ends at -3.3 V, so the pin holds 2 * 0.5 pF * (1.2 V + 3.3 V)
    # = 4.5 pC, 3.75 pF over the swing; the held sweep sees only 1 pF of it.
    result = capacitance.run_job(job(tmp_path / "run", 5, OUT_CELL, latch_points=5, dut=FAKE_LATCHES))
    assert "error" not in result, result.get("error")
    assert result["capacitance"].tolist() == pytest.approx([1.0] * 5, rel=1e-4)
    share = capacitance.latch_share(result["steps"], result["latch"], 1.2)
    assert share == pytest.approx(3.3 / 1.2, rel=1e-4)
    assert capacitance.integrate(result["bias"], result["capacitance"]) + share == \
        pytest.approx(3.75, rel=1e-4)


# ==============================================================================
# Logs of real runs at the unshipped corners
# ==============================================================================

@pytest.mark.spice
@pytest.mark.parametrize("corner_name", ["tt_1p20V_3p30V_85C", "tt_1p20V_3p30V_0C"])
def test_c2p_small_signal_run_reads_its_whole_log(tmp_path, corner_name):
    # At 85 C a note on stderr split a result line, and at 0 C ngspice found
    # the operating point by source stepping after gmin stepping failed
    cell = "sg13g2_IOPadOut4mA"
    plan = arcs.plan(cell)
    (pin,) = [pin for pin in plan.pins if pin.pin == "c2p"]
    job = {"folder": str(tmp_path / "run"), "plan": plan, "pin": pin,
           "corner": corners.parse(corner_name), "files": {"dut.sp": netlist.render(cell)}}
    result = capacitance.run_job(job)
    assert "error" not in result, result.get("error")
    assert len(result["capacitance"]) == capacitance.BIAS_POINTS
