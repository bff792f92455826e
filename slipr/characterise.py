# ------------------------------------------------------------------------------
# slipr/characterise.py  Table sweeps, capacitance runs and check N1
# ------------------------------------------------------------------------------

import dataclasses
import json
import re
import time
from pathlib import Path

import numpy as np

from . import arcs, cache, jobs, kit, netlist, scan, spice
from .decks import DECKS, capacitance_deck, diode_deck
from .decks.stimulus import counted_stop
from .files import write_text
from .checks import diode_bias
from .tables import TABLE_KINDS

WINDOW_RETRIES = 2


# ==============================================================================
# Workers
# ==============================================================================

def retry_lines(record):
    """Each retry of a run's attempts, with the failure before it"""
    return [f"{'gear integration' if after['method'] != before['method'] else 'window doubled'} "
            f"after: {before['failure']}" for before, after in zip(record, record[1:])]


def run_job(job):
    """One deck in its own folder, with counted retries, or its stored results"""
    started = time.perf_counter()

    # Stored results, keyed by the first attempt's deck
    folder = job.get("cache")
    if folder is not None:
        first = job["make"](window_scale=1.0, method="trap")
        made = cache.key(first, job["files"], job["required"], job.get("read"))
        stored = cache.read(folder, made)
        if stored is not None:
            wanted = list(job["required"]) + (["_file"] if job.get("read") is not None else [])
            missing = [name for name in wanted if name.lower() not in stored]

            # A signed result without a measure is set aside and simulated again
            if missing:
                cache.set_aside(folder, cache.path_of(folder, made),
                                f"lacks {', '.join(missing[:4])}")
                stored = None

        if stored is not None:

            # JSON keeps a tuple of data files as a list
            if isinstance(job.get("read"), tuple):
                stored["_file"] = tuple(stored["_file"])
            return dict(stored, _cached=True)

    scale, method, record = 0, "trap", []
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
                continue
            if error.missing and scale < WINDOW_RETRIES:
                scale += 1
                continue

            # Attempts so far on the error
            error.attempts = record
            raise
        results["_seconds"] = time.perf_counter() - started
        results["_attempts"] = len(record)
        results["_retries"] = retry_lines(record)
        results["_record"] = record
        if folder is not None:
            results["_cached"] = False
            cache.store(folder, made, results)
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


def characterise(cell, corner, build, workers=None, keep=False, stream=None, cache=None):
    """One cell at one corner"""
    build = Path(build)
    header = kit.header()
    plan = arcs.plan(cell)
    subckts = netlist.kit_subckts()
    dut = netlist.render(cell, subckts)
    diodes = netlist.diodes(cell, subckts)

    # The kit is read before any folder is made; the runs hold their folders
    with jobs.folder_lock(build / "runs" / corner.name / cell):
        return _run_cell(cell, corner, build, workers, keep, stream, cache,
                         header, plan, subckts, dut, diodes)


