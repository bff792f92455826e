# ------------------------------------------------------------------------------
# slipr/checks/disable_delay.py  Check D1, disable delays by two methods
# ------------------------------------------------------------------------------

import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from .. import arcs, characterise, decks, jobs, kit, netlist, spice, tables
from ..decks import stimulus, three_state
from . import holdout, scope

TIMING_TYPE        = "three_state_disable"
EDGES              = ("rise", "fall")
EDGE_NAMES         = {"rise": "low to Z", "fall": "high to Z"}

# Pad move toward the other rail
MOVE_SHARE         = 0.1

# Share of the held driver current that ends the delay and the transition,
# as the design's table definitions state it. D1 keeps its own figure, so a
# product deck that moves its target misses D1 instead of moving it too.
CURRENT_SHARE      = 0.1

# Held levels of the recorded driver current, as shares of the move. The
# driver's current is concave in the pad voltage, near saturation late in
# its turn-off, so two levels alone put sg13g2_IOPadInOut30mA's calculated
# move 5.8 % early against the direct fixture, and five put it 3.6 % early
# (D1 at tt_1p20V_3p30V_25C in CI at 1c7562b).
LEVEL_SHARES       = (0.0, 0.25, 0.5, 0.75, 1.0)
LEVELS             = tuple(f"level_{k}" for k in range(len(LEVEL_SHARES)))
CURRENT_FILES      = tuple(f"current_{k}.txt" for k in range(len(LEVEL_SHARES)))
FIXTURE_RESULTS    = ("held_current", "enable_time", "fixture_delay") + LEVELS

# Rows of the written tables against D1's crossings of the held-level record
RECORD_LABEL       = "held-level record"
RECORD_SOURCE      = "by D1's crossing"

# Calculation step. The driver's output conductance and the pull settle
# sg13g2_IOPadTriOut16mA's pad in about 90 ps at 1 pF, from its currents
# held at 3.087 and 2.778 V, 3.09 and 6.95 mA, in a probe run at e271184.
CALCULATION_STEP_S = 1e-12


class DisableDelayError(ValueError):
    """A D1 figure, table or current record that is missing, garbled or not finite."""


# ==============================================================================
# Inputs
# ==============================================================================

def _number(value, what):
    """A finite float or DisableDelayError"""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DisableDelayError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise DisableDelayError(f"{what} is not finite: {value!r}")
    return float(value)


def disable_arc(plan):
    """The plan's disable arc, or None"""
    found = [arc for arc in plan.arcs if arc.timing_type == TIMING_TYPE]
    return found[0] if found else None


def offgrid_slews(slews):
    """Midpoint of every interval of a slew grid, the last among them"""
    slews = [float(slew) for slew in slews]
    pairs = list(zip(slews[:-1], slews[1:]))
    if not pairs or any(high <= low for low, high in pairs):
        raise DisableDelayError(f"slew grid {slews} is not two or more increasing slews")
    return [0.5 * (low + high) for low, high in pairs]


def chosen_slews(slews, full=False):
    """Off-grid runs by index"""

    # Grid ends, once if equal
    midpoints = offgrid_slews(slews)
    indices = range(len(midpoints)) if full else sorted({0, len(midpoints) - 1})
    return [(index, midpoints[index]) for index in indices]


def table_figures(path, arc):
    """Written disable tables and the pad's capacitance with the driver off"""
    try:
        data = tables.load(path)
    except tables.TableError as error:
        raise DisableDelayError(str(error)) from error
    entry = data["arcs"].get(arc.key)
    if not isinstance(entry, dict):
        raise DisableDelayError(f"{path}: no {arc.key} tables")
    figures = {}
    try:
        for kind in tables.TABLE_KINDS:
            index_1, index_2, figures[kind] = tables.table(entry, kind, f"{path} {arc.key}")
            figures["index_1"], figures["index_2"] = index_1, index_2
    except tables.TableError as error:
        raise DisableDelayError(str(error)) from error
    if figures["index_1"].tolist() != [float(slew) for slew in arc.slews] or \
            figures["index_2"].tolist() != [float(load) for load in arc.loads]:
        raise DisableDelayError(f"{path}: {arc.key} grid differs from the arc plan's")
    pad = data["capacitance"].get(arc.pin) if isinstance(data["capacitance"], dict) else None
    if not isinstance(pad, dict):
        raise DisableDelayError(f"{path}: no capacitance for pin {arc.pin}")
    for edge in EDGES:
        key = f"{edge}_capacitance"
        value = _number(pad.get(key), f"{path}: {arc.pin} {key}")
        if value <= 0:
            raise DisableDelayError(f"{path}: {arc.pin} {key} is not positive: {value:.6g} pF")
        figures[key] = value
    return figures


