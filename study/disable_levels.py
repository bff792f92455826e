# ------------------------------------------------------------------------------
# study/disable_levels.py  Share of held current at the kit's disable delay
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from slipr import arcs, characterise, corners, decks, jobs, kit, netlist, provenance, spice
from slipr.markdown import table
from slipr.checks import disable_delay, kit_median

ROOT        = Path(__file__).resolve().parent.parent
BUILD       = ROOT / "build" / "study" / "disable_levels"
REPORT      = ROOT / "runs" / "disable_levels.md"
COMMAND     = "python3 study/disable_levels.py"
WORKERS     = 2

CELLS       = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA")
TIMING_TYPE = disable_delay.TIMING_TYPE
SHARES_PCT  = (10, 20, 30, 40, 50, 60, 70, 80, 90)
PS_PER_NS   = 1000.0

# Table of each edge and the pad's move
EDGES = {
    "rise": ("cell_rise", "low to Z"),
    "fall": ("cell_fall", "high to Z"),
}


class StudyError(RuntimeError):
    """A deck, run or kit table the study can't use."""


# ==============================================================================
# Deck
# ==============================================================================

def share_name(edge, pct):
    """Held current share, as a deck variable"""
    return f"share_{pct}_{edge}"


def level_name(edge, pct):
    """Time to one share, as a measure"""
    return f"level_{pct}_{edge}"


def level_names(edge):
    return [level_name(edge, pct) for pct in SHARES_PCT]


def anchor(lines, start):
    """Index of the one line that starts so"""
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise StudyError(f"disable deck has {len(found)} lines starting {start!r}, not one")
    return found[0]


def share_line(lines, edge, name, pct):
    """Current expression of one of the deck's own share lines"""
    index = anchor(lines, f"let {name}_{edge} = ")
    match = re.fullmatch(rf"let {name}_{edge} = (\S+) \* (.+)", lines[index])
    if not match or abs(float(match.group(1)) * 100.0 - pct) > 1e-9:
        raise StudyError(f"disable deck line {lines[index]!r} is not {pct}% of a current")
    return index, match.group(2)


def add_levels(deck):
    """Disable deck with the time to every share of both edges"""
    lines = deck.splitlines()
    inserts = {}
    for edge in EDGES:
        _, current = share_line(lines, edge, "tenth", SHARES_PCT[0])
        let_at, _ = share_line(lines, edge, "ninety", SHARES_PCT[-1])
        set_at = anchor(lines, f"set ninety_{edge} = ")
        meas_at = anchor(lines, f"meas tran delay_{edge} ")

        # The delay measure with its target moved to each share
        target = f"val=$tenth_{edge} "
        delay = lines[meas_at]
        if delay.count(target) != 1:
            raise StudyError(f"disable deck line {delay!r} does not target $tenth_{edge} once")
        variables = {SHARES_PCT[0]: f"tenth_{edge}", SHARES_PCT[-1]: f"ninety_{edge}"}
        middle = SHARES_PCT[1:-1]
        variables.update({pct: share_name(edge, pct) for pct in middle})

        inserts[let_at] = [f"let {share_name(edge, pct)} = {pct / 100:g} * {current}"
                           for pct in middle]
        inserts[set_at] = [f'set {share_name(edge, pct)} = "$&{share_name(edge, pct)}"'
                           for pct in middle]
        inserts[meas_at] = [delay.replace(f"delay_{edge} ", f"{level_name(edge, pct)} ", 1)
                                 .replace(target, f"val=${variables[pct]} ")
                            for pct in SHARES_PCT]
    out = []
    for index, line in enumerate(lines):
        out += [line] + inserts.get(index, [])
    return "\n".join(out) + ("\n" if deck.endswith("\n") else "")


def levelled_deck(plan, arc, slew, corner, header, diodes, window_scale=1.0, method="trap"):
    """The product's disable deck with the share measures added"""
    deck, required, forward, pairs = decks.disable_deck(plan, arc, slew, corner, header, diodes,
                                                        window_scale=window_scale, method=method)
    added = [name for edge in EDGES for name in level_names(edge)]
    return add_levels(deck), list(required) + added, forward, pairs


