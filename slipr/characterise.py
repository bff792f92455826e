# ------------------------------------------------------------------------------
# slipr/characterise.py  Table sweeps, capacitance runs and check N1
# ------------------------------------------------------------------------------

import json
import time
from pathlib import Path

import numpy as np

from . import arcs, jobs, kit, netlist, spice
from .decks import DECKS, capacitance_deck, diode_deck
from .files import write_text
from .checks import diode_bias
from .tables import TABLE_KINDS

WINDOW_RETRIES = 2


# ==============================================================================
# Workers
# ==============================================================================

def run_job(job):
    """One deck in its own folder, with counted retries"""
    started = time.perf_counter()
    scale, method, retries, record = 0, "trap", [], []
    while True:
        deck = job["make"](window_scale=2.0 ** scale, method=method)
        attempt = {"method": method, "window_scale": 2.0 ** scale, "failure": None}
        record.append(attempt)
        try:
            results = spice.run(job["folder"], deck, job["files"], job["required"],
                                keep=job["keep"], read=job.get("read"))
        except spice.SpiceError as error:
            attempt["failure"] = error.reason
            if error.timestep and method == "trap":
                method = "gear"
                retries.append(f"gear integration after: {error.reason}")
                continue
            if error.missing and scale < WINDOW_RETRIES:
                scale += 1
                retries.append(f"window doubled after: {error.reason}")
                continue

            # Attempts so far on the error
            error.attempts = record
            raise
        results["_seconds"] = time.perf_counter() - started
        results["_attempts"] = len(record)
        results["_retries"] = retries
        results["_record"] = record
        return results


class _Maker:
    """Picklable deck maker"""

    def __init__(self, function, *args):
        self.function, self.args = function, args

    def __call__(self, window_scale=1.0, method="trap"):
        return self.function(*self.args, window_scale=window_scale, method=method)[0]


class _Fixed:
    """Deck without transient"""

    def __init__(self, deck):
        self.deck = deck

    def __call__(self, window_scale=1.0, method="trap"):
        return self.deck


# ==============================================================================
# Sweep
# ==============================================================================

def deck_points(arc):
    """Table points of one deck of an arc"""
    # A disable deck runs once per slew, both rails, and serves every load
    return 2 if arc.timing_type == "three_state_disable" else len(arc.loads)


def planned_runs(plan):
    """Table points of one cell, its capacitance runs and its diode sweep"""
    return sum(deck_points(arc) * len(arc.slews) for arc in plan.arcs) + len(plan.pins) + 1


def transient_jobs(plan, corner, header, diodes, files, runs, keep=False):
    """Every transient deck of one cell, with its meaning and budget part"""
    cell = plan.cell
    runs = Path(runs)
    job_list, meta, budget_keys = [], [], []
    for arc in plan.arcs:
        make = DECKS[arc.timing_type]
        points = deck_points(arc)
        for i, slew in enumerate(arc.slews):
            deck, required, forward, pairs = make(plan, arc, slew, corner, header, diodes)
            job_list.append({
                "name": f"{cell} {arc.key} slew {slew:g}", "points": points,
                "folder": str(runs / f"{arc.key}_slew{i}"), "files": files,
                "required": required, "keep": keep,
                "make": _Maker(make, plan, arc, slew, corner, header, diodes),
            })
            meta.append(("arc", arc, i, forward, pairs))
            budget_keys.append(arc.key)
    for pin in plan.pins:
        deck, required, swing, names, pairs = capacitance_deck(plan, pin, corner, header, diodes)
        job_list.append({
            "name": f"{cell} capacitance {pin.pin}", "points": 1,
            "folder": str(runs / f"capacitance_{pin.pin}"), "files": files,
            "required": required, "keep": keep,
            "make": _Maker(capacitance_deck, plan, pin, corner, header, diodes),
        })
        meta.append(("pin", pin, swing, names, pairs))
        budget_keys.append(f"capacitance {pin.pin}")
    return job_list, meta, budget_keys


