# ------------------------------------------------------------------------------
# slipr/checks/capacitance.py  Check C1, pin capacitance by small signal
# ------------------------------------------------------------------------------

import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from .. import arcs, decks, jobs, netlist, spice, tables
from . import scope

BOUND_PCT       = 5.0
FREQUENCY_HZ    = 1e5
EDGES           = ("rise", "fall")

# The input pad's figure moves 0.03% on every other one of these points
BIAS_POINTS     = 513

# ngspice itl2, default 50
STEP_ITERATIONS = 500

# Latch path steps
LATCH_POINTS    = 129


class CapacitanceCheckError(ValueError):
    """Missing or garbled C1 figure"""


# ==============================================================================
# Sample
# ==============================================================================

# One pin a kind
#
# sg13g2_IOPadOut4mA's c2p is the cheapest core input to run, and it flips
# both level shifter latches with no decode gate between.
# sg13g2_IOPadTriOut16mA's pad is the disabled driver alone, where
# sg13g2_IOPadInOut30mA's adds the receiver that sg13g2_IOPadIn's pad samples.
SAMPLE = (
    ("core input",               "sg13g2_IOPadOut4mA",     "c2p"),
    ("input pad",                "sg13g2_IOPadIn",         "pad"),
    ("disabled three-state pad", "sg13g2_IOPadTriOut16mA", "pad"),
)


def selection(pins, full=False):
    """Run, left and absent pins"""
    run, left = [], []
    for kind, cell, pin in SAMPLE:
        if cell in pins and pin not in pins[cell]:
            raise CapacitanceCheckError(f"C1 sample {kind} {cell} {pin}: {cell} has no pin {pin}")
    sampled = {(cell, pin) for _, cell, pin in SAMPLE}
    for cell, names in pins.items():
        for pin in names:
            (run if full or (cell, pin) in sampled else left).append((cell, pin))
    absent = [] if full else [(kind, cell, pin) for kind, cell, pin in SAMPLE if cell not in pins]
    return run, left, absent


# ==============================================================================
# Deck
# ==============================================================================

def biases(swing, points=BIAS_POINTS):
    """Biases across the swing"""

    # Odd count for half figure
    if points < 3 or points % 2 == 0:
        raise ValueError(f"bias points must be odd and at least 3, not {points}")
    if not swing > 0:
        raise ValueError(f"swing must be positive, not {swing}")
    return np.linspace(0.0, swing, points)


def result_name(index):
    return f"cap_ac_{index}"


def latch_name(index):
    return f"cap_latch_{index}"


def level_name(edge, index):
    return f"level_{edge}_{index}"


def latch_source(index):
    return f"vlatch_{index}"


def _kept(name, value):
    """Result held for the echo"""
    return [f"let {name} = {value}", f'set {name} = "$&{name}"']


def sweep_lines(bias_values, frequency=FREQUENCY_HZ):
    """One AC point a bias"""

    # ngspice writes its convergence notes to stderr unbuffered and the log
    # to stdout buffered, so a note can land inside a printed line. Results
    # are held and echoed after the last analysis, when no note follows.
    hertz = spice.number(frequency)
    lines = []
    for index, bias in enumerate(bias_values):
        # ngspice counts source current into the + node, so the pin draws -i(vpin)
        lines += [f"alter vpin dc = {spice.number(bias)}", f"ac lin 1 {hertz} {hertz}"]
        lines += _kept(result_name(index), f"-imag(i(vpin)) / (2 * pi * {hertz})")
        lines += ["destroy all"]
    lines += [f"echo {result_name(k)} = ${result_name(k)}" for k in range(len(bias_values))]
    return lines


def latch_lines(levels, steps, frequency=FREQUENCY_HZ):
    """Latch path at last bias"""

    # The AC stimulus moves every latch node by its whole step at once, so
    # the pin's small-signal current is the charge per unit of the path
    hertz = spice.number(frequency)
    lines = ["alter vpin acmag = 0"]
    for index, (start, end) in enumerate(levels):
        source = latch_source(index)
        lines += [f"alter {source} acmag = {spice.number(abs(end - start))}",
                  f"alter {source} acphase = {180 if end < start else 0}"]
    for step, share in enumerate(steps):
        lines += [f"alter {latch_source(k)} dc = {spice.number(start + share * (end - start))}"
                  for k, (start, end) in enumerate(levels)]
        lines += [f"ac lin 1 {hertz} {hertz}"]
        lines += _kept(latch_name(step), f"-imag(i(vpin)) / (2 * pi * {hertz})")
        lines += ["destroy all"]
    lines += [f"echo {latch_name(k)} = ${latch_name(k)}" for k in range(len(steps))]
    return lines


