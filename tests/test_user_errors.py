# ------------------------------------------------------------------------------
# tests/test_user_errors.py  One-line errors of the command line
# ------------------------------------------------------------------------------

import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import process_tree
from slipr import arcs, characterise, cli, corners, jobs, kit, netlist
from slipr.checks import holdout

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "sg13g2_IOPadIn"
CORNER   = "tt_1p20V_3p30V_25C"
KIT_LIB  = Path(kit.KIT) / "libs.ref" / "sg13g2_io" / "lib" / f"sg13g2_io_{kit.HEADER_LIB}.lib"
KIT_SPI  = Path(kit.KIT) / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
TABLES   = Path(__file__).resolve().parent / "cases"
OUT_CELL = "sg13g2_IOPadOut4mA"
PLANNED  = ", ".join(arcs.CELLS)

# Version answer of the stand-ins, asked by the run cache and not recorded
VERSION = """if [ "$1" = "--version" ]; then
    echo "** ngspice-45 : stand-in"
    exit 0
fi
"""

# Stand-in ngspice that records each call
RECORDING_NGSPICE = """#!/bin/sh
""" + VERSION + """echo "$PWD $*" >> "$SLIPR_NGSPICE_CALLS"
exit 1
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

def slipr(build, *words):
    """One slipr command as a user runs it"""
    command = [sys.executable, "-m", "slipr", "--build", str(build), *words]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def in_process(capsys, build, *words):
    """One slipr command through cli.main, with its status and output"""
    status = cli.main(["--build", str(build), *words])
    stdout, stderr = capsys.readouterr()
    return subprocess.CompletedProcess(words, status, stdout, stderr)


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


def recording_ngspice(folder, text=RECORDING_NGSPICE):
    """Environment with a recording stand-in ngspice first on PATH, and its call list."""
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(text)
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


# ==============================================================================
# Build folder
# ==============================================================================

@pytest.mark.parametrize("words", [
    ["netlist", "--cells", CELL],
    ["lib", "--cells", CELL, "--workers", "1"],
    ["write", "--cells", OUT_CELL],
    ["k1", "--cells", CELL],
], ids=lambda words: words[0])
def test_build_below_a_file_refused(tmp_path, words):
    blocker = tmp_path / "file"
    blocker.write_text("")
    build = blocker / "build"
    result = slipr(build, *words)
    assert result.returncode == 2
    assert one_line(result) == f"slipr: build folder {build} can't be made, {blocker} is not a folder"


def test_build_that_is_a_file_refused(tmp_path):
    build = tmp_path / "build"
    build.write_text("")
    result = slipr(build, "lib", "--cells", CELL, "--workers", "1")
    assert result.returncode == 2
    assert one_line(result) == f"slipr: build folder {build} is not a folder"


def test_failed_write_names_the_file(tmp_path):
    build = tmp_path / "build"
    (build / "tables" / CORNER).mkdir(parents=True)
    shutil.copy(TABLES / f"{OUT_CELL}_{CORNER}.json", build / "tables" / CORNER / f"{OUT_CELL}.json")
    (build / "lib").write_text("")
    result = slipr(build, "write", "--cells", OUT_CELL)
    assert result.returncode == 2
    assert one_line(result) == f"slipr: {build / 'lib' / CORNER}: Not a directory"


def test_write_replaces_the_library(tmp_path):
    build = tmp_path / "build"
    (build / "tables" / CORNER).mkdir(parents=True)
    shutil.copy(TABLES / f"{OUT_CELL}_{CORNER}.json", build / "tables" / CORNER / f"{OUT_CELL}.json")
    library = build / "lib" / CORNER / f"{OUT_CELL}.lib"
    library.parent.mkdir(parents=True)
    library.write_text("old\n")
    result = slipr(build, "write", "--cells", OUT_CELL)
    assert result.returncode == 0, result.stderr
    assert library.read_text().startswith(f"/* {OUT_CELL} at {CORNER}")
    assert sorted(path.name for path in library.parent.iterdir()) == [f"{OUT_CELL}.lib"]


# ==============================================================================
# Cells
# ==============================================================================

def test_unknown_cell_exits_2(tmp_path):
    build = tmp_path / "build"
    result = slipr(build, "lib", "--cells", "nokit_cell")
    assert result.returncode == 2
    assert one_line(result) == f"slipr: cell nokit_cell has no arc plan, the planned cells are {PLANNED}"
    assert not build.exists()


@pytest.mark.parametrize("command", ["netlist", "lib", "write", "k1"])
@pytest.mark.parametrize("cells", ["nokit_cell", f"{CELL} nokit_cell", f"nokit_cell,{CELL}"])
def test_unknown_cell_refused(tmp_path, capsys, command, cells):
    build = tmp_path / "build"
    result = in_process(capsys, build, command, "--cells", cells)
    assert result.returncode == 2
    assert one_line(result) == f"slipr: cell nokit_cell has no arc plan, the planned cells are {PLANNED}"
    assert not build.exists()


def test_no_cell_exits_2(tmp_path):
    build = tmp_path / "build"
    result = slipr(build, "lib", "--cells", "")
    assert result.returncode == 2
    assert one_line(result) == f"slipr: --cells '' names no cell, the planned cells are {PLANNED}"
    assert not build.exists()


@pytest.mark.parametrize("command", ["netlist", "lib", "write", "k1"])
@pytest.mark.parametrize("cells", ["", " ", ","], ids=["empty", "space", "comma"])
def test_no_cell_refused(tmp_path, capsys, command, cells):
    build = tmp_path / "build"
    result = in_process(capsys, build, command, "--cells", cells)
    assert result.returncode == 2
    assert one_line(result) == f"slipr: --cells {cells!r} names no cell, the planned cells are {PLANNED}"
    assert not build.exists()


def test_workers_below_one_is_one_line(tmp_path):
    result = slipr(tmp_path / "build", "lib", "--workers", "0")
    assert result.returncode == 2
    assert one_line(result) == ("slipr: argument --workers: 0 is not a count of one or more, "
                                "see slipr lib --help")


# ==============================================================================
# Kit netlist
# ==============================================================================

@pytest.fixture
def kit_spi(tmp_path, pdk_root):
    """A kit tree holding copies of the kit netlist and header Liberty, set as PDK_ROOT."""
    root = tmp_path / "pdk"
    for source, path in ((kit.io_spice(), root / KIT_SPI),
                         (kit.io_liberty(kit.HEADER_LIB), root / KIT_LIB)):
        path.parent.mkdir(parents=True)
        shutil.copy(source, path)
    pdk_root(root)
    return root / KIT_SPI


def subckt_line(lines, name):
    """Index of the line that opens a subcircuit"""
    return next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])


@pytest.mark.parametrize("command", ["netlist", "lib"])
def test_kit_netlist_cut_mid_line(tmp_path, kit_spi, command):
    lines = kit_spi.read_text().splitlines()
    index = subckt_line(lines, CELL) + 2
    kit_spi.write_text("\n".join(lines[:index]) + "\n" + lines[index][:len(lines[index]) // 2])
    build = tmp_path / "build"
    result = slipr(build, command, "--cells", CELL)
    assert result.returncode == 2
    assert one_line(result) == (f"slipr: kit netlist {kit_spi} line {index + 1}: the file ends "
                                f"inside subcircuit {CELL}, which has no .ends")
    assert not build.exists()


def test_kit_netlist_cut_before_the_cell(tmp_path, kit_spi):
    lines = kit_spi.read_text().splitlines()
    kit_spi.write_text("\n".join(lines[:subckt_line(lines, CELL)]) + "\n")
    build = tmp_path / "build"
    result = slipr(build, "netlist", "--cells", CELL)
    assert result.returncode == 2
    assert one_line(result) == f"slipr: kit netlist {kit_spi} has no subcircuit {CELL}"
    assert not build.exists()


def test_kit_netlist_not_utf8(tmp_path, kit_spi):
    lines = kit_spi.read_bytes().splitlines(keepends=True)
    index = subckt_line([line.decode() for line in lines], CELL) + 1
    lines[index] = lines[index][:3] + b"\xff" + lines[index][3:]
    kit_spi.write_bytes(b"".join(lines))
    result = slipr(tmp_path / "build", "netlist", "--cells", CELL)
    assert result.returncode == 2
    assert one_line(result) == f"slipr: kit netlist {kit_spi} line {index + 1}: not UTF-8 text"


@pytest.mark.parametrize("text, message", [
    (".subckt a x y\nR1 x y 1\n.ends a\n.ends b\n",   "line 4: .ends without .subckt: .ends b"),
    (".subckt a x y\nR1 x y 1\n.ends a\n.subckt b x\n+ y\nR1 x",
     "line 6: the file ends inside subcircuit b, which has no .ends"),
    (".subckt a x y\nR1 x y 1\n.en",                   "line 3: the file ends inside subcircuit a, which has no .ends"),
], ids=["ends twice", "cut after a continuation", "cut in .ends"])
def test_garbled_netlist_in_process(text, message):
    with pytest.raises(netlist.NetlistError) as error:
        netlist.parse_subckts(text)
    assert str(error.value) == message


def test_whole_netlist_in_process():
    subckts = netlist.parse_subckts(".subckt a x y\nR1 x\n+ y 1\n.ends a\n.subckt b x\n.ends b")
    assert list(subckts) == ["a", "b"]
    assert subckts["a"].lines == ["R1 x y 1"]


# ==============================================================================
# Corner checked first
# ==============================================================================

def test_make_lib_refuses_corner_before_writing(tmp_path, ngspice_calls):
    build = tmp_path / "build"
    corner = "tt_1p20V_3p30V_999C"
    result = subprocess.run(["make", "-s", "lib", f"CORNER={corner}", f"BUILD={build}",
                             f"PYTHON={sys.executable}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    refusals = [line for line in result.stderr.splitlines() if line.startswith("slipr")]
    assert refusals == [f"slipr: corner {corner!r}: temperature 999 C is outside -40 to 150 C"]
    assert "Traceback" not in result.stderr
    assert not build.exists()
    assert not ngspice_calls.exists()


def test_make_lib_checks_corner_first():
    result = subprocess.run(["make", "-n", "lib", f"CORNER={CORNER}"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    commands = [line.split(" -m slipr ")[1].split()[2] for line in result.stdout.splitlines()
                if " -m slipr " in line]
    assert commands[:3] == ["corner", "netlist", "lib"]


@pytest.mark.parametrize("name, conditions", [
    (CORNER,                 f"corner {CORNER}: tt, vdd 1.20 V, iovdd 3.30 V, 25 C"),
    ("typ_1p2V_3p3V_25C",    f"corner {CORNER}: tt, vdd 1.20 V, iovdd 3.30 V, 25 C"),
    ("ff_1p32V_3p60V_m40C",  "corner ff_1p32V_3p60V_m40C: ff, vdd 1.32 V, iovdd 3.60 V, -40 C"),
])
def test_corner_command_prints_conditions(tmp_path, name, conditions):
    result = slipr(tmp_path / "build", "corner", "--corner", name)
    assert result.returncode == 0, result.stderr
    assert result.stdout == conditions + "\n"
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("name", ["tt_1p20V_3p30V_151C", BAD_NAME])
def test_corner_command_refuses(tmp_path, name):
    result = slipr(tmp_path / "build", "corner", "--corner", name)
    assert result.returncode == 2
    assert one_line(result).startswith(f"slipr: corner {name!r}")


# ==============================================================================
# Failed command
# ==============================================================================

def test_failed_lib_makes_no_report_folder(tmp_path, ngspice_calls):
    build = tmp_path / "build"
    result = lib(build)
    assert result.returncode == 2
    assert ngspice_calls.exists()
    assert sorted(path.name for path in build.iterdir()) == ["runs"]


def test_refused_lib_makes_nothing(tmp_path, ngspice_calls):
    build = tmp_path / "build"
    one_line(lib(build, "tt_1p20V_3p30V_m41C"))
    assert not build.exists()


# ==============================================================================
# Progress
# ==============================================================================

@pytest.fixture(scope="module")
def planned():
    """Planned runs of each cell at the default corner"""
    return {cell: characterise.planned_runs(arcs.plan(cell)) for cell in arcs.CELLS}


def lib_planned(cell):
    """Runs that lib plans for a cell, H1's points among them"""
    return characterise.planned_runs(arcs.plan(cell)) + holdout.planned_points(arcs.plan(cell))


