# ------------------------------------------------------------------------------
# study/kit_corners.py  K1 at the six shipped kit corners
# ------------------------------------------------------------------------------

import argparse
import json
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from slipr import arcs, characterise, cli, corners, decks, kit, liberty, netlist, provenance, tables
from slipr.markdown import table
from slipr.checks import kit_median

ROOT     = Path(__file__).resolve().parent.parent
BUILD    = ROOT / "build"
REPORT   = ROOT / "runs" / "kit_corners.md"
COMMAND  = "python3 study/kit_corners.py"

# Own files of the study, inside the build folder
STUDY    = Path("study") / "kit_corners"

CELLS    = arcs.CELLS
CORNERS  = (
    "tt_1p20V_3p30V_25C",
    "tt_1p50V_3p30V_25C",
    "ss_1p08V_3p00V_125C",
    "ss_1p35V_3p00V_125C",
    "ff_1p32V_3p60V_m40C",
    "ff_1p65V_3p60V_m40C",
)

# Single-load timing of the slowest output point
SLOW_CORNER = "ss_1p08V_3p00V_125C"
SLOW_CELL   = "sg13g2_IOPadOut30mA"
SLOW_LOAD   = 30.0


class StudyError(RuntimeError):
    """A corner that can't be characterised, judged or reported."""


# ==============================================================================
# Runs
# ==============================================================================

def read_tables(build, name, cells):
    """Table file of each cell at one corner"""
    found = {}
    for cell in cells:
        path = Path(build) / "tables" / name / f"{cell}.json"
        try:
            found[cell] = tables.load(path)
        except tables.TableError as error:
            raise StudyError(f"K1 at {name} can't run, {error}") from error
        if "budget" not in found[cell]:
            raise StudyError(f"K1 at {name} can't run, table file {path} has no budget")
    return found


def corner_entry(name, kit_corner, result, misses, rows, limits, budgets):
    """One corner's K1 result with the cause of each class above the bound"""
    return {"corner": name, "kit_corner": kit_corner, "result": result, "misses": misses,
            "marks": kit_median.marks(result, rows), "limits": limits, "budgets": budgets}


def characterise_corner(name, workers, build=BUILD):
    """Libraries, N1, K1 and run reports of every cell at one corner."""
    argv = ["--build", str(build), "lib", "--corner", name, "--cells", " ".join(CELLS)]
    status = cli.main(argv + (["--workers", str(workers)] if workers else []))
    if status != 0:
        raise RuntimeError(f"characterisation at {name} ended with status {status}")

    corner = corners.parse(name)
    data = read_tables(build, name, CELLS)
    found = kit_median.corner_report(corner, CELLS, build)
    budgets = {cell: data[cell]["budget"] for cell in CELLS}
    return corner_entry(name, corner.kit_name, found["result"], found["misses"], found["rows"],
                        found["limits"], budgets)


def slow_point(workers, build=BUILD):
    """Seconds of one run of each slew at the slow corner's largest load."""
    corner = corners.parse(SLOW_CORNER)
    header = kit.header()
    plan = arcs.plan(SLOW_CELL)
    arc = plan.arcs[0]
    if SLOW_LOAD not in arc.loads:
        raise RuntimeError(f"{SLOW_CELL} has no {SLOW_LOAD:g} pF load in its grid")
    single = replace(arc, loads=[SLOW_LOAD])
    subckts = netlist.kit_subckts()
    diodes = netlist.diodes(SLOW_CELL, subckts)
    files = {"dut.sp": netlist.render(SLOW_CELL, subckts)}
    rows = []
    for index, slew in enumerate(single.slews):
        deck, required, _, _ = decks.combinational_deck(plan, single, slew, corner, header, diodes)
        job = {
            "name": f"{SLOW_CELL} slew {slew:g} load {SLOW_LOAD:g}", "points": 1,
            "folder": str(Path(build) / STUDY / "slow_point" / f"slew{index}"), "files": files,
            "required": required, "keep": False,
            "make": characterise._Maker(decks.combinational_deck, plan, single, slew,
                                        corner, header, diodes),
        }
        result = characterise.run_job(job)
        rows.append({"slew": slew, "seconds": result["_seconds"], "attempts": result["_attempts"],
                     "delay_rise": result["delay_rise_0"] * 1e9,
                     "delay_fall": result["delay_fall_0"] * 1e9})
    return rows