def read_current(text, name):
    """Times in s and driver current in A of one wrdata record"""
    try:
        rows = spice.data_rows(text)
    except ValueError as error:
        raise DisableDelayError(f"{name}: unparsed line: {error}") from error
    if len(rows) < 2:
        raise DisableDelayError(f"{name}: {len(rows)} samples, a record needs two")
    if any(len(row) != 2 for row in rows):
        raise DisableDelayError(f"{name}: a line is not one time and one current")
    data = np.asarray(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise DisableDelayError(f"{name}: a sample is not finite")
    times, amps = data[:, 0], data[:, 1]
    if times[0] != 0.0 or np.any(np.diff(times) <= 0):
        raise DisableDelayError(f"{name}: times do not rise from 0")
    return times, amps


# ==============================================================================
# Fixture calculation
# ==============================================================================

def crossing(times, values, level, rising):
    """First time a sampled value passes a level, linear between samples"""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise DisableDelayError(f"{times.size} times and {values.size} values can't be crossed")
    sign = 1.0 if rising else -1.0
    over = sign * (values - level) >= 0
    if over[0]:
        raise DisableDelayError(f"the record starts past {level:.6g}")
    if not np.any(over):
        raise DisableDelayError(f"the record never {'rises' if rising else 'falls'} to {level:.6g}")
    k = int(np.argmax(over))
    share = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(times[k - 1] + share * (times[k] - times[k - 1]))


def pad_voltage(records, levels, other_level, ohm, farad, step=CALCULATION_STEP_S):
    """Pad voltage of the fixture driven by the recorded currents.

    C dv/dt = i(t, v) - (v - other) / R from the first level, with i
    piecewise linear in v between the currents recorded at the levels, and
    extended along the end pieces. Each step holds the coefficients of the
    piece at its starting voltage and of its midpoint time, and is solved
    exactly.
    """
    if len(records) != len(levels) or not records:
        raise DisableDelayError(f"{len(records)} current records for {len(levels)} levels")
    levels = np.asarray(levels, dtype=float)
    if not (ohm > 0 and farad > 0 and np.all(np.isfinite(levels))):
        raise DisableDelayError(f"fixture of {ohm:g} ohm, {farad:g} F can't be solved")
    if len(levels) > 1 and len(set(levels.tolist())) != len(levels):
        raise DisableDelayError(f"levels {levels.tolist()} repeat")
    stop = min(times[-1] for times, _ in records)
    grid = np.unique(np.concatenate([times[times <= stop] for times, _ in records]))
    pieces = np.maximum(1, np.ceil(np.diff(grid) / step)).astype(int)
    grid = np.concatenate([np.linspace(start, end, count, endpoint=False) for start, end, count in
                           zip(grid[:-1], grid[1:], pieces)] + [grid[-1:]])

    # Currents at step midpoints, one row a level, levels ascending
    start = float(levels[0])
    order = np.argsort(levels)
    levels = levels[order]
    middle = 0.5 * (grid[1:] + grid[:-1])
    span = np.diff(grid)
    amps = np.array([np.interp(middle, *records[k]) for k in order])
    if len(levels) == 1:
        slopes = np.zeros((1, span.size))
    else:
        slopes = np.diff(amps, axis=0) / np.diff(levels)[:, None]

    volts = np.empty(grid.size)
    volts[0] = start
    for k in range(span.size):
        piece = int(np.clip(np.searchsorted(levels, volts[k]) - 1, 0, max(len(levels) - 2, 0)))
        slope = slopes[piece, k]
        rate = (slope - 1.0 / ohm) / farad
        drift = (amps[piece, k] - slope * levels[piece] + other_level / ohm) / farad
        exponent = rate * span[k]
        growth = math.expm1(exponent) / exponent if exponent != 0 else 1.0
        volts[k + 1] = volts[k] * math.exp(exponent) + drift * span[k] * growth
    return grid, volts


def _magnitude(amps, held):
    """Both rails as a falling magnitude, the sinking driver's current being negative"""
    sign = 1.0 if held > 0 else -1.0
    return sign * np.asarray(amps, dtype=float)


def current_delay(times, amps, held, enable):
    """Time from the enable's threshold to the current's fall to 10 % of its held value"""
    level = CURRENT_SHARE * abs(held)
    return crossing(np.asarray(times, dtype=float), _magnitude(amps, held), level,
                    rising=False) - enable


def current_fall_time(times, amps, held):
    """Time of the current's fall from 90 % to 10 % of its held value"""
    share = CURRENT_SHARE
    magnitude = _magnitude(amps, held)
    times = np.asarray(times, dtype=float)
    start = crossing(times, magnitude, (1 - share) * abs(held), rising=False)

    # From the sample before the 90 % crossing, so both may share an interval
    first = max(int(np.searchsorted(times, start, side="right")) - 1, 0)
    return crossing(times[first:], magnitude[first:], share * abs(held), rising=False) - start


def move_time(records, levels, target, other_level, ohm, farad):
    """Time at which the calculated pad reaches the target level"""
    grid, volts = pad_voltage(records, levels, other_level, ohm, farad)
    return crossing(grid, volts, target, target > levels[0])


# ==============================================================================
# Decks
# ==============================================================================

def fixture_levels(plan, arc, edge, corner):
    """Data level and the other rail that the pull goes to"""
    levels = three_state.disable_levels(plan, arc, corner)
    if edge not in levels:
        raise DisableDelayError(f"edge {edge!r} is none of {EDGES}")
    return levels[edge]


def fixture_deck(plan, arc, edge, slew, load, corner, header, window_scale=1.0, method="trap"):
    """Held level, driver current at each level and the direct fixture, one rail"""
    data_level, other_level = fixture_levels(plan, arc, edge, corner)
    ramp = stimulus.ramp_ns(slew, header, "fall")
    high = corner.supply(plan.supplies[arc.related_pin])
    enable_mid = high * header["input_threshold_pct_fall"] / 100.0
    tau = plan.t0_ns + three_state.PULL_OHM * load * 1e-3
    window = (stimulus.WINDOW_TAUS * tau + 0.5) * window_scale
    shape, stop = stimulus.step_pwl(high, 0.0, ramp, window)
    step = stimulus.max_step_ns(ramp, stimulus.transition_ns(plan, 0.0))
    tran = stimulus.tran_line(step, stop)
    pad, enable, current = f"v({arc.pin})", f"v({arc.related_pin})", "i(vsense)"

    sweep = [
        stimulus.method_line(method),
        "op",
        f"let held_current = {current}",
        'set held_current = "$&held_current"',
    ]
    for level, share in zip(LEVELS, LEVEL_SHARES):
        sweep += [f"let {level} = {pad} + {share * MOVE_SHARE:g} * ({other_level:.6g} - {pad})",
                  f'set {level} = "$&{level}"']
    sweep += ["destroy all", f"alter rpull = {three_state.OPEN_OHM:g}",
              f"alter rhold = {three_state.HELD_OHM:g}"]

    # Held at each level
    for k, level in enumerate(LEVELS):
        sweep += [f"alter vhold dc = ${level}", tran]
        if k == 0:
            sweep.append(f"meas tran enable_time when {enable}={enable_mid:.6g} fall=1")
        sweep += [f"wrdata {CURRENT_FILES[k]} {current}", "destroy all"]

    # Direct fixture
    sweep += [
        f"alter rhold = {three_state.OPEN_OHM:g}",
        f"alter rpull = {three_state.PULL_OHM:g}",
        tran,
        f"meas tran fixture_delay trig {enable} val={enable_mid:.6g} fall=1 "
        f"targ {pad} val=${LEVELS[-1]} {edge}=1",
        "destroy all",
        "echo held_current = $held_current",
    ]
    sweep += [f"echo {level} = ${level}" for level in LEVELS]
    deck = spice.render(
        "disable",
        cell=plan.cell, related_pin=arc.related_pin, pin=arc.pin,
        purpose=f"pull fixture, {EDGE_NAMES[edge]}, input slew {slew:g} ns, load {load:g} pF",
        load=f"{load:g}p", corner=corner.name,
        models="\n".join(corner.model_lines()), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}", pwl=shape,
        data_pin=arc.data_pin, data_level=f"{data_level:g}",
        side=stimulus.side_sources(arc.side, corner),
        ports=" ".join(f"{arc.pin}_cell" if p == arc.pin else p for p in netlist.ports(plan.cell)),
        pull_ohm=f"{three_state.PULL_OHM:g}", pull_level=f"{other_level:g}",
        open_ohm=f"{three_state.OPEN_OHM:g}", sweep="\n".join(sweep),
    )
    return deck, list(FIXTURE_RESULTS)


