# ------------------------------------------------------------------------------
# slipr/characterise.py  Table sweeps, capacitance runs and check N1
# ------------------------------------------------------------------------------

import dataclasses
import json
import time
from pathlib import Path

import numpy as np

from . import arcs, jobs, kit, netlist, spice
from .files import write_text
from .checks import diode_bias
from .tables import TABLE_KINDS

START_NS         = 0.2
WINDOW_TAUS      = 8.0
WINDOW_RETRIES   = 2
RAMP_STEPS       = 4.0
TRANSITION_STEPS = 40.0
MIN_STEP_NS      = 1e-3
RC_TO_TRANSITION = 2.2
METHODS          = ("trap", "gear")
EDGES            = ("rise", "fall")

# Three-state fixtures
HOLD_OHM         = 1.0
OPEN_OHM         = 1e15
HELD_OHM         = 1e-3
PULL_OHM         = 1e3
RELEASE_NS       = 1e-3
CURRENT_SHARE    = 0.1


# ==============================================================================
# Stimulus
# ==============================================================================

def ramp_ns(slew, header, edge):
    """Full ramp of a table slew on one input edge"""
    if edge not in EDGES:
        raise ValueError(f"input edge {edge!r} is none of {EDGES}")
    lower = header[f"slew_lower_threshold_pct_{edge}"]
    upper = header[f"slew_upper_threshold_pct_{edge}"]
    if not upper > lower:
        raise ValueError(f"slew thresholds of the {edge} edge, {lower:g}% to {upper:g}%, do not rise")
    return slew * header["slew_derate_from_library"] / ((upper - lower) / 100.0)


def ramps_ns(slew, header):
    """Full rising and falling ramps of a table slew"""
    return ramp_ns(slew, header, "rise"), ramp_ns(slew, header, "fall")


def sized(plan, arc):
    """Plan with the arc's own drive estimate, where it has one"""
    if not arc.drive:
        return plan
    r_kohm, t0_ns, edge_ns = arc.drive
    return dataclasses.replace(plan, r_kohm=r_kohm, t0_ns=t0_ns, edge_ns=edge_ns)


def tau_ns(plan, load_pf):
    return plan.t0_ns + plan.r_kohm * load_pf


def transition_ns(plan, load_pf):
    """Expected output transition"""
    return plan.edge_ns + RC_TO_TRANSITION * plan.r_kohm * load_pf


def max_step_ns(ramp, transition):
    """Largest transient step"""
    # Never bounded by the delay, which crosses zero on the input pad
    return max(MIN_STEP_NS, min(ramp / RAMP_STEPS, transition / TRANSITION_STEPS))


def tran_line(step, stop):
    """Transient, print step as largest step"""
    return f"tran {spice.number(step * 1e-9)} {spice.number(stop * 1e-9)} 0 {spice.number(step * 1e-9)}"


def method_line(method):
    """Integration method line"""
    if method not in METHODS:
        raise ValueError(f"integration method {method!r} is none of {METHODS}")
    return f"option method={method}"


def edges(rise_ramp, fall_ramp, window):
    """Rise start, fall start and stop"""
    rise = START_NS
    fall = rise + rise_ramp + window
    return rise, fall, fall + fall_ramp + window


def pwl(low, high, rise_ramp, fall_ramp, window):
    """Input breakpoints and stop time"""
    rise, fall, stop = edges(rise_ramp, fall_ramp, window)
    points = [(0, low), (rise, low), (rise + rise_ramp, high), (fall, high), (fall + fall_ramp, low)]
    return " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points), stop


def step_pwl(start, end, ramp, window):
    """One input edge and stop time"""
    points = [(0, start), (START_NS, start), (START_NS + ramp, end)]
    text = " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points)
    return text, START_NS + ramp + window


def release_pwl():
    """Hold switch control, opening as the ramp starts"""
    points = [(0, 1), (START_NS, 1), (START_NS + RELEASE_NS, 0)]
    return " ".join(f"{t * 1e-9:.6e} {v:g}" for t, v in points)


def side_sources(side, corner):
    lines = []
    for pin, rail in side.items():
        lines.append(f"Vside_{pin} {pin} 0 {corner.supply(rail):.6g}")
    return "\n".join(lines)


# ==============================================================================
# Decks
# ==============================================================================

