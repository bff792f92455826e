# ------------------------------------------------------------------------------
# tests/test_negative_delay.py  Input pad rise delay below zero
# ------------------------------------------------------------------------------

import dataclasses

import pytest

from slipr import arcs, corners, decks, kit, netlist, spice

CELL  = "sg13g2_IOPadIn"
SLEW  = 3.5
LOAD  = 0.096


@pytest.mark.spice
def test_rise_delay_negative_at_large_slew(tmp_path):
    # On a slow pad ramp, p2c crosses 0.6 V before pad crosses 1.65 V,
    # so the rise delay is below zero.
    plan = arcs.plan(CELL)
    arc = dataclasses.replace(plan.arcs[0], slews=[SLEW], loads=[LOAD])
    corner = corners.parse(corners.DEFAULT)
    deck, required, _, _ = decks.combinational_deck(
        plan, arc, SLEW, corner, kit.header(), netlist.diodes(CELL))

    results = spice.run(tmp_path / "run", deck, {"dut.sp": netlist.render(CELL)}, required)

    assert results["delay_rise_0"] < -0.3e-9
    assert results["delay_fall_0"] > 0
