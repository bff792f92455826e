# ------------------------------------------------------------------------------
# tests/test_disable_delay.py  Check D1, fixture calculation, bounds and runs
# ------------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slipr import arcs, characterise, corners, kit, netlist, spice
from slipr.checks import disable_delay
from slipr.checks.disable_delay import DisableDelayError

ROOT     = Path(__file__).resolve().parents[1]
CORNER   = corners.parse(corners.DEFAULT)
CELL     = "sg13g2_IOPadTriOut16mA"
IN_CELL  = "sg13g2_IOPadIn"
OHM      = characterise.PULL_OHM
FARAD    = 1.2e-12
TENTH    = math.log(1.0 / 0.9)

# Made-up fixture of the fake runs, SI units
STEP_S   = 1.0e-9
ENABLE_S = 2.125e-10
LEVELS   = {"rise": (0.3, 0.6, 3.3), "fall": (3.0, 2.7, 0.0)}
PAD_PF   = 0.2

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


def step_current(held_level, other_level, stop=STEP_S, end=6e-9):
    """Times and current of a driver holding the pad, then off at stop"""
    amps = (held_level - other_level) / OHM
    return np.array([0.0, stop, stop + 1e-15, end]), np.array([amps, amps, 0.0, 0.0])


def fixture_result(edge):
    """Results of one fake fixture run at 1 pF whose driver holds, then stops at STEP_S"""
    held_level, moved_level, other_level = LEVELS[edge]
    current = record(*step_current(held_level, other_level))
    delay_s = STEP_S + OHM * (1e-12 + PAD_PF * 1e-12) * TENTH - ENABLE_S
    return {"held_level": held_level, "held_current": (held_level - other_level) / OHM,
            "moved_level": moved_level, "enable_time": ENABLE_S, "fixture_delay": delay_s,
            "_file": (current, current)}


def figures(edge):
    other_level = LEVELS[edge][2]
    return disable_delay.fixture_figures(fixture_result(edge), edge, other_level, 1.0, PAD_PF)


def row(ours, direct, what="cell_rise at 0.06 ns"):
    return {"cell": CELL, "what": what, "ours": ours, "direct": direct}


def write_table(build, cell=CELL, rise=1.1, fall=1.6, capacitance=None, fall_rows=None):
    """Table file of the disable arc on the planned grid, constant unless given rows"""
    arc = disable_delay.disable_arc(arcs.plan(cell))
    shape = (len(arc.slews), len(arc.loads))
    entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense, "index_1": arc.slews, "index_2": arc.loads,
             "cell_rise": np.full(shape, rise).tolist(),
             "cell_fall": (np.full(shape, fall) if fall_rows is None
                           else np.repeat(np.asarray(fall_rows)[:, None], shape[1], axis=1)).tolist()}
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
    held_level, moved_level, other_level = LEVELS[edge]
    current = step_current(held_level, other_level)
    found = disable_delay.move_time(current, current, held_level, moved_level, other_level, OHM, FARAD)
    expected = STEP_S + OHM * FARAD * TENTH
    assert found == pytest.approx(expected, abs=0.05e-12)

    # C doubled lands 126 ps late, the rail swapped never moves there
    doubled = disable_delay.move_time(current, current, held_level, moved_level, other_level, OHM,
                                      2 * FARAD)
    assert doubled - expected == pytest.approx(OHM * FARAD * TENTH, rel=1e-3)
    swapped = LEVELS["rise" if edge == "fall" else "fall"][2]
    with pytest.raises(DisableDelayError, match="never"):
        disable_delay.move_time(current, current, held_level, moved_level, swapped, OHM, FARAD)


