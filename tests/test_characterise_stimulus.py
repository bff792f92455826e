# ------------------------------------------------------------------------------
# tests/test_characterise_stimulus.py  Input ramps, breakpoints and sweep decks
# ------------------------------------------------------------------------------

import dataclasses
import re

import pytest

from slipr import arcs, corners, decks, grids, kit, netlist
from slipr.decks import stimulus

_MEAS = re.compile(r"^meas tran (\w+) trig (\S+) val=(\S+) (rise|fall)=1 "
                   r"targ (\S+) val=(\S+) (rise|fall)=1$")


@pytest.fixture(scope="module")
def header():
    return kit.header()


def sweep_deck(cell, header):
    plan = arcs.plan(cell)
    arc = plan.arcs[0]
    corner = corners.parse(corners.DEFAULT)
    deck, required, forward, pairs = decks.combinational_deck(
        plan, arc, arc.slews[0], corner, header, netlist.diodes(cell))
    return arc, deck, required


def measures(deck):
    """Trigger and target of each meas line, by name."""
    found = {}
    for line in deck.splitlines():
        match = _MEAS.match(line)
        if match:
            name, trig, trig_v, trig_edge, targ, targ_v, targ_edge = match.groups()
            found[name] = (trig, float(trig_v), trig_edge, targ, float(targ_v), targ_edge)
    return found