# ==============================================================================
# Figures of one run
# ==============================================================================

def offgrid_figures(result, folder, derate=1.0):
    """Direct disable delays and transitions in ns at one slew"""
    row = characterise.disable_row(result, 1, folder, derate)
    return {kind: _number(row[kind][0], f"direct {kind}") for kind in tables.TABLE_KINDS}


def held_current(result, edge):
    """Held driver current in A of a fixture run, signed by its edge"""
    # Low to Z holds a sinking driver, so its current is negative
    held = _number(result.get("held_current"), "held_current")
    if (held < 0) != (edge == "rise") or held == 0:
        raise DisableDelayError(f"{EDGE_NAMES[edge]} held current {held:.4g} A has the wrong sign")
    return held


def current_records(result):
    """Times and current of each held level of a fixture run"""
    texts = result.get("_file")
    if not isinstance(texts, tuple) or len(texts) != len(CURRENT_FILES):
        raise DisableDelayError(f"current records {', '.join(CURRENT_FILES)} missing")
    return [read_current(text, name) for text, name in zip(texts, CURRENT_FILES)]


def record_figures(result, edge, records, derate=1.0):
    """Delay and transition in ns by D1's own crossings of the held-level record"""
    # The product's deck measures the same events with its own meas lines.
    # These crossings are taken from the recorded current alone.
    held = held_current(result, edge)
    enable = _number(result.get("enable_time"), "enable_time")
    times, amps = records[0]
    return {
        "recorded_delay":      current_delay(times, amps, held, enable) * 1e9,
        "recorded_transition": current_fall_time(times, amps, held) * 1e9 / derate,
    }