def _run_cell(cell, corner, build, workers, keep, stream, cache, header, plan, subckts, dut, diodes):
    """Runs, N1 and table file of one cell at one corner"""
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
    if cache is not None:
        for job in job_list:
            job["cache"] = str(cache)

    started = time.time()
    kwargs = {} if stream is None else {"stream": stream}
    results = jobs.run_all(run_job, job_list, f"{cell} {corner.name}", workers, **kwargs)

    curves = diode_bias.read_curves(results[-1]["_file"], meta[-1][1], meta[-1][2])
    tt = netlist.kit_transit_times()
    on_pair = {}
    for diode in diodes:
        on_pair.setdefault((diode["anode"], diode["cathode"]), []).append(diode)

    tables, capacitance, n1_parts, deck_rows = {}, {}, {}, {}
    derate = header["slew_derate_from_library"]
    for index, (result, item) in enumerate(zip(results, meta)):
        if item[0] == "arc" and item[1].timing_type == "three_state_disable":
            _, arc, i, forward, pairs = item
            entry = tables.setdefault(arc.key, _empty_table(arc))
            for kind, row in disable_row(result, len(arc.loads), runs / f"{arc.key}_slew{i}",
                                         derate).items():
                entry[kind][i] = row
            for name, pair in forward_pairs(forward[0], pairs):
                deck_rows.setdefault(index, []).append(diode_bias.row(
                    f"{arc.key} slew {arc.slews[i]:g} ns", pair, on_pair[pair],
                    result[name], curves, tt, None))
            n1_parts.setdefault(arc.key, []).extend(deck_rows[index])
        elif item[0] == "arc":
            _, arc, i, forward, pairs = item
            entry = tables.setdefault(arc.key, _empty_table(arc))
            out_swing = corner.supply(plan.supplies[arc.pin])
            for kind, row in slew_row(result, len(arc.loads), derate).items():
                entry[kind][i] = row
            for k, load in enumerate(arc.loads):
                for name, pair in forward_pairs(forward[k], pairs):
                    deck_rows.setdefault(index, []).append(diode_bias.row(
                        n1_label(arc.key, arc.slews[i], load), pair, on_pair[pair],
                        result[name], curves, tt, load * 1e-12 * out_swing))
            n1_parts.setdefault(arc.key, []).extend(deck_rows[index])
        elif item[0] == "pin":
            _, pin, swing, names, pairs = item
            capacitance[pin.pin] = pin_capacitance(pin.pin, result, swing, runs)
            for name, pair in zip(names, pairs):
                n1_parts.setdefault("capacitance", []).append(diode_bias.row(
                    f"capacitance {pin.pin}", pair, on_pair[pair], result[name], curves, tt, None))

    # Second look at each deck whose bias reaches the bound, on the same pool
    repeats = second_look_jobs(cell, subckts, job_list, meta, deck_rows, on_pair, runs, results)
    repeat_results = _added_runs(run_second_look, [job for job, _ in repeats], workers, kwargs,
                                 f"{cell} {corner.name} second look", cell,
                                 "second look results", "repeated decks")

    # Transit-time scan of each repeat that stopped at its count
    scans, unread = scan_jobs(cell, subckts, repeats, repeat_results, dut)
    scan_results = _added_runs(run_scan, [job for job, _ in scans], workers, kwargs,
                               f"{cell} {corner.name} transit-time scan", cell,
                               "scan results", "scan runs")
    elapsed = time.time() - started
    points = {}
    for (job, (position, divisor)), result in zip(scans, scan_results):
        points.setdefault(position, []).append((divisor, result))

    looks = {}
    for position, ((job, (index, tripping, loads)), repeat) in enumerate(zip(repeats, repeat_results)):
        _, arc, i, forward, pairs = meta[index]
        chosen = forward if loads is None else [forward[k] for k in loads]
        named = [(name, pair) for names in chosen for name, pair in forward_pairs(names, pairs)]
        deck = f"{arc.key} slew {arc.slews[i]:g} ns"
        values = measured_values(arc, loads)
        found = None
        if repeat.get("_stopped"):
            found = diode_bias.scan_look(deck, values, results[index], points.get(position, []),
                                         unread.get(position))
        item = diode_bias.look(deck, tripping, named, values, results[index], repeat, found)
        looks.setdefault(arc.key, []).append(item)
        if item["passes"]:
            for row in deck_rows[index]:
                row["cleared"] = True

    # An arc whose runs miss N1 stays out of the arcs that are written
    left_out, n1_rows = {}, []
    for part, rows in n1_parts.items():
        part_looks = looks.get(part, [])
        misses = diode_bias.part_failures(rows, part_looks) if part in tables else []
        if misses:
            left_out[part] = {"check": "N1", "misses": misses,
                              "figures": diode_bias.part_figures(rows, part_looks),
                              "table": tables.pop(part)}
        else:
            n1_rows += rows

    # A pass that rests on a scaled move says so in the written arc
    for key, items in looks.items():
        scanned = [item["scan"] for item in items if item["passes"] and item["scan"] is not None]
        if key in tables and scanned:
            tables[key]["note"] = diode_bias.scan_note(scanned)

    budget = run_budget(job_list + [job for job, _ in repeats] + [job for job, _ in scans],
                        results + repeat_results + scan_results,
                        budget_keys + [f"{job['arc']} second look" for job, _ in repeats]
                        + [f"{job['arc']} transit-time scan" for job, _ in scans], elapsed)
    data = {
        "cell": cell,
        "corner": corner.name,
        "conditions": {"process": corner.process, "vdd": corner.vdd,
                       "iovdd": corner.iovdd, "temp": corner.temp},
        "arcs": tables,
        "capacitance": capacitance,
        "n1": dict(diode_bias.summary(n1_rows, [item for items in looks.values() for item in items]),
                   parts={part: diode_bias.part_figures(rows, looks.get(part, []))
                          for part, rows in n1_parts.items()}),
        "left_out": left_out,
        "budget": budget,
    }
    for entry in tables.values():
        for kind in TABLE_KINDS:
            values = np.asarray(entry[kind], dtype=float)
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{cell} {kind}: non-finite value in table")
    out = build / "tables" / corner.name / f"{cell}.json"
    write_text(out, json.dumps(data, indent=1))
    return data


