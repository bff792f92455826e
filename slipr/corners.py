# ------------------------------------------------------------------------------
# slipr/corners.py  Operating corners, names and model sections
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

PROCESSES = ("ss", "tt", "ff")
DEFAULT   = "tt_1p20V_3p30V_25C"

# Accepted conditions, bounds included
# The corner grid and kit corners span vdd 1.08 to 1.65 V and iovdd 3.0 to
# 3.6 V. Supplies may reach 10 % past those ends, rounded outward to the
# 10 mV step of a corner name. Temperature stops at the one 150 C point,
# past the 125 C of the kit's slow corners.
VDD_MIN   =   0.97
VDD_MAX   =   1.82
IOVDD_MIN =   2.70
IOVDD_MAX =   3.96
TEMP_MIN  = -40
TEMP_MAX  = 150

# Upper end of the kit's device and diode models
MODEL_TEMP_MAX = 125
EXTRAPOLATION_NOTE = (f"model extrapolation above the {MODEL_TEMP_MAX} C range of the kit's "
                      f"device and diode models")

# Kit corner names of the shipped sg13g2_io libraries
KIT_CORNERS = {
    "typ_1p2V_3p3V_25C":    ("tt", 1.20, 3.30, 25),
    "typ_1p5V_3p3V_25C":    ("tt", 1.50, 3.30, 25),
    "slow_1p08V_3p0V_125C": ("ss", 1.08, 3.00, 125),
    "slow_1p35V_3p0V_125C": ("ss", 1.35, 3.00, 125),
    "fast_1p32V_3p6V_m40C": ("ff", 1.32, 3.60, -40),
    "fast_1p65V_3p6V_m40C": ("ff", 1.65, 3.60, -40),
}

_NAME = re.compile(r"^(ss|tt|ff)_(\d+)p(\d+)V_(\d+)p(\d+)V_(m?)(\d+)C$")


class CornerError(ValueError):
    """A corner name or value outside what the kit's models serve."""


@dataclass(frozen=True)
class Corner:
    process: str
    vdd:     float
    iovdd:   float
    temp:    float

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CornerError(f"process {self.process!r} is none of {', '.join(PROCESSES)}")
        if not VDD_MIN <= self.vdd <= VDD_MAX:
            raise CornerError(f"vdd {self.vdd:g} V is outside {VDD_MIN:.2f} to {VDD_MAX:.2f} V")
        if not IOVDD_MIN <= self.iovdd <= IOVDD_MAX:
            raise CornerError(f"iovdd {self.iovdd:g} V is outside {IOVDD_MIN:.2f} to {IOVDD_MAX:.2f} V")
        if not TEMP_MIN <= self.temp <= TEMP_MAX:
            raise CornerError(f"temperature {self.temp:g} C is outside {TEMP_MIN} to {TEMP_MAX} C")

    @property
    def name(self):
        temp = f"m{-int(self.temp)}" if self.temp < 0 else f"{int(self.temp)}"
        return f"{self.process}_{_volts(self.vdd)}V_{_volts(self.iovdd)}V_{temp}C"

    @property
    def kit_name(self):
        """The shipped kit corner at these conditions, or None."""
        for name, values in KIT_CORNERS.items():
            if values == (self.process, self.vdd, self.iovdd, self.temp):
                return name
        return None

    @property
    def diode_section(self):
        return f"dio_{self.process}"

    def model_lines(self):
        """Kit model sections, MOS and diodes at the process, passives typical."""
        mos = f"mos_{self.process}"
        return [
            f".lib cornerMOSlv.lib {mos}",
            f".lib cornerMOShv.lib {mos}",
            ".lib cornerRES.lib res_typ",
            ".lib cornerCAP.lib cap_typ",
            ".lib cornerHBT.lib hbt_typ",
            f".lib cornerDIO.lib {self.diode_section}",
            ".include sg13g2_bondpad.lib",
        ]

    def supply(self, rail):
        return {"vdd": self.vdd, "iovdd": self.iovdd, "vss": 0.0, "iovss": 0.0}[rail]


def extrapolated(temp):
    """Whether a temperature lies past the models' range"""
    return temp > MODEL_TEMP_MAX


def extrapolation_note(temp):
    return f"{temp:g} C is {EXTRAPOLATION_NOTE}"


def _volts(value):
    whole, fraction = f"{value:.2f}".split(".")
    return f"{whole}p{fraction}"


def shipped():
    """Corners at which the kit ships its libraries, in the kit's order"""
    return [Corner(*values) for values in KIT_CORNERS.values()]


def parse(name):
    """Corner from a project name such as ss_1p08V_3p00V_125C, or a kit name."""
    if name in KIT_CORNERS:
        return Corner(*KIT_CORNERS[name])
    match = _NAME.match(name)
    if not match:
        raise CornerError(f"corner {name!r} does not follow process_<vdd>V_<iovdd>V_<temp>C, "
                          f"for example {DEFAULT}")
    process, vdd_whole, vdd_fraction, iovdd_whole, iovdd_fraction, minus, degrees = match.groups()
    vdd   = float(f"{vdd_whole}.{vdd_fraction}")
    iovdd = float(f"{iovdd_whole}.{iovdd_fraction}")
    temp  = -int(degrees) if minus else int(degrees)
    try:
        return Corner(process, vdd, iovdd, temp)
    except CornerError as error:
        raise CornerError(f"corner {name!r}: {error}") from error
