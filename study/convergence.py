# ------------------------------------------------------------------------------
# study/convergence.py  Deck convergence at shipped corners and the slice
# ------------------------------------------------------------------------------

import json
import math
import re
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

from slipr import arcs, characterise, corners, decks, jobs, kit, netlist, provenance, spice
from slipr import study, tables
from slipr.markdown import table
from slipr.checks import diode_bias
from slipr.decks import stimulus

ROOT       = Path(__file__).resolve().parent.parent
BUILD      = ROOT / "build" / "study" / "convergence"
REPORT     = ROOT / "runs" / "convergence.md"
COMMAND    = "python3 study/convergence.py"
SLICE      = ("study/slice_1.toml", "study/slice_2.toml")
TABLES     = Path("build") / "tables"

# The three-state pads' decks at these corners run in the slice, whose
# record below covers all five pads
CELLS      = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")
CORNERS    = tuple(corners.shipped())
CARD_SETS  = ("kit", "swapped")
FIGURES    = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
WORKERS    = 4

# Accepted time points before ngspice interrupts a comparison transient.
# ngspice has no option for this bound, it parses itl5 and ignores it.
STEP_BOUND = 100000

_STOP    = re.compile(r"condition met: stop\s+after\s+(\d+)", re.I)
_SMALL   = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
_RETRY   = re.compile(r"(gear integration|window doubled) after: (.+)")
_NODE    = re.compile(r'trouble with node "([^"]+)"')
_DEVICE  = re.compile(r"trouble with (\S+)-instance (\S+)")

# Deck names in a table file's retries, after the cell
_DECK_NAMES = (
    ("H1",               re.compile(r"H1 (?P<arc>\S+) slew (?P<slew>\S+) ns load (?P<load>\S+) pF")),
    ("second look",      re.compile(r"(?P<arc>\S+) slew (?P<slew>\S+) second look")),
    ("characterisation", re.compile(r"(?P<arc>\S+) slew (?P<slew>\S+)")),
    ("characterisation", re.compile(r"(?P<arc>capacitance \S+|diode current)")),
)

PROBE_DECK = """\
* slipr study: does ngspice honour itl5
V1 in 0 pulse(0 1 1n 1n 1n 10n 20n)
R1 in out 1k
C1 out 0 1p
.option itl5=10
.control
set num_threads=1
tran 10p 40n
.endc
.end
"""

PRODUCT_FIELDS = {
    "kind": str, "cell": str, "corner": str, "deck": str, "points": int, "folder": str,
    "converged": bool, "attempts": list, "error": (str, type(None)),
    "failure": (str, type(None)), "seconds": float, "cpu_seconds": float,
}
COMPARE_FIELDS = {
    "kind": str, "cell": str, "corner": str, "cards": str, "folder": str,
    "converged": bool, "outcome": str, "failure": (str, type(None)),
    "error": (str, type(None)), "figures": dict, "points": (int, type(None)),
    "seconds": float, "cpu_seconds": float,
}


class StudyError(RuntimeError):
    """A study result that is missing, doubled or garbled."""


# ==============================================================================
# Product decks
# ==============================================================================

def product_jobs(subckts, header):
    """Every transient deck of each cell and corner, as the characteriser runs it"""
    job_list = []
    for corner in CORNERS:
        for cell in CELLS:
            plan = arcs.plan(cell)
            diodes = netlist.diodes(cell, subckts)
            files = {"dut.sp": netlist.render(cell, subckts, swap=True)}
            folder = BUILD / "product" / corner.name / cell
            work, _, _ = characterise.transient_jobs(plan, corner, header, diodes, files, folder)
            for job in work:
                deck = job["name"][len(cell) + 1:]
                job_list.append(product_job(cell, corner, deck, job["points"], job["folder"],
                                            files, job["required"], job["make"]))
    return job_list


def product_job(cell, corner, deck, points, folder, files, required, make):
    return {
        "kind":     "product",
        "name":     f"{corner.name} {cell} {deck}",
        "cell":     cell,
        "corner":   corner.name,
        "deck":     deck,
        "points":   points,
        "folder":   str(folder),
        "files":    files,
        "required": required,
        "keep":     False,
        "make":     make,
    }


def run_product(job):
    """One product deck through run_job, failures kept as results."""
    started, cpu = time.perf_counter(), child_cpu()
    try:
        values = characterise.run_job(job)
        record, error = values["_record"], None
    except spice.SpiceError as failure:
        values, record, error = None, failure.attempts, failure.reason
    seconds, cpu = time.perf_counter() - started, child_cpu() - cpu

    converged = values is not None
    return {
        "kind":        "product",
        "cell":        job["cell"],
        "corner":      job["corner"],
        "deck":        job["deck"],
        "points":      job["points"],
        "folder":      str(Path(job["folder"]).relative_to(ROOT)),
        "converged":   converged,
        "attempts":    attempts_before(record),
        "error":       error,
        "failure":     None if converged else first_failure(log_text(job["folder"])),
        "seconds":     seconds,
        "cpu_seconds": cpu,
    }


def attempts_before(record):
    """Method and window of each attempt of run_job, with the failure before it."""
    before = [None] + [attempt["failure"] for attempt in record[:-1]]
    return [{"method": attempt["method"], "window_scale": attempt["window_scale"], "before": failure}
            for attempt, failure in zip(record, before)]