def _added_runs(function, job_list, workers, kwargs, label, cell, found, asked):
    """Runs that the first pass asked for, on the same pool"""
    if not job_list:
        return []

    # The plan counted table points only; these runs add their points here,
    # once known and before they run, so done never passes planned
    if jobs.command_progress is not None:
        jobs.command_progress.planned += sum(job["points"] for job in job_list)
    results = jobs.run_all(function, job_list, label, workers, **kwargs)
    if len(results) != len(job_list):
        raise diode_bias.DiodeBiasError(f"{cell}: {len(results)} {found} for {len(job_list)} {asked}")
    return results


# ==============================================================================
# Second look
# ==============================================================================

# Measured value of each deck kind, as its table names it
DELAY_TABLES = (("delay_rise", "cell_rise"), ("delay_fall", "cell_fall"),
                ("slew_rise", "rise_transition"), ("slew_fall", "fall_transition"))


# Accepted time points of each transient of a repeat. With the kit's
# dantenna card on a clamp gate a repeat's 5000 points reached 0.30 ns of
# 8.6, where its first run took 961 points in all and the converged
# kit-card runs of runs/convergence.md took at most 2097.
REPEAT_POINTS = 5000

_TRAN_LINE    = re.compile(r"^tran .*$", re.M)


def measured_values(arc, loads=None):
    """Each delay and transition of the runs repeated, with table and load"""
    # A disable deck's held levels and currents set its targets and are no table value
    if arc.timing_type == "three_state_disable":
        return [(name, table, None) for name, table in DELAY_TABLES]
    chosen = range(len(arc.loads)) if loads is None else loads
    return [(f"{name}_{k}", table, arc.loads[k]) for k in chosen for name, table in DELAY_TABLES]


def tripping_pairs(rows):
    """Node pairs whose bias reaches the bound in any run of a deck"""
    pairs = []
    for row in rows:
        pair = (row["anode"], row["cathode"])
        if row["forward_v"] >= diode_bias.FORWARD_LIMIT_V and pair not in pairs:
            pairs.append(pair)
    return pairs


def tripping_runs(arc, forward, pairs, result):
    """Load indices of the runs whose bias reaches the bound, None for a disable deck"""
    if arc.timing_type == "three_state_disable":
        return None
    return [k for k, names in enumerate(forward)
            if any(result[name] >= diode_bias.FORWARD_LIMIT_V for name, _ in forward_pairs(names, pairs))]


