# ------------------------------------------------------------------------------
# tests/test_h1_library.py  H1 misses read back from the written Liberty
# ------------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from slipr import arcs, characterise, cli, corners, jobs, kit, liberty, tables
from slipr.checks import diode_bias, holdout, views

CORNER  = corners.parse("tt_1p20V_3p30V_25C")
TRI     = "sg13g2_IOPadTriOut16mA"
IN      = "sg13g2_IOPadIn"
DATA    = "c2p_to_pad_combinational"
ENABLE  = "c2p_en_to_pad_three_state_enable"
DISABLE = "c2p_en_to_pad_three_state_disable"
P2C     = "pad_to_p2c_combinational"

# The missed arc's cell_rise, flat so that every point states one error
FLAT_NS   = 0.5
OFFSET_NS = 0.05
FIGURE    = "H1 worst error +50.0 ps (+11.1 %)"


# ==============================================================================
# Made-up tables and runs
# ==============================================================================

def value(arc, kind, slew, load, missed=()):
    """Table value in ns, bilinear so that H1 reads it exactly between points"""
    if arc.key in missed and kind == "cell_rise":
        return FLAT_NS
    n = arcs.ROUTINE.index(kind)

    # A disable arc's value is the same at every load
    if arc.timing_type == "three_state_disable":
        load = 0.0
    return 0.1 + 0.02 * n + 0.05 * slew + 0.03 * load + 0.004 * slew * load


