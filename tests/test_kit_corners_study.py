# ------------------------------------------------------------------------------
# tests/test_kit_corners_study.py  Report of the shipped-corner K1 study
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from slipr.checks import kit_median

OUT4       = "sg13g2_IOPadOut4mA"
TRI_STATE  = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA")
CASE       = Path(__file__).parent / "cases" / f"{OUT4}_tt_1p20V_3p30V_25C.json"
CASE_NAME  = "tt_1p20V_3p30V_25C"
GOOD       = [3.0, 4.0, 5.0, 6.0]

# Made-up grid of two slews and two loads
SLEWS      = (0.1, 2.0)
LOADS      = (1.0, 30.0)


@pytest.fixture(scope="module")
def study(study_script):
    return study_script("kit_corners")


def arc_classes(cell):
    """Delay class of each arc, enable and disable on the three-state pads"""
    arcs = [{"related_pin": "c2p", "pin": "pad", "timing_type": "combinational"}]
    if cell in TRI_STATE:
        arcs += [{"related_pin": "c2p_en", "pin": "pad", "timing_type": kind}
                 for kind in ("three_state_enable", "three_state_disable")]
    return [kit_median.class_name(cell, arc, "cell_rise") for arc in arcs]


def grid_rows(cell, name, errors, kit=None):
    """Rows of one class on the grid, our values above the kit's by errors"""
    kit = kit or [[1.0, 3.0], [2.0, 4.0]]
    rows = []
    for k, error in enumerate(errors):
        i, j = divmod(k, 2)
        rows.append({"cell": cell, "class": name, "slew": SLEWS[i], "load": LOADS[j],
                     "ours": kit[i][j] * (1 + error / 100.0), "kit": kit[i][j],
                     "error_pct": error})
    return rows


def budget(cached=0):
    part = {"decks": 7, "runs": 42, "attempts": 7 - cached, "core_s": 10.0,
            "cached": cached, "cached_core_s": 2.5 * cached}
    return {"parts": {"c2p_to_pad_combinational": part}, "runs": 42, "core_s": 10.0,
            "cached": cached, "cached_core_s": 2.5 * cached, "wall_s": 5.0, "retries": []}


def corner_result(study, name, cell_errors, rows=(), ratio=1.0):
    """One corner's K1 judgement of rows with given errors per cell."""
    rows = list(rows) + [row for cell, errors in cell_errors.items()
                         for arc_class in arc_classes(cell)
                         for row in grid_rows(cell, arc_class, errors)]
    capacitance = [{"cell": cell, "pin": "c2p", "edge": edge, "ours": 0.04 * ratio, "kit": 0.04,
                    "ratio": ratio} for cell in cell_errors for edge in kit_median.EDGES]
    limits = [{"cell": cell, "pin": "pad", "ours": 1.2, "kit": 1.0, "ratio": 1.2}
              for cell in cell_errors if cell != "sg13g2_IOPadIn"]
    result, misses = kit_median.judge(rows, capacitance=capacitance)
    budgets = {cell: budget() for cell in study.CELLS}
    return study.corner_entry(name, "kit_" + name, result, misses, rows, limits, budgets)


def results(study, errors_of_last, **last):
    good = {cell: GOOD for cell in study.CELLS}
    worse = dict(good, **{study.CELLS[-1]: errors_of_last})
    return [corner_result(study, study.SLOW_CORNER, good),
            corner_result(study, "ff_corner", worse, **last)]


def report(study, corner_results):
    slow = [{"slew": 0.02, "seconds": 2.0, "attempts": 1, "delay_rise": 5.6, "delay_fall": 5.2},
            {"slew": 2.5, "seconds": 1.0, "attempts": 2, "delay_rise": 6.9, "delay_fall": 5.4}]
    context = {"commit": "abc1234", "changed": [], "workers": 2, "seconds": 1.0}
    return study.report(corner_results, slow, context)


def section(text, number):
    return text.split(f"\n## {number}. ")[1].split("\n## ")[0]


# ==============================================================================
# Report
# ==============================================================================

