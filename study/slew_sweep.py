# ------------------------------------------------------------------------------
# study/slew_sweep.py  Dense slew sweep of the input pad's arc
# ------------------------------------------------------------------------------

import argparse
import json
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from slipr import arcs, characterise, corners, grids, jobs, kit, netlist, provenance, tables
from slipr.checks import holdout

ROOT      = Path(__file__).resolve().parent.parent
BUILD     = ROOT / "build" / "study" / "slew_sweep"
REPORT    = ROOT / "runs" / "slew_sweep.md"
COMMAND   = "python3 study/slew_sweep.py"

CELL           = "sg13g2_IOPadIn"
WORKERS        = 4
RASTER_NS      = 0.05
ROUND_NS       = 0.1
LOAD_RASTER_PF = 0.004
LOAD_TOP_PF    = 0.1

# A first sweep with only the middles of the load intervals missed between
# loads below 0.1 pF, where the rising delay bends, so loads are rastered there.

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


def dense_loads(grid, extra=(), raster=LOAD_RASTER_PF, top=LOAD_TOP_PF):
    """The grid's loads, interval middles, a raster up to top, and extra loads."""
    grid = [float(g) for g in grid]
    middles = [(a + b) / 2.0 for a, b in zip(grid[:-1], grid[1:])]
    start, stop = int(np.ceil(grid[0] / raster - 1e-9)), int(np.floor(min(top, grid[-1]) / raster + 1e-9))
    rastered = [raster * k for k in range(start, stop + 1)]
    return sorted({round(v, 6) for v in grid + middles + rastered + list(extra)})


def candidates(points, grid, step, excluded=()):
    """Points of the sweep on a step's raster, off the grid and the cases."""
    held = {round(float(g), 6) for g in list(grid) + list(excluded)}
    out = []
    for point in points:
        steps = point / step
        if abs(steps - round(steps)) < 1e-6 and round(point, 6) not in held:
            out.append(point)
    return out


# ==============================================================================
# Runs
# ==============================================================================

def job_list(corner_names, slews, loads, keep=False):
    """The characteriser's decks on the sweep's points, one a corner and slew"""
    header = kit.header()
    plan = arcs.plan(CELL)
    swept = replace(plan, arcs=[replace(plan.arcs[0], slews=list(slews), loads=list(loads))], pins=[])
    subckts = netlist.kit_subckts()
    diodes = netlist.diodes(CELL, subckts)
    files = {"dut.sp": netlist.render(CELL, subckts)}
    out = []
    for name in corner_names:
        work, _, _ = characterise.transient_jobs(swept, corners.parse(name), header, diodes, files,
                                                 BUILD / "runs" / name, keep)
        for index, job in enumerate(work):
            out.append(dict(job, name=f"{name} {job['name']}", corner=name, slew_index=index))
    return out


def collect(job_list, results, slews, loads, derate):
    """Tables in ns of each corner, keyed by table kind"""
    values = {}
    for job, result in zip(job_list, results):
        corner = values.setdefault(job["corner"], {
            kind: np.full((len(slews), len(loads)), np.nan) for kind in tables.TABLE_KINDS})
        try:
            row = characterise.slew_row(result, len(loads), derate)
        except KeyError as error:
            raise SweepError(f"{job['corner']} slew {slews[job['slew_index']]:g}: "
                             f"no measure {error}") from error
        for kind, values_of_row in row.items():
            corner[kind][job["slew_index"]] = values_of_row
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


def interpolate_all(grid_slews, grid_loads, grid_values, slews, loads):
    """Bilinear values at every slew and load, as tables.interpolate reads"""
    grid_slews = np.asarray(grid_slews, dtype=float)
    grid_loads = np.asarray(grid_loads, dtype=float)
    grid_values = np.asarray(grid_values, dtype=float)
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    i = np.clip(np.searchsorted(grid_slews, slews) - 1, 0, grid_slews.size - 2)
    j = np.clip(np.searchsorted(grid_loads, loads) - 1, 0, grid_loads.size - 2)
    u = ((slews - grid_slews[i]) / (grid_slews[i + 1] - grid_slews[i]))[:, None]
    v = ((loads - grid_loads[j]) / (grid_loads[j + 1] - grid_loads[j]))[None, :]
    ii, jj = i[:, None], j[None, :]
    return (grid_values[ii, jj] * (1 - u) * (1 - v) + grid_values[ii + 1, jj] * u * (1 - v)
            + grid_values[ii, jj + 1] * (1 - u) * v + grid_values[ii + 1, jj + 1] * u * v)


