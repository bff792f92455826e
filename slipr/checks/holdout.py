# ------------------------------------------------------------------------------
# slipr/checks/holdout.py  Off-grid points against direct runs
# ------------------------------------------------------------------------------

import math
import os
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import arcs, characterise, jobs, kit, netlist, tables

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
        single = replace(plan, arcs=[replace(arc, slews=list(at_slews), loads=list(at_loads))], pins=[])
        work, _, _ = characterise.transient_jobs(single, corner, header, diodes, files,
                                                 Path(folder) / name)
        out += work
    return out, slews, loads, header["slew_derate_from_library"]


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
