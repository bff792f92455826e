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

from slipr import arcs, characterise, cli, corners, decks, kit, netlist, provenance
from slipr.checks import kit_median

ROOT     = Path(__file__).resolve().parent.parent
BUILD    = ROOT / "build" / "study" / "kit_corners"
REPORT   = ROOT / "runs" / "kit_corners.md"
COMMAND  = "python3 study/kit_corners.py"

CELLS    = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA")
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


# ==============================================================================
# Runs
# ==============================================================================

def characterise_corner(name, workers):
    """Libraries, N1 and run reports of every cell at one corner."""
    status = cli.main(["--build", str(BUILD), "lib", "--corner", name,
                       "--cells", " ".join(CELLS)] + (["--workers", str(workers)] if workers else []))
    if status != 0:
        raise RuntimeError(f"characterisation at {name} ended with status {status}")
    corner = corners.parse(name)
    result, misses, _ = kit_median.corner_report(corner, CELLS, BUILD)
    budgets = {cell: json.loads((BUILD / "tables" / name / f"{cell}.json").read_text())["budget"]
               for cell in CELLS}
    return {"corner": name, "kit_corner": corner.kit_name, "result": result,
            "misses": misses, "budgets": budgets}


def slow_point(workers):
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
            "folder": str(BUILD / "slow_point" / f"slew{index}"), "files": files,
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
# Report
# ==============================================================================

def table(head, rows):
    widths = [max(len(str(c)) for c in column) for column in zip(head, *rows)]
    line = lambda cells: "| " + " | ".join(f"{str(c):{w}s}" for c, w in zip(cells, widths)) + " |"
    return "\n".join([line(head), "|" + "|".join("-" * (w + 2) for w in widths) + "|"]
                     + [line(r) for r in rows])


def report(corner_results, slow_rows, context):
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
        f"Its bound is {kit_median.BOUND_PCT:g}% on the pooled median and on each cell's median. "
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

    out += [
        "## 3. Histograms per arc class",
        "",
        "Each table gives, for one corner, the median of each arc class and the count of its entries "
        "in each error bin, in percent. A class is one cell's arc and table kind. "
        "Class medians are reported and not bound.",
        "",
    ]
    for c in corner_results:
        out += [f"### {c['corner']}", ""]
        out += [table(["Arc class", "Median"] + bins,
                      [[name, f"{entry['median']:.2f}"] + entry["histogram"]
                       for name, entry in c["result"]["classes"].items()]), ""]

    out += [
        "## 4. Runs and core-seconds",
        "",
        "The table gives the table points run and the core-seconds of each cell's decks at each corner, "
        "and the retries that the characteriser counted.",
        "",
        table(["Corner", "Cell", "Runs", "Core-s", "Retries"],
              [[c["corner"], cell, b["runs"], f"{b['core_s']:.2f}", len(b["retries"])]
               for c in corner_results for cell, b in c["budgets"].items()]),
        "",
    ]
    retries = [(c["corner"], r) for c in corner_results for b in c["budgets"].values()
               for r in b["retries"]]
    if retries:
        out += ["The retries are listed below.", ""]
        out += [f"- {corner}, {r['deck']}: {r['retry']}" for corner, r in retries]
        out += [""]

    slow = next(c for c in corner_results if c["corner"] == SLOW_CORNER)
    out += [
        f"## 5. Runs per arc at {SLOW_CORNER}",
        "",
        "The table gives the decks, table points, attempts and core-seconds of each part of each cell "
        f"at {SLOW_CORNER}. One deck serves one slew of an arc and sweeps its loads.",
        "",
        table(["Cell", "Part", "Decks", "Runs", "Attempts", "Core-s"],
              [[cell, part, p["decks"], p["runs"], p["attempts"], f"{p['core_s']:.2f}"]
               for cell, b in slow["budgets"].items() for part, p in b["parts"].items()]),
        "",
    ]

    out += [
        f"## 6. One run at {SLOW_LOAD:g} pF at {SLOW_CORNER}",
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
    workers = parser.parse_args(argv).workers
    commit = provenance.commit()
    changed = provenance.changed()
    started = time.time()
    corner_results = [characterise_corner(name, workers) for name in CORNERS]
    slow_rows = slow_point(workers)
    context = {"commit": commit, "changed": changed,
               "workers": workers or len(os.sched_getaffinity(0)),
               "seconds": time.time() - started}
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "results.json").write_text(json.dumps(
        {"context": context, "corners": corner_results, "slow_point": slow_rows}, indent=1))
    REPORT.write_text(report(corner_results, slow_rows, context))
    print(f"kit corners: wrote {REPORT.relative_to(ROOT)}")
    return 1 if any(c["misses"] for c in corner_results) else 0


if __name__ == "__main__":
    sys.exit(main())
