# ------------------------------------------------------------------------------
# slipr/checks/mapping.py  Check Y1, Yosys maps a pad design
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
from functools import lru_cache
from pathlib import Path
from string import Template

from liberty.parser import LibertyParserError, parse_liberty

from .. import kit
from . import scope

YOSYS     = Path(__file__).parent.parent / "yosys"
TOP       = "pad_ring"
REQUIRED  = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA")
STDCELL   = "typ_1p20V_25C"
TIMEOUT_S = 120

# Decimals of stat's area column and of its chip area line
COLUMN_DECIMALS = 3
CHIP_DECIMALS   = 6

# Yosys and this check add the same doubles in another order
SUM_SLACK = 1e-12

COUNT_NAMES = ("wires", "wire bits", "public wires", "public wire bits", "ports",
               "port bits", "memories", "memory bits", "processes")

_OPTIONAL   = re.compile(r"^`ifdef\s+USE_(\w+)\s*$", re.M)
_HEADING    = re.compile(r"^\d+(?:\.\d+)*\. Printing statistics\.$")
_SECTION    = re.compile(r"^=== (.+) ===$")
_LEGEND     = (
    re.compile(r"^ {8}\+-{10}Local Count, excluding submodules\.$"),
    re.compile(r"^ {8}\| {8}\+-Local Area, excluding submodules\.$"),
    re.compile(r"^ {8}\| {8}\| ?$"),
)
_COLUMNS    = re.compile(r"^ (.{8}) (.{8}) (  )?(\S.*)$")
_COUNT      = re.compile(r"^ *(\d+)$")
_AREA       = re.compile(r"^ *(-|\d+(?:\.\d{1,3})?|\d(?:\.\d{1,2})?E[+-]\d{2,3})$")
_UNKNOWN    = re.compile(r"^ {3}Area for cell type \\?(\S+) is unknown!$")
_CHIP       = re.compile(r"^ {3}Chip area for (?:top )?module '\\?(.+)': (\d+\.\d{6})$")
_SEQUENTIAL = re.compile(r"^ {5}of which used for sequential elements: (\d+\.\d{6}) \(\d+\.\d{2}%\)$")
_VERSION    = re.compile(r"^\s*(Yosys \d\S*.*?)\s*$", re.M)


class MappingError(ValueError):
    """A library that is missing or can't be read."""


class StatError(ValueError):
    """Yosys's stat output that can't be parsed whole."""


# ==============================================================================
# Design and libraries
# ==============================================================================

def optional_cells(text):
    """Pad cells that the design places under `ifdef USE_<cell>."""
    return list(dict.fromkeys(_OPTIONAL.findall(text)))


def written_cells(lib_dir):
    lib_dir = Path(lib_dir)
    return sorted(p.stem for p in lib_dir.glob("*.lib")) if lib_dir.is_dir() else []


def placement(cells, written, optional):
    """Pad cells the design places, and lines naming what fails.

    The design places the required pads always, and each optional pad
    that is asked for or whose library was written.
    """
    wanted = set(cells) | set(written)
    placed = list(REQUIRED) + [c for c in optional if c in wanted]
    misses = [f"{c}: the Y1 design has no place for it" for c in sorted(wanted - set(placed))]
    return placed, misses


def _area(group, where):
    value = group["area"]
    if value is None:
        raise MappingError(f"{where}: no area")
    try:
        area = float(str(value).strip().strip('"'))
    except ValueError as error:
        raise MappingError(f"{where}: area {value} is not a number") from error
    if not math.isfinite(area) or area <= 0:
        raise MappingError(f"{where}: area {area} is not positive")
    return area


def _parse(path):
    try:
        return parse_liberty(Path(path).read_text())
    except LibertyParserError as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise MappingError(f"{path}: garbled Liberty, {first}") from error


def library_area(path, cell):
    """Area of one cell as our Liberty file writes it."""
    path = Path(path)
    if not path.exists():
        raise MappingError(f"{cell}: library missing, {path}")
    library = _parse(path)
    try:
        group = library.get_group("cell", cell)
    except KeyError as error:
        raise MappingError(f"{path} has no cell {cell}") from error
    return _area(group, f"{path} {cell}")