def characterise(cell, corner, build, workers=None, keep=False, stream=None):
    """One cell at one corner"""
    build = Path(build)
    header = kit.header()
    plan = arcs.plan(cell)
    subckts = netlist.kit_subckts()
    dut = netlist.render(cell, subckts)
    diodes = netlist.diodes(cell, subckts)
    files = {"dut.sp": dut}
    runs = build / "runs" / corner.name / cell

    job_list, meta, budget_keys = transient_jobs(plan, corner, header, diodes, files, runs, keep)
    deck, sizes, points = diode_deck(cell, corner, diodes)
    job_list.append({
        "name": f"{cell} diode current", "points": 1,
        "folder": str(runs / "diode_current"), "files": files,
        "required": ["diode_points"], "keep": keep,
        "read": "diode_current.txt", "make": _Fixed(deck),
    })
    meta.append(("diode", sizes, points))
    budget_keys.append("diode current")

    started = time.time()
    kwargs = {} if stream is None else {"stream": stream}
    results = jobs.run_all(run_job, job_list, f"{cell} {corner.name}", workers, **kwargs)
    elapsed = time.time() - started

    curves = diode_bias.read_curves(results[-1]["_file"], meta[-1][1], meta[-1][2])
    tt = netlist.kit_transit_times()
    on_pair = {}
    for diode in diodes:
        on_pair.setdefault((diode["anode"], diode["cathode"]), []).append(diode)

    tables, capacitance, n1_parts = {}, {}, {}
    derate = header["slew_derate_from_library"]
    for result, item in zip(results, meta):
        if item[0] == "arc" and item[1].timing_type == "three_state_disable":
            _, arc, i, forward, pairs = item
            entry = tables.setdefault(arc.key, _empty_table(arc))
            for kind, row in disable_row(result, len(arc.loads), runs / f"{arc.key}_slew{i}",
                                         derate).items():
                entry[kind][i] = row
            for name, pair in forward_pairs(forward[0], pairs):
                n1_parts.setdefault(arc.key, []).append(diode_bias.row(
                    f"{arc.key} slew {arc.slews[i]:g} ns", pair, on_pair[pair],
                    result[name], curves, tt, None))
        elif item[0] == "arc":
            _, arc, i, forward, pairs = item
            entry = tables.setdefault(arc.key, _empty_table(arc))
            out_swing = corner.supply(plan.supplies[arc.pin])
            for kind, row in slew_row(result, len(arc.loads), derate).items():
                entry[kind][i] = row
            for k, load in enumerate(arc.loads):
                for name, pair in forward_pairs(forward[k], pairs):
                    n1_parts.setdefault(arc.key, []).append(diode_bias.row(
                        n1_label(arc.key, arc.slews[i], load), pair, on_pair[pair],
                        result[name], curves, tt, load * 1e-12 * out_swing))
        elif item[0] == "pin":
            _, pin, swing, names, pairs = item
            capacitance[pin.pin] = pin_capacitance(pin.pin, result, swing, runs)
            for name, pair in zip(names, pairs):
                n1_parts.setdefault("capacitance", []).append(diode_bias.row(
                    f"capacitance {pin.pin}", pair, on_pair[pair], result[name], curves, tt, None))

    # An arc whose runs miss N1 stays out of the arcs that are written
    left_out, n1_rows = {}, []
    for part, rows in n1_parts.items():
        misses = diode_bias.part_failures(rows) if part in tables else []
        if misses:
            left_out[part] = {"misses": misses, "figures": diode_bias.part_figures(rows),
                              "table": tables.pop(part)}
        else:
            n1_rows += rows

    data = {
        "cell": cell,
        "corner": corner.name,
        "conditions": {"process": corner.process, "vdd": corner.vdd,
                       "iovdd": corner.iovdd, "temp": corner.temp},
        "arcs": tables,
        "capacitance": capacitance,
        "n1": diode_bias.summary(n1_rows),
        "left_out": left_out,
        "budget": _budget(job_list, results, budget_keys, elapsed),
    }
    for entry in tables.values():
        for kind in TABLE_KINDS:
            values = np.asarray(entry[kind], dtype=float)
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{cell} {kind}: non-finite value in table")
    out = build / "tables" / corner.name / f"{cell}.json"
    write_text(out, json.dumps(data, indent=1))
    return data


# ==============================================================================
# Results
# ==============================================================================

