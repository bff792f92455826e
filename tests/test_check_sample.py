# ------------------------------------------------------------------------------
# tests/test_check_sample.py  Fixed samples of checks C1 and D1
# ------------------------------------------------------------------------------

import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import pytest

from slipr import arcs, corners, kit, netlist
from slipr.checks import capacitance, disable_delay
from slipr.checks.capacitance import CapacitanceCheckError
from slipr.checks.disable_delay import DisableDelayError

ROOT     = Path(__file__).resolve().parents[1]
CORNER   = corners.parse(corners.DEFAULT)
IN_CELL  = "sg13g2_IOPadIn"
OUT4     = "sg13g2_IOPadOut4mA"
OUT30    = "sg13g2_IOPadOut30mA"
TRI      = "sg13g2_IOPadTriOut16mA"
INOUT    = "sg13g2_IOPadInOut30mA"

# C1 sample, one pin of each kind
C1_SAMPLE = [(OUT4, "c2p"), (IN_CELL, "pad"), (TRI, "pad")]


def built_pins(cells):
    return {cell: [pin.pin for pin in arcs.plan(cell).pins] for cell in cells}


def write_capacitance(build, cell, pins, picofarads=0.1):
    path = build / "tables" / CORNER.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = {pin: {"rise_capacitance": picofarads, "fall_capacitance": picofarads} for pin in pins}
    path.write_text(json.dumps({"cell": cell, "corner": CORNER.name, "arcs": {},
                                "capacitance": entry}))


def constant_log(picofarads):
    lines = [f"cap_ac_{k} = {picofarads * 1e-12:.6E}" for k in range(capacitance.BIAS_POINTS)]
    return "\n".join(lines) + "\n"


def c1_report(build):
    return (build / "reports" / CORNER.name / "c1.txt").read_text()


def command(build, *words):
    return subprocess.run([sys.executable, "-m", "slipr", "--build", str(build), *words],
                          cwd=ROOT, capture_output=True, text=True)


# ==============================================================================
# C1 selection
# ==============================================================================

def test_c1_sample_picks_three_pins():
    run, left, absent = capacitance.selection(built_pins(arcs.CELLS))
    assert sorted(run) == sorted(C1_SAMPLE)
    assert len(left) == 6 and not set(left) & set(run)
    assert absent == []


def test_c1_sample_is_one_pin_a_kind():
    kinds = [kind for kind, _, _ in capacitance.SAMPLE]
    assert kinds == ["core input", "input pad", "disabled three-state pad"]
    assert [(cell, pin) for _, cell, pin in capacitance.SAMPLE] == C1_SAMPLE


def test_c1_full_picks_every_pin():
    pins = built_pins(arcs.CELLS)
    run, left, absent = capacitance.selection(pins, full=True)
    assert run == [(cell, pin) for cell in arcs.CELLS for pin in pins[cell]]
    assert len(run) == 9
    assert left == [] and absent == []


@pytest.mark.parametrize("cells", [arcs.CELLS, tuple(reversed(arcs.CELLS))])
def test_c1_sample_in_either_cell_order(cells):
    run, _, _ = capacitance.selection(built_pins(cells))
    assert sorted(run) == sorted(C1_SAMPLE)


def test_c1_sampled_cell_not_built():
    run, left, absent = capacitance.selection(built_pins([IN_CELL, OUT30]))
    assert run == [(IN_CELL, "pad")]
    assert left == [(OUT30, "c2p")]
    assert absent == [("core input", OUT4, "c2p"), ("disabled three-state pad", TRI, "pad")]


def test_c1_sampled_pin_missing_from_its_plan():
    with pytest.raises(CapacitanceCheckError, match=f"{IN_CELL} has no pin pad"):
        capacitance.selection({IN_CELL: ["p2c"]})


# ==============================================================================
# C1 runs with a fake ngspice
# ==============================================================================

def test_c1_main_reports_a_kind_not_run(tmp_path, fake_ngspice, capsys):
    write_capacitance(tmp_path, IN_CELL, ["pad"])
    write_capacitance(tmp_path, TRI, ["pad"])
    fake_ngspice(constant_log(0.1))
    status = capacitance.main(CORNER, [IN_CELL, TRI], tmp_path, workers=2, full=False)
    text = c1_report(tmp_path)
    assert text == capsys.readouterr().out
    assert "  set                    sample, one pin of each of 3 kinds" in text
    assert f"  {IN_CELL:20s} pad      0.10000   0.10000   0.10000" in text
    assert f"  {TRI:20s} pad      0.10000   0.10000   0.10000" in text

    # The table file holds no c2p, which only the full set reads
    assert f"  {TRI:24s} c2p\n  {TRI:24s} c2p_en\n" in text
    assert f"  {'core input':24s} {OUT4} c2p, not run" in text
    assert status == 0
    assert "verdict                pass on 2 of 3 kinds, 1 not run" in text
    assert "verdict                pass\n" not in text


def test_c1_main_full_runs_every_pin_of_a_cell(tmp_path, fake_ngspice):
    write_capacitance(tmp_path, TRI, ["pad"])
    fake_ngspice(constant_log(0.1))
    assert capacitance.main(CORNER, [TRI], tmp_path, full=True) == 1
    text = c1_report(tmp_path)
    assert "  set                    full, every pin of the built cells" in text
    assert f"C1 {TRI}: " in text and "no capacitance for pin c2p" in text
    assert "not run" not in text


# Line of a sample with none of its cells built
C1_NOT_APPLIED = (f"C1 {CORNER.name} does not apply, no cell of the sample, {OUT4}, {IN_CELL} "
                  f"and {TRI}, is among the built cells, --full runs every pin\n")


