# ------------------------------------------------------------------------------
# tests/test_disable_delay.py  Check D1, fixture calculation, bounds and runs
# ------------------------------------------------------------------------------

import itertools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slipr import arcs, characterise, corners, decks, kit, netlist, spice
from slipr.decks import three_state
from slipr.checks import disable_delay
from slipr.checks.disable_delay import DisableDelayError

ROOT     = Path(__file__).resolve().parents[1]
CORNER   = corners.parse(corners.DEFAULT)
CELL     = "sg13g2_IOPadTriOut16mA"
IN_CELL  = "sg13g2_IOPadIn"
OUT_CELL = "sg13g2_IOPadOut4mA"
OHM      = three_state.PULL_OHM
FARAD    = 1.2e-12
TENTH    = math.log(1.0 / 0.9)
HIGH     = 3.3

# Made-up fixture of the fake runs, SI units; ends are held, moved, other rail
STEP_S   = 1.0e-9
ENABLE_S = 2.125e-10
ENDS     = {"rise": (0.3, 0.6, 3.3), "fall": (3.0, 2.7, 0.0)}
FALL_S   = {"rise": 50e-12, "fall": 75e-12}
PAD_PF   = 0.2

# Written delays of the fake runs, ns. Each edge's driver holds until its
# fall starts at HOLD_S, so the current passes 10 % of its held value
# 0.9 FALL_S later, 1.1 and 1.6 ns after ENABLE_S.
DELAY    = {"rise": 1.1, "fall": 1.6}
HOLD_S   = {edge: DELAY[edge] * 1e-9 + ENABLE_S - 0.9 * FALL_S[edge] for edge in DELAY}

# Written transitions of the fake runs, 90 % to 10 % of a linear fall, ns
TRANSITION = {edge: 0.8 * fall * 1e9 for edge, fall in FALL_S.items()}

# Stand-in ngspice, fixture or off-grid log by the deck it is given
FAKE_NGSPICE = """#!/bin/sh
if grep -q wrdata deck.sp; then
  if grep -q "high to Z" deck.sp; then edge=fall; else edge=rise; fi
  cat "$SLIPR_D1_FAKE/fixture_$edge.log"
  cp "$SLIPR_D1_FAKE/$edge"/* . 2>/dev/null
else
  cat "$SLIPR_D1_FAKE/offgrid.log"
fi
"""


# ==============================================================================
# Helpers
# ==============================================================================

def record(times, amps):
    """wrdata text of one current record"""
    return "".join(f" {t:.8e}  {i:.8e} \n" for t, i in zip(times, amps))


def fixture_levels(edge):
    """Held levels of the fake fixture, held level first"""
    held_level, moved_level, _ = ENDS[edge]
    return [held_level + share * (moved_level - held_level) for share in disable_delay.LEVEL_SHARES]


def ramp_current(held_level, other_level, fall, stop=STEP_S, end=6e-9):
    """Times and current of a driver holding the pad, then falling linearly to 0 from stop"""
    amps = (held_level - other_level) / OHM
    times = np.array([0.0, stop, stop + 0.5 * fall, stop + fall, end])
    return times, np.array([amps, amps, 0.5 * amps, 0.0, 0.0])


def ramp_move(farad, fall, hold=STEP_S):
    """Time of the pad's tenth move after a linear fall of the driver's current from hold"""
    # The pad keeps (tau / fall) (1 - exp(-fall / tau)) of its offset from the
    # other rail at the fall's end, and then decays on R C alone
    tau = OHM * farad
    kept = tau / fall * -math.expm1(-fall / tau)
    return hold + fall + tau * math.log(kept / 0.9)


def switched(levels, held_amps, after, late=None):
    """Records of a driver holding held_amps, at STEP_S stepping to after(level).

    With late given, the current also falls linearly to 0 in the 1 ns from late.
    """
    times = [0.0, STEP_S, STEP_S + 1e-15]
    if late is not None:
        times += [late, late + 0.5e-9, late + 1e-9]
    times.append(6e-9)
    records = []
    for level in levels:
        amps = [held_amps, held_amps, after(level)]
        if late is not None:
            amps += [after(level), 0.5 * after(level), 0.0]
        amps.append(amps[-1])
        records.append((np.array(times), np.array(amps)))
    return records


def on_rail(edge, records, levels, target, other_level):
    """A case written on the fall rail, as given or mirrored about 3.3 V onto the rise rail"""
    if edge == "fall":
        return records, levels, target, other_level
    return ([(times, -amps) for times, amps in records], [HIGH - level for level in levels],
            HIGH - target, HIGH - other_level)


def piece_time(high, low, drain_high, drain_low, farad=FARAD):
    """Time of the pad falling from high to low with its net drain linear in between"""
    return farad * (high - low) / (drain_high - drain_low) * math.log(drain_high / drain_low)


def fixture_result(edge):
    """Results of one fake fixture run at 1 pF whose driver holds, then falls linearly from HOLD_S"""
    held_level, _, other_level = ENDS[edge]
    current = record(*ramp_current(held_level, other_level, FALL_S[edge], HOLD_S[edge]))
    result = {"held_current": (held_level - other_level) / OHM, "enable_time": ENABLE_S,
              "fixture_delay": ramp_move(FARAD, FALL_S[edge], HOLD_S[edge]) - ENABLE_S,
              "_file": (current,) * len(disable_delay.CURRENT_FILES)}
    result.update(zip(disable_delay.LEVELS, fixture_levels(edge)))
    return result


def figures(edge):
    other_level = ENDS[edge][2]
    return disable_delay.fixture_figures(fixture_result(edge), edge, other_level, 1.0, PAD_PF)


def row(ours, direct, what="cell_rise at 0.06 ns"):
    return {"cell": CELL, "what": what, "ours": ours, "direct": direct}


def write_table(build, cell=CELL, rise=1.1, fall=1.6, capacitance=None, fall_rows=None,
                rise_transition=TRANSITION["rise"], fall_transition=TRANSITION["fall"]):
    """Table file of the disable arc on the planned grid, constant unless given rows"""
    arc = disable_delay.disable_arc(arcs.plan(cell))
    shape = (len(arc.slews), len(arc.loads))
    entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense, "index_1": arc.slews, "index_2": arc.loads,
             "cell_rise":       np.full(shape, rise).tolist(),
             "cell_fall":       (np.full(shape, fall) if fall_rows is None
                                 else np.repeat(np.asarray(fall_rows)[:, None], shape[1], axis=1)).tolist(),
             "rise_transition": np.full(shape, rise_transition).tolist(),
             "fall_transition": np.full(shape, fall_transition).tolist()}
    if capacitance is None:
        capacitance = {"pad": {"rise_capacitance": PAD_PF, "fall_capacitance": PAD_PF}}
    data = {"cell": cell, "corner": CORNER.name, "arcs": {arc.key: entry}, "capacitance": capacitance}
    path = build / "tables" / CORNER.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


