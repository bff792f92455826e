# ------------------------------------------------------------------------------
# tests/test_study.py  Study files, summary and a stopped study resumed
# ------------------------------------------------------------------------------

import json
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from slipr import arcs, characterise, cli, corners, inversion, study, tables
from slipr.checks import capacitance, disable_delay, holdout, kit_median, mapping, scope, views

ROOT   = Path(__file__).resolve().parent.parent
RESUME = ROOT / "tests" / "cases" / "study" / "resume.toml"
SLICE  = ROOT / "study" / "slice_1.toml"
SLICE2 = ROOT / "study" / "slice_2.toml"
BOTH   = ROOT / "study" / "slice.toml"

GOOD = """
name    = "part"
cells   = ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]
typical = "tt_1p20V_3p30V_25C"
corners = ["tt_1p20V_3p30V_25C", "tt_1p20V_3p30V_150C"]
"""


def written(tmp_path, text):
    path = tmp_path / "study.toml"
    path.write_text(text)
    return path


# ==============================================================================
# Study file
# ==============================================================================

def test_slice_holds_the_ten_corners_of_the_first_part():
    plan = study.read(SLICE)
    names = [c.name for c in plan.corners]
    assert len(names) == 10
    assert {c.temp for c in plan.corners if c.vdd == 1.20} == {-40, 0, 25, 85, 125, 150}
    assert {c.temp for c in plan.corners if c.vdd == 1.08} == {-40, 25, 125, 150}
    assert {(c.process, c.iovdd) for c in plan.corners} == {("tt", 3.30)}
    assert plan.typical.name == "tt_1p20V_3p30V_25C"
    assert plan.cells == arcs.CELLS


def test_second_part_holds_the_slow_and_fast_rows_and_three_shipped_corners():
    plan = study.read(SLICE2)
    names = [c.name for c in plan.corners]
    assert len(names) == 15
    rows = {("ss", 1.08, 3.00), ("ff", 1.32, 3.60)}
    for process, vdd, iovdd in rows:
        assert {c.temp for c in plan.corners
                if (c.process, c.vdd, c.iovdd) == (process, vdd, iovdd)} == {-40, 0, 25, 85, 125, 150}
    others = [c for c in plan.corners if (c.process, c.vdd, c.iovdd) not in rows]
    assert {c.kit_name for c in others} == {"typ_1p5V_3p3V_25C", "slow_1p35V_3p0V_125C",
                                            "fast_1p65V_3p6V_m40C"}
    assert plan.typical is None
    assert plan.cells == arcs.CELLS


def test_whole_slice_joins_both_parts_and_holds_the_six_shipped_corners():
    plan = study.read(BOTH)
    first, second = study.read(SLICE), study.read(SLICE2)
    assert plan.corners == first.corners + second.corners
    assert {c.kit_name for c in plan.corners} - {None} == set(corners.KIT_CORNERS)
    assert plan.typical == first.typical


def part_file(tmp_path, name, cells, corner_names):
    path = tmp_path / f"{name}.toml"
    path.write_text(f"name = {name!r}\ncells = {cells!r}\ncorners = {corner_names!r}\n")
    return path


def test_parts_joined_in_their_order(tmp_path):
    cells = ["sg13g2_IOPadIn"]
    one = part_file(tmp_path, "one", cells, ["tt_1p20V_3p30V_85C"])
    two = part_file(tmp_path, "two", cells, ["ss_1p08V_3p00V_m40C", "tt_1p20V_3p30V_25C"])
    plan = study.read(written(tmp_path, f"name = 'both'\ncells = {cells!r}\n"
                                        f"parts = [{str(two)!r}, {str(one)!r}]\n"))
    assert [c.name for c in plan.corners] == ["ss_1p08V_3p00V_m40C", "tt_1p20V_3p30V_25C",
                                              "tt_1p20V_3p30V_85C"]


@pytest.mark.parametrize("case, match", [
    ("missing", "study file missing"),
    ("other cells", "names other cells"),
    ("repeated", "corners repeated: tt_1p20V_3p30V_25C"),
    ("nested", "joins parts of its own"),
    ("both keys", "needs the keys"),
    ("not a list", "not a list of study files"),
    ("garbled part", "not TOML"),
])
def test_bad_parts_fail(tmp_path, case, match):
    cells = ["sg13g2_IOPadIn"]
    one = part_file(tmp_path, "one", cells, ["tt_1p20V_3p30V_25C"])
    two = part_file(tmp_path, "two", cells, ["tt_1p20V_3p30V_0C"])
    parts = [str(one), str(two)]
    extra = ""
    if case == "missing":
        parts[1] = str(tmp_path / "none.toml")
    elif case == "other cells":
        two = part_file(tmp_path, "two", ["sg13g2_IOPadOut4mA"], ["tt_1p20V_3p30V_0C"])
    elif case == "repeated":
        two = part_file(tmp_path, "two", cells, ["tt_1p20V_3p30V_25C"])
    elif case == "nested":
        two.write_text(f"name = 'two'\ncells = {cells!r}\nparts = [{str(one)!r}]\n")
    elif case == "both keys":
        extra = "corners = ['tt_1p20V_3p30V_85C']\n"
    elif case == "garbled part":
        two.write_text("name = [")
    text = f"name = 'both'\ncells = {cells!r}\n{extra}"
    text += "parts = 'one.toml'\n" if case == "not a list" else f"parts = {parts!r}\n"
    with pytest.raises(study.StudyError, match=match):
        study.read(written(tmp_path, text))


