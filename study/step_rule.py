# ------------------------------------------------------------------------------
# study/step_rule.py  Transient step rules against a 1 ps reference
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import json
import re
import sys
import time
from pathlib import Path

from slipr import arcs, characterise, corners, jobs, kit, netlist, provenance, spice
from slipr.decks import stimulus

ROOT      = Path(__file__).resolve().parent.parent
BUILD     = ROOT / "build" / "study" / "step_rule"
REPORT    = ROOT / "runs" / "step_rule.md"
COMMAND   = "python3 study/step_rule.py"
WORKERS   = 4

BOUND_PCT     = 0.2
REFERENCE_NS  = 1e-3
LADDER_NS     = (0.002, 0.005, 0.01, 0.02, 0.05)
RAMP_STEPS    = 4.0
EDGE_STEPS    = 4.0
TIGHT_RELTOL  = 1e-4
TYPICAL       = corners.DEFAULT

_TRAN   = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)
_RELTOL = re.compile(r"^option reltol=\S+\n", re.M)


class StudyError(RuntimeError):
    """A study result that is missing, doubled or garbled."""


# ==============================================================================
# Rules
# ==============================================================================

def ramp_step(ramp, transition, edge):
    """Ramp and output transition bounds"""
    return max(stimulus.MIN_STEP_NS,
               min(ramp / RAMP_STEPS, transition / stimulus.TRANSITION_STEPS))


def transition_step(ramp, transition, edge):
    """Output transition bound alone"""
    return max(stimulus.MIN_STEP_NS, transition / stimulus.TRANSITION_STEPS)


def edge_step(ramp, transition, edge):
    """Output transition bound, capped by the unloaded edge"""
    # The predriver switches in about the unloaded edge at every load, so a
    # bound by the loaded transition alone lets the step outgrow it
    return max(stimulus.MIN_STEP_NS,
               min(transition / stimulus.TRANSITION_STEPS, edge / EDGE_STEPS))


def fixed_step(size):
    return lambda ramp, transition, edge: size


def product_rule(cell):
    """Rule of the product's timing decks for one cell"""
    return "ramp" if cell in stimulus.RAMP_RULE_CELLS else "edge, reltol"


def product_step(plan, ramp, transition):
    """The product's own step, which guards the line order"""
    return stimulus.timing_step_ns(plan, ramp, transition)


# Step function and extra option lines of each rule
RULES = {
    "ramp":             (ramp_step, ()),
    "transition":       (transition_step, ()),
    "edge":             (edge_step, ()),
    "edge, reltol":     (edge_step, (f"option reltol={TIGHT_RELTOL:g}",)),
    "reference":        (fixed_step(REFERENCE_NS), ()),
}
RULES.update({f"fixed {size * 1e3:g} ps": (fixed_step(size), ()) for size in LADDER_NS})

RULE_TEXT = {
    "ramp":         "min(ramp / 4, transition / 40), the rule of the decks before this study",
    "transition":   "transition / 40, the ramp bound dropped",
    "edge":         "min(transition / 40, unloaded edge / 4), the ramp bound dropped",
    "edge, reltol": f"as edge, with reltol {TIGHT_RELTOL:g} against ngspice's default of 0.001",
    "reference":    "1 ps",
}
RULE_TEXT.update({f"fixed {size * 1e3:g} ps": f"{size * 1e3:g} ps" for size in LADDER_NS})
RULE_ORDER = ("ramp", "transition", "edge", "edge, reltol")


# ==============================================================================
# Points
# ==============================================================================

