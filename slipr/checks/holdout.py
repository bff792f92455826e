# ------------------------------------------------------------------------------
# slipr/checks/holdout.py  Off-grid points against direct runs
# ------------------------------------------------------------------------------

import math
import os
from dataclasses import replace
from pathlib import Path

from .. import arcs, characterise, jobs, kit, netlist, tables

TOLERANCE_PCT = 5.0
TOLERANCE_PS  = 2.0


class HoldoutError(ValueError):
    """An off-grid point that can't be judged."""


# ==============================================================================
# Tolerance
# ==============================================================================

def allowance_ps(direct_ns):
    """The larger of 5% of the direct value and 2 ps."""
    return max(TOLERANCE_PS, TOLERANCE_PCT / 100.0 * abs(direct_ns) * 1e3)


def margin(table_ns, direct_ns):
    """Error over its allowance; above 1 is a miss."""
    for value in (table_ns, direct_ns):
        if value is None or not math.isfinite(value):
            raise HoldoutError(f"off-grid value {value!r} is not a finite number")
    return abs(table_ns - direct_ns) * 1e3 / allowance_ps(direct_ns)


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


def point_jobs(cell, corner, slew, load, folder):
    """Decks at the bracketing slews and loads, and one at the point."""
    header = kit.header()
    plan = arcs.plan(cell)
    arc = plan.arcs[0]
    slews = bracket(arc.slews, slew)
    loads = bracket(arc.loads, load)
    subckts = netlist.kit_subckts()
    diodes = netlist.diodes(cell, subckts)
    files = {"dut.sp": netlist.render(cell, subckts)}
    out = []
    for name, at_slew, at_loads in (("low", slews[0], loads), ("high", slews[1], loads),
                                    ("point", slew, (load,))):
        single = replace(arc, slews=[at_slew], loads=list(at_loads))
        deck, required, _, _ = characterise.combinational_deck(plan, single, at_slew, corner, header, diodes)
        out.append({
            "name": f"{cell} {corner.name} off-grid {name} slew {at_slew:g}", "points": len(at_loads),
            "folder": str(Path(folder) / f"{cell}_{name}"), "files": files,
            "required": required, "keep": False,
            "make": characterise._Maker(characterise.combinational_deck, plan, single, at_slew,
                                        corner, header, diodes),
        })
    return out, slews, loads, header["slew_derate_from_library"]


def _figures(result, k, derate):
    return {
        "cell_rise":       result[f"delay_rise_{k}"] * 1e9,
        "cell_fall":       result[f"delay_fall_{k}"] * 1e9,
        "rise_transition": result[f"slew_rise_{k}"] * 1e9 / derate,
        "fall_transition": result[f"slew_fall_{k}"] * 1e9 / derate,
    }


def judge_point(results, slews, loads, slew, load, derate):
    """Bilinear table value against the direct run, each table kind."""
    low, high, point = results
    rows = []
    for kind in tables.TABLE_KINDS:
        corners_of = [[_figures(low, k, derate)[kind] for k in range(2)],
                      [_figures(high, k, derate)[kind] for k in range(2)]]
        ours = tables.interpolate(slews, loads, corners_of, slew, load)
        direct = _figures(point, 0, derate)[kind]
        rows.append({"kind": kind, "slew": slew, "load": load, "table": ours, "direct": direct,
                     "margin": margin(ours, direct)})
    return rows


def compare_point(cell, corner, slew, load, folder, workers=None):
    """Rows of one off-grid point, run afresh on the cell's grid."""
    work, slews, loads, derate = point_jobs(cell, corner, slew, load, folder)
    with open(os.devnull, "w") as quiet:
        results = jobs.run_all(characterise.run_job, work, f"{cell} off-grid", workers, stream=quiet)
    return judge_point(results, slews, loads, slew, load, derate)
