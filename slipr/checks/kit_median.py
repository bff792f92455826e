# ------------------------------------------------------------------------------
# slipr/checks/kit_median.py  Check K1, median error against kit tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from .. import corners, kit, liberty, tables
from . import scope

BOUND_PCT          = 25.0
BINS_PCT           = (0, 2, 5, 10, 15, 20, 25, 35, 50, 75, 100, np.inf)
TIMING_TYPES       = ("combinational", "three_state_enable", "three_state_disable")
EDGES              = ("rise", "fall")
PS_PER_NS          = 1000.0

# Kit values moving less than this along an axis are a fill
NEAR_CONSTANT_PCT  = 1.0

# An offset from the kit that varies less than this share of itself is a shift
OFFSET_SPREAD_PCT  = 10.0

# Share of the held current at the ends of a disable arc's transition
DISABLE_LEVELS_PCT = (90.0, 10.0)

# K1 measures nothing that could explain a capacitance ratio
RATIO_CAUSE        = "unknown, not measured"

# Histogram panels, one column up to this many classes
ONE_COLUMN_CLASSES = 4
PANEL_HEIGHT_IN    = 1.25
MARGIN_IN          = {"row": 0.4, "column": 0.8}


class KitMedianError(ValueError):
    """K1 can't be judged: a table or kit corner is missing."""


def class_name(cell, arc, kind):
    """Arc class, timing type named unless combinational"""
    name = f"{cell} {arc['related_pin']} to {arc['pin']}"
    if arc["timing_type"] != "combinational":
        name += f" {arc['timing_type']}"
    return f"{name} {kind}"


def entries(data, kit_corner):
    """Relative error of every kit table entry, one row each."""
    rows = []
    cell = data["cell"]
    if not data["arcs"]:
        raise KitMedianError(f"{cell}: no arc in the tables")
    for key, arc in data["arcs"].items():
        timing_type = arc.get("timing_type")
        if timing_type not in TIMING_TYPES:
            raise KitMedianError(f"{cell} {key}: timing type {timing_type!r} is not one of "
                                 f"{', '.join(TIMING_TYPES)}")

        # The kit's disable arc has transitions too, but ours ends in high impedance
        for kind in tables.TABLE_KINDS:
            index_1, index_2, ours = tables.table(arc, kind, where=f"{cell} {data['corner']}")
            kit_1, kit_2, theirs = kit.kit_table(cell, arc["pin"], arc["related_pin"], kind,
                                                 kit_corner, timing_type=timing_type)
            name = class_name(cell, arc, kind)
            for i, slew in enumerate(kit_1):
                for j, load in enumerate(kit_2):
                    if theirs[i, j] <= 0:
                        raise KitMedianError(f"{name}: kit value {theirs[i, j]} is not positive")
                    value = tables.interpolate(index_1, index_2, ours, slew, load)
                    rows.append({
                        "cell":  cell,
                        "class": name,
                        "slew":  float(slew),
                        "load":  float(load),
                        "ours":  value,
                        "kit":   float(theirs[i, j]),
                        "error_pct": 100.0 * abs(value - theirs[i, j]) / theirs[i, j],
                    })
    return rows


# ==============================================================================
# Pin capacitance against the kit
# ==============================================================================

