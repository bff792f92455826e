# ------------------------------------------------------------------------------
# slipr/arcs.py  Arc plans of the characterised pads
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import grids, kit

# First load of core-side outputs, a core gate input being far below 0.024 pF
CORE_LOAD_PF = 0.005


@dataclass
class Arc:
    related_pin:  str
    pin:          str
    timing_type:  str
    timing_sense: str
    tables:       tuple
    slews:        list = field(default_factory=list)
    loads:        list = field(default_factory=list)
    side:         dict = field(default_factory=dict)
    data_pin:     str  = ""
    drive:        tuple = ()

    @property
    def key(self):
        return f"{self.related_pin}_to_{self.pin}_{self.timing_type}"


@dataclass
class CapacitancePin:
    pin:     str
    ramp:    float
    side:    dict  = field(default_factory=dict)
    loads:   dict  = field(default_factory=dict)
    latches: tuple = ()


@dataclass
class Plan:
    cell:     str
    supplies: dict
    arcs:     list
    pins:     list
    r_kohm:   float
    t0_ns:    float
    edge_ns:  float


# Level shifter latch nodes under c2p and c2p_en. A small-signal sweep
# can't follow their flip, so check C1 holds and then moves them.
GATE_LATCHES   = ("xgatelu.xngate_levelup.lvld", "xgatelu.xpgate_levelup.lvld")
DECODE_LATCHES = ("xgatedec.xngate_levelup.lvld", "xgatedec.xpgate_levelup.lvld")

# Pin supply rails, from the kit's related_power_pin
PAD_PINS  = {"pad"}
ROUTINE   = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Output drive estimates: kohm, intrinsic delay ns, unloaded transition ns.
# Rough fits to the kit's typical tables, used only to size run windows and steps.
DRIVE = {
    "sg13g2_IOPadIn":         (0.6,  0.3, 0.05),
    "sg13g2_IOPadOut4mA":     (0.45, 1.5, 0.2),
    "sg13g2_IOPadOut30mA":    (0.05, 1.5, 0.4),
    "sg13g2_IOPadTriOut16mA": (0.1,  1.5, 0.3),
    "sg13g2_IOPadInOut30mA":  (0.05, 1.5, 0.4),
}

CELLS = tuple(DRIVE)

# Ramp of the pad pin's capacitance run with the driver off. Charge over
# swing moved 0.04 % from 0.02 to 1 ns on sg13g2_IOPadTriOut16mA, while the
# driver's gate coupling forward-biased a gate antenna diode by 546 mV at
# 0.02 ns and 273 mV at 0.12 ns, past N1's 250 mV (tt_1p20V_3p30V_25C,
# probe runs of the capacitance deck at e271184).
PAD_RAMP_NS = 0.6

# Driver on and off, as the kit's three_state function c2p_en' gives
ENABLED  = {"c2p_en": "vdd"}
DISABLED = {"c2p_en": "vss", "c2p": "vss"}


def supply_of(pin):
    return "iovdd" if pin in PAD_PINS else "vdd"


def _kit_arc(cell, related_pin, pin, timing_type="combinational", sense="positive_unate",
             tables=ROUTINE, add_core_load=False, side=None, data_pin=""):
    """One arc on the kit's grid and the added points"""
    arc = Arc(related_pin, pin, timing_type, sense, tables, side=dict(side or {}), data_pin=data_pin)
    slews, loads = kit.index_grid(cell, pin, related_pin, timing_type)
    where = f"{cell} {arc.key}"
    arc.slews = grids.merge(slews, grids.added(cell, arc.key, "index_1"), where)
    arc.loads = grids.merge(loads, grids.added(cell, arc.key, "index_2"), where)
    if add_core_load and CORE_LOAD_PF < arc.loads[0]:
        arc.loads = [CORE_LOAD_PF] + arc.loads
    return arc


def _three_state(cell):
    """Data, enable and disable arcs of a pad with a driver enable"""
    data = _kit_arc(cell, "c2p", "pad", side=ENABLED)
    enable = _kit_arc(cell, "c2p_en", "pad", "three_state_enable", data_pin="c2p")
    disable = _kit_arc(cell, "c2p_en", "pad", "three_state_disable", "negative_unate",
                       data_pin="c2p")
    pins = [
        CapacitancePin("c2p", data.slews[0], side=ENABLED, loads={"pad": data.loads[0]},
                       latches=DECODE_LATCHES),
        CapacitancePin("c2p_en", enable.slews[0], side={"c2p": "vss", "pad": "iovss"},
                       latches=DECODE_LATCHES[:1]),
    ]
    return [data, enable, disable], pins


def plan(cell):
    """Arcs and pin capacitances of one cell."""
    if cell == "sg13g2_IOPadIn":
        arc = _kit_arc(cell, "pad", "p2c", add_core_load=True)
        arc_list = [arc]
        pins = [CapacitancePin("pad", arc.slews[0], loads={"p2c": arc.loads[0]})]
    elif cell in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"):
        arc = _kit_arc(cell, "c2p", "pad")
        arc_list = [arc]
        pins = [CapacitancePin("c2p", arc.slews[0], loads={"pad": arc.loads[0]}, latches=GATE_LATCHES)]
    elif cell == "sg13g2_IOPadTriOut16mA":
        arc_list, pins = _three_state(cell)
        pins.append(CapacitancePin("pad", PAD_RAMP_NS, side=DISABLED))
    elif cell == "sg13g2_IOPadInOut30mA":
        arc_list, pins = _three_state(cell)
        arc = _kit_arc(cell, "pad", "p2c", add_core_load=True, side=DISABLED)

        # p2c comes from the same level-down stage as sg13g2_IOPadIn's
        arc.drive = DRIVE["sg13g2_IOPadIn"]
        arc_list.append(arc)
        pins.append(CapacitancePin("pad", PAD_RAMP_NS, side=DISABLED, loads={"p2c": arc.loads[0]}))
    else:
        raise KeyError(f"no arc plan for {cell}; planned cells are {', '.join(CELLS)}")
    r_kohm, t0_ns, edge_ns = DRIVE[cell]
    supplies = {}
    for arc in arc_list:
        for pin in (arc.related_pin, arc.pin, arc.data_pin, *arc.side):
            if pin:
                supplies[pin] = supply_of(pin)
    for pin in pins:
        supplies[pin.pin] = supply_of(pin.pin)
    return Plan(cell, supplies, arc_list, pins, r_kohm, t0_ns, edge_ns)