def test_linear_driver_by_hand():
    # An 80 ohm driver to 3.3 V against 1 kohm to 0 V holds 3.3 * 12.5 / 13.5 V.
    # At 1 ns it steps to 400 ohm, so the pad settles to 3.3 * 2.5 / 3.5 V with
    # tau = C / (1/400 + 1/1000); the two-level model follows this exactly.
    strong, weak, drive = 1 / 80, 1 / 400, 3.3
    held_level = drive * strong / (strong + 1 / OHM)
    settled = drive * weak / (weak + 1 / OHM)
    moved_level = 0.9 * held_level
    tau = FARAD / (weak + 1 / OHM)
    expected = STEP_S + tau * math.log((held_level - settled) / (moved_level - settled))
    times = np.array([0.0, STEP_S, STEP_S + 1e-15, 6e-9])

    def current(level):
        return times, np.array([strong, strong, weak, weak]) * (drive - level)

    two = disable_delay.move_time(current(held_level), current(moved_level), held_level, moved_level,
                                  0.0, OHM, FARAD)
    one = disable_delay.move_time(current(held_level), current(held_level), held_level, moved_level,
                                  0.0, OHM, FARAD)
    assert two == pytest.approx(expected, abs=0.05e-12)

    # Held-level current alone misses the weak driver's growing current, 37 ps early
    assert one < expected - 30e-12


def test_two_levels_reduce_to_one_when_equal():
    times = np.linspace(0.0, 5e-9, 801)
    amps = 3e-3 * 0.5 * (1.0 - np.tanh((times - 1.2e-9) / 0.3e-9))
    held = (times, amps)
    one = disable_delay.move_time(held, held, 3.0, 2.7, 0.0, OHM, FARAD)
    copied = disable_delay.move_time(held, (times.copy(), amps.copy()), 3.0, 2.7, 0.0, OHM, FARAD)
    assert copied == one
    stronger = disable_delay.move_time(held, (times, 2 * amps), 3.0, 2.7, 0.0, OHM, FARAD)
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
# Figures of a fixture run
# ==============================================================================

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_fixture_figures_of_a_fake_run(edge):
    found = figures(edge)
    farad = 1.2e-12
    direct = (STEP_S + OHM * farad * TENTH - ENABLE_S) * 1e9
    assert found["farad"] == pytest.approx(farad, rel=1e-12)
    assert found["direct"] == pytest.approx(direct, rel=1e-12)
    assert found["two_level"] == pytest.approx(direct, abs=0.05e-3)
    assert found["one_level"] == found["two_level"]
    assert found["voltage"] == pytest.approx(STEP_S * 1e9 - ENABLE_S * 1e9, abs=1e-9)


def test_pad_capacitance_adds_to_the_load():
    other_level = LEVELS["fall"][2]
    small = disable_delay.fixture_figures(fixture_result("fall"), "fall", other_level, 1.0, 0.1)
    large = disable_delay.fixture_figures(fixture_result("fall"), "fall", other_level, 1.0, 0.3)
    assert large["two_level"] - small["two_level"] == pytest.approx(OHM * 0.2e-12 * TENTH * 1e9, rel=1e-3)


@pytest.mark.parametrize("name", disable_delay.FIXTURE_RESULTS)
def test_missing_measure(name):
    result = fixture_result("fall")
    del result[name]
    with pytest.raises(DisableDelayError, match=f"{name} is not a number"):
        disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "3.0", None])
def test_non_finite_or_garbled_measure(value):
    result = fixture_result("fall")
    result["held_level"] = value
    with pytest.raises(DisableDelayError, match="held_level"):
        disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


@pytest.mark.parametrize("edge, current", [("fall", -3e-3), ("rise", 3e-3), ("fall", 0.0)])
def test_held_current_of_the_wrong_sign(edge, current):
    result = fixture_result(edge)
    result["held_current"] = current
    with pytest.raises(DisableDelayError, match="wrong sign"):
        disable_delay.fixture_figures(result, edge, LEVELS[edge][2], 1.0, PAD_PF)


def test_moved_level_past_the_rail():
    result = fixture_result("fall")
    result["moved_level"] = -0.1
    with pytest.raises(DisableDelayError, match="not between"):
        disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


def test_current_files_missing():
    for texts in (None, ("0 1\n1 1\n",)):
        result = fixture_result("fall")
        if texts is None:
            del result["_file"]
        else:
            result["_file"] = texts
        with pytest.raises(DisableDelayError, match="current records"):
            disable_delay.fixture_figures(result, "fall", 0.0, 1.0, PAD_PF)


