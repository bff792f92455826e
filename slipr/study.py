# ------------------------------------------------------------------------------
# slipr/study.py  Corner lists and their summary report
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import arcs, characterise, corners, tables
from .checks import holdout, scope

KEYS     = ("name", "cells", "typical", "corners", "parts")
OPTIONAL = ("typical",)

# A study names its corners or the study files whose corners it joins
CORNER_KEYS = ("corners", "parts")


class StudyError(ValueError):
    """A study file that can't be read or names nothing the project serves."""


@dataclass(frozen=True)
class Study:
    name:    str
    cells:   tuple
    typical: object
    corners: tuple


# ==============================================================================
# Study file
# ==============================================================================

def read(path):
    """Study of a committed file, checked"""
    path = Path(path)
    data = _load(path)
    unknown = sorted(set(data) - set(KEYS))
    missing = [key for key in KEYS
               if key not in data and key not in OPTIONAL + CORNER_KEYS]
    given = [key for key in CORNER_KEYS if key in data]
    if unknown or missing or len(given) != 1:
        raise StudyError(f"study file {path} needs the keys name, cells and one of "
                         f"{' or '.join(CORNER_KEYS)} (typical optional)")
    name = data["name"]
    if not isinstance(name, str) or not name.strip() or "/" in name:
        raise StudyError(f"study file {path}: name {name!r} is not a folder name")
    cells = data["cells"]
    if not isinstance(cells, list) or not cells:
        raise StudyError(f"study file {path}: cells is not a list of cells")
    for cell in cells:
        if cell not in arcs.CELLS:
            raise StudyError(f"study file {path}: cell {cell!r} has no arc plan")
    if "parts" in data:
        names = _part_corners(path, data["parts"], cells)
    else:
        names = data["corners"]
        if not isinstance(names, list) or not names:
            raise StudyError(f"study file {path}: corners is not a list of corners")
    try:
        corner_list = [corners.parse(str(n)) for n in names]
        typical = corners.parse(data["typical"]) if "typical" in data else None
    except corners.CornerError as error:
        raise StudyError(f"study file {path}: {error}") from error
    seen = [c.name for c in corner_list]
    repeated = sorted({n for n in seen if seen.count(n) > 1})
    if repeated:
        raise StudyError(f"study file {path}: corners repeated: {', '.join(repeated)}")
    if typical is not None and typical not in corner_list:
        raise StudyError(f"study file {path}: typical corner {typical.name} is not among its corners")
    return Study(name, tuple(cells), typical, tuple(corner_list))


