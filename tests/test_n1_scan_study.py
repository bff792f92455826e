# ------------------------------------------------------------------------------
# tests/test_n1_scan_study.py  Scan study rows from made-up table files
# ------------------------------------------------------------------------------

import json

import pytest

import test_n1_scan as scans
from slipr.checks import diode_bias

STOPPED = {"_failed": "ngspice reported in deck.log: 1 : condition met: stop  after 5000",
           "_stopped": True}


def look(**kwargs):
    item = diode_bias.scan_look(scans.DECK, scans.VALUES, scans.FIRST, scans.points(**kwargs))
    return diode_bias.look(scans.DECK, [], [], scans.VALUES, scans.FIRST, STOPPED, item)


def table_file(kind, **kwargs):
    item = look(**kwargs)
    data = {"cell": "sg13g2_IOPadInOut30mA", "arcs": {}, "left_out": {},
            "n1": {"second_look": []}}
    if kind == "written":
        data["arcs"]["pad_to_p2c_combinational"] = {}
        data["n1"]["second_look"] = [item]
        data["n1"]["parts"] = {"pad_to_p2c_combinational": {
            "judged_v": 0.2, "share": 3.8e-8, "second_look": [item]}}
    else:
        data["left_out"]["pad_to_p2c_combinational"] = {
            "check": "N1", "figures": {"judged_v": 0.327, "share": 3.8e-8, "second_look": [item]}}
    return data


@pytest.fixture
def study(study_script):
    return study_script("n1_scan")


def test_passing_scan_row(study):
    (row,) = study.record("c", table_file("written"), "c")
    assert row["written"] and row["verdict"] == "pass"
    assert row["points"][2] == pytest.approx(scans.KIT_MOVE / 100, rel=1e-6)
    assert row["growth"] == pytest.approx((10.0, 10.0), rel=1e-3)
    assert row["scaled"]["move_s"] == pytest.approx(scans.KIT_MOVE, rel=1e-6)


def test_scan_point_that_failed_reads_none(study):
    (row,) = study.record("c", table_file("out", failures={100: "Timestep too small"}), "c")
    assert not row["written"] and row["verdict"] == "did not converge"
    assert row["points"][2] is None and row["points"][1] is not None
    assert row["bias_v"] == 0.327
    text = study.report([row], {"commit": "abc", "source": "a run"})
    assert "| none" in text and "did not converge" in text


def test_arc_neither_written_nor_left_out_fails(study):
    data = table_file("out")
    del data["left_out"]["pad_to_p2c_combinational"]
    with pytest.raises(study.StudyError, match="neither written nor left out"):
        study.record("c", data, "c")


def test_garbled_table_file_fails(study, tmp_path, monkeypatch, capsys):
    plan = study.study.read(study.STUDY)
    for corner in plan.corners:
        path = tmp_path / "tables" / corner.name / "sg13g2_IOPadInOut30mA.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(table_file("out")))
    broken = tmp_path / "tables" / plan.corners[-1].name / "sg13g2_IOPadInOut30mA.json"
    broken.write_text("{")
    monkeypatch.setattr(study, "REPORT", tmp_path / "report.md")
    assert study.main(["--build", str(tmp_path), "--source", "x"]) == 1
    assert "is not JSON" in capsys.readouterr().err
    broken.unlink()
    assert study.main(["--build", str(tmp_path), "--source", "x"]) == 1
    assert "table file missing" in capsys.readouterr().err


def test_two_scanned_decks_give_two_rows(study):
    data = table_file("out", failures={1000: "Timestep too small"})
    second = look()
    second["deck"] = second["scan"]["deck"] = "pad_to_p2c_combinational slew 0.24 ns"
    data["left_out"]["pad_to_p2c_combinational"]["figures"]["second_look"].append(second)
    rows = study.record("c", data, "c")
    assert [row["deck"].split(" slew ")[1] for row in rows] == ["0.12 ns", "0.24 ns"]
    assert [row["verdict"] for row in rows] == ["did not converge", "pass"]
    text = study.report(rows, {"commit": "abc", "source": "a run"})
    assert "the 1 corner of" in text and "on 1 deck." in text


def test_written_arc_without_its_figures_fails(study):
    data = table_file("written")
    del data["n1"]["parts"]
    with pytest.raises(study.StudyError, match="carries no N1 figures"):
        study.record("c", data, "c")
