# ------------------------------------------------------------------------------
# slipr/checks/diode_bias.py  Check N1, diode forward bias and charge
# ------------------------------------------------------------------------------

import re

import numpy as np

FORWARD_LIMIT_V = 0.25
SHARE_LIMIT     = 1e-3


class DiodeBiasError(ValueError):
    """A diode current file or figure that can't be read."""


def read_curves(text, sizes, points):
    """Forward current of each diode size against bias, from wrdata."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as error:
            raise DiodeBiasError(f"unparsed diode current line: {line.strip()}") from error
    if len({len(r) for r in rows}) > 1:
        raise DiodeBiasError("diode current lines differ in column count")
    data = np.asarray(rows, dtype=float)
    if data.ndim != 2 or data.shape != (points, 2 * len(sizes)):
        raise DiodeBiasError(f"diode current table has shape {data.shape}, "
                             f"expected ({points}, {2 * len(sizes)})")
    if not np.all(np.isfinite(data)):
        raise DiodeBiasError("diode current table holds a non-finite value")
    curves = {}
    for index, size in enumerate(sizes):
        bias = data[:, 2 * index]
        if np.any(np.diff(bias) <= 0):
            raise DiodeBiasError("diode bias column is not increasing")
        curves[size] = (bias, data[:, 2 * index + 1])
    return curves


def current(curves, diode, bias):
    """DC current of one diode at a bias inside the swept range."""
    size = (diode["kind"], diode["l"], diode["w"])
    if size not in curves:
        raise DiodeBiasError(f"no current curve for diode size {size}")
    volts, amps = curves[size]
    if not volts[0] <= bias <= volts[-1]:
        raise DiodeBiasError(f"bias {bias:.4g} V outside the swept {volts[0]:g} to {volts[-1]:g} V")
    return float(np.interp(bias, volts, amps))


def row(label, pair, diodes, forward, curves, transit, load_charge):
    """N1 figures of the diodes on one node pair in one run."""
    if not np.isfinite(forward):
        raise DiodeBiasError(f"{label}: forward bias is not finite")
    bias = min(forward, curves[next(iter(curves))][0][-1])
    charge = sum(transit[d["kind"]] * abs(current(curves, d, bias)) for d in diodes)
    share = None if load_charge is None else charge / load_charge
    return {
        "run":     label,
        "anode":   pair[0],
        "cathode": pair[1],
        "forward_v": forward,
        "tt_charge_c": charge,
        "share":   share,
    }


def summary(rows):
    """Worst forward bias and worst charge share over all rows."""
    if not rows:
        raise DiodeBiasError("no diode rows to judge")
    worst_bias = max(rows, key=lambda r: r["forward_v"])
    shared = [r for r in rows if r["share"] is not None]
    if not shared:
        raise DiodeBiasError("no timing run carries a load charge")
    worst_share = max(shared, key=lambda r: r["share"])
    return {
        "rows":            len(rows),
        "forward_v":       worst_bias["forward_v"],
        "forward_at":      f"{worst_bias['run']}: {worst_bias['anode']} to {worst_bias['cathode']}",
        "share":           worst_share["share"],
        "share_at":        f"{worst_share['run']}: {worst_share['anode']} to {worst_share['cathode']}",
        "forward_limit_v": FORWARD_LIMIT_V,
        "share_limit":     SHARE_LIMIT,
    }


def part_figures(rows):
    """Worst forward bias and charge share over the runs of one arc or pin"""
    if not rows:
        raise DiodeBiasError("no diode rows to judge")
    worst = max(rows, key=lambda r: r["forward_v"])
    figures = {"forward_v": worst["forward_v"],
               "forward_at": f"{worst['run']}: {worst['anode']} to {worst['cathode']}",
               "share": None, "share_at": None}
    shared = [r for r in rows if r["share"] is not None]
    if shared:
        worst = max(shared, key=lambda r: r["share"])
        figures["share"] = worst["share"]
        figures["share_at"] = f"{worst['run']}: {worst['anode']} to {worst['cathode']}"
    return figures


def part_failures(rows):
    """Lines naming each N1 bound that the runs of one arc or pin miss"""
    figures = part_figures(rows)
    out = []
    if figures["forward_v"] >= FORWARD_LIMIT_V:
        out.append(f"N1 forward bias {figures['forward_v']:.4f} V at {figures['forward_at']} "
                   f"is not below {FORWARD_LIMIT_V} V")
    if figures["share"] is not None and figures["share"] >= SHARE_LIMIT:
        out.append(f"N1 tt charge share {100 * figures['share']:.3e} % of the load charge at "
                   f"{figures['share_at']} is not below {100 * SHARE_LIMIT:g} %")
    return out


# ==============================================================================
# Arcs left out and their open-list rows
# ==============================================================================

# A row states each missed figure as the left-out report prints it, the
# bias in whole millivolts and the share to four digits
_LISTED = re.compile(r"N1 forward bias \d+ mV|N1 tt charge share \d\.\d{3}e[-+]\d+ %")


def left_out_key(cell, arc_key):
    """Open-list key of an arc left out of a library"""
    return f"slipr:arc:{cell}/{arc_key}"


def listed_text(figures):
    """Missed N1 figures as a row states them"""
    parts = []
    if figures["forward_v"] >= FORWARD_LIMIT_V:
        parts.append(f"N1 forward bias {figures['forward_v'] * 1e3:.0f} mV")
    if figures["share"] is not None and figures["share"] >= SHARE_LIMIT:
        parts.append(f"N1 tt charge share {100 * figures['share']:.3e} %")
    return parts


def listed_figures(reason):
    """N1 figures that an open-list row states"""
    return _LISTED.findall(reason)


def _figures_of(cell, key, entry):
    figures = entry.get("figures") if isinstance(entry, dict) else None
    if not isinstance(figures, dict) or not isinstance(figures.get("forward_v"), (int, float)):
        raise DiodeBiasError(f"{cell} left-out arc {key} carries no N1 figures")
    return figures


def listing_problems(cell, left_out, listed):
    """Left-out arcs whose open-list row is missing, stale or states another figure"""
    out = []
    for key, entry in left_out.items():
        row = left_out_key(cell, key)
        stated = listed_figures(listed.get(row, ""))
        measured = listed_text(_figures_of(cell, key, entry))
        if row not in listed:
            out.append(f"{cell} arc left out, N1 missed, and the open list does not list {row}")
        elif sorted(stated) != sorted(measured):
            out.append(f"{row} states {', '.join(stated) or 'no N1 figure'} where the run "
                       f"measures {', '.join(measured)}")
    prefix = left_out_key(cell, "")
    for row in listed:
        if row.startswith(prefix) and row[len(prefix):] not in left_out:
            out.append(f"{row} is listed, but the arc passes N1 and is written; remove the row")
    return out


def left_out_report(cell, left_out, listed):
    """N1 report lines of the arcs left out"""
    lines = []
    for key, entry in left_out.items():
        state = "listed" if left_out_key(cell, key) in listed else "NOT LISTED"
        lines.append(f"  left out {key}, {state} as {left_out_key(cell, key)}")
        lines += [f"    {miss}" for miss in entry["misses"]]
        lines.append(f"    row states  {', '.join(listed_text(_figures_of(cell, key, entry)))}")
    return "\n".join(lines) + "\n" if lines else ""


def failures(figures):
    """Lines naming each N1 bound that a summary misses."""
    out = []
    for key in ("forward_v", "share"):
        if key not in figures or not np.isfinite(figures[key]):
            out.append(f"N1 figure {key} missing or not finite")
    if out:
        return out
    if figures["forward_v"] >= FORWARD_LIMIT_V:
        out.append(f"N1 forward bias {figures['forward_v']:.4f} V at {figures['forward_at']} "
                   f"is not below {FORWARD_LIMIT_V} V")
    if figures["share"] >= SHARE_LIMIT:
        out.append(f"N1 tt charge share {100 * figures['share']:.3e} % of the load charge at "
                   f"{figures['share_at']} is not below {100 * SHARE_LIMIT:g} %")
    return out


def report(cell, corner, figures, problems):
    """Short N1 report of one cell at one corner."""
    lines = [
        f"N1 {cell} {corner}",
        f"  diode rows judged       {figures['rows']} node pairs, counted once a run",
        f"  largest forward bias    {figures['forward_v'] * 1e3:.3f} mV   (limit {FORWARD_LIMIT_V * 1e3:g} mV)",
        f"    at {figures['forward_at']}",
        f"  largest tt charge share {100 * figures['share']:.3e} % of the load charge   "
        f"(limit {100 * SHARE_LIMIT:g} %)",
        f"    at {figures['share_at']}",
        f"  verdict                 {'FAIL' if problems else 'pass'}",
    ]
    lines += [f"  {p}" for p in problems]
    return "\n".join(lines) + "\n"