def retries(result):
    """Each retry of a product run with the failure that caused it."""
    listed = []
    record = result["attempts"]
    for before, attempt in zip(record, record[1:]):
        if attempt["method"] != before["method"]:
            kind = f"{attempt['method']} integration"
        else:
            kind = "window doubled"
        listed.append({"corner": result["corner"], "cell": result["cell"],
                       "deck": result["deck"], "retry": kind, "after": attempt["before"]})
    return listed


# ==============================================================================
# Comparison decks
# ==============================================================================

def bounded(deck, bound=STEP_BOUND):
    """A product deck with the step bound and a time point count."""
    if deck.count("destroy all") != 1:
        raise ValueError("deck is not a single-load combinational deck")
    deck = stimulus.counted_stop(deck, bound)
    count = ("let points = length(time)\n"
             "let reached = time[length(time)-1]\n"
             "print points reached\n")
    return deck.replace("destroy all", count + "destroy all")


def middle(values):
    return float(values[len(values) // 2])


def compare_jobs(subckts, header):
    """One deck a cell, corner and card set, at the middle grid point."""
    job_list, conditions = [], {}
    for cell in CELLS:
        plan = arcs.plan(cell)
        arc = plan.arcs[0]
        slew, load = middle(arc.slews), middle(arc.loads)
        single = replace(arc, slews=[slew], loads=[load])
        diodes = netlist.diodes(cell, subckts)
        conditions[cell] = {"related_pin": arc.related_pin, "pin": arc.pin,
                            "slew": slew, "load": load,
                            "slews": len(arc.slews), "loads": len(arc.loads),
                            "pins": [pin.pin for pin in plan.pins]}
        netlists = {cards: netlist.render(cell, subckts, swap=(cards == "swapped"))
                    for cards in CARD_SETS}
        for corner in CORNERS:
            deck, required, _, _ = decks.combinational_deck(
                plan, single, slew, corner, header, diodes)
            for cards in CARD_SETS:
                job_list.append({
                    "kind":     "compare",
                    "name":     f"{corner.name} {cell} {cards} cards",
                    "cell":     cell,
                    "corner":   corner.name,
                    "cards":    cards,
                    "points":   1,
                    "folder":   str(BUILD / "compare" / corner.name / f"{cell}_{cards}"),
                    "deck":     bounded(deck),
                    "files":    {"dut.sp": netlists[cards]},
                    "required": required,
                })
    return job_list, conditions


def run_compare(job):
    """One bounded deck in its own folder, run once."""
    folder = Path(job["folder"])
    started, cpu = time.perf_counter(), child_cpu()
    try:
        values = spice.run(folder, job["deck"], job["files"], job["required"], keep=True)
        error = None
    except spice.SpiceError as failure:
        values, error = None, failure.reason
    seconds, cpu = time.perf_counter() - started, child_cpu() - cpu

    text = log_text(folder)
    logged = spice.parse_log(text)[0]
    converged = values is not None
    figures = {name: values[f"{name}_0"] * 1e9 for name in FIGURES} if converged else {}
    return {
        "kind":        "compare",
        "cell":        job["cell"],
        "corner":      job["corner"],
        "cards":       job["cards"],
        "folder":      str(folder.relative_to(ROOT)),
        "converged":   converged,
        "outcome":     outcome(text, converged),
        "failure":     None if converged else first_failure(text),
        "error":       error,
        "figures":     figures,
        "points":      int(logged["points"]) if "points" in logged else None,
        "seconds":     seconds,
        "cpu_seconds": cpu,
    }


# ==============================================================================
# Workers and logs
# ==============================================================================

def run_one(job):
    if job["kind"] == "product":
        return run_product(job)
    if job["kind"] == "compare":
        return run_compare(job)
    raise StudyError(f"job {job.get('name')} has unknown kind {job['kind']!r}")


def child_cpu():
    """User and system seconds of this worker's finished ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log_text(folder):
    return (Path(folder) / "deck.log").read_text(errors="replace")


def first_failure(text):
    """The first line of a log that reports a failure or the bound."""
    for line in text.splitlines():
        if _STOP.search(line):
            return line.strip()
        _, failures, measures = spice.parse_log(line)
        if failures or measures:
            return line.strip()
    return None


def outcome(text, converged):
    """Short outcome of one run, as its log shows it."""
    if converged:
        return "converged"
    stop = _STOP.search(text)
    if stop:
        reached = spice.parse_log(text)[0].get("reached")
        where = f" at {reached * 1e9:.3f} ns" if reached is not None else ""
        return f"stopped at the step bound{where}"
    small = _SMALL.search(text)
    if small:
        return f"timestep too small at {float(small.group(1)) * 1e9:.3f} ns"
    return "failed"


def probe_itl5():
    """ngspice version and its answer to itl5, from a small RC deck."""
    folder = BUILD / "itl5_probe"
    spice.run(folder, PROBE_DECK, {}, [], keep=True)
    text = log_text(folder)
    warning = next((line.strip() for line in text.splitlines() if "itl5" in line.lower()), None)
    if warning is None:
        raise StudyError(f"ngspice printed nothing on itl5 in {folder / 'deck.log'}")
    return {"version": provenance.ngspice_version(), "itl5": warning}


# ==============================================================================
# Result checks
# ==============================================================================

def key(result):
    if result["kind"] == "product":
        return ("product", result["corner"], result["cell"], result["deck"])
    return ("compare", result["corner"], result["cell"], result["cards"])


def check(planned, results):
    """Every planned run once, each result whole and well formed."""
    seen = set()
    for result in results:
        if not isinstance(result, dict) or result.get("kind") not in ("product", "compare"):
            raise StudyError(f"result of unknown kind: {result!r}")
        fields = PRODUCT_FIELDS if result["kind"] == "product" else COMPARE_FIELDS
        for name, kind in fields.items():
            if name not in result:
                raise StudyError(f"result {key_text(result)} has no {name}")
            if kind is float and isinstance(result[name], int) and not isinstance(result[name], bool):
                continue
            if not isinstance(result[name], kind):
                raise StudyError(f"result {key_text(result)} has a garbled {name}: {result[name]!r}")
        for name in ("seconds", "cpu_seconds"):
            if not math.isfinite(result[name]) or result[name] < 0:
                raise StudyError(f"result {key_text(result)} has {name} {result[name]!r}")
        if result["kind"] == "product":
            check_product(result)
        else:
            check_compare(result)
        if key(result) in seen:
            raise StudyError(f"result {key_text(result)} appears twice")
        seen.add(key(result))
    missing = [item for item in planned if item not in seen]
    if missing:
        raise StudyError(f"{len(missing)} planned runs have no result, first {' '.join(missing[0][1:])}")
    extra = [item for item in seen if item not in set(planned)]
    if extra:
        raise StudyError(f"result {' '.join(extra[0][1:])} was not planned")


def check_product(result):
    if not result["attempts"] or result["points"] < 1:
        raise StudyError(f"result {key_text(result)} has no attempt or no table point")
    for index, attempt in enumerate(result["attempts"]):
        if attempt.get("method") not in stimulus.METHODS:
            raise StudyError(f"result {key_text(result)} attempt {index + 1} has a garbled method")
        if index and not attempt.get("before"):
            raise StudyError(f"result {key_text(result)} attempt {index + 1} has no failure before it")
    if result["converged"] == (result["error"] is not None):
        raise StudyError(f"result {key_text(result)} has an error that disagrees with its outcome")


def check_compare(result):
    if result["cards"] not in CARD_SETS:
        raise StudyError(f"result {key_text(result)} has unknown cards")
    if result["converged"]:
        for name in FIGURES:
            value = result["figures"].get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"result {key_text(result)} has a garbled {name}: {value!r}")
    elif result["figures"] or result["error"] is None:
        raise StudyError(f"result {key_text(result)} failed but carries figures or no error")


def key_text(result):
    return " ".join(str(result.get(name)) for name in ("corner", "cell", "deck", "cards")
                    if name in result)


def planned(job_list):
    return [key(job) for job in job_list]


# ==============================================================================
# Summaries
# ==============================================================================

def budget(results):
    """Runs, attempts and seconds per cell and corner of the product decks."""
    rows = {}
    for result in results:
        if result["kind"] != "product":
            continue
        row = rows.setdefault((result["cell"], result["corner"]), {
            "decks": 0, "runs": 0, "attempts": 0, "retries": 0, "failures": 0,
            "core_s": 0.0, "cpu_s": 0.0, "slowest": None, "slowest_s": -1.0})
        row["decks"]    += 1
        row["runs"]     += result["points"]
        row["attempts"] += len(result["attempts"])
        row["retries"]  += len(result["attempts"]) - 1
        row["failures"] += 0 if result["converged"] else 1
        row["core_s"]   += result["seconds"]
        row["cpu_s"]    += result["cpu_seconds"]
        if result["seconds"] > row["slowest_s"]:
            row["slowest"], row["slowest_s"] = result["deck"], result["seconds"]
    return rows


def corner_totals(rows):
    totals = {}
    for (_, corner), row in rows.items():
        total = totals.setdefault(corner, {"decks": 0, "runs": 0, "attempts": 0, "retries": 0,
                                           "failures": 0, "core_s": 0.0, "cpu_s": 0.0})
        for name in total:
            total[name] += row[name]
    return totals


def difference_pct(kit_value, swapped_value):
    return 100.0 * (kit_value - swapped_value) / swapped_value


def differences(results):
    """Kit against swapped figures wherever both card sets converged."""
    runs = {(r["cell"], r["corner"], r["cards"]): r for r in results if r["kind"] == "compare"}
    rows = []
    for (cell, corner, cards), result in runs.items():
        if cards != "kit" or not result["converged"]:
            continue
        other = runs.get((cell, corner, "swapped"))
        if other is None or not other["converged"]:
            continue
        rows.append({"cell": cell, "corner": corner,
                     "pct": {name: difference_pct(result["figures"][name], other["figures"][name])
                             for name in FIGURES}})
    return rows


def largest_differences(rows):
    """Greatest absolute difference of each cell, with its corner and figure."""
    largest = {}
    for row in rows:
        for name in FIGURES:
            value = row["pct"][name]
            best = largest.get(row["cell"])
            if best is None or abs(value) > abs(best["pct"]):
                largest[row["cell"]] = {"corner": row["corner"], "figure": name, "pct": value}
    return largest


# ==============================================================================
# Automotive slice
# ==============================================================================

def slice_record(root=None):
    """Deck counts and retries of every slice corner and cell, from its table files"""
    root = Path(ROOT if root is None else root)
    record = {"studies": [], "rows": [], "retries": [], "tables": 0}
    held = {}
    for name in SLICE:
        try:
            part = study.read(root / name)
        except study.StudyError as error:
            raise StudyError(str(error)) from error
        record["studies"].append({"file": name, "name": part.name,
                                  "corners": len(part.corners), "cells": len(part.cells)})
        for corner in part.corners:
            if corner.name in held:
                raise StudyError(f"slice corner {corner.name} is in both {held[corner.name]} and {name}")
            held[corner.name] = name
            for cell in part.cells:
                row, listed = table_record(root, name, corner, cell)
                record["rows"].append(row)
                record["retries"] += listed
                record["tables"] += 1

    # By cell, then in the slice's corner order
    record["retries"].sort(key=lambda retry: arcs.CELLS.index(retry["cell"]))
    return record


def table_record(root, name, corner, cell):
    """Counts and retries of one slice cell at one corner"""
    relative = TABLES / corner.name / f"{cell}.json"
    where = f"slice table file {relative}"
    if not (root / relative).exists():
        raise StudyError(f"{where} is missing, run make study STUDY={name}")
    try:
        data = tables.load(root / relative)
    except tables.TableError as error:
        raise StudyError(f"{where} can't be read: {error}") from error

    # N1 summary and H1 section
    n1 = data.get("n1")
    looks = n1.get("second_look") if isinstance(n1, dict) else None
    if not isinstance(looks, list) or not all(isinstance(look, dict) for look in looks):
        raise StudyError(f"{where} has no N1 summary with its second looks")
    spent = checked_budget(where, data.get("budget"), "budget")
    h1 = data.get("h1")
    try:
        kept_out = bool(diode_bias.failures(n1))
    except (TypeError, ValueError) as error:
        raise StudyError(f"{where} has a garbled N1 summary: {error}") from error
    if h1 is None:
        # A cell that N1 keeps out of its library runs no H1
        if not kept_out:
            raise StudyError(f"{where} passes N1 but has no H1 section, run make study STUDY={name}")
        h1_spent = None
    elif not isinstance(h1, dict):
        raise StudyError(f"{where} has a garbled H1 section")
    else:
        h1_spent = checked_budget(where, h1.get("budget"), "H1 budget")

    # Retries against the attempts of each budget part
    plan = arcs.plan(cell)
    listed = []
    for budget, in_h1 in ((spent, False), (h1_spent, True)):
        if budget is None:
            continue
        simulated = {}
        for entry in budget["retries"]:
            retry = slice_retry(where, cell, corner, plan, entry)
            if (retry["part"] == "H1") != in_h1 or retry["key"] not in budget["parts"]:
                raise StudyError(f"{where} has a retry entry outside its budget parts: {entry!r}")
            if not retry["cached"]:
                simulated[retry["key"]] = simulated.get(retry["key"], 0) + 1
            listed.append(retry)
        for key, part in budget["parts"].items():
            expected = part["decks"] - part.get("cached", 0) + simulated.get(key, 0)
            if part["attempts"] != expected:
                raise StudyError(f"{where}: part {key} counts {part['attempts']} attempts, "
                                 f"its decks and retries make {expected}")

    # Counts of the row
    converged = [look.get("converged") for look in looks]
    if not all(isinstance(value, bool) for value in converged):
        raise StudyError(f"{where} has a second look without a converged flag")
    second = {key: part for key, part in spent["parts"].items() if key.endswith(" second look")}
    every = [part for budget in (spent, h1_spent) if budget for part in budget["parts"].values()]
    row = {
        "corner":        corner.name,
        "temp":          corner.temp,
        "cell":          cell,
        "study":         name,
        "decks":         sum(part["decks"] for key, part in spent["parts"].items() if key not in second),
        "looks":         sum(part["decks"] for part in second.values()),
        "h1_run":        h1_spent is not None,
        "h1_decks":      sum(part["decks"] for part in h1_spent["parts"].values()) if h1_spent else 0,
        "cached":        sum(part.get("cached", 0) for part in every),
        "retries":       part_retries(listed, "characterisation"),
        "look_retries":  part_retries(listed, "second look"),
        "look_failures": converged.count(False),
        "h1_retries":    part_retries(listed, "H1"),
    }
    if row["looks"] != len(looks):
        raise StudyError(f"{where} budgets {row['looks']} second looks and its N1 summary "
                         f"holds {len(looks)}")
    return row, listed


def part_retries(listed, part):
    return sum(1 for retry in listed if retry["part"] == part)


def checked_budget(where, budget, label):
    """A budget with its parts and retry list, each count a whole number"""
    if budget is None:
        raise StudyError(f"{where} has no {label}")
    if (not isinstance(budget, dict) or not isinstance(budget.get("parts"), dict)
            or not isinstance(budget.get("retries"), list)):
        raise StudyError(f"{where} has a garbled {label}")
    for key, part in budget["parts"].items():
        counts = [part.get("decks"), part.get("attempts"), part.get("cached", 0)] \
            if isinstance(part, dict) else [None]
        if not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0
                   for count in counts):
            raise StudyError(f"{where} has a garbled {label} part {key}")
    return budget


def slice_retry(where, cell, corner, plan, entry):
    """One retry entry of a table file, checked and split into its fields"""
    if not isinstance(entry, dict):
        raise StudyError(f"{where} has a garbled retry entry: {entry!r}")
    deck, text, cached = entry.get("deck"), entry.get("retry"), entry.get("cached")
    point = deck_point(cell, plan, deck) if isinstance(deck, str) else None
    retried = _RETRY.fullmatch(text) if isinstance(text, str) else None
    if point is None or retried is None or not isinstance(cached, bool):
        raise StudyError(f"{where} has a garbled retry entry: {entry!r}")
    kind, failure = retried.groups()
    return {"cell": cell, "corner": corner.name, "temp": corner.temp, **point, "retry": kind,
            "after": failure_text(failure), "node": named_node(failure), "failure": failure,
            "cached": cached}


def deck_point(cell, plan, deck):
    """Part, arc, slew and load that a deck name gives, None where it fits no form"""
    if not deck.startswith(f"{cell} "):
        return None
    rest = deck[len(cell) + 1:]
    for part, pattern in _DECK_NAMES:
        match = pattern.fullmatch(rest)
        if match is None:
            continue
        found = match.groupdict()
        arc, slew, load = found["arc"], found.get("slew"), found.get("load")
        if slew is None:
            known = arc == "diode current" or arc in {f"capacitance {pin.pin}" for pin in plan.pins}
        else:
            known = arc in {item.key for item in plan.arcs} and all(
                positive(value) for value in (slew, load) if value is not None)
        if not known:
            return None
        key = {"H1": f"H1 {arc}", "second look": f"{arc} second look"}.get(part, arc)
        return {"part": part, "arc": arc, "slew": slew, "load": load, "key": key}
    return None


def positive(text):
    try:
        value = float(text)
    except ValueError:
        return False
    return math.isfinite(value) and value > 0


def failure_text(reason):
    """Short form of the failure before a retry"""
    small = _SMALL.search(reason)
    if small and positive(small.group(1)):
        return f"timestep too small at {float(small.group(1)) * 1e9:.3f} ns"
    if small:
        return "timestep too small"
    if reason.startswith("measure failed"):
        return "measure outside the window"
    if reason.startswith("measurements missing"):
        return "measurements missing"
    return reason.removeprefix("ngspice reported in deck.log: ")


def named_node(reason):
    """Node or device instance that ngspice named in a failure"""
    node = _NODE.search(reason)
    if node:
        return node.group(1)
    device = _DEVICE.search(reason)
    if device:
        return f"{device.group(2)} ({device.group(1)})"
    return "none named"


def slice_retries(row):
    return row["retries"] + row["look_retries"] + row["h1_retries"]


def most_retries(rows):
    """Row with the most retries, the first of equals"""
    found = None
    for row in rows:
        if found is None or slice_retries(row) > slice_retries(found):
            found = row
    return found


def marked(name, temp):
    """Corner name, starred past the models' range"""
    return f"{name}*" if corners.extrapolated(temp) else name


# ==============================================================================
# Report
# ==============================================================================

def listing(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def plural(number, one, many):
    return f"{number} {one if number == 1 else many}"


def raised(result):
    """The error in parentheses, unless it repeats the failure line."""
    repeated = f"ngspice reported in deck.log: {result['failure']}"
    if result["error"] is None or result["error"] == repeated:
        return ""
    return f" ({result['error']})"


def report(results, context):
    """The datasheet text of one study run."""
    header, probe = context["header"], context["probe"]
    product = [r for r in results if r["kind"] == "product"]
    compare = [r for r in results if r["kind"] == "compare"]
    rows = budget(results)
    totals = corner_totals(rows)
    record = context["slice"]
    out = ["# Convergence at the shipped corners and over the automotive slice", ""]

    # 1. Design
    design = [
        f"This study runs every transient deck of {listing(CELLS)} at the six corners that the kit "
        "ships, with the project's swapped diode cards, through the characteriser's own run_job "
        "and its retries.",
        "It also runs each pad's middle grid point once with the kit's own diode cards and once "
        "with the swapped cards, to compare the two card sets.",
        "The kit cards darea and dperim in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib "
        f"carry tt={context['kit_tt_ns']:g} ns, and the swapped cards are project copies with tt removed.",
        "Both netlists carry the same substrate tie, so the diode cards are the only difference.",
        "Beside its own runs, the study reads the convergence record of the automotive slice, the "
        f"{slice_corners(record)} corners of {listing(slice_files(record))}, from the table files "
        "under build/tables/ that make study wrote, and runs none of those decks again.",
    ]
    out += ["## 1. Design", "", " ".join(design), ""]

    # 2. Run
    run_rows = [
        ["Command",      f"`{COMMAND}`"],
        ["Commit",       context["commit"]],
        ["ngspice",      probe["version"]],
        ["Workers",      f"{context['workers']}, one ngspice thread each"],
        ["Run folder",   context["folder"]],
        ["Wall time",    f"{context['wall_s']:.1f} s"],
        ["Core-seconds", f"{sum(r['seconds'] for r in results):.1f}"],
        ["CPU seconds",  f"{sum(r['cpu_seconds'] for r in results):.1f}"],
        ["Slice files",  listing(slice_files(record))],
        ["Slice tables", f"{record['tables']} table files under build/tables/, read only"],
    ]
    run = ["The table names the run that wrote this file."]
    if context["changed"]:
        run.append(f"At run time the working tree differed from that commit in "
                   f"{listing(context['changed'])}.")
    run += [
        "Core-seconds and CPU seconds in the table cover the product and comparison runs.",
        "Core-seconds are the wall time of each single-threaded run, summed, as the characteriser "
        "counts them in its budget.",
        "CPU seconds are the user and system time of the ngspice processes, which the wall time "
        "exceeds when other work shares the cores.",
        "The slice rows name the study files and table files that sections 10 and 11 read. "
        "Their decks ran under make study, and their seconds are not counted here.",
    ]
    out += ["## 2. Run", "", run[0], "", table(["Item", "Value"], run_rows), "",
            " ".join(run[1:]), ""]

    # 3. Conditions
    corner_rows = [[c.name, c.kit_name, c.process, f"{c.vdd:g}", f"{c.iovdd:g}", f"{c.temp:g}"]
                   for c in CORNERS]
    grid_rows = []
    for cell, c in context["conditions"].items():
        grid_rows.append([cell, f"{c['related_pin']} to {c['pin']}", c["slews"], c["loads"],
                          listing(c["pins"]), f"{c['slew']:g}", f"{c['load']:g}"])
    conditions = [
        f"Delays are taken between the {header['input_threshold_pct_rise']:g} percent points of input "
        f"and output, and slews between {header['slew_lower_threshold_pct_rise']:g} and "
        f"{header['slew_upper_threshold_pct_rise']:g} percent of the output swing, before the library "
        f"derate of {header['slew_derate_from_library']:g}.",
        "The slews and loads of each arc come from slipr.arcs.plan, so a grid that gains points is "
        "run in full on the next run of the study.",
    ]
    out += [
        "## 3. Conditions", "",
        "The study runs at the six corners below.", "",
        table(["Corner", "Kit corner", "Process", "vdd (V)", "iovdd (V)", "Temperature (C)"],
              corner_rows), "",
        "The table below gives each cell's arc, the size of its index grid, its capacitance pins "
        "and the middle point that the card comparison runs.", "",
        table(["Cell", "Arc", "Slews", "Loads", "Capacitance pins", "Middle slew (ns)",
               "Middle load (pF)"], grid_rows), "",
        " ".join(conditions), "",
    ]

    # 4. Product decks
    failed = [r for r in product if not r["converged"]]
    listed = [retry for r in product for retry in retries(r)]
    method = [
        "Each slew deck sweeps every load of its arc with alter, and each capacitance deck ramps "
        "its pin once in each direction.",
        "Every transient states a largest step, the smaller of the input ramp divided by "
        f"{stimulus.RAMP_STEPS:g} and the expected output transition divided by "
        f"{stimulus.TRANSITION_STEPS:g}, and no less than {stimulus.MIN_STEP_NS * 1e3:g} ps.",
        "run_job runs a deck with the trapezoid rule first, once more with gear integration after "
        "\"Timestep too small\", and up to twice more with the window doubled when a measure falls "
        "outside it. Any other failure, or a second step failure, fails the deck.",
        "A run is one table point with both edges.",
    ]
    product_rows = []
    for cell in CELLS:
        for corner in CORNERS:
            row = rows.get((cell, corner.name))
            if row is None:
                continue
            product_rows.append([cell, corner.name, row["decks"], row["runs"], row["attempts"],
                                 row["retries"], row["failures"], f"{row['core_s']:.1f}",
                                 f"{row['cpu_s']:.1f}", row["slowest"], f"{row['slowest_s']:.2f}"])
    total_rows = [[corner.name, t["decks"], t["runs"], t["attempts"], t["retries"], t["failures"],
                   f"{t['core_s']:.1f}", f"{t['cpu_s']:.1f}"]
                  for corner in CORNERS for t in [totals.get(corner.name)] if t is not None]
    out += [
        "## 4. Product decks", "",
        " ".join(method), "",
        f"{len(product) - len(failed)} of {len(product)} product decks converged, with "
        f"{plural(len(listed), 'retry', 'retries')}. The table gives the decks, runs, attempts, "
        "retries, failures and seconds of each cell at each corner, and its slowest deck.", "",
        table(["Cell", "Corner", "Decks", "Runs", "Attempts", "Retries", "Failures", "Core-s",
               "CPU-s", "Slowest deck", "Its seconds"], product_rows), "",
        "The table below gives the same counts summed over the cells of each corner.", "",
        table(["Corner", "Decks", "Runs", "Attempts", "Retries", "Failures", "Core-s", "CPU-s"],
              total_rows), "",
    ]

    # 5. Retries
    out += ["## 5. Retries of product decks", ""]
    if listed:
        out += ["Each retry is listed with the failure of the attempt before it, as run_job "
                "recorded it.", ""]
        out += [f"- {r['corner']} {r['cell']} {r['deck']}: {r['retry']} after `{r['after']}`."
                for r in listed]
    else:
        out.append("No product deck needed a retry.")
    out.append("")

    # 6. Failures
    out += ["## 6. Failed product decks", ""]
    if failed:
        out += ["Each deck below failed after its retries. The first failure line of its last "
                "attempt follows, then in parentheses the error raised by run_job where it names "
                "another line. Its run folder is kept.", ""]
        for r in failed:
            line = f"`{r['failure']}`" if r["failure"] else "no failure line in deck.log"
            methods = listing(a["method"] for a in r["attempts"])
            out.append(f"- {r['corner']} {r['cell']} {r['deck']}, {len(r['attempts'])} attempts "
                       f"({methods}), printed {line}{raised(r)}, in {r['folder']}.")
    else:
        out.append("Every product deck converged.")
    out.append("")

    # 7. Comparison runs
    converged = [r for r in compare if r["converged"]]
    bound = [
        "The comparison runs the product's deck at one slew and one load, once with each card set, "
        "with the trapezoid rule and without retries, so each card set is seen on the product's "
        "first attempt.",
        "A stalled transient must end, and the itl4 option of ngspice bounds only the Newton "
        "iterations at each time point.",
        f"Asked for itl5 on a small RC deck, this ngspice printed \"{probe['itl5']}\" in its log.",
        f"The comparison decks therefore carry `stop after {context['bound']}` in their control "
        "block, the ngspice breakpoint that interrupts a transient once that many time points are "
        "accepted, and print the count of accepted time points and the last time reached.",
    ]
    points = [r["points"] for r in converged if r["points"]]
    if points:
        bound.append(f"The converged comparison runs took between {min(points)} and {max(points)} "
                     f"time points, so the bound is {context['bound'] / max(points):.0f} times the "
                     "largest.")
    compare_rows = []
    for r in compare:
        figures = r["figures"]
        values = [f"{figures[name]:.4f}" if name in figures else "" for name in FIGURES]
        compare_rows.append([r["cell"], r["corner"], r["cards"], r["outcome"], *values,
                             f"{r['seconds']:.2f}"])
    out += [
        "## 7. Kit and swapped cards at the middle point", "",
        " ".join(bound), "",
        f"{len(converged)} of {len(compare)} comparison runs converged. The table gives the outcome "
        "of each run and, where it converged, its four figures in ns.", "",
        table(["Cell", "Corner", "Cards", "Outcome", "Delay rise", "Delay fall", "Slew rise",
               "Slew fall", "Seconds"], compare_rows), "",
    ]

    # 8. Failed comparison runs
    stopped = [r for r in compare if not r["converged"]]
    out += ["## 8. Failed comparison runs", ""]
    if stopped:
        out += ["Each comparison run that did not converge printed the first failure line below. "
                "The error raised by spice.run follows in parentheses where it names another line.",
                ""]
        for r in stopped:
            line = f"`{r['failure']}`" if r["failure"] else "no failure line"
            out.append(f"- {r['cell']} at {r['corner']} with {r['cards']} cards printed {line} "
                       f"after {r['points']} time points{raised(r)}.")
    else:
        out.append("No comparison run failed.")
    out.append("")

    # 9. Differences
    diffs = differences(results)
    out += ["## 9. Kit against swapped cards", ""]
    if diffs:
        largest = largest_differences(diffs)
        out += [
            "The table gives each kit-card figure less the swapped-card figure, in percent of the "
            "swapped-card figure, wherever both card sets converged.", "",
            table(["Cell", "Corner", "Delay rise", "Delay fall", "Slew rise", "Slew fall"],
                  [[d["cell"], d["corner"], *(f"{d['pct'][name]:+.4f}" for name in FIGURES)]
                   for d in diffs]), "",
            "The table below gives the largest difference of each cell in size, over its corners "
            "and figures.", "",
            table(["Cell", "Corner", "Figure", "Difference (%)"],
                  [[cell, v["corner"], v["figure"].replace("_", " "), f"{v['pct']:+.4f}"]
                   for cell, v in largest.items()]), "",
        ]
    else:
        out += ["No cell converged with both card sets at any corner.", ""]
    for cell in CELLS:
        for cards in CARD_SETS:
            lacking = [r["corner"] for r in stopped if r["cell"] == cell and r["cards"] == cards]
            if lacking:
                out += [f"{cell} has no comparison at {listing(lacking)}, where its {cards}-card "
                        "run did not converge.", ""]
        absent = [c.name for c in CORNERS
                  if not any(r["cell"] == cell and r["corner"] == c.name for r in compare)]
        if absent:
            out += [f"{cell} has no comparison runs at {listing(absent)}.", ""]

    out += slice_sections(record)

    # 12. Scope
    out += [
        "## 12. Scope", "",
        "The study runs the transient decks of the built cells at the six shipped corners. "
        "It does not run the diode current sweep, which has no transient, the small-signal decks "
        "of check C1, or corners outside the six. "
        "It reports what each log shows and does not look into why a run failed.",
        "",
    ]
    return "\n".join(out)


def slice_sections(record):
    """Sections 10 and 11, the slice's deck counts and every retry"""
    slice_rows, listed = record["rows"], record["retries"]
    total = {name: sum(row[name] for row in slice_rows)
             for name in ("decks", "looks", "h1_decks", "cached", "look_failures")}
    retried = sum(slice_retries(row) for row in slice_rows)
    unrun = [row for row in slice_rows if not row["h1_run"]]
    hot = [row for row in slice_rows if corners.extrapolated(row["temp"])]

    # 10. Deck counts
    method = [
        f"The automotive slice is the {slice_corners(record)} corners of "
        f"{listing(slice_files(record))}, which make study ran with the same run_job and retries "
        "as section 4.",
        "This section counts its decks, retries and failures from the budget of each table file "
        "under build/tables/, over characterisation, N1 second looks and H1.",
        "Characterisation holds the slew, capacitance and diode current decks, a second look is "
        "N1's repeat of a deck whose forward bias reaches its bound, and H1 runs one deck at each "
        "of its off-grid points.",
        "A characterisation or H1 deck that fails after its retries stops make study before the "
        "table file is written, so only the second looks, which keep a failed repeat as their "
        "result, count failures.",
        "Cached counts the decks read from build/cache/.",
    ]
    summary = [
        f"The slice ran {total['decks']} characterisation decks, {total['looks']} second looks "
        f"and {total['h1_decks']} H1 decks, {total['cached']} of them read from build/cache/, "
        f"with {plural(retried, 'retry', 'retries')} and "
        f"{plural(total['look_failures'], 'failed second look', 'failed second looks')}.",
    ]
    if retried:
        most = most_retries(slice_rows)
        summary.append(f"The most retries of one cell at one corner were {slice_retries(most)}, "
                       f"for {most['cell']} at {most['corner']}.")
    if unrun:
        summary.append(f"N1 kept {plural(len(unrun), 'cell and corner', 'cells and corners')} "
                       "out of the library, where H1 does not run and its columns read not run.")
    count_rows = []
    for row in slice_rows:
        h1 = [row["h1_decks"], row["h1_retries"]] if row["h1_run"] else ["not run", "not run"]
        count_rows.append([marked(row["corner"], row["temp"]), row["cell"], row["decks"],
                           row["retries"], row["looks"], row["look_retries"],
                           row["look_failures"], *h1, row["cached"]])
    out = [
        "## 10. Convergence of the automotive slice", "",
        " ".join(method), "",
        " ".join(summary), "",
        "The table gives the counts of each cell at each corner of the slice, with a row for "
        "every cell and corner.", "",
        table(["Corner", "Cell", "Decks", "Retries", "Second looks", "Look retries",
               "Look failures", "H1 decks", "H1 retries", "Cached"], count_rows), "",
    ]
    if hot:
        out += [extrapolation(hot), ""]

    # 11. Every retry
    out += ["## 11. Retries of the automotive slice", ""]
    if not listed:
        return out + ["No deck of the slice needed a retry.", ""]
    retry_rows = [[r["cell"], marked(r["corner"], r["temp"]), r["part"], r["arc"], r["slew"] or "",
                   r["load"] or "", r["retry"], r["after"], r["node"], "yes" if r["cached"] else "no"]
                  for r in listed]
    out += [
        "Each retry of the slice is listed by cell, corner, arc and point, with the failure before "
        "it and the node or device instance that ngspice named. Gear integration follows a "
        "\"Timestep too small\", and the window is doubled when a measure falls outside it. "
        "A deck read from build/cache/ lists the retry that it took when it was first simulated, "
        "and that retry was counted then.", "",
        table(["Cell", "Corner", "Part", "Arc", "Slew (ns)", "Load (pF)", "Retry", "After",
               "Node", "Read from cache"], retry_rows), "",
    ]
    hot = [r for r in listed if corners.extrapolated(r["temp"])]
    if hot:
        out += [extrapolation(hot), ""]
    return out


def extrapolation(marked_rows):
    hottest = max(row["temp"] for row in marked_rows)
    return (f"Corners marked * run above {corners.MODEL_TEMP_MAX} C, and "
            f"{corners.extrapolation_note(hottest)}.")


def slice_files(record):
    return [entry["file"] for entry in record["studies"]]


def slice_corners(record):
    return sum(entry["corners"] for entry in record["studies"])


# ==============================================================================
# Main
# ==============================================================================

def main():
    started = time.perf_counter()

    # Slice record first, so a missing table file fails before any run
    record = slice_record()

    commit = provenance.commit()
    changed = provenance.changed()
    header = kit.header()
    subckts = netlist.kit_subckts()
    compare_list, conditions = compare_jobs(subckts, header)
    job_list = compare_list + product_jobs(subckts, header)

    BUILD.mkdir(parents=True, exist_ok=True)
    probe = probe_itl5()
    results = jobs.run_all(run_one, job_list, "convergence", WORKERS)
    check(planned(job_list), results)

    context = {
        "commit":     commit,
        "changed":    changed,
        "header":     header,
        "probe":      probe,
        "bound":      STEP_BOUND,
        "workers":    WORKERS,
        "folder":     str(BUILD.relative_to(ROOT)),
        "wall_s":     time.perf_counter() - started,
        "conditions": conditions,
        "kit_tt_ns":  netlist.kit_transit_times()["dantenna"] * 1e9,
        "slice":      record,
    }
    (BUILD / "results.json").write_text(json.dumps({"context": context, "results": results}, indent=1))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(results, context))

    failed = [r for r in results if r["kind"] == "product" and not r["converged"]]
    for r in failed:
        print(f"convergence: product deck failed: {r['corner']} {r['cell']} {r['deck']}: "
              f"{r['failure'] or r['error']}", file=sys.stderr)
    print(f"convergence: wrote {REPORT.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