# ==============================================================================
# Fixture calculation against hand calculations
# ==============================================================================

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_rc_step_by_hand(edge):
    # Driver holds the pad until 1 ns and then stops, so the pad leaves its
    # level on R C alone and moves a tenth of the way in R C ln(1/0.9)
    held_level, moved_level, other_level = ENDS[edge]
    current = ramp_current(held_level, other_level, 1e-15)
    levels = fixture_levels(edge)
    records = [current] * len(levels)
    found = disable_delay.move_time(records, levels, moved_level, other_level, OHM, FARAD)
    expected = STEP_S + OHM * FARAD * TENTH
    assert found == pytest.approx(expected, abs=0.05e-12)

    # C doubled lands 126 ps late, the rail swapped never moves there
    doubled = disable_delay.move_time(records, levels, moved_level, other_level, OHM, 2 * FARAD)
    assert doubled - expected == pytest.approx(OHM * FARAD * TENTH, rel=1e-3)
    swapped = ENDS["rise" if edge == "fall" else "fall"][2]
    with pytest.raises(DisableDelayError, match="never"):
        disable_delay.move_time(records, levels, moved_level, swapped, OHM, FARAD)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_linear_driver_by_hand(edge):
    # An 80 ohm driver to 3.3 V against 1 kohm to 0 V holds 3.3 * 12.5 / 13.5 V.
    # At 1 ns it steps to 400 ohm, so the pad settles to 3.3 * 2.5 / 3.5 V with
    # tau = C / (1/400 + 1/1000); a model linear in v follows this exactly.
    strong, weak, drive = 1 / 80, 1 / 400, 3.3
    held_level = drive * strong / (strong + 1 / OHM)
    settled = drive * weak / (weak + 1 / OHM)
    moved_level = 0.9 * held_level
    tau = FARAD / (weak + 1 / OHM)
    expected = STEP_S + tau * math.log((held_level - settled) / (moved_level - settled))
    times = np.array([0.0, STEP_S, STEP_S + 1e-15, 6e-9])

    def current(level):
        return times, np.array([strong, strong, weak, weak]) * (drive - level)

    def move(levels):
        return disable_delay.move_time(*on_rail(edge, [current(level) for level in levels], levels,
                                                moved_level, 0.0), OHM, FARAD)

    five = [held_level + share * (moved_level - held_level) for share in disable_delay.LEVEL_SHARES]
    assert move(five) == pytest.approx(expected, abs=0.05e-12)
    assert move([held_level, moved_level]) == pytest.approx(expected, abs=0.05e-12)

    # Held-level current alone misses the weak driver's growing current, 37 ps early
    assert move([held_level]) < expected - 30e-12


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_concave_driver_closer_on_five_levels(edge):
    # From 1 ns the driver gives g(v) = v/R - c (v - 2)(v - 1), concave in v,
    # so the pad's net drain is c (v - 2)(v - 1) and its move from 3.0 V to
    # 2.7 V takes C/c ln(((3.0-2)/(3.0-1)) / ((2.7-2)/(2.7-1))) = C/c ln(1.7/1.4)
    c = 1e-3

    def after(level):
        return level / OHM - c * (level - 2.0) * (level - 1.0)

    expected = STEP_S + FARAD / c * math.log(1.7 / 1.4)

    def move(levels):
        records = switched(levels, 3.0 / OHM, after)
        return disable_delay.move_time(*on_rail(edge, records, levels, 2.7, 0.0), OHM, FARAD)

    five, two = move(list(np.linspace(3.0, 2.7, 5))), move([3.0, 2.7])

    # A chord under a concave current moves the pad early, by about the square of the piece's width
    assert -0.2e-12 < five - expected < 0
    assert two - expected < -2e-12
    assert abs(two - expected) > 10 * abs(five - expected)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_piecewise_driver_exact_on_three_levels(edge):
    # Net drain v/R - g of 2.0, 1.25 and 1.0 mA at 3.0, 2.85 and 2.7 V, linear
    # between them, so the pad crosses each piece in C dv/dD ln(D_high/D_low)
    drain = {3.0: 2.0e-3, 2.85: 1.25e-3, 2.7: 1.0e-3}

    def move(levels):
        records = switched(levels, 3.0 / OHM, lambda level: level / OHM - drain[level])
        return disable_delay.move_time(*on_rail(edge, records, levels, 2.7, 0.0), OHM, FARAD)

    three = piece_time(3.0, 2.85, 2.0e-3, 1.25e-3) + piece_time(2.85, 2.7, 1.25e-3, 1.0e-3)
    chord = piece_time(3.0, 2.7, 2.0e-3, 1.0e-3)
    assert move([3.0, 2.85, 2.7]) - STEP_S == pytest.approx(three, abs=0.01e-12)
    assert move([3.0, 2.7]) - STEP_S == pytest.approx(chord, abs=0.01e-12)
    assert three - chord > 20e-12


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_levels_in_any_order(edge):
    # The first level is where the pad starts; the rest may come in any order
    c = 1e-3
    levels = list(np.linspace(3.0, 2.7, 5))
    records = switched(levels, 3.0 / OHM, lambda level: level / OHM - c * (level - 2.0) * (level - 1.0))
    given = disable_delay.move_time(*on_rail(edge, records, levels, 2.7, 0.0), OHM, FARAD)
    for order in itertools.permutations(range(1, 5)):
        chosen = (0,) + order
        found = disable_delay.move_time(*on_rail(edge, [records[k] for k in chosen],
                                                 [levels[k] for k in chosen], 2.7, 0.0), OHM, FARAD)
        assert found == given, order


@pytest.mark.parametrize("levels, count, ohm, farad, match", [
    ([3.0, 2.85, 2.85], 3, OHM, FARAD, "repeat"),
    ([3.0, 2.7, 3.0],   3, OHM, FARAD, "repeat"),
    ([3.0, 3.0],        2, OHM, FARAD, "repeat"),
    ([3.0, 2.7],        3, OHM, FARAD, "3 current records for 2 levels"),
    ([3.0, 2.7],        1, OHM, FARAD, "1 current records for 2 levels"),
    ([],                0, OHM, FARAD, "0 current records for 0 levels"),
    ([3.0, math.nan],   2, OHM, FARAD, "can't be solved"),
    ([3.0, 2.7],        2, 0.0, FARAD, "can't be solved"),
    ([3.0, 2.7],        2, OHM, 0.0,   "can't be solved"),
])
def test_levels_refused(levels, count, ohm, farad, match):
    current = ramp_current(3.0, 0.0, 1e-15)
    with pytest.raises(DisableDelayError, match=match):
        disable_delay.pad_voltage([current] * count, levels, 0.0, ohm, farad)


def test_equal_currents_reduce_to_one_level():
    times = np.linspace(0.0, 5e-9, 801)
    amps = 3e-3 * 0.5 * (1.0 - np.tanh((times - 1.2e-9) / 0.3e-9))
    held, levels = (times, amps), fixture_levels("fall")
    one = disable_delay.move_time([held], levels[:1], 2.7, 0.0, OHM, FARAD)
    copied = disable_delay.move_time([(times.copy(), amps.copy()) for _ in levels], levels, 2.7, 0.0,
                                     OHM, FARAD)
    assert copied == one
    stronger = disable_delay.move_time([(times, (1 + share) * amps)
                                        for share in disable_delay.LEVEL_SHARES],
                                       levels, 2.7, 0.0, OHM, FARAD)
    assert stronger > one + 10e-12


@pytest.mark.parametrize("times, values, level, rising, expected", [
    ([0, 1, 2, 3], [0.0, 0.2, 0.6, 1.0],  0.5,  True,  1.75),   # 0.2 at 1, 0.6 at 2
    ([0, 1, 2, 3], [0.0, 0.2, 0.6, 1.0],  0.6,  True,  2.0),    # on a sample
    ([0, 1, 2, 3], [0.0, 0.2, 0.6, 1.0],  0.9,  True,  2.75),
    ([0, 1, 2],    [1.0, 0.5, -0.2],      0.15, False, 1.5),    # 0.5 at 1, -0.2 at 2
    ([0, 1, 2, 4], [1.0, 0.9, 0.95, 0.5], 0.7,  False, 3.1111111111111111),
])
def test_crossing_between_samples(times, values, level, rising, expected):
    assert disable_delay.crossing(times, values, level, rising) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("values, level, rising, match", [
    ([0.0, 0.2, 0.4], 0.5, True, "never rises"),
    ([0.6, 0.7, 0.8], 0.5, True, "starts past"),
    ([1.0, 0.8, 0.6], 0.5, False, "never falls"),
    ([0.0, 0.2],      0.1, True, "can't be crossed"),
])
def test_crossing_refused(values, level, rising, match):
    with pytest.raises(DisableDelayError, match=match):
        disable_delay.crossing([0.0, 1.0, 2.0], values, level, rising)


