# ------------------------------------------------------------------------------
# tests/test_netlist.py  Rendered hierarchies, swapped cards and diodes
# ------------------------------------------------------------------------------

import re
from collections import Counter

import pytest

from slipr import arcs, kit, netlist
from slipr.netlist import NetlistError

_PARAM = re.compile(r"(\w+)\s*=\s*([^\s()]+)")


def card_params(text, name):
    match = re.search(rf"^\.MODEL\s+{name}\s+D\s*\((.*?)\)", text, re.M | re.I | re.S)
    assert match, f"no card {name}"
    return dict((key.lower(), value) for key, value in _PARAM.findall(match.group(1)))


def uses_substrate(sub):
    return any(netlist.SUBSTRATE in line.split() for line in sub.lines)


def expected_line(line):
    """The kit line as the render should leave it."""
    words = line.split()
    if line[0] in "Xx" and netlist.parse_instance(line).callee == "dantenna":
        plain = [i for i, w in enumerate(words) if i > 0 and "=" not in w]
        words[plain[-1]] = "slipr_dantenna"
        return " ".join(words)
    return line


@pytest.fixture(scope="module")
def kit_subckts():
    return netlist.kit_subckts()


# ==============================================================================
# Rendered hierarchy
# ==============================================================================

@pytest.mark.parametrize("cell", arcs.CELLS)
def test_device_lines_are_the_kits(cell, kit_subckts):
    ours = netlist.parse_subckts(netlist.render(cell, kit_subckts))
    order = netlist.hierarchy(cell, kit_subckts)
    assert set(ours) == set(order) | {"slipr_dantenna"}
    for name in order:
        theirs = kit_subckts[name]
        lines = [line for line in ours[name].lines if line != netlist.SUBSTRATE_TIE]
        assert ours[name].ports == theirs.ports
        assert lines == [expected_line(line) for line in theirs.lines]


@pytest.mark.parametrize("cell", arcs.CELLS)
def test_only_dantenna_changes(cell, kit_subckts):
    ours = netlist.parse_subckts(netlist.render(cell, kit_subckts))
    swapped, dantenna = 0, 0
    for name in netlist.hierarchy(cell, kit_subckts):
        lines = [line for line in ours[name].lines if line != netlist.SUBSTRATE_TIE]
        for mine, theirs in zip(lines, kit_subckts[name].lines):
            if theirs[0] in "Xx" and netlist.parse_instance(theirs).callee == "dantenna":
                dantenna += 1
            if mine == theirs:
                continue
            changed = [(ours_word, kit_word) for ours_word, kit_word in zip(mine.split(), theirs.split())
                       if ours_word != kit_word]
            assert changed == [("slipr_dantenna", "dantenna")]
            swapped += 1
    assert swapped == dantenna > 0


@pytest.mark.parametrize("cell", arcs.CELLS)
def test_substrate_tie_only_where_sub_is_used(cell, kit_subckts):
    text = netlist.render(cell, kit_subckts)
    ours = netlist.parse_subckts(text)
    order = netlist.hierarchy(cell, kit_subckts)
    for name in order:
        ties = ours[name].lines.count(netlist.SUBSTRATE_TIE)
        assert ties == (1 if uses_substrate(kit_subckts[name]) else 0)
        assert len(ours[name].lines) == len(kit_subckts[name].lines) + ties
        if ties:
            assert ours[name].lines[-1] == netlist.SUBSTRATE_TIE
    users = [name for name in order if uses_substrate(kit_subckts[name])]
    assert text.count(netlist.SUBSTRATE_TIE) == len(users)


def test_substrate_users_by_cell(kit_subckts):
    users = {cell: [name for name in netlist.hierarchy(cell, kit_subckts)
                    if uses_substrate(kit_subckts[name])]
             for cell in arcs.CELLS}
    assert users == {
        "sg13g2_IOPadIn":         ["sg13g2_SecondaryProtection"],
        "sg13g2_IOPadOut4mA":     [],
        "sg13g2_IOPadOut30mA":    [],
        "sg13g2_IOPadTriOut16mA": [],
        "sg13g2_IOPadInOut30mA":  ["sg13g2_SecondaryProtection"],
    }


def test_render_without_swap_keeps_kit(kit_subckts):
    cell = "sg13g2_IOPadIn"
    text = netlist.render(cell, kit_subckts, swap=False)
    assert "slipr_dantenna" not in text
    ours = netlist.parse_subckts(text)
    for name in netlist.hierarchy(cell, kit_subckts):
        lines = [line for line in ours[name].lines if line != netlist.SUBSTRATE_TIE]
        assert lines == kit_subckts[name].lines


# ==============================================================================
# Swapped diode cards
# ==============================================================================

def test_swapped_cards_hold_no_transit_time():
    assert not re.search(r"\btt\s*=", netlist.swapped_cards(), re.I)