class Recorded(Exception):
    """Raised by the stand-in pool once it has seen its jobs"""


@pytest.fixture
def recorded_pool(monkeypatch):
    """A pool that records its jobs and progress, then raises Recorded"""
    calls = []

    def record(function, job_list, label, workers_count=None, stream=None, progress=None):
        calls.append((sum(job["points"] for job in job_list), progress or jobs.command_progress))
        raise Recorded(label)

    monkeypatch.setattr(jobs, "run_all", record)
    return calls


@pytest.mark.parametrize("cell", arcs.CELLS)
def test_planned_runs_match_the_cells_jobs(tmp_path, planned, recorded_pool, cell):
    with pytest.raises(Recorded):
        characterise.characterise(cell, corners.parse(CORNER), tmp_path)
    assert recorded_pool == [(planned[cell], None)]


def test_lib_counts_runs_over_all_cells(tmp_path, planned, recorded_pool):
    cells = [CELL, OUT_CELL]
    with pytest.raises(Recorded):
        cli.cmd_lib(cli.parser().parse_args(["--build", str(tmp_path / "build"), "lib",
                                             "--cells", " ".join(cells)]))
    (points, progress), = recorded_pool
    assert points == planned[CELL]
    assert progress.planned == lib_planned(CELL) + lib_planned(OUT_CELL)
    assert progress.done == 0


