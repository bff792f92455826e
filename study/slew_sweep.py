# ------------------------------------------------------------------------------
# study/slew_sweep.py  Dense slew sweep of the input pad's arc
# ------------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from slipr import arcs, characterise, corners, grids, jobs, kit, netlist, tables
from slipr.checks import holdout

ROOT      = Path(__file__).resolve().parent.parent
BUILD     = ROOT / "build" / "study" / "slew_sweep"
REPORT    = ROOT / "runs" / "slew_sweep.md"
COMMAND   = "python3 study/slew_sweep.py"

CELL      = "sg13g2_IOPadIn"
WORKERS   = 4
RASTER_NS = 0.05
ROUND_NS  = 0.1

# Fastest to slowest, cold to hot, with the shipped corners among them
CORNERS = (
    "ff_1p65V_3p60V_m40C",
    "ff_1p32V_3p60V_m40C",
    "ff_1p32V_3p60V_150C",
    "tt_1p20V_3p30V_m40C",
    "tt_1p50V_3p30V_25C",
    "tt_1p20V_3p30V_25C",
    "tt_1p20V_3p30V_150C",
    "ss_1p08V_3p00V_m40C",
    "ss_1p35V_3p00V_125C",
    "ss_1p08V_3p00V_125C",
    "ss_1p08V_3p00V_150C",
)

# Off-grid cases of the design review, corner, slew ns and load pF
CASES = (
    ("tt_1p20V_3p30V_25C",  0.885, 0.088),
    ("ss_1p08V_3p00V_125C", 1.7,   0.088),
)


class SweepError(RuntimeError):
    """A sweep result that is missing or not finite."""


# ==============================================================================
# Points
# ==============================================================================

def dense_slews(grid, raster=RASTER_NS, extra=()):
    """The grid's slews, a raster between its ends, and extra slews."""
    first, last = float(grid[0]), float(grid[-1])
    start, stop = int(np.ceil(first / raster - 1e-9)), int(np.floor(last / raster + 1e-9))
    points = {round(raster * k, 6) for k in range(start, stop + 1)}
    points |= {round(float(s), 6) for s in grid} | {round(float(s), 6) for s in extra}
    return sorted(points)


def dense_loads(grid, extra=()):
    """The grid's loads, the middle of each interval, and extra loads."""
    grid = [float(g) for g in grid]
    middles = [(a + b) / 2.0 for a, b in zip(grid[:-1], grid[1:])]
    return sorted({round(v, 6) for v in grid + middles + list(extra)})


def candidates(slews, grid, step=ROUND_NS):
    """Round slews of the sweep that the grid does not hold."""
    held = {round(float(g), 6) for g in grid}
    out = []
    for slew in slews:
        steps = slew / step
        if abs(steps - round(steps)) < 1e-6 and round(slew, 6) not in held:
            out.append(slew)
    return out


# ==============================================================================
# Runs
# ==============================================================================

def job_list(corner_names, slews, loads, keep=False):
    """One product deck a corner and slew, all loads swept."""
    header = kit.header()
    plan = arcs.plan(CELL)
    arc = replace(plan.arcs[0], slews=list(slews), loads=list(loads))
    subckts = netlist.kit_subckts()
    diodes = netlist.diodes(CELL, subckts)
    files = {"dut.sp": netlist.render(CELL, subckts)}
    out = []
    for name in corner_names:
        corner = corners.parse(name)
        for index, slew in enumerate(slews):
            deck, required, _, _ = characterise.combinational_deck(plan, arc, slew, corner, header, diodes)
            out.append({
                "name": f"{CELL} {name} slew {slew:g}", "points": len(loads),
                "folder": str(BUILD / "runs" / name / f"slew{index}"), "files": files,
                "required": required, "keep": keep, "corner": name, "slew_index": index,
                "make": characterise._Maker(characterise.combinational_deck, plan, arc, slew,
                                            corner, header, diodes),
            })
    return out


