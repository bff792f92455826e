# ------------------------------------------------------------------------------
# tests/test_left_out.py  Arcs left out on an N1 miss, and their listing
# ------------------------------------------------------------------------------

import json

import pytest

from slipr import characterise, cli, corners, kit, tables
from slipr.checks import diode_bias, holdout

CELL   = "sg13g2_IOPadInOut30mA"
CORNER = corners.parse("tt_1p20V_3p30V_25C")
P2C    = "pad_to_p2c_combinational"
KEY    = f"slipr:arc:{CELL}/{CORNER.name}/{P2C}"

# Measured bias of the left-out arc, 327 mV as the report rounds it
MEASURED_V = 0.3272


def n1_row(forward, share, run="run"):
    return {"run": run, "anode": "a", "cathode": "k", "forward_v": forward,
            "tt_charge_c": 0.0, "share": share, "cleared": False}


# ==============================================================================
# N1 of one arc's runs
# ==============================================================================

@pytest.mark.parametrize("forward, misses", [(0.2499, 0), (0.25, 1), (0.2501, 1)])
def test_forward_bias_bound(forward, misses):
    assert len(diode_bias.part_failures([n1_row(forward, 1e-6)])) == misses


@pytest.mark.parametrize("share, misses", [(0.000999, 0), (0.001, 1), (0.00101, 1)])
def test_charge_share_bound(share, misses):
    assert len(diode_bias.part_failures([n1_row(0.1, share)])) == misses


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_forward_bias_named_in_both_orders(order):
    rows = [n1_row(0.30, None, "slew 0.24"), n1_row(0.33, None, "slew 0.12")]
    rows = [rows[i] for i in order]
    (miss,) = diode_bias.part_failures(rows)
    assert "0.3300 V at slew 0.12" in miss


def test_runs_without_load_charge_judged_on_bias():
    assert diode_bias.part_failures([n1_row(0.1, None), n1_row(0.2, None)]) == []


def test_no_rows_fails():
    with pytest.raises(diode_bias.DiodeBiasError):
        diode_bias.part_failures([])


# ==============================================================================
# Listing in the open list
# ==============================================================================

def made_up_tables():
    """Tables of the bidirectional pad on 2 by 2 grids, p2c left out"""
    arcs = {}
    for pin in kit.cell_group(CELL).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            arc = {"related_pin": str(timing["related_pin"]).strip('"'),
                   "pin": str(pin.args[0]).strip('"'),
                   "timing_type": str(timing["timing_type"]).strip('"'),
                   "timing_sense": str(timing["timing_sense"]).strip('"'),
                   "index_1": [0.1, 2.5], "index_2": [1.0, 10.0]}
            for kind in tables.TABLE_KINDS:
                arc[kind] = [[0.4, 0.9], [0.5, 1.1]]
            arcs[f"{arc['related_pin']}_to_{arc['pin']}_{arc['timing_type']}"] = arc
    caps = {pin: {"rise_capacitance": 0.03, "fall_capacitance": 0.03} for pin in ("c2p", "c2p_en", "pad")}
    n1 = diode_bias.summary([n1_row(0.1, 1e-6)])
    miss = f"N1 forward bias {MEASURED_V:.4f} V at {P2C} slew 0.12 ns load 0.24 pF: xdut.pgate to iovdd"
    return {
        "cell": CELL, "corner": CORNER.name,
        "conditions": {"process": "tt", "vdd": CORNER.vdd, "iovdd": CORNER.iovdd, "temp": CORNER.temp},
        "arcs": arcs, "capacitance": caps, "n1": n1,
        "left_out": {P2C: {"misses": [miss], "table": arcs.pop(P2C),
                           "figures": {"forward_v": MEASURED_V, "forward_at": "slew 0.12 ns",
                                       "judged_v": MEASURED_V, "judged_at": "slew 0.12 ns",
                                       "share": None, "share_at": None, "second_look": []}}},
        "budget": {"parts": {}, "runs": 0, "core_s": 0.0, "cached": 0, "cached_core_s": 0.0,
                   "wall_s": 0.0, "retries": []},
    }


@pytest.fixture
def fake_characterise(tmp_path, monkeypatch):
    measured = {"forward_v": MEASURED_V}

    def run(cell, corner, build, workers=None, keep=False, stream=None, cache=None):
        data = made_up_tables()
        data["left_out"][P2C]["figures"]["forward_v"] = measured["forward_v"]
        data["left_out"][P2C]["figures"]["judged_v"] = measured["forward_v"]
        out = build / "tables" / corner.name / f"{cell}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(data))
        return data
    monkeypatch.setattr(characterise, "characterise", run)

    # H1 judges no arc of the made-up tables
    def judged(cell, corner, build, workers=None, keep=False, cache=None, stream=None):
        data = tables.load(build / "tables" / corner.name / f"{cell}.json")
        data["h1"] = {"rows": [], "worst": {}, "budget": data["budget"]}
        return data
    monkeypatch.setattr(holdout, "check", judged)
    return tmp_path, measured


