# ------------------------------------------------------------------------------
# tests/test_corners.py  Corner names, kit names, garbled names and ranges
# ------------------------------------------------------------------------------

import pytest

from slipr import corners
from slipr.corners import CornerError

# Project name, kit name, process, vdd, iovdd, temperature
KNOWN = [
    ("tt_1p20V_3p30V_25C",   "typ_1p2V_3p3V_25C",    "tt", 1.20, 3.30,  25),
    ("ss_1p08V_3p00V_125C",  "slow_1p08V_3p0V_125C", "ss", 1.08, 3.00, 125),
    ("ff_1p32V_3p60V_m40C",  "fast_1p32V_3p6V_m40C", "ff", 1.32, 3.60, -40),
]


@pytest.mark.parametrize("name, kit_name, process, vdd, iovdd, temp", KNOWN)
def test_project_name(name, kit_name, process, vdd, iovdd, temp):
    corner = corners.parse(name)
    assert (corner.process, corner.vdd, corner.iovdd, corner.temp) == (process, vdd, iovdd, temp)


@pytest.mark.parametrize("name, kit_name, process, vdd, iovdd, temp", KNOWN)
def test_name_round_trip(name, kit_name, process, vdd, iovdd, temp):
    assert corners.parse(name).name == name


@pytest.mark.parametrize("name, kit_name, process, vdd, iovdd, temp", KNOWN)
def test_kit_name(name, kit_name, process, vdd, iovdd, temp):
    assert corners.parse(name).kit_name == kit_name


@pytest.mark.parametrize("name, kit_name, process, vdd, iovdd, temp", KNOWN)
def test_parse_kit_name(name, kit_name, process, vdd, iovdd, temp):
    corner = corners.parse(kit_name)
    assert corner == corners.parse(name)
    assert corner.name == name


def test_every_kit_corner_round_trips():
    for kit_name in corners.KIT_CORNERS:
        assert corners.parse(corners.parse(kit_name).name).kit_name == kit_name


def test_corner_without_kit_library():
    corner = corners.parse("tt_1p20V_3p30V_85C")
    assert corner.temp == 85
    assert corner.kit_name is None


def test_default_is_a_kit_corner():
    assert corners.parse(corners.DEFAULT).kit_name == "typ_1p2V_3p3V_25C"


def test_model_sections_follow_process():
    corner = corners.parse("ss_1p08V_3p00V_125C")
    lines = corner.model_lines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerMOShv.lib mos_ss" in lines
    assert ".lib cornerDIO.lib dio_ss" in lines


def test_supplies():
    corner = corners.parse("ff_1p32V_3p60V_m40C")
    supplies = {rail: corner.supply(rail) for rail in ("vdd", "iovdd", "vss", "iovss")}
    assert supplies == {"vdd": 1.32, "iovdd": 3.60, "vss": 0.0, "iovss": 0.0}


@pytest.mark.parametrize("name", [
    "tt_1p2V",
    "xx_1p20V_3p30V_25C",
    "nokit_1p20V_3p30V_25C",
    "tt_1p20V_3p30V_-40C",
    "tt_1p20V_3p30V_25",
    "",
])
def test_garbled_name(name):
    with pytest.raises(CornerError):
        corners.parse(name)


@pytest.mark.parametrize("name", ["tt_0p40V_3p30V_25C", "tt_1p20V_1p20V_25C"])
def test_supply_out_of_range(name):
    with pytest.raises(CornerError):
        corners.parse(name)


# ==============================================================================
# Ranges
# ==============================================================================

# Corner grid and kit corners, every one inside the ranges
GRID_VDD   = (1.08, 1.20, 1.32, 1.35, 1.50, 1.65)
GRID_IOVDD = (3.00, 3.30, 3.60)
GRID_TEMP  = (-40, 0, 25, 85, 125, 150)


def test_grid_inside_ranges():
    for process in corners.PROCESSES:
        for vdd in GRID_VDD:
            for iovdd in GRID_IOVDD:
                for temp in GRID_TEMP:
                    corners.Corner(process, vdd, iovdd, temp)


@pytest.mark.parametrize("name", [
    "tt_0p97V_3p30V_25C",
    "tt_1p82V_3p30V_25C",
    "tt_1p20V_2p70V_25C",
    "tt_1p20V_3p96V_25C",
    "tt_1p20V_3p30V_m40C",
    "tt_1p20V_3p30V_150C",
])
def test_just_inside_range(name):
    assert corners.parse(name).name == name


@pytest.mark.parametrize("temp", [-40, 150])
def test_temperature_bounds_accepted(temp):
    assert corners.Corner("tt", 1.20, 3.30, temp).temp == temp


@pytest.mark.parametrize("vdd, iovdd, temp, message", [
    (0.96, 3.30,   25, "vdd 0.96 V is outside 0.97 to 1.82 V"),
    (1.83, 3.30,   25, "vdd 1.83 V is outside 0.97 to 1.82 V"),
    (1.20, 2.69,   25, "iovdd 2.69 V is outside 2.70 to 3.96 V"),
    (1.20, 3.97,   25, "iovdd 3.97 V is outside 2.70 to 3.96 V"),
    (1.20, 3.30,  -41, "temperature -41 C is outside -40 to 150 C"),
    (1.20, 3.30,  151, "temperature 151 C is outside -40 to 150 C"),
    (1.20, 3.30,  999, "temperature 999 C is outside -40 to 150 C"),
])
def test_just_outside_range(vdd, iovdd, temp, message):
    with pytest.raises(CornerError) as error:
        corners.Corner("tt", vdd, iovdd, temp)
    assert str(error.value) == message


@pytest.mark.parametrize("vdd, iovdd, temp", [
    (float("nan"), 3.30, 25),
    (1.20, float("nan"), 25),
    (1.20, 3.30, float("nan")),
])
def test_not_a_number_refused(vdd, iovdd, temp):
    with pytest.raises(CornerError):
        corners.Corner("tt", vdd, iovdd, temp)


def test_parse_names_the_corner():
    with pytest.raises(CornerError, match=r"^corner 'ff_1p32V_3p60V_151C': temperature 151 C"):
        corners.parse("ff_1p32V_3p60V_151C")


def test_shipped_corners_are_the_kits_six_in_order():
    found = corners.shipped()
    assert [corner.kit_name for corner in found] == list(corners.KIT_CORNERS)
    assert found[0].name == "tt_1p20V_3p30V_25C"