def diode_lines(diodes, tag):
    """Largest forward bias of each diode"""
    pairs = sorted({(d["anode"], d["cathode"]) for d in diodes})
    lines, names = [], []
    for index, (anode, cathode) in enumerate(pairs):
        name = f"forward_{tag}_{index}"
        lines.append(f"let {name} = vecmax(v({anode})-v({cathode}))")
        names.append(name)
    lines.append("print " + " ".join(names))
    return lines, names, pairs


def _thresholds(header, low, high):
    """Delay and slew levels of a swing"""
    swing = high - low
    level = lambda key: low + swing * header[key] / 100.0
    return {
        "mid_rise": level("output_threshold_pct_rise"),
        "mid_fall": level("output_threshold_pct_fall"),
        "in_rise":  level("input_threshold_pct_rise"),
        "in_fall":  level("input_threshold_pct_fall"),
        "lo_rise":  level("slew_lower_threshold_pct_rise"),
        "hi_rise":  level("slew_upper_threshold_pct_rise"),
        "lo_fall":  level("slew_lower_threshold_pct_fall"),
        "hi_fall":  level("slew_upper_threshold_pct_fall"),
    }


def combinational_deck(plan, arc, slew, corner, header, diodes, window_scale=1.0, method="trap"):
    """One arc at one slew, all loads"""
    plan = sized(plan, arc)
    rise_ramp, fall_ramp = ramps_ns(slew, header)
    low, high = 0.0, corner.supply(plan.supplies[arc.related_pin])
    inp_levels = _thresholds(header, low, high)
    out_levels = _thresholds(header, 0.0, corner.supply(plan.supplies[arc.pin]))
    in_mid, in_mid_fall = inp_levels["in_rise"], inp_levels["in_fall"]
    out_mid, out_mid_fall = out_levels["mid_rise"], out_levels["mid_fall"]
    lo_rise, hi_rise = out_levels["lo_rise"], out_levels["hi_rise"]
    lo_fall, hi_fall = out_levels["lo_fall"], out_levels["hi_fall"]
    positive = arc.timing_sense == "positive_unate"
    out_first, out_second = ("rise", "fall") if positive else ("fall", "rise")

    sweep, required, forward = [method_line(method)], [], []
    for k, load in enumerate(arc.loads):
        tau = tau_ns(plan, load)
        window = (WINDOW_TAUS * tau + 0.5) * window_scale
        shape, stop = pwl(low, high, rise_ramp, fall_ramp, window)
        step = max_step_ns(min(rise_ramp, fall_ramp), transition_ns(plan, load))
        out = f"v({arc.pin})"
        inp = f"v({arc.related_pin})"
        sweep += [
            f"alter cload = {spice.number(load * 1e-12)}",
            f"alter @vin[pwl] = [ {shape} ]",
            tran_line(step, stop),
            f"meas tran delay_{out_first}_{k} trig {inp} val={in_mid:.6g} rise=1 "
            f"targ {out} val={out_mid if positive else out_mid_fall:.6g} {out_first}=1",
            f"meas tran delay_{out_second}_{k} trig {inp} val={in_mid_fall:.6g} fall=1 "
            f"targ {out} val={out_mid_fall if positive else out_mid:.6g} {out_second}=1",
            f"meas tran slew_rise_{k} trig {out} val={lo_rise:.6g} rise=1 targ {out} val={hi_rise:.6g} rise=1",
            f"meas tran slew_fall_{k} trig {out} val={hi_fall:.6g} fall=1 targ {out} val={lo_fall:.6g} fall=1",
        ]
        lines, names, pairs = diode_lines(diodes, k)
        sweep += lines
        sweep.append("destroy all")
        required += [f"delay_rise_{k}", f"delay_fall_{k}", f"slew_rise_{k}", f"slew_fall_{k}"] + names
        forward.append(names)
    first_shape, _ = pwl(low, high, rise_ramp, fall_ramp, WINDOW_TAUS * tau_ns(plan, arc.loads[0]) + 0.5)
    deck = spice.render(
        "combinational",
        cell=plan.cell, related_pin=arc.related_pin, pin=arc.pin, slew=f"{slew:g}",
        corner=corner.name, models="\n".join(corner.model_lines()), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}", pwl=first_shape,
        side=side_sources(arc.side, corner), ports=" ".join(netlist.ports(plan.cell)),
        first_load=f"{arc.loads[0]:g}p", sweep="\n".join(sweep),
    )
    return deck, required, forward, pairs