def lib(build, pending):
    return cli.main(["--build", str(build), "lib", "--cells", CELL, "--pending", str(pending)])


def listed(build, row):
    pending = build / "pending"
    pending.write_text(row + "\n")
    return pending


def test_listed_arc_at_its_figure_passes_and_stays_out(fake_characterise, capsys):
    build, _ = fake_characterise
    assert lib(build, listed(build, f"{KEY}    left out: N1 forward bias 327 mV at 0.12 ns")) == 0
    text = (build / "lib" / CORNER.name / f"{CELL}.lib").read_text()
    assert 'related_pin : "pad"' not in text
    assert 'related_pin : "c2p_en"' in text
    report = (build / "reports" / CORNER.name / f"{CELL}.n1.txt").read_text()
    assert f"left out {P2C}, listed as {KEY}" in report
    assert "0.3272 V" in report
    assert "row states  N1 forward bias 327 mV" in report


@pytest.mark.parametrize("measured, status", [(0.3274, 0), (0.3276, 1), (2.0, 1), (0.3264, 1)])
def test_listed_figure_holds_to_the_report_rounding(fake_characterise, capsys, measured, status):
    build, figures = fake_characterise
    figures["forward_v"] = measured
    assert lib(build, listed(build, f"{KEY}    left out: N1 forward bias 327 mV")) == status
    if status:
        assert f"{KEY} states N1 forward bias 327 mV where the run measures" in capsys.readouterr().err


def test_listed_row_without_a_figure_fails(fake_characterise, capsys):
    build, _ = fake_characterise
    assert lib(build, listed(build, f"{KEY}    left out on N1")) == 1
    assert "states no N1 figure" in capsys.readouterr().err


def test_unlisted_arc_fails(fake_characterise, capsys):
    build, _ = fake_characterise
    assert lib(build, listed(build, f"slipr:arc:other/{CORNER.name}/pad_to_p2c_combinational    another row")) == 1
    assert f"does not list {KEY}" in capsys.readouterr().err
    report = (build / "reports" / CORNER.name / f"{CELL}.n1.txt").read_text()
    assert "NOT LISTED" in report


def test_missing_list_fails(fake_characterise):
    build, _ = fake_characterise
    assert lib(build, build / "no_pending") == 1


def test_garbled_list_fails(fake_characterise, capsys):
    build, _ = fake_characterise
    assert lib(build, listed(build, "no key or reason")) == 2
    assert "has no key and reason" in capsys.readouterr().err


# ==============================================================================
# Rows against the arcs left out
# ==============================================================================

def entry(forward, share=None):
    return {"misses": [], "figures": {"forward_v": forward, "judged_v": forward, "share": share,
                                      "second_look": []}}


def test_row_of_a_written_arc_fails():
    rows = {KEY: "left out: N1 forward bias 327 mV"}
    (line,) = diode_bias.stale_rows(CELL, CORNER.name, {}, rows)
    assert "passes N1 and H1 and is written" in line


def test_rows_of_other_cells_ignored():
    rows = {f"slipr:arc:other/{CORNER.name}/x": "left out: N1 forward bias 327 mV",
            f"slipr:arc:{CELL}/tt_1p20V_3p30V_m40C/x": "left out: N1 forward bias 327 mV"}
    assert diode_bias.listing_problems(CELL, CORNER.name, {}, rows) == []
    assert diode_bias.stale_rows(CELL, CORNER.name, {}, rows) == []


@pytest.mark.parametrize("reason, problems", [
    ("N1 forward bias 327 mV, N1 tt charge share 1.500e-01 %", 0),
    ("N1 forward bias 327 mV", 1),
    ("N1 forward bias 327 mV, N1 tt charge share 1.501e-01 %", 1),
])
def test_share_miss_stated_with_the_bias(reason, problems):
    left_out = {P2C: entry(0.3272, 1.5e-3)}
    assert len(diode_bias.listing_problems(CELL, CORNER.name, left_out, {KEY: reason})) == problems


def test_left_out_arc_without_figures_fails():
    with pytest.raises(diode_bias.DiodeBiasError, match="carries no N1 figures"):
        diode_bias.listing_problems(CELL, CORNER.name, {P2C: {"misses": []}},
                                    {KEY: "N1 forward bias 327 mV"})


@pytest.mark.parametrize("forward, share, text", [
    (0.2499, None, []),
    (0.25, None, ["N1 forward bias 250 mV"]),
    (0.1, 9.99e-4, []),
    (0.1, 1e-3, ["N1 tt charge share 1.000e-01 %"]),
])
def test_listed_text_at_the_bounds(forward, share, text):
    figures = {"forward_v": forward, "judged_v": forward, "share": share, "second_look": []}
    assert diode_bias.listed_text(figures) == text
