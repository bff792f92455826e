# ------------------------------------------------------------------------------
# slipr/checks/holdout.py  Off-grid points against direct runs
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import arcs, characterise, corners, jobs, kit, netlist, tables
from ..files import write_text
from . import diode_bias

TOLERANCE_PCT = 5.0
TOLERANCE_PS  = 2.0


class HoldoutError(ValueError):
    """An off-grid point that can't be judged."""


# ==============================================================================
# Tolerance
# ==============================================================================

def allowance_ps(direct_ns):
    """The larger of 5% of the direct value and 2 ps"""
    return np.maximum(TOLERANCE_PS, TOLERANCE_PCT / 100.0 * np.abs(direct_ns) * 1e3)


def margin(table_ns, direct_ns):
    """Error over its allowance, above 1 a miss; for numbers or arrays"""
    try:
        table = np.asarray(table_ns, dtype=float)
        direct = np.asarray(direct_ns, dtype=float)
    except (TypeError, ValueError) as error:
        raise HoldoutError(f"off-grid values are not numbers: {error}") from error
    bad = int(np.sum(~np.isfinite(table)) + np.sum(~np.isfinite(direct)))
    if bad:
        raise HoldoutError(f"{bad} off-grid value{'s' if bad > 1 else ''} not finite")
    found = np.abs(table - direct) * 1e3 / allowance_ps(direct)
    return float(found) if found.ndim == 0 else found


def within(table_ns, direct_ns):
    return margin(table_ns, direct_ns) <= 1.0


# ==============================================================================
# One off-grid point
# ==============================================================================

def bracket(index, value):
    """The two grid points around a value, the last interval past the end."""
    index = [float(v) for v in index]
    if len(index) < 2:
        raise HoldoutError("an axis needs two points to bracket a value")
    if not math.isfinite(value) or value <= 0:
        raise HoldoutError(f"off-grid value {value!r} is not a positive number")
    for low, high in zip(index[:-1], index[1:]):
        if value <= high:
            return low, high
    return index[-2], index[-1]


def point_jobs(cell, corner, slew, load, folder, arc_key=None):
    """Decks at the bracketing slews and loads, and one at the point"""
    header = kit.header()
    plan = arcs.plan(cell)
    found = [arc for arc in plan.arcs if arc_key in (None, arc.key)]
    if not found:
        raise HoldoutError(f"{cell} has no arc {arc_key}")
    arc = found[0]
    slews = bracket(arc.slews, slew)
    loads = bracket(arc.loads, load)
    subckts = netlist.kit_subckts()
    diodes = netlist.diodes(cell, subckts)
    files = {"dut.sp": netlist.render(cell, subckts)}
    out = []
    for name, at_slews, at_loads in (("grid", slews, loads), ("point", (slew,), (load,))):
        out += arc_decks(plan, arc, at_slews, at_loads, corner, header, diodes, files,
                         Path(folder) / name)
    return out, slews, loads, header["slew_derate_from_library"]


def arc_decks(plan, arc, slews, loads, corner, header, diodes, files, folder, keep=False):
    """Transient jobs of one arc on a grid of its own, no pin capacitance"""
    single = replace(plan, arcs=[replace(arc, slews=list(slews), loads=list(loads))], pins=[])
    work, _, _ = characterise.transient_jobs(single, corner, header, diodes, files, folder, keep)
    return work


def judge_point(results, slews, loads, slew, load, derate):
    """Bilinear table value against the direct run, each table kind"""
    low, high, point = (characterise.slew_row(result, count, derate)
                        for result, count in zip(results, (2, 2, 1)))
    rows = []
    for kind in tables.TABLE_KINDS:
        ours = tables.interpolate(slews, loads, [low[kind], high[kind]], slew, load)
        direct = point[kind][0]
        rows.append({"kind": kind, "slew": slew, "load": load, "table": ours, "direct": direct,
                     "margin": margin(ours, direct)})
    return rows


def compare_point(cell, corner, slew, load, folder, workers=None, arc_key=None):
    """Rows of one off-grid point, run afresh on the cell's grid."""
    work, slews, loads, derate = point_jobs(cell, corner, slew, load, folder, arc_key)
    with open(os.devnull, "w") as quiet:
        results = jobs.run_all(characterise.run_job, work, f"{cell} off-grid", workers, stream=quiet)
    return judge_point(results, slews, loads, slew, load, derate)


# ==============================================================================
# Fixed point list
# ==============================================================================

# Stated figures of an arc left out on H1, signed error to a tenth of a
# picosecond and of a percent, as the report rounds them
_LISTED = re.compile(r"H1 worst error [-+]\d+\.\d ps \([-+]\d+\.\d %\)")


def middle(index, interval):
    """Middle of one interval of an axis"""
    return round((float(index[interval]) + float(index[interval + 1])) / 2.0, 9)


