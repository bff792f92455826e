# ------------------------------------------------------------------------------
# tests/test_spice_log.py  ngspice log parsing and run judgement
# ------------------------------------------------------------------------------

import os
import pickle
from pathlib import Path

import pytest

from slipr import spice
from slipr.spice import SpiceError

CASES    = Path(__file__).parent / "cases"
REQUIRED = ["delay_rise_0", "delay_fall_0", "slew_rise_0", "slew_fall_0", "forward_0_0"]


def case(name):
    return (CASES / name).read_text()


def run(folder, keep=False):
    return spice.run(folder, "* deck\n.end\n", {"dut.sp": "* dut\n"}, REQUIRED, keep=keep)


# ==============================================================================
# Log parsing
# ==============================================================================

def test_result_lines():
    results, failures, measures = spice.parse_log(case("ngspice_results.txt"))
    assert failures == []
    assert measures == []
    assert results["delay_rise_0"] == 1.345267e-09
    assert results["delay_fall_0"] == 1.142711e-09
    assert results["slew_fall_0"] == 2.2041e-09
    assert results["forward_0_0"] == 1.23456e-02
    assert results["forward_0_1"] == -3.5e-05


def test_result_names_lowered():
    results, _, _ = spice.parse_log("Delay_Rise_0 = 2.5e-10\n")
    assert results == {"delay_rise_0": 2.5e-10}


def test_failed_measure():
    results, failures, measures = spice.parse_log(case("ngspice_measure_failed.txt"))
    assert len(measures) == 2
    assert measures[0] == "Error: measure  delay_rise_0  trig(TRIG) : out of interval"
    assert measures[1].startswith("meas tran delay_rise_0 ")
    assert measures[1].endswith("failed!")
    assert failures == []
    assert "delay_rise_0" not in results
    assert results["delay_fall_0"] == 1.142711e-09


def test_timestep_too_small():
    _, failures, measures = spice.parse_log(case("ngspice_timestep.txt"))
    assert any("Timestep too small" in line for line in failures)
    assert measures == []


def test_stopped_transient_is_a_failure():
    # A counted stop ends the transient, and its measures then fail too
    _, failures, measures = spice.parse_log(case("ngspice_stopped.txt"))
    assert any("condition met: stop" in line for line in failures)
    assert len(measures) == 8


def test_stopped_run_is_no_missing_measure(tmp_path, fake_ngspice):
    fake_ngspice(case("ngspice_stopped.txt"))
    with pytest.raises(SpiceError) as caught:
        run(tmp_path / "run")
    assert caught.value.missing is False and caught.value.timestep is False
    assert "condition met: stop" in caught.value.reason


def test_gmin_stepping_failed_on_a_singular_matrix():
    # The stepping line alone is no failure; the singular matrix before it is
    _, failures, measures = spice.parse_log(case("ngspice_gmin.txt"))
    assert failures == ["Warning: singular matrix:  check node xdut.xleveldown.padres"]
    assert measures == []


RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
cap_ac_0 = 2.7746E-14
"""


def test_operating_point_found_by_a_later_method_is_no_failure():
    results, failures, _ = spice.parse_log(RECOVERED)
    assert failures == [] and results == {"cap_ac_0": 2.7746e-14}


@pytest.mark.parametrize("line", ["Warning: Transient op failed", "tran simulation(s) aborted",
                                  "Warning: Dynamic gmin stepping failed, again"])
def test_operating_point_that_fails_at_the_last_method_fails(line):
    _, failures, _ = spice.parse_log(RECOVERED.replace("Note: Transient op finished successfully", line))
    assert failures == [line]


def test_ngspice_stdout_is_flushed_a_line_at_a_time(tmp_path, fake_ngspice, monkeypatch):
    # A block-buffered stdout let a note on stderr split a result line
    seen = []
    monkeypatch.setattr(spice.jobs, "run_child", lambda argv, **kwargs: seen.append(argv) or 0)
    (tmp_path / "run").mkdir()
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "run", "* deck\n", {}, ["x"])
    assert seen == [["stdbuf", "-oL", "ngspice", "-b", "deck.sp"]]


@pytest.mark.parametrize("value", ["1.345267e-09xyz", "1.2.3e-9", "1e-9e3", "--1e-9", "e-9"])
def test_garbled_number_is_a_failure(value):
    results, failures, _ = spice.parse_log(f"delay_rise_0 = {value} targ= 2e-09\n")
    assert failures == [f"garbled number: delay_rise_0 = {value} targ= 2e-09"]
    assert results == {}


@pytest.mark.parametrize("value, number", [("1.345267e-09", 1.345267e-09), ("-3.5E-05", -3.5e-05),
                                           ("+.5", 0.5), ("7", 7.0), ("2.", 2.0)])
def test_plain_numbers_read(value, number):
    results, failures, _ = spice.parse_log(f"forward_0_0 = {value}\n")
    assert failures == []
    assert results == {"forward_0_0": number}


def test_nan_result_is_a_failure():
    results, failures, _ = spice.parse_log("delay_rise_0 = nan\n")
    assert failures == ["delay_rise_0 = nan"]
    assert results == {}


# ==============================================================================
# Run judgement with a fake ngspice
# ==============================================================================

def test_good_run(tmp_path, fake_ngspice):
    fake_ngspice(case("ngspice_results.txt"))
    folder = tmp_path / "run"
    results = run(folder)
    assert results["delay_rise_0"] == 1.345267e-09
    assert not folder.exists()


def test_good_run_kept(tmp_path, fake_ngspice):
    fake_ngspice(case("ngspice_results.txt"))
    folder = tmp_path / "run"
    run(folder, keep=True)
    for name in ("deck.sp", "dut.sp", ".spiceinit", "deck.log"):
        assert (folder / name).exists()


def test_missing_measurement(tmp_path, fake_ngspice):
    text = "\n".join(line for line in case("ngspice_results.txt").splitlines()
                     if not line.startswith("slew_fall_0"))
    fake_ngspice(text)
    with pytest.raises(SpiceError) as caught:
        run(tmp_path / "run")
    assert caught.value.missing is True
    assert "slew_fall_0" in caught.value.reason


def test_failed_measure_run(tmp_path, fake_ngspice):
    fake_ngspice(case("ngspice_measure_failed.txt"))
    with pytest.raises(SpiceError) as caught:
        run(tmp_path / "run")
    assert caught.value.missing is True
    assert "delay_rise_0" in caught.value.reason


@pytest.mark.parametrize("name, timestep", [("ngspice_timestep.txt", True), ("ngspice_gmin.txt", False)])
def test_error_line_run(tmp_path, fake_ngspice, name, timestep):
    fake_ngspice(case("ngspice_results.txt") + case(name))
    with pytest.raises(SpiceError) as caught:
        run(tmp_path / "run")
    assert caught.value.missing is False
    assert caught.value.timestep is timestep


def test_garbled_number_names_the_log(tmp_path, fake_ngspice):
    text = case("ngspice_results.txt").replace("1.345267e-09", "1.345267e-09xyz")
    fake_ngspice(text)
    folder = tmp_path / "run"
    with pytest.raises(SpiceError) as caught:
        run(folder)
    assert "deck.log" in str(caught.value)
    assert str(folder) in str(caught.value)
    assert "1.345267e-09xyz" in caught.value.reason


def test_non_zero_exit(tmp_path, fake_ngspice):
    fake_ngspice(case("ngspice_results.txt"), status=1)
    folder = tmp_path / "run"
    with pytest.raises(SpiceError) as caught:
        run(folder)
    assert caught.value.missing is False
    assert "exited with 1" in caught.value.reason
    assert (folder / "deck.log").exists()


def test_error_survives_pickling(tmp_path, fake_ngspice):
    fake_ngspice(case("ngspice_measure_failed.txt"))
    folder = tmp_path / "run"
    with pytest.raises(SpiceError) as caught:
        run(folder)
    restored = pickle.loads(pickle.dumps(caught.value))
    assert isinstance(restored, SpiceError)
    assert Path(restored.folder) == folder
    assert restored.missing is True
    assert restored.timestep is False
    assert restored.reason == caught.value.reason
    assert str(restored) == str(caught.value)


# ==============================================================================
# Data files of a run
# ==============================================================================

# Stand-in ngspice that also writes each named data file
WRITING_NGSPICE = """#!/bin/sh
cat "$SLIPR_FAKE_LOG"
for name in $SLIPR_FAKE_DATA; do echo "data of $name" > "$name"; done
"""


@pytest.fixture
def writing_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(WRITING_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")
    log = tmp_path / "chosen.log"
    log.write_text(case("ngspice_results.txt"))
    monkeypatch.setenv("SLIPR_FAKE_LOG", str(log))
    return lambda names: monkeypatch.setenv("SLIPR_FAKE_DATA", " ".join(names))


def read_run(folder, read):
    return spice.run(folder, "* deck\n.end\n", {"dut.sp": "* dut\n"}, REQUIRED, read=read)


def test_one_data_file_read(tmp_path, writing_ngspice):
    writing_ngspice(["current.txt"])
    results = read_run(tmp_path / "run", "current.txt")
    assert results["_file"] == "data of current.txt\n"
    assert not (tmp_path / "run").exists()


def test_data_files_read_in_order(tmp_path, writing_ngspice):
    writing_ngspice(["first.txt", "second.txt"])
    results = read_run(tmp_path / "run", ("second.txt", "first.txt"))
    assert results["_file"] == ("data of second.txt\n", "data of first.txt\n")


@pytest.mark.parametrize("read", ["second.txt", ("first.txt", "second.txt")])
def test_data_file_missing(tmp_path, writing_ngspice, read):
    writing_ngspice(["first.txt"])
    folder = tmp_path / "run"
    with pytest.raises(SpiceError) as caught:
        read_run(folder, read)
    assert caught.value.reason == "data file missing: second.txt"
    assert caught.value.missing is False
    assert (folder / "deck.log").exists()