def fixture_figures(result, edge, other_level, load_pf, pad_pf, derate=1.0):
    """Direct fixture, calculations on all, two and one levels, voltage method, in ns"""
    values = {name: _number(result.get(name), name) for name in FIXTURE_RESULTS}
    levels = [values[level] for level in LEVELS]
    held_level, moved_level = levels[0], levels[-1]
    held_current(result, edge)
    if not (held_level - moved_level) * (moved_level - other_level) > 0:
        raise DisableDelayError(f"moved level {moved_level:.6g} V is not between the held level "
                                f"{held_level:.6g} V and the other rail {other_level:g} V")
    records = current_records(result)

    farad = (load_pf + _number(pad_pf, "pad capacitance")) * 1e-12
    ohm = three_state.PULL_OHM
    enable = values["enable_time"]
    direct = values["fixture_delay"]

    def calculated(chosen):
        return (move_time([records[k] for k in chosen], [levels[k] for k in chosen],
                          moved_level, other_level, ohm, farad) - enable) * 1e9

    return {
        **record_figures(result, edge, records, derate),
        "held_level":  held_level,
        "moved_level": moved_level,
        "farad":       farad,
        "direct":      direct * 1e9,
        "all_levels":  calculated(range(len(LEVELS))),
        "two_level":   calculated((0, len(LEVELS) - 1)),
        "one_level":   calculated((0,)),
        "voltage":     (direct - ohm * farad * math.log(1.0 / (1.0 - MOVE_SHARE))) * 1e9,
    }


# ==============================================================================
# Judgement
# ==============================================================================

def record_rows(cell, edge, written, figures):
    """Written delay and transition of one edge against D1's crossings of the held-level record"""
    rows = []
    for kind, key in ((f"cell_{edge}", "recorded_delay"),
                      (f"{edge}_transition", "recorded_transition")):
        rows.append({"cell": cell, "edge": edge, "kind": kind, "what": kind,
                     "ours": written[kind], "direct": figures[key]})
    return rows


