# ------------------------------------------------------------------------------
# tests/test_make.py  make lib's steps, checks without work and signals
# ------------------------------------------------------------------------------

import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

import process_tree
from slipr import arcs, corners, kit, liberty, tables

ROOT       = Path(__file__).resolve().parents[1]
CELL       = "sg13g2_IOPadIn"
KIT_CORNER = "typ_1p2V_3p3V_25C"
SCALE      = 1.10

# Steps of make lib after the corner and the netlists, in order
LIB_STEPS  = ["lib", "k1", "c1", "d1", "views", "y1"]

# Stand-in Python of make, the steps named in SLIPR_STAND_IN answered
# without a run and every other command handed to the real Python
STAND_IN_PYTHON = """#!/bin/sh
for step in $SLIPR_STAND_IN; do
    if [ "$5" = "$step" ]; then
        echo "$step stand-in"
        exit 0
    fi
done
exec "$SLIPR_PYTHON" "$@"
"""

# Version answer of the stand-in ngspice, asked by the run cache
VERSION = """if [ "$1" = "--version" ]; then
    echo "** ngspice-45 : stand-in"
    exit 0
fi
"""

# Stand-in ngspice whose first call fails and whose later calls run long
SLEEPING_NGSPICE = """#!/bin/sh
""" + VERSION + """if mkdir "$SLIPR_NGSPICE_CALLS.first" 2>/dev/null; then
    echo "$PWD" > "$SLIPR_NGSPICE_CALLS.first/folder"
    echo "$PWD" >> "$SLIPR_NGSPICE_CALLS"
    exit 1
fi
echo "$PWD" >> "$SLIPR_NGSPICE_CALLS"
exec sleep 60
"""


# ==============================================================================
# Helpers
# ==============================================================================

def make(*words, env=None, **options):
    """make in the checkout, setup taken as done"""
    command = ["make", "-o", "setup", *words]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})), **options)


