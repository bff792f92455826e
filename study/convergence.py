# ------------------------------------------------------------------------------
# study/convergence.py  Kit against swapped diode cards in ngspice
# ------------------------------------------------------------------------------

import json
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from slipr import arcs, characterise, corners, kit, netlist, spice

ROOT       = Path(__file__).resolve().parent.parent
BUILD      = ROOT / "build" / "study" / "convergence"
REPORT     = ROOT / "runs" / "convergence.md"
COMMAND    = "python3 study/convergence.py"

CELLS      = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA")
TEMPS      = (-40, 25, 125, 150)
CARD_SETS  = ("kit", "swapped")
FIGURES    = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
WORKERS    = 4

# Accepted time points before ngspice interrupts a transient. ngspice has
# no option for this bound, it parses itl5 and ignores it.
STEP_BOUND = 100000

_STOP  = re.compile(r"condition met: stop\s+after\s+(\d+)", re.I)
_SMALL = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)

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


# ==============================================================================
# Study decks
# ==============================================================================

def bounded(deck, bound=STEP_BOUND):
    """A product deck with the step bound and a time point count."""
    head = "set num_threads=1\n"
    if deck.count(head) != 1 or deck.count("destroy all") != 1:
        raise ValueError("deck is not a single-load combinational deck")
    deck = deck.replace(head, f"{head}stop after {bound}\n")
    count = ("let points = length(time)\n"
             "let reached = time[length(time)-1]\n"
             "print points reached\n")
    return deck.replace("destroy all", count + "destroy all")