# ==============================================================================
# Current fall time against hand calculations
# ==============================================================================

# 3 mA halving in 0.1 ns from 1 ns, then to 0 by 1.5 ns: 2.7 mA at
# 1 + 0.1 * 0.3/1.5 = 1.02 ns and 0.3 mA at 1.1 + 0.4 * 1.2/1.5 = 1.42 ns
FALL_TIMES = np.array([0.0, 1.0, 1.1, 1.5, 3.0]) * 1e-9
FALL_AMPS  = np.array([3.0, 3.0, 1.5, 0.0, 0.0]) * 1e-3


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_current_fall_time_by_hand(sign):
    held = sign * 3e-3
    found = disable_delay.current_fall_time(FALL_TIMES, sign * FALL_AMPS, held)
    assert found == pytest.approx(0.40e-9, rel=1e-9)

    # Time doubled doubles it
    doubled = disable_delay.current_fall_time(2 * FALL_TIMES, sign * FALL_AMPS, held)
    assert doubled == pytest.approx(0.80e-9, rel=1e-9)


@pytest.mark.parametrize("amps, held, match", [
    (FALL_AMPS,                  -3e-3, "starts past"),
    (-FALL_AMPS,                  3e-3, "starts past"),
    (FALL_AMPS * 0 + 3e-3,        3e-3, "never falls to 0.0027"),
    (np.maximum(FALL_AMPS, 1e-3), 3e-3, "never falls to 0.0003"),
    (FALL_AMPS[:2],               3e-3, "can't be crossed"),
])
def test_current_fall_time_refused(amps, held, match):
    with pytest.raises(DisableDelayError, match=match):
        disable_delay.current_fall_time(FALL_TIMES, amps, held)


def test_current_fall_time_within_one_interval():
    # A linear fall over 0.5 ns sampled at its ends takes 0.8 * 0.5 ns
    times = np.array([0.0, 1.0, 1.5, 3.0]) * 1e-9
    amps = np.array([3.0, 3.0, 0.0, 0.0]) * 1e-3
    assert disable_delay.current_fall_time(times, amps, 3e-3) == pytest.approx(0.40e-9, rel=1e-9)


# ==============================================================================
# Delay by D1's crossing against hand calculations
# ==============================================================================

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_current_delay_by_hand(sign):
    # FALL_AMPS passes 0.3 mA, 10 % of 3 mA, at 1.42 ns, so from the enable's
    # threshold at 0.2125 ns the delay is 1.2075 ns. A 90 % target would give
    # 1.02 - 0.2125 = 0.8075 ns.
    found = disable_delay.current_delay(FALL_TIMES, sign * FALL_AMPS, sign * 3e-3, ENABLE_S)
    assert found == pytest.approx(1.2075e-9, abs=1e-18)

    # The enable's threshold 0.1 ns later takes 0.1 ns off
    later = disable_delay.current_delay(FALL_TIMES, sign * FALL_AMPS, sign * 3e-3, ENABLE_S + 1e-10)
    assert later == pytest.approx(1.1075e-9, abs=1e-18)


@pytest.mark.parametrize("amps, held, match", [
    (FALL_AMPS,                    -3e-3, "starts past"),   # the other edge's sign
    (-FALL_AMPS,                    3e-3, "starts past"),
    (FALL_AMPS * 0 + 3e-3,          3e-3, "never falls to 0.0003"),
    (np.maximum(FALL_AMPS, 0.4e-3), 3e-3, "never falls to 0.0003"),
    (FALL_AMPS[:2],                 3e-3, "can't be crossed"),
])
def test_current_delay_refused(amps, held, match):
    with pytest.raises(DisableDelayError, match=match):
        disable_delay.current_delay(FALL_TIMES, amps, held, ENABLE_S)


# Made-up held-level records of each edge, ns and mA. Low to Z sinks 3 mA
# and rises to 0 linearly from 1.0 to 1.5 ns, so it passes -0.3 mA at
# 1.45 ns. High to Z sources 2 mA, halves from 1.3 to 1.4 ns and reaches 0
# at 2.4 ns, so it passes 0.2 mA at 1.4 + 1.0 * 0.8 = 2.2 ns.
HAND_RECORDS = {
    "rise": ([0.0, 1.0, 1.5, 4.0], [-3.0, -3.0, 0.0, 0.0]),
    "fall": ([0.0, 1.3, 1.4, 2.4, 4.0], [2.0, 2.0, 1.0, 0.0, 0.0]),
}
HAND_DELAY = {"rise": 1.45 - 0.2125, "fall": 2.2 - 0.2125}


def hand_result(edge):
    """Held-level results of a made-up record, the other levels at half its current"""
    times, amps = (np.array(values) for values in HAND_RECORDS[edge])
    held = record(times * 1e-9, amps * 1e-3)
    return {"held_current": amps[0] * 1e-3, "enable_time": ENABLE_S,
            "_file": (held,) + (record(times * 1e-9, 0.5 * amps * 1e-3),) * 4}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_record_delay_by_hand(edge):
    result = hand_result(edge)
    found = disable_delay.record_figures(result, edge, disable_delay.current_records(result))
    assert found["recorded_delay"] == pytest.approx(HAND_DELAY[edge], abs=1e-9)

    # A written delay to 90 % lands 0.4 and 0.88 ns early, and the other
    # edge's figure 0.75 ns off, each far past the 5 % bound
    other = "fall" if edge == "rise" else "rise"
    ninety = {"rise": 1.05 - 0.2125, "fall": 1.32 - 0.2125}
    for written in (ninety[edge], HAND_DELAY[other]):
        rows = disable_delay.record_rows(CELL, edge, {f"cell_{edge}": written,
                                                      f"{edge}_transition": 0.0},
                                         dict(found, recorded_transition=0.0))
        _, _, misses = disable_delay.judge(rows, disable_delay.RECORD_LABEL)
        assert len(misses) == 1 and f"cell_{edge}: {written:.4f} ns" in misses[0]

    # The record of the other edge's sign is refused
    with pytest.raises(DisableDelayError, match="wrong sign"):
        disable_delay.record_figures(result, other, disable_delay.current_records(result))


@pytest.mark.parametrize("name, value, match", [
    ("held_current", None,     "held_current is not a number"),
    ("held_current", math.nan, "held_current is not finite"),
    ("held_current", 0.0,      "wrong sign"),
    ("enable_time",  None,     "enable_time is not a number"),
    ("enable_time",  "0.2n",   "enable_time is not a number"),
    ("enable_time",  math.inf, "enable_time is not finite"),
])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_record_figures_refused(edge, name, value, match):
    result = hand_result(edge)
    records = disable_delay.current_records(result)
    if value is None:
        del result[name]
    else:
        result[name] = value
    with pytest.raises(DisableDelayError, match=match):
        disable_delay.record_figures(result, edge, records)


@pytest.mark.parametrize("text, match", [
    (None,                                   "current records"),
    (" 0.0 3e-3\n 1e-9 3e-3 x\n",            "current_0.txt: unparsed line"),
    (" 0.0 3e-3\n 1e-9 2e-3\n 2e-9 1e-3\n",  "never falls to 0.0003"),
])
def test_record_missing_or_garbled(text, match):
    result = hand_result("fall")
    result["held_current"] = 3e-3
    if text is None:
        del result["_file"]
    else:
        result["_file"] = (text,) + result["_file"][1:]
    with pytest.raises(DisableDelayError, match=match):
        disable_delay.record_figures(result, "fall", disable_delay.current_records(result))