class _Bounded:
    """Deck maker with a counted stop on every transient"""

    def __init__(self, make, points=REPEAT_POINTS):
        self.make, self.points = make, points

    def __call__(self, window_scale=1.0, method="trap"):
        deck = counted_stop(self.make(window_scale=window_scale, method=method), self.points)

        # ngspice counts the stop afresh for each transient and goes on with
        # the next, so the first stopped transient ends the deck
        guard = f"if length(time) >= {self.points}\n  quit\nend"
        return _TRAN_LINE.sub(lambda match: f"{match.group(0)}\n{guard}", deck)


def second_look_jobs(cell, subckts, job_list, meta, deck_rows, on_pair, runs, results):
    """Repeat of each tripping run, with the kit's card on its tripping diodes"""
    repeats = []
    for index, rows in deck_rows.items():
        pairs = tripping_pairs(rows)
        if not pairs:
            continue
        _, arc, i, forward, deck_pairs = meta[index]
        paths = [diode["path"] for pair in pairs for diode in on_pair[pair]]
        text, cards = netlist.render_kit_cards(cell, paths, subckts)
        by_path = {card["path"]: card for card in cards}
        tripping = [{"anode": anode, "cathode": cathode,
                     "instances": [by_path[d["path"]] for d in on_pair[(anode, cathode)]]}
                    for anode, cathode in pairs]

        # Only the tripping loads, their results renamed to the first run's
        maker = job_list[index]["make"]
        plan, _, slew, corner, header, diodes = maker.args
        loads = tripping_runs(arc, forward, deck_pairs, results[index])
        repeated = arc if loads is None else dataclasses.replace(arc, loads=[arc.loads[k] for k in loads])
        _, required, repeat_forward, _ = maker.function(plan, repeated, slew, corner, header, diodes)
        rename = {}
        for j, k in enumerate(range(len(forward)) if loads is None else loads):
            if loads is not None:
                rename.update({f"{name}_{j}": f"{name}_{k}" for name, _ in DELAY_TABLES})
            rename.update(zip(repeat_forward[j], forward[k]))

        job = dict(job_list[index], name=f"{job_list[index]['name']} second look",
                   folder=str(Path(runs) / f"{arc.key}_slew{i}_second_look"),
                   files={"dut.sp": text}, arc=arc.key, required=required, rename=rename,
                   points=deck_points(repeated),
                   make=_Bounded(_Maker(maker.function, plan, repeated, slew, corner, header, diodes)))
        repeats.append((job, (index, tripping, loads)))
    return repeats


def run_second_look(job):
    """One repeat with the usual retries; a run that fails is a result"""
    started = time.perf_counter()
    try:
        result = run_job(job)
    except spice.SpiceError as error:
        return {"_failed": str(error), "_seconds": time.perf_counter() - started,
                "_attempts": max(len(error.attempts), 1), "_retries": retry_lines(error.attempts),
                "_stopped": error.stopped}
    return {job["rename"].get(name, name): value for name, value in result.items()}


# ==============================================================================
# Transit-time scan
# ==============================================================================

class _Waves:
    """Deck maker that also writes each transient's measured vectors"""

    def __init__(self, make):
        self.make = make

    def __call__(self, window_scale=1.0, method="trap"):
        return scan.wave_deck(self.make(window_scale=window_scale, method=method))[0]


def scan_jobs(cell, subckts, repeats, repeat_results, dut):
    """Reference and tt-divided runs of each repeat that stopped at its count"""
    out, unread = [], {}
    for position, ((job, _), repeat) in enumerate(zip(repeats, repeat_results)):
        if not repeat.get("_stopped"):
            continue
        try:
            first = job["make"]()
            names, blocks = scan.wave_deck(first)[1], scan.measures(first)
        except scan.ScanError as error:
            unread[position] = str(error)
            continue
        for divisor in (None,) + scan.DIVISORS:
            text = dut if divisor is None else netlist.render(cell, subckts, divisor=divisor)
            tag = "reference" if divisor is None else f"tt{divisor:g}"
            out.append(({**job, "name": f"{job['name']} scan {tag}",
                         "folder": f"{job['folder']}_scan_{tag}",
                         "files": {"dut.sp": text}, "read": tuple(names),
                         "make": _Waves(job["make"]), "measures": blocks},
                        (position, divisor)))
    return out, unread