def enable_deck(plan, arc, slew, corner, header, diodes, window_scale=1.0, method="trap"):
    """One enable arc at one slew, all loads, both data levels"""
    plan = sized(plan, arc)
    ramp = ramp_ns(slew, header, "rise")
    high = corner.supply(plan.supplies[arc.related_pin])
    data_high = corner.supply(plan.supplies[arc.data_pin])
    out_high = corner.supply(plan.supplies[arc.pin])
    enable = _thresholds(header, 0.0, high)
    pad = _thresholds(header, 0.0, out_high)
    out, inp = f"v({arc.pin})", f"v({arc.related_pin})"

    # Pad rises from iovss with data high, falls from iovdd with data low
    cases = (("rise", data_high, 0.0, "lo_rise", "hi_rise"),
             ("fall", 0.0, out_high, "hi_fall", "lo_fall"))
    sweep, required, forward = [method_line(method)], [], []
    for k, load in enumerate(arc.loads):
        window = (WINDOW_TAUS * tau_ns(plan, load) + 0.5) * window_scale
        shape, stop = step_pwl(0.0, high, ramp, window)
        step = max_step_ns(ramp, transition_ns(plan, load))
        names = []
        for edge, data_level, hold_level, first, second in cases:
            sweep += [
                f"alter cload = {spice.number(load * 1e-12)}",
                f"alter vdata dc = {data_level:.6g}",
                f"alter vhold dc = {hold_level:.6g}",
                f"alter @vin[pwl] = [ {shape} ]",
                tran_line(step, stop),
                f"meas tran delay_{edge}_{k} trig {inp} val={enable['in_rise']:.6g} rise=1 "
                f"targ {out} val={pad['mid_' + edge]:.6g} {edge}=1",
                f"meas tran slew_{edge}_{k} trig {out} val={pad[first]:.6g} {edge}=1 "
                f"targ {out} val={pad[second]:.6g} {edge}=1",
            ]
            lines, diode_names, pairs = diode_lines(diodes, f"{edge}_{k}")
            sweep += lines
            sweep.append("destroy all")
            required += [f"delay_{edge}_{k}", f"slew_{edge}_{k}"] + diode_names
            names += diode_names
        forward.append(names)
    first_shape, _ = step_pwl(0.0, high, ramp, WINDOW_TAUS * tau_ns(plan, arc.loads[0]) + 0.5)
    deck = spice.render(
        "enable",
        cell=plan.cell, related_pin=arc.related_pin, pin=arc.pin, slew=f"{slew:g}",
        corner=corner.name, models="\n".join(corner.model_lines()), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}", pwl=first_shape,
        data_pin=arc.data_pin, data_level=f"{data_high:g}",
        side=side_sources(arc.side, corner), ports=" ".join(netlist.ports(plan.cell)),
        first_load=f"{arc.loads[0]:g}p", release=release_pwl(),
        hold_ohm=f"{HOLD_OHM:g}", open_ohm=f"{OPEN_OHM:g}", sweep="\n".join(sweep),
    )
    return deck, required, forward, pairs


def disable_levels(plan, arc, corner):
    """Data level and pull rail of each disable edge"""
    # Low to Z pulls up against a sinking driver, high to Z down against a sourcing one
    data_high = corner.supply(plan.supplies[arc.data_pin])
    out_high = corner.supply(plan.supplies[arc.pin])
    return {"rise": (0.0, out_high), "fall": (data_high, 0.0)}