def intervals(arc):
    """Slew and load interval of each fixed point of an arc"""
    slew_count, load_count = len(arc.slews) - 1, len(arc.loads) - 1
    if slew_count < 1 or load_count < 1:
        raise HoldoutError(f"{arc.key}: an axis needs two points to hold an interval")

    # A disable arc's value is the same at every load, so one point a slew interval
    if arc.timing_type == "three_state_disable":
        return [(i, load_count - 1) for i in range(slew_count)]
    pairs = [(k % slew_count, k % load_count) for k in range(max(slew_count, load_count))]
    last = (slew_count - 1, load_count - 1)
    if last not in pairs:
        pairs.append(last)
    return pairs


def points(arc):
    """Fixed off-grid slews and loads of an arc, middles of their intervals"""
    return [(middle(arc.slews, i), middle(arc.loads, j)) for i, j in intervals(arc)]


def arc_points(arc):
    """Table points of an arc's fixed list, one deck a point"""
    return characterise.deck_points(replace(arc, loads=arc.loads[:1])) * len(points(arc))


def planned_points(plan):
    """Table points that H1 runs for a cell"""
    return sum(arc_points(arc) for arc in plan.arcs)


def arc_jobs(plan, arc, corner, header, diodes, files, folder, keep=False, cache=None):
    """One deck for each fixed point of an arc"""
    out = []
    for k, (slew, load) in enumerate(points(arc)):
        job, = arc_decks(plan, arc, [slew], [load], corner, header, diodes, files, folder, keep)

        # The point's one deck runs in the point's folder, which a good run removes
        job["folder"] = str(Path(folder) / f"h1_{arc.key}_{k}")
        job["name"] = f"{plan.cell} H1 {arc.key} slew {slew:g} ns load {load:g} pF"
        if cache is not None:
            job["cache"] = str(cache)
        out.append(job)
    return out


# ==============================================================================
# Judging
# ==============================================================================

def direct_values(arc, result, folder, derate):
    """Each table kind of one point's run, ns"""
    if arc.timing_type == "three_state_disable":
        row = characterise.disable_row(result, 1, folder, derate)
    else:
        row = characterise.slew_row(result, 1, derate)
    return {kind: values[0] for kind, values in row.items()}


def judge_arc(entry, arc, results, folders, derate):
    """Rows of every fixed point of one arc against its written table"""
    where = f"{arc.key}"
    for axis, planned in (("index_1", arc.slews), ("index_2", arc.loads)):
        written = [float(v) for v in entry.get(axis, [])]
        if len(written) != len(planned) or not np.allclose(written, planned, rtol=1e-9, atol=0):
            raise HoldoutError(f"{where}: the table's {axis} is not the arc's grid")
    chosen = points(arc)
    if len(results) != len(chosen):
        raise HoldoutError(f"{where}: {len(results)} results for {len(chosen)} fixed points")
    rows = []
    for (slew, load), result, folder in zip(chosen, results, folders):
        direct = direct_values(arc, result, folder, derate)
        for kind in arc.tables:
            index_1, index_2, values = tables.table(entry, kind, where)
            ours = tables.interpolate(index_1, index_2, values, slew, load)
            rows.append({"arc": arc.key, "kind": kind, "slew": slew, "load": load,
                         "table": ours, "direct": direct[kind],
                         "margin": margin(ours, direct[kind])})
    return rows


def worst(rows):
    """Row of the largest margin, the first of equals"""
    if not rows:
        raise HoldoutError("no H1 rows to judge")
    found = rows[0]
    for row in rows[1:]:
        if row["margin"] > found["margin"]:
            found = row
    return found


def error_ps(row):
    return (row["table"] - row["direct"]) * 1e3


def error_pct(row):
    """Error as a share of the direct value, infinite at a direct zero"""
    if row["direct"] == 0:
        return math.copysign(math.inf, error_ps(row))
    return 100.0 * (row["table"] - row["direct"]) / abs(row["direct"])


def row_text(row):
    return (f"{row['kind']} slew {row['slew']:g} ns load {row['load']:g} pF, table "
            f"{row['table'] * 1e3:.2f} ps against {row['direct'] * 1e3:.2f} ps direct")


def listed_text(figures):
    """The worst error as an open-list row states it"""
    return [f"H1 worst error {error_ps(figures):+.1f} ps ({error_pct(figures):+.1f} %)"]


def listed_figures(reason):
    """H1 figures that an open-list row states"""
    return _LISTED.findall(reason)


# ==============================================================================
# Check of one cell
# ==============================================================================

def check(cell, corner, build, workers=None, keep=False, cache=None, stream=None):
    """H1 on every written arc of a cell, misses moved out of its tables"""
    with jobs.folder_lock(Path(build) / "runs" / corner.name / cell):
        return _check(cell, corner, build, workers, keep, cache, stream)