def _positive(values, key, what):
    """One capacitance that must be a positive number"""
    value = values.get(key) if isinstance(values, dict) else None
    if value is None:
        raise KitMedianError(f"{what} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitMedianError(f"{what} {key} {value!r} is not a number")
    if not (np.isfinite(value) and value > 0):
        raise KitMedianError(f"{what} {key} {value!r} is not a positive number")
    return float(value)


def ratios(data, kit_corner):
    """Measured pin capacitance over the kit's, each pin and edge."""
    cell = data["cell"]
    measured = data.get("capacitance")
    if not isinstance(measured, dict) or not measured:
        raise KitMedianError(f"{cell}: no pin capacitance in the tables")
    rows = []
    for pin in sorted(measured):
        try:
            theirs = kit.pin_capacitance(cell, pin, kit_corner)
        except kit.KitError as error:
            raise KitMedianError(f"{cell} pin {pin}: no kit capacitance, {error}") from error
        for edge in EDGES:
            key = f"{edge}_capacitance"
            ours = _positive(measured[pin], key, f"{cell} pin {pin} measured")
            kit_value = _positive(theirs, key, f"{cell} pin {pin} kit")
            rows.append({"cell": cell, "pin": pin, "edge": edge,
                         "ours": ours, "kit": kit_value, "ratio": ours / kit_value})
    return rows


def _marked_ratios(ratio_rows, bound):
    """Ratio rows with their mark, beyond the bound either way"""
    if not ratio_rows:
        raise KitMedianError("no pin capacitance ratio to report")
    high = 1.0 + bound / 100.0
    out = []
    for row in ratio_rows:
        missing = [key for key in ("cell", "pin", "edge", "ours", "kit", "ratio") if key not in row]
        if missing:
            raise KitMedianError(f"a capacitance ratio has no {', '.join(missing)}")
        if not (np.isfinite(row["ratio"]) and row["ratio"] > 0):
            raise KitMedianError(f"{row['cell']} pin {row['pin']} {row['edge']}: capacitance "
                                 f"ratio {row['ratio']} is not a positive number")
        marked = row["ratio"] > high or row["ratio"] < 1.0 / high
        out.append(dict(row, marked=marked, cause=RATIO_CAUSE if marked else None))
    return out


# ==============================================================================
# Pad load limit against the kit
# ==============================================================================

def load_limits(data, kit_corner):
    """Written max_capacitance of each output pad pin beside the kit's"""
    cell = data["cell"]
    view = kit.cell_view(cell)
    try:
        ours = liberty.pin_limits(data, view, f"{cell} {data['corner']}")
    except tables.TableError as error:
        raise KitMedianError(str(error)) from error
    rows = []
    for pin, attrs in view["pins"].items():
        if attrs["direction"] not in ("output", "inout") or attrs.get("is_pad") is not True:
            continue
        try:
            theirs = kit.pin_max_capacitance(cell, pin, kit_corner)
        except kit.KitError as error:
            raise KitMedianError(f"{cell} pin {pin}: no kit max_capacitance, {error}") from error
        if not theirs > 0:
            raise KitMedianError(f"{cell} pin {pin}: kit max_capacitance {theirs!r} "
                                 "is not positive")

        # None where every arc that drives the pad was left out
        value = ours[pin].get("max_capacitance")
        rows.append({"cell": cell, "pin": pin, "ours": value, "kit": theirs,
                     "ratio": None if value is None else value / theirs})
    return rows


# ==============================================================================
# Medians
# ==============================================================================

def judge(rows, bound=BOUND_PCT, capacitance=None):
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
    if capacitance is not None:
        result["capacitance"] = _marked_ratios(capacitance, bound)
    misses = []
    if result["pooled"] > bound:
        misses.append(f"K1 pooled median {result['pooled']:.2f}% exceeds {bound:g}%")
    for cell, median in result["cells"].items():
        if median > bound:
            misses.append(f"K1 median of {cell} {median:.2f}% exceeds {bound:g}%")
    return result, misses


# ==============================================================================
# Cause of a class above the bound
# ==============================================================================

def _grid(group):
    """Slews, loads and the kit and measured values of one class."""
    for r in group:
        missing = [key for key in ("class", "slew", "load", "kit", "ours") if key not in r]
        if missing:
            raise KitMedianError(f"a K1 entry has no {', '.join(missing)}")
    slews = sorted({r["slew"] for r in group})
    loads = sorted({r["load"] for r in group})
    if len(slews) < 2 or len(loads) < 2 or len(group) != len(slews) * len(loads):
        raise KitMedianError(f"{group[0]['class']}: entries do not form a grid of two or more "
                             f"slews and loads")
    theirs = np.full((len(slews), len(loads)), np.nan)
    ours = np.full((len(slews), len(loads)), np.nan)
    for r in group:
        i, j = slews.index(r["slew"]), loads.index(r["load"])
        if np.isfinite(theirs[i, j]):
            raise KitMedianError(f"{r['class']}: two entries at {r['slew']:g} ns, {r['load']:g} pF")
        theirs[i, j], ours[i, j] = r["kit"], r["ours"]
    if not (np.all(np.isfinite(theirs)) and np.all(np.isfinite(ours))):
        raise KitMedianError(f"{group[0]['class']}: a kit or measured value is not finite")
    if np.any(theirs <= 0):
        raise KitMedianError(f"{group[0]['class']}: a kit value is not positive")
    return np.array(slews), np.array(loads), theirs, ours


def _spread_pct(lines):
    """Largest (max - min) / median over lines of kit values, in percent."""
    return max(100.0 * (line.max() - line.min()) / np.median(line) for line in lines)


def _measured_spread_pct(lines):
    """As _spread_pct, over the size of the median, for values that may be negative."""
    spreads = []
    for line in lines:
        width = line.max() - line.min()
        middle = abs(np.median(line))
        if width == 0:
            spreads.append(0.0)
        elif middle == 0:
            spreads.append(np.inf)
        else:
            spreads.append(100.0 * width / middle)
    return max(spreads)


def _sign_changes(steps, values):
    """Neighbouring steps between which values change sign."""
    negative = values < 0
    return [(steps[k], steps[k + 1]) for k in range(len(steps) - 1)
            if negative[k] != negative[k + 1]]


def _ranges(pairs, unit):
    """Intervals of sign change, neighbouring fixed values with the same ones merged."""
    groups = []
    for fixed, intervals in pairs:
        if groups and groups[-1][2] == intervals:
            groups[-1][1] = fixed
        else:
            groups.append([fixed, fixed, intervals])
    out = []
    for first, last, intervals in groups:
        at = f"{first:g} {unit}" if first == last else f"{first:g} to {last:g} {unit}"
        out += [f"{interval} at {at}" for interval in intervals]
    return out


def cause(group):
    """Kit fill and measured sign changes of one arc class."""
    if not group:
        raise KitMedianError("no entry of the class to find a cause")
    slews, loads, theirs, ours = _grid(group)
    spread = {"slew": _spread_pct(theirs.T), "load": _spread_pct(theirs)}
    measured = {"slew": _measured_spread_pct(ours.T), "load": _measured_spread_pct(ours)}

    # Lines without a change stay in, so only neighbours merge
    along_slew = []
    for j, load in enumerate(loads):
        found = _sign_changes(slews, ours[:, j])
        along_slew.append((load, [f"between {lo:g} and {hi:g} ns" for lo, hi in found]))
    along_load = []
    for i, slew in enumerate(slews):
        found = _sign_changes(loads, ours[i, :])
        along_load.append((slew, [f"between {lo:g} and {hi:g} pF" for lo, hi in found]))
    sign_slew = _ranges(along_slew, "pF")
    sign_load = _ranges(along_load, "ns")

    # Offset of the measured values from the kit's, over the whole table
    offsets = ours - theirs
    offset = float(np.median(offsets))
    offset_width = float(offsets.max() - offsets.min())
    shifted = offset != 0 and offset_width <= OFFSET_SPREAD_PCT / 100.0 * abs(offset)

    # A disable delay is flat along load in both tables, so that is no fill
    flat = [axis for axis in ("slew", "load") if spread[axis] < NEAR_CONSTANT_PCT]
    shared = [axis for axis in flat if measured[axis] < NEAR_CONSTANT_PCT]
    fill_axes = [axis for axis in flat if axis not in shared]
    fill = f"kit table near-constant along {' and '.join(fill_axes)}"
    crossing = bool(sign_slew or sign_load)
    if fill_axes and crossing:
        text = f"{fill} while measured values change sign"
    elif fill_axes:
        text = fill
    elif crossing:
        text = "measured values change sign"
    elif shifted:
        text = (f"measured values offset from the kit's by a near-constant "
                f"{offset * PS_PER_NS:+.0f} ps")
    else:
        text = "cause not determined"
    offset_cause = shifted and not (fill_axes or crossing)
    return {
        "spread_slew_pct": spread["slew"],
        "spread_load_pct": spread["load"],
        "near_constant":   flat,
        "shared_constant": shared,
        "sign_slew":       sign_slew,
        "sign_load":       sign_load,
        "offset_ns":       offset,
        "offset_width_ns": offset_width,
        "shifted":         shifted,
        "offset_cause":    offset_cause,
        "text":            text,
    }


def straight_fall_pct(offset_ns, fall_ns):
    """Share of the held current that a delay offset by offset_ns ends at"""
    # Earlier than the 10 % point by the share of a fall taken as straight
    upper, lower = DISABLE_LEVELS_PCT
    return lower + (upper - lower) * offset_ns / fall_ns


def disable_offset(name, found, rows):
    """An offset disable delay as a share of the arc's own current fall, or None"""
    prefix, kind = name.rsplit(" ", 1)
    if not found.get("offset_cause") or kind not in DELAY_OF.values() \
            or not prefix.endswith(" three_state_disable"):
        return None

    # The transition of a disable arc is the driver current's fall
    edge = kind.removeprefix("cell_")
    falls = [r["ours"] for r in rows if r["class"] == f"{prefix} {edge}_transition"]
    if not falls:
        raise KitMedianError(f"{name}: no {edge}_transition of the arc to weigh its offset")
    fall = float(np.median(falls))
    if not (np.isfinite(fall) and fall > 0):
        raise KitMedianError(f"{name}: {edge}_transition median {fall} is not a positive number")
    share = found["offset_ns"] / fall
    upper, lower = DISABLE_LEVELS_PCT
    out = {"edge": edge, "fall_ns": fall, "share": share, "level_pct": None}
    if 0 < share <= 1:
        out["level_pct"] = straight_fall_pct(found["offset_ns"], fall)
        out["text"] = (f"the kit's delay ends near the driver current's "
                       f"{out['level_pct']:.0f}% point on a straight fall")
    elif share < 0:
        out["text"] = f"the kit's delay ends after the driver current's {lower:g}% point"
    else:
        out["text"] = (f"the kit's delay ends before the driver current's {upper:g}% point")
    return out


# Delay table of each transition table's edge
DELAY_OF = {"rise_transition": "cell_rise", "fall_transition": "cell_fall"}


def repeats_delay(name, rows):
    """The kit delay table that a transition class's kit values repeat, or None"""
    prefix, kind = name.rsplit(" ", 1)
    if kind not in DELAY_OF:
        return None
    delay = f"{prefix} {DELAY_OF[kind]}"
    own = {(r["slew"], r["load"]): r["kit"] for r in rows if r["class"] == name}
    other = {(r["slew"], r["load"]): r["kit"] for r in rows if r["class"] == delay}
    if not own or set(own) != set(other):
        return None
    same = all(abs(own[point] - other[point]) <= 1e-9 * abs(other[point]) for point in own)
    return DELAY_OF[kind] if same else None


def marks(result, rows, bound=BOUND_PCT):
    """Cause of every arc class whose median is above the bound."""
    out = {}
    for name, entry in result["classes"].items():
        if entry["median"] > bound:
            found = cause([r for r in rows if r["class"] == name])
            delay = repeats_delay(name, rows)
            if delay is not None:
                found["text"] = f"kit transition table repeats its {delay} table"
            weighed = disable_offset(name, found, rows)
            if weighed is not None:
                found["disable"] = weighed
                found["text"] += f", so {weighed['text']}"
            out[name] = found
    return out


# ==============================================================================
# Report and plot
# ==============================================================================

def report(corner, kit_corner, result, misses, rows, load_limits):
    if "capacitance" not in result:
        raise KitMedianError("K1 result has no pin capacitance ratios to report")
    marked = marks(result, rows)
    bins = [f"{lo:g}-{hi:g}" if np.isfinite(hi) else f">{lo:g}"
            for lo, hi in zip(BINS_PCT[:-1], BINS_PCT[1:])]
    width = max([58] + [len(name) for name in result["classes"]])
    lines = [
        f"K1 {corner} against kit corner {kit_corner}",
        f"  entries compared   {result['entries']}",
        f"  pooled median      {result['pooled']:.2f} %   (bound {BOUND_PCT:g} %)",
        "",
        "  cell                         median %",
    ]
    for cell, median in result["cells"].items():
        lines.append(f"  {cell:28s} {median:8.2f}")

    # Arc classes
    lines += ["", f"  {'arc class':{width - 2}s} median %   histogram of entries, bins in %",
              "  " + " " * (width + 10) + " ".join(f"{b:>6s}" for b in bins)]
    for name, entry in result["classes"].items():
        counts = " ".join(f"{c:6d}" for c in entry["histogram"])
        flag = "*" if name in marked else " "
        lines.append(f"  {name:{width}s} {entry['median']:8.2f}{flag}  {counts}")

    # Causes of marked classes
    if marked:
        lines += ["", f"  * class median above {BOUND_PCT:g} %, reported and not bound"]
    for name, found in marked.items():
        lines += ["", f"  {name:{width}s} {result['classes'][name]['median']:8.2f} %",
                  f"    kit spread, slew      {found['spread_slew_pct']:.3g} %  "
                  f"(largest over loads, near-constant below {NEAR_CONSTANT_PCT:g} %)",
                  f"    kit spread, load      {found['spread_load_pct']:.3g} %  "
                  "(largest over slews)"]
        for title, places in (("sign change, slew", found["sign_slew"]),
                              ("sign change, load", found["sign_load"])):
            for number, place in enumerate(places):
                lines.append(f"    {title if number == 0 else '':21s} {place}")
        if not found["sign_slew"] and not found["sign_load"]:
            lines.append(f"    {'sign change':21s} none")
        if found["shared_constant"]:
            lines.append(f"    {'both near-constant':21s} kit and measured, along "
                         f"{' and '.join(found['shared_constant'])}")
        if found["shifted"]:
            lines.append(f"    {'offset from the kit':21s} median {found['offset_ns'] * PS_PER_NS:+.1f} ps, "
                         f"{found['offset_width_ns'] * PS_PER_NS:.1f} ps from least to greatest  "
                         f"(within {OFFSET_SPREAD_PCT:g} % of the median)")
        if "disable" in found:
            weighed = found["disable"]
            upper, lower = DISABLE_LEVELS_PCT
            lines.append(f"    {'current fall':21s} {weighed['fall_ns'] * PS_PER_NS:.1f} ps from "
                         f"{upper:g} % to {lower:g} % of the held current "
                         f"(median {weighed['edge']}_transition), offset {weighed['share']:.2f} of it")
        lines.append(f"    {'cause':21s} {found['text']}")

    # Pin capacitance
    high = 1.0 + BOUND_PCT / 100.0
    beyond = any(row["marked"] for row in result["capacitance"])
    lines += ["", "  Each pin's capacitance is listed with the kit's and their ratio, "
                  "rise and fall apart.",
              f"  {'cell':28s} {'pin':8s} {'edge':5s} {'ours pF':>10s} {'kit pF':>10s} "
              f"{'ratio':>8s}   {'cause' if beyond else ''}".rstrip()]
    for row in result["capacitance"]:
        flag = "*" if row["marked"] else " "
        lines.append(f"  {row['cell']:28s} {row['pin']:8s} {row['edge']:5s} {row['ours']:10.5f} "
                     f"{row['kit']:10.5f} {row['ratio']:8.4f}{flag}  {row['cause'] or ''}".rstrip())
    if beyond:
        lines += ["", f"  * ratio above {high:g} or below {1.0 / high:g}, reported and not bound"]

    # Pad load limit
    lines += ["", f"  Each output pad pin's max_capacitance, where its slowest transition reaches "
                  f"{liberty.TRANSITION_LIMIT_NS:g} ns,",
              "  is listed with the kit's and their ratio, reported and not bound.",
              f"  {'cell':28s} {'pin':8s} {'ours pF':>10s} {'kit pF':>10s} {'ratio':>8s}"]
    if not load_limits:
        lines.append("  no output pad among the cells")
    for row in load_limits:
        if row["ours"] is None:
            lines.append(f"  {row['cell']:28s} {row['pin']:8s} {'none':>10s} {row['kit']:10.5f}"
                         "   driving arcs left out")
        else:
            lines.append(f"  {row['cell']:28s} {row['pin']:8s} {row['ours']:10.5f} "
                         f"{row['kit']:10.5f} {row['ratio']:8.4f}")

    lines += ["", f"  verdict            {'FAIL' if misses else 'pass'}"]
    lines += [f"  {m}" for m in misses]
    return "\n".join(lines) + "\n"


def plot(result, path, corner, kit_corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(result["classes"])
    if not names:
        raise KitMedianError("no arc class to plot")
    lows = np.array(BINS_PCT[:-1], dtype=float)
    highs = np.array(BINS_PCT[1:], dtype=float)
    closed = np.isfinite(highs)
    widths = highs[closed] - lows[closed]
    last = lows[~closed][0]

    # Panels run down the first column, then the second
    columns = 1 if len(names) <= ONE_COLUMN_CLASSES else 2
    rows = -(-len(names) // columns)
    figure, grid = plt.subplots(rows, columns, squeeze=False, sharex=True,
                                figsize=(7 * columns, 1.0 + PANEL_HEIGHT_IN * rows))
    axes = [grid[k % rows, k // rows] for k in range(len(names))]
    for spare in range(len(names), rows * columns):
        figure.delaxes(grid[spare % rows, spare // rows])

    # Bins differ in width, so bar areas, not heights, count the entries
    for axis, name in zip(axes, names):
        entry = result["classes"][name]
        counts = np.asarray(entry["histogram"])
        if counts.shape != lows.shape:
            raise KitMedianError(f"{name}: histogram has {counts.size} bins, expected {lows.size}")
        axis.bar(lows[closed], counts[closed] / widths, width=widths,
                 align="edge", color="0.4", edgecolor="white")
        axis.axvline(BOUND_PCT, color="tab:red", linestyle="--", linewidth=1.0,
                     label=f"K1 bound {BOUND_PCT:g} %")
        axis.text(0.99, 0.9, f"{int(counts[~closed][0])} entries above {last:g} %",
                  transform=axis.transAxes, ha="right", va="top", fontsize=7)
        above = "  (above bound)" if entry["median"] > BOUND_PCT else ""
        axis.set_title(f"{name}, median {entry['median']:.2f} %{above}", fontsize=8)
        axis.set_ylabel("entries per %", fontsize=7)
        axis.tick_params(axis="y", labelsize=7)
    axes[0].legend(fontsize=7, loc="center right")

    # A column's last panel may sit above a removed spare
    ticks = [edge for edge in BINS_PCT if np.isfinite(edge)]
    axes[-1].set_xticks(ticks, [f"{edge:g}" for edge in ticks], fontsize=7)
    axes[-1].set_xlim(0, last)
    for column in range(columns):
        bottom = axes[min((column + 1) * rows, len(axes)) - 1]
        bottom.xaxis.set_tick_params(labelbottom=True, labelsize=7)
        bottom.set_xlabel("error against the kit table (%)", fontsize=8)

    # Margins in inches, since a fitted layout slows with many panels
    width, height = figure.get_size_inches()
    figure.suptitle(f"K1 error histograms, {corner} against kit corner {kit_corner}",
                    fontsize=9, y=1 - 0.2 / height)
    panel_width = (width - 0.95 - MARGIN_IN["column"] * (columns - 1)) / columns
    panel_height = (height - 1.1 - MARGIN_IN["row"] * (rows - 1)) / rows
    figure.subplots_adjust(left=0.75 / width, right=1 - 0.2 / width,
                           bottom=0.5 / height, top=1 - 0.6 / height,
                           wspace=MARGIN_IN["column"] / panel_width,
                           hspace=MARGIN_IN["row"] / panel_height)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return figure


def corner_report(corner, cells, build):
    """K1 of the cells at one corner, its report and plot written"""
    kit_corner = corner.kit_name
    if kit_corner is None:
        raise KitMedianError(f"the kit ships no library at {corner.name}")
    rows, capacitance, limits = [], [], []
    for cell in cells:
        data = tables.load(Path(build) / "tables" / corner.name / f"{cell}.json")
        rows += entries(data, kit_corner)
        capacitance += ratios(data, kit_corner)
        limits += load_limits(data, kit_corner)
    result, misses = judge(rows, capacitance=capacitance)
    text = report(corner.name, kit_corner, result, misses, rows, limits)
    out = Path(build) / "reports" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    (out / "k1.txt").write_text(text)
    plot(result, out / "k1.png", corner.name, kit_corner)
    return {"result": result, "misses": misses, "text": text, "rows": rows, "limits": limits}


def main(corner, cells, build):
    # Nothing to judge where the kit ships no tables
    if corner.kit_name is None:
        shipped = [shipped_corner.name for shipped_corner in corners.shipped()]
        return scope.not_applied("K1", corner, "the kit ships its libraries only at "
                                 f"{scope.spoken(shipped)}", build)

    found = corner_report(corner, cells, build)
    sys.stdout.write(found["text"])
    return 1 if found["misses"] else 0
