# ------------------------------------------------------------------------------
# tests/test_characterise_stimulus.py  Input ramps, breakpoints and sweep decks
# ------------------------------------------------------------------------------

import re

import pytest

from slipr import arcs, characterise, corners, grids, kit, netlist

_MEAS = re.compile(r"^meas tran (\w+) trig (\S+) val=(\S+) (rise|fall)=1 "
                   r"targ (\S+) val=(\S+) (rise|fall)=1$")


@pytest.fixture(scope="module")
def header():
    return kit.header()


def sweep_deck(cell, header):
    plan = arcs.plan(cell)
    arc = plan.arcs[0]
    corner = corners.parse(corners.DEFAULT)
    deck, required, forward, pairs = characterise.combinational_deck(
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


# ==============================================================================
# Ramps and breakpoints
# ==============================================================================

def test_ramp_of_kit_header(header):
    # 10-90 slew of 1 ns is 80% of the full ramp
    assert characterise.ramp_ns(1.0, header) == pytest.approx(1.25, rel=1e-12)
    assert characterise.ramp_ns(0.02, header) == pytest.approx(0.025, rel=1e-12)


def test_ramp_follows_thresholds_and_derate(header):
    other = dict(header, slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
                 slew_derate_from_library=0.5)
    assert characterise.ramp_ns(1.2, other) == pytest.approx(1.2 * 0.5 / 0.6, rel=1e-12)


def test_edges():
    rise, fall, stop = characterise.edges(1.25, 3.0)
    assert rise == pytest.approx(characterise.START_NS)
    assert fall == pytest.approx(rise + 1.25 + 3.0)
    assert stop == pytest.approx(fall + 1.25 + 3.0)


def test_pwl_breakpoints():
    shape, stop = characterise.pwl(0.0, 1.2, 1.25, 3.0)
    points = breakpoints(shape)
    times = [t for t, _ in points]
    assert [v for _, v in points] == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert times == sorted(times)
    assert len(set(times)) == len(times)
    assert times[1] == pytest.approx(0.2e-9)
    assert times[2] - times[1] == pytest.approx(1.25e-9, rel=1e-6)
    assert times[3] - times[2] == pytest.approx(3.0e-9, rel=1e-6)
    assert times[4] - times[3] == pytest.approx(1.25e-9, rel=1e-6)
    assert stop == pytest.approx(8.7)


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