@pytest.mark.parametrize("text, match", [
    ("", "0 samples"),
    (" 0.0 3e-3\n", "1 samples"),
    (" 0.0 3e-3\n 1e-9 3e-3 0.5\n", "one time and one current"),
    (" 0.0 3e-3\n 1e-9 3e-3x\n", "unparsed line"),
    (" 0.0 3e-3\n 1e-9 nan\n", "not finite"),
    (" 0.0 3e-3\n 1e-9 3e-3\n 1e-9 3e-3\n", "do not rise"),
    (" 1e-12 3e-3\n 1e-9 3e-3\n", "do not rise from 0"),
])
def test_garbled_current_file(text, match):
    result = fixture_result("fall")
    result["_file"] = (result["_file"][0], text)
    with pytest.raises(DisableDelayError, match=match):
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
    path = write_table(tmp_path, capacitance={"pad": {"rise_capacitance": 0.16, "fall_capacitance": 0.17}})
    found = disable_delay.table_figures(path, disable_delay.disable_arc(arcs.plan(CELL)))
    assert found["rise_capacitance"] == 0.16
    assert found["fall_capacitance"] == 0.17
    assert found["cell_fall"][0, 0] == 1.6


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
    assert f"let moved_level = held_level + 0.1 * ({pull} - held_level)" in lines
    assert lines.count(next(line for line in lines if line.startswith("tran "))) == 3
    assert sum(line.startswith("wrdata ") for line in lines) == 2
    assert "set num_threads=1" in lines
    fixture = next(line for line in lines if line.startswith("meas tran fixture_delay"))
    assert fixture.endswith(f"targ v(pad) val=$moved_level {target}")
    held = lines.index("alter vhold dc = $held_level")
    moved = lines.index("alter vhold dc = $moved_level")
    opened = lines.index("alter rhold = 1e+15")
    assert lines.index("op") < held < moved < opened


# ==============================================================================
# Whole check with a fake ngspice
# ==============================================================================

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

    plan = arcs.plan(CELL)
    arc = disable_delay.disable_arc(plan)
    _, required, _, _ = characterise.disable_deck(plan, arc, 0.06, CORNER, kit.header(),
                                                  netlist.diodes(CELL))
    offgrid = {name: 0.0 for name in required}
    offgrid.update({"delay_rise": 1.1e-9, "delay_fall": 1.6e-9, "held_level_rise": 0.3,
                    "held_current_rise": -3e-3, "held_level_fall": 3.0, "held_current_fall": 3e-3})
    data.mkdir()
    (data / "offgrid.log").write_text("".join(f"{k} = {v:.6e}\n" for k, v in offgrid.items()))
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
    assert f"  {CELL:24s} cell_rise   0.0600    1.1000     1.1000     +0.00   0.000" in text
    assert f"  {CELL:24s} cell_fall   1.8800    1.6000     1.6000     +0.00   0.000" in text
    assert f"no disable arc         {IN_CELL}" in text
    direct = (STEP_S + OHM * 1.2e-12 * TENTH - ENABLE_S) * 1e9
    assert f"high to Z   1.000  1.2000  3.0000   2.7000 {direct:10.4f}   0.9139    +0.00" in text
    assert f"low to Z    1.000  1.2000  0.3000   0.6000 {direct:10.4f}   0.9139    +0.00" in text
    assert f"high to Z      1.6000      0.7875        -50.78" in text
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


def test_main_misses_the_fixture(tmp_path, fake_runs):
    # 0.6 pF too much pad capacitance lands 63 ps late, past 5% of 0.914 ns
    write_table(tmp_path, capacitance={"pad": {"rise_capacitance": PAD_PF,
                                               "fall_capacitance": PAD_PF + 0.6}})
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    text = report_of(tmp_path)
    assert f"D1 {CELL} second method fixture high to Z:" in text
    assert f"D1 {CELL} second method fixture low to Z" not in text