# ==============================================================================
# Figures of a fixture run
# ==============================================================================

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_fixture_figures_of_a_fake_run(edge):
    found = figures(edge)
    direct = (ramp_move(FARAD, FALL_S[edge], HOLD_S[edge]) - ENABLE_S) * 1e9
    assert found["farad"] == pytest.approx(FARAD, rel=1e-12)
    assert found["held_level"] == ENDS[edge][0]
    assert found["moved_level"] == ENDS[edge][1]
    assert found["direct"] == pytest.approx(direct, rel=1e-12)
    assert found["all_levels"] == pytest.approx(direct, abs=0.05e-3)
    assert found["two_level"] == found["all_levels"]
    assert found["one_level"] == found["all_levels"]
    assert found["recorded_transition"] == pytest.approx(TRANSITION[edge], rel=1e-6)
    assert found["recorded_delay"] == pytest.approx(DELAY[edge], abs=1e-9)
    assert found["voltage"] == pytest.approx(direct - OHM * FARAD * TENTH * 1e9, rel=1e-12)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_fixture_figures_pick_their_levels(edge):
    # Net drain v/R - g of 2.0, 1.6, 1.3, 1.1 and 1.0 mA at the five levels
    # from 3.0 to 2.7 V, linear between them, so all five levels follow it
    # piece by piece, the ends follow its chord, and the held level alone
    # leaves a drain v/R - 1.0 mA. The held-level record falls from 3 mA to
    # 1.0 mA at 1 ns and from 1.0 mA to 0 over 4 to 5 ns, so it passes 2.7 mA
    # at 1 ns and 0.3 mA at 4.7 ns.
    levels = fixture_levels("fall")
    drain = dict(zip(levels, [2.0e-3, 1.6e-3, 1.3e-3, 1.1e-3, 1.0e-3]))
    records = switched(levels, 3.0 / OHM, lambda level: level / OHM - drain[level], late=4e-9)
    records, levels, _, other_level = on_rail(edge, records, levels, 2.7, 0.0)
    pieces = sum(piece_time(high, low, drain[high], drain[low])
                 for high, low in zip(fixture_levels("fall")[:-1], fixture_levels("fall")[1:]))
    result = {"held_current": records[0][1][0], "enable_time": ENABLE_S,
              "fixture_delay": STEP_S + pieces - ENABLE_S,
              "_file": tuple(record(*current) for current in records)}
    result.update(zip(disable_delay.LEVELS, levels))
    found = disable_delay.fixture_figures(result, edge, other_level, 1.0, PAD_PF)

    assert found["all_levels"] == pytest.approx((STEP_S + pieces - ENABLE_S) * 1e9, abs=0.02e-3)
    assert found["two_level"] == pytest.approx(
        (STEP_S + piece_time(3.0, 2.7, 2.0e-3, 1.0e-3) - ENABLE_S) * 1e9, abs=0.02e-3)
    assert found["one_level"] == pytest.approx(
        (STEP_S + piece_time(3.0, 2.7, 2.0e-3, 1.7e-3) - ENABLE_S) * 1e9, abs=0.02e-3)
    assert found["recorded_transition"] == pytest.approx(3.7, abs=1e-6)
    assert found["one_level"] < found["two_level"] < found["all_levels"]


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_fixed_current_lands_early_against_five_levels(edge):
    # An 80 ohm driver to 3.3 V holds the pad at 3.3 * 12.5 / 13.5 V against
    # 1 kohm to 0 V and steps to 400 ohm at 1 ns. Its current grows as the pad
    # leaves the held level. The five-level calculation follows it exactly,
    # with tau = C / (1/400 + 1/1000), and lands 197.27 ps after the step.
    # The held-level current alone is fixed in v at 0.611 mA and settles the
    # pad on R C toward 0.611 V, 160.24 ps after the step, 37.03 ps early.
    # The current falls to 0 from 4 ns, long after the pad's move.
    strong, weak, drive = 1 / 80, 1 / 400, 3.3
    held_level = drive * strong / (strong + 1 / OHM)
    moved_level = 0.9 * held_level
    levels = [held_level + share * (moved_level - held_level) for share in disable_delay.LEVEL_SHARES]
    tau, settled = FARAD / (weak + 1 / OHM), drive * weak / (weak + 1 / OHM)
    five = STEP_S + tau * math.log((held_level - settled) / (moved_level - settled)) - ENABLE_S
    fixed = weak * (drive - held_level) * OHM
    one = STEP_S + OHM * FARAD * math.log((held_level - fixed) / (moved_level - fixed)) - ENABLE_S

    records = switched(levels, held_level / OHM, lambda level: weak * (drive - level), late=4e-9)
    records, levels, _, other_level = on_rail(edge, records, levels, moved_level, 0.0)
    result = {"held_current": records[0][1][0], "enable_time": ENABLE_S, "fixture_delay": five,
              "_file": tuple(record(*current) for current in records)}
    result.update(zip(disable_delay.LEVELS, levels))
    found = disable_delay.fixture_figures(result, edge, other_level, 1.0, PAD_PF)

    assert found["all_levels"] == pytest.approx(five * 1e9, abs=0.05e-3)
    assert found["one_level"] == pytest.approx(one * 1e9, abs=0.05e-3)
    assert found["all_levels"] - found["one_level"] == pytest.approx(37.03e-3, abs=0.1e-3)


def test_pad_capacitance_adds_to_the_load():
    # A 1 fs fall, so the pad moves on R C alone
    other_level = ENDS["fall"][2]
    result = fixture_result("fall")
    result["_file"] = (record(*ramp_current(3.0, 0.0, 1e-15)),) * len(disable_delay.CURRENT_FILES)
    small = disable_delay.fixture_figures(result, "fall", other_level, 1.0, 0.1)
    large = disable_delay.fixture_figures(result, "fall", other_level, 1.0, 0.3)
    assert large["all_levels"] - small["all_levels"] == pytest.approx(OHM * 0.2e-12 * TENTH * 1e9,
                                                                      rel=1e-3)
    assert large["farad"] - small["farad"] == pytest.approx(0.2e-12, rel=1e-9)


@pytest.mark.parametrize("name", disable_delay.FIXTURE_RESULTS)
def test_missing_measure(name):
    result = fixture_result("fall")
    del result[name]
    with pytest.raises(DisableDelayError, match=f"{name} is not a number"):
        disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


@pytest.mark.parametrize("name", ["level_0", "level_2", "held_current", "fixture_delay"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "3.0", None])
def test_non_finite_or_garbled_measure(name, value):
    result = fixture_result("fall")
    result[name] = value
    with pytest.raises(DisableDelayError, match=name):
        disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


@pytest.mark.parametrize("edge, current", [("fall", -3e-3), ("rise", 3e-3), ("fall", 0.0),
                                           ("rise", 0.0)])
def test_held_current_of_the_wrong_sign(edge, current):
    result = fixture_result(edge)
    result["held_current"] = current
    with pytest.raises(DisableDelayError, match="wrong sign"):
        disable_delay.fixture_figures(result, edge, ENDS[edge][2], 1.0, PAD_PF)


@pytest.mark.parametrize("edge, moved_level", [("fall", -0.1), ("fall", 3.1), ("rise", 3.4),
                                               ("rise", 0.2)])
def test_moved_level_past_the_rail_or_behind_the_held_level(edge, moved_level):
    result = fixture_result(edge)
    result[disable_delay.LEVELS[-1]] = moved_level
    with pytest.raises(DisableDelayError, match="not between"):
        disable_delay.fixture_figures(result, edge, ENDS[edge][2], 1.0, PAD_PF)


def test_repeated_level_of_a_run():
    result = fixture_result("fall")
    result["level_2"] = result["level_1"]
    with pytest.raises(DisableDelayError, match="repeat"):
        disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


