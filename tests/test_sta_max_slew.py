# ------------------------------------------------------------------------------
# tests/test_sta_max_slew.py  OpenSTA slew limit on a written pad library
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from slipr import liberty, tables

CASES     = Path(__file__).parent / "cases"
SCRIPT    = Path(liberty.__file__).parent / "sta" / "max_slew.tcl"
TABLE     = CASES / "sg13g2_IOPadOut4mA_tt_1p20V_3p30V_25C.json"
NETLIST   = CASES / "max_slew.v"
TOP       = "max_slew"
PIN       = "u_pad/c2p"
TIMEOUT_S = 120

# Slews one part in a thousand either side of the last grid point
JUST      = 1e-3

# Four decimals of -digits 4, so a limit read back differs by half of one at most
PRINTED   = 0.5e-4

_SECTION  = re.compile(r"^max slew$", re.M)
_CHECK    = re.compile(
    r"^Pin (\S+) [\^v]\n"
    r"max slew\s+(-?\d+\.\d{4})\n"
    r"slew\s+(-?\d+\.\d{4})\n"
    r"-+\n"
    r"Slack\s+(-?\d+\.\d{4}) \((MET|VIOLATED)\)$", re.M)

_LOAD_SECTION = re.compile(r"^max capacitance$", re.M)
_LOAD_CHECK   = re.compile(
    r"^Pin (\S+) [\^v]\n"
    r"max capacitance\s+(-?\d+\.\d{4})\n"
    r"capacitance\s+(-?\d+\.\d{4})\n"
    r"-+\n"
    r"Slack\s+(-?\d+\.\d{4}) \((MET|VIOLATED)\)$", re.M)
PAD           = "u_pad/pad"


def grid():
    """Slews and loads of the c2p to pad arc in the project's own table file"""
    arc = tables.load(TABLE)["arcs"]["c2p_to_pad_combinational"]
    return arc["index_1"], arc["index_2"]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "sg13g2_IOPadOut4mA.lib"
    return liberty.write_library(tables.load(TABLE), path)


@pytest.fixture(scope="module")
def load_script(tmp_path_factory):
    """The slew limit script followed by OpenSTA's load limit report"""
    # max_slew.tcl reports slew limits alone, so the load check is added here
    path = tmp_path_factory.mktemp("sta") / "max_load.tcl"
    path.write_text(f"source {{{SCRIPT}}}\n"
                    "report_check_types -max_capacitance -verbose -digits 4\n")
    return path


def pad_limit(library):
    """max_capacitance of the pad pin in a written library"""
    found = re.findall(r"^ +max_capacitance : (\S+);$", library.read_text(), re.M)
    assert len(found) == 1, found
    return float(found[0])