@lru_cache(maxsize=2)
def stdcell_areas(path):
    """Area of every cell of a standard cell library."""
    areas = {}
    for group in _parse(path).get_groups("cell"):
        name = str(group.args[0]).strip('"')
        areas[name] = _area(group, f"{path} {name}")
    return areas


# ==============================================================================
# Yosys run
# ==============================================================================

def script(pad_libraries, stdcell):
    """Yosys script text for the placed pads and their libraries."""
    libraries = [*pad_libraries.values(), stdcell]
    return Template((YOSYS / "pad_ring.ys").read_text()).substitute(
        read_pads = "\n".join(f'read_liberty -lib "{Path(p).resolve()}"' for p in pad_libraries.values()),
        stdcell   = Path(stdcell).resolve(),
        defines   = "".join(f"-DUSE_{c} " for c in pad_libraries if c not in REQUIRED),
        stat_libs = " ".join(f'-liberty "{Path(p).resolve()}"' for p in libraries),
    )


def run_yosys(folder, text, timeout=TIMEOUT_S):
    """Yosys on the design in its run folder; errors, warnings, log and time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("stat.txt", "yosys.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "pad_ring.v").write_text((YOSYS / "pad_ring.v").read_text())
    (folder / "pad_ring.ys").write_text(text)

    # abc puts its scratch folder and a Liberty cache under TMPDIR, kept here
    env = dict(os.environ, TMPDIR=str(folder.resolve()))
    errors, stderr = [], ""
    start = time.monotonic()
    try:
        done = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", "pad_ring.ys"],
                              cwd=folder, env=env, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=timeout)
        stderr = done.stderr
        if done.returncode != 0:
            errors.append(f"yosys exited with status {done.returncode}")
    except FileNotFoundError:
        errors.append("yosys not found on PATH")
    except subprocess.TimeoutExpired:
        errors.append(f"yosys ran past {timeout} s")
    seconds = time.monotonic() - start

    log = (folder / "yosys.log").read_text() if (folder / "yosys.log").exists() else ""
    lines = [line.strip() for line in log.splitlines() + stderr.splitlines()]
    for line in dict.fromkeys(lines):
        if line.startswith("ERROR"):
            errors.append(line)
    warnings = list(dict.fromkeys(line for line in lines if line.startswith("Warning:")))
    version = _VERSION.search(log)
    return {
        "errors":   errors,
        "warnings": warnings,
        "seconds":  seconds,
        "version":  version.group(1) if version else "unknown",
    }


# ==============================================================================
# Statistics
# ==============================================================================

def parse_stat(text, top=TOP):
    """Counts and areas of stat -liberty; any line not understood fails."""
    stat = {"module": None, "counts": {}, "total": None, "cells": {}, "unknown": [],
            "chip_area": None, "sequential_area": None}
    legend = [False] * len(_LEGEND)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if stat["module"] is None and _HEADING.match(line):
            continue
        where = f"stat line {number}"

        match = _SECTION.match(line)
        if match:
            if stat["module"] is not None:
                raise StatError(f"{where}: a second section {match.group(1)}")
            if match.group(1) != top:
                raise StatError(f"{where}: section {match.group(1)}, expected {top}")
            stat["module"] = top
            continue
        if stat["module"] is None:
            raise StatError(f"{where}: text before the section of {top}: {line.strip()}")

        hits = [i for i, pattern in enumerate(_LEGEND) if pattern.match(line)]
        if hits:
            if legend[hits[0]]:
                raise StatError(f"{where}: legend line repeated")
            legend[hits[0]] = True
            continue

        match = _COLUMNS.match(line)
        if match and stat["chip_area"] is None:
            _columns(stat, match, where)
            continue

        match = _UNKNOWN.match(line)
        if match and stat["chip_area"] is None:
            stat["unknown"].append(match.group(1))
            continue

        match = _CHIP.match(line)
        if match and stat["chip_area"] is None:
            if match.group(1) != top:
                raise StatError(f"{where}: chip area of module {match.group(1)}, expected {top}")
            stat["chip_area"] = match.group(2)
            continue

        match = _SEQUENTIAL.match(line)
        if match and stat["chip_area"] is not None and stat["sequential_area"] is None:
            stat["sequential_area"] = match.group(1)
            continue

        raise StatError(f"{where}: unparsed: {line.strip()}")

    if stat["module"] is None:
        raise StatError(f"stat has no section of {top}")
    if not all(legend):
        raise StatError("stat legend incomplete")
    if stat["total"] is None or not stat["cells"]:
        raise StatError("stat lists no cells")
    if stat["chip_area"] is None:
        raise StatError("stat has no chip area line")
    if sum(count for count, _ in stat["cells"].values()) != stat["total"][0]:
        raise StatError(f"stat cell counts do not add up to its {stat['total'][0]} cells")
    return stat


def _columns(stat, match, where):
    count, area, indent, name = match.groups()
    count_match, area_match = _COUNT.match(count), _AREA.match(area)
    if not count_match or not area_match:
        raise StatError(f"{where}: garbled count {count.strip()!r} or area {area.strip()!r}")
    count, area = int(count_match.group(1)), area_match.group(1)

    if indent:
        if stat["total"] is None:
            raise StatError(f"{where}: cell {name} before the cells line")
        if name in stat["cells"]:
            raise StatError(f"{where}: cell {name} listed twice")
        stat["cells"][name] = (count, area)
    elif name == "cells":
        if stat["total"] is not None:
            raise StatError(f"{where}: cells line repeated")
        stat["total"] = (count, area)
    elif name in COUNT_NAMES and stat["total"] is None and name not in stat["counts"]:
        if area != "-":
            raise StatError(f"{where}: {name} with area {area}")
        stat["counts"][name] = count
    else:
        raise StatError(f"{where}: unparsed: {name}")


def half_unit(printed, decimals):
    """Half a unit in the last place that stat prints.

    stat prints an area column with three decimals and drops trailing
    zeros, and turns to three significant digits when that takes more
    than seven characters. Its chip area line has six decimals.
    """
    if "E" in printed:
        mantissa, exponent = printed.split("E")
        places = len(mantissa.split(".")[1]) if "." in mantissa else 0
        return 0.5 * 10.0 ** (int(exponent) - places)
    return 0.5 * 10.0 ** -decimals


def agrees(printed, expected, decimals):
    tolerance = half_unit(printed, decimals) + SUM_SLACK * abs(expected)
    return abs(float(printed) - expected) <= tolerance, tolerance


# ==============================================================================
# Judging
# ==============================================================================

def judge(stat, pads, stdcells):
    """Rows of the area table and the lines that fail.

    pads holds our area of each placed pad, stdcells the kit's area of
    each standard cell.
    """
    rows, misses = [], []
    for cell in pads:
        if cell not in stat["cells"]:
            misses.append(f"{cell}: stat reports no such cell")
    for name in stat["unknown"]:
        misses.append(f"{name}: stat knows no area of it")

    chip = 0.0
    for cell, (count, printed) in stat["cells"].items():
        source = "ours" if cell in pads else "stdcell" if cell in stdcells else None
        row = {"cell": cell, "count": count, "printed": printed, "source": source or "none",
               "expected": None, "tolerance": None}
        rows.append(row)
        if source is None:
            misses.append(f"{cell}: no library read here gives its area")
            continue
        if source == "ours" and count != 1:
            misses.append(f"{cell}: stat counts {count}, the design places one")
        row["expected"] = count * (pads[cell] if source == "ours" else stdcells[cell])
        chip += row["expected"]
        if printed == "-":
            misses.append(f"{cell}: stat reports no area")
            continue
        ok, row["tolerance"] = agrees(printed, row["expected"], COLUMN_DECIMALS)
        if not ok:
            misses.append(f"{cell}: stat area {printed} differs from {row['expected']:.6f} "
                          f"of its library by more than {row['tolerance']:.3g}")

    count, printed = stat["total"]
    total = {"cell": "cells", "count": count, "printed": printed, "source": "sum",
             "expected": chip, "tolerance": None}
    if printed == "-":
        misses.append("stat reports no area for its cells line")
    else:
        ok, total["tolerance"] = agrees(printed, chip, COLUMN_DECIMALS)
        if not ok:
            misses.append(f"stat cells area {printed} differs from the sum {chip:.6f}")
    rows.append(total)

    ok, tolerance = agrees(stat["chip_area"], chip, CHIP_DECIMALS)
    rows.append({"cell": "chip area", "count": None, "printed": stat["chip_area"], "source": "sum",
                 "expected": chip, "tolerance": tolerance})
    if not ok:
        misses.append(f"stat chip area {stat['chip_area']} differs from the sum {chip:.6f} "
                      f"of the libraries by more than {tolerance:.3g}")
    return rows, misses


# ==============================================================================
# Report
# ==============================================================================

def report(corner, placed, run, rows, misses, folder):
    lines = [
        f"Y1 {corner}, Yosys maps {TOP} with the written pad libraries",
        f"  pads placed        {', '.join(placed)}",
        f"  standard cells     sg13g2_stdcell_{STDCELL}",
        f"  run folder         {folder}",
    ]
    if run:
        lines += [
            f"  yosys              {run['version']}",
            f"  run time           {run['seconds']:.1f} s",
            f"  warnings           {len(run['warnings'])}",
        ]
        lines += [f"    {w}" for w in run["warnings"]]
    if rows:
        lines += ["", "  cell                       count   stat area    library area   tolerance   source"]
        for row in rows:
            count = "" if row["count"] is None else f"{row['count']:d}"
            expected = "" if row["expected"] is None else f"{row['expected']:.6f}"
            tolerance = "" if row["tolerance"] is None else f"{row['tolerance']:.3g}"
            lines.append(f"  {row['cell']:24s} {count:>7s}   {row['printed']:>12s} {expected:>15s}"
                         f"   {tolerance:>9s}   {row['source']}")
    lines += ["", f"  verdict            {'FAIL' if misses else 'pass'}"]
    lines += [f"  {m}" for m in misses]
    return "\n".join(lines) + "\n"


def main(corner, cells, build):
    build   = Path(build)
    lib_dir = build / "lib" / corner.name
    folder  = build / "yosys" / corner.name

    optional = optional_cells((YOSYS / "pad_ring.v").read_text())
    written = written_cells(lib_dir)
    placed, misses = placement(cells, written, optional)

    # A required pad neither built nor written leaves the design nothing to map
    unplaced = [cell for cell in REQUIRED if cell not in cells and cell not in written]
    placed = [cell for cell in placed if cell not in unplaced]
    pads = {}
    for cell in placed:
        try:
            pads[cell] = library_area(lib_dir / f"{cell}.lib", cell)
        except MappingError as error:
            misses.append(str(error))
    if unplaced and not misses:
        verb = "is" if len(unplaced) == 1 else "are"
        return scope.not_applied("Y1", corner, f"the design needs {scope.spoken(unplaced)}, which "
                                 f"{verb} neither among the built cells nor written", build)

    stdcell = kit.stdcell_liberty(STDCELL)
    run, rows = None, []
    if not misses:
        run = run_yosys(folder, script({c: lib_dir / f"{c}.lib" for c in placed}, stdcell))
        misses += run["errors"]
    if run and not run["errors"]:
        try:
            stat = parse_stat((folder / "stat.txt").read_text())
            rows, more = judge(stat, pads, stdcell_areas(stdcell))
            misses += more
        except (StatError, MappingError, OSError) as error:
            misses.append(str(error))

    text = report(corner.name, placed, run, rows, misses, folder)
    out = build / "reports" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    (out / "y1.txt").write_text(text)
    sys.stdout.write(text)
    return 1 if misses else 0