def disable_deck(plan, arc, slew, corner, header, diodes, window_scale=1.0, method="trap"):
    """One disable arc at one slew, from both rails"""
    plan = sized(plan, arc)
    ramp = ramp_ns(slew, header, "fall")
    high = corner.supply(plan.supplies[arc.related_pin])
    enable = _thresholds(header, 0.0, high)
    window = (WINDOW_TAUS * tau_ns(plan, 0.0) + 0.5) * window_scale
    shape, stop = step_pwl(high, 0.0, ramp, window)
    step = max_step_ns(ramp, transition_ns(plan, 0.0))
    current = "i(vsense)"

    # Source current counts into its + node, the cell side, so a sinking
    # driver's current rises to zero and a sourcing one's falls
    sweep, required, names, echoes = [method_line(method)], [], [], []
    for edge, (data_level, pull_level) in disable_levels(plan, arc, corner).items():
        level, held = f"held_level_{edge}", f"held_current_{edge}"
        tenth, ninety = f"tenth_{edge}", f"ninety_{edge}"
        sweep += [
            f"alter vdata dc = {data_level:.6g}",
            f"alter vpull dc = {pull_level:.6g}",
            f"alter rpull = {PULL_OHM:g}",
            f"alter rhold = {OPEN_OHM:g}",
            "op",
            f"let {level} = v({arc.pin})",
            f"let {held} = {current}",
            f"let {tenth} = {CURRENT_SHARE:g} * {current}",
            f"let {ninety} = {1 - CURRENT_SHARE:g} * {current}",
            f'set {level} = "$&{level}"',
            f'set {held} = "$&{held}"',
            f'set {tenth} = "$&{tenth}"',
            f'set {ninety} = "$&{ninety}"',
            "destroy all",
            f"alter rpull = {OPEN_OHM:g}",
            f"alter rhold = {HELD_OHM:g}",
            f"alter vhold dc = ${level}",
            tran_line(step, stop),
            f"meas tran delay_{edge} trig v({arc.related_pin}) val={enable['in_fall']:.6g} fall=1 "
            f"targ {current} val=${tenth} {edge}=1",
            f"meas tran slew_{edge} trig {current} val=${ninety} {edge}=1 "
            f"targ {current} val=${tenth} {edge}=1",
        ]
        lines, diode_names, pairs = diode_lines(diodes, edge)
        sweep += lines
        sweep.append("destroy all")
        echoes += [f"echo {level} = ${level}", f"echo {held} = ${held}"]
        required += [f"delay_{edge}", f"slew_{edge}", level, held] + diode_names
        names += diode_names
    sweep += echoes
    deck = spice.render(
        "disable",
        cell=plan.cell, related_pin=arc.related_pin, pin=arc.pin,
        corner=corner.name, models="\n".join(corner.model_lines()), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}", pwl=shape,
        purpose=f"input slew {slew:g} ns, both rails",
        data_pin=arc.data_pin, data_level="0", side=side_sources(arc.side, corner),
        ports=" ".join(f"{arc.pin}_cell" if p == arc.pin else p for p in netlist.ports(plan.cell)),
        load=f"{arc.loads[0]:g}p", pull_ohm=f"{PULL_OHM:g}", pull_level="0",
        open_ohm=f"{OPEN_OHM:g}", sweep="\n".join(sweep),
    )
    return deck, required, [names], pairs


DECKS = {
    "combinational":       combinational_deck,
    "three_state_enable":  enable_deck,
    "three_state_disable": disable_deck,
}


def pin_swing(plan, pin, corner):
    """Swing of a capacitance pin"""
    return corner.supply(plan.supplies.get(pin.pin, arcs.supply_of(pin.pin)))


def load_lines(pin):
    """Output loads of a capacitance run"""
    return "\n".join(f"Cload_{name} {name} 0 {value:g}p" for name, value in pin.loads.items())


def capacitance_deck(plan, pin, corner, header, diodes, window_scale=1.0, method="trap"):
    """Charge into one input pin"""
    rise_ramp, fall_ramp = ramps_ns(pin.ramp, header)
    high = pin_swing(plan, pin, corner)
    load = max(pin.loads.values(), default=0.0)
    tau = tau_ns(plan, load)
    window = (WINDOW_TAUS * tau + 0.5) * window_scale
    shape, stop = pwl(0.0, high, rise_ramp, fall_ramp, window)
    rise, fall, _ = edges(rise_ramp, fall_ramp, window)
    side = dict(pin.side)
    loads = load_lines(pin)
    lines, names, pairs = diode_lines(diodes, "cap")
    deck = spice.render(
        "capacitance",
        cell=plan.cell, pin=pin.pin, corner=corner.name,
        models="\n".join(corner.model_lines()), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}", pwl=shape,
        side="\n".join(filter(None, [side_sources(side, corner), loads])),
        ports=" ".join(netlist.ports(plan.cell)),
        method=method_line(method),
        tran=tran_line(max_step_ns(min(rise_ramp, fall_ramp), transition_ns(plan, load)), stop),
        rise_from=spice.number(rise * 1e-9), rise_to=spice.number((fall - 0.01) * 1e-9),
        fall_from=spice.number(fall * 1e-9), fall_to=spice.number(stop * 1e-9),
        diodes="\n".join(lines),
    )
    return deck, ["charge_rise", "charge_fall"] + names, high, names, pairs