def latch_nodes(plan, pin, subckts=None):
    """Latch nodes found in netlist"""
    nodes = []
    for path in pin.latches:
        if not netlist.has_node(plan.cell, path, subckts):
            raise CapacitanceCheckError(f"{plan.cell} has no latch node {path}")
        nodes.append(f"xdut.{path}")
    return nodes


def _render(plan, pin, corner, purpose, latches, sweep):
    return spice.render(
        "capacitance_ac",
        cell=plan.cell, pin=pin.pin, purpose=purpose,
        corner=corner.name, models="\n".join(corner.model_lines()), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}",
        side="\n".join(filter(None, [decks.stimulus.side_sources(pin.side, corner),
                                      decks.capacitance.load_lines(pin)])),
        latches="\n".join(latches), ports=" ".join(netlist.ports(plan.cell)),
        step_iterations=STEP_ITERATIONS, sweep="\n".join(sweep),
    )


def levels_deck(plan, pin, corner, subckts=None):
    """Latch levels at swing ends"""
    nodes = latch_nodes(plan, pin, subckts)
    sweep, names = [], []
    for edge, bias in (("start", 0.0), ("end", decks.capacitance.pin_swing(plan, pin, corner))):
        sweep += [f"alter vpin dc = {spice.number(bias)}", "op"]
        for index, node in enumerate(nodes):
            sweep += _kept(level_name(edge, index), f"v({node})")
            names.append(level_name(edge, index))
        sweep += ["destroy all"]
    sweep += [f"echo {name} = ${name}" for name in names]
    return _render(plan, pin, corner, "latch levels at both ends of the swing", [], sweep), names


def ac_deck(plan, pin, corner, points=BIAS_POINTS, frequency=FREQUENCY_HZ, levels=None,
            latch_points=LATCH_POINTS, subckts=None):
    """Small-signal deck of one pin"""
    swing = decks.capacitance.pin_swing(plan, pin, corner)
    values = biases(swing, points)
    sweep, latches, steps = sweep_lines(values, frequency), [], np.zeros(0)

    # Latches held, then moved
    if pin.latches:
        nodes = latch_nodes(plan, pin, subckts)
        if levels is None or len(levels) != len(nodes):
            raise CapacitanceCheckError(f"{plan.cell} {pin.pin}: latch levels missing")
        latches = [f"Vlatch_{k} {node} 0 dc {spice.number(start)} ac 0"
                   for k, (node, (start, _)) in enumerate(zip(nodes, levels))]
        steps = np.linspace(0.0, 1.0, latch_points)
        sweep += latch_lines(levels, steps, frequency)
    purpose = f"small-signal capacitance at {points} biases, {frequency:g} Hz"
    deck = _render(plan, pin, corner, purpose, latches, sweep)
    required = [result_name(k) for k in range(points)] + [latch_name(k) for k in range(steps.size)]
    return deck, required, values, steps


# ==============================================================================
# Figures
# ==============================================================================

def _number(value, what, unit="", positive=True):
    """Finite float, positive by default"""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CapacitanceCheckError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise CapacitanceCheckError(f"{what} is not finite: {value!r}")
    if positive and value <= 0:
        raise CapacitanceCheckError(f"{what} is not positive: {value:.6g}{unit}")
    return float(value)


def read_capacitances(results, names, where, folder, positive=True):
    """Run capacitances in pF"""
    values = []
    for name, place in zip(names, where, strict=True):
        label = f"{name} at {place}"
        if name not in results:
            raise CapacitanceCheckError(f"{label} missing from the log (run folder {folder})")
        value = results[name]
        try:
            values.append(_number(value * 1e12 if isinstance(value, float) else value, label, " pF",
                                  positive))
        except CapacitanceCheckError as error:
            raise CapacitanceCheckError(f"{error} (run folder {folder})") from None
    return np.asarray(values)


def read_levels(results, names, folder):
    """Latch node levels in volts"""
    values = {}
    for name in names:
        if name not in results:
            raise CapacitanceCheckError(f"{name} missing from the log (run folder {folder})")
        values[name] = _number(results[name], name, " V", positive=False)
    count = len(names) // 2
    return [(values[level_name("start", k)], values[level_name("end", k)]) for k in range(count)]