def middle(values):
    return float(values[len(values) // 2])


def point_sets():
    """Named sets of cell, corner, arc, slews and loads"""
    out = []

    # Middle grid point of the convergence study's pads at the shipped corners
    for cell in ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"):
        arc = arcs.plan(cell).arcs[0]
        for name, values in corners.KIT_CORNERS.items():
            corner = corners.Corner(*values)
            out.append(("middle", cell, corner.name, arc.key, [middle(arc.slews)], [middle(arc.loads)]))

    # Whole typical table of sg13g2_IOPadOut4mA
    arc = arcs.plan("sg13g2_IOPadOut4mA").arcs[0]
    out.append(("table", "sg13g2_IOPadOut4mA", TYPICAL, arc.key, list(arc.slews), list(arc.loads)))

    # Points that stopped ngspice before
    out.append(("stopped", "sg13g2_IOPadOut4mA", "ff_1p65V_3p60V_m40C", arc.key, [0.64], [1.0, 2.0]))
    arc = arcs.plan("sg13g2_IOPadIn").arcs[0]
    out.append(("stopped", "sg13g2_IOPadIn", "ss_1p08V_3p00V_125C", arc.key, [3.5], list(arc.loads)))

    # Largest load of sg13g2_IOPadOut30mA at the slow corner, every slew
    arc = arcs.plan("sg13g2_IOPadOut30mA").arcs[0]
    out.append(("slews", "sg13g2_IOPadOut30mA", "ss_1p08V_3p00V_125C", arc.key,
                list(arc.slews), [max(arc.loads)]))

    # Three-state pads, first and middle slew at the middle load
    for cell in ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"):
        for arc in arcs.plan(cell).arcs:
            slews = sorted({float(arc.slews[0]), middle(arc.slews)})
            out.append(("three-state", cell, TYPICAL, arc.key, slews, [middle(arc.loads)]))
    return out


def narrowed_arc(cell, key, slews, loads):
    plan = arcs.plan(cell)
    found = [arc for arc in plan.arcs if arc.key == key]
    if len(found) != 1:
        raise StudyError(f"{cell} has no single arc {key}")
    arc = dataclasses.replace(found[0], slews=list(slews), loads=list(loads))
    return dataclasses.replace(plan, arcs=[arc], pins=[]), arc


# ==============================================================================
# Decks
# ==============================================================================

def step_inputs(plan, arc, slew, header):
    """Ramp, transition and unloaded edge behind each tran line of a deck"""
    sized = stimulus.sized(plan, arc)
    edge = sized.edge_ns
    if arc.timing_type == "combinational":
        ramp = min(stimulus.ramps_ns(slew, header))
        return [(ramp, stimulus.transition_ns(sized, load), edge) for load in arc.loads]
    if arc.timing_type == "three_state_enable":
        ramp = stimulus.ramp_ns(slew, header, "rise")
        return [(ramp, stimulus.transition_ns(sized, load), edge)
                for load in arc.loads for _ in range(2)]
    if arc.timing_type == "three_state_disable":
        ramp = stimulus.ramp_ns(slew, header, "fall")
        return [(ramp, stimulus.transition_ns(sized, 0.0), edge)] * 2
    raise StudyError(f"no step inputs for timing type {arc.timing_type}")


class RuleMaker:
    """Product deck with each tran line's largest step set by a rule"""

    def __init__(self, make, rule, inputs, plan):
        self.make, self.rule, self.inputs, self.plan = make, rule, inputs, plan

    def __call__(self, window_scale=1.0, method="trap"):
        deck = self.make(window_scale=window_scale, method=method)
        found = _TRAN.findall(deck)
        if len(found) != len(self.inputs):
            raise StudyError(f"deck has {len(found)} tran lines for {len(self.inputs)} step inputs")

        # The product's own step at each line guards the line order
        for (_, _, largest), (ramp, transition, edge) in zip(found, self.inputs):
            expected = product_step(self.plan, ramp, transition) * 1e-9
            if abs(float(largest) - expected) > 1e-6 * expected:
                raise StudyError(f"tran step {largest} where the product rule gives {expected:.6e}")

        function, options = RULES[self.rule]
        steps = iter(function(*values) for values in self.inputs)

        def replace(match):
            step = next(steps)
            return stimulus.tran_line(step, float(match.group(2)) * 1e9)

        deck = _TRAN.sub(replace, deck)

        # Product's own tolerance out, the rule's in
        deck = _RELTOL.sub("", deck)
        method = f"option method={method}"
        if deck.count(method) != 1:
            raise StudyError(f"deck has {deck.count(method)} lines '{method}'")
        return deck.replace(method, "\n".join((method,) + options))


def study_jobs(header):
    """One job a deck and rule, rules side by side"""
    subckts = netlist.kit_subckts()
    rendered, job_list = {}, []
    for index, (group, cell, corner_name, key, slews, loads) in enumerate(point_sets()):
        plan, arc = narrowed_arc(cell, key, slews, loads)
        corner = corners.parse(corner_name)
        if cell not in rendered:
            rendered[cell] = ({"dut.sp": netlist.render(cell, subckts)}, netlist.diodes(cell, subckts))
        files, diodes = rendered[cell]
        for rule in RULES:
            folder = BUILD / "runs" / f"set{index}" / rule.replace(" ", "_")
            work, meta, _ = characterise.transient_jobs(plan, corner, header, diodes, files, folder)
            for job, item in zip(work, meta):
                slew = arc.slews[item[2]]
                job["make"] = RuleMaker(job["make"], rule, step_inputs(plan, arc, slew, header),
                                        stimulus.sized(plan, arc))
                job["name"] = f"{rule} {cell} {corner_name} {key} slew {slew:g}"
                job_list.append({"job": job, "group": group, "cell": cell, "corner": corner_name,
                                 "arc": key, "timing_type": arc.timing_type, "slew": slew,
                                 "loads": list(arc.loads), "rule": rule})
    # Interleaved by deck, so the rules share the machine's load alike
    return sorted(job_list, key=lambda entry: (entry["cell"], entry["corner"], entry["arc"],
                                               entry["slew"], list(RULES).index(entry["rule"])))


def attempt(job):
    """run_job, with a failed run kept as a result"""
    started = time.perf_counter()
    try:
        return characterise.run_job(job)
    except spice.SpiceError as error:
        return {"_error": error.reason, "_seconds": time.perf_counter() - started}


# ==============================================================================
# Results
# ==============================================================================

def table_values(entry, result, derate):
    """Measured table values of one deck, keyed by kind, slew and load"""
    count = len(entry["loads"])
    if entry["timing_type"] == "three_state_disable":
        rows = characterise.disable_row(result, 1, entry["job"]["folder"], derate)
        loads = [entry["loads"][0]]
    else:
        rows = characterise.slew_row(result, count, derate)
        loads = entry["loads"]
    out = {}
    for kind, values in rows.items():
        for load, value in zip(loads, values):
            out[f"{kind} {entry['slew']:g} {load:g}"] = value
    return out


def collect(entries, results, derate):
    """Records of every deck and rule"""
    records = []
    for entry, result in zip(entries, results):
        record = {k: entry[k] for k in ("group", "cell", "corner", "arc", "timing_type",
                                        "slew", "loads", "rule")}
        record["points"] = entry["job"]["points"]
        record["seconds"] = result["_seconds"]
        if "_error" in result:
            record.update(error=result["_error"], values=None, retries=[])
        else:
            record.update(error=None, values=table_values(entry, result, derate),
                          retries=result["_retries"])
        records.append(record)
    return records


def deck_key(record):
    return (record["group"], record["cell"], record["corner"], record["arc"], record["slew"])


def differences(records):
    """Each rule's values against the reference, per value"""
    reference = {deck_key(r): r for r in records if r["rule"] == "reference"}
    out = []
    for record in records:
        if record["rule"] == "reference":
            continue
        ref = reference.get(deck_key(record))
        if ref is None:
            raise StudyError(f"no reference run for {deck_key(record)}")
        if ref["values"] is None or record["values"] is None:
            continue
        if set(ref["values"]) != set(record["values"]):
            raise StudyError(f"values of {deck_key(record)} differ in name from the reference")
        for name, value in record["values"].items():
            base = ref["values"][name]
            out.append({"rule": record["rule"], "group": record["group"], "cell": record["cell"],
                        "corner": record["corner"], "arc": record["arc"], "value": name,
                        "reference_ns": base, "rule_ns": value,
                        "ps": (value - base) * 1e3,
                        "pct": 100.0 * (value - base) / abs(base) if base else float("inf")})
    return out


def worst(rows):
    """Largest difference in size, by percent"""
    if not rows:
        raise StudyError("no differences to judge")
    return max(rows, key=lambda row: abs(row["pct"]))


def cost(records, rule):
    """Core-seconds per table point of one rule"""
    chosen = [r for r in records if r["rule"] == rule]
    points = sum(r["points"] for r in chosen)
    if not points:
        raise StudyError(f"no runs of rule {rule}")
    return sum(r["seconds"] for r in chosen) / points


def same_accuracy_step(diffs, rule):
    """Largest fixed step of the ladder whose worst difference is no larger than the rule's"""
    target = abs(worst([d for d in diffs if d["rule"] == rule])["pct"])
    fitting = [size for size in LADDER_NS
               if abs(worst([d for d in diffs if d["rule"] == f"fixed {size * 1e3:g} ps"])["pct"]) <= target]
    return max(fitting) if fitting else None


def within_bound(records, diffs, bound=BOUND_PCT):
    """Rules whose every value is within the bound and every deck converged"""
    out = []
    for rule in RULE_ORDER:
        chosen = [d for d in diffs if d["rule"] == rule]
        failed = any(r["error"] for r in records if r["rule"] == rule)
        if chosen and not failed and all(abs(d["pct"]) <= bound for d in chosen):
            out.append(rule)
    return out


# ==============================================================================
# Report
# ==============================================================================

def fmt_value(name):
    kind, slew, load = name.split()
    return f"{kind} at {slew} ns, {load} pF"


def report(context, records, diffs):
    rules = [r for r in RULES if r != "reference"]
    lines = [
        "# Transient step rules against a 1 ps reference",
        "",
        "This file is written by `study/step_rule.py` from its own runs.",
        "",
        "## 1. Design",
        "",
        "Each product deck bounds its largest transient step. The study renders the product's "
        "decks at a set of points and runs each one side by side under several step rules, "
        "changing only the largest step of each `tran` line and, for one rule, the relative "
        "tolerance of ngspice's error estimate. The product's retries "
        "(gear integration, a longer window) apply to every rule and are counted. ngspice has "
        "no fixed-step mode, so the reference and the fixed-step ladder set the largest step and "
        "the print step, and ngspice still cuts its step at breakpoints and on its own error "
        "estimate. Each table value of each rule is compared with the reference value of the same "
        "deck. The difference in percent is taken of the reference value.",
        "",
        "The rules are listed below. The ramp is the full input ramp, the transition is the "
        "product's estimate of the output transition at the load, and the unloaded edge is the "
        "cell's drive estimate at no load. Every rule keeps the product's floor of 1 ps.",
        "",
        "| Rule | Largest step |",
        "|------|--------------|",
    ]
    lines += [f"| {rule} | {RULE_TEXT[rule]} |" for rule in RULES]
    lines += [
        "",
        "## 2. Run",
        "",
        "The table names the run that wrote this file.",
        "",
        "| Item | Value |",
        "|------|-------|",
        f"| Command | `{context['command']}` |",
        f"| Commit | {context['commit']} |",
        f"| ngspice | {context['ngspice']} |",
        f"| Workers | {context['workers']}, one ngspice thread each |",
        f"| Decks | {context['decks']} |",
        f"| Wall time | {context['wall_s']:.1f} s |",
        f"| Core-seconds | {context['core_s']:.1f} |",
    ]
    if context["changed"]:
        lines.append(f"| Files changed from the commit | {', '.join(context['changed'])} |")
    if context.get("rewritten"):
        lines.append(f"| Report written again from the saved results at | {context['rewritten']} |")
    lines += [
        "",
        "## 3. Points",
        "",
        "The sets of points are listed below. A deck serves one arc at one slew and its loads.",
        "",
        "| Set | Cell | Corner | Arc | Slews (ns) | Loads (pF) |",
        "|-----|------|--------|-----|------------|------------|",
    ]
    for group, cell, corner, key, slews, loads in point_sets():
        lines.append(f"| {group} | {cell} | {corner} | {key} | {' '.join(f'{s:g}' for s in slews)} "
                     f"| {' '.join(f'{l:g}' for l in loads)} |")

    # Cost and worst difference per rule
    lines += [
        "",
        "## 4. Rules side by side",
        "",
        "The table gives each rule's core-seconds per table point over all sets, its largest "
        "difference from the reference, and where that lies. The reference took "
        f"{cost(records, 'reference'):.3f} core-seconds per point.",
        "",
        "| Rule | Core-s per point | Failed decks | Retries | Largest difference (%) | ps | At |",
        "|------|------------------|--------------|---------|------------------------|----|----|",
    ]
    for rule in rules:
        chosen = [d for d in diffs if d["rule"] == rule]
        failed = sum(1 for r in records if r["rule"] == rule and r["error"])
        retried = sum(len(r["retries"]) for r in records if r["rule"] == rule)
        top = worst(chosen)
        lines.append(f"| {rule} | {cost(records, rule):.3f} | {failed} | {retried} | {top['pct']:+.3f} "
                     f"| {top['ps']:+.1f} | {top['cell']} {top['corner']} {top['arc']}, "
                     f"{fmt_value(top['value'])} |")

    # Worst per set and rule
    lines += [
        "",
        "## 5. Largest difference per set",
        "",
        "The table gives the largest difference from the reference in each set of points, by "
        "rule, in percent, with the core-seconds per point of the set.",
        "",
        "| Set | Cell | Rule | Core-s per point | Largest difference (%) | ps | At |",
        "|-----|------|------|------------------|------------------------|----|----|",
    ]
    groups = sorted({(d["group"], d["cell"]) for d in diffs})
    for group, cell in groups:
        for rule in RULE_ORDER:
            chosen = [d for d in diffs if d["rule"] == rule and d["group"] == group and d["cell"] == cell]
            part = [r for r in records if r["rule"] == rule and r["group"] == group and r["cell"] == cell]
            per_point = sum(r["seconds"] for r in part) / sum(r["points"] for r in part)
            if not chosen:
                lines.append(f"| {group} | {cell} | {rule} | {per_point:.3f} | no converged pair | | |")
                continue
            top = worst(chosen)
            lines.append(f"| {group} | {cell} | {rule} | {per_point:.3f} | {top['pct']:+.3f} | "
                         f"{top['ps']:+.1f} | {top['corner']} {top['arc']}, {fmt_value(top['value'])} |")

    # sg13g2_IOPadOut4mA cell_fall at large loads
    lines += [
        "",
        "## 6. sg13g2_IOPadOut4mA cell_fall at large loads",
        "",
        f"The table gives cell_fall of sg13g2_IOPadOut4mA at {TYPICAL} in ns at 7 and 10 pF, "
        "under the reference and each rule.",
        "",
        "| Slew (ns) | Load (pF) | Reference | " + " | ".join(RULE_ORDER) + " |",
        "|-----------|-----------|-----------|" + "|".join("-" * (len(r) + 2) for r in RULE_ORDER) + "|",
    ]
    for slew in (0.33, 0.64, 1.26):
        for load in (7.0, 10.0):
            name = f"cell_fall {slew:g} {load:g}"
            row = {d["rule"]: d for d in diffs if d["group"] == "table" and d["value"] == name}
            if not row:
                lines.append(f"| {slew:g} | {load:g} | no converged pair |" + " |" * len(RULE_ORDER))
                continue
            base = next(iter(row.values()))["reference_ns"]
            lines.append(f"| {slew:g} | {load:g} | {base:.4f} | "
                         + " | ".join(f"{row[r]['rule_ns']:.4f}" if r in row else "failed"
                                      for r in RULE_ORDER) + " |")

    # Fixed-step ratio
    lines += [
        "",
        "## 7. Against a fixed step of the same accuracy",
        "",
        "For each rule the table gives the largest step of the fixed ladder whose largest "
        "difference from the reference is no larger than the rule's, and the ratio of the rule's "
        "core-seconds per point to that fixed step's, over all sets.",
        "",
        "| Rule | Largest difference (%) | Fixed step of the same accuracy | Its core-s per point | Ratio |",
        "|------|------------------------|---------------------------------|----------------------|-------|",
    ]
    for rule in RULE_ORDER:
        top = worst([d for d in diffs if d["rule"] == rule])
        size = same_accuracy_step(diffs, rule)
        if size is None:
            lines.append(f"| {rule} | {top['pct']:+.3f} | none of the ladder | | |")
            continue
        fixed = cost(records, f"fixed {size * 1e3:g} ps")
        lines.append(f"| {rule} | {top['pct']:+.3f} | {size * 1e3:g} ps | {fixed:.3f} | "
                     f"{cost(records, rule) / fixed:.2f} |")

    # Rules within the bound
    within = within_bound(records, diffs)
    lines += [
        "",
        "## 8. Rules within the bound",
        "",
        f"A rule may replace the ramp rule only where every table value stays within {BOUND_PCT:g}% "
        "of the reference. The table gives, for each rule, the count of compared values past that "
        "bound and whether every deck converged.",
        "",
        "| Rule | Values compared | Past the bound | Decks failed | Within the bound |",
        "|------|-----------------|----------------|--------------|------------------|",
    ]
    for rule in RULE_ORDER:
        chosen = [d for d in diffs if d["rule"] == rule]
        past = sum(1 for d in chosen if abs(d["pct"]) > BOUND_PCT)
        failed = sum(1 for r in records if r["rule"] == rule and r["error"])
        lines.append(f"| {rule} | {len(chosen)} | {past} | {failed} | {'yes' if rule in within else 'no'} |")

    # Rule of the product decks per cell
    cells = sorted({d["cell"] for d in diffs})
    lines += [
        "",
        "## 9. Rule adopted",
        "",
        f"The table gives, for each cell, the count of its values past {BOUND_PCT:g}% under each "
        "rule, and the rule that the product's timing decks take at the commit that wrote this "
        "report, with the count of corners at which the cell was compared. A cell takes the edge "
        "rule with reltol only where none of its values is past the bound under that rule. "
        "Corners that a cell was not compared at take the same rule without a comparison.",
        "",
        "| Cell | Corners | Values | " + " | ".join(RULE_ORDER) + " | Product decks |",
        "|------|---------|--------|" + "|".join("-" * (len(r) + 2) for r in RULE_ORDER) + "|---------------|",
    ]
    for cell in cells:
        counts = []
        for rule in RULE_ORDER:
            chosen = [d for d in diffs if d["rule"] == rule and d["cell"] == cell]
            counts.append(str(sum(1 for d in chosen if abs(d["pct"]) > BOUND_PCT)))
        total = sum(1 for d in diffs if d["rule"] == RULE_ORDER[0] and d["cell"] == cell)
        covered = len({d["corner"] for d in diffs if d["cell"] == cell})
        lines.append(f"| {cell} | {covered} | {total} | " + " | ".join(counts) + f" | {product_rule(cell)} |")

    # Failures and retries
    lines += ["", "## 10. Failed decks and retries", ""]
    failed = [r for r in records if r["error"]]
    retried = [r for r in records if r["retries"]]
    if not failed and not retried:
        lines.append("Every deck converged under every rule at its first attempt.")
    for r in failed:
        lines.append(f"- {r['rule']}, {r['cell']} {r['corner']} {r['arc']} slew {r['slew']:g} "
                     f"failed: `{r['error']}`")
    for r in retried:
        for retry in r["retries"]:
            lines.append(f"- {r['rule']}, {r['cell']} {r['corner']} {r['arc']} slew {r['slew']:g}: {retry}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="step_rule")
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
        context = {"command": COMMAND, "commit": provenance.commit(),
                   "changed": provenance.changed(), "ngspice": provenance.ngspice_version(),
                   "workers": args.workers}
        header = kit.header()
        entries = study_jobs(header)
        started = time.time()
        results = jobs.run_all(attempt, [e["job"] for e in entries], "step rule", args.workers)
        context["wall_s"] = time.time() - started
        context["decks"] = len(entries)
        context["core_s"] = sum(r["_seconds"] for r in results)
        records = collect(entries, results, header["slew_derate_from_library"])
        BUILD.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps({"context": context, "records": records}, indent=1))
    diffs = differences(records)
    REPORT.write_text(report(context, records, diffs))
    print(f"step rule: report written to {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
