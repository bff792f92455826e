# ------------------------------------------------------------------------------
# tests/test_user_errors.py  One-line errors of the command line
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slipr import kit

ROOT    = Path(__file__).resolve().parents[1]
CELL    = "sg13g2_IOPadIn"
CORNER  = "tt_1p20V_3p30V_25C"
KIT_LIB = Path(kit.KIT) / "libs.ref" / "sg13g2_io" / "lib" / f"sg13g2_io_{kit.HEADER_LIB}.lib"

# Stand-in ngspice that records each call
RECORDING_NGSPICE = """#!/bin/sh
echo "$PWD $*" >> "$SLIPR_NGSPICE_CALLS"
exit 1
"""


# ==============================================================================
# Helpers
# ==============================================================================

def lib_command(build, corner=CORNER):
    """The lib command line as a user runs it."""
    return [sys.executable, "-m", "slipr", "--build", str(build),
            "lib", "--corner", corner, "--cells", CELL, "--workers", "1"]


def lib(build, corner=CORNER):
    return subprocess.run(lib_command(build, corner), cwd=ROOT, capture_output=True, text=True)


def one_line(result):
    """The only stderr line of a refused command."""
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("slipr: ")
    return lines[0]


def row_line(lines, row, kind="cell_rise"):
    """Index into lines of one values row of the pad to p2c arc of CELL."""
    index = lines.index(f" cell ({CELL}) {{")
    for mark in ("    pin (p2c) {", f"        {kind} (", "          values ("):
        index = next(i for i in range(index, len(lines)) if lines[i].startswith(mark))
    return index + row


def edit_row(path, row, change, kind="cell_rise"):
    """Rewrite the entries of one values row and return its line, counted from 1."""
    lines = path.read_text().splitlines()
    index = row_line(lines, row, kind)
    line = lines[index]
    first, last = line.index('"'), line.rindex('"')
    entries = change(line[first + 1:last].split(", "))
    lines[index] = line[:first + 1] + ", ".join(entries) + line[last:]
    path.write_text("\n".join(lines) + "\n")
    return index + 1


# ==============================================================================
# Fixtures
# ==============================================================================

@pytest.fixture
def pdk_root(monkeypatch):
    """Set or unset PDK_ROOT, the kit's Liberty cache cleared around."""
    kit.liberty.cache_clear()

    def use(value):
        if value is None:
            monkeypatch.delenv("PDK_ROOT", raising=False)
        else:
            monkeypatch.setenv("PDK_ROOT", str(value))

    yield use
    kit.liberty.cache_clear()


@pytest.fixture
def kit_lib(tmp_path, pdk_root):
    """A kit tree holding only a copy of the header Liberty, set as PDK_ROOT."""
    source = kit.io_liberty(kit.HEADER_LIB)
    root = tmp_path / "pdk"
    path = root / KIT_LIB
    path.parent.mkdir(parents=True)
    shutil.copy(source, path)
    pdk_root(root)
    return path


def recording_ngspice(folder):
    """Environment with a recording stand-in ngspice first on PATH, and its call list."""
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(RECORDING_NGSPICE)
    script.chmod(0o755)
    calls = folder / "ngspice.calls"
    env = {"PATH": f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}",
           "SLIPR_NGSPICE_CALLS": str(calls)}
    return env, calls


@pytest.fixture
def ngspice_calls(tmp_path, monkeypatch):
    """A recording stand-in ngspice first on PATH, and its call list."""
    env, calls = recording_ngspice(tmp_path)
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    return calls


# ==============================================================================
# Corners
# ==============================================================================

BAD_NAME = "tt_1p20V_3p30V"

# Corner out of range and the limit it breaks
OUT_OF_RANGE = {
    "tt_0p96V_3p30V_25C":  "vdd 0.96 V is outside 0.97 to 1.82 V",
    "tt_1p83V_3p30V_25C":  "vdd 1.83 V is outside 0.97 to 1.82 V",
    "tt_1p20V_2p69V_25C":  "iovdd 2.69 V is outside 2.70 to 3.96 V",
    "tt_1p20V_3p97V_25C":  "iovdd 3.97 V is outside 2.70 to 3.96 V",
    "tt_1p20V_3p30V_m41C": "temperature -41 C is outside -40 to 150 C",
    "tt_1p20V_3p30V_151C": "temperature 151 C is outside -40 to 150 C",
}


