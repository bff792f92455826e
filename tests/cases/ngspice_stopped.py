# ------------------------------------------------------------------------------
# tests/cases/ngspice_stopped.py  Writes the stopped second look log case
# ------------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

from slipr import arcs, characterise, corners, decks, kit, netlist, spice

CELL    = "sg13g2_IOPadInOut30mA"
SLEW    = 0.12
LOAD    = 0.24
POINTS  = 5000
PAIRS   = {("xdut.pgate", "iovdd"), ("iovss", "xdut.ngate")}
CASE    = Path(__file__).with_name("ngspice_stopped.txt")


def main(folder):
    plan = arcs.plan(CELL)
    arc = next(a for a in plan.arcs if a.key == "pad_to_p2c_combinational")
    arc = dataclasses.replace(arc, loads=[LOAD])
    corner = corners.parse(corners.DEFAULT)
    subckts = netlist.kit_subckts()
    diodes = netlist.diodes(CELL, subckts)
    make = characterise._Bounded(characterise._Maker(decks.combinational_deck, plan, arc, SLEW,
                                                     corner, kit.header(), diodes), POINTS)
    paths = [d["path"] for d in diodes if (d["anode"], d["cathode"]) in PAIRS]
    text, _ = netlist.render_kit_cards(CELL, paths, subckts)
    try:
        spice.run(folder, make(), {"dut.sp": text}, [], keep=True)
    except spice.SpiceError:
        pass

    # Progress text cut, up to the stop line
    lines = (Path(folder) / "deck.log").read_text(errors="replace").split("\n")
    stop = next(i for i, line in enumerate(lines) if "condition met" in line)
    lines[stop] = "\r".join(lines[stop].split("\r")[-3:])
    kept = [line for line in lines[:stop] if "Reference value" not in line] + lines[stop:]
    CASE.write_text("\n".join(kept))


if __name__ == "__main__":
    main(sys.argv[1])