# ==============================================================================
# Runs
# ==============================================================================

def disable_arc(plan):
    arc = disable_delay.disable_arc(plan)
    if arc is None:
        raise StudyError(f"{plan.cell} has no {TIMING_TYPE} arc")
    return arc


def kit_corner_list():
    """Project and kit name of each shipped corner"""
    return [(corners.Corner(*values).name, name) for name, values in corners.KIT_CORNERS.items()]


def study_jobs(build=BUILD):
    """One job a cell, shipped corner and slew"""
    header = kit.header()
    subckts = netlist.kit_subckts()
    entries = []
    for cell in CELLS:
        plan = arcs.plan(cell)
        arc = disable_arc(plan)
        files = {"dut.sp": netlist.render(cell, subckts)}
        diodes = netlist.diodes(cell, subckts)
        for corner_name, kit_corner in kit_corner_list():
            corner = corners.parse(corner_name)
            for index, slew in enumerate(arc.slews):
                _, required, _, _ = levelled_deck(plan, arc, slew, corner, header, diodes)
                name = f"{cell} {corner_name} slew {slew:g}"
                job = {
                    "name": name, "points": characterise.deck_points(arc),
                    "folder": str(Path(build) / "runs" / corner_name / cell / f"slew{index}"),
                    "files": files, "required": required, "keep": False,
                    "make": characterise._Maker(levelled_deck, plan, arc, slew, corner,
                                                header, diodes),
                }
                entries.append({"job": job, "cell": cell, "corner": corner_name,
                                "kit_corner": kit_corner, "slew": slew, "index": index})
    return entries


def attempt(job):
    """run_job, with a failed run kept as its error"""
    started = time.perf_counter()
    try:
        result = characterise.run_job(job)

        # The product's check of the held currents' signs
        characterise.disable_row(result, 1, job["folder"])
    except spice.SpiceError as error:
        return {"_error": error.reason, "_seconds": time.perf_counter() - started,
                "_attempts": max(len(error.attempts), 1),
                "_retries": characterise.retry_lines(error.attempts)}
    return result


def level_times(result, edge, name):
    """Time in ns to each share of one edge"""
    missing = [level for level in level_names(edge) if level not in result]
    if missing:
        raise StudyError(f"{name}: results lack {', '.join(missing)}")
    return [result[level] * 1e9 for level in level_names(edge)]


def record_of(entry, result):
    """Measured times of one run, or its error"""
    record = {key: entry[key] for key in ("cell", "corner", "kit_corner", "slew", "index")}
    record.update(name=entry["job"]["name"], seconds=result["_seconds"],
                  attempts=result["_attempts"], retries=result["_retries"],
                  error=result.get("_error"), edges=None)
    if record["error"] is None:
        record["edges"] = {}
        for edge in EDGES:
            for key in (f"delay_{edge}", f"slew_{edge}"):
                if key not in result:
                    raise StudyError(f"{record['name']}: results lack {key}")
            record["edges"][edge] = {"times": level_times(result, edge, record["name"]),
                                     "delay": result[f"delay_{edge}"] * 1e9,
                                     "fall": result[f"slew_{edge}"] * 1e9}
    return record


# ==============================================================================
# Kit values
# ==============================================================================

def kit_values(cell, kit_corner, slews):
    """Kit delay of each edge and slew at the first load, with its spread along load"""
    out = {}
    for edge, (kind, _) in EDGES.items():
        index_1, _, values = kit.kit_table(cell, "pad", "c2p_en", kind, kit_corner,
                                           timing_type=TIMING_TYPE)
        if len(index_1) != len(slews) or not np.allclose(index_1, slews, rtol=0, atol=1e-9):
            raise StudyError(f"{cell} {kit_corner} {kind}: kit slews {list(index_1)} are not "
                             f"the arc's {list(slews)}")
        out[edge] = {"values": [float(v) for v in values[:, 0]],
                     "spread_ps": float(np.ptp(values, axis=1).max()) * PS_PER_NS}
    return out