@pytest.mark.parametrize("count", [None, 0, 1, 2, 4, 6])
def test_current_files_missing(count):
    result = fixture_result("fall")
    if count is None:
        del result["_file"]
    else:
        result["_file"] = (result["_file"][0],) * count
    with pytest.raises(DisableDelayError, match="current records"):
        disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


@pytest.mark.parametrize("text, match", [
    ("", "0 samples"),
    (" 0.0 3e-3\n", "1 samples"),
    (" 0.0 3e-3\n 1e-9 3e-3 0.5\n", "a line is not one time and one current"),
    (" 0.0 3e-3\n 1e-9 3e-3x\n", "unparsed line"),
    (" 0.0 3e-3\n 1e-9 nan\n", "a sample is not finite"),
    (" 0.0 3e-3\n 1e-9 3e-3\n 1e-9 3e-3\n", "times do not rise"),
    (" 1e-12 3e-3\n 1e-9 3e-3\n", "times do not rise from 0"),
])
@pytest.mark.parametrize("index", range(len(disable_delay.CURRENT_FILES)))
def test_garbled_current_file(text, match, index):
    result = fixture_result("fall")
    texts = list(result["_file"])
    texts[index] = text
    result["_file"] = tuple(texts)
    with pytest.raises(DisableDelayError, match=f"current_{index}.txt: {match}"):
        disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


# ==============================================================================
# Bound and worst
# ==============================================================================

@pytest.mark.parametrize("ours, direct, misses", [
    (1.6799, 1.6, 0),    # 5% of 1.6 ns is 80 ps
    (1.6801, 1.6, 1),
    (1.5201, 1.6, 0),
    (1.5199, 1.6, 1),
    (0.0219, 0.02, 0),   # 2 ps floor
    (0.0221, 0.02, 1),
    (0.0181, 0.02, 0),
    (0.0179, 0.02, 1),
])
def test_bound_just_inside_and_past(ours, direct, misses):
    rows, worst, found = disable_delay.judge([row(ours, direct)], "off-grid")
    assert len(found) == misses
    assert worst is rows[0]
    if misses:
        assert found[0].startswith(f"D1 {CELL} off-grid cell_rise at 0.06 ns: {ours:.4f} ns against")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    # 3 ps of 1.6 ns against 60 ps of 1.6 ns
    pair = [row(1.603, 1.6, "cell_fall at 0.06 ns"), row(1.66, 1.6, "cell_fall at 1.88 ns")]
    rows, worst, misses = disable_delay.judge([pair[k] for k in order], "off-grid")
    assert misses == []
    assert worst["what"] == "cell_fall at 1.88 ns"
    assert worst["margin"] == pytest.approx(60 / 80)


def test_worst_of_a_negative_error():
    rows, worst, _ = disable_delay.judge([row(1.55, 1.6, "a"), row(1.63, 1.6, "b")], "off-grid")
    assert worst["what"] == "a"
    assert worst["error_ps"] == pytest.approx(-50.0)


def test_non_finite_row_fails():
    with pytest.raises(DisableDelayError, match="not finite"):
        disable_delay.judge([row(math.nan, 1.6)], "off-grid")


def test_report_record_section():
    # 1.0700 ns against 1.0686 ns is 1.4 ps of a 53.4 ps allowance, 0.7311 ns
    # against 0.7300 ns 1.1 ps of 36.5 ps, and 0.3000 ns against 0.2831 ns
    # 16.9 ps of 14.2 ps
    rows = disable_delay.record_rows(CELL, "rise", {"cell_rise": 1.07, "rise_transition": 0.30},
                                     {"recorded_delay": 1.0686, "recorded_transition": 0.2831})
    rows += disable_delay.record_rows(CELL, "fall", {"cell_fall": 1.5997, "fall_transition": 0.7311},
                                      {"recorded_delay": 1.5997, "recorded_transition": 0.73})
    rows, _, misses = disable_delay.judge(rows, disable_delay.RECORD_LABEL,
                                          disable_delay.RECORD_SOURCE)
    text = disable_delay.report(CORNER.name, [], [], None, [], misses, {"wall": 1.0, "core": 2.0},
                                [], rows)
    lines = text.splitlines()
    start = lines.index("  Written tables at the first slew and smallest load against D1's own "
                        "crossings of the")
    assert lines[start + 1:start + 4] == [
        "  driver current in the fixture deck's held-level record. The delay runs from c2p_en at",
        "  its input threshold to the current at 10 % of its held value, the transition",
        "  from 90 % to 10 %. Bound.",
    ]
    assert lines[start + 5:start + 9] == [
        f"  {CELL:24s} cell_rise           1.0700     1.0686     +1.40   0.026",
        f"  {CELL:24s} rise_transition     0.3000     0.2831    +16.90   1.194",
        f"  {CELL:24s} cell_fall           1.5997     1.5997     +0.00   0.000",
        f"  {CELL:24s} fall_transition     0.7311     0.7300     +1.10   0.030",
    ]
    assert "verdict                FAIL" in text
    assert misses == [f"D1 {CELL} held-level record rise_transition: 0.3000 ns against 0.2831 ns "
                      "by D1's crossing, +16.9 ps, margin 1.19"]
    assert f"  {misses[0]}" in lines

    # No rows, no section
    text = disable_delay.report(CORNER.name, [], [], None, [], [], {"wall": 1.0, "core": 2.0}, [])
    assert "Written tables" not in text


# ==============================================================================
# Slews, tables and decks
# ==============================================================================

def test_offgrid_slews_midpoints_with_the_last_interval():
    slews = disable_delay.offgrid_slews([0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5])
    assert slews == pytest.approx([0.06, 0.135, 0.25, 0.485, 0.95, 1.88])


@pytest.mark.parametrize("grid", [[0.02], [0.1, 0.1], [0.2, 0.1]])
def test_offgrid_slews_refused(grid):
    with pytest.raises(DisableDelayError):
        disable_delay.offgrid_slews(grid)


def test_table_figures_read(tmp_path):
    path = write_table(tmp_path, capacitance={"pad": {"rise_capacitance": 0.16, "fall_capacitance": 0.17}},
                       rise_transition=0.28, fall_transition=0.73)
    found = disable_delay.table_figures(path, disable_delay.disable_arc(arcs.plan(CELL)))
    assert found["rise_capacitance"] == 0.16
    assert found["fall_capacitance"] == 0.17
    assert found["cell_rise"][0, 0] == 1.1
    assert found["cell_fall"][0, 0] == 1.6
    assert found["rise_transition"][0, 0] == 0.28
    assert found["fall_transition"][0, 0] == 0.73


@pytest.mark.parametrize("capacitance, match", [
    ({}, "no capacitance for pin pad"),
    ({"c2p": {"rise_capacitance": 0.03, "fall_capacitance": 0.03}}, "no capacitance for pin pad"),
    ({"pad": {"rise_capacitance": 0.16}}, "fall_capacitance is not a number"),
    ({"pad": {"rise_capacitance": 0.16, "fall_capacitance": math.nan}}, "not finite"),
    ({"pad": {"rise_capacitance": 0.0, "fall_capacitance": 0.16}}, "not positive"),
])
def test_table_without_pad_capacitance(tmp_path, capacitance, match):
    path = write_table(tmp_path, capacitance=capacitance)
    with pytest.raises(DisableDelayError, match=match):
        disable_delay.table_figures(path, disable_delay.disable_arc(arcs.plan(CELL)))