def test_swapped_cards_renamed():
    text = netlist.swapped_cards()
    for kit_name, own_name in netlist.CARD_NAMES.items():
        assert re.search(rf"^\.MODEL\s+{own_name}\s+D\b", text, re.M | re.I)
        assert not re.search(rf"^\.MODEL\s+{kit_name}\b", text, re.M | re.I)
    assert re.search(r"^D1 1 2 slipr_darea\b", text, re.M)
    assert re.search(r"^D2 1 2 slipr_dperim\b", text, re.M)
    assert ".subckt slipr_dantenna 1 2" in text


@pytest.mark.parametrize("kit_name", list(netlist.CARD_NAMES))
def test_swapped_cards_keep_other_parameters(kit_name):
    theirs = card_params(kit.diode_cards().read_text(), kit_name)
    ours = card_params(netlist.swapped_cards(), netlist.CARD_NAMES[kit_name])
    assert "tt" in theirs
    del theirs["tt"]
    assert ours == theirs


def test_kit_transit_times():
    transit = netlist.kit_transit_times()
    assert transit["dantenna"] == pytest.approx(7.009e-7)
    assert transit["slipr_dantenna"] == transit["dantenna"]
    assert transit["dpantenna"] > 0


# ==============================================================================
# Diode instances
# ==============================================================================

def test_diodes_of_pad_in(kit_subckts):
    # Kinds are the kit's; the render points dantenna at slipr_dantenna
    found = {diode["path"]: diode for diode in netlist.diodes("sg13g2_IOPadIn", kit_subckts)}
    assert len(found) == 6
    assert Counter(diode["kind"] for diode in found.values()) == {"dantenna": 3, "dpantenna": 3}

    padres = "xdut.xleveldown.padres"
    expected = {
        "xdut.xdcndiode.xdcdiode[0]":      ("dantenna",  "iovss", "pad",   "1.26um", "27.78um"),
        "xdut.xdcndiode.xdcdiode[1]":      ("dantenna",  "iovss", "pad",   "1.26um", "27.78um"),
        "xdut.xdcpdiode.xdcdiode[0]":      ("dpantenna", "pad",   "iovdd", "1.26um", "27.78um"),
        "xdut.xdcpdiode.xdcdiode[1]":      ("dpantenna", "pad",   "iovdd", "1.26um", "27.78um"),
        "xdut.xleveldown.xsecondprot.xdn": ("dantenna",  "iovss", padres,  "3.1um",  "0.64um"),
        "xdut.xleveldown.xsecondprot.xdp": ("dpantenna", padres,  "iovdd", "0.64um", "4.98um"),
    }
    for path, (kind, anode, cathode, length, width) in expected.items():
        diode = found[path]
        ours = (diode["kind"], diode["anode"], diode["cathode"], diode["l"], diode["w"])
        assert ours == (kind, anode, cathode, length, width)


def test_diodes_of_pad_out(kit_subckts):
    found = netlist.diodes("sg13g2_IOPadOut4mA", kit_subckts)
    assert len(found) == 6
    gates = {diode["path"]: (diode["anode"], diode["cathode"])
             for diode in found if diode["path"].endswith("xdgate")}
    assert gates == {"xdut.xnclamp.xdgate": ("iovss", "xdut.ngate"),
                     "xdut.xpclamp.xdgate": ("xdut.pgate", "iovdd")}


# ==============================================================================
# Faults
# ==============================================================================

def test_cell_not_in_kit(kit_subckts):
    with pytest.raises(NetlistError):
        netlist.render("nokit", kit_subckts)
    with pytest.raises(NetlistError):
        netlist.ports("nokit", kit_subckts)


def test_ends_without_subckt():
    with pytest.raises(NetlistError):
        netlist.parse_subckts("R1 a b 1k\n.ends stray\n")


@pytest.fixture
def no_kit(tmp_path, monkeypatch):
    # Empty kit folder under a made-up name
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.liberty.cache_clear()
    kit._lef_text.cache_clear()
    yield
    kit.liberty.cache_clear()
    kit._lef_text.cache_clear()


def test_wrong_kit(no_kit):
    with pytest.raises(kit.KitError):
        kit.io_spice()
    with pytest.raises(kit.KitError):
        netlist.kit_subckts()
    with pytest.raises(kit.KitError):
        kit.header()


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.io_spice()


@pytest.mark.parametrize("cell", ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"])
def test_latch_nodes_of_the_output_pads(kit_subckts, cell):
    assert all(netlist.has_node(cell, path, kit_subckts) for path in arcs.GATE_LATCHES)


@pytest.mark.parametrize("path", ["xgatelu.xngate_levelup.nonode", "xgatelu.xnone.lvld",
                                  "xnone.xngate_levelup.lvld", "lvld"])
def test_latch_node_not_found(kit_subckts, path):
    assert not netlist.has_node("sg13g2_IOPadOut4mA", path, kit_subckts)
