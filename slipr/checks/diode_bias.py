# ------------------------------------------------------------------------------
# slipr/checks/diode_bias.py  Check N1, diode forward bias and charge
# ------------------------------------------------------------------------------

import re

import numpy as np

from .. import scan, spice

FORWARD_LIMIT_V = 0.25
SHARE_LIMIT     = 1e-3

# Second look, a repeat with the kit's card on the tripping diodes
MOVE_SHARE      = 1e-3
MOVE_FLOOR_S    = 1e-12

# Transit-time scan, a move's growth over each decade of tt
SCAN_FACTOR     = 2.0

# Digits of an ngspice measure line, six after the point
LOG_DIGITS      = 7

# Scan verdicts that keep an arc out, as a row states them
SCAN_MISSES     = ("cannot run", "did not converge", "reference differs", "waveform differs",
                   "unresolved", "not in proportion")


class DiodeBiasError(ValueError):
    """A diode current file or figure that can't be read."""


def read_curves(text, sizes, points):
    """Forward current of each diode size against bias, from wrdata."""
    try:
        rows = spice.data_rows(text)
    except ValueError as error:
        raise DiodeBiasError(f"unparsed diode current line: {error}") from error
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
        "cleared": False,
    }


def _at(row):
    return f"{row['run']}: {row['anode']} to {row['cathode']}"


def _judged(rows):
    """Largest forward bias held to the bound, rows cleared by a second look aside"""
    held = [r for r in rows if not r["cleared"]]
    if not held:
        return None, None
    worst = max(held, key=lambda r: r["forward_v"])
    return worst["forward_v"], _at(worst)


def summary(rows, looks=()):
    """Worst forward bias and worst charge share over all rows."""
    if not rows:
        raise DiodeBiasError("no diode rows to judge")
    worst_bias = max(rows, key=lambda r: r["forward_v"])
    shared = [r for r in rows if r["share"] is not None]
    if not shared:
        raise DiodeBiasError("no timing run carries a load charge")
    worst_share = max(shared, key=lambda r: r["share"])
    judged_v, judged_at = _judged(rows)
    return {
        "rows":            len(rows),
        "forward_v":       worst_bias["forward_v"],
        "forward_at":      _at(worst_bias),
        "judged_v":        judged_v,
        "judged_at":       judged_at,
        "share":           worst_share["share"],
        "share_at":        _at(worst_share),
        "forward_limit_v": FORWARD_LIMIT_V,
        "share_limit":     SHARE_LIMIT,
        "second_look":     list(looks),
    }


def part_figures(rows, looks=()):
    """Worst forward bias and charge share over the runs of one arc or pin"""
    if not rows:
        raise DiodeBiasError("no diode rows to judge")
    worst = max(rows, key=lambda r: r["forward_v"])
    judged_v, judged_at = _judged(rows)
    figures = {"forward_v": worst["forward_v"], "forward_at": _at(worst),
               "judged_v": judged_v, "judged_at": judged_at,
               "share": None, "share_at": None, "second_look": list(looks)}
    shared = [r for r in rows if r["share"] is not None]
    if shared:
        worst = max(shared, key=lambda r: r["share"])
        figures["share"] = worst["share"]
        figures["share_at"] = _at(worst)
    return figures


def part_failures(rows, looks=()):
    """Lines naming each N1 bound that the runs of one arc or pin miss"""
    figures = part_figures(rows, looks)
    out = []
    if figures["judged_v"] is not None and figures["judged_v"] >= FORWARD_LIMIT_V:
        out.append(f"N1 forward bias {figures['judged_v']:.4f} V at {figures['judged_at']} "
                   f"is not below {FORWARD_LIMIT_V} V")
    if figures["share"] is not None and figures["share"] >= SHARE_LIMIT:
        out.append(f"N1 tt charge share {100 * figures['share']:.3e} % of the load charge at "
                   f"{figures['share_at']} is not below {100 * SHARE_LIMIT:g} %")
    out += [look_failure(look) for look in looks if not look["passes"]]
    return out


# ==============================================================================
# Second look
# ==============================================================================