def test_table_file_missing_or_garbled(tmp_path):
    arc = disable_delay.disable_arc(arcs.plan(CELL))
    with pytest.raises(DisableDelayError, match="table file missing"):
        disable_delay.table_figures(tmp_path / "none.json", arc)
    path = write_table(tmp_path)
    path.write_text(path.read_text().replace('"cell_fall": [[1.6', '"cell_fall": [[NaN'))
    with pytest.raises(DisableDelayError, match="non-finite"):
        disable_delay.table_figures(path, arc)


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
def test_table_without_a_transition(tmp_path, kind):
    path = write_table(tmp_path)
    data = json.loads(path.read_text())
    del next(iter(data["arcs"].values()))[kind]
    path.write_text(json.dumps(data))
    with pytest.raises(DisableDelayError, match=f"no {kind} table"):
        disable_delay.table_figures(path, disable_delay.disable_arc(arcs.plan(CELL)))


def test_table_on_another_grid(tmp_path):
    path = write_table(tmp_path)
    data = json.loads(path.read_text())
    entry = next(iter(data["arcs"].values()))
    entry["index_1"] = [2 * s for s in entry["index_1"]]
    path.write_text(json.dumps(data))
    with pytest.raises(DisableDelayError, match="grid differs"):
        disable_delay.table_figures(path, disable_delay.disable_arc(arcs.plan(CELL)))


@pytest.mark.parametrize("edge, data, pull, target", [("fall", "1.2", "0", "fall=1"),
                                                      ("rise", "0", "3.3", "rise=1")])
def test_fixture_deck_rails(edge, data, pull, target):
    plan = arcs.plan(CELL)
    arc = disable_delay.disable_arc(plan)
    deck, required = disable_delay.fixture_deck(plan, arc, edge, 0.02, 1.0, CORNER, kit.header())
    lines = [line.strip() for line in deck.splitlines()]
    assert required == list(disable_delay.FIXTURE_RESULTS)
    assert f"Vdata  c2p 0 {data}" in lines
    assert f"Vpull  pull 0 {pull}" in lines
    assert "Cload pad 0 1p" in lines
    assert "Xdut vss vdd iovss iovdd c2p c2p_en pad_cell sg13g2_IOPadTriOut16mA" in lines
    assert "set num_threads=1" in lines
    assert "held_level" not in deck and "moved_level" not in deck

    # Five levels toward the pull's rail, 0 to 10 % of the way
    for k, share in enumerate(["0", "0.025", "0.05", "0.075", "0.1"]):
        assert f"let level_{k} = v(pad) + {share} * ({pull} - v(pad))" in lines
        assert f"echo level_{k} = $level_{k}" in lines

    # Each level held through its own run and record, then the direct fixture
    held = [lines.index(f"alter vhold dc = $level_{k}") for k in range(5)]
    records = [lines.index(f"wrdata current_{k}.txt i(vsense)") for k in range(5)]
    assert sum(line.startswith("wrdata ") for line in lines) == 5
    assert lines.count(next(line for line in lines if line.startswith("tran "))) == 6
    opened = lines.index("alter rhold = 1e+15")
    assert lines.index("op") < held[0] < records[0] < held[1] < records[1] < held[2] < records[2] \
        < held[3] < records[3] < held[4] < records[4] < opened
    enable = [k for k, line in enumerate(lines) if line.startswith("meas tran enable_time")]
    assert len(enable) == 1 and held[0] < enable[0] < records[0]
    fixture = next(line for line in lines if line.startswith("meas tran fixture_delay"))
    assert fixture.endswith(f"targ v(pad) val=$level_4 {target}")
    assert lines.index(fixture) > opened


# ==============================================================================
# Whole check with a fake ngspice
# ==============================================================================

def offgrid_log(data, **changes):
    """Off-grid log of the fake runs, the table's own figures unless changed"""
    plan = arcs.plan(CELL)
    arc = disable_delay.disable_arc(plan)
    _, required, _, _ = decks.disable_deck(plan, arc, 0.06, CORNER, kit.header(),
                                           netlist.diodes(CELL))
    offgrid = {name: 0.0 for name in required}
    offgrid.update({"delay_rise": 1.1e-9, "delay_fall": 1.6e-9,
                    "slew_rise": TRANSITION["rise"] * 1e-9, "slew_fall": TRANSITION["fall"] * 1e-9,
                    "held_level_rise": 0.3, "held_current_rise": -3e-3,
                    "held_level_fall": 3.0, "held_current_fall": 3e-3})
    offgrid.update(changes)
    (data / "offgrid.log").write_text("".join(f"{k} = {v:.6e}\n" for k, v in offgrid.items()))


@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """Fake ngspice on PATH with a fixture log per edge and one off-grid log"""
    bin_dir, data = tmp_path / "bin", tmp_path / "fake"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("SLIPR_D1_FAKE", str(data))

    data.mkdir()
    offgrid_log(data)
    for edge in ("rise", "fall"):
        result = fixture_result(edge)
        (data / f"fixture_{edge}.log").write_text(
            "".join(f"{k} = {result[k]:.6e}\n" for k in disable_delay.FIXTURE_RESULTS))
        (data / edge).mkdir()
        for name, text in zip(disable_delay.CURRENT_FILES, result["_file"]):
            (data / edge / name).write_text(text)
    return data


def report_of(build):
    return (build / "reports" / CORNER.name / "d1.txt").read_text()


def test_main_passes_and_writes_report(tmp_path, fake_runs, capsys):
    write_table(tmp_path)
    status = disable_delay.main(CORNER, [IN_CELL, CELL], tmp_path, workers=2)
    text = report_of(tmp_path)
    assert text == capsys.readouterr().out
    assert status == 0, text
    assert "verdict                pass" in text
    assert f"no disable arc         {IN_CELL}" in text

    # Off-grid, every kind at every midpoint
    assert f"  {CELL:24s} {'cell_rise':16s}   0.0600    1.1000     1.1000     +0.00   0.000" in text
    assert f"  {CELL:24s} {'cell_fall':16s}   1.8800    1.6000     1.6000     +0.00   0.000" in text
    assert f"  {CELL:24s} rise_transition    0.0600    0.0400     0.0400     +0.00   0.000" in text
    assert f"  {CELL:24s} fall_transition    1.8800    0.0600     0.0600     +0.00   0.000" in text
    lines = text.splitlines()
    section = lines[lines.index("  Table interpolated at each off-grid slew against a direct run of the "
                                "product's deck.") + 2:]
    section = [line.split() for line in section[:next(k for k, line in enumerate(section)
                                                      if line.startswith("  worst"))]]
    assert sorted((words[1], words[2]) for words in section) == sorted(itertools.product(
        ["cell_rise", "cell_fall", "rise_transition", "fall_transition"],
        ["0.0600", "0.1350", "0.2500", "0.4850", "0.9500", "1.8800"]))

    # Fixture: direct, all, two and one levels, then the voltage method
    assert f"  {CELL:24s} high to Z   1.000  1.2000  3.0000   2.7000     1.6966   1.6966    +0.00   " \
           "0.000   1.6966    +0.00   1.6966    +0.00" in text
    assert f"  {CELL:24s} low to Z    1.000  1.2000  0.3000   0.6000     1.2065   1.2065    +0.00   " \
           "0.000   1.2065    +0.00   1.2065    +0.00" in text
    assert f"  {CELL:24s} high to Z      1.6000      1.5702         -1.86" in text
    assert f"  {CELL:24s} low to Z       1.1000      1.0801         -1.81" in text

    # Delays and transitions against D1's crossings of the held-level record, rise fixture first
    start = lines.index("  Written tables at the first slew and smallest load against D1's own "
                        "crossings of the")
    assert lines[start + 5:start + 10] == [
        f"  {CELL:24s} cell_rise           1.1000     1.1000     +0.00   0.000",
        f"  {CELL:24s} rise_transition     0.0400     0.0400     +0.00   0.000",
        f"  {CELL:24s} cell_fall           1.6000     1.6000     +0.00   0.000",
        f"  {CELL:24s} fall_transition     0.0600     0.0600     +0.00   0.000",
        "",
    ]
    assert not (tmp_path / "runs" / CORNER.name / CELL / "d1_fixture_fall").exists()