def made_up_tables(cell, missed):
    plan = arcs.plan(cell)
    out = {}
    for arc in plan.arcs:
        entry = {"related_pin": arc.related_pin, "pin": arc.pin,
                 "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                 "index_1": list(arc.slews), "index_2": list(arc.loads)}
        for kind in tables.TABLE_KINDS:
            entry[kind] = [[value(arc, kind, x, y, missed) for y in arc.loads] for x in arc.slews]
        out[arc.key] = entry
    view = kit.cell_view(cell)
    caps = {pin: {"rise_capacitance": 0.03, "fall_capacitance": 0.03}
            for pin, attrs in view["pins"].items() if attrs["direction"] in ("input", "inout")}
    n1_row = {"run": "run", "anode": "a", "cathode": "k", "forward_v": 0.1,
              "tt_charge_c": 0.0, "share": 1e-6, "cleared": False}
    return {
        "cell": cell, "corner": CORNER.name,
        "conditions": {"process": "tt", "vdd": CORNER.vdd, "iovdd": CORNER.iovdd,
                       "temp": CORNER.temp},
        "arcs": out, "capacitance": caps, "n1": diode_bias.summary([n1_row]),
        "budget": {"parts": {}, "runs": 0, "core_s": 0.0, "cached": 0, "cached_core_s": 0.0,
                   "wall_s": 0.0, "retries": []},
    }


def direct_result(arc, slew, load, derate, missed):
    """One point's run in seconds, off the table only on the missed arc's cell_rise"""
    figures = {kind: value(arc, kind, slew, load) for kind in tables.TABLE_KINDS}
    if arc.key in missed:
        figures["cell_rise"] = FLAT_NS - OFFSET_NS
    out = {"_attempts": 1, "_seconds": 0.1, "_retries": []}
    if arc.timing_type == "three_state_disable":
        return dict(out, held_current_rise=-0.01, held_current_fall=0.01,
                    delay_rise=figures["cell_rise"] * 1e-9,
                    delay_fall=figures["cell_fall"] * 1e-9,
                    slew_rise=figures["rise_transition"] * derate * 1e-9,
                    slew_fall=figures["fall_transition"] * derate * 1e-9)
    return dict(out, delay_rise_0=figures["cell_rise"] * 1e-9,
                delay_fall_0=figures["cell_fall"] * 1e-9,
                slew_rise_0=figures["rise_transition"] * derate * 1e-9,
                slew_fall_0=figures["fall_transition"] * derate * 1e-9)


@pytest.fixture
def forced_miss(tmp_path, monkeypatch):
    """lib on made-up tables, with H1's runs off the table on the missed arcs"""
    missed = set()

    def run(cell, corner, build, workers=None, keep=False, stream=None, cache=None):
        data = made_up_tables(cell, missed)
        path = build / "tables" / corner.name / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
        return data
    monkeypatch.setattr(characterise, "characterise", run)

    # H1's decks are built as in the product, and each answered from the tables
    derate = kit.header()["slew_derate_from_library"]

    def run_all(function, work, label, workers=None, stream=None):
        cell = label.split()[0]
        planned = {arc.key: arc for arc in arcs.plan(cell).arcs}
        out = []
        for job in work:
            key, k = re.fullmatch(r"h1_(.+)_(\d+)", Path(job["folder"]).name).groups()
            slew, load = holdout.points(planned[key])[int(k)]
            out.append(direct_result(planned[key], slew, load, derate, missed))
        return out
    monkeypatch.setattr(jobs, "run_all", run_all)
    return tmp_path, missed


def lib(build, cell, listed=()):
    pending = build / "pending"
    pending.write_text("".join(f"slipr:arc:{cell}/{CORNER.name}/{key}    left out: {FIGURE}\n"
                               for key in listed))
    return cli.main(["--build", str(build), "lib", "--cells", cell, "--pending", str(pending)])


def library_path(build, cell):
    return build / "lib" / CORNER.name / f"{cell}.lib"


def written_keys(build, cell):
    """Arc keys of the written Liberty, read with the project's reader"""
    found = views.liberty_cell(library_path(build, cell), cell)
    return {f"{related}_to_{pin}_{kind}"
            for pin, attrs in found["pins"].items() for related, kind, _ in attrs["arcs"]}


# ==============================================================================
# A missed arc through the written Liberty
# ==============================================================================

def test_missed_arc_absent_from_the_written_library(forced_miss, capsys):
    build, missed = forced_miss
    missed.add(ENABLE)
    status = lib(build, TRI, listed=[ENABLE])
    assert written_keys(build, TRI) == {DATA, DISABLE}
    assert status == 0
    table = tables.load(build / "tables" / CORNER.name / f"{TRI}.json")
    assert set(table["arcs"]) == {DATA, DISABLE}
    assert table["left_out"][ENABLE]["check"] == "H1"


def test_read_back_names_the_missed_arc_absent(forced_miss, capsys):
    build, missed = forced_miss
    missed.add(ENABLE)
    assert lib(build, TRI, listed=[ENABLE]) == 0
    out = capsys.readouterr().out
    assert f"read back {library_path(build, TRI)}, 2 written arcs present" in out
    assert f"{ENABLE} left out on H1 and absent" in out


def test_no_miss_reads_back_every_arc(forced_miss, capsys):
    build, _ = forced_miss
    assert lib(build, TRI) == 0
    assert written_keys(build, TRI) == {DATA, ENABLE, DISABLE}
    out = capsys.readouterr().out
    assert "3 written arcs present" in out
    assert "left out on" not in out


def test_only_arc_missed_leaves_no_library_and_reads_back_absent(forced_miss, capsys):
    build, missed = forced_miss
    missed.add(P2C)
    library_path(build, IN).parent.mkdir(parents=True)
    library_path(build, IN).write_text("stale library of an earlier run\n")
    assert lib(build, IN, listed=[P2C]) == 0
    assert not library_path(build, IN).exists()
    assert f"{P2C} left out on H1 and absent" in capsys.readouterr().out


# ==============================================================================
# Read-back against a planted writer
# ==============================================================================

@pytest.fixture
def planted_writer(monkeypatch):
    """The writer's library with arcs added or taken out, or its text replaced"""
    plant = {}
    write = liberty.write_library

    def wrong(data, path, header=None, view=None):
        data = dict(data, arcs=dict(data["arcs"]))
        for key in plant.get("add", ()):
            data["arcs"][key] = data["left_out"][key]["table"]
        for key in plant.get("drop", ()):
            data["arcs"].pop(key)
        done = write(data, path, header, view)
        if "text" in plant:
            Path(path).write_text(plant["text"])
        if plant.get("remove"):
            Path(path).unlink()
        return done
    monkeypatch.setattr(liberty, "write_library", wrong)
    return plant


def test_left_out_arc_present_fails(forced_miss, planted_writer, capsys):
    build, missed = forced_miss
    missed.add(ENABLE)
    planted_writer["add"] = [ENABLE]
    assert lib(build, TRI, listed=[ENABLE]) == 1
    err = capsys.readouterr().err
    assert f"lib: {library_path(build, TRI)} holds {ENABLE}, which H1 left out" in err


def test_kept_arc_missing_fails(forced_miss, planted_writer, capsys):
    build, missed = forced_miss
    missed.add(ENABLE)
    planted_writer["drop"] = [DISABLE]
    assert lib(build, TRI, listed=[ENABLE]) == 1
    err = capsys.readouterr().err
    assert f"lib: {library_path(build, TRI)} lacks {DISABLE}, which the table file writes" in err


@pytest.mark.parametrize("plant, says", [
    ({"text": "library (x) { cell (y) { pin (pad) {\n"}, "can't be parsed"),
    ({"text": "library (x) {\n}\n"},                      f"has 0 cell groups {TRI}"),
    ({"remove": True},                                   "Liberty file missing"),
])
def test_garbled_or_missing_library_fails(forced_miss, planted_writer, capsys, plant, says):
    build, missed = forced_miss
    missed.add(ENABLE)
    planted_writer.update(plant)
    assert lib(build, TRI, listed=[ENABLE]) == cli.ERROR_STATUS
    assert says in capsys.readouterr().err


# ==============================================================================
# Read-back of one library
# ==============================================================================

def written_library(tmp_path, missed=(ENABLE,), write=True):
    """A library of the three-state pad without the missed arcs, and its table file"""
    data = made_up_tables(TRI, missed)
    data["left_out"] = {key: {"check": "H1", "table": data["arcs"].pop(key)} for key in missed}
    path = tmp_path / f"{TRI}.lib"
    if write:
        liberty.write_library(data, path)
    return data, path


def test_read_back_of_a_library_without_its_missed_arc(tmp_path):
    data, path = written_library(tmp_path)
    lines, problems = views.read_back(data, path)
    assert problems == []
    assert lines == [f"read back {path}, 2 written arcs present",
                     f"read back {path}, {ENABLE} left out on H1 and absent"]


def test_arc_the_table_file_does_not_list_fails(tmp_path):
    data, path = written_library(tmp_path, missed=())
    data["arcs"].pop(DATA)
    (problem,) = views.read_back(data, path)[1]
    assert problem == f"{path} holds {DATA}, which the table file does not list"


@pytest.mark.parametrize("check, entry", [("N1", {}), ("H1", {"check": "H1"}), ("N1", {"check": "N1"})])
def test_present_left_out_arc_names_its_check(tmp_path, check, entry):
    data, path = written_library(tmp_path, missed=())
    data["left_out"] = {DATA: dict(entry, table=data["arcs"].pop(DATA))}
    (problem,) = views.read_back(data, path)[1]
    assert problem == f"{path} holds {DATA}, which {check} left out"


def test_stale_library_of_a_cell_without_arcs_fails(tmp_path):
    data, path = written_library(tmp_path, missed=(DATA, ENABLE, DISABLE), write=False)
    path.write_text("stale\n")
    lines, problems = views.read_back(data, path)
    assert lines == []
    assert problems == [f"{path} is there, where every arc of {TRI} is left out"]
    path.unlink()
    lines, problems = views.read_back(data, path)
    assert problems == []
    assert f"read back {path}, {DATA} left out on H1 and absent" in lines


def test_garbled_left_out_entry_fails(tmp_path):
    data, path = written_library(tmp_path)
    data["left_out"][ENABLE] = "enable"
    with pytest.raises(tables.TableError, match="left-out arcs can't be read"):
        views.read_back(data, path)