def middle(values):
    return float(values[len(values) // 2])


def jobs(subckts, hdr):
    """One deck a cell, temperature and card set."""
    job_list, conditions = [], {}
    for cell in CELLS:
        plan = arcs.plan(cell)
        arc = plan.arcs[0]
        slew, load = middle(arc.slews), middle(arc.loads)
        single = replace(arc, slews=[slew], loads=[load])
        diodes = netlist.diodes(cell, subckts)
        conditions[cell] = {"related_pin": arc.related_pin, "pin": arc.pin,
                            "slew": slew, "load": load}
        netlists = {cards: netlist.render(cell, subckts, swap=(cards == "swapped"))
                    for cards in CARD_SETS}
        for temp in TEMPS:
            corner = corners.Corner("tt", 1.2, 3.3, temp)
            deck, required, _, _ = characterise.combinational_deck(
                plan, single, slew, corner, hdr, diodes)
            for cards in CARD_SETS:
                job_list.append({
                    "cell":     cell,
                    "temp":     temp,
                    "cards":    cards,
                    "folder":   str(BUILD / f"{cell}_{corner.name}_{cards}"),
                    "deck":     bounded(deck),
                    "files":    {"dut.sp": netlists[cards]},
                    "required": required,
                })
    return job_list, conditions


# ==============================================================================
# Log reading
# ==============================================================================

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


# ==============================================================================
# Worker
# ==============================================================================

def run_one(job):
    """One deck in its own folder, timed by the wall clock."""
    folder = Path(job["folder"])
    started = time.perf_counter()
    try:
        values = spice.run(folder, job["deck"], job["files"], job["required"], keep=True)
        error = None
    except spice.SpiceError as failure:
        values, error = None, failure.reason
    seconds = time.perf_counter() - started

    text = (folder / "deck.log").read_text(errors="replace")
    logged = spice.parse_log(text)[0]
    converged = values is not None
    figures = {name: values[f"{name}_0"] * 1e9 for name in FIGURES} if converged else {}
    return {
        "cell":      job["cell"],
        "temp":      job["temp"],
        "cards":     job["cards"],
        "folder":    str(folder.relative_to(ROOT)),
        "converged": converged,
        "outcome":   outcome(text, converged),
        "failure":   None if converged else first_failure(text),
        "error":     error,
        "figures":   figures,
        "points":    int(logged["points"]) if "points" in logged else None,
        "seconds":   seconds,
    }


def probe_itl5():
    """ngspice version and its answer to itl5, from a small RC deck."""
    folder = BUILD / "itl5_probe"
    spice.run(folder, PROBE_DECK, {}, [], keep=True)
    text = (folder / "deck.log").read_text(errors="replace")
    warning = next((line.strip() for line in text.splitlines() if "itl5" in line.lower()), None)
    banner = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-(\S+)", banner)
    return {"version": version.group(1) if version else "of unknown version", "itl5": warning}


# ==============================================================================
# Report
# ==============================================================================

def difference_pct(kit_value, swapped_value):
    return 100.0 * (kit_value - swapped_value) / swapped_value


def differences(results):
    """Kit against swapped figures wherever both card sets converged."""
    runs = {(r["cell"], r["temp"], r["cards"]): r for r in results}
    rows = []
    for (cell, temp, cards), result in runs.items():
        if cards != "kit" or not result["converged"]:
            continue
        other = runs.get((cell, temp, "swapped"))
        if other is None or not other["converged"]:
            continue
        rows.append({"cell": cell, "temp": temp,
                     "pct": {name: difference_pct(result["figures"][name], other["figures"][name])
                             for name in FIGURES}})
    return rows


def table(header, rows):
    """A Markdown table with columns padded to one width."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(c).ljust(w) for c, w in zip(header, widths)) + " |",
             "|" + "|".join("-" * (w + 2) for w in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(str(c).ljust(w) for c, w in zip(row, widths)) + " |")
    return "\n".join(lines)


def listing(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def report(results, context):
    """The datasheet text of one study run."""
    hdr, probe = context["header"], context["probe"]
    converged = [r for r in results if r["converged"]]
    failed = [r for r in results if not r["converged"]]
    out = ["# Convergence of the kit diode cards", ""]

    # 1. Design
    design = [
        "This study runs one transient deck of each pad's single arc twice, once with the kit's "
        "own diode cards and once with the project's swapped cards.",
        "The kit cards darea and dperim in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib "
        f"carry tt={context['kit_tt_ns']:g} ns, and the swapped cards are project copies with tt removed.",
        "Both netlists carry the same substrate tie, so the diode cards are the only difference.",
    ]
    run = [f"The study was run with `{COMMAND}` at commit {context['commit']}, "
           f"under ngspice {probe['version']}."]
    if context["changed"]:
        run.append(f"At run time the working tree differed from that commit in {listing(context['changed'])}.")
    out += ["## 1. Design", "", " ".join(design), "", " ".join(run), ""]

    # 2. Conditions
    conditions = [
        f"Every run is at process tt, vdd 1.2 V and iovdd 3.3 V, at {listing(str(t) for t in TEMPS)} C.",
        "Each deck drives the arc once, at the middle slew and the middle load of the kit's index grid.",
    ]
    for cell, c in context["conditions"].items():
        conditions.append(f"{cell} runs {c['related_pin']} to {c['pin']} at {c['slew']:g} ns "
                          f"input slew into {c['load']:g} pF.")
    conditions += [
        f"Delays are taken between the {hdr['input_threshold_pct_rise']:g} percent points of input "
        f"and output, and slews between {hdr['slew_lower_threshold_pct_rise']:g} and "
        f"{hdr['slew_upper_threshold_pct_rise']:g} percent of the output swing, before the library "
        f"derate of {hdr['slew_derate_from_library']:g}.",
        f"The runs went through a pool of {WORKERS} workers, each run in its own folder under "
        "build/study/convergence with one ngspice thread.",
        "Seconds are the wall time of each run, which stands for its CPU time since it has one thread.",
    ]
    out += ["## 2. Conditions", "", " ".join(conditions), ""]

    # 3. Step bound
    bound = [
        "The study needs a bound by count so that a stalled transient ends.",
        "The itl4 option of ngspice bounds only the Newton iterations at each time point.",
        f"Asked for itl5 on a small RC deck, this ngspice printed \"{probe['itl5']}\" in its log.",
        f"The study decks therefore carry `stop after {context['bound']}` in their control block, "
        "the ngspice breakpoint that interrupts a transient once that many time points are accepted.",
        "They also print the count of accepted time points and the last time reached.",
        "The product decks under slipr/decks are unchanged.",
    ]
    points = [r["points"] for r in converged if r["points"]]
    if points:
        bound.append(f"The converged runs took between {min(points)} and {max(points)} time points, "
                     f"so the bound is {context['bound'] / max(points):.0f} times the largest.")
    out += ["## 3. Step bound", "", " ".join(bound), ""]

    # 4. Results
    rows = []
    for r in results:
        figures = r["figures"]
        values = [f"{figures[name]:.4f}" if name in figures else "" for name in FIGURES]
        rows.append([r["cell"], r["temp"], r["cards"], r["outcome"], *values, f"{r['seconds']:.2f}"])
    out += [
        "## 4. Results", "",
        f"{len(converged)} of {len(results)} runs converged. "
        "The table gives the outcome of each run and, where it converged, its four figures in ns.",
        "",
        table(["Cell", "Temperature (C)", "Cards", "Outcome", "Delay rise", "Delay fall",
               "Slew rise", "Slew fall", "Seconds"], rows),
        "",
    ]

    # 5. Failed runs
    out += ["## 5. Failed runs", ""]
    if failed:
        out += ["Each run that did not converge printed the first failure line below. "
                "The error raised by spice.run follows in parentheses.", ""]
        for r in failed:
            out.append(f"- {r['cell']} at {r['temp']} C with {r['cards']} cards printed "
                       f"`{r['failure']}` after {r['points']} time points ({r['error']}).")
    else:
        out.append("No run failed.")
    out.append("")

    # 6. Card sets compared
    diffs = differences(results)
    out += ["## 6. Kit against swapped cards", ""]
    if diffs:
        out += [
            "The table gives each kit-card figure less the swapped-card figure, in percent of the "
            "swapped-card figure, wherever both card sets converged.",
            "",
            table(["Cell", "Temperature (C)", "Delay rise", "Delay fall", "Slew rise", "Slew fall"],
                  [[d["cell"], d["temp"], *(f"{d['pct'][name]:+.4f}" for name in FIGURES)]
                   for d in diffs]),
            "",
        ]
    else:
        out += ["No cell converged with both card sets at any temperature.", ""]
    for cell in CELLS:
        if not any(d["cell"] == cell and d["temp"] == -40 for d in diffs):
            out += [f"{cell} has no comparison at -40 C, because one of its card sets "
                    "did not converge there.", ""]

    # 7. Scope
    out += [
        "## 7. Scope", "",
        "The study covers one slew and one load of each arc at process tt and the nominal supplies. "
        "It does not run the other slews, loads, process corners or supplies, the capacitance and "
        "diode current decks, or check N1. "
        "It reports what each log shows and does not look into why a run failed.",
        "",
    ]
    return "\n".join(out)


# ==============================================================================
# Main
# ==============================================================================

def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def main():
    commit = git("rev-parse", "--short", "HEAD").strip()
    status = git("status", "--porcelain", "--untracked-files=all", "--", "slipr", "study")
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    hdr = kit.header()
    subckts = netlist.kit_subckts()
    job_list, conditions = jobs(subckts, hdr)

    BUILD.mkdir(parents=True, exist_ok=True)
    probe = probe_itl5()
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run_one, job_list))
    for r in results:
        print(f"{r['cell']} {r['temp']} C {r['cards']}: {r['outcome']} ({r['seconds']:.2f} s)")

    context = {
        "commit":     commit,
        "changed":    changed,
        "header":     hdr,
        "probe":      probe,
        "bound":      STEP_BOUND,
        "conditions": conditions,
        "kit_tt_ns":  netlist.kit_transit_times()["dantenna"] * 1e9,
    }
    (BUILD / "results.json").write_text(json.dumps({"context": context, "results": results}, indent=1))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(results, context))
    print(f"convergence: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