def test_main_with_a_current_file_missing(tmp_path, fake_runs):
    write_table(tmp_path)
    (fake_runs / "rise" / "current_moved.txt").unlink()
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    folder = tmp_path / "runs" / CORNER.name / CELL / "d1_fixture_rise"
    assert f"D1 {CELL} fixture low to Z: data file missing: current_moved.txt (run folder {folder})" \
        in report_of(tmp_path)
    assert (folder / "deck.log").exists()


def test_main_with_a_garbled_current_file(tmp_path, fake_runs):
    write_table(tmp_path)
    (fake_runs / "fall" / "current_held.txt").write_text(" 0.0 3e-3\n 1e-9 3e-3x\n")
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    folder = tmp_path / "runs" / CORNER.name / CELL / "d1_fixture_fall"
    assert f"D1 {CELL} fixture high to Z: current_held.txt: unparsed line: 1e-9 3e-3x " \
           f"(run folder {folder})" in report_of(tmp_path)


def test_main_without_pad_capacitance(tmp_path, fake_runs):
    write_table(tmp_path, capacitance={})
    assert disable_delay.main(CORNER, [CELL], tmp_path, workers=2) == 1
    text = report_of(tmp_path)
    assert f"D1 {CELL}: " in text and "no capacitance for pin pad" in text
    assert "D1 judged no arc" not in text


def test_main_judges_no_arc(tmp_path):
    assert disable_delay.main(CORNER, [IN_CELL, "sg13g2_IOPadOut4mA"], tmp_path) == 1
    text = report_of(tmp_path)
    assert "D1 judged no arc" in text
    assert f"no disable arc         {IN_CELL}, sg13g2_IOPadOut4mA" in text


@pytest.mark.parametrize("corner, status", [(CORNER.name, 1), ("nokit_1p20V_3p30V_25C", 2)])
def test_command_exit_status(tmp_path, corner, status):
    result = subprocess.run([sys.executable, "-m", "slipr", "--build", str(tmp_path), "d1",
                             "--corner", corner, "--cells", IN_CELL, "--workers", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == status, result.stderr
    if status == 2:
        assert result.stderr.startswith("slipr: ")
        assert "Traceback" not in result.stderr
    else:
        assert "D1 judged no arc" in report_of(tmp_path)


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
    # The two-level model is exact for a driver linear in the pad voltage
    result = fixture_run(tmp_path, LINEAR_DRIVER, edge)
    found = disable_delay.fixture_figures(result, edge, other_level, 1.0, 0.2)
    assert found["held_level"] == pytest.approx(held_level, rel=1e-4)
    assert found["two_level"] == pytest.approx(found["direct"], rel=1e-3)
    assert found["one_level"] < found["direct"] * 0.97


@pytest.mark.spice
def test_fixture_of_the_pad_high_to_z(tmp_path):
    # High to Z at the first slew and 1 pF, with the pad's capacitance from
    # the product's charge deck of the pad pin
    plan = arcs.plan(CELL)
    pin = next(p for p in plan.pins if p.pin == "pad")
    dut, diodes = netlist.render(CELL), netlist.diodes(CELL)
    deck, required, swing, _, _ = characterise.capacitance_deck(plan, pin, CORNER, kit.header(), diodes)
    charge = spice.run(tmp_path / "capacitance", deck, {"dut.sp": dut}, required)
    pad_pf = characterise.pin_capacitance("pad", charge, swing, tmp_path)["fall_capacitance"]

    result = fixture_run(tmp_path, dut)
    found = disable_delay.fixture_figures(result, "fall", 0.0, 1.0, pad_pf)
    assert 2.9 < found["held_level"] < 3.3
    assert result["held_current"] == pytest.approx(found["held_level"] / OHM, rel=1e-3)
    assert found["moved_level"] == pytest.approx(0.9 * found["held_level"], rel=1e-4)
    rows, _, misses = disable_delay.judge([dict(cell=CELL, what="fixture high to Z",
                                                ours=found["two_level"], direct=found["direct"])],
                                          "second method")
    assert misses == [], misses

    # The driver's current grows as the pad leaves its level
    assert found["one_level"] < found["two_level"] < found["direct"]