# ==============================================================================
# Worst medians
# ==============================================================================

def checked(corner_results):
    """Corner results that hold every K1 part the report needs"""
    if not corner_results:
        raise StudyError("no corner to report")
    for c in corner_results:
        result = c.get("result")
        missing = [key for key in ("result", "misses", "marks", "limits", "budgets")
                   if c.get(key) is None]
        missing += [key for key in ("pooled", "cells", "classes", "capacitance")
                    if not isinstance(result, dict) or key not in result]
        if missing:
            raise StudyError(f"{c.get('corner')}: K1 result has no {', '.join(missing)}")
        absent = [cell for cell in CELLS if cell not in result["cells"]]
        absent += [cell for cell in CELLS if cell not in c["budgets"]]
        if absent:
            raise StudyError(f"{c['corner']}: no K1 median or budget of {', '.join(absent)}")
        unmarked = [name for name, entry in result["classes"].items()
                    if entry["median"] > kit_median.BOUND_PCT and name not in c["marks"]]
        if unmarked:
            raise StudyError(f"{c['corner']}: no cause of {', '.join(unmarked)}")
    return corner_results


def worst(corner_results):
    """Largest median of each cell and the pooled one, with its corner"""
    out = {}
    for c in checked(corner_results):
        medians = dict(c["result"]["cells"], pooled=c["result"]["pooled"])
        for key, median in medians.items():
            if key not in out or median > out[key]["median"]:
                out[key] = {"median": median, "corner": c["corner"]}
    return out


# ==============================================================================
# Report
# ==============================================================================

def verdict(median):
    return "FAIL" if median > kit_median.BOUND_PCT else "pass"


def places(found):
    """Sign changes of a marked class, or none"""
    return ", ".join(found) if found else "none"


def budget_row(corner, cell, budget):
    decks = sum(p["decks"] for p in budget["parts"].values())
    cached = sum(p.get("cached", 0) for p in budget["parts"].values())
    stored = sum(p.get("cached_core_s", 0.0) for p in budget["parts"].values())
    return [corner, cell, budget["runs"], decks, decks - cached, cached,
            f"{budget['core_s']:.2f}", f"{stored:.2f}", len(budget["retries"])]


