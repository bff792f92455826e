# ------------------------------------------------------------------------------
# tests/test_three_state_logic.py  Driver off follows a pull, on follows c2p
# ------------------------------------------------------------------------------

import itertools

import pytest

from slipr import corners, netlist, spice

CORNER = corners.parse("tt_1p20V_3p30V_25C")
CELLS  = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA")

# Pull of signoff's logic bench, 7.04 uS, held here to its operating point
PULL_OHM  = 1 / 7.04e-6
SHARE     = 0.1

DECK = """* three-state levels of {cell} against a pull
{models}
.include dut.sp
.temp {temp}
Vvdd   vdd   0 {vdd}
Vvss   vss   0 0
Viovdd iovdd 0 {iovdd}
Viovss iovss 0 0
Vdata  c2p    0 0
Venable c2p_en 0 0
Vpull  pull   0 0
Rpull  pad pull {pull:.6g}
Xdut {ports} {cell}
.control
set num_threads=1
{steps}
.endc
.end
"""


def cases():
    """Enable, data and pull rail of each operating point"""
    return list(itertools.product((0, 1), (0, 1), ("iovss", "iovdd")))


def name(enable, data, rail, node):
    return f"{node}_en{enable}_d{data}_{rail}"


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    return {cell: run(cell, tmp_path_factory) for cell in CELLS}


def run(cell, tmp_path_factory):
    """Pad and p2c levels at every enable, data and pull rail"""
    nodes = ["pad"] + (["p2c"] if "p2c" in netlist.ports(cell) else [])
    steps, required = [], []
    for enable, data, rail in cases():
        steps += [f"alter venable dc = {CORNER.vdd * enable:g}",
                  f"alter vdata dc = {CORNER.vdd * data:g}",
                  f"alter vpull dc = {CORNER.supply(rail):g}", "op"]
        for node in nodes:
            label = name(enable, data, rail, node)
            steps += [f"let {label} = v({node})", f'set {label} = "$&{label}"']
            required.append(label)
        steps.append("destroy all")

    # Echoed after the last analysis, so no solver note splits a line
    steps += [f"echo {label} = ${label}" for label in required]
    deck = DECK.format(cell=cell, models="\n".join(CORNER.model_lines()), temp=CORNER.temp,
                       vdd=CORNER.vdd, iovdd=CORNER.iovdd, pull=PULL_OHM,
                       ports=" ".join(netlist.ports(cell)), steps="\n".join(steps))
    folder = tmp_path_factory.mktemp(cell)
    return spice.run(folder / "run", deck, {"dut.sp": netlist.render(cell)}, required)


def near(value, target, swing):
    return abs(value - target) <= SHARE * swing


@pytest.mark.spice
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("data", [0, 1])
@pytest.mark.parametrize("rail", ["iovss", "iovdd"])
def test_driver_off_follows_the_pull(levels, cell, data, rail):
    value = levels[cell][name(0, data, rail, "pad")]
    assert near(value, CORNER.supply(rail), CORNER.iovdd), f"{cell} pad {value:.4f} V"


@pytest.mark.spice
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("data", [0, 1])
@pytest.mark.parametrize("rail", ["iovss", "iovdd"])
def test_driver_on_follows_c2p(levels, cell, data, rail):
    value = levels[cell][name(1, data, rail, "pad")]
    assert near(value, CORNER.iovdd * data, CORNER.iovdd), f"{cell} pad {value:.4f} V"


@pytest.mark.spice
@pytest.mark.parametrize("enable, data, rail", cases())
def test_p2c_follows_the_pad(levels, enable, data, rail):
    results = levels["sg13g2_IOPadInOut30mA"]
    pad = results[name(enable, data, rail, "pad")]
    level = CORNER.vdd if pad > CORNER.iovdd / 2 else 0.0
    assert near(results[name(enable, data, rail, "p2c")], level, CORNER.vdd)
