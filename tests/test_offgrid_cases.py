# ------------------------------------------------------------------------------
# tests/test_offgrid_cases.py  Input pad points between slews, run afresh
# ------------------------------------------------------------------------------

import pytest

from slipr import corners
from slipr.checks import holdout

# The drawn point at the typical corner and the slow corner's point, where
# sg13g2_IOPadIn's rising delay crosses zero between the kit's slews
CASES = [
    ("tt_1p20V_3p30V_25C",  0.885, 0.088),
    ("ss_1p08V_3p00V_125C", 1.7,   0.088),
]


@pytest.mark.spice
@pytest.mark.parametrize("corner_name, slew, load", CASES)
def test_input_pad_between_slews(tmp_path, corner_name, slew, load):
    rows = holdout.compare_point("sg13g2_IOPadIn", corners.parse(corner_name), slew, load,
                                 tmp_path, workers=2)
    misses = [f"{r['kind']} {r['table'] * 1e3:.2f} ps against {r['direct'] * 1e3:.2f} ps"
              for r in rows if r["margin"] > 1.0]
    assert len(rows) == 4
    assert not misses, "; ".join(misses)


# signoff leaves sg13g2_IOPadInOut30mA's enable arc out of its arcs check, as no
# input sequence that it allows shows it. The same deck's points on
# sg13g2_IOPadTriOut16mA agree with signoff's runs.
@pytest.mark.spice
def test_bidirectional_enable_between_points(tmp_path):
    rows = holdout.compare_point("sg13g2_IOPadInOut30mA", corners.parse("tt_1p20V_3p30V_25C"),
                                 0.25, 1.5, tmp_path, workers=2,
                                 arc_key="c2p_en_to_pad_three_state_enable")
    misses = [f"{r['kind']} {r['table'] * 1e3:.2f} ps against {r['direct'] * 1e3:.2f} ps"
              for r in rows if r["margin"] > 1.0]
    assert len(rows) == 4
    assert not misses, "; ".join(misses)


def test_unknown_arc_fails(tmp_path):
    with pytest.raises(holdout.HoldoutError, match="has no arc"):
        holdout.point_jobs("sg13g2_IOPadInOut30mA", corners.parse("tt_1p20V_3p30V_25C"),
                           0.25, 1.5, tmp_path, arc_key="c2p_to_p2c_combinational")
