# ------------------------------------------------------------------------------
# slipr/inversion.py  Temperature inversion of delay across corners
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from . import corners, tables

DELAY_KINDS    = {"cell_rise": "rise", "cell_fall": "fall"}
PLOT_STYLES    = {"cell_rise": "-", "cell_fall": "--"}
PS_PER_NS      = 1000.0

# Flat band of a change between two temperatures
# The 0.2 % is the bound that the step rule's study set on table values
# against a 1 ps fixed-step reference (runs/step_rule.md). The 0.5 ps floor
# keeps a band for delays near zero, where 0.2 % of the value shrinks to nothing.
FLAT_PCT       = 0.2
FLAT_PS        = 0.5

EXTRAPOLATED   = "*"

STEP_RISING    = "rising"
STEP_FALLING   = "falling"
STEP_FLAT      = "flat"
NO_TREND       = "fewer than two temperatures"


class InversionError(ValueError):
    """A table file, corner or arc that the inversion report can't read."""


# ==============================================================================
# Gathering
# ==============================================================================

def supply_key(corner):
    return (corners.PROCESSES.index(corner.process), corner.vdd, corner.iovdd)


def supply_label(corner):
    return f"{corner.process} {corner.vdd:.2f} V {corner.iovdd:.2f} V"


def ordered_corners(corner_names):
    """Corners parsed, by supply series and temperature, none given twice"""
    parsed = {}
    for name in corner_names:
        try:
            corner = corners.parse(name)
        except corners.CornerError as error:
            raise InversionError(f"corner {name!r} can't be read: {error}") from error
        if corner.name in parsed:
            raise InversionError(f"corner {corner.name} is given twice")
        parsed[corner.name] = corner
    if not parsed:
        raise InversionError("no corner given")
    return sorted(parsed.values(), key=lambda corner: (supply_key(corner), corner.temp))


def read_tables(build, corner, cell):
    """One corner's table file of a cell, checked against its name"""
    path = Path(build) / "tables" / corner.name / f"{cell}.json"
    if not path.exists():
        raise InversionError(f"corner {corner.name} has no table file of {cell}: {path}")
    try:
        data = tables.load(path)
    except tables.TableError as error:
        text = str(error)
        raise InversionError(text if str(path) in text else f"{path}: {text}") from error
    if data["cell"] != cell or data["corner"] != corner.name:
        raise InversionError(f"{path}: holds {data['cell']} at {data['corner']}, "
                             f"not {cell} at {corner.name}")
    if not isinstance(data.get("left_out", {}), dict):
        raise InversionError(f"{path}: left_out is not a dict of arcs")
    return path, data


def arc_series(key, loaded):
    """Grid and supply series of one arc, left-out corners skipped"""
    grid, grid_path = None, None
    series = {}
    for corner, path, data in loaded:
        entry = series.setdefault(supply_key(corner), {
            "supply":   supply_label(corner),
            "temps":    [],
            "corners":  [],
            "delays":   {kind: [] for kind in DELAY_KINDS},
            "left_out": [],
        })
        if key in data["arcs"]:
            arc = data["arcs"][key]
            for kind in DELAY_KINDS:
                index_1, index_2, values = tables.table(arc, kind, where=f"{path} {key}")
                entry["delays"][kind].append(values * PS_PER_NS)

            # The tables of every corner share one grid, so the points match
            if grid is None:
                grid, grid_path = (index_1, index_2), path
            elif not (np.array_equal(grid[0], index_1) and np.array_equal(grid[1], index_2)):
                raise InversionError(f"{path}: grid of {key} differs from that in {grid_path}")
            entry["temps"].append(corner.temp)
            entry["corners"].append(corner.name)
        elif key in data.get("left_out", {}):
            entry["left_out"].append(corner.name)
        else:
            raise InversionError(f"{path}: arc {key} is missing and not left out")
    return {
        "index_1": None if grid is None else grid[0],
        "index_2": None if grid is None else grid[1],
        "series":  [series[supply] for supply in sorted(series)],
    }


