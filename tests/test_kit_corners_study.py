# ------------------------------------------------------------------------------
# tests/test_kit_corners_study.py  Report of the shipped-corner K1 study
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from slipr.checks import kit_median

OUT4 = "sg13g2_IOPadOut4mA"


@pytest.fixture(scope="module")
def study(study_script):
    return study_script("kit_corners")


def corner_result(study, name, cell_errors):
    """One corner's K1 judgement of rows with given errors per cell."""
    rows = [{"cell": cell, "class": f"{cell} c2p to pad cell_rise", "slew": 0.1, "load": 1.0,
             "ours": 1.0, "kit": 1.0, "error_pct": error}
            for cell, errors in cell_errors.items() for error in errors]
    result, misses = kit_median.judge(rows)
    part = {"decks": 7, "runs": 42, "attempts": 7, "core_s": 10.0}
    budget = {"parts": {"c2p_to_pad_combinational": part}, "runs": 42, "core_s": 10.0,
              "wall_s": 5.0, "retries": []}
    return {"corner": name, "kit_corner": "kit_" + name, "result": result, "misses": misses,
            "budgets": {cell: budget for cell in study.CELLS}}


def report(study, errors_of_last):
    good = {cell: [3.0, 4.0, 5.0] for cell in study.CELLS}
    last = dict(good, **{study.CELLS[-1]: errors_of_last})
    results = [corner_result(study, study.SLOW_CORNER, good), corner_result(study, "ff_corner", last)]
    slow = [{"slew": 0.02, "seconds": 2.0, "attempts": 1, "delay_rise": 5.6, "delay_fall": 5.2},
            {"slew": 2.5, "seconds": 1.0, "attempts": 2, "delay_rise": 6.9, "delay_fall": 5.4}]
    context = {"commit": "abc1234", "changed": [], "workers": 2, "seconds": 1.0}
    return study.report(results, slow, context)


def test_every_corner_passes(study):
    text = report(study, [3.0, 4.0, 5.0])
    assert "Every corner met the bound" in text
    assert "FAIL" not in text
    assert "run at commit abc1234." in text
    assert "The mean is 1.50 s a run and the largest 2.00 s." in text


def test_a_cell_just_past_the_bound_fails_its_corner(study):
    text = report(study, [20.0, 25.01, 90.0])
    assert "The corners below missed the bound." in text
    assert f"- ff_corner: K1 median of {study.CELLS[-1]} 25.01% exceeds 25%" in text
    assert text.count("| FAIL") == 1


def test_slow_corner_parts_listed(study):
    text = report(study, [3.0])
    section = text.split(f"## 5. Runs per arc at {study.SLOW_CORNER}")[1].split("## 6.")[0]
    assert section.count("c2p_to_pad_combinational") == len(study.CELLS)


def test_corner_function_writes_the_k1_report(study, tmp_path, monkeypatch):
    # The characterisation stands in as a copy of a committed table file
    case = Path(__file__).parent / "cases" / f"{OUT4}_tt_1p20V_3p30V_25C.json"
    name = "tt_1p20V_3p30V_25C"

    def lib(argv):
        folder = tmp_path / "tables" / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(case, folder / f"{OUT4}.json")
        return 0

    monkeypatch.setattr(study, "BUILD", tmp_path)
    monkeypatch.setattr(study, "CELLS", (OUT4,))
    monkeypatch.setattr(study.cli, "main", lib)
    found = study.characterise_corner(name, 2)

    assert found["corner"] == name and found["misses"] == []
    assert set(found["budgets"]) == {OUT4}
    text = (tmp_path / "reports" / name / "k1.txt").read_text()
    limit, = [line.split() for line in text.splitlines()
              if line.split()[:2] == [OUT4, "pad"] and len(line.split()) == 5]
    assert limit[3] == "1.11146"