def _number(deck, run, name, result):
    """One measured value of a run, a finite number or an error"""
    value = result.get(name) if isinstance(result, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        state = "missing" if value is None else f"{value!r}, not a finite number"
        raise DiodeBiasError(f"{deck}: the {run} run's {name} is {state}")
    return float(value)


def move(value, load, first, repeat):
    """One value's move between the first run and the repeat"""
    return {
        "value":       value,
        "load":        load,
        "first_s":     first,
        "repeat_s":    repeat,
        "move_s":      abs(repeat - first),
        "allowance_s": max(MOVE_SHARE * abs(first), MOVE_FLOOR_S),
    }


def largest_move(moves):
    """The move largest against its allowance"""
    if not moves:
        raise DiodeBiasError("no measured values to compare")
    return max(moves, key=lambda m: m["move_s"] / m["allowance_s"])


def moved(item):
    """A move that reaches its allowance"""
    return not item["move_s"] < item["allowance_s"]


def look(deck, tripping, forward, values, first, repeat, scanned=None):
    """Second look of one deck, judged on every value it measures

    tripping lists the pairs past the bound with the cards of their
    instances, forward each bias result of the deck with its pair, and
    values each measured result with its table name and load. Where the
    repeat stopped at its count, scanned is the transit-time scan that
    takes its place.
    """
    if not isinstance(repeat, dict):
        raise DiodeBiasError(f"{deck}: no second look result")
    failure = repeat.get("_failed")
    if failure is not None and not isinstance(failure, str):
        raise DiodeBiasError(f"{deck}: second look failure {failure!r} is not a reason")
    converged = failure is None

    def bias(result, run, pair):
        names = [name for name, other in forward if tuple(other) == tuple(pair)]
        if not names:
            raise DiodeBiasError(f"{deck}: no forward bias result for {pair[0]} to {pair[1]}")
        return max(_number(deck, run, name, result) for name in names)

    pairs = []
    for pair in tripping:
        pairs.append({
            "anode":     pair["anode"],
            "cathode":   pair["cathode"],
            "first_v":   bias(first, "first", (pair["anode"], pair["cathode"])),
            "repeat_v":  bias(repeat, "repeat", (pair["anode"], pair["cathode"])) if converged else None,
            "instances": pair["instances"],
        })
    worst = None
    if converged:
        worst = largest_move([move(table, load, _number(deck, "first", name, first),
                                   _number(deck, "repeat", name, repeat))
                              for name, table, load in values])
    return {
        "deck":      deck,
        "pairs":     pairs,
        "converged": converged,
        "failure":   failure,
        "move":      worst,
        "scan":      scanned,
        "passes":    (converged and not moved(worst)) or
                     (not converged and scanned is not None and scanned["passes"]),
    }


# ==============================================================================
# Transit-time scan
# ==============================================================================

def log_unit(value):
    """One unit in the last digit of an ngspice measure line"""
    if value == 0:
        return 0.0
    return 10.0 ** (np.floor(np.log10(abs(value))) - (LOG_DIGITS - 1))


def proportion(small, large, ratio):
    """A move's growth over one step of tt, within SCAN_FACTOR of the step"""
    grown = float(large / small)
    return {"grown": grown, "ratio": ratio,
            "holds": bool(ratio / SCAN_FACTOR <= grown <= ratio * SCAN_FACTOR)}


def scan_look(deck, values, first, points, unread=None):
    """Transit-time scan of one deck whose kit-card repeat stopped at its count

    points holds (divisor, result) of the reference run, divisor None, and
    of each run at the kit's cards with tt divided. Every point must
    converge, and every value's move from the reference must be resolved,
    grow in proportion to tt over each decade within SCAN_FACTOR, and,
    scaled from the largest tt of the scan to the kit's, stay below the
    second look's allowance.
    """
    item = {"deck": deck, "points": [], "values": [], "verdict": None, "reason": None,
            "scaled": None, "passes": False}
    if unread is not None:
        item["verdict"], item["reason"] = "cannot run", f"the scan can't read the deck: {unread}"
        return item
    found = dict(points)
    wanted = (None,) + scan.DIVISORS
    if len(points) != len(wanted) or set(found) != set(wanted):
        raise DiodeBiasError(f"{deck}: scan holds points {[d for d, _ in points]}, "
                             f"expected {list(wanted)}")
    for divisor in wanted:
        result = found[divisor]
        failure = result.get("_failed") if isinstance(result, dict) else "no result"
        item["points"].append({"divisor": divisor, "failure": failure, "largest": None})
    misses = []
    failed = [point for point in item["points"] if point["failure"] is not None]
    for point in failed[:1]:
        tag = "reference" if point["divisor"] is None else f"tt divided by {point['divisor']:g}"
        misses.append(("did not converge", f"the {tag} run did not converge: {point['failure']}"))
    if found[None].get("_failed") is None:
        misses += _scan_moves(item, deck, values, first, found)
    if misses:
        item["verdict"], item["reason"] = misses[0]
        return item

    # Largest tt of the scan scaled to the kit's
    divisor = scan.DIVISORS[-1]
    scaled = [move(row["value"], row["load"], row["first_s"],
                   row["first_s"] + divisor * row["moves_s"][-1]) for row in item["values"]]
    item["scaled"] = largest_move(scaled)
    if moved(item["scaled"]):
        item["verdict"] = "moved"
        item["reason"] = (f"the move at tt divided by {divisor:g}, scaled by {divisor:g}, "
                          f"is {move_text(item['scaled'])}")
        return item
    item["passes"], item["verdict"] = True, "pass"
    return item


def _scan_moves(item, deck, values, first, found):
    """Each value's moves at the converged points, with what misses"""
    misses = []
    converged = [d for d in scan.DIVISORS if found[d].get("_failed") is None]

    # Reference against the first run, and waveforms against the log
    reference = found[None]
    for name, table, load in values:
        stated = _number(deck, "first", name, first)
        logged = _number(deck, "reference", name, reference)
        if abs(logged - stated) > log_unit(stated):
            misses.append(("reference differs", f"the reference run's {name} {logged:.6e} s is "
                                                f"not the first run's {stated:.6e} s"))
        for divisor in [None] + converged:
            result = found[divisor]
            waves = result.get("_waves", {})
            if name not in waves or not np.isfinite(waves[name]):
                raise DiodeBiasError(f"{deck}: scan run {divisor} has no waveform value {name}")
            logged = _number(deck, f"scan {divisor}", name, result)
            if abs(waves[name] - logged) > log_unit(logged):
                misses.append(("waveform differs",
                               f"{name} from the waveform, {waves[name]:.15e} s, is not the "
                               f"log's {logged:.6e} s at tt divided by {divisor}"))

    # Moves from the reference
    for name, table, load in values:
        base = reference["_waves"][name]
        at = reference.get("_waves_at", {}).get(name, abs(base))
        row = {"value": table, "load": load, "first_s": _number(deck, "first", name, first),
               "moves_s": [float(found[d]["_waves"][name] - base) if d in converged else None
                           for d in scan.DIVISORS],
               "resolution_s": scan.resolution(at), "decades": []}
        item["values"].append(row)
        found_moves = [m for m in row["moves_s"] if m is not None]
        if any(abs(m) < row["resolution_s"] for m in found_moves):
            misses.append(("unresolved", f"{table} at {_load_text(load)} moves below the "
                                         f"resolution of {row['resolution_s']:.1e} s"))
            continue

        # Each decade whose two points converged, judged only with all three
        steps = list(zip(scan.DIVISORS, row["moves_s"]))
        for (small_div, small), (large_div, large) in zip(steps, steps[1:]):
            if small is not None and large is not None:
                row["decades"].append(proportion(small, large, small_div / large_div))
        if len(converged) < len(scan.DIVISORS):
            continue
        if not all(decade["holds"] for decade in row["decades"]):
            grown = [f"{decade['grown']:.3g}" for decade in row["decades"]]
            misses.append(("not in proportion", f"{table} at {_load_text(load)} grows "
                                                f"{' and '.join(grown)} times over the decades "
                                                f"of tt, not within {SCAN_FACTOR:g} of 10"))
    for index, divisor in enumerate(scan.DIVISORS):
        if divisor not in converged:
            continue
        largest = max(item["values"], key=lambda row: abs(row["moves_s"][index]))
        item["points"][index + 1]["largest"] = {"value": largest["value"], "load": largest["load"],
                                                "move_s": largest["moves_s"][index]}
    return misses


def scan_note(items):
    """Comment of an arc whose N1 pass rests on a scaled move"""
    worst = largest_move([item["scaled"] for item in items])
    return (f"N1 passed by a transit-time scan, not a run of the kit's card: the largest move at "
            f"tt divided by {scan.DIVISORS[-1]:g}, scaled to the kit's tt, is {worst['value']} "
            f"{worst['move_s'] * 1e12:.3f} ps against {worst['allowance_s'] * 1e12:.3f} ps")


def _load_text(load):
    return "every load" if load is None else f"{load:g} pF"


def move_text(item):
    """A move in ps and per cent of its first value"""
    share = 100 * item["move_s"] / abs(item["first_s"]) if item["first_s"] else float("inf")
    return (f"{item['value']} at {_load_text(item['load'])}, {item['move_s'] * 1e12:.3f} ps, "
            f"{share:.4f} %, allowance {item['allowance_s'] * 1e12:.3f} ps")


def look_failure(item):
    """Line naming a second look that misses"""
    if not item["converged"] and item["scan"] is not None:
        return (f"N1 second look of {item['deck']} stopped at its count, and its transit-time "
                f"scan {item['scan']['verdict']}: {item['scan']['reason']}")
    if not item["converged"]:
        return f"N1 second look of {item['deck']} did not converge: {item['failure']}"
    return (f"N1 second look of {item['deck']} moves {move_text(item['move'])}, "
            f"not below the allowance")


# ==============================================================================
# Arcs left out and their open-list rows
# ==============================================================================

# A row states each missed figure as the left-out report prints it, the
# bias in whole millivolts, the share to four digits and the second look's
# largest move to a tenth of a picosecond
_LISTED = re.compile(r"N1 forward bias \d+ mV|N1 tt charge share \d\.\d{3}e[-+]\d+ %"
                     r"|second look moves \w+ \d+\.\d ps|second look did not converge"
                     r"|transit-time scan (?:moves \w+ \d+\.\d ps|"
                     + "|".join(SCAN_MISSES) + ")")


def left_out_key(cell, corner_name, arc_key):
    """Open-list key of an arc left out of one corner's library"""
    return f"slipr:arc:{cell}/{corner_name}/{arc_key}"


def n1_entries(left_out):
    """Left-out arcs of N1, an entry naming no check being one"""
    return {key: entry for key, entry in left_out.items()
            if not isinstance(entry, dict) or entry.get("check", "N1") == "N1"}


def listed_text(figures):
    """Missed N1 figures as a row states them"""
    parts = []
    if figures["judged_v"] is not None and figures["judged_v"] >= FORWARD_LIMIT_V:
        parts.append(f"N1 forward bias {figures['judged_v'] * 1e3:.0f} mV")
    if figures["share"] is not None and figures["share"] >= SHARE_LIMIT:
        parts.append(f"N1 tt charge share {100 * figures['share']:.3e} %")
    missed = [item for item in figures["second_look"] if not item["passes"]]
    scanned = [item["scan"] for item in missed if not item["converged"] and item.get("scan")]
    if scanned:
        worst = scanned[0]
        if worst["verdict"] == "moved":
            parts.append(f"transit-time scan moves {worst['scaled']['value']} "
                         f"{worst['scaled']['move_s'] * 1e12:.1f} ps")
        else:
            parts.append(f"transit-time scan {worst['verdict']}")
    elif any(not item["converged"] for item in missed):
        parts.append("second look did not converge")
    elif missed:
        worst = largest_move([item["move"] for item in missed])
        parts.append(f"second look moves {worst['value']} {worst['move_s'] * 1e12:.1f} ps")
    return parts


def listed_figures(reason):
    """N1 figures that an open-list row states"""
    return _LISTED.findall(reason)


def _figures_of(cell, key, entry):
    figures = entry.get("figures") if isinstance(entry, dict) else None
    if not isinstance(figures, dict) or not isinstance(figures.get("forward_v"), (int, float)):
        raise DiodeBiasError(f"{cell} left-out arc {key} carries no N1 figures")
    if "judged_v" not in figures or not isinstance(figures.get("second_look"), list):
        raise DiodeBiasError(f"{cell} left-out arc {key} carries no second look figures")
    return figures


def listing_problems(cell, corner_name, left_out, listed):
    """Left-out arcs whose open-list row is missing, stale or states another figure"""
    out = []
    for key, entry in n1_entries(left_out).items():
        row = left_out_key(cell, corner_name, key)
        stated = listed_figures(listed.get(row, ""))
        measured = listed_text(_figures_of(cell, key, entry))
        if row not in listed:
            out.append(f"{cell} arc left out, N1 missed, and the open list does not list {row}")
        elif sorted(stated) != sorted(measured):
            out.append(f"{row} states {', '.join(stated) or 'no N1 figure'} where the run "
                       f"measures {', '.join(measured)}")
    return out


def stale_rows(cell, corner_name, left_out, listed):
    """Open-list rows of this cell and corner whose arc is written"""
    prefix = left_out_key(cell, corner_name, "")
    return [f"{row} is listed, but the arc passes N1 and H1 and is written; remove the row"
            for row in listed if row.startswith(prefix) and row[len(prefix):] not in left_out]


def left_out_report(cell, corner_name, left_out, listed):
    """N1 report lines of the arcs left out"""
    lines = []
    for key, entry in n1_entries(left_out).items():
        row = left_out_key(cell, corner_name, key)
        lines.append(f"  left out {key}, {'listed' if row in listed else 'NOT LISTED'} as {row}")
        lines += [f"    {miss}" for miss in entry["misses"]]
        lines.append(f"    row states  {', '.join(listed_text(_figures_of(cell, key, entry)))}")
    return "\n".join(lines) + "\n" if lines else ""


def failures(figures):
    """Lines naming each N1 bound that a summary misses."""
    out = []
    for key in ("forward_v", "share"):
        if key not in figures or not np.isfinite(figures[key]):
            out.append(f"N1 figure {key} missing or not finite")
    # No judged bias where a second look clears every run
    judged = figures.get("judged_v")
    finite = isinstance(judged, (int, float)) and np.isfinite(judged)
    if "judged_v" not in figures or not (judged is None or finite):
        out.append("N1 figure judged_v missing or not finite")
    if not isinstance(figures.get("second_look"), list):
        out.append("N1 figure second_look missing")
    if out:
        return out
    if judged is not None and judged >= FORWARD_LIMIT_V:
        out.append(f"N1 forward bias {judged:.4f} V at {figures['judged_at']} "
                   f"is not below {FORWARD_LIMIT_V} V")
    elif figures["forward_v"] >= FORWARD_LIMIT_V and not cleared_by(figures):
        out.append(f"N1 forward bias {figures['forward_v']:.4f} V at {figures['forward_at']} "
                   f"is set aside, but no second look passes")
    if figures["share"] >= SHARE_LIMIT:
        out.append(f"N1 tt charge share {100 * figures['share']:.3e} % of the load charge at "
                   f"{figures['share_at']} is not below {100 * SHARE_LIMIT:g} %")
    return out


def cleared_by(figures):
    """Second looks that pass"""
    return [item for item in figures["second_look"] if item["passes"]]


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def look_report(looks):
    """Report lines of every repeated deck"""
    passing = sum(1 for item in looks if item["passes"])
    lines = [f"  second look             {_count(len(looks), 'deck')} repeated with the kit's card "
             f"on the tripping diodes, {passing} {'passes' if passing == 1 else 'pass'}"]
    if not looks:
        return lines
    lines.append(f"    bound                 every measured value moves less than "
                 f"{100 * MOVE_SHARE:g} % or {MOVE_FLOOR_S * 1e12:g} ps, whichever is larger")
    for item in looks:
        if item["passes"] and item["scan"] is not None:
            result = "pass, by the transit-time scan below, after the repeat stopped at its count"
        elif item["passes"]:
            result = "pass"
        elif item["converged"]:
            result = "FAIL, a value moves past its allowance"
        else:
            result = f"FAIL, the repeat did not converge: {item['failure']}"
        lines += [f"    {item['deck']}", f"      result              {result}"]
        for pair in item["pairs"]:
            repeat = "no figure from the repeat" if pair["repeat_v"] is None else \
                f"{pair['repeat_v'] * 1e3:.3f} mV repeat"
            lines += [
                f"      pair                {pair['anode']} to {pair['cathode']}",
                f"        bias              {pair['first_v'] * 1e3:.3f} mV first run, {repeat}, "
                f"largest over the deck's runs",
            ]
            for card in pair["instances"]:
                lines += [
                    f"        instance          {card['path']} ({card['kind']})",
                    f"          first run       {card['first_card']}",
                    f"          repeat          {card['repeat_card']}",
                ]
                if not card["restored"]:
                    lines.append(f"          note            the same card in both runs, since no "
                                 f"render swaps {card['kind']}, so the repeat restores nothing here")
        if item["move"] is not None:
            lines.append(f"      largest move        {move_text(item['move'])}")
        if item["scan"] is not None:
            lines += scan_report(item["scan"])
    return lines


def _tt_text(divisor):
    return "reference, tt removed" if divisor is None else f"tt divided by {divisor:g}"


def scan_report(item):
    """Report lines of one transit-time scan, every point printed"""
    lines = [f"      transit-time scan   the deck again at the kit's cards on every dantenna "
             f"instance, tt divided by {', '.join(f'{d:g}' for d in scan.DIVISORS)}",
             f"        bound             each move resolved, growing with tt within "
             f"{SCAN_FACTOR:g} of 10 a decade, and scaled by {scan.DIVISORS[-1]:g} below the "
             f"allowance"]
    for point in item["points"]:
        if point["failure"] is not None:
            text = f"FAIL, {point['failure']}"
        elif point["largest"] is None:
            text = "converged"
        else:
            largest = point["largest"]
            text = (f"converged, largest move {largest['value']} at {_load_text(largest['load'])} "
                    f"{largest['move_s'] * 1e12:+.4e} ps")
        lines.append(f"        {_tt_text(point['divisor']):24s}{text}")
    if item["values"]:
        heads = " ".join(f"{'tt/' + format(d, 'g'):>12s}" for d in scan.DIVISORS)
        lines.append(f"        {'moves in ps':32s}{heads}   growth a decade")
    for row in item["values"]:
        moves = " ".join(f"{'none':>12s}" if m is None else f"{m * 1e12:+12.4e}"
                         for m in row["moves_s"])
        grown = " ".join(f"{d['grown']:.4g}" for d in row["decades"]) or "none"
        lines.append(f"        {row['value'] + ' at ' + _load_text(row['load']):32s}{moves}   {grown}")
    if item["values"]:
        finest = min(row["resolution_s"] for row in item["values"])
        lines.append(f"        resolution        {finest * 1e12:.1e} ps or more, from the "
                     f"{scan.SCAN_DIGITS} digits of the written waveforms")
    if item["scaled"] is not None:
        lines.append(f"        scaled move       {move_text(item['scaled'])}")
    result = "pass, resting on a scaled move, not a run of the kit's card" \
        if item["passes"] else f"FAIL, {item['verdict']}: {item['reason']}"
    lines.append(f"        result            {result}")
    return lines


def report(cell, corner, figures, problems):
    """Short N1 report of one cell at one corner."""
    lines = [
        f"N1 {cell} {corner}",
        f"  diode rows judged       {figures['rows']} node pairs, counted once a run",
        f"  largest forward bias    {figures['forward_v'] * 1e3:.3f} mV   (limit {FORWARD_LIMIT_V * 1e3:g} mV)",
        f"    at {figures['forward_at']}",
    ]
    if (figures["judged_v"], figures["judged_at"]) != (figures["forward_v"], figures["forward_at"]):
        judged = "none" if figures["judged_v"] is None else f"{figures['judged_v'] * 1e3:.3f} mV"
        lines += [f"  bias held to the bound  {judged}, largest of the runs that no second look clears",
                  f"    at {figures['judged_at']}"]
    lines += [
        f"  largest tt charge share {100 * figures['share']:.3e} % of the load charge   "
        f"(limit {100 * SHARE_LIMIT:g} %)",
        f"    at {figures['share_at']}",
    ]
    lines += look_report(figures["second_look"])
    cleared = cleared_by(figures)
    if problems:
        verdict = "FAIL"
    elif figures["forward_v"] >= FORWARD_LIMIT_V:
        verdict = f"pass, by the second look of {_count(len(cleared), 'deck')}"
    else:
        verdict = "pass"
    lines.append(f"  verdict                 {verdict}")
    lines += [f"  {p}" for p in problems]
    return "\n".join(lines) + "\n"
