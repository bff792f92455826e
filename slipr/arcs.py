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


# Level shifter latch nodes under the output pads' c2p. A small-signal
# sweep can't follow their flip, so check C1 holds and then moves them.
GATE_LATCHES = ("xgatelu.xngate_levelup.lvld", "xgatelu.xpgate_levelup.lvld")

# Pin supply rails, from the kit's related_power_pin
PAD_PINS  = {"pad"}
ROUTINE   = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Output drive estimates: kohm, intrinsic delay ns, unloaded transition ns.
# Rough fits to the kit's typical tables, used only to size run windows and steps.
DRIVE = {
    "sg13g2_IOPadIn":      (0.6,  0.3, 0.05),
    "sg13g2_IOPadOut4mA":  (0.45, 1.5, 0.2),
    "sg13g2_IOPadOut30mA": (0.05, 1.5, 0.4),
}

CELLS = tuple(DRIVE)


def supply_of(pin):
    return "iovdd" if pin in PAD_PINS else "vdd"


def _combinational(cell, related_pin, pin, add_core_load):
    arc = Arc(related_pin, pin, "combinational", "positive_unate", ROUTINE)
    slews, loads = kit.index_grid(cell, pin, related_pin)
    where = f"{cell} {arc.key}"
    arc.slews = grids.merge(slews, grids.added(cell, arc.key, "index_1"), where)
    arc.loads = grids.merge(loads, grids.added(cell, arc.key, "index_2"), where)
    if add_core_load and CORE_LOAD_PF < arc.loads[0]:
        arc.loads = [CORE_LOAD_PF] + arc.loads
    return arc


def plan(cell):
    """Arcs and pin capacitances of one cell."""
    if cell == "sg13g2_IOPadIn":
        arc = _combinational(cell, "pad", "p2c", add_core_load=True)
        pins = [CapacitancePin("pad", arc.slews[0], loads={"p2c": arc.loads[0]})]
    elif cell in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"):
        arc = _combinational(cell, "c2p", "pad", add_core_load=False)
        pins = [CapacitancePin("c2p", arc.slews[0], loads={"pad": arc.loads[0]}, latches=GATE_LATCHES)]
    else:
        raise KeyError(f"no arc plan for {cell}; planned cells are {', '.join(CELLS)}")
    r_kohm, t0_ns, edge_ns = DRIVE[cell]
    supplies = {p: supply_of(p) for p in (arc.related_pin, arc.pin)}
    return Plan(cell, supplies, [arc], pins, r_kohm, t0_ns, edge_ns)