def diode_deck(cell, corner, diodes):
    """DC sweep of each diode size"""
    sizes = sorted({(d["kind"], d["l"], d["w"]) for d in diodes})
    lines, vectors = [], []
    for index, (kind, length, width) in enumerate(sizes):
        lines.append(f"Vmeter{index} forward anode{index} 0")
        lines.append(f"Xdiode{index} anode{index} 0 {kind} l={length} w={width}")
        vectors.append(f"i(vmeter{index})")
    start, stop, step = -4.0, 0.7, 0.005
    points = int(round((stop - start) / step)) + 1
    deck = spice.render(
        "diode_current", cell=cell, corner=corner.name,
        models="\n".join(corner.model_lines()), temp=f"{corner.temp:g}",
        diodes="\n".join(lines), start=start, stop=stop, step=step,
        vectors=" ".join(vectors), points=points,
    )
    return deck, sizes, points


# ==============================================================================
# Workers
# ==============================================================================

def run_job(job):
    """One deck in its own folder, with counted retries"""
    started = time.perf_counter()
    scale, method, retries = 0, "trap", []
    while True:
        deck = job["make"](window_scale=2.0 ** scale, method=method)
        try:
            results = spice.run(job["folder"], deck, job["files"], job["required"],
                                keep=job["keep"], read=job.get("read"))
        except spice.SpiceError as error:
            if error.timestep and method == "trap":
                method = "gear"
                retries.append(f"gear integration after: {error.reason}")
                continue
            if error.missing and scale < WINDOW_RETRIES:
                scale += 1
                retries.append(f"window doubled after: {error.reason}")
                continue
            raise
        results["_seconds"] = time.perf_counter() - started
        results["_attempts"] = len(retries) + 1
        results["_retries"] = retries
        return results


class _Maker:
    """Picklable deck maker"""

    def __init__(self, function, *args):
        self.function, self.args = function, args

    def __call__(self, window_scale=1.0, method="trap"):
        return self.function(*self.args, window_scale=window_scale, method=method)[0]


class _Fixed:
    """Deck without transient"""

    def __init__(self, deck):
        self.deck = deck

    def __call__(self, window_scale=1.0, method="trap"):
        return self.deck


# ==============================================================================
# Sweep
# ==============================================================================

def deck_points(arc):
    """Table points of one deck of an arc"""
    # A disable deck runs once per slew, both rails, and serves every load
    return 2 if arc.timing_type == "three_state_disable" else len(arc.loads)


def planned_runs(plan):
    """Table points of one cell, its capacitance runs and its diode sweep"""
    return sum(deck_points(arc) * len(arc.slews) for arc in plan.arcs) + len(plan.pins) + 1


def transient_jobs(plan, corner, header, diodes, files, runs, keep=False):
    """Every transient deck of one cell, with its meaning and budget part"""
    cell = plan.cell
    runs = Path(runs)
    job_list, meta, budget_keys = [], [], []
    for arc in plan.arcs:
        make = DECKS[arc.timing_type]
        points = deck_points(arc)
        for i, slew in enumerate(arc.slews):
            deck, required, forward, pairs = make(plan, arc, slew, corner, header, diodes)
            job_list.append({
                "name": f"{cell} {arc.key} slew {slew:g}", "points": points,
                "folder": str(runs / f"{arc.key}_slew{i}"), "files": files,
                "required": required, "keep": keep,
                "make": _Maker(make, plan, arc, slew, corner, header, diodes),
            })
            meta.append(("arc", arc, i, forward, pairs))
            budget_keys.append(arc.key)
    for pin in plan.pins:
        deck, required, swing, names, pairs = capacitance_deck(plan, pin, corner, header, diodes)
        job_list.append({
            "name": f"{cell} capacitance {pin.pin}", "points": 1,
            "folder": str(runs / f"capacitance_{pin.pin}"), "files": files,
            "required": required, "keep": keep,
            "make": _Maker(capacitance_deck, plan, pin, corner, header, diodes),
        })
        meta.append(("pin", pin, swing, names, pairs))
        budget_keys.append(f"capacitance {pin.pin}")
    return job_list, meta, budget_keys