def slew_row(result, count, derate):
    """One slew's row of each table in ns"""
    # A Liberty reader multiplies a transition by the derate
    return {
        "cell_rise":       [result[f"delay_rise_{k}"] * 1e9 for k in range(count)],
        "cell_fall":       [result[f"delay_fall_{k}"] * 1e9 for k in range(count)],
        "rise_transition": [result[f"slew_rise_{k}"] * 1e9 / derate for k in range(count)],
        "fall_transition": [result[f"slew_fall_{k}"] * 1e9 / derate for k in range(count)],
    }


def disable_row(result, count, folder, derate=1.0):
    """One slew's disable delays and transitions in ns, the same at every load"""
    # Low to Z holds a sinking driver, so its current is negative
    if not result["held_current_rise"] < 0 < result["held_current_fall"]:
        raise spice.SpiceError(folder, "held driver currents have the wrong sign: "
                               f"{result['held_current_rise']:.4g} A low, "
                               f"{result['held_current_fall']:.4g} A high")
    # The driver's current falling from 90 % to 10 % of its held value
    return {
        "cell_rise":       [result["delay_rise"] * 1e9] * count,
        "cell_fall":       [result["delay_fall"] * 1e9] * count,
        "rise_transition": [result["slew_rise"] * 1e9 / derate] * count,
        "fall_transition": [result["slew_fall"] * 1e9 / derate] * count,
    }


def forward_pairs(names, pairs):
    """Each forward-bias result with its diode pair, over every run of a deck"""
    if not pairs or len(names) % len(pairs):
        raise ValueError(f"{len(names)} forward-bias results do not fit {len(pairs)} diode pairs")
    return list(zip(names, pairs * (len(names) // len(pairs))))


def pin_capacitance(pin, result, swing, folder):
    """Rise and fall capacitance in pF"""
    # Source current is negative while it charges the pin
    rise = -result["charge_rise"] / swing * 1e12
    fall = result["charge_fall"] / swing * 1e12
    if not (rise > 0 and fall > 0):
        raise spice.SpiceError(folder, f"capacitance of {pin} not positive: {rise}, {fall}")
    return {"rise_capacitance": rise, "fall_capacitance": fall}


def n1_label(arc_key, slew, load):
    return f"{arc_key} slew {slew:g} ns load {load:g} pF"


def _budget(job_list, results, keys, elapsed):
    """Runs, retries and core-seconds per arc"""
    parts = {}
    for job, result, key in zip(job_list, results, keys):
        part = parts.setdefault(key, {"decks": 0, "runs": 0, "attempts": 0, "core_s": 0.0})
        part["decks"] += 1
        part["runs"] += job["points"]
        part["attempts"] += result["_attempts"]
        part["core_s"] += result["_seconds"]
    total = sum(p["core_s"] for p in parts.values())
    for part in parts.values():
        part["core_s"] = round(part["core_s"], 2)
    retries = [{"deck": job["name"], "retry": retry}
               for job, result in zip(job_list, results) for retry in result["_retries"]]
    return {
        "parts":   parts,
        "runs":    sum(p["runs"] for p in parts.values()),
        "core_s":  round(total, 2),
        "wall_s":  round(elapsed, 2),
        "retries": retries,
    }


def runs_report(cell, corner_name, budget):
    """Run report of one cell"""
    lines = [
        f"runs {cell} {corner_name}",
        f"  table points and runs   {budget['runs']}",
        f"  core-seconds            {budget['core_s']:.2f}",
        f"  wall seconds            {budget['wall_s']:.2f}",
        "",
        "  part                                 decks  runs  attempts  core-s",
    ]
    for name, part in budget["parts"].items():
        lines.append(f"  {name:36s} {part['decks']:5d} {part['runs']:5d} {part['attempts']:9d} "
                     f"{part['core_s']:7.2f}")
    lines += ["", f"  retries                 {len(budget['retries'])}"]
    lines += [f"    {r['deck']}: {r['retry']}" for r in budget["retries"]]
    return "\n".join(lines) + "\n"


def _empty_table(arc):
    shape = [[None] * len(arc.loads) for _ in arc.slews]
    entry = {
        "related_pin": arc.related_pin, "pin": arc.pin,
        "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
        "index_1": list(arc.slews), "index_2": list(arc.loads),
    }
    for kind in arc.tables:
        entry[kind] = [list(row) for row in shape]
    return entry