def _check(cell, corner, build, workers, keep, cache, stream):
    build = Path(build)
    path = build / "tables" / corner.name / f"{cell}.json"
    data = tables.load(path)
    header = kit.header()
    plan = arcs.plan(cell)
    subckts = netlist.kit_subckts()
    diodes = netlist.diodes(cell, subckts)
    files = {"dut.sp": netlist.render(cell, subckts)}
    runs = build / "runs" / corner.name / cell

    # Arcs already left out on N1 run no point
    judged = [arc for arc in plan.arcs if arc.key in data["arcs"]]
    unknown = sorted(set(data["arcs"]) - {arc.key for arc in plan.arcs})
    if unknown:
        raise HoldoutError(f"{path}: arcs {', '.join(unknown)} are in no plan of {cell}")
    skipped = sum(arc_points(arc) for arc in plan.arcs if arc not in judged)
    if skipped and jobs.command_progress is not None:
        jobs.command_progress.planned -= skipped

    work, spans = [], []
    for arc in judged:
        arc_work = arc_jobs(plan, arc, corner, header, diodes, files, runs, keep, cache)
        spans.append((arc, len(work), len(work) + len(arc_work)))
        work += arc_work
    started = time.time()
    kwargs = {} if stream is None else {"stream": stream}
    results = jobs.run_all(characterise.run_job, work, f"{cell} {corner.name} H1", workers, **kwargs)
    elapsed = time.time() - started

    derate = header["slew_derate_from_library"]
    rows, worst_rows, left_out = [], {}, {}
    for arc, start, end in spans:
        arc_rows = judge_arc(data["arcs"][arc.key], arc, results[start:end],
                             [job["folder"] for job in work[start:end]], derate)
        rows += arc_rows
        found = worst(arc_rows)
        worst_rows[arc.key] = found
        if found["margin"] > 1.0:
            misses = [f"H1 {arc.key} {row_text(row)}, {margin_text(row)}"
                      for row in arc_rows if row["margin"] > 1.0]
            left_out[arc.key] = {"check": "H1", "misses": misses, "h1": found,
                                 "table": data["arcs"].pop(arc.key)}

    keys = [f"H1 {arc.key}" for arc, start, end in spans for _ in range(start, end)]
    budget = characterise.run_budget(work, results, keys, elapsed)
    data["h1"] = {"rows": rows, "worst": worst_rows, "budget": budget}
    data.setdefault("left_out", {}).update(left_out)
    write_text(path, json.dumps(data, indent=1))
    return data


def margin_text(row):
    return (f"error {error_ps(row):+.2f} ps ({error_pct(row):+.2f} %), "
            f"{row['margin']:.2f} of the allowance")


# ==============================================================================
# Open-list rows and report
# ==============================================================================

def listing_problems(cell, corner_name, left_out, listed):
    """H1 left-out arcs whose open-list row is missing or states another error"""
    out = []
    for key, entry in left_out.items():
        if entry.get("check") != "H1":
            continue
        if not isinstance(entry.get("h1"), dict):
            raise HoldoutError(f"{cell} left-out arc {key} carries no H1 figures")
        row = diode_bias.left_out_key(cell, corner_name, key)
        stated = listed_figures(listed.get(row, ""))
        measured = listed_text(entry["h1"])
        if row not in listed:
            out.append(f"{cell} arc left out, H1 missed, and the open list does not list {row}")
        elif sorted(stated) != sorted(measured):
            out.append(f"{row} states {', '.join(stated) or 'no H1 figure'} where the run "
                       f"measures {', '.join(measured)}")
    return out


def report(cell, corner, data, listed):
    """Short H1 report of one cell at one corner"""
    mark = " *" if corners.extrapolated(corner.temp) else ""
    h1 = data.get("h1")
    if not isinstance(h1, dict) or "worst" not in h1:
        raise HoldoutError(f"{cell} {corner.name}: table file carries no H1 section")
    lines = [
        f"H1 {cell} {corner.name}{mark}",
        f"  bound                   {TOLERANCE_PCT:g} % or {TOLERANCE_PS:g} ps of the direct "
        f"value, whichever is larger",
        f"  points                  {len({(r['arc'], r['slew'], r['load']) for r in h1['rows']})} "
        f"off-grid points, middles of every slew and load interval",
        f"  margin                  error over its allowance, a miss above 1",
        "",
        "  arc                                      margin  kind             slew ns   load pF  "
        "  error ps  error %",
    ]
    for key, row in h1["worst"].items():
        lines.append(f"  {key:40s} {row['margin']:6.2f}  {row['kind']:15s} {row['slew']:8.4g} "
                     f"{row['load']:9.4g} {error_ps(row):+10.2f} {error_pct(row):+8.2f}")
    for key, entry in data.get("left_out", {}).items():
        if entry.get("check") != "H1":
            continue
        row = diode_bias.left_out_key(cell, corner.name, key)
        state = "listed" if row in listed else "NOT LISTED"
        lines.append(f"  left out {key}, {state} as {row}")
        lines += [f"    {miss}" for miss in entry["misses"]]
        lines.append(f"    row states  {', '.join(listed_text(entry['h1']))}")
    if mark:
        lines.append(f"  * {corners.extrapolation_note(corner.temp)}")
    missed = [key for key, entry in data.get("left_out", {}).items() if entry.get("check") == "H1"]
    lines.append(f"  verdict                 {'pass' if not missed else 'left out ' + ', '.join(missed)}")
    return "\n".join(lines) + "\n"