def dry_run(target, *words):
    """Command lines that make would run for a target"""
    result = make("-n", target, *words)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def script(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    path.chmod(0o755)
    return path


def write_built(build, corner_name, cells):
    """Table and Liberty files of each cell, the kit's typical tables scaled"""
    corner = corners.parse(corner_name)
    for cell in cells:
        plan = arcs.plan(cell)
        written = {}
        for arc in plan.arcs:
            entry = {"related_pin": arc.related_pin, "pin": arc.pin,
                     "timing_type": arc.timing_type, "timing_sense": arc.timing_sense}
            for kind in tables.TABLE_KINDS:
                index_1, index_2, values = kit.kit_table(cell, arc.pin, arc.related_pin, kind,
                                                         KIT_CORNER, timing_type=arc.timing_type)
                entry.update(index_1=index_1.tolist(), index_2=index_2.tolist())
                entry[kind] = (values * SCALE).tolist()
            written[arc.key] = entry
        data = {
            "cell":        cell,
            "corner":      corner.name,
            "conditions":  {"vdd": corner.vdd, "iovdd": corner.iovdd, "temp": corner.temp},
            "arcs":        written,
            "capacitance": {pin.pin: kit.pin_capacitance(cell, pin.pin, KIT_CORNER)
                            for pin in plan.pins},
        }
        path = build / "tables" / corner.name / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
        liberty.write_library(data, build / "lib" / corner.name / f"{cell}.lib")


def not_applied(stdout):
    """Checks whose one line says they do not apply"""
    return [line.split()[0] for line in stdout.splitlines() if " does not apply, " in line]


# ==============================================================================
# Recipe
# ==============================================================================

def test_make_lib_runs_its_steps_in_order():
    lines = dry_run("lib", f"CELLS={CELL}")
    steps = [line.split(" -m slipr ")[1].split()[2] for line in lines if " -m slipr " in line]
    assert steps == ["corner", "netlist"] + LIB_STEPS


@pytest.mark.parametrize("target, count", [
    ("corner", 1), ("netlist", 2), ("lib", 2 + len(LIB_STEPS)), ("study", 3),
    ("test", 1), ("signoff", 1),
])
def test_make_hands_each_long_command_over(target, count):
    # A shell between make and the command ends alone on SIGTERM
    lines = [line for line in dry_run(target)
             if " -m slipr " in line or " -m pytest " in line or line.startswith(("signoff", "exec signoff"))]
    assert len(lines) == count, lines
    assert [line for line in lines if not line.startswith("exec ")] == []


# ==============================================================================
# Checks with nothing to judge
# ==============================================================================

@pytest.mark.parametrize("corner_name, cells, stand_in, unapplied", [
    ("tt_1p20V_3p30V_85C", list(arcs.CELLS), "lib c1 d1", ["K1"]),
    ("tt_1p20V_3p30V_0C",  [CELL],           "lib c1",    ["K1", "D1", "Y1"]),
    (corners.DEFAULT,      [CELL],           "lib c1",    ["D1", "Y1"]),
], ids=["unshipped corner", "one cell at an unshipped corner", "one cell"])
def test_make_lib_goes_on_past_checks_that_do_not_apply(tmp_path, corner_name, cells, stand_in,
                                                        unapplied):
    build = tmp_path / "build"
    write_built(build, corner_name, cells)
    python = script(tmp_path / "bin", "python", STAND_IN_PYTHON)
    result = make("lib", f"CORNER={corner_name}", f"CELLS={' '.join(cells)}", f"BUILD={build}",
                  f"PYTHON={python}", "WORKERS=1",
                  env={"SLIPR_STAND_IN": stand_in, "SLIPR_PYTHON": sys.executable})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stderr
    assert not_applied(result.stdout) == unapplied
    assert "views: pass" in result.stdout
    reports = build / "reports" / corner_name
    for check in unapplied:
        report = (reports / f"{check.lower()}.txt").read_text()
        assert report.startswith(f"{check} {corner_name} does not apply, ")
        assert report.count("\n") == 1
    for check in {"K1", "Y1"} - set(unapplied):
        assert "  verdict            pass\n" in (reports / f"{check.lower()}.txt").read_text()


def test_make_lib_stops_on_a_check_that_applies_and_misses(tmp_path):
    build = tmp_path / "build"
    write_built(build, corners.DEFAULT, [CELL])
    path = build / "tables" / corners.DEFAULT / f"{CELL}.json"
    data = json.loads(path.read_text())
    for entry in data["arcs"].values():
        for kind in tables.TABLE_KINDS:
            entry[kind] = [[value * 1.3 for value in row] for row in entry[kind]]
    path.write_text(json.dumps(data))
    python = script(tmp_path / "bin", "python", STAND_IN_PYTHON)
    result = make("lib", f"CELLS={CELL}", f"BUILD={build}", f"PYTHON={python}",
                  env={"SLIPR_STAND_IN": "lib c1", "SLIPR_PYTHON": sys.executable})
    assert result.returncode != 0
    assert f"K1 median of {CELL}" in result.stdout
    assert "c1 stand-in" not in result.stdout
    assert not (build / "reports" / corners.DEFAULT / "d1.txt").exists()


# ==============================================================================
# Signals
# ==============================================================================

def sleepers(pid):
    """Processes under pid once two stand-in runs sleep, or after the last poll"""
    for _ in range(process_tree.POLLS):
        tree = process_tree.descendants(pid)
        if [process_tree.command(child) for child in tree].count("sleep 60") == 2:
            break
        time.sleep(process_tree.POLL_S)
    return tree


def test_sigterm_to_make_leaves_no_process(tmp_path):
    build = tmp_path / "build"
    calls = tmp_path / "ngspice.calls"
    script(tmp_path / "bin", "ngspice", SLEEPING_NGSPICE)
    env = dict(os.environ, PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}",
               SLIPR_NGSPICE_CALLS=str(calls))
    command = ["make", "-s", "-o", "setup", "lib", f"CELLS={CELL}", f"BUILD={build}",
               f"PYTHON={sys.executable}", "WORKERS=2"]

    # Output to files, since a process left behind would hold a pipe open
    with open(tmp_path / "make.out", "w") as out, open(tmp_path / "make.err", "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=out, stderr=err,
                                   start_new_session=True)
    tree = {}
    try:
        process_tree.wait_for_lines(calls, 3)
        tree = sleepers(process.pid)
        commands = [process_tree.command(pid) for pid in tree]
        assert commands.count("sleep 60") == 2, commands
        assert any(" -m slipr " in text and " lib " in text for text in commands), commands

        os.kill(process.pid, signal.SIGTERM)
        process.wait(timeout=20)
        left = process_tree.settled(lambda: process_tree.alive(tree))
        working = process_tree.settled(lambda: process_tree.working_in(build))
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
        for pid in process_tree.alive(tree):
            os.kill(pid, signal.SIGKILL)

    stderr = (tmp_path / "make.err").read_text()
    assert left == [], [process_tree.command(pid) for pid in left]
    assert working == []
    assert "slipr: stopped by SIGTERM, 2 unfinished run folders removed\n" in stderr
    failed = (tmp_path / "ngspice.calls.first" / "folder").read_text().strip()
    runs = build / "runs" / corners.DEFAULT / CELL
    assert [str(path) for path in runs.iterdir()] == [failed]