def test_progress_lines_count_over_all_cells(tmp_path, planned, ngspice_calls):
    build = tmp_path / "build"
    result = slipr(build, "lib", "--cells", f"{CELL} {OUT_CELL}", "--workers", "2")
    assert result.returncode == 2
    total = lib_planned(CELL) + lib_planned(OUT_CELL)
    lines = result.stdout.splitlines()
    counts = [re.fullmatch(rf"{CELL} {CORNER}: (\d+) of {total} runs done", line) for line in lines]
    assert all(counts), result.stdout
    assert [int(match.group(1)) for match in counts][-1] == planned[CELL]


# ==============================================================================
# Stops
# ==============================================================================

@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_stopped_lib_leaves_no_process(tmp_path, planned, number):
    env, calls = recording_ngspice(tmp_path, SLEEPING_NGSPICE)
    build = tmp_path / "build"
    command = [sys.executable, "-m", "slipr", "--build", str(build),
               "lib", "--corner", CORNER, "--cells", CELL, "--workers", "2"]
    process = subprocess.Popen(command, cwd=ROOT, env=dict(os.environ, **env), text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               start_new_session=True)
    try:
        first = process.stdout.readline()
        assert re.fullmatch(rf"{CELL} {CORNER}: \d+ of {lib_planned(CELL)} runs done\n", first), first
        process_tree.wait_for_lines(calls, 3)
        failed = (calls.parent / f"{calls.name}.first" / "folder").read_text().strip()
        tree = process_tree.descendants(process.pid)
        assert [process_tree.command(pid) for pid in tree].count("sleep 60") == 2

        # SIGTERM as kill sends it, SIGINT to the group as Ctrl-C does
        if number == signal.SIGTERM:
            os.kill(process.pid, number)
        else:
            os.killpg(process.pid, number)
        stdout, stderr = process.communicate(timeout=20)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()

    name = signal.Signals(number).name
    assert process.returncode == 128 + number
    assert stderr == f"slipr: stopped by {name}, 2 unfinished run folders removed\n"
    assert process_tree.settled(lambda: process_tree.alive(tree)) == []
    assert process_tree.settled(lambda: process_tree.working_in(build)) == []
    runs = build / "runs" / CORNER / CELL
    assert [str(path) for path in runs.iterdir()] == [failed]
    assert sorted(path.name for path in build.iterdir()) == ["runs"]


