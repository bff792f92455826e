# ------------------------------------------------------------------------------
# tests/test_three_state_decks.py  Enable and disable decks and their rows
# ------------------------------------------------------------------------------

import re

import pytest

from slipr import arcs, characterise, corners, decks, kit, netlist, spice
from slipr.decks import stimulus
from slipr.checks import disable_delay

CELL   = "sg13g2_IOPadTriOut16mA"
BIDIR  = "sg13g2_IOPadInOut30mA"
CORNER = corners.parse("ss_1p08V_3p00V_125C")

_MEAS = re.compile(r"^meas tran (\w+) trig (\S+) val=(\S+) (rise|fall)=1 "
                   r"targ (\S+) val=(\S+) (rise|fall)=1$")


@pytest.fixture(scope="module")
def header():
    return kit.header()


def arc_of(plan, timing_type):
    return next(arc for arc in plan.arcs if arc.timing_type == timing_type)


def measures(deck):
    found = {}
    for line in deck.splitlines():
        match = _MEAS.match(line)
        if match:
            found[match.group(1)] = match.groups()[1:]
    return found


def made_up_header(header):
    """20-80 rise spans 60%, 30-70 fall 40%, derate 0.8"""
    return dict(header, slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
                slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0,
                slew_derate_from_library=0.8)