def collect(job_list, results, slews, loads, derate):
    """Tables in ns of each corner, keyed by table kind."""
    values = {}
    for job, result in zip(job_list, results):
        corner = values.setdefault(job["corner"], {
            kind: np.full((len(slews), len(loads)), np.nan) for kind in tables.TABLE_KINDS})
        i = job["slew_index"]
        for k in range(len(loads)):
            corner["cell_rise"][i, k]       = result[f"delay_rise_{k}"] * 1e9
            corner["cell_fall"][i, k]       = result[f"delay_fall_{k}"] * 1e9
            corner["rise_transition"][i, k] = result[f"slew_rise_{k}"] * 1e9 / derate
            corner["fall_transition"][i, k] = result[f"slew_fall_{k}"] * 1e9 / derate
    for name, corner in values.items():
        for kind, table in corner.items():
            if not np.all(np.isfinite(table)):
                raise SweepError(f"{name} {kind}: a sweep point is missing")
    return values


def read_saved(path, slews, loads):
    """Values and run context of the last sweep, on the same points."""
    if not path.exists():
        raise SweepError(f"no saved sweep: {path}")
    data = json.loads(path.read_text())
    if data["slews"] != slews or data["loads"] != loads:
        raise SweepError(f"saved sweep {path} was run on other points")
    values = {n: {k: np.asarray(t, dtype=float) for k, t in c.items()}
              for n, c in data["values"].items()}
    return values, data["context"]


# ==============================================================================
# Interpolation against direct runs
# ==============================================================================

def _positions(axis, points):
    index = {round(float(v), 6): n for n, v in enumerate(axis)}
    missing = [p for p in points if round(float(p), 6) not in index]
    if missing:
        raise SweepError(f"grid points {missing} are not in the sweep")
    return [index[round(float(p), 6)] for p in points]


def misses(values, slews, loads, grid_slews, grid_loads, only_grid_loads=False):
    """Every sweep point that the grid's interpolation misses."""
    rows_at = _positions(slews, grid_slews)
    columns_at = _positions(loads, grid_loads)
    held_slews = {round(float(s), 6) for s in grid_slews}
    held_loads = {round(float(l), 6) for l in grid_loads}
    out = []
    for name, corner in values.items():
        for kind, table in corner.items():
            sub = table[np.ix_(rows_at, columns_at)]
            for i, slew in enumerate(slews):
                for k, load in enumerate(loads):
                    on_slew = round(slew, 6) in held_slews
                    on_load = round(load, 6) in held_loads
                    if on_slew and on_load:
                        continue
                    if only_grid_loads and not on_load:
                        continue
                    ours = tables.interpolate(grid_slews, grid_loads, sub, slew, load)
                    ratio = holdout.margin(ours, table[i, k])
                    out.append({"corner": name, "kind": kind, "slew": slew, "load": load,
                                "table": ours, "direct": float(table[i, k]), "margin": ratio})
    return [row for row in out if row["margin"] > 1.0], out


def choose(values, slews, loads, grid_slews, grid_loads, limit=6):
    """Round slews added one at a time, each clearing the most misses."""
    added = []
    for _ in range(limit):
        grid = sorted(set(grid_slews) | set(added))
        missed, _ = misses(values, slews, loads, grid, grid_loads, only_grid_loads=True)
        if not missed:
            return added
        best = None
        for candidate in candidates(slews, grid):
            trial = sorted(grid + [candidate])
            left, rows = misses(values, slews, loads, trial, grid_loads, only_grid_loads=True)
            worst = max((r["margin"] for r in rows), default=0.0)
            score = (len(left), worst)
            if best is None or score < best[0]:
                best = (score, candidate)
        if best is None:
            raise SweepError("no round slew is left to add")
        added.append(best[1])
    raise SweepError(f"{limit} added slews still leave misses")


# ==============================================================================
# Report
# ==============================================================================

def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def ngspice_version():
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    for line in text.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SweepError("ngspice printed no version")