@pytest.fixture(scope="module")
def refused(tmp_path_factory):
    """Results of lib at each refused corner, the commands run side by side."""
    folder = tmp_path_factory.mktemp("refused")
    env, calls = recording_ngspice(folder)
    running = {corner: subprocess.Popen(lib_command(folder / corner, corner), cwd=ROOT,
                                        env=dict(os.environ, **env), text=True,
                                        stdout=subprocess.PIPE, stderr=subprocess.PIPE)
               for corner in [BAD_NAME, *OUT_OF_RANGE]}
    results = {}
    for corner, process in running.items():
        stdout, stderr = process.communicate()
        results[corner] = subprocess.CompletedProcess(process.args, process.returncode,
                                                      stdout, stderr)
    results["ngspice calls"] = calls.read_text() if calls.exists() else ""
    return results


def test_bad_corner_name(refused):
    line = one_line(refused[BAD_NAME])
    assert line == (f"slipr: corner {BAD_NAME!r} does not follow "
                    f"process_<vdd>V_<iovdd>V_<temp>C, for example {CORNER}")


@pytest.mark.parametrize("corner", OUT_OF_RANGE)
def test_corner_out_of_range(refused, corner):
    line = one_line(refused[corner])
    assert line == f"slipr: corner {corner!r}: {OUT_OF_RANGE[corner]}"
    assert corner not in refused["ngspice calls"]


def test_refused_corner_starts_no_run(tmp_path, ngspice_calls):
    one_line(lib(tmp_path, "tt_1p20V_3p30V_999C"))
    assert not ngspice_calls.exists()
    assert not (tmp_path / "runs").exists()


def test_stand_in_ngspice_is_reached(tmp_path, ngspice_calls):
    # The stand-in fails every run, so the command fails after calling it
    result = lib(tmp_path)
    assert result.returncode != 0
    assert ngspice_calls.read_text().count("-b deck.sp") > 0
    assert "Traceback" not in result.stderr
    assert re.search(r"^slipr: \d+ of \d+ decks failed", result.stderr, re.M)


def test_workers_below_one_refused(tmp_path, ngspice_calls):
    command = lib_command(tmp_path)
    command[-1] = "0"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert "--workers: 0 is not a count of one or more" in result.stderr
    assert not ngspice_calls.exists()


# ==============================================================================
# PDK_ROOT
# ==============================================================================

def test_pdk_root_unset(tmp_path, pdk_root):
    pdk_root(None)
    line = one_line(lib(tmp_path))
    assert line == f"slipr: PDK_ROOT is not set, set it to the folder that holds {kit.KIT}"


def test_pdk_root_empty(tmp_path, pdk_root):
    pdk_root("")
    line = one_line(lib(tmp_path))
    assert line == f"slipr: PDK_ROOT is empty, set it to the folder that holds {kit.KIT}"


def test_pdk_root_without_kit(tmp_path, pdk_root):
    (tmp_path / "nokit").mkdir()
    pdk_root(tmp_path)
    line = one_line(lib(tmp_path / "build"))
    assert line == f"slipr: PDK_ROOT={tmp_path} holds no {kit.KIT} folder"


def test_pdk_root_not_a_folder(tmp_path, pdk_root):
    pdk_root(tmp_path / "missing")
    line = one_line(lib(tmp_path / "build"))
    assert line == f"slipr: PDK_ROOT={tmp_path / 'missing'} is not a folder"


# ==============================================================================
# Garbled kit Liberty
# ==============================================================================

def test_attribute_without_colon(tmp_path, kit_lib):
    lines = kit_lib.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("  current_unit :"))
    lines[index] = lines[index].replace("current_unit :", "current_unit")
    kit_lib.write_text("\n".join(lines) + "\n")
    line = one_line(lib(tmp_path / "build"))
    assert line.startswith(f"slipr: kit Liberty {kit_lib} line {index + 1}: ")
    assert '"1uA"' in line