# ==============================================================================
# Shares
# ==============================================================================

def crossing(times, kit_ns):
    """Share where the measured time equals the kit's, or None outside the span"""
    steps = np.diff(times)
    if not (np.all(steps >= 0) or np.all(steps <= 0)):
        raise StudyError(f"times {', '.join(f'{t:.4f}' for t in times)} ns at the shares "
                         "are not in order")
    if not min(times) <= kit_ns <= max(times):
        return None
    pairs = list(zip(SHARES_PCT, times))
    for (share_0, time_0), (share_1, time_1) in zip(pairs, pairs[1:]):
        if min(time_0, time_1) <= kit_ns <= max(time_0, time_1):
            if time_1 == time_0:
                return float(share_0)
            return share_0 + (share_1 - share_0) * (kit_ns - time_0) / (time_1 - time_0)
    raise StudyError(f"kit value {kit_ns} ns lies in no neighbouring pair of shares")


def outside(times, kit_ns):
    """Where a kit value outside the span lies"""
    if kit_ns < min(times):
        return f"before the {SHARES_PCT[int(np.argmin(times))]}% point"
    return f"after the {SHARES_PCT[int(np.argmax(times))]}% point"


def extremes(values):
    """Least and greatest, None left out"""
    found = [v for v in values if v is not None]
    if not found:
        return None, None
    return min(found), max(found)


def straight_fall(offsets_ns, falls_ns):
    """K1's share of the held current on a current falling straight"""
    fall = float(np.median(falls_ns))
    if not fall > 0:
        raise StudyError(f"median fall time {fall} ns is not positive")
    return kit_median.straight_fall_pct(float(np.median(offsets_ns)), fall)


def slew_rows(records, kit):
    """Kit value, times and share of each run and edge"""
    rows = []
    for record in records:
        values = kit[(record["cell"], record["kit_corner"])]
        for edge in EDGES:
            kit_ns = values[edge]["values"][record["index"]]
            row = {key: record[key] for key in ("cell", "corner", "slew", "name")}
            row.update(edge=edge, kit=kit_ns, failed=record["error"] is not None)
            if not row["failed"]:
                measured = record["edges"][edge]
                try:
                    share = crossing(measured["times"], kit_ns)
                except StudyError as error:
                    raise StudyError(f"{record['name']} {edge}: {error}") from error
                row.update(times=measured["times"], share=share,
                           outside=None if share is not None else outside(measured["times"], kit_ns),
                           offset_ps=(measured["delay"] - kit_ns) * PS_PER_NS,
                           offset_ns=measured["delay"] - kit_ns, fall=measured["fall"])
            rows.append(row)
    return rows


def summary(rows):
    """Shares, offsets and K1's estimate per cell, corner and edge"""
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["corner"], row["edge"]), []).append(row)
    out = []
    for (cell, corner, edge), group in groups.items():
        done = [r for r in group if not r["failed"]]
        least, greatest = extremes([r["share"] for r in done])
        found = [r["share"] for r in done if r["share"] is not None]
        offsets = [r["offset_ps"] for r in done]
        entry = {"cell": cell, "corner": corner, "edge": edge, "slews": len(group),
                 "failed": len(group) - len(done), "least": least, "greatest": greatest,
                 "median": float(np.median(found)) if found else None,
                 "outside": [r for r in done if r["share"] is None],
                 "offset_least": min(offsets) if offsets else None,
                 "offset_greatest": max(offsets) if offsets else None,
                 "offset_median": float(np.median(offsets)) if offsets else None,
                 "fall_median": None, "estimate": None}
        if done:
            falls = [r["fall"] for r in done]
            entry["fall_median"] = float(np.median(falls))
            entry["estimate"] = straight_fall([r["offset_ns"] for r in done], falls)
        out.append(entry)
    return out


# ==============================================================================
# Report
# ==============================================================================

def pct(value):
    return "none" if value is None else f"{value:.1f}"


def ps(value):
    return "none" if value is None else f"{value:+.0f}"