def test_good_file_read(tmp_path):
    plan = study.read(written(tmp_path, GOOD))
    assert plan.name == "part"
    assert [c.name for c in plan.corners] == ["tt_1p20V_3p30V_25C", "tt_1p20V_3p30V_150C"]
    assert plan.typical == corners.parse("tt_1p20V_3p30V_25C")


def test_typical_is_optional(tmp_path):
    plan = study.read(written(tmp_path, GOOD.replace('typical = "tt_1p20V_3p30V_25C"', "")))
    assert plan.typical is None


@pytest.mark.parametrize("text, match", [
    ("name = 'x'\ncells = ['sg13g2_IOPadIn']\n", "needs the keys"),
    (GOOD + "extra = 1\n", "needs the keys"),
    (GOOD.replace("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"), "has no arc plan"),
    (GOOD.replace("tt_1p20V_3p30V_150C", "tt_1p20V_3p30V_175C"), "175"),
    (GOOD.replace("tt_1p20V_3p30V_150C", "nokit_1p20V_3p30V_25C"), "does not follow"),
    (GOOD.replace("tt_1p20V_3p30V_150C", "tt_1p20V_3p30V_25C"), "repeated"),
    (GOOD.replace('typical = "tt_1p20V_3p30V_25C"', 'typical = "tt_1p20V_3p30V_0C"'),
     "not among its corners"),
    (GOOD.replace('name    = "part"', 'name = "a/b"'), "not a folder name"),
    (GOOD.replace('corners = [', 'corners = "x"\nold = ['), "needs the keys"),
    ("name = [", "not TOML"),
])
def test_bad_file_fails(tmp_path, text, match):
    with pytest.raises(study.StudyError, match=match):
        study.read(written(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.read(tmp_path / "none.toml")


def test_planned_counts_table_and_h1_points_at_every_corner(tmp_path):
    plan = study.read(written(tmp_path, GOOD))
    one = sum(characterise.planned_runs(arcs.plan(c)) + holdout.planned_points(arcs.plan(c))
              for c in plan.cells)
    assert study.planned(plan) == 2 * one


# ==============================================================================
# Summary
# ==============================================================================

def budget(decks, core_s, cached=0, cached_core_s=0.0):
    return {"parts": {"a": {"decks": decks, "runs": decks, "attempts": decks, "core_s": core_s,
                            "cached": cached, "cached_core_s": cached_core_s}},
            "runs": decks, "core_s": core_s, "wall_s": 1.0, "retries": []}


def table_file(build, corner, cell, h1=True):
    worst = {"arc": "a", "kind": "cell_rise", "slew": 0.4, "load": 2.0, "table": 0.1021,
             "direct": 0.1000, "margin": 0.42}
    data = {"cell": cell, "corner": corner, "arcs": {}, "capacitance": {},
            "budget": budget(10, 20.0, 3, 6.0), "left_out": {}}
    if h1:
        data["h1"] = {"rows": [worst], "worst": {"a": worst}, "budget": budget(2, 4.0)}
    path = build / "tables" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def test_summary_counts_simulated_and_cached_and_marks_150C(tmp_path):
    plan = study.read(written(tmp_path, GOOD))
    for corner in plan.corners:
        for cell in plan.cells:
            table_file(tmp_path, corner.name, cell)
    text = study.report(plan, study.cell_rows(plan, plan.corners, tmp_path), [("lib x", 0)])
    row = next(line for line in text.splitlines() if "150C" in line and "sg13g2_IOPadIn " in line)
    assert row.startswith("* ")
    assert re.search(r"\s12\s+12\s+24\.0\s+3\s+6\.0\s+4\.0\s+0$", row)
    assert "+2.10" in text
    assert "150 C is model extrapolation" in text
    assert "total" in text


def test_summary_of_a_cell_without_h1_says_so(tmp_path):
    plan = study.read(written(tmp_path, GOOD))
    for corner in plan.corners:
        for cell in plan.cells:
            table_file(tmp_path, corner.name, cell, h1=cell != "sg13g2_IOPadIn")
    text = study.report(plan, study.cell_rows(plan, plan.corners, tmp_path), [])
    assert text.count("H1 not run, the cell is not written") == 2


def test_summary_of_a_missing_table_fails(tmp_path):
    plan = study.read(written(tmp_path, GOOD))
    with pytest.raises(Exception, match="table file missing"):
        study.cell_rows(plan, plan.corners, tmp_path)


# ==============================================================================
# Stopped and resumed
# ==============================================================================

def slipr(build, pending, *extra):
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONUNBUFFERED="1")
    return [sys.executable, "-m", "slipr", "--build", str(build), "study", "--file", str(RESUME),
            "--workers", "2", "--pending", str(pending), *extra], env


def cached_files(build):
    return sorted((build / "cache").rglob("*.json"))


@pytest.mark.spice
def test_stopped_study_resumes_with_only_what_was_missing(tmp_path):
    build, pending = tmp_path / "build", tmp_path / "pending"
    pending.write_text("")
    command, env = slipr(build, pending)

    # Stopped by count, once 24 of its table points are done
    child = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, start_new_session=True)
    for line in child.stdout:
        match = re.search(r"(\d+) of (\d+) runs done", line)
        if match and int(match.group(1)) >= 24:
            child.send_signal(signal.SIGTERM)
            break
    child.stdout.read()
    assert child.wait() == 143
    kept = cached_files(build)
    plan = arcs.plan("sg13g2_IOPadIn")
    decks = sum(len(arc.slews) for arc in plan.arcs) + len(plan.pins) + 1
    assert 0 < len(kept) < decks

    # Resumed: what was kept is read, the rest simulated once. Y1's pad ring
    # needs the output pads, so Y1 does not apply to a study of the input pad alone.
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert re.search(r"lib tt_1p20V_3p30V_m40C\s+pass", done.stdout)
    assert "Y1 tt_1p20V_3p30V_m40C does not apply, the design needs sg13g2_IOPadOut4mA" in done.stdout
    corner = corners.parse("tt_1p20V_3p30V_m40C")
    data = json.loads((build / "tables" / corner.name / "sg13g2_IOPadIn.json").read_text())
    parts = data["budget"]["parts"].values()
    assert sum(p["cached"] for p in parts) == len(kept)
    assert sum(p["decks"] - p["cached"] for p in parts) == decks - len(kept)
    h1_decks = len(holdout.points(plan.arcs[0]))
    assert sum(p["cached"] for p in data["h1"]["budget"]["parts"].values()) == 0
    assert len(cached_files(build)) == decks + h1_decks

    # Good runs leave no run folder
    assert not (build / "runs" / corner.name / "sg13g2_IOPadIn").exists()

    # Run again: nothing simulated
    again = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert again.returncode == 0, again.stderr[-2000:]
    data = json.loads((build / "tables" / corner.name / "sg13g2_IOPadIn.json").read_text())
    for budget_of in (data["budget"], data["h1"]["budget"]):
        assert all(p["cached"] == p["decks"] for p in budget_of["parts"].values())
        assert all(p["core_s"] == 0 for p in budget_of["parts"].values())
    summary = (build / "reports" / "resume" / "study.txt").read_text()
    assert "tt_1p20V_3p30V_m40C" in summary