def margins(table, direct):
    """Error over allowance at every point"""
    try:
        return holdout.margin(table, direct)
    except holdout.HoldoutError as error:
        raise SweepError(f"a swept or interpolated value is not finite: {error}") from error


def judged(values, slews, loads, grid_slews, grid_loads, only_grid_loads=False):
    """Interpolated values, margins and the judged points of each table"""
    rows_at = _positions(slews, grid_slews)
    columns_at = _positions(loads, grid_loads)
    on_slew = np.isin(np.round(slews, 6), np.round(grid_slews, 6))
    on_load = np.isin(np.round(loads, 6), np.round(grid_loads, 6))
    mask = ~(on_slew[:, None] & on_load[None, :])
    if only_grid_loads:
        mask &= on_load[None, :]
    out = []
    for name, corner in values.items():
        for kind, table in corner.items():
            ours = interpolate_all(grid_slews, grid_loads, table[np.ix_(rows_at, columns_at)],
                                   slews, loads)
            out.append((name, kind, ours, table, margins(ours, table), mask))
    return out


def score(values, slews, loads, grid_slews, grid_loads, only_grid_loads=False):
    """Count of misses and the worst margin"""
    count, worst = 0, 0.0
    for _, _, _, _, margin, mask in judged(values, slews, loads, grid_slews, grid_loads, only_grid_loads):
        count += int(np.sum(margin[mask] > 1.0))
        worst = max(worst, float(np.max(margin[mask], initial=0.0)))
    return count, worst


def misses(values, slews, loads, grid_slews, grid_loads, only_grid_loads=False):
    """Every judged sweep point, and those the grid's interpolation misses"""
    rows = []
    for name, kind, ours, table, margin, mask in judged(values, slews, loads, grid_slews,
                                                        grid_loads, only_grid_loads):
        for i, k in zip(*np.nonzero(mask)):
            rows.append({"corner": name, "kind": kind, "slew": slews[i], "load": loads[k],
                         "table": float(ours[i, k]), "direct": float(table[i, k]),
                         "margin": float(margin[i, k])})
    return [row for row in rows if row["margin"] > 1.0], rows


def choose(values, slews, loads, base, excluded=((), ()), limit=10):
    """Points added one at a time until no point off the grid misses

    Each step tries every round slew and every rastered load, and keeps the
    one that leaves the fewest misses and then the smallest worst margin.
    """
    grid_slews, grid_loads = sorted(base[0]), sorted(base[1])
    steps = []
    for _ in range(limit):
        if score(values, slews, loads, grid_slews, grid_loads)[0] == 0:
            return grid_slews, grid_loads, steps
        best = None
        for point in candidates(slews, grid_slews, ROUND_NS, excluded[0]):
            found = score(values, slews, loads, sorted(grid_slews + [point]), grid_loads)
            if best is None or found < best[0]:
                best = (found, "slew", point)
        for point in candidates(loads, grid_loads, LOAD_RASTER_PF, excluded[1]):
            found = score(values, slews, loads, grid_slews, sorted(grid_loads + [point]))
            if best is None or found < best[0]:
                best = (found, "load", point)
        if best is None:
            raise SweepError("no round slew or rastered load is left to add")
        (left, worst), axis, point = best
        if axis == "slew":
            grid_slews = sorted(grid_slews + [point])
        else:
            grid_loads = sorted(grid_loads + [point])
        steps.append({"axis": axis, "value": point, "misses": left, "worst": worst})
    if score(values, slews, loads, grid_slews, grid_loads)[0] == 0:
        return grid_slews, grid_loads, steps
    raise SweepError(f"{limit} added points still leave misses")


# ==============================================================================
# Report
# ==============================================================================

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


def crossings(values, slews, loads, load):
    """Slews where each corner's rising delay crosses zero at one load"""
    k = _positions(loads, [load])[0]
    out = {}
    for name, corner in values.items():
        delay = corner["cell_rise"][:, k]
        found = []
        for i in np.nonzero(np.sign(delay[:-1]) != np.sign(delay[1:]))[0]:
            found.append(slews[i] - delay[i] * (slews[i + 1] - slews[i]) / (delay[i + 1] - delay[i]))
        out[name] = found
    return out


def _worst_table(rows, names):
    worst = worst_by_corner(rows)
    return [ROW_HEAD] + [_row_text(worst[name]) for name in names if name in worst]


