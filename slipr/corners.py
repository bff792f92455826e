# ------------------------------------------------------------------------------
# slipr/corners.py  Operating corners, names and model sections
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

PROCESSES = ("ss", "tt", "ff")
DEFAULT   = "tt_1p20V_3p30V_25C"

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
            raise CornerError(f"process {self.process!r} is none of {PROCESSES}")
        if not 0.5 < self.vdd < 2.0 or not 2.0 < self.iovdd < 4.0:
            raise CornerError(f"supplies vdd={self.vdd} iovdd={self.iovdd} out of range")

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
        """Model library sections of architecture section 3."""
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


def _volts(value):
    whole, frac = f"{value:.2f}".split(".")
    return f"{whole}p{frac}"


def parse(name):
    """Corner from a project name such as ss_1p08V_3p00V_125C, or a kit name."""
    if name in KIT_CORNERS:
        return Corner(*KIT_CORNERS[name])
    match = _NAME.match(name)
    if not match:
        raise CornerError(f"corner name {name!r} does not follow process_<vdd>V_<iovdd>V_<temp>C")
    process, vw, vf, iw, if_, minus, temp = match.groups()
    vdd   = float(f"{vw}.{vf}")
    iovdd = float(f"{iw}.{if_}")
    value = -int(temp) if minus else int(temp)
    return Corner(process, vdd, iovdd, value)