def gather(corner_names, cells, build):
    """Delay tables of every cell and arc, in supply series."""
    ordered = ordered_corners(corner_names)
    if not cells:
        raise InversionError("no cell given")
    if len(set(cells)) != len(cells):
        raise InversionError(f"a cell is given twice in {', '.join(cells)}")
    out = []
    for cell in cells:
        loaded = [(corner, *read_tables(build, corner, cell)) for corner in ordered]
        keys = set()
        for _, _, data in loaded:
            keys |= set(data["arcs"]) | set(data.get("left_out", {}))
        arcs = {key: arc_series(key, loaded) for key in sorted(keys)}
        out.append({"cell": cell, "arcs": arcs})
    return {
        "corners":      [corner.name for corner in ordered],
        "temperatures": sorted({corner.temp for corner in ordered}),
        "cells":        out,
    }


# ==============================================================================
# Table points
# ==============================================================================

def points(index_1, index_2):
    """Middle and four corner points of a grid, as (label, i, j)."""
    if index_1 is None or index_2 is None:
        return []
    slews, loads = len(index_1), len(index_2)

    # An even count has two middles, the lower one is taken
    even = [axis for axis, count in (("slew", slews), ("load", loads)) if count % 2 == 0]
    middle = "middle" if not even else f"middle, lower middle {' and '.join(even)}"
    return [
        (middle,                  (slews - 1) // 2, (loads - 1) // 2),
        ("first slew, first load", 0,               0),
        ("first slew, last load",  0,               loads - 1),
        ("last slew, first load",  slews - 1,       0),
        ("last slew, last load",   slews - 1,       loads - 1),
    ]


# ==============================================================================
# Spans and series trend
# ==============================================================================

def flat_band(before, after):
    return max(FLAT_PCT / 100.0 * max(abs(before), abs(after)), FLAT_PS)


def step(before, after):
    """Direction of the change from one delay to a later one, in ps"""
    change = after - before
    if abs(change) <= flat_band(before, after):
        return STEP_FLAT
    return STEP_RISING if change > 0 else STEP_FALLING


def further(direction, value, extreme):
    return value > extreme if direction == STEP_RISING else value < extreme


def runs_of(values):
    """Runs of one direction, as [direction, first, last] from extreme to extreme"""

    # A move back is taken from the run's extreme, so a slow one over several
    # steps ends the run as a fast one does and the density of temperatures
    # does not decide the trend. Of equal values the first is the extreme.
    runs = []
    greatest = least = 0
    for number in range(1, len(values)):
        value = values[number]

        # No run yet, both extremes held
        if not runs:
            greatest = number if value > values[greatest] else greatest
            least = number if value < values[least] else least
            if step(values[least], value) == STEP_RISING:
                runs.append([STEP_RISING, least, number])
            elif step(values[greatest], value) == STEP_FALLING:
                runs.append([STEP_FALLING, greatest, number])
            continue

        # The run goes on, or turns back past the band from its extreme
        direction, _, extreme = runs[-1]
        if further(direction, value, values[extreme]):
            runs[-1][2] = number
        elif step(values[extreme], value) not in (STEP_FLAT, direction):
            runs.append([step(values[extreme], value), extreme, number])
    return runs


def checked_values(temps, values):
    """Delays as floats, a missing or garbled one named by its temperature"""
    for temp, value in zip(temps, values):
        number = isinstance(value, (int, float, np.number)) and not isinstance(value, bool)
        if not number or not np.isfinite(value):
            raise InversionError(f"delay at {temp:g} C is not a finite number: {value!r}")
    return [float(value) for value in values]


def trend(temps, values):
    """Trend of delay against temperature, falling spans with it."""
    if len(temps) != len(values):
        raise InversionError(f"{len(temps)} temperatures for {len(values)} values")
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise InversionError(f"temperatures {temps} do not increase")
    values = checked_values(temps, values)
    if len(temps) < 2:
        return {"text": NO_TREND, "falling": [], "inverts": False}
    runs = runs_of(values)
    spans = [(temps[first], temps[last]) for direction, first, last in runs
             if direction == STEP_FALLING]
    if not runs:
        text = "flat"
    elif len(runs) == 1:
        text = "rises" if runs[0][0] == STEP_RISING else "falls"
    else:
        turns = [temps[first] for _, first, _ in runs[1:]]
        text = f"turns over at {' and '.join(f'{t:g}' for t in turns)} C"
    return {"text": text, "falling": spans, "inverts": bool(spans)}


def span_text(spans):
    if not spans:
        return "none"
    return ", ".join(f"{low:g} to {high:g} C" for low, high in spans)


# ==============================================================================
# Rows and text
# ==============================================================================

def arc_rows(cell, key, arc):
    """One row per edge, point and supply series of an arc"""
    rows = []
    grid_points = points(arc["index_1"], arc["index_2"]) or [("no table", None, None)]
    for kind, edge in DELAY_KINDS.items():
        for label, i, j in grid_points:
            for series in arc["series"]:
                values = [float(table[i, j]) for table in series["delays"][kind]]
                found = trend(series["temps"], values)
                note = ""
                if series["left_out"]:
                    note = f"left out at {', '.join(series['left_out'])}"
                rows.append({
                    "cell":    cell,
                    "arc":     key,
                    "edge":    edge,
                    "point":   label,
                    "middle":  i is None or label.startswith("middle"),
                    "supply":  series["supply"],
                    "values":  dict(zip(series["temps"], values)),
                    "trend":   found["text"],
                    "falling": found["falling"],
                    "inverts": found["inverts"],
                    "note":    note,
                })
    return rows


def rows_of(gathered):
    rows = []
    for entry in gathered["cells"]:
        for key, arc in entry["arcs"].items():
            rows += arc_rows(entry["cell"], key, arc)
    return rows


def temperature_heading(temp):
    return f"{temp:g} C" + (EXTRAPOLATED if corners.extrapolated(temp) else "")


def value_text(values, temp):
    if temp not in values:
        return "-"
    return f"{values[temp]:.1f}" + (EXTRAPOLATED if corners.extrapolated(temp) else "")


def columns(heads, body, right=()):
    """Lines of a table, text left and numbers right, two spaces apart"""
    widths = [max([len(head)] + [len(row[k]) for row in body]) for k, head in enumerate(heads)]
    lines = []
    for row in [heads] + body:
        cells = [text.rjust(width) if k in right else text.ljust(width)
                 for k, (text, width) in enumerate(zip(row, widths))]
        lines.append(("  " + "  ".join(cells)).rstrip())
    return lines


def points_text(gathered):
    """Middle point of each arc's grid"""
    heads = ["cell", "arc", "slews", "loads", "middle slew ns", "middle load pF"]
    body = []
    for entry in gathered["cells"]:
        for key, arc in entry["arcs"].items():
            if arc["index_1"] is None:
                body.append([entry["cell"], key, "-", "-", "-", "-"])
                continue
            _, i, j = points(arc["index_1"], arc["index_2"])[0]
            body.append([entry["cell"], key, str(len(arc["index_1"])), str(len(arc["index_2"])),
                         f"{arc['index_1'][i]:g}", f"{arc['index_2'][j]:g}"])
    return columns(heads, body, right=(2, 3, 4, 5))


def trend_text(rows, temperatures):
    heads = ["cell", "arc", "edge", "point", "supply", "trend", "falling"]
    heads += [temperature_heading(t) for t in temperatures] + ["note"]
    body = []
    for row in rows:
        falling = "-" if row["trend"] == NO_TREND else span_text(row["falling"])
        body.append([row["cell"], row["arc"], row["edge"], row["point"], row["supply"],
                     row["trend"], falling]
                    + [value_text(row["values"], t) for t in temperatures] + [row["note"]])
    right = range(7, 7 + len(temperatures))
    return columns(heads, body, right=right)


def summary_text(rows):
    """Supplies at which each arc's middle point inverts"""
    heads = ["cell", "arc", "edge", "inverts at", "no trend at"]
    body = []
    for row in rows:
        if not row["middle"]:
            continue
        name = [row["cell"], row["arc"], row["edge"]]
        if not body or body[-1][:3] != name:
            body.append(name + [[], []])
        if row["inverts"]:
            body[-1][3].append(row["supply"])
        elif row["trend"] == NO_TREND:
            body[-1][4].append(row["supply"])
    return columns(heads, [line[:3] + [", ".join(line[3]) or "none", ", ".join(line[4]) or "-"]
                           for line in body])


def report(gathered):
    """Text of the inversion report."""
    rows = rows_of(gathered)
    temperatures = gathered["temperatures"]
    lines = [
        "Temperature inversion of delay, written by slipr/inversion.py from the table files",
        f"  corners read       {', '.join(gathered['corners'])}",
        f"  cells              {', '.join(entry['cell'] for entry in gathered['cells'])}",
        f"  flat band          {FLAT_PCT:g} % of the larger value, at least {FLAT_PS:g} ps, "
        "for the change over a span of temperatures",
    ]
    if any(corners.extrapolated(t) for t in temperatures):
        lines.append(f"  {EXTRAPOLATED} values above {corners.MODEL_TEMP_MAX} C are "
                     f"{corners.EXTRAPOLATION_NOTE}")

    # Middle points
    lines += ["", "  The middle point of each arc takes the middle index of each axis, the lower "
                  "of the two middles", "  where an axis has an even count of points.", ""]
    lines += points_text(gathered)

    # Trends
    lines += ["", "  Each row gives the trend of one delay table point in one supply series "
                  "(process, vdd, iovdd)", "  over temperature, its falling spans and its delays "
                  "in ps. A dash marks a temperature at which", "  the series has no table, and "
                  "the falling spans of a series without a trend.", "",
              "  A span falls when its delay falls past the flat band from its first to its last "
              "temperature", "  and no rise inside it, over one step or several, passes the band. "
              "A rising span is judged", "  the same way. Each span runs from one extreme of "
              "the delay to the next, and the series", "  turns over at each extreme between "
              "two spans.", ""]
    lines += trend_text(rows, temperatures)

    # Summary
    lines += ["", "  The summary gives, for each delay table, the supplies at which its middle "
                  "point falls over at least", f"  one span, and those at which it "
                  f"has {NO_TREND}.", ""]
    lines += summary_text(rows)
    return "\n".join(lines) + "\n"


# ==============================================================================
# Plot
# ==============================================================================

def plot(cell, key, arc, path):
    """Delay against temperature at an arc's middle point, a line per supply and edge"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8.5, 4.5))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    grid_points = points(arc["index_1"], arc["index_2"])
    drawn = []
    if grid_points:
        label, i, j = grid_points[0]
        axis.set_title(f"{cell} {key}\ndelay at {arc['index_1'][i]:g} ns and "
                       f"{arc['index_2'][j]:g} pF ({label})", fontsize=9)
        for number, series in enumerate(arc["series"]):
            if not series["temps"]:
                continue
            for kind, edge in DELAY_KINDS.items():
                values = [table[i, j] for table in series["delays"][kind]]
                axis.plot(series["temps"], values, linestyle=PLOT_STYLES[kind], marker="o",
                          color=colours[number % len(colours)],
                          label=f"{series['supply']}, {edge}")
                drawn += series["temps"]

    # An arc left out at every corner still gets its figure
    if not drawn:
        axis.set_title(f"{cell} {key}", fontsize=9)
        axis.text(0.5, 0.5, "left out at every corner", transform=axis.transAxes,
                  ha="center", va="center")
    elif corners.extrapolated(max(drawn)):
        axis.axvspan(corners.MODEL_TEMP_MAX, max(drawn), color="0.9", zorder=0,
                     label="model extrapolation")
    if drawn:
        axis.set_xticks(sorted(set(drawn)))
        axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("delay (ps)", fontsize=8)
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def main(corner_names, cells, build, out_folder):
    gathered = gather(corner_names, cells, build)
    text = report(gathered)
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    (out / "inversion.txt").write_text(text)
    for entry in gathered["cells"]:
        for key, arc in entry["arcs"].items():
            plot(entry["cell"], key, arc, out / f"{entry['cell']}_{key}.png")
    sys.stdout.write(text)
    return 0