def characterise(cell, corner, build, workers=None, keep=False, stream=None):
    """One cell at one corner"""
    build = Path(build)
    header = kit.header()
    plan = arcs.plan(cell)
    subckts = netlist.kit_subckts()
    dut = netlist.render(cell, subckts)
    diodes = netlist.diodes(cell, subckts)
    files = {"dut.sp": dut}
    runs = build / "runs" / corner.name / cell

    job_list, meta, budget_keys = transient_jobs(plan, corner, header, diodes, files, runs, keep)
    deck, sizes, points = diode_deck(cell, corner, diodes)
    job_list.append({
        "name": f"{cell} diode current", "points": 1,
        "folder": str(runs / "diode_current"), "files": files,
        "required": ["diode_points"], "keep": keep,
        "read": "diode_current.txt", "make": _Fixed(deck),
    })
    meta.append(("diode", sizes, points))
    budget_keys.append("diode current")

    started = time.time()
    kwargs = {} if stream is None else {"stream": stream}
    results = jobs.run_all(run_job, job_list, f"{cell} {corner.name}", workers, **kwargs)

    curves = diode_bias.read_curves(results[-1]["_file"], meta[-1][1], meta[-1][2])
    tt = netlist.kit_transit_times()
    on_pair = {}
    for diode in diodes:
        on_pair.setdefault((diode["anode"], diode["cathode"]), []).append(diode)

    tables, capacitance, n1_parts, deck_rows = {}, {}, {}, {}
    derate = header["slew_derate_from_library"]
    for index, (result, item) in enumerate(zip(results, meta)):
        if item[0] == "arc" and item[1].timing_type == "three_state_disable":
            _, arc, i, forward, pairs = item
            entry = tables.setdefault(arc.key, _empty_table(arc))
            for kind, row in disable_row(result, len(arc.loads), runs / f"{arc.key}_slew{i}",
                                         derate).items():
                entry[kind][i] = row
            for name, pair in forward_pairs(forward[0], pairs):
                deck_rows.setdefault(index, []).append(diode_bias.row(
                    f"{arc.key} slew {arc.slews[i]:g} ns", pair, on_pair[pair],
                    result[name], curves, tt, None))
            n1_parts.setdefault(arc.key, []).extend(deck_rows[index])
        elif item[0] == "arc":
            _, arc, i, forward, pairs = item
            entry = tables.setdefault(arc.key, _empty_table(arc))
            out_swing = corner.supply(plan.supplies[arc.pin])
            for kind, row in slew_row(result, len(arc.loads), derate).items():
                entry[kind][i] = row
            for k, load in enumerate(arc.loads):
                for name, pair in forward_pairs(forward[k], pairs):
                    deck_rows.setdefault(index, []).append(diode_bias.row(
                        n1_label(arc.key, arc.slews[i], load), pair, on_pair[pair],
                        result[name], curves, tt, load * 1e-12 * out_swing))
            n1_parts.setdefault(arc.key, []).extend(deck_rows[index])
        elif item[0] == "pin":
            _, pin, swing, names, pairs = item
            capacitance[pin.pin] = pin_capacitance(pin.pin, result, swing, runs)
            for name, pair in zip(names, pairs):
                n1_parts.setdefault("capacitance", []).append(diode_bias.row(
                    f"capacitance {pin.pin}", pair, on_pair[pair], result[name], curves, tt, None))

    # Second look at each deck whose bias reaches the bound, on the same pool
    repeats = second_look_jobs(cell, subckts, job_list, meta, deck_rows, on_pair, runs)
    repeat_results = []
    if repeats:
        # The plan counted table points only; each repeat adds its deck's
        # points here, once known and before it runs, so done never passes planned
        if jobs.command_progress is not None:
            jobs.command_progress.planned += sum(job["points"] for job, _ in repeats)
        repeat_results = jobs.run_all(run_second_look, [job for job, _ in repeats],
                                      f"{cell} {corner.name} second look", workers, **kwargs)
    elapsed = time.time() - started

    if len(repeat_results) != len(repeats):
        raise diode_bias.DiodeBiasError(f"{cell}: {len(repeat_results)} second look results "
                                        f"for {len(repeats)} repeated decks")
    looks = {}
    for (job, (index, tripping)), repeat in zip(repeats, repeat_results):
        _, arc, i, forward, pairs = meta[index]
        named = [(name, pair) for names in forward for name, pair in forward_pairs(names, pairs)]
        item = diode_bias.look(f"{arc.key} slew {arc.slews[i]:g} ns", tripping, named,
                               measured_values(arc), results[index], repeat)
        looks.setdefault(arc.key, []).append(item)
        if item["passes"]:
            for row in deck_rows[index]:
                row["cleared"] = True

    # An arc whose runs miss N1 stays out of the arcs that are written
    left_out, n1_rows = {}, []
    for part, rows in n1_parts.items():
        part_looks = looks.get(part, [])
        misses = diode_bias.part_failures(rows, part_looks) if part in tables else []
        if misses:
            left_out[part] = {"misses": misses, "figures": diode_bias.part_figures(rows, part_looks),
                              "table": tables.pop(part)}
        else:
            n1_rows += rows

    budget = _budget(job_list + [job for job, _ in repeats], results + repeat_results,
                     budget_keys + [f"{job['arc']} second look" for job, _ in repeats], elapsed)
    data = {
        "cell": cell,
        "corner": corner.name,
        "conditions": {"process": corner.process, "vdd": corner.vdd,
                       "iovdd": corner.iovdd, "temp": corner.temp},
        "arcs": tables,
        "capacitance": capacitance,
        "n1": diode_bias.summary(n1_rows, [item for items in looks.values() for item in items]),
        "left_out": left_out,
        "budget": budget,
    }
    for entry in tables.values():
        for kind in TABLE_KINDS:
            values = np.asarray(entry[kind], dtype=float)
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{cell} {kind}: non-finite value in table")
    out = build / "tables" / corner.name / f"{cell}.json"
    write_text(out, json.dumps(data, indent=1))
    return data


