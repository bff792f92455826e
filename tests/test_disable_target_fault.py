# ------------------------------------------------------------------------------
# tests/test_disable_target_fault.py  Planted disable target fault against D1
# ------------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from slipr import arcs, corners, kit, netlist, spice
from slipr.checks import disable_delay

ROOT   = Path(__file__).resolve().parents[1]
PATCH  = ROOT / "tests" / "faults" / "disable_target.patch"
CELL   = "sg13g2_IOPadTriOut16mA"
CORNER = corners.parse(corners.DEFAULT)

# The product's disable deck of one cell at its first slew, as one ngspice
# run of whichever slipr comes first on PYTHONPATH; its written figures in ns
PRODUCT_RUN = """
import json, sys
from pathlib import Path
import slipr
from slipr import arcs, characterise, corners, decks, kit, netlist, spice
from slipr.checks import disable_delay
cell, folder = sys.argv[1], Path(sys.argv[2])
plan = arcs.plan(cell)
arc = disable_delay.disable_arc(plan)
header = kit.header()
deck, required, _, _ = decks.disable_deck(plan, arc, arc.slews[0],
                                          corners.parse(corners.DEFAULT), header,
                                          netlist.diodes(cell))
result = spice.run(folder, deck, {"dut.sp": netlist.render(cell)}, required)
row = characterise.disable_row(result, 1, folder, header["slew_derate_from_library"])
print(json.dumps({"module": slipr.__file__,
                  "row": {kind: values[0] for kind, values in row.items()}}))
"""

DECK_TEXT = """
import json, sys
import slipr
from slipr import arcs, corners, decks, kit, netlist
from slipr.checks import disable_delay
plan = arcs.plan(sys.argv[1])
arc = disable_delay.disable_arc(plan)
deck, _, _, _ = decks.disable_deck(plan, arc, arc.slews[0], corners.parse(corners.DEFAULT),
                                   kit.header(), netlist.diodes(sys.argv[1]))
print(json.dumps({"module": slipr.__file__, "deck": deck}))
"""


# ==============================================================================
# Helpers
# ==============================================================================

def patched_copy(folder):
    """The project's tracked files in folder, with the planted fault applied"""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in filter(None, listed.stdout.decode().split("\0")):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    return folder


def python_of(project, script, *args):
    """A script's JSON answer, run on the project's own slipr"""
    env = dict(os.environ, PYTHONPATH=str(project))
    done = subprocess.run([sys.executable, "-c", script, *args], cwd=project, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    answer = json.loads(done.stdout.splitlines()[-1])
    assert Path(answer["module"]).resolve().is_relative_to(Path(project).resolve())
    return answer


# ==============================================================================
# Patch
# ==============================================================================

def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug: ")


def test_patch_applies_to_the_checkout():
    checked = subprocess.run(["git", "apply", "--check", str(PATCH)], cwd=ROOT,
                             capture_output=True, text=True)
    assert checked.returncode == 0, checked.stderr


def test_patch_moves_only_the_delay_target(tmp_path):
    # Each delay measure ends at the 90 % level, and no other line changes
    clean = python_of(ROOT, DECK_TEXT, CELL)["deck"].splitlines()
    patched = python_of(patched_copy(tmp_path / "copy"), DECK_TEXT, CELL)["deck"].splitlines()
    assert len(patched) == len(clean)
    moved = [(before, after) for before, after in zip(clean, patched) if before != after]
    assert len(moved) == 2
    for (before, after), edge in zip(moved, ["rise", "fall"]):
        assert before.startswith(f"meas tran delay_{edge} ")
        assert before.endswith(f" targ i(vsense) val=$tenth_{edge} {edge}=1")
        assert after == before.replace(f"val=$tenth_{edge} {edge}=1", f"val=$ninety_{edge} {edge}=1")


# ==============================================================================
# D1's record rows on the patched product
# ==============================================================================

@pytest.mark.spice
def test_record_rows_catch_the_planted_target(tmp_path):
    # Both fixture runs of D1's own deck at the first slew and smallest load,
    # then the product's disable deck, clean and patched, two at a time
    plan = arcs.plan(CELL)
    arc = disable_delay.disable_arc(plan)
    header = kit.header()
    copy = patched_copy(tmp_path / "copy")
    dut = netlist.render(CELL)

    def fixture(edge):
        deck, required = disable_delay.fixture_deck(plan, arc, edge, arc.slews[0], min(arc.loads),
                                                    CORNER, header)
        return spice.run(tmp_path / f"fixture_{edge}", deck, {"dut.sp": dut}, required,
                         read=disable_delay.CURRENT_FILES)

    with ThreadPoolExecutor(max_workers=2) as pool:
        fixtures = {edge: pool.submit(fixture, edge) for edge in disable_delay.EDGES}
        products = {name: pool.submit(python_of, project, PRODUCT_RUN, CELL,
                                      str(tmp_path / f"product_{name}"))
                    for name, project in (("clean", ROOT), ("patched", copy))}
        fixtures = {edge: job.result() for edge, job in fixtures.items()}
        products = {name: job.result()["row"] for name, job in products.items()}

    misses = {"clean": [], "patched": []}
    derate = header["slew_derate_from_library"]
    for edge in disable_delay.EDGES:
        result = fixtures[edge]
        figures = disable_delay.record_figures(result, edge, disable_delay.current_records(result),
                                               derate)
        for name, written in products.items():
            rows = disable_delay.record_rows(CELL, edge, written, figures)
            misses[name] += disable_delay.judge(rows, disable_delay.RECORD_LABEL,
                                                disable_delay.RECORD_SOURCE)[2]

        # The patched delay ends where the current passes 90 %, a transition early
        early = products["clean"][f"cell_{edge}"] - products["patched"][f"cell_{edge}"]
        assert early == pytest.approx(products["clean"][f"{edge}_transition"] * derate, abs=1e-5)

    assert misses["clean"] == []
    assert [miss.split(":")[0] for miss in misses["patched"]] == [
        f"D1 {CELL} held-level record cell_rise",
        f"D1 {CELL} held-level record cell_fall",
    ]