def worst_by_corner(rows):
    out = {}
    for row in rows:
        best = out.get(row["corner"])
        if best is None or row["margin"] > best["margin"]:
            out[row["corner"]] = row
    return out


def _row_text(row):
    return (f"| {row['corner']} | {row['kind']} | {row['slew']:g} | {row['load']:g} | "
            f"{row['table'] * 1e3:.2f} | {row['direct'] * 1e3:.2f} | "
            f"{(row['table'] - row['direct']) * 1e3:+.2f} | {row['margin']:.2f} |")


ROW_HEAD = ("| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | "
            "error (ps) | error over allowance |\n|---|---|---|---|---|---|---|---|")


def case_rows(values, slews, loads, grid_slews, grid_loads):
    rows = []
    for name, slew, load in CASES:
        if name not in values:
            continue
        corner = values[name]
        i, k = _positions(slews, [slew])[0], _positions(loads, [load])[0]
        sub_rows, sub_columns = _positions(slews, grid_slews), _positions(loads, grid_loads)
        for kind in tables.TABLE_KINDS:
            sub = corner[kind][np.ix_(sub_rows, sub_columns)]
            ours = tables.interpolate(grid_slews, grid_loads, sub, slew, load)
            rows.append({"corner": name, "kind": kind, "slew": slew, "load": load, "table": ours,
                         "direct": float(corner[kind][i, k]),
                         "margin": holdout.margin(ours, corner[kind][i, k])})
    return rows


