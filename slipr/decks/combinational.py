# ------------------------------------------------------------------------------
# slipr/decks/combinational.py  Combinational arc deck, every load
# ------------------------------------------------------------------------------

from .. import netlist, spice
from .stimulus import (WINDOW_TAUS, diode_lines, method_line, pwl, ramps_ns, side_sources,
                       sized, tau_ns, thresholds, timing_step_ns, tolerance_lines, tran_line,
                       transition_ns)


def combinational_deck(plan, arc, slew, corner, header, diodes, window_scale=1.0, method="trap"):
    """One arc, one slew, all loads"""
    plan = sized(plan, arc)
    rise_ramp, fall_ramp = ramps_ns(slew, header)
    low, high = 0.0, corner.supply(plan.supplies[arc.related_pin])
    inp_levels = thresholds(header, low, high)
    out_levels = thresholds(header, 0.0, corner.supply(plan.supplies[arc.pin]))
    in_mid, in_mid_fall = inp_levels["in_rise"], inp_levels["in_fall"]
    out_mid, out_mid_fall = out_levels["mid_rise"], out_levels["mid_fall"]
    lo_rise, hi_rise = out_levels["lo_rise"], out_levels["hi_rise"]
    lo_fall, hi_fall = out_levels["lo_fall"], out_levels["hi_fall"]
    positive = arc.timing_sense == "positive_unate"
    out_first, out_second = ("rise", "fall") if positive else ("fall", "rise")

    # One run a load
    sweep, required, forward = [method_line(method)] + tolerance_lines(plan), [], []
    for k, load in enumerate(arc.loads):
        tau = tau_ns(plan, load)
        window = (WINDOW_TAUS * tau + 0.5) * window_scale
        shape, stop = pwl(low, high, rise_ramp, fall_ramp, window)
        step = timing_step_ns(plan, min(rise_ramp, fall_ramp), transition_ns(plan, load))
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

    # Netlist with the first load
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