def estimate_gap(entry):
    """Straight-fall estimate less the median direct share, in points"""
    if entry["estimate"] is None or entry["median"] is None:
        return None
    return entry["estimate"] - entry["median"]


def within(entry):
    if entry["estimate"] is None or entry["least"] is None:
        return "none"
    return "yes" if entry["least"] <= entry["estimate"] <= entry["greatest"] else "no"


def gap_text(gaps):
    """Straight-fall estimate against the direct shares, in words"""
    least, greatest = min(gaps), max(gaps)
    if greatest < 0:
        return f"{-greatest:.1f} to {-least:.1f} points below"
    if least > 0:
        return f"{least:.1f} to {greatest:.1f} points above"
    return f"{least:+.1f} to {greatest:+.1f} points from"


def span(values, unit):
    least, greatest = min(values), max(values)
    if least == greatest:
        return f"{least:.1f}{unit}"
    return f"{least:.1f}{unit} to {greatest:.1f}{unit}"


def findings(entries):
    """Direct shares and the estimate of each cell and edge, in sentences"""
    out = []
    for cell in CELLS:
        for edge in EDGES:
            kind, move = EDGES[edge]
            chosen = [e for e in entries if (e["cell"], e["edge"]) == (cell, edge)]
            inside = [e for e in chosen if e["least"] is not None]
            text = [f"For {cell} the kit's {kind} ({move})"]
            if inside:
                least, _ = extremes([e["least"] for e in inside])
                _, greatest = extremes([e["greatest"] for e in inside])
                text[0] += (f" lands between {least:.1f}% and {greatest:.1f}% of the held "
                            "current wherever a share is found.")
            else:
                text[0] += " has no share at any corner."

            # Corners whose every slew lies on one side
            whole, part = {}, []
            for e in chosen:
                sides = sorted({r["outside"] for r in e["outside"]})
                if len(e["outside"]) == e["slews"] - e["failed"] and len(sides) == 1:
                    whole.setdefault(sides[0], []).append(e["corner"])
                elif e["outside"]:
                    part.append(f"At {e['corner']} it lies {' or '.join(sides)} at "
                                f"{len(e['outside'])} of {e['slews'] - e['failed']} slews.")
            for side, names in whole.items():
                where = (f"all {len(chosen)} corners" if len(names) == len(chosen)
                         else ", ".join(names))
                text.append(f"At every slew of {where} it lies {side}.")
            text += part

            gaps = [g for g in (estimate_gap(e) for e in inside) if g is not None]
            if gaps:
                text.append(f"The straight-fall estimate lies {gap_text(gaps)} the median "
                            "direct share of each corner.")
            low = [e["estimate"] for e in chosen if e["least"] is None and e["estimate"] is not None]
            if low:
                text.append(f"Where no share is found, the estimate is {span(low, '%')}.")
            out += [" ".join(text), ""]
    return out