def test_main_misses_an_offgrid_point(tmp_path, fake_runs):
    # 1.8 ns from 1.26 ns on leaves 1.7 ns at 0.95 and 1.8 ns at 1.88 ns against 1.6
    write_table(tmp_path, fall_rows=[1.6, 1.6, 1.6, 1.6, 1.6, 1.8, 1.8])
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    text = report_of(tmp_path)
    assert "verdict                FAIL" in text
    assert f"D1 {CELL} off-grid cell_fall at 0.95 ns: 1.7000 ns against 1.6000 ns direct" in text
    assert f"D1 {CELL} off-grid cell_fall at 1.88 ns: 1.8000 ns against 1.6000 ns direct" in text
    assert f"worst                  {CELL} cell_fall at 1.88 ns, margin 2.500" in text


def test_main_misses_an_offgrid_transition(tmp_path, fake_runs):
    # 0.05 ns direct against 0.04 ns written is 10 ps, past the 2 ps floor
    offgrid_log(fake_runs, slew_rise=0.05e-9)
    write_table(tmp_path)
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    text = report_of(tmp_path)
    assert f"D1 {CELL} off-grid rise_transition at 0.06 ns: 0.0400 ns against 0.0500 ns direct" in text
    assert f"D1 {CELL} off-grid fall_transition" not in text
    assert "second simulation" not in text


def test_main_misses_the_fixture(tmp_path, fake_runs):
    # 1 pF too much pad capacitance lands 105 ps late, past 5% of 1.697 ns
    write_table(tmp_path, capacitance={"pad": {"rise_capacitance": PAD_PF,
                                               "fall_capacitance": PAD_PF + 1.0}})
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    text = report_of(tmp_path)
    assert f"D1 {CELL} second method fixture high to Z:" in text
    assert f"D1 {CELL} second method fixture low to Z" not in text


@pytest.mark.parametrize("edge, other", [("fall", "rise"), ("rise", "fall")])
def test_main_misses_a_transition(tmp_path, fake_runs, edge, other):
    # Written and off-grid 0.09 ns against 0.8 * FALL_S in the held-level record
    offgrid_log(fake_runs, **{f"slew_{edge}": 0.09e-9})
    write_table(tmp_path, **{f"{edge}_transition": 0.09})
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    text = report_of(tmp_path)
    assert "verdict                FAIL" in text
    assert f"D1 {CELL} held-level record {edge}_transition: 0.0900 ns " \
           f"against {TRANSITION[edge]:.4f} ns by D1's crossing" in text
    assert f"D1 {CELL} held-level record {other}_transition" not in text
    assert f"D1 {CELL} held-level record cell_" not in text
    assert "off-grid" not in text.split("verdict")[1]


@pytest.mark.parametrize("edge, written, missed", [
    ("rise", 1.1549, False),   # 5% of 1.1 ns is 55 ps
    ("rise", 1.1551, True),
    ("rise", 1.0451, False),
    ("rise", 1.0449, True),
    ("fall", 1.6799, False),   # 5% of 1.6 ns is 80 ps
    ("fall", 1.6801, True),
    ("fall", 1.5201, False),
    ("fall", 1.5199, True),
])
def test_main_bounds_the_delay_by_the_record(tmp_path, fake_runs, edge, written, missed):
    # Written and off-grid delay moved together, so only the record's row can miss
    offgrid_log(fake_runs, **{f"delay_{edge}": written * 1e-9})
    write_table(tmp_path, **{edge: written})
    status = disable_delay.main(CORNER, [CELL], tmp_path, workers=2)
    text = report_of(tmp_path)
    assert f"  {CELL:24s} {f'cell_{edge}':16s} {written:9.4f} {DELAY[edge]:10.4f} " in text
    assert status == int(missed), text
    problems = text.split("verdict")[1].splitlines()[1:]
    if missed:
        assert problems == [f"  D1 {CELL} held-level record cell_{edge}: {written:.4f} ns against "
                            f"{DELAY[edge]:.4f} ns by D1's crossing, "
                            f"{(written - DELAY[edge]) * 1e3:+.1f} ps, "
                            f"margin {abs(written - DELAY[edge]) / (0.05 * DELAY[edge]):.2f}"]
    else:
        assert problems == []


@pytest.mark.parametrize("name", ["current_0.txt", "current_2.txt", "current_4.txt"])
def test_main_with_a_current_file_missing(tmp_path, fake_runs, name):
    write_table(tmp_path)
    (fake_runs / "rise" / name).unlink()
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    folder = tmp_path / "runs" / CORNER.name / CELL / "d1_fixture_rise"
    assert f"D1 {CELL} fixture low to Z: data file missing: {name} (run folder {folder})" \
        in report_of(tmp_path)
    assert (folder / "deck.log").exists()


def test_main_with_a_garbled_current_file(tmp_path, fake_runs):
    write_table(tmp_path)
    (fake_runs / "fall" / "current_0.txt").write_text(" 0.0 3e-3\n 1e-9 3e-3x\n")
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    folder = tmp_path / "runs" / CORNER.name / CELL / "d1_fixture_fall"
    assert f"D1 {CELL} fixture high to Z: current_0.txt: unparsed line: 1e-9 3e-3x " \
           f"(run folder {folder})" in report_of(tmp_path)


def test_main_without_pad_capacitance(tmp_path, fake_runs):
    write_table(tmp_path, capacitance={})
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    text = report_of(tmp_path)
    assert f"D1 {CELL}: " in text and "no capacitance for pin pad" in text
    assert "D1 judged no arc" not in text


# Cells without a disable arc and the words that name them
NO_DISABLE = [
    ([IN_CELL],                     f"{IN_CELL} has"),
    ([IN_CELL, OUT_CELL],           f"{IN_CELL} and {OUT_CELL} have"),
    ([OUT_CELL, "sg13g2_IOPadOut30mA", IN_CELL],
     f"{OUT_CELL}, sg13g2_IOPadOut30mA and {IN_CELL} have"),
]


@pytest.mark.parametrize("full", [True, False], ids=["full", "sample"])
@pytest.mark.parametrize("cells, named", NO_DISABLE, ids=["one", "two", "three"])
def test_main_does_not_apply_without_a_disable_arc(tmp_path, capsys, cells, named, full):
    assert disable_delay.main(CORNER, cells, tmp_path, full=full) == 0
    line = (f"D1 {CORNER.name} does not apply, {named} no disable arc, "
            f"only {CELL} and sg13g2_IOPadInOut30mA have one\n")
    assert capsys.readouterr().out == line
    assert report_of(tmp_path) == line
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("cells", [[IN_CELL, CELL], [CELL, IN_CELL]], ids=["last", "first"])
def test_main_applies_with_one_disable_arc_and_fails_without_its_table(tmp_path, cells):
    assert disable_delay.main(CORNER, cells, tmp_path, full=False) == 1
    text = report_of(tmp_path)
    assert "does not apply" not in text
    assert f"D1 {CELL}: table file missing" in text


def test_main_judging_nothing_of_a_disable_arc_fails(tmp_path, monkeypatch):
    write_table(tmp_path)
    monkeypatch.setattr(disable_delay, "cell_jobs", lambda *values: [])
    assert disable_delay.main(CORNER, [CELL], tmp_path) == 1
    assert "D1 judged no arc" in report_of(tmp_path)


# Off-grid midpoints of the cell's slew grid, in ns
MIDPOINTS = ["0.0600", "0.1350", "0.2500", "0.4850", "0.9500", "1.8800"]


def offgrid_section(text):
    lines = text.splitlines()
    section = lines[lines.index("  Table interpolated at each off-grid slew against a direct run of the "
                                "product's deck.") + 2:]
    return [line.split() for line in section[:next(k for k, line in enumerate(section)
                                                   if line.startswith("  worst"))]]