def _values(points, unit):
    return ", ".join(f"{p:g} {unit}" for p in points) if points else "none"


def report(context, values, slews, loads, base, chosen, steps):
    """The study's report, from its values and the chosen grid"""
    names = [name for name in CORNERS if name in values]
    base_slews, base_loads = base
    grid_slews, grid_loads = chosen
    added_slews = sorted(set(grid_slews) - set(base_slews))
    added_loads = sorted(set(grid_loads) - set(base_loads))
    slew_missed, slew_rows = misses(values, slews, loads, base_slews, base_loads, only_grid_loads=True)
    base_missed, base_rows = misses(values, slews, loads, base_slews, base_loads)
    final_missed, final_rows = misses(values, slews, loads, grid_slews, grid_loads)
    case_slews = sorted({slew for _, slew, _ in CASES})
    case_loads = sorted({load for _, _, load in CASES})
    lines = [
        f"# Dense slew and load sweep of {CELL}",
        "",
        "## 1. Design",
        "",
        f"This study runs {CELL}'s pad to p2c arc on a dense raster of slews and loads, at "
        f"{len(names)} corners from ff -40 C to ss 150 C, with the product's own decks, step bound "
        "and retries. It compares each point off the grid with the bilinear interpolation of the "
        "grid's points from the same runs, and chooses the points to add to the grid from the misses. "
        "A point misses when its error exceeds the larger of 5% of the direct value and 2 ps.",
        "",
        f"Points are added one at a time, each the round slew on a {ROUND_NS:g} ns raster or the "
        f"load on a {LOAD_RASTER_PF:g} pF raster that leaves the fewest misses and then the smallest "
        "worst error, until no point off the grid misses. "
        f"The off-grid cases' slews ({_values(case_slews, 'ns')}) and load ({_values(case_loads, 'pF')}) "
        "are never added, so that the cases stay between grid points.",
        "",
        f"The study was run with `{context['command']}` at commit {context['commit']}, under "
        f"{context['ngspice']}, on {context['workers']} workers with one ngspice thread a run. "
        f"It took {context['wall_s']:.0f} s of wall time and {context['core_s']:.0f} core-seconds "
        f"for {context['runs']} runs, with {len(context['retries'])} retries."
        + (f" The points were chosen and this report written from the saved runs with "
           f"`{context['command']} --again` at commit {context['again']}." if context.get("again") else ""),
        "",
        "## 2. Points",
        "",
        "The sweep covers the slews and loads below. The base grid is the kit's slews and the "
        "project's loads, which are the kit's with a first load of 0.005 pF.",
        "",
        "| axis | points |",
        "|---|---|",
        f"| base slews (ns) | {', '.join(f'{v:g}' for v in base_slews)} |",
        f"| base loads (pF) | {', '.join(f'{v:g}' for v in base_loads)} |",
        f"| swept slews | {len(slews)}, from {slews[0]:g} to {slews[-1]:g} ns on a {RASTER_NS:g} ns "
        "raster, with the base slews and the cases' slews |",
        f"| swept loads | {len(loads)}, the base loads, the middle of each interval, a "
        f"{LOAD_RASTER_PF:g} pF raster up to {LOAD_TOP_PF:g} pF and the cases' load |",
        f"| corners | {', '.join(names)} |",
        "",
        "## 3. Base grid",
        "",
        f"On the base grid, {len(slew_missed)} of {len(slew_rows)} slew points at grid loads miss, and "
        f"{len(base_missed)} of {len(base_rows)} points off the grid in either axis. The worst point of "
        "each corner off the grid in either axis is given below.",
        "",
        *_worst_table(base_rows, names),
        "",
        "## 4. Added points",
        "",
        "The points were added in the order below. Each row gives the misses left and the worst "
        "error over its allowance once the point is in the grid.",
        "",
        "| step | axis | point | misses left | worst error over allowance |",
        "|---|---|---|---|---|",
        *[f"| {n} | {step['axis']} | {step['value']:g} {'ns' if step['axis'] == 'slew' else 'pF'} | "
          f"{step['misses']} | {step['worst']:.2f} |" for n, step in enumerate(steps, 1)],
        "",
        f"The added slews are {_values(added_slews, 'ns')}, and the added loads are "
        f"{_values(added_loads, 'pF')}. On the grid with them, {len(final_missed)} of "
        f"{len(final_rows)} points off the grid miss. The worst point of each corner is given below.",
        "",
        *_worst_table(final_rows, names),
    ]
    if final_missed:
        lines += ["", "The points that still miss are listed below.", "", ROW_HEAD]
        lines += [_row_text(r) for r in final_missed]
    crossing_load = CASES[0][2]
    found = crossings(values, slews, loads, crossing_load)
    lines = lines[:lines.index("## 3. Base grid")] + [
        "The rising delay crosses zero where the output's 50% point comes before the input's. The "
        f"table below gives the slews where it does so at {crossing_load:g} pF, by straight lines "
        "between the swept slews.",
        "",
        "| corner | zero crossing of cell_rise (ns) |",
        "|---|---|",
        *[f"| {name} | {', '.join(f'{x:.2f}' for x in found[name]) or 'none'} |" for name in names],
        "",
    ] + lines[lines.index("## 3. Base grid"):]
    lines += [
        "",
        "## 5. Off-grid cases",
        "",
        "The two off-grid cases, the drawn point at the typical corner and the slow corner's point, "
        "are given below on the base grid and then on the grid with the added points.",
        "",
        ROW_HEAD,
        *[_row_text(r) for r in case_rows(values, slews, loads, base_slews, base_loads)],
        "",
        ROW_HEAD,
        *[_row_text(r) for r in case_rows(values, slews, loads, grid_slews, grid_loads)],
        "",
        "## 6. Retries",
        "",
    ]
    if context["retries"]:
        lines += ["Each counted retry is listed below.", ""] + [f"- {r}" for r in context["retries"]]
    else:
        lines += ["No run was retried."]
    return "\n".join(lines) + "\n"