def judge(rows, label, source="direct"):
    """Margin of each row, the worst row and the misses"""
    misses, worst = [], None
    for row in rows:
        try:
            row["margin"] = holdout.margin(row["ours"], row["direct"])
        except holdout.HoldoutError as error:
            raise DisableDelayError(f"D1 {row['cell']} {label} {row['what']}: {error}") from error
        row["error_ps"] = (row["ours"] - row["direct"]) * 1e3
        if worst is None or row["margin"] > worst["margin"]:
            worst = row
        if not row["margin"] <= 1.0:
            misses.append(f"D1 {row['cell']} {label} {row['what']}: {row['ours']:.4f} ns against "
                          f"{row['direct']:.4f} ns {source}, {row['error_ps']:+.1f} ps, "
                          f"margin {row['margin']:.2f}")
    return rows, worst, misses


def difference_pct(value, reference):
    return 100.0 * (value - reference) / reference


def report(corner, offgrid, fixture, worst, skipped, problems, seconds, retries, record=(),
           full=True, left=(), absent=()):
    """Short D1 report of one corner"""
    if full:
        chosen, where = "full, every off-grid slew", "midpoint of each slew interval"
    else:
        chosen = "sample, first and last off-grid slew a cell, --full runs every slew"
        where = "midpoint of the first and the last slew interval"
    lines = [
        f"D1 {corner}, disable delay against direct runs and the pull fixture",
        f"  set                    {chosen}",
        f"  bound                  {holdout.TOLERANCE_PCT:g} % or {holdout.TOLERANCE_PS:g} ps, "
        "whichever is larger",
        f"  off-grid slews         {where}, at the first load",
        f"  fixture                {three_state.PULL_OHM:g} ohm pull, first slew, smallest load, "
        f"pad moving {100 * MOVE_SHARE:g} %",
        f"  run wall seconds       {seconds['wall']:.1f}",
        f"  run core-seconds       {seconds['core']:.1f}",
        f"  retries                {len(retries)}",
    ]
    lines += [f"    {retry}" for retry in retries]
    if offgrid:
        lines += [
            "",
            "  Table interpolated at each off-grid slew against a direct run of the product's deck.",
            f"  {'cell':24s} {'kind':16s} {'slew ns':>8s} {'table ns':>9s} {'direct ns':>10s} "
            f"{'error ps':>9s} {'margin':>7s}",
        ]
        for row in offgrid:
            lines.append(f"  {row['cell']:24s} {row['kind']:16s} {row['slew']:8.4f} {row['ours']:9.4f} "
                         f"{row['direct']:10.4f} {row['error_ps']:+9.2f} {row['margin']:7.3f}")
        lines.append(f"  worst                  {worst['cell']} {worst['what']}, "
                     f"margin {worst['margin']:.3f}")
    if fixture:
        lines += [
            "",
            f"  Pad's {100 * MOVE_SHARE:g} % move by the fixture calculation against the direct fixture. C is the",
            "  load and the pad's own capacitance with the driver off. The calculation on the current",
            f"  recorded at all {len(LEVELS)} levels is bound, those on the end levels and on the held level are not.",
            f"  {'cell':24s} {'edge':9s} {'load pF':>7s} {'C pF':>7s} {'held V':>7s} {'moved V':>8s} "
            f"{'direct ns':>10s} {'all ns':>8s} {'error %':>8s} {'margin':>7s} {'two ns':>8s} "
            f"{'error %':>8s} {'one ns':>8s} {'error %':>8s}",
        ]
        for row in fixture:
            lines.append(
                f"  {row['cell']:24s} {EDGE_NAMES[row['edge']]:9s} {row['load']:7.3f} "
                f"{row['farad'] * 1e12:7.4f} {row['held_level']:7.4f} {row['moved_level']:8.4f} "
                f"{row['direct']:10.4f} {row['ours']:8.4f} "
                f"{difference_pct(row['ours'], row['direct']):+8.2f} {row['margin']:7.3f} "
                f"{row['two_level']:8.4f} {difference_pct(row['two_level'], row['direct']):+8.2f} "
                f"{row['one_level']:8.4f} {difference_pct(row['one_level'], row['direct']):+8.2f}")
        lines += [
            "",
            f"  For the record, the direct fixture's move less R C ln(1/{1 - MOVE_SHARE:g}) against the written",
            "  current delay at the first slew and load. Not bound.",
            f"  {'cell':24s} {'edge':9s} {'written ns':>11s} {'voltage ns':>11s} {'difference %':>13s}",
        ]
        for row in fixture:
            lines.append(f"  {row['cell']:24s} {EDGE_NAMES[row['edge']]:9s} {row['written']:11.4f} "
                         f"{row['voltage']:11.4f} {difference_pct(row['voltage'], row['written']):+13.2f}")
    if record:
        share = 100 * CURRENT_SHARE
        lines += [
            "",
            "  Written tables at the first slew and smallest load against D1's own crossings of the",
            "  driver current in the fixture deck's held-level record. The delay runs from c2p_en at",
            f"  its input threshold to the current at {share:g} % of its held value, the transition",
            f"  from {100 - share:g} % to {share:g} %. Bound.",
            f"  {'cell':24s} {'kind':16s} {'table ns':>9s} {'record ns':>10s} {'error ps':>9s} "
            f"{'margin':>7s}",
        ]
        for row in record:
            lines.append(f"  {row['cell']:24s} {row['kind']:16s} {row['ours']:9.4f} "
                         f"{row['direct']:10.4f} {row['error_ps']:+9.2f} {row['margin']:7.3f}")
    if left:
        lines += ["", "  Off-grid slews in ns that the sample did not run."]
        lines += [f"  {cell:24s} {', '.join(f'{slew:g}' for slew in slews)}" for cell, slews in left]
    if absent:
        lines += ["", "  Cells of the sample not run, not among the built cells."]
        lines += [f"  {cell:24s} not run" for cell in absent]
    if skipped:
        lines += ["", f"  no disable arc         {', '.join(skipped)}"]
    if problems:
        verdict = "FAIL"
    elif absent:
        verdict = f"pass on the cells run, {len(absent)} of the sample not run"
    else:
        verdict = "pass"
    lines += ["", f"  verdict                {verdict}"]
    lines += [f"  {p}" for p in problems]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

