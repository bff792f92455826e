# ------------------------------------------------------------------------------
# slipr/decks/stimulus.py  Input ramps, step bound and measure levels
# ------------------------------------------------------------------------------

import dataclasses

from .. import spice

# Window and step
START_NS         = 0.2
WINDOW_TAUS      = 8.0
RAMP_STEPS       = 4.0
TRANSITION_STEPS = 40.0
EDGE_STEPS       = 4.0
MIN_STEP_NS      = 1e-3
TIMING_RELTOL    = 1e-4

# Two values of sg13g2_IOPadIn lie past 0.2 % of a 1 ps reference under
# either rule, so its timing decks keep the ramp rule (runs/step_rule.md)
RAMP_RULE_CELLS  = ("sg13g2_IOPadIn",)

# 10 to 90 % of an RC edge, in time constants
RC_TO_TRANSITION = 2.2

METHODS          = ("trap", "gear")
EDGES            = ("rise", "fall")


# ==============================================================================
# Ramps
# ==============================================================================

def ramp_ns(slew, header, edge):
    """Full ramp of one edge"""
    if edge not in EDGES:
        raise ValueError(f"input edge {edge!r} is none of {EDGES}")
    lower = header[f"slew_lower_threshold_pct_{edge}"]
    upper = header[f"slew_upper_threshold_pct_{edge}"]
    if not upper > lower:
        raise ValueError(f"slew thresholds of the {edge} edge, {lower:g}% to {upper:g}%, do not rise")
    return slew * header["slew_derate_from_library"] / ((upper - lower) / 100.0)


def ramps_ns(slew, header):
    """Rising and falling ramps"""
    return ramp_ns(slew, header, "rise"), ramp_ns(slew, header, "fall")


def sized(plan, arc):
    """Plan with the arc's drive"""
    if not arc.drive:
        return plan
    r_kohm, t0_ns, edge_ns = arc.drive
    return dataclasses.replace(plan, r_kohm=r_kohm, t0_ns=t0_ns, edge_ns=edge_ns)


def tau_ns(plan, load_pf):
    return plan.t0_ns + plan.r_kohm * load_pf


def transition_ns(plan, load_pf):
    """Expected output transition"""
    return plan.edge_ns + RC_TO_TRANSITION * plan.r_kohm * load_pf


# ==============================================================================
# Transient
# ==============================================================================

def max_step_ns(ramp, transition):
    """Largest step, ramp rule"""
    # Never bounded by the delay, which crosses zero on the input pad
    return max(MIN_STEP_NS, min(ramp / RAMP_STEPS, transition / TRANSITION_STEPS))


def edge_step_ns(transition, edge):
    """Largest step, edge rule"""
    # The predriver switches in about the unloaded edge at every load, so a
    # bound by the loaded transition alone lets the step outgrow it. ngspice
    # cuts its step at the ramp's breakpoints without a ramp bound.
    return max(MIN_STEP_NS, min(transition / TRANSITION_STEPS, edge / EDGE_STEPS))


def timing_step_ns(plan, ramp, transition):
    """Largest step of a timing deck"""
    if plan.cell in RAMP_RULE_CELLS:
        return max_step_ns(ramp, transition)
    return edge_step_ns(transition, plan.edge_ns)


def tolerance_lines(plan):
    """Error tolerance lines of a timing deck"""
    # The edge rule's step alone left 11 of 364 values past 0.2 % of the reference
    if plan.cell in RAMP_RULE_CELLS:
        return []
    return [f"option reltol={TIMING_RELTOL:g}"]


def tran_line(step, stop):
    """Print step as largest step"""
    return f"tran {spice.number(step * 1e-9)} {spice.number(stop * 1e-9)} 0 {spice.number(step * 1e-9)}"


def counted_stop(deck, points):
    """Deck whose transients stop after a count of time points"""
    head = "set num_threads=1\n"
    if deck.count(head) != 1:
        raise ValueError(f"deck holds {deck.count(head)} lines '{head.strip()}'")
    return deck.replace(head, f"{head}stop after {points}\n")


def method_line(method):
    """Integration method line"""
    if method not in METHODS:
        raise ValueError(f"integration method {method!r} is none of {METHODS}")
    return f"option method={method}"


# ==============================================================================
# Breakpoints
# ==============================================================================

def edges(rise_ramp, fall_ramp, window):
    """Rise start, fall start, stop"""
    rise = START_NS
    fall = rise + rise_ramp + window
    return rise, fall, fall + fall_ramp + window


def pwl(low, high, rise_ramp, fall_ramp, window):
    """Pulse breakpoints and stop"""
    rise, fall, stop = edges(rise_ramp, fall_ramp, window)
    points = [(0, low), (rise, low), (rise + rise_ramp, high), (fall, high), (fall + fall_ramp, low)]
    return " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points), stop


def step_pwl(start, end, ramp, window):
    """One edge and stop"""
    points = [(0, start), (START_NS, start), (START_NS + ramp, end)]
    text = " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points)
    return text, START_NS + ramp + window


def side_sources(side, corner):
    lines = []
    for pin, rail in side.items():
        lines.append(f"Vside_{pin} {pin} 0 {corner.supply(rail):.6g}")
    return "\n".join(lines)


# ==============================================================================
# Measures
# ==============================================================================

def diode_lines(diodes, tag):
    """Largest forward bias each pair"""
    pairs = sorted({(d["anode"], d["cathode"]) for d in diodes})
    lines, names = [], []
    for index, (anode, cathode) in enumerate(pairs):
        name = f"forward_{tag}_{index}"
        lines.append(f"let {name} = vecmax(v({anode})-v({cathode}))")
        names.append(name)
    lines.append("print " + " ".join(names))
    return lines, names, pairs


def thresholds(header, low, high):
    """Delay and slew levels"""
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