def test_main_sample_runs_both_ends(tmp_path, fake_runs, capsys):
    write_table(tmp_path)
    status = disable_delay.main(CORNER, [IN_CELL, CELL], tmp_path, workers=2, full=False)
    text = report_of(tmp_path)
    assert text == capsys.readouterr().out
    assert "  set                    sample, first and last off-grid slew a cell" in text
    assert "  off-grid slews         midpoint of the first and the last slew interval" in text
    assert sorted((words[1], words[2]) for words in offgrid_section(text)) == sorted(
        itertools.product(["cell_rise", "cell_fall", "rise_transition", "fall_transition"],
                          [MIDPOINTS[0], MIDPOINTS[-1]]))

    # Left out, not built, and the fixture and record as in the full set
    assert f"  {CELL:24s} 0.135, 0.25, 0.485, 0.95" in text
    assert f"  {'sg13g2_IOPadInOut30mA':24s} not run" in text
    assert f"  {CELL:24s} high to Z   1.000  1.2000  3.0000   2.7000     1.6966" in text
    assert f"  {CELL:24s} cell_fall           1.6000     1.6000     +0.00   0.000" in text
    assert status == 0, text
    assert "verdict                pass on the cells run, 1 of the sample not run" in text


def test_main_full_names_its_set(tmp_path, fake_runs):
    write_table(tmp_path)
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2, full=True) == 0
    text = report_of(tmp_path)
    assert "  set                    full, every off-grid slew" in text
    assert "did not run" not in text and "not run" not in text
    assert sorted({words[2] for words in offgrid_section(text)}) == MIDPOINTS


def test_main_sample_misses_at_its_last_slew_only(tmp_path, fake_runs):
    # The full set misses at 0.95 and 1.88 ns, the sample runs 1.88 ns alone
    write_table(tmp_path, fall_rows=[1.6, 1.6, 1.6, 1.6, 1.6, 1.8, 1.8])
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2, full=False) == 1
    text = report_of(tmp_path)
    assert "verdict                FAIL" in text
    assert f"D1 {CELL} off-grid cell_fall at 1.88 ns: 1.8000 ns against 1.6000 ns direct" in text
    assert "at 0.95 ns" not in text


@pytest.mark.parametrize("corner, status", [(CORNER.name, 0), ("tt_1p20V_3p30V_85C", 0),
                                            ("nokit_1p20V_3p30V_25C", 2)])
def test_command_exit_status(tmp_path, corner, status):
    result = subprocess.run([sys.executable, "-m", "slipr", "--build", str(tmp_path), "d1",
                             "--corner", corner, "--cells", IN_CELL, "--workers", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == status, result.stderr
    if status == 2:
        assert result.stderr.startswith("slipr: ")
        assert "Traceback" not in result.stderr
    else:
        assert result.stderr == ""
        assert result.stdout == (f"D1 {corner} does not apply, {IN_CELL} has no disable arc, "
                                 f"only {CELL} and sg13g2_IOPadInOut30mA have one\n")


# ==============================================================================
# Fixture deck in ngspice
# ==============================================================================

# The pad's driver as an 80 ohm conductance to the data level, turned off
# through a 0.3 ns lag of c2p_en, with 0.2 pF on the pad
LINEAR_DRIVER = f"""
.subckt {CELL} {" ".join(netlist.ports(CELL))}
Rgate  c2p_en gate 1k
Cgate  gate vss 0.3p
Bdrive pad iovss i = 0.0125 * v(gate, vss) / 1.2 * (v(pad, iovss) - 2.75 * v(c2p, vss))
Cpad   pad iovss 0.2p
.ends {CELL}
"""


def fixture_run(tmp_path, dut, edge="fall"):
    plan = arcs.plan(CELL)
    arc = disable_delay.disable_arc(plan)
    deck, required = disable_delay.fixture_deck(plan, arc, edge, arc.slews[0], min(arc.loads),
                                                CORNER, kit.header())
    return spice.run(tmp_path / "fixture", deck, {"dut.sp": dut}, required,
                     read=disable_delay.CURRENT_FILES)


@pytest.mark.spice
@pytest.mark.parametrize("edge, other_level, held_level", [("fall", 0.0, 3.3 * 12.5 / 13.5),
                                                          ("rise", 3.3, 3.3 * 1.0 / 13.5)])
def test_linear_driver_in_ngspice(tmp_path, edge, other_level, held_level):
    # A model linear in v is exact for a driver linear in the pad voltage
    result = fixture_run(tmp_path, LINEAR_DRIVER, edge)
    found = disable_delay.fixture_figures(result, edge, other_level, 1.0, 0.2)
    assert found["held_level"] == pytest.approx(held_level, rel=1e-4)
    assert found["all_levels"] == pytest.approx(found["direct"], rel=1e-3)
    assert found["two_level"] == pytest.approx(found["direct"], rel=1e-3)
    assert found["one_level"] < found["direct"] * 0.97

    # The held pad's current follows the gate, which has fallen 4 % of its
    # way when the 25 ps ramp ends and then decays on 1 kohm and 0.3 pF, so
    # the current falls from 90 % to 10 % in 0.3 ns ln 9
    assert found["recorded_transition"] == pytest.approx(0.3 * math.log(9.0), rel=1e-3)


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_fixture_of_the_pad(tmp_path, edge):
    # At the first slew and 1 pF, with the pad's capacitance from the
    # product's charge deck of the pad pin
    plan = arcs.plan(CELL)
    arc = disable_delay.disable_arc(plan)
    pin = next(p for p in plan.pins if p.pin == "pad")
    dut, diodes = netlist.render(CELL), netlist.diodes(CELL)
    deck, required, swing, _, _ = decks.capacitance_deck(plan, pin, CORNER, kit.header(), diodes)
    charge = spice.run(tmp_path / "capacitance", deck, {"dut.sp": dut}, required)
    pad_pf = characterise.pin_capacitance("pad", charge, swing, tmp_path)[f"{edge}_capacitance"]

    other_level = disable_delay.fixture_levels(plan, arc, edge, CORNER)[1]
    result = fixture_run(tmp_path, dut, edge)
    found = disable_delay.fixture_figures(result, edge, other_level, 1.0, pad_pf)
    held_level = found["held_level"]
    assert abs(held_level - (HIGH - other_level)) < 0.4
    assert result["held_current"] == pytest.approx((held_level - other_level) / OHM, rel=1e-3)
    for level, share in zip(disable_delay.LEVELS, disable_delay.LEVEL_SHARES):
        assert result[level] == pytest.approx(held_level + 0.1 * share * (other_level - held_level),
                                              rel=1e-4)

    # All five levels within the bound of the direct fixture
    name = f"fixture {disable_delay.EDGE_NAMES[edge]}"
    _, _, misses = disable_delay.judge([dict(cell=CELL, what=name, ours=found["all_levels"],
                                             direct=found["direct"])], "second method")
    assert misses == [], misses

    # The driver's current grows as the pad leaves its level, more so further on
    assert found["one_level"] < found["two_level"] <= found["all_levels"] < found["direct"]

    # The product's disable deck at the same slew against D1's crossings of the held-level record
    deck, required, _, _ = decks.disable_deck(plan, arc, arc.slews[0], CORNER, kit.header(),
                                              diodes)
    direct = spice.run(tmp_path / "disable", deck, {"dut.sp": dut}, required)
    written = {f"cell_{edge}": direct[f"delay_{edge}"] * 1e9,
               f"{edge}_transition": direct[f"slew_{edge}"] * 1e9}
    _, _, misses = disable_delay.judge(disable_delay.record_rows(CELL, edge, written, found),
                                       disable_delay.RECORD_LABEL, disable_delay.RECORD_SOURCE)
    assert misses == [], misses