def run_job(job):
    """One deck through the product's counted retries; a failure comes back as its reason"""
    started = time.perf_counter()
    folder = Path(job["folder"])
    try:
        result = characterise.run_job(job)
        if job["kind"] == "offgrid":
            figures = offgrid_figures(result, folder, job["derate"])
        else:
            figures = fixture_figures(result, job["edge"], job["other_level"], job["load"],
                                      job["pad_pf"], job["derate"])
    except spice.SpiceError as error:
        return {"error": str(error), "seconds": time.perf_counter() - started}
    except DisableDelayError as error:
        return {"error": f"{error} (run folder {folder})", "seconds": time.perf_counter() - started}
    shutil.rmtree(folder)
    return {"figures": figures, "retries": result["_retries"],
            "seconds": time.perf_counter() - started}


def cell_jobs(plan, arc, written, corner, header, runs, files, diodes, full=True):
    """Off-grid decks and the two fixture decks of one cell"""
    cell, job_list = plan.cell, []
    for i, slew in chosen_slews(arc.slews, full):
        _, required, _, _ = decks.disable_deck(plan, arc, slew, corner, header, diodes)
        job_list.append({
            "name": f"{cell} D1 slew {slew:g}", "label": f"slew {slew:g} ns", "kind": "offgrid",
            "points": 2, "folder": str(runs / f"d1_slew{i}"), "files": files,
            "required": required, "keep": True, "cell": cell, "slew": slew,
            "derate": header["slew_derate_from_library"],
            "make": characterise._Maker(decks.disable_deck, plan, arc, slew, corner, header,
                                        diodes),
        })
    slew, load = arc.slews[0], min(arc.loads)
    for edge in EDGES:
        _, required = fixture_deck(plan, arc, edge, slew, load, corner, header)
        job_list.append({
            "name": f"{cell} D1 fixture {EDGE_NAMES[edge]}", "label": f"fixture {EDGE_NAMES[edge]}",
            "kind": "fixture", "points": 1, "folder": str(runs / f"d1_fixture_{edge}"),
            "files": files, "required": required, "keep": True, "read": CURRENT_FILES,
            "cell": cell, "edge": edge,
            "other_level": fixture_levels(plan, arc, edge, corner)[1], "load": load,
            "pad_pf": written[f"{edge}_capacitance"], "slew": slew,
            "derate": header["slew_derate_from_library"],
            "make": characterise._Maker(fixture_deck, plan, arc, edge, slew, load, corner, header),
        })
    return job_list