# ==============================================================================
# Second look
# ==============================================================================

# Measured value of each deck kind, as its table names it
DELAY_TABLES = (("delay_rise", "cell_rise"), ("delay_fall", "cell_fall"),
                ("slew_rise", "rise_transition"), ("slew_fall", "fall_transition"))


def measured_values(arc):
    """Each delay and transition a deck of the arc measures, with table and load"""
    # A disable deck's held levels and currents set its targets and are no table value
    if arc.timing_type == "three_state_disable":
        return [(name, table, None) for name, table in DELAY_TABLES]
    return [(f"{name}_{k}", table, load) for k, load in enumerate(arc.loads)
            for name, table in DELAY_TABLES]


def tripping_pairs(rows):
    """Node pairs whose bias reaches the bound in any run of a deck"""
    pairs = []
    for row in rows:
        pair = (row["anode"], row["cathode"])
        if row["forward_v"] >= diode_bias.FORWARD_LIMIT_V and pair not in pairs:
            pairs.append(pair)
    return pairs


def second_look_jobs(cell, subckts, job_list, meta, deck_rows, on_pair, runs):
    """Repeat of each tripping deck, with the kit's card on its tripping diodes"""
    repeats = []
    for index, rows in deck_rows.items():
        pairs = tripping_pairs(rows)
        if not pairs:
            continue
        _, arc, i, _, _ = meta[index]
        paths = [diode["path"] for pair in pairs for diode in on_pair[pair]]
        text, cards = netlist.render_kit_cards(cell, paths, subckts)
        by_path = {card["path"]: card for card in cards}
        tripping = [{"anode": anode, "cathode": cathode,
                     "instances": [by_path[d["path"]] for d in on_pair[(anode, cathode)]]}
                    for anode, cathode in pairs]
        job = dict(job_list[index], name=f"{job_list[index]['name']} second look",
                   folder=str(Path(runs) / f"{arc.key}_slew{i}_second_look"),
                   files={"dut.sp": text}, arc=arc.key)
        repeats.append((job, (index, tripping)))
    return repeats


class _Counted:
    """Deck maker that counts its calls, one an attempt"""

    def __init__(self, make):
        self.make, self.calls = make, 0

    def __call__(self, window_scale=1.0, method="trap"):
        self.calls += 1
        return self.make(window_scale=window_scale, method=method)


def run_second_look(job):
    """One repeat with the usual retries; a run that fails is a result"""
    started = time.perf_counter()
    make = _Counted(job["make"])
    try:
        return run_job(dict(job, make=make))
    except spice.SpiceError as error:
        # Reasons of the retries before a failure stay inside run_job
        retries = [f"attempt {n} of {make.calls}, before the second look failed"
                   for n in range(2, make.calls + 1)]
        return {"_failed": str(error), "_seconds": time.perf_counter() - started,
                "_attempts": make.calls, "_retries": retries}


# ==============================================================================
# Results
# ==============================================================================