def test_every_corner_passes(study):
    text = report(study, results(study, GOOD))
    assert len(study.CELLS) == 5 and set(TRI_STATE) <= set(study.CELLS)
    assert "Every corner met the bound" in text
    assert "FAIL" not in text
    assert "run at commit abc1234." in text
    assert "The mean is 1.50 s a run and the largest 2.00 s." in text
    head = section(text, 2).splitlines()[4]
    assert all(cell in head for cell in study.CELLS)


def test_a_cell_just_past_the_bound_fails_its_corner(study):
    text = report(study, results(study, [20.0, 25.0, 25.02, 90.0]))
    assert "The corners below missed the bound." in text
    assert f"- ff_corner: K1 median of {study.CELLS[-1]} 25.01% exceeds 25%" in text
    assert section(text, 2).count("| FAIL") == 1


def test_three_state_classes_reported(study):
    text = section(report(study, results(study, GOOD)), 4)
    for cell in TRI_STATE:
        for name in arc_classes(cell):
            assert text.count(f"| {name} ") == 2
    assert "three_state_enable cell_rise" in text and "three_state_disable cell_rise" in text


def test_marked_class_with_its_cause(study):
    # Kit values flat along slew and ours 50 to 200% above them
    name = kit_median.class_name(OUT4, {"related_pin": "c2p", "pin": "pad",
                                        "timing_type": "combinational"}, "cell_fall")
    flat = grid_rows(OUT4, name, [100.0, 50.0, 200.0, 100.0], kit=[[1.0, 2.0], [1.0, 2.0]])
    text = report(study, results(study, GOOD, rows=flat))
    classes = section(text, 4)
    marked = [line for line in classes.splitlines() if line.startswith(f"| {name} ")]
    assert len(marked) == 2
    assert "| above |" in marked[0] and "100.00" in marked[0]
    cause = marked[1].split("|")
    assert [c.strip() for c in cause[3:]][:5] == ["0", "66.7", "none", "none",
                                                  "kit table near-constant along slew"]
    assert "The classes above 25% at ff_corner have the causes below." in classes
    assert f"No class is above 25% at {study.SLOW_CORNER}." in classes


def test_capacitance_ratio_beyond_the_bound_marked(study):
    for ratio, mark in ((1.26, "beyond"), (1 / 1.26, "beyond"), (1.24, "")):
        text = section(report(study, results(study, GOOD, ratio=ratio)), 5)
        last = text.split("### 5.2 ff_corner")[1]
        row = [c.strip() for c in last.splitlines()[4].split("|")]
        assert row[6:9] == [f"{ratio:.4f}", mark, kit_median.RATIO_CAUSE if mark else ""]
        assert "beyond" not in text.split("### 5.2")[0]


def test_load_limits_of_output_pads(study):
    text = section(report(study, results(study, GOOD)), 6)
    assert text.count("| 1.20000 ") == 2 * (len(study.CELLS) - 1)
    assert "sg13g2_IOPadIn " not in text


def test_cached_core_seconds_shown(study):
    found = results(study, GOOD)
    found[0]["budgets"][OUT4] = budget(cached=3)
    text = section(report(study, found), 7)
    row, = [line for line in text.splitlines()
            if f"| {OUT4} " in line and study.SLOW_CORNER in line]
    assert [c.strip() for c in row.split("|")[3:10]] == ["42", "7", "4", "3", "10.00", "7.50", "0"]
    assert (f"simulated {10.0 * 2 * len(study.CELLS):.2f} core-seconds and read back decks "
            "that took 7.50 core-seconds") in text


def test_slow_corner_parts_listed(study):
    text = section(report(study, results(study, GOOD)), 8)
    assert text.count("c2p_to_pad_combinational") == len(study.CELLS)


# ==============================================================================
# Worst medians
# ==============================================================================