def _load(path):
    """TOML of one study file"""
    if not path.exists():
        raise StudyError(f"study file missing: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"study file {path} is not TOML: {error}") from error


def _part_corners(path, parts, cells):
    """Corner names of the part files, in their order"""
    if not isinstance(parts, list) or not parts or not all(isinstance(p, str) for p in parts):
        raise StudyError(f"study file {path}: parts is not a list of study files")

    # Parts are named from the project's root, as make passes them
    names = []
    for part in parts:
        if "parts" in _load(Path(part)):
            raise StudyError(f"study file {path}: part {part} joins parts of its own")
        plan = read(part)
        if plan.cells != tuple(cells):
            raise StudyError(f"study file {path}: part {part} names other cells")
        names += [corner.name for corner in plan.corners]
    return names


def corner_runs(cells):
    """Table points that lib plans for the cells at one corner, H1's included"""
    return sum(characterise.planned_runs(arcs.plan(cell)) + holdout.planned_points(arcs.plan(cell))
               for cell in cells)


def planned(study):
    """Table points of every corner and cell"""
    return corner_runs(study.cells) * len(study.corners)


# ==============================================================================
# Summary
# ==============================================================================

def _budget_sum(parts):
    """Decks, runs, simulated and cached core-seconds of budgets"""
    out = {"decks": 0, "runs": 0, "core_s": 0.0, "cached": 0, "cached_core_s": 0.0}
    for budget in parts:
        for part in budget["parts"].values():
            out["decks"] += part["decks"]
            out["runs"] += part["runs"]
            out["core_s"] += part["core_s"]
            out["cached"] += part.get("cached", 0)
            out["cached_core_s"] += part.get("cached_core_s", 0.0)
    return out


def cell_rows(study, built, build):
    """One row a built corner and cell, from its table file"""
    rows = []
    for corner in built:
        for cell in study.cells:
            path = Path(build) / "tables" / corner.name / f"{cell}.json"
            data = tables.load(path)
            # A cell that N1 keeps out of its library runs no H1
            h1 = data.get("h1")
            if h1 is None:
                h1 = {"worst": {}, "budget": {"parts": {}, "retries": []}}
            if not isinstance(h1, dict) or "worst" not in h1 or "budget" not in h1:
                raise StudyError(f"{path}: H1 section garbled")
            spent = _budget_sum([data["budget"], h1["budget"]])
            h1_spent = _budget_sum([h1["budget"]])
            left = {key: entry.get("check", "N1") for key, entry in data.get("left_out", {}).items()}
            rows.append({"corner": corner, "cell": cell, "budget": spent, "h1_budget": h1_spent,
                         "h1_run": "h1" in data,
                         "worst": h1["worst"], "left_out": left,
                         "retries": len(data["budget"]["retries"]) + len(h1["budget"]["retries"])})
    return rows


def _mark(corner):
    return "*" if corners.extrapolated(corner.temp) else " "


def _verdict(status):
    if isinstance(status, scope.NotApplied):
        return "does not apply"
    return "pass" if status == 0 else "FAIL"


def report(study, rows, statuses):
    """Study summary, runs and H1 a corner and cell"""
    lines = [f"study {study.name}, {len(study.corners)} corners, {len(study.cells)} cells, "
             f"written by slipr/study.py from the table files", ""]

    lines += ["1 Runs and core-seconds per cell and corner, simulated now and read from build/cache/", "",
              f"  {'corner':24s} {'cell':24s} {'decks':>6s} {'runs':>6s} {'core-s':>9s} "
              f"{'cached':>7s} {'cached core-s':>14s} {'H1 core-s':>10s} {'retries':>8s}"]
    total = {"decks": 0, "runs": 0, "core_s": 0.0, "cached": 0, "cached_core_s": 0.0}
    for row in rows:
        b, h = row["budget"], row["h1_budget"]
        for key in total:
            total[key] += b[key]
        lines.append(f"{_mark(row['corner'])} {row['corner'].name:24s} {row['cell']:24s} {b['decks']:6d} "
                     f"{b['runs']:6d} {b['core_s']:9.1f} {b['cached']:7d} {b['cached_core_s']:14.1f} "
                     f"{h['core_s'] + h['cached_core_s']:10.1f} {row['retries']:8d}")
    lines.append(f"  {'total':49s} {total['decks']:6d} {total['runs']:6d} {total['core_s']:9.1f} "
                 f"{total['cached']:7d} {total['cached_core_s']:14.1f}")

    lines += ["", "2 H1 worst error per cell and arc, as error over its allowance", "",
              f"  {'corner':24s} {'cell':24s} {'arc':40s} {'margin':>6s} {'kind':15s} "
              f"{'slew ns':>8s} {'load pF':>8s} {'error ps':>9s} {'error %':>8s}"]
    for row in rows:
        for key, worst in row["worst"].items():
            lines.append(f"{_mark(row['corner'])} {row['corner'].name:24s} {row['cell']:24s} {key:40s} "
                         f"{worst['margin']:6.2f} {worst['kind']:15s} {worst['slew']:8.4g} "
                         f"{worst['load']:8.4g} {holdout.error_ps(worst):+9.2f} "
                         f"{holdout.error_pct(worst):+8.2f}")

    lines += [f"{_mark(row['corner'])} {row['corner'].name:24s} {row['cell']:24s} H1 not run, "
              f"the cell is not written" for row in rows if not row["h1_run"]]

    lines += ["", "3 Arcs left out, by name", ""]
    left = [(row, key, check) for row in rows for key, check in row["left_out"].items()]
    lines += [f"{_mark(row['corner'])} {row['corner'].name:24s} {row['cell']:24s} {key:40s} {check}"
              for row, key, check in left] or ["  none"]

    lines += ["", "4 Step verdicts", ""]
    lines += [f"  {name:40s} {_verdict(status)}" for name, status in statuses]

    if any(corners.extrapolated(c.temp) for c in study.corners):
        lines += ["", f"* {corners.extrapolation_note(max(c.temp for c in study.corners))}"]
    return "\n".join(lines) + "\n"