def test_ctrl_c_outside_the_pool(tmp_path, capsys, monkeypatch):
    def interrupt(plan):
        raise KeyboardInterrupt

    monkeypatch.setattr(characterise, "planned_runs", interrupt)
    result = in_process(capsys, tmp_path / "build", "lib", "--cells", CELL)
    assert result.returncode == 130
    assert one_line(result) == "slipr: stopped by SIGINT"
    assert not (tmp_path / "build").exists()


def test_sigterm_outside_the_pool(tmp_path, capsys, monkeypatch):
    def terminate(plan):
        os.kill(os.getpid(), signal.SIGTERM)
        return 1

    saved = signal.getsignal(signal.SIGTERM)
    monkeypatch.setattr(characterise, "planned_runs", terminate)
    result = in_process(capsys, tmp_path / "build", "lib", "--cells", CELL)
    assert result.returncode == 143
    assert one_line(result) == "slipr: stopped by SIGTERM"
    assert signal.getsignal(signal.SIGTERM) is saved


# ==============================================================================
# Help and README
# ==============================================================================

def test_help_describes_the_tool():
    result = subprocess.run([sys.executable, "-m", "slipr", "--help"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    text = " ".join(result.stdout.split())
    assert "Characterise the IHP SG13G2 I/O pads" in text
    assert "(default: build)" in text
    for name in cli.COMMANDS:
        assert re.search(rf"^    {name} ", result.stdout, re.M), name


@pytest.mark.parametrize("name", list(cli.COMMANDS))
def test_help_of_each_command(capsys, name):
    with pytest.raises(SystemExit) as leave:
        cli.parser().parse_args([name, "--help"])
    assert leave.value.code == 0
    stdout = capsys.readouterr().out
    text = " ".join(stdout.split())
    assert " ".join(cli.COMMANDS[name][1].split()) in text
    if "--corner" in text:
        assert "process_<vdd>V_<iovdd>V_<temp>C" in text
        assert f"(default: {corners.DEFAULT})" in text
    if "--workers" in text:
        assert "(default: one a core)" in text
    options = re.findall(r"^  (--[a-z]+)", stdout, re.M)
    helps = re.split(r"\n  (?=--)", stdout.split("options:")[1])
    assert len(options) == len(helps) - 1
    for option, entry in zip(options, helps[1:]):
        if option != "--keep":
            assert "(default: " in " ".join(entry.split()), option


def test_readme_names_the_make_variables():
    readme = (ROOT / "README.md").read_text()
    use = readme[readme.index("## 1 Use"):readme.index("## 2 ")]
    names = re.findall(r"^(\w+)\s*\?=", (ROOT / "Makefile").read_text(), re.M)
    assert "WORKERS" in names
    for name in names:
        assert f"{name}=" in use, name