def integrate(bias, capacitance):
    """Trapezoid mean over the swing"""
    bias = np.asarray(bias, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if bias.ndim != 1 or bias.shape != capacitance.shape or bias.size < 2:
        raise CapacitanceCheckError(f"{bias.size} biases and {capacitance.size} capacitances can't be integrated")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(capacitance))):
        raise CapacitanceCheckError("a bias or capacitance is not finite")
    if np.any(np.diff(bias) <= 0):
        raise CapacitanceCheckError("biases are not increasing")
    area = np.sum(0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(bias))
    return float(area / (bias[-1] - bias[0]))


def charge_figures(path, pins):
    """Charge figures in pF"""
    try:
        data = tables.load(path)
    except tables.TableError as error:
        raise CapacitanceCheckError(str(error)) from error
    if not isinstance(data["capacitance"], dict):
        raise CapacitanceCheckError(f"{path}: capacitance is not a table of pins")
    figures = {}
    for pin in pins:
        entry = data["capacitance"].get(pin)
        if not isinstance(entry, dict):
            raise CapacitanceCheckError(f"{path}: no capacitance for pin {pin}")
        figures[pin] = {}
        for edge in EDGES:
            key = f"{edge}_capacitance"
            if key not in entry:
                raise CapacitanceCheckError(f"{path}: pin {pin} has no {key}")
            figures[pin][edge] = _number(entry[key], f"{path}: {pin} {key}")
    return figures


# ==============================================================================
# Judgement
# ==============================================================================

def difference_pct(value, reference):
    return 100.0 * (value - reference) / reference


def judge(rows, bound=BOUND_PCT):
    """Worst edge of each pin"""
    misses = []
    for row in rows:
        spread = {edge: difference_pct(row[edge], row["small_signal"]) for edge in EDGES}
        worst = max(EDGES, key=lambda edge: abs(spread[edge]))
        row["rise_pct"], row["fall_pct"] = spread["rise"], spread["fall"]
        row["worst_edge"], row["worst_pct"] = worst, spread[worst]
        if not abs(spread[worst]) <= bound:
            misses.append(f"C1 {row['cell']} {row['pin']}: {worst} capacitance {row[worst]:.5f} pF "
                          f"is {spread[worst]:+.2f}% from the small-signal {row['small_signal']:.5f} pF, "
                          f"beyond {bound:g}%")
    return rows, misses


def report(corner, rows, problems, seconds, points=BIAS_POINTS, frequency=FREQUENCY_HZ,
           full=True, left=(), absent=()):
    """C1 report of one corner"""
    if full:
        chosen = "full, every pin of the built cells"
    else:
        chosen = f"sample, one pin of each of {len(SAMPLE)} kinds, --full runs every pin"
    lines = [
        f"C1 {corner}, pin capacitance by charge against small signal",
        f"  set                    {chosen}",
        f"  bias points            {points}, one AC point each at {frequency / 1e3:g} kHz",
        f"  latch path steps       {LATCH_POINTS}, on pins over a level shifter latch",
        f"  bound                  {BOUND_PCT:g} % on each of rise and fall",
        f"  AC run wall seconds    {seconds['wall']:.1f}",
        f"  AC run core-seconds    {seconds['core']:.1f}",
    ]
    if rows:
        lines += [
            "",
            "  AC is the small-signal figure, latch its share from moving the held latch",
            "  nodes. AC half integrates every other bias point and path step. Core s is",
            "  the pin's own run time.",
            f"  {'cell':20s} {'pin':6s} {'rise pF':>9s} {'fall pF':>9s} {'AC pF':>9s} {'latch pF':>9s} "
            f"{'AC half pF':>11s} {'rise %':>8s} {'fall %':>8s}  {'worst':5s} {'core s':>7s}",
        ]
    for row in rows:
        lines.append(f"  {row['cell']:20s} {row['pin']:6s} {row['rise']:9.5f} {row['fall']:9.5f} "
                     f"{row['small_signal']:9.5f} {row['latch']:9.5f} {row['half']:11.5f} "
                     f"{row['rise_pct']:+8.2f} {row['fall_pct']:+8.2f}  {row['worst_edge']:5s} "
                     f"{row['seconds']:7.1f}")
    if left:
        lines += ["", "  Pins of the built cells that the sample did not run."]
        lines += [f"  {cell:24s} {pin}" for cell, pin in left]
    if absent:
        lines += ["", "  Kinds of the sample not run, their cell not among the built cells."]
        lines += [f"  {kind:24s} {cell} {pin}, not run" for kind, cell, pin in absent]
    if problems:
        verdict = "FAIL"
    elif absent:
        verdict = f"pass on {len(SAMPLE) - len(absent)} of {len(SAMPLE)} kinds, {len(absent)} not run"
    else:
        verdict = "pass"
    lines += ["", f"  verdict                {verdict}"]
    lines += [f"  {p}" for p in problems]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