def grid_entries(added_slews, added_loads, shown_by):
    """TOML entries of the added points, for slipr/grids.toml"""
    key = arcs.plan(CELL).arcs[0].key
    out = []
    for axis, points in (("index_1", added_slews), ("index_2", added_loads)):
        for value in points:
            out += ["[[added]]", f'cell     = "{CELL}"', f'arc      = "{key}"',
                    f'axis     = "{axis}"', f"value    = {value:g}", f'shown_by = "{shown_by}"', ""]
    return "\n".join(out)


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
    kit_slews, kit_loads = kit.index_grid(CELL, arc.pin, arc.related_pin)
    base_slews = [float(v) for v in kit_slews]
    base_loads = [arcs.CORE_LOAD_PF] + [float(v) for v in kit_loads]
    slews = dense_slews(base_slews, extra=[slew for _, slew, _ in CASES])
    loads = dense_loads(base_loads, extra=[load for _, _, load in CASES])
    derate = kit.header()["slew_derate_from_library"]

    saved = BUILD / "sweep.json"
    if args.again:
        values, context = read_saved(saved, slews, loads)
        context["again"] = provenance.commit()
    else:
        commit = provenance.commit()
        work = job_list(names, slews, loads)
        started = time.time()
        results = jobs.run_all(characterise.run_job, work, f"{CELL} sweep", args.workers)
        wall = time.time() - started
        values = collect(work, results, slews, loads, derate)
        context = {
            "command": COMMAND, "commit": commit,
            "ngspice": f"ngspice-{provenance.ngspice_version()}", "workers": args.workers, "wall_s": wall,
            "core_s": sum(r["_seconds"] for r in results),
            "runs": sum(job["points"] for job in work),
            "retries": [f"{job['name']}: {retry}" for job, r in zip(work, results)
                        for retry in r["_retries"]],
        }
        BUILD.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps({
            "slews": slews, "loads": loads, "context": context,
            "values": {n: {k: t.tolist() for k, t in c.items()} for n, c in values.items()}}))

    excluded = ([slew for _, slew, _ in CASES], [load for _, _, load in CASES])
    grid_slews, grid_loads, steps = choose(values, slews, loads, (base_slews, base_loads), excluded)
    added_slews = sorted(set(grid_slews) - set(base_slews))
    added_loads = sorted(set(grid_loads) - set(base_loads))
    text = report(context, values, slews, loads, (base_slews, base_loads), (grid_slews, grid_loads),
                  steps)
    REPORT.write_text(text)
    print(text)
    shown_by = f"runs/slew_sweep.md, {COMMAND} at {context['commit']}"
    print(grid_entries(added_slews, added_loads, shown_by))
    return 0


if __name__ == "__main__":
    sys.exit(main())