def breakpoints(shape):
    numbers = [float(w) for w in shape.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def made_up_header(header, rise=(20.0, 80.0), fall=(30.0, 70.0), derate=0.8):
    """Kit header with other slew thresholds on each edge and another derate"""
    return dict(header,
                slew_lower_threshold_pct_rise=rise[0], slew_upper_threshold_pct_rise=rise[1],
                slew_lower_threshold_pct_fall=fall[0], slew_upper_threshold_pct_fall=fall[1],
                slew_derate_from_library=derate)


def segments(shape):
    """Lengths in ns of the rising and of the falling segments of a PWL"""
    points = breakpoints(shape)
    rising, falling = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 > v0:
            rising.append((t1 - t0) * 1e9)
        elif v1 < v0:
            falling.append((t1 - t0) * 1e9)
    return rising, falling


def deck_shapes(deck, source="Vin"):
    """Every input PWL of a deck, its source line first and each alter after it"""
    first = re.findall(rf"^{source}\s+\S+ 0 pwl\((.*)\)$", deck, re.M)
    return first + re.findall(r"^alter @vin\[pwl\] = \[ (.*) \]$", deck, re.M)


# ==============================================================================
# Ramps and breakpoints
# ==============================================================================

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_of_kit_header(header, edge):
    # 10-90 slew of 1 ns is 80% of the full ramp on both edges
    assert stimulus.ramp_ns(1.0, header, edge) == pytest.approx(1.25, rel=1e-12)
    assert stimulus.ramp_ns(0.02, header, edge) == pytest.approx(0.025, rel=1e-12)


def test_kit_ramps_alike_on_both_edges(header):
    for slew in (0.02, 0.12, 0.64, 3.5):
        rise, fall = stimulus.ramps_ns(slew, header)
        assert rise == fall == pytest.approx(slew / 0.8, rel=1e-12)


def test_ramp_follows_each_edge_thresholds_and_derate(header):
    other = made_up_header(header, derate=0.5)
    assert stimulus.ramp_ns(1.2, other, "rise") == pytest.approx(1.2 * 0.5 / 0.6, rel=1e-12)
    assert stimulus.ramp_ns(1.2, other, "fall") == pytest.approx(1.2 * 0.5 / 0.4, rel=1e-12)
    assert stimulus.ramps_ns(1.2, other) == pytest.approx((1.0, 1.5), rel=1e-12)
    swapped = made_up_header(header, rise=(30.0, 70.0), fall=(20.0, 80.0), derate=0.5)
    assert stimulus.ramps_ns(1.2, swapped) == pytest.approx((1.5, 1.0), rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_thresholds_just_apart_and_equal(header, edge):
    apart = dict(header, **{f"slew_lower_threshold_pct_{edge}": 50.0,
                            f"slew_upper_threshold_pct_{edge}": 50.5})
    assert stimulus.ramp_ns(0.01, apart, edge) == pytest.approx(2.0, rel=1e-9)
    for upper in (50.0, 49.5):
        closed = dict(apart, **{f"slew_upper_threshold_pct_{edge}": upper})
        with pytest.raises(ValueError, match="do not rise"):
            stimulus.ramp_ns(0.01, closed, edge)


@pytest.mark.parametrize("edge", ["both", "Rise", None])
def test_ramp_of_unknown_edge_fails(header, edge):
    with pytest.raises(ValueError, match="none of"):
        stimulus.ramp_ns(1.0, header, edge)


@pytest.mark.parametrize("key", ["slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                                 "slew_derate_from_library"])
def test_ramp_without_header_entry_fails(header, key):
    short = dict(header)
    del short[key]
    with pytest.raises(KeyError):
        stimulus.ramps_ns(1.0, short)


def test_edges():
    rise, fall, stop = stimulus.edges(1.25, 2.5, 3.0)
    assert rise == pytest.approx(stimulus.START_NS)
    assert fall == pytest.approx(rise + 1.25 + 3.0)
    assert stop == pytest.approx(fall + 2.5 + 3.0)


def test_pwl_breakpoints():
    shape, stop = stimulus.pwl(0.0, 1.2, 1.25, 2.5, 3.0)
    points = breakpoints(shape)
    times = [t for t, _ in points]
    assert [v for _, v in points] == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert times == sorted(times)
    assert len(set(times)) == len(times)
    assert times[1] == pytest.approx(0.2e-9)
    assert times[2] - times[1] == pytest.approx(1.25e-9, rel=1e-6)
    assert times[3] - times[2] == pytest.approx(3.0e-9, rel=1e-6)
    assert times[4] - times[3] == pytest.approx(2.5e-9, rel=1e-6)
    assert stop == pytest.approx(9.95)


def test_pwl_rise_and_fall_ramps_in_both_orders():
    for rise_ramp, fall_ramp in ((0.4, 0.9), (0.9, 0.4)):
        shape, _ = stimulus.pwl(0.0, 3.3, rise_ramp, fall_ramp, 2.0)
        rising, falling = segments(shape)
        assert rising == [pytest.approx(rise_ramp, abs=1e-5)]
        assert falling == [pytest.approx(fall_ramp, abs=1e-5)]


# ==============================================================================
# Each input edge's own slew thresholds in the rendered decks
# ==============================================================================

@pytest.mark.parametrize("cell", ["sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"])
def test_sweep_deck_ramps_each_edge_by_its_thresholds(header, cell):
    # 20-80 rise spans 60%, 30-70 fall 40%, derate 0.8
    other = made_up_header(header)
    plan = arcs.plan(cell)
    arc = plan.arcs[0]
    corner = corners.parse(corners.DEFAULT)
    for slew in arc.slews:
        deck, *_ = decks.combinational_deck(plan, arc, slew, corner, other, [])
        shapes = deck_shapes(deck)
        assert len(shapes) == 1 + len(arc.loads)
        for shape in shapes:
            rising, falling = segments(shape)
            assert rising == [pytest.approx(slew * 0.8 / 0.6, abs=2e-5)]
            assert falling == [pytest.approx(slew * 0.8 / 0.4, abs=2e-5)]


def test_sweep_deck_ramps_alike_on_the_kit_header(header):
    plan = arcs.plan("sg13g2_IOPadOut4mA")
    arc = plan.arcs[0]
    deck, *_ = decks.combinational_deck(plan, arc, 0.64, corners.parse(corners.DEFAULT),
                                        header, [])
    for shape in deck_shapes(deck):
        assert segments(shape) == ([pytest.approx(0.8, abs=2e-5)], [pytest.approx(0.8, abs=2e-5)])


@pytest.mark.parametrize("rise, fall", [((20.0, 80.0), (30.0, 70.0)), ((30.0, 70.0), (20.0, 80.0))])
def test_sweep_deck_step_from_the_shorter_ramp(header, rise, fall):
    # The input pad keeps the ramp rule, and a 0.02 ns slew into 0.24 pF
    # keeps its step bound by the ramp
    other = made_up_header(header, rise, fall)
    plan = arcs.plan("sg13g2_IOPadIn")
    arc = dataclasses.replace(plan.arcs[0], slews=[0.02], loads=[0.24])
    deck, *_ = decks.combinational_deck(plan, arc, 0.02, corners.parse(corners.DEFAULT), other, [])
    largest = float(re.search(r"^tran \S+ \S+ 0 (\S+)$", deck, re.M).group(1)) * 1e9
    transition = stimulus.transition_ns(plan, 0.24)
    shorter = stimulus.max_step_ns(0.02 * 0.8 / 0.6, transition)
    assert shorter != pytest.approx(stimulus.max_step_ns(0.02 * 0.8 / 0.4, transition), rel=1e-3)
    assert largest == pytest.approx(shorter, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [((20.0, 80.0), (30.0, 70.0)), ((30.0, 70.0), (20.0, 80.0))])
def test_capacitance_deck_ramps_and_windows_each_edge(header, rise, fall):
    other = made_up_header(header, rise, fall)
    rise_span, fall_span = (rise[1] - rise[0]) / 100.0, (fall[1] - fall[0]) / 100.0
    plan = arcs.plan("sg13g2_IOPadOut4mA")
    pin = plan.pins[0]
    deck, *_ = decks.capacitance_deck(plan, pin, corners.parse(corners.DEFAULT), other, [])
    rise_ramp, fall_ramp = pin.ramp * 0.8 / rise_span, pin.ramp * 0.8 / fall_span
    [shape] = deck_shapes(deck, "Vpin")
    assert segments(shape) == ([pytest.approx(rise_ramp, abs=2e-5)], [pytest.approx(fall_ramp, abs=2e-5)])

    # Falling charge counted from the start of the falling ramp to the end
    points = breakpoints(shape)
    fall_from = float(re.search(r"charge_fall integ i\(vpin\) from=(\S+) ", deck).group(1))
    assert fall_from == pytest.approx(points[3][0], rel=1e-5)
    largest = float(re.search(r"^tran \S+ \S+ 0 (\S+)$", deck, re.M).group(1)) * 1e9
    transition = stimulus.transition_ns(plan, max(pin.loads.values()))
    assert largest == pytest.approx(stimulus.max_step_ns(min(rise_ramp, fall_ramp), transition), rel=1e-6)
    assert largest != pytest.approx(stimulus.max_step_ns(max(rise_ramp, fall_ramp), transition), rel=1e-3)


# ==============================================================================
# Sweep deck of the output pad
# ==============================================================================

def test_one_tran_per_load(header):
    arc, deck, required = sweep_deck("sg13g2_IOPadOut4mA", header)
    lines = [line.strip() for line in deck.splitlines()]
    assert sum(line.startswith("tran ") for line in lines) == len(arc.loads)
    assert not any(line.lower().startswith(".tran") for line in lines)
    assert "set num_threads=1" in lines
    assert sum(line.startswith("alter cload") for line in lines) == len(arc.loads)
    for k in range(len(arc.loads)):
        for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
            assert f"{name}_{k}" in required


def test_output_pad_thresholds(header):
    arc, deck, _ = sweep_deck("sg13g2_IOPadOut4mA", header)
    found = measures(deck)
    assert found["delay_rise_0"] == ("v(c2p)", 0.6, "rise", "v(pad)", 1.65, "rise")
    assert found["delay_fall_0"] == ("v(c2p)", 0.6, "fall", "v(pad)", 1.65, "fall")
    assert found["slew_rise_0"] == ("v(pad)", 0.33, "rise", "v(pad)", 2.97, "rise")
    assert found["slew_fall_0"] == ("v(pad)", 2.97, "fall", "v(pad)", 0.33, "fall")
    assert len(found) == 4 * len(arc.loads)


def test_output_pad_loads_in_order(header):
    arc, deck, _ = sweep_deck("sg13g2_IOPadOut4mA", header)
    loads = [float(v) for v in re.findall(r"^alter cload = (\S+)$", deck, re.M)]
    assert loads == pytest.approx([load * 1e-12 for load in arc.loads], rel=1e-6)


# ==============================================================================
# Sweep deck of the input pad
# ==============================================================================

def test_input_pad_first_load_added(header):
    arc, deck, _ = sweep_deck("sg13g2_IOPadIn", header)
    _, kit_loads = kit.index_grid("sg13g2_IOPadIn", "p2c", "pad")
    assert kit_loads[0] == pytest.approx(0.024)
    added = grids.added("sg13g2_IOPadIn", arc.key, "index_2")
    assert arc.loads[0] == 0.005
    assert arc.loads[1:] == sorted(list(kit_loads) + added)
    assert re.search(r"^Cload p2c 0 0\.005p$", deck, re.M)
    loads = [float(v) for v in re.findall(r"^alter cload = (\S+)$", deck, re.M)]
    assert loads == pytest.approx([v * 1e-12 for v in arc.loads], rel=1e-6)


def test_input_pad_thresholds(header):
    _, deck, _ = sweep_deck("sg13g2_IOPadIn", header)
    found = measures(deck)
    assert found["delay_rise_0"] == ("v(pad)", 1.65, "rise", "v(p2c)", 0.6, "rise")
    assert found["slew_rise_0"] == ("v(p2c)", 0.12, "rise", "v(p2c)", 1.08, "rise")