def test_c1_main_sample_does_not_apply_without_its_cells(tmp_path, capsys):
    assert capacitance.main(CORNER, [OUT30, INOUT], tmp_path, full=False) == 0
    assert capsys.readouterr().out == C1_NOT_APPLIED
    assert c1_report(tmp_path) == C1_NOT_APPLIED
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("cell", [OUT4, IN_CELL, TRI])
def test_c1_main_sample_applies_with_one_of_its_cells(tmp_path, cell):
    # No table file, so a check that runs can only fail
    assert capacitance.main(CORNER, [OUT30, cell], tmp_path, full=False) == 1
    text = c1_report(tmp_path)
    assert "does not apply" not in text
    assert f"C1 {cell}: table file missing" in text


def test_c1_main_judging_no_pin_of_a_built_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(capacitance, "selection", lambda pins, full: ([], [], []))
    assert capacitance.main(CORNER, [IN_CELL], tmp_path, full=True) == 1
    assert "C1 judged no pin" in c1_report(tmp_path)


@pytest.mark.parametrize("words, status, line", [
    ((), 0, C1_NOT_APPLIED),
    (("--full",), 1, f"C1 {OUT30}: "),
])
def test_c1_command_sample_by_default(tmp_path, words, status, line):
    result = command(tmp_path, "c1", "--cells", OUT30, "--workers", "1", *words)
    assert result.returncode == status, result.stderr
    assert line in c1_report(tmp_path)
    assert line in result.stdout


# ==============================================================================
# D1 slews
# ==============================================================================

@pytest.mark.parametrize("cell", [TRI, INOUT])
def test_d1_sample_picks_two_slews_a_cell(cell):
    arc = disable_delay.disable_arc(arcs.plan(cell))
    midpoints = disable_delay.offgrid_slews(arc.slews)
    assert len(midpoints) > 2
    chosen = disable_delay.chosen_slews(arc.slews)
    assert chosen == [(0, midpoints[0]), (len(midpoints) - 1, midpoints[-1])]


@pytest.mark.parametrize("cell", [TRI, INOUT])
def test_d1_full_picks_every_slew(cell):
    arc = disable_delay.disable_arc(arcs.plan(cell))
    midpoints = disable_delay.offgrid_slews(arc.slews)
    assert disable_delay.chosen_slews(arc.slews, full=True) == list(enumerate(midpoints))


def test_d1_sample_cells_are_the_three_state_pads():
    assert disable_delay.sample_cells() == [TRI, INOUT]


def test_d1_one_interval_runs_one_slew():
    assert disable_delay.chosen_slews([0.1, 0.5]) == [(0, pytest.approx(0.3))]
    assert disable_delay.chosen_slews([0.1, 0.5], full=True) == [(0, pytest.approx(0.3))]


@pytest.mark.parametrize("grid, first, last", [
    ([0.02, 0.1, 0.17, 2.5],  0.06, 1.335),    # narrow first interval, wide last
    ([0.02, 2.35, 2.43, 2.5], 1.185, 2.465),   # wide first interval, narrow last
])
def test_d1_sample_by_position_not_width(grid, first, last):
    assert disable_delay.chosen_slews(grid) == [(0, pytest.approx(first)), (2, pytest.approx(last))]


@pytest.mark.parametrize("grid", [[2.5, 0.17, 0.1, 0.02], [0.02, 0.1, 0.1, 2.5], [0.02], []])
def test_d1_sample_of_a_garbled_grid_refused(grid):
    with pytest.raises(DisableDelayError):
        disable_delay.chosen_slews(grid)


def test_d1_jobs_of_a_two_slew_grid():
    plan = arcs.plan(TRI)
    arc = disable_delay.disable_arc(plan)
    short = dataclasses.replace(arc, slews=arc.slews[:2])
    written = {"rise_capacitance": 0.2, "fall_capacitance": 0.2}
    job_list = disable_delay.cell_jobs(plan, short, written, CORNER, kit.header(), Path("runs"),
                                       {}, netlist.diodes(TRI), full=False)
    offgrid = [job for job in job_list if job["kind"] == "offgrid"]
    assert [job["slew"] for job in offgrid] == [pytest.approx(0.5 * sum(arc.slews[:2]))]
    assert [job["edge"] for job in job_list if job["kind"] == "fixture"] == ["rise", "fall"]


def test_d1_jobs_of_the_sample_and_the_full_set():
    plan = arcs.plan(TRI)
    arc = disable_delay.disable_arc(plan)
    written = {"rise_capacitance": 0.2, "fall_capacitance": 0.2}
    counts = {}
    for full in (False, True):
        job_list = disable_delay.cell_jobs(plan, arc, written, CORNER, kit.header(), Path("runs"),
                                           {}, netlist.diodes(TRI), full=full)
        counts[full] = [job["folder"] for job in job_list if job["kind"] == "offgrid"]
    last = len(arc.slews) - 2
    assert counts[False] == [str(Path("runs") / "d1_slew0"), str(Path("runs") / f"d1_slew{last}")]
    assert len(counts[True]) == len(arc.slews) - 1


# ==============================================================================
# Make variable
# ==============================================================================

@pytest.mark.parametrize("checks, flag", [(None, False), ("sample", False), ("full", True)])
def test_make_passes_the_set(checks, flag):
    words = ["make", "-n", "lib"] + ([f"CHECKS={checks}"] if checks else [])
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if " c1 " in line or " d1 " in line]
    assert len(lines) == 2
    assert all(line.rstrip().endswith("--full") == flag for line in lines)


@pytest.mark.parametrize("checks", ["ful", "", "sample full"])
def test_make_refuses_another_set(checks):
    result = subprocess.run(["make", "-n", "lib", f"CHECKS={checks}"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "is neither sample nor full" in result.stderr
