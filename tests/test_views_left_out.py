# ------------------------------------------------------------------------------
# tests/test_views_left_out.py  Views check on arcs left out on N1
# ------------------------------------------------------------------------------

import json

import pytest

from slipr import kit, liberty
from slipr.checks import views

from test_views import ARCS, CORNER, INOUT30, TRI16, fake_arc


def key_of(arc):
    return f"{arc[0]}_to_{arc[1]}_{arc[2]}"


def written(build, name, dropped, listed):
    """Library without the dropped arc, and its table file listing the listed arcs as left out"""
    view = kit.cell_view(name)
    caps = {pin: {"rise_capacitance": 0.01, "fall_capacitance": 0.01}
            for pin, attrs in view["pins"].items() if attrs["direction"] in ("input", "inout")}
    data = {
        "cell":        name,
        "corner":      CORNER.name,
        "conditions":  {"vdd": CORNER.vdd, "iovdd": CORNER.iovdd, "temp": CORNER.temp},
        "arcs":        {key_of(a): fake_arc(*a) for a in ARCS[name] if a != dropped},
        "capacitance": caps,
        "left_out":    {key_of(a): {"misses": [], "table": fake_arc(*a)} for a in listed},
    }

    # The writer takes a pin without arcs only where an arc of it is left out
    liberty.write_library(dict(data, left_out={key_of(dropped): {"table": fake_arc(*dropped)}}),
                          build / "lib" / CORNER.name / f"{name}.lib", view=view)
    path = build / "tables" / CORNER.name / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("name, arc", [(INOUT30, 3), (TRI16, 1), (TRI16, 2)])
def test_missing_arc_listed_as_left_out_passes(tmp_path, capsys, name, arc):
    written(tmp_path, name, ARCS[name][arc], [ARCS[name][arc]])
    assert views.main(CORNER, [name], tmp_path) == 0
    related_pin, pin, timing_type, timing_sense = ARCS[name][arc]
    assert (f"views {name}: {pin} arc {related_pin} {timing_type} {timing_sense} "
            "left out by the characteriser") in capsys.readouterr().out


@pytest.mark.parametrize("name, arc", [(INOUT30, 3), (TRI16, 1), (TRI16, 2)])
def test_same_arc_missing_and_not_listed_fails(tmp_path, capsys, name, arc):
    written(tmp_path, name, ARCS[name][arc], [])
    assert views.main(CORNER, [name], tmp_path) == 1
    related_pin, pin, timing_type, timing_sense = ARCS[name][arc]
    assert (f"{pin} timing arcs {related_pin} {timing_type} {timing_sense} "
            "of the kit's Liberty are missing here") in capsys.readouterr().err


def test_other_arc_listed_does_not_excuse_the_missing_one(tmp_path, capsys):
    written(tmp_path, INOUT30, ARCS[INOUT30][3], [ARCS[INOUT30][1]])
    assert views.main(CORNER, [INOUT30], tmp_path) == 1
    assert "pad combinational positive_unate of the kit's Liberty are missing" in capsys.readouterr().err