def sample_cells():
    """Cells with a disable arc"""
    return [cell for cell in arcs.CELLS if disable_arc(arcs.plan(cell)) is not None]


def main(corner, cells, build, workers=None, full=True):
    build = Path(build)

    # Nothing to judge without a disable arc
    if all(disable_arc(arcs.plan(cell)) is None for cell in cells):
        verb = "has" if len(cells) == 1 else "have"
        return scope.not_applied("D1", corner, f"{scope.spoken(cells)} {verb} no disable arc, "
                                 f"only {scope.spoken(sample_cells())} have one", build)

    header = kit.header()
    subckts = netlist.kit_subckts()
    problems, skipped, job_list, written, left = [], [], [], {}, []
    absent = [] if full else [cell for cell in sample_cells() if cell not in cells]
    for cell in cells:
        plan = arcs.plan(cell)
        arc = disable_arc(plan)
        if arc is None:
            skipped.append(cell)
            continue
        try:
            written[cell] = table_figures(build / "tables" / corner.name / f"{cell}.json", arc)
        except DisableDelayError as error:
            problems.append(f"D1 {cell}: {error}")
            continue
        files = {"dut.sp": netlist.render(cell, subckts)}
        job_list += cell_jobs(plan, arc, written[cell], corner, header,
                              build / "runs" / corner.name / cell, files,
                              netlist.diodes(cell, subckts), full)
        run = {index for index, _ in chosen_slews(arc.slews, full)}
        slews = [slew for index, slew in enumerate(offgrid_slews(arc.slews)) if index not in run]
        if slews:
            left.append((cell, slews))

    started = time.time()
    with jobs.folders_locked(Path(job["folder"]).parent for job in job_list):
        results = jobs.run_all(run_job, job_list, f"D1 {corner.name}", workers) if job_list else []
    seconds = {"wall": time.time() - started, "core": sum(r["seconds"] for r in results)}

    offgrid, fixture, record, retries = [], [], [], []
    for job, result in zip(job_list, results):
        if "error" in result:
            problems.append(f"D1 {job['cell']} {job['label']}: {result['error']}")
            continue
        retries += [f"{job['name']}: {retry}" for retry in result["retries"]]
        table, figures = written[job["cell"]], result["figures"]
        if job["kind"] == "offgrid":
            for kind in tables.TABLE_KINDS:
                ours = tables.interpolate(table["index_1"], table["index_2"], table[kind],
                                          job["slew"], table["index_2"][0])
                offgrid.append({"cell": job["cell"], "kind": kind, "slew": job["slew"],
                                "what": f"{kind} at {job['slew']:g} ns",
                                "ours": ours, "direct": figures[kind]})
        else:
            kind, slope = f"cell_{job['edge']}", f"{job['edge']}_transition"
            point = {name: tables.interpolate(table["index_1"], table["index_2"], table[name],
                                              job["slew"], job["load"]) for name in (kind, slope)}
            fixture.append(dict(figures, cell=job["cell"], edge=job["edge"], load=job["load"],
                                what=job["label"], ours=figures["all_levels"], written=point[kind]))
            record += record_rows(job["cell"], job["edge"], point, figures)
    offgrid, worst, misses = judge(offgrid, "off-grid")
    problems += misses
    fixture, _, misses = judge(fixture, "second method")
    problems += misses
    record, _, misses = judge(record, RECORD_LABEL, RECORD_SOURCE)
    problems += misses

    # Nothing judged of a disable arc fails
    if not job_list and not problems:
        problems.append("D1 judged no arc")

    text = report(corner.name, offgrid, fixture, worst, skipped, problems, seconds, retries,
                  record, full, left, absent)
    out = build / "reports" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    (out / "d1.txt").write_text(text)
    sys.stdout.write(text)
    return 1 if problems else 0