def report(context, values, slews, loads, kit_slews, grid_loads, added):
    chosen = sorted(set(kit_slews) | set(added))
    before, before_all = misses(values, slews, loads, kit_slews, grid_loads, only_grid_loads=True)
    after, after_all = misses(values, slews, loads, chosen, grid_loads, only_grid_loads=True)
    between, between_all = misses(values, slews, loads, chosen, grid_loads)
    worst_before = worst_by_corner(before_all)
    worst_after = worst_by_corner(after_all)
    worst_between = worst_by_corner(between_all)
    lines = [
        f"# Dense slew sweep of {CELL}",
        "",
        "## 1. Design",
        "",
        f"This study runs {CELL}'s pad to p2c arc at every slew of a dense raster, at {len(CORNERS)} "
        "corners from ff -40 C to ss 150 C, with the product's own decks, step bound and retries. "
        "It compares each off-grid point with the bilinear interpolation of the grid's points from "
        "the same runs, within 5% or 2 ps, and chooses the slews to add to the grid from those misses. "
        "A miss is an error over its allowance above 1, the allowance being the larger of 5% of the "
        "direct value and 2 ps.",
        "",
        f"The study was run with `{context['command']}` at commit {context['commit']}, under "
        f"{context['ngspice']}, on {context['workers']} workers with one ngspice thread a run. "
        f"It took {context['wall_s']:.0f} s of wall time and {context['core_s']:.0f} core-seconds "
        f"for {context['runs']} runs, with {len(context['retries'])} retries.",
        "",
        "## 2. Points",
        "",
        "The sweep covers the slews and loads below. The kit's slews and the project's loads are "
        "the grid. The extra slew and load are those of the off-grid cases.",
        "",
        "| axis | points |",
        "|---|---|",
        f"| kit slews (ns) | {', '.join(f'{s:g}' for s in kit_slews)} |",
        f"| swept slews (ns) | {len(slews)}, from {slews[0]:g} to {slews[-1]:g} on a {RASTER_NS:g} ns "
        f"raster and the kit's slews |",
        f"| grid loads (pF) | {', '.join(f'{l:g}' for l in grid_loads)} |",
        f"| swept loads (pF) | {', '.join(f'{l:g}' for l in loads)} |",
        f"| corners | {', '.join(CORNERS)} |",
        "",
        "## 3. The kit's slews",
        "",
        f"On the kit's slews, {len(before)} of {len(before_all)} off-grid slew points at grid loads "
        "miss. The worst point of each corner is given below.",
        "",
        ROW_HEAD,
    ]
    lines += [_row_text(worst_before[name]) for name in CORNERS if name in worst_before]
    lines += [
        "",
        "## 4. Added slews",
        "",
        f"Round slews on a {ROUND_NS:g} ns raster were added one at a time, each time the one that "
        "leaves the fewest misses and then the smallest worst error. "
        + (f"The added slews are {', '.join(f'{s:g} ns' for s in added)}." if added
           else "No slew was needed."),
        "",
        f"With them, {len(after)} of {len(after_all)} off-grid slew points at grid loads miss. "
        "The worst point of each corner is given below.",
        "",
        ROW_HEAD,
    ]
    lines += [_row_text(worst_after[name]) for name in CORNERS if name in worst_after]
    lines += [
        "",
        "## 5. Between loads",
        "",
        f"Off the grid in both axes, at the middle of each load interval, {len(between)} of "
        f"{len(between_all)} points miss on the grid with the added slews. The worst point of each "
        "corner is given below.",
        "",
        ROW_HEAD,
    ]
    lines += [_row_text(worst_between[name]) for name in CORNERS if name in worst_between]
    missed_between = [r for r in between if round(r["load"], 6) not in {round(l, 6) for l in grid_loads}]
    if missed_between:
        lines += ["", "The points that miss between loads are listed below.", "", ROW_HEAD]
        lines += [_row_text(r) for r in missed_between]
    cases_before = case_rows(values, slews, loads, kit_slews, grid_loads)
    cases_after = case_rows(values, slews, loads, chosen, grid_loads)
    lines += [
        "",
        "## 6. Off-grid cases",
        "",
        "The two cases of the design review, finding T3 and the drawn point, are given below on the "
        "kit's slews and then with the added slews.",
        "",
        ROW_HEAD,
    ]
    lines += [_row_text(r) for r in cases_before]
    lines += ["", ROW_HEAD]
    lines += [_row_text(r) for r in cases_after]
    if context["retries"]:
        lines += ["", "## 7. Retries", "", "Each counted retry is listed below.", ""]
        lines += [f"- {r}" for r in context["retries"]]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="slew_sweep")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("--again", action="store_true",
                        help="report again from the last sweep's saved values")
    args = parser.parse_args(argv)

    names = args.corners.split()
    arc = arcs.plan(CELL).arcs[0]
    kit_slews, _ = kit.index_grid(CELL, arc.pin, arc.related_pin)
    kit_slews = [float(s) for s in kit_slews]
    grid_loads = [float(l) for l in arc.loads]
    slews = dense_slews(kit_slews, extra=[slew for _, slew, _ in CASES])
    loads = dense_loads(grid_loads, extra=[load for _, _, load in CASES])
    derate = kit.header()["slew_derate_from_library"]

    saved = BUILD / "sweep.json"
    if args.again:
        values, context = read_saved(saved, slews, loads)
    else:
        commit = git("rev-parse", "--short", "HEAD")
        work = job_list(names, slews, loads)
        started = time.time()
        results = jobs.run_all(characterise.run_job, work, f"{CELL} sweep", args.workers)
        wall = time.time() - started
        values = collect(work, results, slews, loads, derate)
        context = {
            "command": COMMAND, "commit": commit,
            "ngspice": ngspice_version(), "workers": args.workers, "wall_s": wall,
            "core_s": sum(r["_seconds"] for r in results),
            "runs": sum(job["points"] for job in work),
            "retries": [f"{job['name']}: {retry}" for job, r in zip(work, results)
                        for retry in r["_retries"]],
        }
        BUILD.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps({
            "slews": slews, "loads": loads, "context": context,
            "values": {n: {k: t.tolist() for k, t in c.items()} for n, c in values.items()}}))
    added = choose(values, slews, loads, kit_slews, grid_loads)
    text = report(context, values, slews, loads, kit_slews, grid_loads, added)
    REPORT.write_text(text)
    print(text)
    print(f"slew sweep: added {added}; grid in slipr/grids.toml holds {grids.added(CELL, arc.key)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