def slew_row(result, count, derate):
    """One slew's row of each table in ns"""
    # A Liberty reader multiplies a transition by the derate
    return {
        "cell_rise":       [result[f"delay_rise_{k}"] * 1e9 for k in range(count)],
        "cell_fall":       [result[f"delay_fall_{k}"] * 1e9 for k in range(count)],
        "rise_transition": [result[f"slew_rise_{k}"] * 1e9 / derate for k in range(count)],
        "fall_transition": [result[f"slew_fall_{k}"] * 1e9 / derate for k in range(count)],
    }


def disable_row(result, count, folder, derate=1.0):
    """One slew's disable delays and transitions in ns, the same at every load"""
    # Low to Z holds a sinking driver, so its current is negative
    if not result["held_current_rise"] < 0 < result["held_current_fall"]:
        raise spice.SpiceError(folder, "held driver currents have the wrong sign: "
                               f"{result['held_current_rise']:.4g} A low, "
                               f"{result['held_current_fall']:.4g} A high")
    # The driver's current falling from 90 % to 10 % of its held value
    return {
        "cell_rise":       [result["delay_rise"] * 1e9] * count,
        "cell_fall":       [result["delay_fall"] * 1e9] * count,
        "rise_transition": [result["slew_rise"] * 1e9 / derate] * count,
        "fall_transition": [result["slew_fall"] * 1e9 / derate] * count,
    }


def forward_pairs(names, pairs):
    """Each forward-bias result with its diode pair, over every run of a deck"""
    if not pairs or len(names) % len(pairs):
        raise ValueError(f"{len(names)} forward-bias results do not fit {len(pairs)} diode pairs")
    return list(zip(names, pairs * (len(names) // len(pairs))))


def pin_capacitance(pin, result, swing, folder):
    """Rise and fall capacitance in pF"""
    # Source current is negative while it charges the pin
    rise = -result["charge_rise"] / swing * 1e12
    fall = result["charge_fall"] / swing * 1e12
    if not (rise > 0 and fall > 0):
        raise spice.SpiceError(folder, f"capacitance of {pin} not positive: {rise}, {fall}")
    return {"rise_capacitance": rise, "fall_capacitance": fall}


def n1_label(arc_key, slew, load):
    return f"{arc_key} slew {slew:g} ns load {load:g} pF"


def _budget(job_list, results, keys, elapsed):
    """Runs, retries and core-seconds per arc"""
    parts = {}
    for job, result, key in zip(job_list, results, keys):
        part = parts.setdefault(key, {"decks": 0, "runs": 0, "attempts": 0, "core_s": 0.0})
        part["decks"] += 1
        part["runs"] += job["points"]
        part["attempts"] += result["_attempts"]
        part["core_s"] += result["_seconds"]
    total = sum(p["core_s"] for p in parts.values())
    for part in parts.values():
        part["core_s"] = round(part["core_s"], 2)
    retries = [{"deck": job["name"], "retry": retry}
               for job, result in zip(job_list, results) for retry in result["_retries"]]
    return {
        "parts":   parts,
        "runs":    sum(p["runs"] for p in parts.values()),
        "core_s":  round(total, 2),
        "wall_s":  round(elapsed, 2),
        "retries": retries,
    }


def runs_report(cell, corner_name, budget):
    """Run report of one cell"""
    lines = [
        f"runs {cell} {corner_name}",
        f"  table points and runs   {budget['runs']}",
        f"  core-seconds            {budget['core_s']:.2f}",
        f"  wall seconds            {budget['wall_s']:.2f}",
        "",
        "  part                                 decks  runs  attempts  core-s",
    ]
    for name, part in budget["parts"].items():
        lines.append(f"  {name:36s} {part['decks']:5d} {part['runs']:5d} {part['attempts']:9d} "
                     f"{part['core_s']:7.2f}")
    lines += ["", f"  retries                 {len(budget['retries'])}"]
    lines += [f"    {r['deck']}: {r['retry']}" for r in budget["retries"]]
    return "\n".join(lines) + "\n"


def _empty_table(arc):
    shape = [[None] * len(arc.loads) for _ in arc.slews]
    entry = {
        "related_pin": arc.related_pin, "pin": arc.pin,
        "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
        "index_1": list(arc.slews), "index_2": list(arc.loads),
    }
    for kind in arc.tables:
        entry[kind] = [list(row) for row in shape]
    return entry
