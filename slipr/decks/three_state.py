# ------------------------------------------------------------------------------
# slipr/decks/three_state.py  Enable and disable arc decks
# ------------------------------------------------------------------------------

from .. import netlist, spice
from .stimulus import (START_NS, WINDOW_TAUS, diode_lines, method_line, ramp_ns,
                       side_sources, sized, step_pwl, tau_ns, thresholds, timing_step_ns,
                       tolerance_lines, tran_line, transition_ns)

# Fixture resistors
HOLD_OHM         = 1.0
OPEN_OHM         = 1e15
HELD_OHM         = 1e-3
PULL_OHM         = 1e3

# Hold switch opening time
RELEASE_NS       = 1e-3

# Held current share at the targets
CURRENT_SHARE    = 0.1


def release_pwl():
    """Hold switch control"""
    # Opens as the enable ramp starts
    points = [(0, 1), (START_NS, 1), (START_NS + RELEASE_NS, 0)]
    return " ".join(f"{t * 1e-9:.6e} {v:g}" for t, v in points)


# ==============================================================================
# Enable
# ==============================================================================

def enable_deck(plan, arc, slew, corner, header, diodes, window_scale=1.0, method="trap"):
    """One slew, all loads, both data levels"""
    plan = sized(plan, arc)
    ramp = ramp_ns(slew, header, "rise")
    high = corner.supply(plan.supplies[arc.related_pin])
    data_high = corner.supply(plan.supplies[arc.data_pin])
    out_high = corner.supply(plan.supplies[arc.pin])
    enable = thresholds(header, 0.0, high)
    pad = thresholds(header, 0.0, out_high)
    out, inp = f"v({arc.pin})", f"v({arc.related_pin})"

    # Pad rises from iovss with data high, falls from iovdd with data low
    cases = (("rise", data_high, 0.0, "lo_rise", "hi_rise"),
             ("fall", 0.0, out_high, "hi_fall", "lo_fall"))
    sweep, required, forward = [method_line(method)] + tolerance_lines(plan), [], []
    for k, load in enumerate(arc.loads):
        window = (WINDOW_TAUS * tau_ns(plan, load) + 0.5) * window_scale
        shape, stop = step_pwl(0.0, high, ramp, window)
        step = timing_step_ns(plan, ramp, transition_ns(plan, load))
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


# ==============================================================================
# Disable
# ==============================================================================

def disable_levels(plan, arc, corner):
    """Data level and pull rail"""
    # Low to Z pulls up against a sinking driver, high to Z down against a sourcing one
    data_high = corner.supply(plan.supplies[arc.data_pin])
    out_high = corner.supply(plan.supplies[arc.pin])
    return {"rise": (0.0, out_high), "fall": (data_high, 0.0)}


def disable_deck(plan, arc, slew, corner, header, diodes, window_scale=1.0, method="trap"):
    """One slew, from both rails"""
    plan = sized(plan, arc)
    ramp = ramp_ns(slew, header, "fall")
    high = corner.supply(plan.supplies[arc.related_pin])
    enable = thresholds(header, 0.0, high)
    window = (WINDOW_TAUS * tau_ns(plan, 0.0) + 0.5) * window_scale
    shape, stop = step_pwl(high, 0.0, ramp, window)
    step = timing_step_ns(plan, ramp, transition_ns(plan, 0.0))
    current = "i(vsense)"

    # Source current counts into its + node, the cell side, so a sinking
    # driver's current rises to zero and a sourcing one's falls
    sweep, required, names, echoes = [method_line(method)] + tolerance_lines(plan), [], [], []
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