def run_sta(library, slew, load=None, script=SCRIPT, **changes):
    """OpenSTA's output of a limit script; a failed run fails the test."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH, the slew limit can't be checked")
    env = dict(os.environ, SLIPR_LIBERTY=str(library), SLIPR_NETLIST=str(NETLIST),
               SLIPR_TOP=TOP, SLIPR_PORT="c2p", SLIPR_SLEW=f"{slew:.6g}",
               SLIPR_LOAD=f"{grid()[1][0] if load is None else load:.6g}")
    env.update(changes)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    return result.returncode, result.stdout + result.stderr


def checks(text):
    """Pin, limit, slew, slack and verdict of each check of the report."""
    if len(_SECTION.findall(text)) != 1:
        raise ValueError(f"report has no single max slew section:\n{text}")
    found = [(pin, float(limit), float(slew), float(slack), verdict)
             for pin, limit, slew, slack, verdict in _CHECK.findall(text)]
    if not found:
        raise ValueError(f"max slew section names no pin:\n{text}")
    return found


def load_checks(text):
    """Pin, limit, load, slack and verdict of each load check of the report."""
    if len(_LOAD_SECTION.findall(text)) != 1:
        raise ValueError(f"report has no single max capacitance section:\n{text}")
    found = [(pin, float(limit), float(load), float(slack), verdict)
             for pin, limit, load, slack, verdict in _LOAD_CHECK.findall(text)]
    if not found:
        raise ValueError(f"max capacitance section names no pin:\n{text}")
    return found


# ==============================================================================
# Slew past and inside the grid
# ==============================================================================

def test_slew_past_the_grid_is_a_violation(library):
    last = grid()[0][-1]
    status, text = run_sta(library, last * (1 + JUST))
    assert status == 0, text
    (pin, limit, slew, slack, verdict), = checks(text)
    assert (pin, verdict) == (PIN, "VIOLATED")
    assert abs(limit - last) <= PRINTED
    assert slack < 0


def test_slew_inside_the_grid_is_met(library):
    last = grid()[0][-1]
    status, text = run_sta(library, last * (1 - JUST))
    assert status == 0, text
    (pin, limit, slew, slack, verdict), = checks(text)
    assert (pin, verdict) == (PIN, "MET")
    assert abs(limit - last) <= PRINTED
    assert "VIOLATED" not in text


def test_pad_output_at_the_last_load_is_met(library):
    slews, loads = grid()
    status, text = run_sta(library, slews[0], load=loads[-1])
    assert status == 0, text
    assert "VIOLATED" not in text
    assert all(check[-1] == "MET" for check in checks(text))


# ==============================================================================
# Load past and inside the pad's max_capacitance
# ==============================================================================

def test_pad_limit_lies_inside_the_grid(library):
    # The table's slowest transition reaches 1.2 ns between its first two loads
    loads = grid()[1]
    assert loads[0] < pad_limit(library) < loads[1]


def test_load_past_the_pad_limit_is_a_violation(library, load_script):
    limit = pad_limit(library)
    status, text = run_sta(library, grid()[0][0], load=limit * (1 + JUST), script=load_script)
    assert status == 0, text
    (pin, printed, load, slack, verdict), = load_checks(text)
    assert (pin, verdict) == (PAD, "VIOLATED")
    assert abs(printed - limit) <= PRINTED
    assert slack < 0


def test_load_inside_the_pad_limit_is_met(library, load_script):
    # The last slew and a load just inside both limits, so nothing is flagged
    limit = pad_limit(library)
    status, text = run_sta(library, grid()[0][-1] * (1 - JUST), load=limit * (1 - JUST),
                           script=load_script)
    assert status == 0, text
    (pin, printed, load, slack, verdict), = load_checks(text)
    assert (pin, verdict) == (PAD, "MET")
    assert abs(printed - limit) <= PRINTED
    assert all(check[-1] == "MET" for check in checks(text))
    assert "VIOLATED" not in text


# ==============================================================================
# Missing and garbled inputs
# ==============================================================================

@pytest.mark.parametrize("name", ["SLIPR_LIBERTY", "SLIPR_NETLIST", "SLIPR_TOP", "SLIPR_PORT",
                                  "SLIPR_SLEW", "SLIPR_LOAD"])
def test_unset_input_fails(library, name):
    status, text = run_sta(library, 1.0, **{name: ""})
    assert status != 0
    assert f"{name} is not set" in text


def test_missing_library_fails(library, tmp_path):
    status, _ = run_sta(library, 1.0, SLIPR_LIBERTY=str(tmp_path / "nolib.lib"))
    assert status != 0


def test_port_not_in_design_fails(library):
    status, text = run_sta(library, 1.0, SLIPR_PORT="nopin")
    assert status != 0
    assert "has no port nopin" in text


def without(library, folder, pattern):
    """A copy of the library less the lines that match"""
    path = folder / "edited.lib"
    text, count = re.subn(pattern, "", library.read_text(), flags=re.M)
    assert count >= 1, pattern
    path.write_text(text)
    return path


def test_library_without_any_slew_limit_reports_no_pin(library, tmp_path):
    edited = without(library, tmp_path, r"^ +(default_)?max_transition : .*\n")
    status, text = run_sta(edited, grid()[0][-1] * (1 + JUST))
    assert status == 0, text
    with pytest.raises(ValueError):
        checks(text)


def test_report_without_section_fails():
    with pytest.raises(ValueError, match="no single max slew section"):
        checks("Pin u_pad/c2p ^\n")


def test_report_without_load_section_fails():
    with pytest.raises(ValueError, match="no single max capacitance section"):
        load_checks("max slew\n\nPin u_pad/c2p ^\n")


def test_load_section_without_a_pin_fails():
    with pytest.raises(ValueError, match="names no pin"):
        load_checks("max capacitance\n\nPin u_pad/pad ^\nmax capacitance    garbled\n")