# ==============================================================================
# Steps that fail
# ==============================================================================

def test_a_failed_step_is_reported_and_the_study_goes_on(tmp_path, monkeypatch, capsys):
    def lib(corner, *values):
        if corner.temp == 150:
            raise tables.TableError("table file garbled")
        return 0

    def view_check(corner, cells, build):
        raise views.ViewError("pin view unreadable")

    monkeypatch.setattr(cli, "lib_corner", lib)
    monkeypatch.setattr(views, "main", view_check)
    for module in (kit_median, mapping, capacitance, disable_delay, inversion):
        monkeypatch.setattr(module, "main", lambda *values: 0)
    monkeypatch.setattr(study, "cell_rows", lambda plan, built, build: [])
    path = written(tmp_path, GOOD)
    assert cli.main(["--build", str(tmp_path / "build"), "study", "--file", str(path)]) == 1
    out, err = capsys.readouterr()
    assert re.search(r"lib tt_1p20V_3p30V_150C\s+FAIL", out)
    assert re.search(r"lib tt_1p20V_3p30V_25C\s+pass", out)
    assert re.search(r"views tt_1p20V_3p30V_25C\s+FAIL", out)
    assert re.search(r"y1 tt_1p20V_3p30V_25C\s+pass", out)
    assert "views tt_1p20V_3p30V_150C" not in out
    assert "table file garbled" in err and "pin view unreadable" in err


def test_a_step_with_nothing_to_judge_says_so(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "lib_corner", lambda corner, *values: 0)
    for module in (kit_median, mapping, capacitance, views, inversion):
        monkeypatch.setattr(module, "main", lambda *values: 0)
    monkeypatch.setattr(disable_delay, "main",
                        lambda corner, *values: scope.not_applied("D1", corner, "no disable arc",
                                                                  tmp_path / "build"))
    monkeypatch.setattr(study, "cell_rows", lambda plan, built, build: [])
    path = written(tmp_path, GOOD)
    assert cli.main(["--build", str(tmp_path / "build"), "study", "--file", str(path)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"d1 tt_1p20V_3p30V_25C\s+does not apply", out)
    assert re.search(r"c1 tt_1p20V_3p30V_25C\s+pass", out)