def run_job(job):
    """Decks of one pin"""
    started = time.perf_counter()
    folder = Path(job["folder"])
    plan, pin, corner = job["plan"], job["pin"], job["corner"]
    points, latch_points = job.get("bias_points", BIAS_POINTS), job.get("latch_points", LATCH_POINTS)
    try:
        levels = None
        if pin.latches:
            deck, names = levels_deck(plan, pin, corner)
            results = spice.run(folder / "levels", deck, job["files"], names, keep=True)
            levels = read_levels(results, names, folder / "levels")
        deck, required, bias, steps = ac_deck(plan, pin, corner, points, levels=levels,
                                               latch_points=latch_points)
        results = spice.run(folder / "ac", deck, job["files"], required, keep=True)
        pin_values = read_capacitances(results, required[:points], [f"{v:.4f} V" for v in bias],
                                       folder / "ac")
        latch_values = read_capacitances(results, required[points:], [f"share {t:.4f}" for t in steps],
                                         folder / "ac", positive=False)
    except (spice.SpiceError, CapacitanceCheckError) as error:
        return {"error": str(error), "seconds": time.perf_counter() - started}
    shutil.rmtree(folder)
    return {"bias": bias, "capacitance": pin_values, "steps": steps, "latch": latch_values,
            "seconds": time.perf_counter() - started}


def latch_share(steps, values, swing):
    """Latch charge over swing"""
    if len(steps) == 0:
        return 0.0
    return integrate(steps, values) * (steps[-1] - steps[0]) / swing


def main(corner, cells, build, workers=None, full=True):
    build = Path(build)
    plans = {cell: arcs.plan(cell) for cell in cells}
    run, left, absent = selection({cell: [pin.pin for pin in plan.pins] for cell, plan in plans.items()},
                                  full)

    # Nothing to judge when no cell of the sample is built
    if not full and not run:
        sampled = scope.spoken(dict.fromkeys(cell for _, cell, _ in SAMPLE))
        return scope.not_applied("C1", corner, f"no cell of the sample, {sampled}, is among the "
                                 "built cells, --full runs every pin", build)

    subckts = netlist.kit_subckts()
    problems, job_list, meta = [], [], []
    for cell, plan in plans.items():
        pins = [pin for pin in plan.pins if (cell, pin.pin) in run]
        if not pins:
            continue
        path = build / "tables" / corner.name / f"{cell}.json"
        try:
            charges = charge_figures(path, [pin.pin for pin in pins])
        except CapacitanceCheckError as error:
            problems.append(f"C1 {cell}: {error}")
            continue
        files = {"dut.sp": netlist.render(cell, subckts)}
        for pin in pins:
            job_list.append({
                "name": f"{cell} C1 {pin.pin}", "points": 1,
                "folder": str(build / "runs" / corner.name / cell / f"c1_{pin.pin}"),
                "files": files, "plan": plan, "pin": pin, "corner": corner,
            })
            meta.append((cell, pin.pin, decks.capacitance.pin_swing(plan, pin, corner), charges[pin.pin]))

    started = time.time()
    with jobs.folders_locked(Path(job["folder"]).parent for job in job_list):
        if len(job_list) > 1:
            results = jobs.run_all(run_job, job_list, f"C1 {corner.name}", workers)
        else:
            results = [run_job(job) for job in job_list]
    seconds = {"wall": time.time() - started, "core": sum(r["seconds"] for r in results)}

    rows = []
    for (cell, pin, swing, charge), result in zip(meta, results):
        if "error" in result:
            problems.append(f"C1 {cell} {pin}: {result['error']}")
            continue
        bias, values = result["bias"], result["capacitance"]
        steps, latch = result["steps"], result["latch"]
        share, half_share = latch_share(steps, latch, swing), latch_share(steps[::2], latch[::2], swing)
        rows.append({
            "cell": cell, "pin": pin, "rise": charge["rise"], "fall": charge["fall"],
            "latch": share,
            "small_signal": integrate(bias, values) + share,
            "half": integrate(bias[::2], values[::2]) + half_share,
            "seconds": result["seconds"],
        })
    rows, misses = judge(rows)
    problems += misses

    # Nothing judged of a built cell fails
    if not rows and not problems:
        problems.append("C1 judged no pin")

    text = report(corner.name, rows, problems, seconds, full=full, left=left, absent=absent)
    out = build / "reports" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    (out / "c1.txt").write_text(text)
    sys.stdout.write(text)
    return 1 if problems else 0