def run_scan(job):
    """One scan run with its measures taken from the written waveforms"""
    started = time.perf_counter()
    try:
        result = run_job(job)
        waves = {}
        for block, text in zip(job["measures"], result.pop("_file")):
            waves.update(scan.evaluate(block, text))
    except (spice.SpiceError, scan.ScanError) as error:
        attempts = getattr(error, "attempts", [])
        return {"_failed": str(error), "_seconds": time.perf_counter() - started,
                "_attempts": max(len(attempts), 1), "_retries": retry_lines(attempts)}
    rename = job["rename"]
    out = {rename.get(name, name): value for name, value in result.items()}
    out["_waves"] = {rename.get(name, name): value for name, value in waves.items()
                     if not name.endswith("_at")}
    out["_waves_at"] = {rename.get(name[:-3], name[:-3]): value for name, value in waves.items()
                        if name.endswith("_at")}
    return out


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


def run_budget(job_list, results, keys, elapsed):
    """Runs, retries and core-seconds per arc, simulated now and read from cache"""
    parts = {}
    for job, result, key in zip(job_list, results, keys):
        part = parts.setdefault(key, {"decks": 0, "runs": 0, "attempts": 0, "core_s": 0.0,
                                      "cached": 0, "cached_core_s": 0.0})
        part["decks"] += 1
        part["runs"] += job["points"]

        # A stored deck spent its attempts and seconds in an earlier command
        if result.get("_cached"):
            part["cached"] += 1
            part["cached_core_s"] += result["_seconds"]
        else:
            part["attempts"] += result["_attempts"]
            part["core_s"] += result["_seconds"]
    total = sum(p["core_s"] for p in parts.values())
    stored = sum(p["cached_core_s"] for p in parts.values())
    for part in parts.values():
        part["core_s"] = round(part["core_s"], 2)
        part["cached_core_s"] = round(part["cached_core_s"], 2)
    retries = [{"deck": job["name"], "retry": retry, "cached": bool(result.get("_cached"))}
               for job, result in zip(job_list, results) for retry in result["_retries"]]
    return {
        "parts":         parts,
        "runs":          sum(p["runs"] for p in parts.values()),
        "core_s":        round(total, 2),
        "cached":        sum(p["cached"] for p in parts.values()),
        "cached_core_s": round(stored, 2),
        "wall_s":        round(elapsed, 2),
        "retries":       retries,
    }


def runs_report(cell, corner_name, budget):
    """Run report of one cell"""
    width = max([36] + [len(name) for name in budget["parts"]])
    lines = [
        f"runs {cell} {corner_name}",
        f"  table points and runs   {budget['runs']}",
        f"  core-seconds            {budget['core_s']:.2f}",
        f"  decks read from cache   {budget['cached']}",
        f"  cached core-seconds     {budget['cached_core_s']:.2f}",
        f"  wall seconds            {budget['wall_s']:.2f}",
        "",
        f"  {'part':{width}s} decks  runs  attempts  core-s  cached  cached core-s",
    ]
    for name, part in budget["parts"].items():
        lines.append(f"  {name:{width}s} {part['decks']:5d} {part['runs']:5d} {part['attempts']:9d} "
                     f"{part['core_s']:7.2f} {part['cached']:7d} {part['cached_core_s']:14.2f}")
    lines += ["", f"  retries                 {len(budget['retries'])}"]
    lines += [f"    {r['deck']}: {r['retry']}{' (read from cache)' if r['cached'] else ''}"
              for r in budget["retries"]]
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