def test_file_cut_inside_a_group(tmp_path, kit_lib):
    lines = kit_lib.read_text().splitlines()
    kept = row_line(lines, 3) + 1
    kit_lib.write_text("\n".join(lines[:kept]) + "\n")
    line = one_line(lib(tmp_path / "build"))
    assert line == f"slipr: kit Liberty {kit_lib} line {kept}: the file ends inside a statement"


def test_values_row_cut_short(tmp_path, kit_lib):
    number = edit_row(kit_lib, 2, lambda entries: entries[:-1])
    line = one_line(lib(tmp_path / "build"))
    assert line == (f"slipr: kit Liberty {kit_lib} line {number}: cell {CELL} pin p2c "
                    "related pin pad cell_rise values row 2 has 5 entries, index_2 has 6")


def test_text_in_a_value(tmp_path, kit_lib):
    number = edit_row(kit_lib, 3, lambda entries: entries[:2] + ["0.1three"] + entries[3:],
                      kind="rise_transition")
    line = one_line(lib(tmp_path / "build"))
    assert line == (f"slipr: kit Liberty {kit_lib} line {number}: cell {CELL} pin p2c "
                    "related pin pad rise_transition values row 3 entry 3 is '0.1three', "
                    "not a number")


# ==============================================================================
# Kit tables in process
# ==============================================================================

def test_copied_kit_reads_as_the_kit(kit_lib):
    index_1, index_2, values = kit.kit_table(CELL, "p2c", "pad", "cell_rise")
    assert values.shape == (index_1.size, index_2.size) == (7, 6)
    assert np.all(np.isfinite(values))


@pytest.mark.parametrize("change, message", [
    (lambda entries: entries + ["0.3"],         "values row 4 has 7 entries, index_2 has 6"),
    (lambda entries: entries[:-1] + [""],       "values row 4 entry 6 is '', not a number"),
    (lambda entries: ["nan"] + entries[1:],     "values row 4 entry 1 is 'nan', not a number"),
    (lambda entries: entries[:1] + ["0.1 0.2"], "values row 4 entry 2 is '0.1 0.2', not a number"),
])
def test_garbled_row_in_process(kit_lib, change, message):
    number = edit_row(kit_lib, 4, change, kind="cell_fall")
    with pytest.raises(kit.KitError) as error:
        kit.kit_table(CELL, "p2c", "pad", "cell_fall")
    assert str(error.value) == (f"kit Liberty {kit_lib} line {number}: cell {CELL} pin p2c "
                                f"related pin pad cell_fall {message}")


def test_values_row_missing(kit_lib):
    lines = kit_lib.read_text().splitlines()
    index = row_line(lines, 7)
    values_line = row_line(lines, 0) + 1
    lines[index - 1] = lines[index - 1].replace('", \\', '" \\')
    del lines[index]
    kit_lib.write_text("\n".join(lines) + "\n")
    with pytest.raises(kit.KitError, match=rf"line {values_line}: .* values has 6 rows, index_1 has 7"):
        kit.kit_table(CELL, "p2c", "pad", "cell_rise")


def test_header_value_not_a_number(kit_lib):
    lines = kit_lib.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("  slew_derate_from_library"))
    lines[index] = "  slew_derate_from_library : one;"
    kit_lib.write_text("\n".join(lines) + "\n")
    with pytest.raises(kit.KitError) as error:
        kit.header()
    assert str(error.value) == (f"kit Liberty {kit_lib} line {index + 1}: "
                                "header slew_derate_from_library 'one' is not a number")


def test_kit_without_the_cell(kit_lib):
    kit_lib.write_text(kit_lib.read_text().replace(f"cell ({CELL})", "cell (nokit_cell)"))
    with pytest.raises(kit.KitError, match=re.escape(f"{kit_lib} has no cell {CELL}")):
        kit.kit_table(CELL, "p2c", "pad", "cell_rise")


def test_liberty_not_utf8(kit_lib):
    kit_lib.write_bytes(kit_lib.read_bytes() + b"\xff\xfe\n")
    lines = len(kit_lib.read_bytes().splitlines())
    with pytest.raises(kit.KitError, match=f"line {lines}: not UTF-8 text"):
        kit.header()
