# ------------------------------------------------------------------------------
# slipr/checks/kit_median.py  Check K1, median error against kit tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from .. import kit, tables

BOUND_PCT = 25.0
BINS_PCT  = (0, 2, 5, 10, 15, 20, 25, 35, 50, 75, 100, np.inf)


class KitMedianError(ValueError):
    """K1 can't be judged: a table or kit corner is missing."""


def entries(data, kit_corner):
    """Relative error of every kit table entry, one row each."""
    rows = []
    cell = data["cell"]
    if not data["arcs"]:
        raise KitMedianError(f"{cell}: no arc in the tables")
    for arc in data["arcs"].values():
        for kind in tables.TABLE_KINDS:
            index_1, index_2, ours = tables.table(arc, kind, where=f"{cell} {data['corner']}")
            kit_1, kit_2, theirs = kit.kit_table(cell, arc["pin"], arc["related_pin"], kind, kit_corner)
            for i, slew in enumerate(kit_1):
                for j, load in enumerate(kit_2):
                    if theirs[i, j] <= 0:
                        raise KitMedianError(f"{cell} {kind}: kit value {theirs[i, j]} is not positive")
                    value = tables.interpolate(index_1, index_2, ours, slew, load)
                    rows.append({
                        "cell":  cell,
                        "class": f"{cell} {arc['related_pin']} to {arc['pin']} {kind}",
                        "slew":  float(slew),
                        "load":  float(load),
                        "ours":  value,
                        "kit":   float(theirs[i, j]),
                        "error_pct": 100.0 * abs(value - theirs[i, j]) / theirs[i, j],
                    })
    return rows


def judge(rows, bound=BOUND_PCT):
    """Pooled and per-cell medians, and the lines that miss the bound."""
    if not rows:
        raise KitMedianError("no kit entry to compare")
    errors = np.array([r["error_pct"] for r in rows], dtype=float)
    if not np.all(np.isfinite(errors)):
        raise KitMedianError("a K1 error is not finite")
    result = {"pooled": float(np.median(errors)), "entries": len(rows), "cells": {}, "classes": {}}
    for cell in sorted({r["cell"] for r in rows}):
        result["cells"][cell] = float(np.median([r["error_pct"] for r in rows if r["cell"] == cell]))
    for name in sorted({r["class"] for r in rows}):
        group = [r["error_pct"] for r in rows if r["class"] == name]
        counts, _ = np.histogram(group, bins=BINS_PCT)
        result["classes"][name] = {"median": float(np.median(group)), "histogram": counts.tolist()}
    misses = []
    if result["pooled"] > bound:
        misses.append(f"K1 pooled median {result['pooled']:.2f}% exceeds {bound:g}%")
    for cell, median in result["cells"].items():
        if median > bound:
            misses.append(f"K1 median of {cell} {median:.2f}% exceeds {bound:g}%")
    return result, misses


def report(corner, kit_corner, result, misses):
    bins = [f"{lo:g}-{hi:g}" if np.isfinite(hi) else f">{lo:g}"
            for lo, hi in zip(BINS_PCT[:-1], BINS_PCT[1:])]
    lines = [
        f"K1 {corner} against kit corner {kit_corner}",
        f"  entries compared   {result['entries']}",
        f"  pooled median      {result['pooled']:.2f} %   (bound {BOUND_PCT:g} %)",
        "",
        "  cell                         median %",
    ]
    for cell, median in result["cells"].items():
        lines.append(f"  {cell:28s} {median:8.2f}")
    lines += ["", f"  {'arc class':56s} median %   histogram of entries, bins in %",
              "  " + " " * 68 + " ".join(f"{b:>6s}" for b in bins)]
    for name, entry in result["classes"].items():
        counts = " ".join(f"{c:6d}" for c in entry["histogram"])
        lines.append(f"  {name:58s} {entry['median']:8.2f}   {counts}")
    lines += ["", f"  verdict            {'FAIL' if misses else 'pass'}"]
    lines += [f"  {m}" for m in misses]
    return "\n".join(lines) + "\n"


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(result["classes"])
    figure, axes = plt.subplots(len(names), 1, figsize=(7, 1.6 * len(names)), sharex=True)
    axes = np.atleast_1d(axes)
    labels = [f"{lo:g}" for lo in BINS_PCT[:-1]]
    for axis, name in zip(axes, names):
        axis.bar(range(len(labels)), result["classes"][name]["histogram"], color="0.4")
        axis.set_ylabel("entries", fontsize=7)
        axis.set_title(name, fontsize=8)
    axes[-1].set_xticks(range(len(labels)), labels)
    axes[-1].set_xlabel("error against the kit table, lower bin edge in %")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(corner, cells, build):
    kit_corner = corner.kit_name
    if kit_corner is None:
        raise KitMedianError(f"the kit ships no library at {corner.name}")
    rows = []
    for cell in cells:
        data = tables.load(Path(build) / "tables" / corner.name / f"{cell}.json")
        rows += entries(data, kit_corner)
    result, misses = judge(rows)
    text = report(corner.name, kit_corner, result, misses)
    out = Path(build) / "reports" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    (out / "k1.txt").write_text(text)
    plot(result, out / "k1.png")
    sys.stdout.write(text)
    return 1 if misses else 0
