# ------------------------------------------------------------------------------
# slipr/decks/capacitance.py  Pin charge and diode current decks
# ------------------------------------------------------------------------------

from .. import arcs, netlist, spice
from .stimulus import (WINDOW_TAUS, diode_lines, edges, max_step_ns, method_line, pwl, ramps_ns,
                       side_sources, tau_ns, tran_line, transition_ns)


# ==============================================================================
# Pin charge
# ==============================================================================

def pin_swing(plan, pin, corner):
    """Swing of one pin"""
    return corner.supply(plan.supplies.get(pin.pin, arcs.supply_of(pin.pin)))


def load_lines(pin):
    """Output loads"""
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


# ==============================================================================
# Diode current
# ==============================================================================

def diode_deck(cell, corner, diodes):
    """DC sweep each diode size"""
    sizes = sorted({(d["kind"], d["l"], d["w"]) for d in diodes})
    lines, vectors = [], []
    for index, (kind, length, width) in enumerate(sizes):
        lines.append(f"Vmeter{index} forward anode{index} 0")
        lines.append(f"Xdiode{index} anode{index} 0 {kind} l={length} w={width}")
        vectors.append(f"i(vmeter{index})")

    # Bias sweep in V
    start, stop, step = -4.0, 0.7, 0.005
    points = int(round((stop - start) / step)) + 1
    deck = spice.render(
        "diode_current", cell=cell, corner=corner.name,
        models="\n".join(corner.model_lines()), temp=f"{corner.temp:g}",
        diodes="\n".join(lines), start=start, stop=stop, step=step,
        vectors=" ".join(vectors), points=points,
    )
    return deck, sizes, points