def segments(shape):
    """Lengths in ns of the rising and of the falling segments of a PWL"""
    numbers = [float(word) for word in shape.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    rising, falling = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 > v0:
            rising.append((t1 - t0) * 1e9)
        elif v1 < v0:
            falling.append((t1 - t0) * 1e9)
    return rising, falling


def input_shapes(deck):
    """The enable input's PWL on its source line and in each alter"""
    first = re.findall(r"^Vin\s+c2p_en 0 pwl\((.*)\)$", deck, re.M)
    return first + re.findall(r"^alter @vin\[pwl\] = \[ (.*) \]$", deck, re.M)


def largest_steps_ns(deck):
    return [float(step) * 1e9 for step in re.findall(r"^tran \S+ \S+ 0 (\S+)$", deck, re.M)]


# ==============================================================================
# Plans
# ==============================================================================

@pytest.mark.parametrize("cell", [CELL, BIDIR])
def test_three_state_arcs_and_senses(cell):
    plan = arcs.plan(cell)
    found = {(a.related_pin, a.pin, a.timing_type, a.timing_sense) for a in plan.arcs}
    expected = {("c2p", "pad", "combinational", "positive_unate"),
                ("c2p_en", "pad", "three_state_enable", "positive_unate"),
                ("c2p_en", "pad", "three_state_disable", "negative_unate")}
    if cell == BIDIR:
        expected.add(("pad", "p2c", "combinational", "positive_unate"))
    assert found == expected
    assert arc_of(plan, "combinational").side == {"c2p_en": "vdd"}
    assert {pin.pin for pin in plan.pins} == {"c2p", "c2p_en", "pad"}
    pad = next(pin for pin in plan.pins if pin.pin == "pad")
    assert pad.side == {"c2p_en": "vss", "c2p": "vss"}
    assert pad.ramp == arcs.PAD_RAMP_NS


def test_bidirectional_receiver_runs_with_the_driver_off():
    plan = arcs.plan(BIDIR)
    receiver = next(a for a in plan.arcs if a.pin == "p2c")
    assert receiver.side == {"c2p_en": "vss", "c2p": "vss"}
    assert receiver.loads[0] == arcs.CORE_LOAD_PF
    assert receiver.drive == arcs.DRIVE["sg13g2_IOPadIn"]


def test_arc_drive_sizes_the_run():
    plan = arcs.plan(BIDIR)
    receiver = next(a for a in plan.arcs if a.pin == "p2c")
    sized = stimulus.sized(plan, receiver)
    assert (sized.r_kohm, sized.t0_ns, sized.edge_ns) == arcs.DRIVE["sg13g2_IOPadIn"]
    data = arc_of(plan, "combinational")
    assert stimulus.sized(plan, data) is plan


# ==============================================================================
# Enable deck
# ==============================================================================

def test_enable_deck_both_data_levels(header):
    plan = arcs.plan(CELL)
    arc = arc_of(plan, "three_state_enable")
    deck, required, forward, pairs = decks.enable_deck(
        plan, arc, arc.slews[0], CORNER, header, netlist.diodes(CELL))
    lines = deck.splitlines()

    # Pad rises from iovss with data high, falls from iovdd with data low
    data = [line for line in lines if line.startswith("alter vdata dc")]
    hold = [line for line in lines if line.startswith("alter vhold dc")]
    assert data[:2] == [f"alter vdata dc = {CORNER.vdd:g}", "alter vdata dc = 0"]
    assert hold[:2] == ["alter vhold dc = 0", f"alter vhold dc = {CORNER.iovdd:g}"]
    assert len(data) == len(hold) == 2 * len(arc.loads)

    found = measures(deck)
    rise, fall = found["delay_rise_0"], found["delay_fall_0"]
    assert rise[:3] == ("v(c2p_en)", f"{CORNER.vdd / 2:.6g}", "rise")
    assert rise[3:] == ("v(pad)", f"{CORNER.iovdd / 2:.6g}", "rise")
    assert fall[:3] == ("v(c2p_en)", f"{CORNER.vdd / 2:.6g}", "rise")
    assert fall[3:] == ("v(pad)", f"{CORNER.iovdd / 2:.6g}", "fall")
    assert found["slew_fall_0"][1] == f"{0.9 * CORNER.iovdd:.6g}"
    assert found["slew_fall_0"][4] == f"{0.1 * CORNER.iovdd:.6g}"
    assert len(forward) == len(arc.loads)
    assert len(forward[0]) == 2 * len(pairs)
    for kind in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        assert f"{kind}_{len(arc.loads) - 1}" in required


def test_hold_switch_opens_as_the_ramp_starts(header):
    plan = arcs.plan(CELL)
    arc = arc_of(plan, "three_state_enable")
    deck, *_ = decks.enable_deck(plan, arc, arc.slews[-1], CORNER, header, [])
    release = re.search(r"^Vrelease release 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    points = list(zip(map(float, release[0::2]), map(float, release[1::2])))
    start = stimulus.START_NS * 1e-9
    assert points[1] == (pytest.approx(start), 1.0)
    assert points[2][1] == 0.0 and points[2][0] == pytest.approx(start + 1e-12)
    enable = re.search(r"^Vin\s+c2p_en 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert float(enable[2]) == pytest.approx(start)


@pytest.mark.parametrize("cell", [CELL, BIDIR])
def test_enable_ramp_takes_the_rise_thresholds(header, cell):
    plan = arcs.plan(cell)
    arc = arc_of(plan, "three_state_enable")
    for slew in arc.slews:
        deck, *_ = decks.enable_deck(plan, arc, slew, CORNER, made_up_header(header), [])
        shapes = input_shapes(deck)
        assert len(shapes) == 1 + 2 * len(arc.loads)
        for shape in shapes:
            assert segments(shape) == ([pytest.approx(slew * 0.8 / 0.6, abs=2e-5)], [])
        for largest, load in zip(largest_steps_ns(deck), [l for l in arc.loads for _ in (0, 1)]):
            sized = stimulus.sized(plan, arc)
            expected = stimulus.timing_step_ns(sized, slew * 0.8 / 0.6,
                                               stimulus.transition_ns(sized, load))
            assert largest == pytest.approx(expected, rel=1e-6)


# ==============================================================================
# Disable deck and rows
# ==============================================================================

@pytest.mark.parametrize("cell", [CELL, BIDIR])
def test_disable_ramp_takes_the_fall_thresholds(header, cell):
    plan = arcs.plan(cell)
    arc = arc_of(plan, "three_state_disable")
    for slew in arc.slews:
        deck, *_ = decks.disable_deck(plan, arc, slew, CORNER, made_up_header(header), [])
        [shape] = input_shapes(deck)
        assert segments(shape) == ([], [pytest.approx(slew * 0.8 / 0.4, abs=2e-5)])
        sized = stimulus.sized(plan, arc)
        expected = stimulus.timing_step_ns(sized, slew * 0.8 / 0.4, stimulus.transition_ns(sized, 0.0))
        assert largest_steps_ns(deck) == [pytest.approx(expected, rel=1e-6)] * 2


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_d1_fixture_ramp_takes_the_fall_thresholds(header, edge):
    plan = arcs.plan(CELL)
    arc = arc_of(plan, "three_state_disable")
    slew, load = arc.slews[1], min(arc.loads)
    deck, _ = disable_delay.fixture_deck(plan, arc, edge, slew, load, CORNER, made_up_header(header))
    [shape] = input_shapes(deck)
    assert segments(shape) == ([], [pytest.approx(slew * 0.8 / 0.4, abs=2e-5)])

def test_disable_deck_rails_and_directions(header):
    plan = arcs.plan(CELL)
    arc = arc_of(plan, "three_state_disable")
    deck, required, forward, pairs = decks.disable_deck(
        plan, arc, arc.slews[0], CORNER, header, netlist.diodes(CELL))
    lines = deck.splitlines()
    assert f"alter vpull dc = {CORNER.iovdd:g}" in lines
    assert "alter vpull dc = 0" in lines
    assert lines.index(f"alter vpull dc = {CORNER.iovdd:g}") < lines.index("alter vdata dc = 1.08")

    # Sinking driver's current rises to zero, sourcing one falls
    found = measures(deck)
    assert found["delay_rise"][:3] == ("v(c2p_en)", f"{CORNER.vdd / 2:.6g}", "fall")
    assert found["delay_rise"][3:] == ("i(vsense)", "$tenth_rise", "rise")
    assert found["delay_fall"][3:] == ("i(vsense)", "$tenth_fall", "fall")
    assert found["slew_fall"] == ("i(vsense)", "$ninety_fall", "fall", "i(vsense)", "$tenth_fall", "fall")
    assert "let ninety_rise = 0.9 * i(vsense)" in lines
    assert "let tenth_rise = 0.1 * i(vsense)" in lines
    assert re.search(r"^Xdut .* pad_cell sg13g2_IOPadTriOut16mA$", deck, re.M)
    assert "Vsense pad_cell pad 0" in lines
    for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "held_current_rise"):
        assert name in required
    assert len(forward) == 1 and len(forward[0]) == 2 * len(pairs)


def disable_result(rise=-3e-3, fall=3e-3):
    return {"delay_rise": 1.1e-9, "delay_fall": 1.6e-9, "slew_rise": 0.28e-9, "slew_fall": 0.73e-9,
            "held_current_rise": rise, "held_current_fall": fall}


def test_disable_row_same_at_every_load():
    row = characterise.disable_row(disable_result(), 3, "folder")
    assert row["cell_rise"] == [pytest.approx(1.1)] * 3
    assert row["cell_fall"] == [pytest.approx(1.6)] * 3
    assert row["rise_transition"] == [pytest.approx(0.28)] * 3
    assert row["fall_transition"] == [pytest.approx(0.73)] * 3


def test_disable_row_derate_divides_transitions_only():
    row = characterise.disable_row(disable_result(), 1, "folder", derate=0.5)
    assert row["cell_fall"] == [pytest.approx(1.6)]
    assert row["fall_transition"] == [pytest.approx(1.46)]


@pytest.mark.parametrize("rise, fall", [(3e-3, 3e-3), (-3e-3, -3e-3), (3e-3, -3e-3), (0.0, 3e-3)])
def test_disable_held_currents_of_the_wrong_sign_fail(rise, fall):
    with pytest.raises(spice.SpiceError, match="wrong sign"):
        characterise.disable_row(disable_result(rise, fall), 1, "folder")


def test_disable_missing_measure_fails():
    result = disable_result()
    del result["slew_rise"]
    with pytest.raises(KeyError):
        characterise.disable_row(result, 1, "folder")


# ==============================================================================
# Forward-bias results against diode pairs
# ==============================================================================

def test_forward_pairs_repeat_over_runs():
    pairs = [("a", "b"), ("c", "d")]
    found = characterise.forward_pairs(["f0", "f1", "f2", "f3"], pairs)
    assert found == [("f0", ("a", "b")), ("f1", ("c", "d")), ("f2", ("a", "b")), ("f3", ("c", "d"))]


@pytest.mark.parametrize("names, pairs", [(["f0", "f1", "f2"], [("a", "b"), ("c", "d")]),
                                          (["f0"], [])])
def test_forward_pairs_that_do_not_fit_fail(names, pairs):
    with pytest.raises(ValueError, match="do not fit"):
        characterise.forward_pairs(names, pairs)