def report(corner_results, slow_rows, context):
    checked(corner_results)
    bound = kit_median.BOUND_PCT
    high = 1.0 + bound / 100.0
    bins = [f"{lo:g}-{hi:g}" if np.isfinite(hi) else f">{lo:g}"
            for lo, hi in zip(kit_median.BINS_PCT[:-1], kit_median.BINS_PCT[1:])]
    missed = [c for c in corner_results if c["misses"]]
    out = [
        "# K1 at the shipped kit corners",
        "",
        f"This file is written by `{COMMAND}`. It was run at commit {context['commit']}"
        + (f", with uncommitted changes to {', '.join(context['changed'])}." if context["changed"] else "."),
        "",
        "## 1. Design",
        "",
        f"The study characterises {', '.join(CELLS)} at the six corners that the kit ships for the pads, "
        "with the same code as `make lib`, and runs K1 against the kit's tables of each corner. "
        "It works in the project's build folder, so every deck that `make study` stored in "
        "build/cache/ is read back and not simulated again. "
        f"Its bound is {bound:g}% on the pooled median and on each cell's median. "
        "Arc class medians, pin capacitance ratios and pad load limits are reported and not bound. "
        "CI runs K1 only at the typical corner, and this study is not part of CI. "
        f"The runs went through a local pool of {context['workers']} workers, one ngspice thread each.",
        "",
        "## 2. Medians per corner",
        "",
        "The table gives the pooled median and the median of each cell, in percent.",
        "",
        table(["Corner", "Kit corner", "Entries", "Pooled"] + list(CELLS) + ["Verdict"],
              [[c["corner"], c["kit_corner"], c["result"]["entries"], f"{c['result']['pooled']:.2f}"]
               + [f"{c['result']['cells'][cell]:.2f}" for cell in CELLS]
               + ["FAIL" if c["misses"] else "pass"] for c in corner_results]),
        "",
    ]
    if missed:
        out += ["The corners below missed the bound.", ""]
        out += [f"- {c['corner']}: {'; '.join(c['misses'])}" for c in missed]
        out += [""]
    else:
        out += ["Every corner met the bound on the pooled median and on each cell's median.", ""]

    # Worst medians
    largest = worst(corner_results)
    out += [
        "## 3. Worst medians",
        "",
        f"The table gives the largest median of each cell over the {len(corner_results)} corners, "
        "and the largest pooled median, with the corner where each occurs.",
        "",
        table(["Cell", "Worst median", "Corner", "Verdict"],
              [[key, f"{largest[key]['median']:.2f}", largest[key]["corner"],
                verdict(largest[key]["median"])] for key in list(CELLS) + ["pooled"]]),
        "",
    ]

    # Arc classes
    out += [
        "## 4. Arc classes per corner",
        "",
        "Each table gives, for one corner, the median of each arc class and the count of its entries "
        "in each error bin, in percent. A class is one cell's arc and table kind, and the enable and "
        "disable arcs of the three-state pads are classes of their own. "
        f"A class whose median is above {bound:g}% is marked, and a second table gives its cause. "
        "The kit spread is the largest change of the kit's values along slew or along load, over "
        "their median. A sign change lies between two neighbouring grid points of the measured values.",
        "",
    ]
    for number, c in enumerate(corner_results, 1):
        out += [f"### 4.{number} {c['corner']}", ""]
        out += [table(["Arc class", "Median", "Mark"] + bins,
                      [[name, f"{entry['median']:.2f}", "above" if name in c["marks"] else ""]
                       + entry["histogram"]
                       for name, entry in c["result"]["classes"].items()]), ""]
        if c["marks"]:
            out += [f"The classes above {bound:g}% at {c['corner']} have the causes below.", ""]
            out += [table(["Arc class", "Median", "Kit spread slew (%)", "Kit spread load (%)",
                           "Sign change along slew", "Sign change along load", "Cause"],
                          [[name, f"{c['result']['classes'][name]['median']:.2f}",
                            f"{found['spread_slew_pct']:.3g}", f"{found['spread_load_pct']:.3g}",
                            places(found["sign_slew"]), places(found["sign_load"]), found["text"]]
                           for name, found in c["marks"].items()]), ""]
        else:
            out += [f"No class is above {bound:g}% at {c['corner']}.", ""]

    # Pin capacitance
    out += [
        "## 5. Pin capacitance per corner",
        "",
        "Each table gives, for one corner, the measured capacitance of each pin beside the kit's "
        f"and their ratio, rise and fall apart. A ratio above {high:g} or below {1.0 / high:g} "
        "is marked with its cause.",
        "",
    ]
    for number, c in enumerate(corner_results, 1):
        out += [f"### 5.{number} {c['corner']}", ""]
        out += [table(["Cell", "Pin", "Edge", "Ours (pF)", "Kit (pF)", "Ratio", "Mark", "Cause"],
                      [[r["cell"], r["pin"], r["edge"], f"{r['ours']:.5f}", f"{r['kit']:.5f}",
                        f"{r['ratio']:.4f}", "beyond" if r["marked"] else "", r["cause"] or ""]
                       for r in c["result"]["capacitance"]]), ""]

    # Pad load limits
    out += [
        "## 6. Pad load limits",
        "",
        "The table gives each output pad pin's max_capacitance, where its slowest transition reaches "
        f"{liberty.TRANSITION_LIMIT_NS:g} ns, beside the kit's and their ratio.",
        "",
        table(["Corner", "Cell", "Pin", "Ours (pF)", "Kit (pF)", "Ratio"],
              [[c["corner"], r["cell"], r["pin"],
                "none" if r["ours"] is None else f"{r['ours']:.5f}", f"{r['kit']:.5f}",
                "driving arcs left out" if r["ours"] is None else f"{r['ratio']:.4f}"]
               for c in corner_results for r in c["limits"]]),
        "",
    ]

    # Runs and core-seconds
    budgets = [b for c in corner_results for b in c["budgets"].values()]
    simulated = sum(b["core_s"] for b in budgets)
    stored = sum(p.get("cached_core_s", 0.0) for b in budgets for p in b["parts"].values())
    out += [
        "## 7. Runs and core-seconds",
        "",
        "The table gives the table points run and the decks of each cell at each corner, split into "
        "decks simulated by this study and decks read back from build/cache/. The core-seconds of a "
        "cached deck are those it took when it was stored. Retries are those that the characteriser "
        "counted.",
        "",
        table(["Corner", "Cell", "Runs", "Decks", "Simulated", "Cached", "Simulated core-s",
               "Cached core-s", "Retries"],
              [budget_row(c["corner"], cell, b)
               for c in corner_results for cell, b in c["budgets"].items()]),
        "",
        f"The study simulated {simulated:.2f} core-seconds and read back decks that took "
        f"{stored:.2f} core-seconds.",
        "",
    ]
    retries = [(c["corner"], r) for c in corner_results for b in c["budgets"].values()
               for r in b["retries"]]
    if retries:
        out += ["The retries are listed below.", ""]
        out += [f"- {corner}, {r['deck']}: {r['retry']}"
                + (", read from cache" if r.get("cached") else "") for corner, r in retries]
        out += [""]

    slow = [c for c in corner_results if c["corner"] == SLOW_CORNER]
    if not slow:
        raise StudyError(f"no result at {SLOW_CORNER} to give its runs per arc")
    out += [
        f"## 8. Runs per arc at {SLOW_CORNER}",
        "",
        "The table gives the decks, table points, attempts and core-seconds of each part of each cell "
        f"at {SLOW_CORNER}. One deck serves one slew of an arc and sweeps its loads. "
        "Attempts and core-seconds count the decks that this study simulated.",
        "",
        table(["Cell", "Part", "Decks", "Runs", "Attempts", "Core-s"],
              [[cell, part, p["decks"], p["runs"], p["attempts"], f"{p['core_s']:.2f}"]
               for cell, b in slow[0]["budgets"].items() for part, p in b["parts"].items()]),
        "",
    ]

    out += [
        f"## 9. One run at {SLOW_LOAD:g} pF at {SLOW_CORNER}",
        "",
        f"Each row is one transient of {SLOW_CELL}, c2p to pad, with both edges at {SLOW_LOAD:g} pF, "
        "run alone in its own deck, timed in wall seconds on one ngspice thread.",
        "",
        table(["Slew (ns)", "Seconds", "Attempts", "Delay rise (ns)", "Delay fall (ns)"],
              [[f"{r['slew']:g}", f"{r['seconds']:.2f}", r["attempts"], f"{r['delay_rise']:.4f}",
                f"{r['delay_fall']:.4f}"] for r in slow_rows]),
        "",
        f"The mean is {np.mean([r['seconds'] for r in slow_rows]):.2f} s a run and the largest "
        f"{max(r['seconds'] for r in slow_rows):.2f} s.",
        "",
    ]
    return "\n".join(out)


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_corners")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)
    commit = provenance.commit()
    changed = provenance.changed()
    started = time.time()
    corner_results = [characterise_corner(name, args.workers, args.build) for name in CORNERS]
    slow_rows = slow_point(args.workers, args.build)
    context = {"commit": commit, "changed": changed,
               "workers": args.workers or len(os.sched_getaffinity(0)),
               "seconds": time.time() - started}
    text = report(corner_results, slow_rows, context)
    folder = args.build / STUDY
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(
        {"context": context, "corners": corner_results, "slow_point": slow_rows}, indent=1))
    REPORT.write_text(text)
    print(f"kit corners: wrote {REPORT.relative_to(ROOT)}")
    return 1 if any(c["misses"] for c in corner_results) else 0


if __name__ == "__main__":
    sys.exit(main())