def test_worst_median_picked_in_both_orders(study):
    low = corner_result(study, "tt_corner", {cell: GOOD for cell in study.CELLS})
    high = corner_result(study, "ss_corner", dict({cell: GOOD for cell in study.CELLS},
                                                  **{OUT4: [10.0, 11.0, 13.0, 14.0]}))
    for order in ([low, high], [high, low]):
        largest = study.worst(order)
        assert largest[OUT4] == {"median": 12.0, "corner": "ss_corner"}
        assert largest["sg13g2_IOPadIn"]["median"] == 4.5
        assert largest["pooled"]["corner"] == "ss_corner"
        assert largest["pooled"]["median"] > low["result"]["pooled"]


def test_worst_median_section(study):
    text = section(report(study, results(study, [20.0, 25.0, 25.02, 90.0])), 3)
    assert f"| {study.CELLS[-1]} " in text
    row, = [line for line in text.splitlines() if line.startswith(f"| {study.CELLS[-1]} ")]
    assert [c.strip() for c in row.split("|")[2:5]] == ["25.01", "ff_corner", "FAIL"]
    assert "| pooled " in text


# ==============================================================================
# Checks that can't run
# ==============================================================================

def test_missing_k1_section_fails(study):
    found = results(study, GOOD)
    del found[1]["result"]["capacitance"]
    with pytest.raises(study.StudyError, match="ff_corner: K1 result has no capacitance"):
        report(study, found)

    found = results(study, GOOD)
    del found[0]["result"]["cells"][OUT4]
    with pytest.raises(study.StudyError, match=f"no K1 median or budget of {OUT4}"):
        study.worst(found)


def test_class_above_the_bound_without_cause_fails(study):
    found = results(study, [20.0, 25.0, 25.02, 90.0])
    found[1]["marks"] = {}
    with pytest.raises(study.StudyError, match="ff_corner: no cause of"):
        report(study, found)


def lib_writing(tmp_path, name, calls, cells=(OUT4,), status=0):
    """Stand-in lib command that copies the committed table file"""
    def lib(argv):
        calls.append(argv)
        folder = tmp_path / "tables" / name
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            shutil.copy(CASE, folder / f"{cell}.json")
        return status
    return lib


def test_corner_function_writes_the_k1_report(study, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(study, "CELLS", (OUT4,))
    monkeypatch.setattr(study.cli, "main", lib_writing(tmp_path, CASE_NAME, calls))
    found = study.characterise_corner(CASE_NAME, 2, tmp_path)

    assert calls == [["--build", str(tmp_path), "lib", "--corner", CASE_NAME,
                      "--cells", OUT4, "--workers", "2"]]
    assert found["corner"] == CASE_NAME and found["misses"] == [] and found["marks"] == {}
    assert set(found["budgets"]) == {OUT4}
    limit, = found["limits"]
    assert (limit["cell"], limit["pin"]) == (OUT4, "pad") and limit["kit"] > 0
    text = (tmp_path / "reports" / CASE_NAME / "k1.txt").read_text()
    listed, = [line.split() for line in text.splitlines()
               if line.split()[:2] == [OUT4, "pad"] and len(line.split()) == 5]
    assert listed[3] == "1.11146" and float(listed[2]) == pytest.approx(limit["ours"], abs=1e-5)


def test_missing_table_file_fails(study, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "CELLS", (OUT4, "sg13g2_IOPadIn"))
    monkeypatch.setattr(study.cli, "main", lib_writing(tmp_path, CASE_NAME, []))
    with pytest.raises(study.StudyError, match=f"K1 at {CASE_NAME} can't run, table file missing"):
        study.characterise_corner(CASE_NAME, None, tmp_path)
    assert not (tmp_path / "reports").exists()


def test_lib_status_names_the_corner(study, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "CELLS", (OUT4,))
    monkeypatch.setattr(study.cli, "main", lib_writing(tmp_path, CASE_NAME, [], status=1))
    with pytest.raises(RuntimeError, match=f"characterisation at {CASE_NAME} ended with status 1"):
        study.characterise_corner(CASE_NAME, None, tmp_path)


def test_main_build_folder(study):
    assert study.BUILD == study.ROOT / "build"
