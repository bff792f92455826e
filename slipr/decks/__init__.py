# ------------------------------------------------------------------------------
# slipr/decks/__init__.py  Deck builders beside their SPICE templates
# ------------------------------------------------------------------------------

from .capacitance import capacitance_deck, diode_deck
from .combinational import combinational_deck
from .three_state import disable_deck, enable_deck

# Builder of each timing type
DECKS = {
    "combinational":       combinational_deck,
    "three_state_enable":  enable_deck,
    "three_state_disable": disable_deck,
}
