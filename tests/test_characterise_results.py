# ------------------------------------------------------------------------------
# tests/test_characterise_results.py  Tables and capacitances from measures
# ------------------------------------------------------------------------------

import pytest

from slipr import characterise, spice

# Two loads, every measure distinct, in seconds
MEASURES = {
    "delay_rise_0": 1.10e-9, "delay_fall_0": 1.30e-9, "slew_rise_0": 0.40e-9, "slew_fall_0": 0.70e-9,
    "delay_rise_1": 2.10e-9, "delay_fall_1": 2.50e-9, "slew_rise_1": 1.60e-9, "slew_fall_1": 1.90e-9,
}
SWING = 1.2


def swapped(measures, first, second):
    out = dict(measures)
    for k in range(2):
        out[f"{first}_{k}"], out[f"{second}_{k}"] = measures[f"{second}_{k}"], measures[f"{first}_{k}"]
    return out


# ==============================================================================
# Table rows
# ==============================================================================

def test_measures_map_to_their_tables():
    row = characterise.slew_row(MEASURES, 2, 1.0)
    assert row["cell_rise"]       == pytest.approx([1.10, 2.10], rel=1e-12)
    assert row["cell_fall"]       == pytest.approx([1.30, 2.50], rel=1e-12)
    assert row["rise_transition"] == pytest.approx([0.40, 1.60], rel=1e-12)
    assert row["fall_transition"] == pytest.approx([0.70, 1.90], rel=1e-12)


@pytest.mark.parametrize("first, second, kinds", [
    ("delay_rise", "delay_fall", ("cell_rise", "cell_fall")),
    ("slew_rise",  "slew_fall",  ("rise_transition", "fall_transition")),
], ids=["delay", "slew"])
def test_swapped_edges_swap_the_tables(first, second, kinds):
    plain = characterise.slew_row(MEASURES, 2, 1.0)
    other = characterise.slew_row(swapped(MEASURES, first, second), 2, 1.0)
    assert other[kinds[0]] == plain[kinds[1]]
    assert other[kinds[1]] == plain[kinds[0]]
    assert other[kinds[0]] != plain[kinds[0]]


@pytest.mark.parametrize("derate", [0.5, 2.0])
def test_derate_divides_transitions_only(derate):
    row = characterise.slew_row(MEASURES, 2, derate)
    assert row["rise_transition"] == pytest.approx([0.40 / derate, 1.60 / derate], rel=1e-12)
    assert row["fall_transition"] == pytest.approx([0.70 / derate, 1.90 / derate], rel=1e-12)
    assert row["cell_rise"] == pytest.approx([1.10, 2.10], rel=1e-12)
    assert row["cell_fall"] == pytest.approx([1.30, 2.50], rel=1e-12)


def test_missing_measure_fails():
    short = dict(MEASURES)
    del short["slew_fall_1"]
    with pytest.raises(KeyError):
        characterise.slew_row(short, 2, 1.0)


# ==============================================================================
# Pin capacitance
# ==============================================================================

def test_rise_charge_is_negative_into_the_pin(tmp_path):
    caps = characterise.pin_capacitance("c2p", {"charge_rise": -4.8e-15, "charge_fall": 6.0e-15},
                                        SWING, tmp_path)
    assert caps["rise_capacitance"] == pytest.approx(4.0e-3, rel=1e-12)
    assert caps["fall_capacitance"] == pytest.approx(5.0e-3, rel=1e-12)


@pytest.mark.parametrize("rise, fall", [
    (4.8e-15,  6.0e-15),
    (-4.8e-15, -6.0e-15),
    (0.0,      6.0e-15),
    (-4.8e-15, 0.0),
    (float("nan"), 6.0e-15),
], ids=["rise sign", "fall sign", "rise zero", "fall zero", "rise nan"])
def test_capacitance_not_positive_fails(tmp_path, rise, fall):
    with pytest.raises(spice.SpiceError, match="c2p not positive"):
        characterise.pin_capacitance("c2p", {"charge_rise": rise, "charge_fall": fall}, SWING, tmp_path)


def test_smallest_positive_capacitance_passes(tmp_path):
    caps = characterise.pin_capacitance("c2p", {"charge_rise": -1e-30, "charge_fall": 1e-30},
                                        SWING, tmp_path)
    assert caps["rise_capacitance"] > 0 and caps["fall_capacitance"] > 0


def test_missing_charge_fails(tmp_path):
    with pytest.raises(KeyError):
        characterise.pin_capacitance("c2p", {"charge_rise": -4.8e-15}, SWING, tmp_path)


# ==============================================================================
# N1 row label
# ==============================================================================

def test_n1_label_carries_units():
    label = characterise.n1_label("pad_to_p2c_combinational", 0.6, 0.096)
    assert label == "pad_to_p2c_combinational slew 0.6 ns load 0.096 pF"