def report(records, rows, entries, kit, context):
    shares = ", ".join(f"{p}%" for p in SHARES_PCT)
    failed = [r for r in records if r["error"] is not None]
    retried = [r for r in records if r["retries"]]
    upper, lower = kit_median.DISABLE_LEVELS_PCT
    out = [
        "# Held current share at the kit's disable delay",
        "",
        f"This file is written by `{COMMAND}` from its own runs.",
        "",
        "## 1. Design",
        "",
        f"The study runs the product's disable deck of {' and '.join(CELLS)} at the six corners "
        "that the kit ships, at every slew of the disable arc's grid. Each deck is the one that "
        "`slipr lib` runs, with the product's step rule, retries and one ngspice thread. "
        "The study adds to it, for both edges, the time from c2p_en's 50% crossing to the driver "
        f"current reaching {shares} of its held value. The 10% time is the product's delay.",
        "",
        "For each run and edge the kit's delay at the same slew is taken from the kit's table at "
        "its first load, since the kit's disable values are flat along load. The share where the "
        "measured time equals the kit's is found by linear interpolation between neighbouring "
        f"shares. A kit value outside the times of the {SHARES_PCT[0]}% to {SHARES_PCT[-1]}% "
        "points has no share, and the report says on which side it lies.",
        "",
        "K1 prints a straight-fall estimate of the same share, as if the current fell straight "
        f"from {upper:g}% to {lower:g}%. Here it is {lower:g} + {upper - lower:g} times the median "
        "over slews of our 10% delay less the kit's, over the median over slews of our "
        f"{upper:g}% to {lower:g}% fall time. The study sets it beside the share found directly.",
        "",
        "The edges are named as below.",
        "",
        table(["Edge", "Kit table", "Pad"], [[edge, kind, move] for edge, (kind, move) in EDGES.items()]),
        "",
        "## 2. Run",
        "",
        "The table names the run that wrote this file.",
        "",
        table(["Item", "Value"], [
            ["Command", f"`{COMMAND}`"],
            ["Commit", context["commit"]],
            ["Uncommitted changes", ", ".join(context["changed"]) or "none"],
            ["ngspice", context["ngspice"]],
            ["Workers", f"{context['workers']} of the machine's {context['cores']} cores, "
                        "one ngspice thread each"],
            ["Decks", len(records)],
            ["Runs", f"{context['runs']}, two transients a deck"],
            ["Attempts", sum(r["attempts"] for r in records)],
            ["Core-seconds", f"{sum(r['seconds'] for r in records):.1f}"],
            ["Wall time", f"{context['wall_s']:.1f} s"],
        ] + ([["Report written again from the saved results at", context["rewritten"]]]
             if context.get("rewritten") else [])),
        "",
    ]
    if failed:
        out += ["The runs below failed after their retries and have no values.", ""]
        out += [f"- {r['name']}: `{r['error']}`" for r in failed]
    else:
        out.append("No run failed.")
    out.append("")
    if retried:
        out += ["The runs below were retried.", ""]
        out += [f"- {r['name']}: {retry}" for r in retried for retry in r["retries"]]
    else:
        out.append("Every run finished at its first attempt.")
    out.append("")

    # Shares
    out += [
        "## 3. Share at the kit's delay",
        "",
        "The table gives, for each cell, corner and edge, the least and greatest share of the "
        "held current at which our time equals the kit's delay, over the slews, in percent. "
        "It gives the slews whose kit value lies outside the measured span and our 10% delay "
        "less the kit's, least and greatest over the slews, in ps.",
        "",
        table(["Cell", "Corner", "Edge", "Least share", "Greatest share", "Slews outside",
               "Failed", "10% less kit, least", "10% less kit, greatest"],
              [[e["cell"], e["corner"], e["edge"], pct(e["least"]), pct(e["greatest"]),
                len(e["outside"]), e["failed"], ps(e["offset_least"]), ps(e["offset_greatest"])]
               for e in entries]),
        "",
    ]
    beyond = [e for e in entries if e["outside"]]
    if beyond:
        out += ["The kit values below lie outside the measured span and have no share. "
                "Section 5 gives them slew by slew.", ""]
        out += [f"- {e['cell']} at {e['corner']}, {e['edge']} edge, {len(e['outside'])} of "
                f"{e['slews'] - e['failed']} slews "
                + " or ".join(sorted({r['outside'] for r in e['outside']})) for e in beyond]
    else:
        out.append("Every kit value lies inside the measured span.")
    out += [""]

    # Straight-fall estimate
    out += [
        "## 4. Straight-fall estimate",
        "",
        "The table sets K1's straight-fall estimate beside the median of the shares found "
        "directly, with their difference in percentage points and whether the estimate lies "
        "between the least and greatest direct share. The median 10% delay less the kit's and "
        "the median fall time are those the estimate is made of.",
        "",
        table(["Cell", "Corner", "Edge", "10% less kit (ps)", "Fall 90-10 (ps)", "Estimate",
               "Direct median", "Estimate less direct", "Within direct range"],
              [[e["cell"], e["corner"], e["edge"], ps(e["offset_median"]),
                "none" if e["fall_median"] is None else f"{e['fall_median'] * PS_PER_NS:.0f}",
                pct(e["estimate"]), pct(e["median"]),
                "none" if estimate_gap(e) is None else f"{estimate_gap(e):+.1f}", within(e)]
               for e in entries]),
        "",
    ]
    if any(e["estimate"] is not None and e["estimate"] < SHARES_PCT[0] for e in entries):
        out += [f"An estimate below {SHARES_PCT[0]}% places the kit's value after our "
                f"{SHARES_PCT[0]}% point, where the study finds no share.", ""]

    # Times per slew
    out += [
        "## 5. Times per slew",
        "",
        "Each table gives, for one cell and corner, the kit's delay and our time to each share "
        "of the held current at every slew and edge, in ns, with the share where they meet.",
        "",
    ]
    number = 0
    for cell in CELLS:
        for corner_name, kit_corner in kit_corner_list():
            number += 1
            chosen = [r for r in rows if (r["cell"], r["corner"]) == (cell, corner_name)]
            out += [f"### 5.{number} {cell} at {corner_name}", "",
                    f"The kit's values are from its corner {kit_corner}.", ""]
            body = []
            for r in sorted(chosen, key=lambda r: (list(EDGES).index(r["edge"]), r["slew"])):
                if r["failed"]:
                    body.append([r["edge"], f"{r['slew']:g}", f"{r['kit']:.4f}"]
                                + ["failed"] * len(SHARES_PCT) + ["failed"])
                    continue
                times = dict(zip(SHARES_PCT, r["times"]))
                body.append([r["edge"], f"{r['slew']:g}", f"{r['kit']:.4f}"]
                            + [f"{times[p]:.4f}" for p in reversed(SHARES_PCT)]
                            + [pct(r["share"]) if r["share"] is not None else f"none, {r['outside']}"])
            out += [table(["Edge", "Slew (ns)", "Kit (ns)"] + [f"{p}%" for p in reversed(SHARES_PCT)]
                          + ["Share (%)"], body), ""]
    spreads = [(v[edge]["spread_ps"], cell, kit_corner, edge)
               for (cell, kit_corner), v in kit.items() for edge in EDGES]
    largest = max(spreads)
    out += [f"The kit's values change along load by at most {largest[0]:.1f} ps, in "
            f"{largest[1]} {EDGES[largest[3]][0]} at {largest[2]}.", ""]

    # Reading
    out += [
        "## 6. Reading",
        "",
    ] + findings(entries) + [
        "The study shows at what share of our driver current's held value the kit's disable "
        "delay lands, on our own decks and fixture. It does not show the kit's method, its "
        "fixture or its thresholds, and a share found here holds for our current alone.",
        "",
    ]
    return "\n".join(out)


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="disable_levels")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--again", action="store_true",
                        help="write the report again from the saved results")
    args = parser.parse_args(argv)
    saved = BUILD / "results.json"
    if args.again:
        data = json.loads(saved.read_text())
        records, context = data["records"], data["context"]
        context["rewritten"] = provenance.commit()
    else:
        context = {"commit": provenance.commit(), "changed": provenance.changed(),
                   "ngspice": provenance.ngspice_version(), "workers": args.workers,
                   "cores": len(os.sched_getaffinity(0))}
        entries = study_jobs()
        started = time.time()
        results = jobs.run_all(attempt, [e["job"] for e in entries], "disable levels", args.workers)
        context["wall_s"] = time.time() - started
        context["runs"] = sum(e["job"]["points"] for e in entries)
        records = [record_of(e, r) for e, r in zip(entries, results)]
        BUILD.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps({"context": context, "records": records}, indent=1))

    kit_tables = {}
    for r in records:
        key = (r["cell"], r["kit_corner"])
        if key not in kit_tables:
            kit_tables[key] = kit_values(r["cell"], r["kit_corner"],
                                         disable_arc(arcs.plan(r["cell"])).slews)
    rows = slew_rows(records, kit_tables)
    entries = summary(rows)
    REPORT.write_text(report(records, rows, entries, kit_tables, context))
    print(f"disable levels: wrote {REPORT.relative_to(ROOT)}")

    failed = [r["name"] for r in records if r["error"] is not None]
    for name in failed:
        print(f"disable levels: run failed: {name}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
