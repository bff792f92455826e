# ------------------------------------------------------------------------------
# tests/test_inversion.py  Temperature inversion report on made-up tables
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from slipr import cli, inversion, tables
from slipr.inversion import InversionError

CELL     = "sg13g2_IOPadOut4mA"
ARC_KEY  = "c2p_to_pad_combinational"
SLEWS    = [0.02, 0.1, 0.33, 0.64, 1.26]
LOADS    = [1.0, 2.0, 4.0, 7.0]
NOMINAL  = "1p20V"
LOW      = "1p08V"
TEMPS    = [-40, 0, 25, 85, 125, 150]
PNG      = b"\x89PNG\r\n\x1a\n"

# Middle of five slews and the lower middle of four loads
MIDDLE   = "middle, lower middle load"

# Made-up delay shapes in ps over TEMPS, added at every table entry
RISES    = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0]
FALLS    = [50.0, 40.0, 30.0, 20.0, 10.0, 0.0]
VALLEY   = [30.0, 10.0, 0.0, 20.0, 40.0, 60.0]
HILL     = [0.0, 20.0, 40.0, 50.0, 30.0, 10.0]


def corner_name(temp, vdd=NOMINAL):
    degrees = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"tt_{vdd}_3p30V_{degrees}C"


def base_ns(kind):
    """Delay table with every entry distinct, fall apart from rise"""
    shift = {"cell_rise": 0.0, "cell_fall": 0.005}.get(kind, 0.5)
    return [[1.0 + shift + 0.1 * i + 0.013 * j for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def arc_tables(offset_ps):
    arc = {"related_pin": "c2p", "pin": "pad", "timing_type": "combinational",
           "timing_sense": "positive_unate", "index_1": SLEWS, "index_2": LOADS}
    for kind in tables.TABLE_KINDS:
        arc[kind] = [[value + offset_ps.get(kind, 0.0) / 1000.0 for value in row]
                     for row in base_ns(kind)]
    return arc


def write_corner(build, name, offset_ps, left_out=False, cell=CELL):
    """One corner's table file, the arc left out on request"""
    arc = arc_tables(offset_ps)
    data = {"cell": cell, "corner": name, "arcs": {}, "capacitance": {}, "left_out": {}}
    if left_out:
        data["left_out"][ARC_KEY] = {"misses": ["made-up miss"], "table": arc}
    else:
        data["arcs"][ARC_KEY] = arc
    path = build / "tables" / name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def write_series(build, shape_rise, shape_fall=None, vdd=NOMINAL, temps=TEMPS):
    names = []
    for number, temp in enumerate(temps):
        offsets = {"cell_rise": shape_rise[number]}
        if shape_fall is not None:
            offsets["cell_fall"] = shape_fall[number]
        name = corner_name(temp, vdd)
        write_corner(build, name, offsets)
        names.append(name)
    return names


def ordered(names, order):
    return list(reversed(names)) if order == "reverse" else list(names)


def rows_at(names, build, edge="rise", point=MIDDLE):
    gathered = inversion.gather(names, [CELL], build)
    return [row for row in inversion.rows_of(gathered)
            if row["edge"] == edge and row["point"] == point]


def summary_lines(text):
    return text.split("inverts at")[1].splitlines()[1:]


# ==============================================================================
# Step and flat band
# ==============================================================================

@pytest.mark.parametrize("before, after, direction", [
    (1000.0, 1001.995, inversion.STEP_FLAT),
    (1000.0, 1002.1,   inversion.STEP_RISING),
    (1002.1, 1000.0,   inversion.STEP_FALLING),
    (1001.995, 1000.0, inversion.STEP_FLAT),
    (100.0,  100.49,   inversion.STEP_FLAT),
    (100.0,  100.51,   inversion.STEP_RISING),
    (100.51, 100.0,    inversion.STEP_FALLING),
    (100.49, 100.0,    inversion.STEP_FLAT),
])
def test_step_flat_band_both_branches(before, after, direction):
    assert inversion.step(before, after) == direction


def test_flat_band_takes_the_larger_bound():
    assert inversion.flat_band(1000.0, 1001.0) == pytest.approx(2.002)
    assert inversion.flat_band(100.0, 101.0) == inversion.FLAT_PS


@pytest.mark.parametrize("change, text", [(1.995, "flat"), (2.1, "falls"),
                                          (0.49, "flat"), (0.51, "falls")])
def test_series_just_inside_and_past_the_band(tmp_path, change, text):
    start = 1000.0 if change > 1.0 else 100.0
    (row,) = rows_at(write_band_series(tmp_path, start, change), tmp_path)
    assert row["trend"] == text


def write_band_series(build, start_ps, change_ps):
    """Two corners whose middle rise delay falls by change_ps from start_ps"""
    names = []
    base = base_ns("cell_rise")[2][1] * 1000.0
    for temp, value in ((25, start_ps), (125, start_ps - change_ps)):
        name = corner_name(temp)
        write_corner(build, name, {"cell_rise": value - base})
        names.append(name)
    return names


@pytest.mark.parametrize("values, text, spans", [
    ([-10.0, -50.0, -90.0], "falls", [(-40, 125)]),
    ([20.0, -20.0, -60.0],  "falls", [(-40, 125)]),
    ([-90.0, -50.0, -10.0], "rises", []),
])
def test_negative_delays(values, text, spans):
    found = inversion.trend([-40, 25, 125], values)
    assert (found["text"], found["falling"]) == (text, spans)


def test_flat_step_inside_a_fall_keeps_one_span_and_plateau_extreme():
    found = inversion.trend([-40, 0, 25, 85, 125], [50.0, 30.0, 30.1, 10.0, 40.0])
    assert found["text"] == "turns over at 85 C"
    assert found["falling"] == [(-40, 85)]

    # Plateau at the bottom, the least of its values is the extreme
    found = inversion.trend([-40, 0, 25, 85], [50.0, 10.2, 10.0, 40.0])
    assert found["text"] == "turns over at 25 C"
    found = inversion.trend([-40, 0, 25, 85], [50.0, 10.0, 10.2, 40.0])
    assert found["text"] == "turns over at 0 C"


# ==============================================================================
# Spans judged whole, at any density of temperatures
# ==============================================================================

# Temperatures over one range, at three densities
DENSITIES = {count: [-40 + 190 * k // (count - 1) for k in range(count)] for count in (3, 6, 11)}

# Falling delay of sg13g2_IOPadIn at the first slew and last load, vdd 1.20 V
SLOW_FALL = [592.4, 589.7, 588.7, 587.1, 586.4, 586.0]


@pytest.mark.parametrize("total", [5.0, -5.0])
def test_linear_trend_same_at_every_density(total):
    found = []
    for temps in DENSITIES.values():
        values = [1000.0 - total * (t + 40) / 190 for t in temps]
        result = inversion.trend(temps, values)
        found.append((result["text"], result["falling"]))
    expected = ("falls", [(-40, 150)]) if total > 0 else ("rises", [])
    assert found == [expected] * len(DENSITIES)


@pytest.mark.parametrize("count", list(DENSITIES))
def test_fall_of_a_small_share_each_step_falls(count):
    temps = DENSITIES[count]
    values = [1000.0 * 0.9985 ** k for k in range(count)]
    found = inversion.trend(temps, values)
    assert found["text"] == "falls"
    assert found["falling"] == [(-40, 150)]
    assert found["inverts"]


def test_slow_fall_of_the_slice_falls_whole(tmp_path):
    base = base_ns("cell_rise")[2][1] * 1000.0
    names = write_series(tmp_path, [value - base for value in SLOW_FALL])
    (row,) = rows_at(names, tmp_path)
    assert [round(value, 1) for value in row["values"].values()] == SLOW_FALL
    assert row["trend"] == "falls"
    assert row["falling"] == [(-40, 150)]


@pytest.mark.parametrize("count", [5, 11])
@pytest.mark.parametrize("shape", ["rise then fall", "fall then rise"])
def test_equal_rise_and_fall_turn_at_the_extreme(count, shape):
    temps = [-40 + 190 * k // (count - 1) for k in range(count)]
    middle = temps[count // 2]

    # 3 ps each way at 1000 ps, each step well inside the band
    sign = 1.0 if shape == "rise then fall" else -1.0
    values = [1000.0 + sign * 3.0 * (1 - abs(t - middle) / (middle + 40)) for t in temps]
    found = inversion.trend(temps, values)
    assert found["text"] == f"turns over at {middle:g} C"
    assert found["falling"] == ([(middle, 150)] if sign > 0 else [(-40, middle)])


@pytest.mark.parametrize("top, text", [([1003.0, 1002.9], "turns over at 0 C"),
                                       ([1002.9, 1003.0], "turns over at 25 C")])
def test_plateau_at_the_top_names_its_greatest(top, text):
    found = inversion.trend([-40, 0, 25, 85, 125], [1000.0, *top, 1001.5, 1000.0])
    assert found["text"] == text


@pytest.mark.parametrize("values, spans", [
    ([1000.0, 1001.0, 1000.9, 990.0],  [(0, 85)]),
    ([1000.0, 1000.9, 1001.0, 990.0],  [(25, 85)]),
    ([1010.0, 1000.0, 999.9, 1000.5],  [(-40, 25)]),
    ([1010.0, 999.9, 1000.0, 1000.5],  [(-40, 0)]),
])
def test_span_runs_from_extreme_to_extreme(values, spans):
    found = inversion.trend([-40, 0, 25, 85], values)
    assert (found["text"], found["falling"]) == ("falls", spans)


@pytest.mark.parametrize("start, change, text", [(1000.0, 1.995, "flat"), (1000.0, 2.1, "falls"),
                                                 (100.0, 0.49, "flat"), (100.0, 0.51, "falls")])
def test_span_just_inside_and_past_the_band(start, change, text):
    temps = DENSITIES[6]
    found = inversion.trend(temps, [start - change * k / 5 for k in range(6)])
    assert found["text"] == text
    assert found["falling"] == ([(-40, 150)] if text == "falls" else [])


@pytest.mark.parametrize("rise, text, spans", [
    (1.99, "falls",                     [(-40, 85)]),
    (2.1,  "turns over at 0 and 25 C", [(-40, 0), (25, 85)]),
])
def test_rise_inside_a_fall_just_inside_and_past_the_band(rise, text, spans):
    found = inversion.trend([-40, 0, 25, 85], [1010.0, 1000.0, 1000.0 + rise, 990.0])
    assert (found["text"], found["falling"]) == (text, spans)


def test_slow_rise_inside_a_fall_splits_it():
    # 2.4 ps up over two steps of 1.2 ps, past the band only as a span
    found = inversion.trend([-40, 0, 25, 85, 125], [1010.0, 1000.0, 1001.2, 1002.4, 990.0])
    assert found["text"] == "turns over at 0 and 85 C"
    assert found["falling"] == [(-40, 0), (85, 125)]


@pytest.mark.parametrize("values", [[1.0, float("nan"), 2.0], [1.0, float("inf"), 2.0],
                                    [1.0, None, 2.0], [1.0, "2.0", 3.0]])
def test_trend_of_a_missing_or_garbled_value_fails(values):
    with pytest.raises(InversionError, match="at 0 C"):
        inversion.trend([-40, 0, 25], values)


def test_two_turns_named():
    found = inversion.trend([-40, 0, 25, 85], [10.0, 50.0, 20.0, 60.0])
    assert found["text"] == "turns over at 0 and 25 C"
    assert found["falling"] == [(0, 25)]


def test_one_temperature_has_no_trend():
    found = inversion.trend([25], [100.0])
    assert found == {"text": inversion.NO_TREND, "falling": [], "inverts": False}


def test_unordered_temperatures_fail():
    with pytest.raises(InversionError):
        inversion.trend([25, -40], [1.0, 2.0])


# ==============================================================================
# Series trend from table files, in both orders of corner input
# ==============================================================================

@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("shape, text, spans", [
    (RISES,  "rises",              []),
    (FALLS,  "falls",              [(-40, 150)]),
    (VALLEY, "turns over at 25 C", [(-40, 25)]),
    (HILL,   "turns over at 85 C", [(85, 150)]),
])
def test_series_trend(tmp_path, order, shape, text, spans):
    names = ordered(write_series(tmp_path, shape), order)
    for point in [MIDDLE] + [label for label, _, _ in inversion.points(SLEWS, LOADS)[1:]]:
        (row,) = rows_at(names, tmp_path, point=point)
        assert row["trend"] == text
        assert row["falling"] == spans
        assert list(row["values"]) == TEMPS


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_report_text_same_in_both_orders(tmp_path, order):
    names = write_series(tmp_path, VALLEY, HILL)
    forward = inversion.report(inversion.gather(names, [CELL], tmp_path))
    assert inversion.report(inversion.gather(ordered(names, order), [CELL], tmp_path)) == forward


def test_rise_and_fall_apart(tmp_path):
    names = write_series(tmp_path, VALLEY, HILL)
    (rise,) = rows_at(names, tmp_path, edge="rise")
    (fall,) = rows_at(names, tmp_path, edge="fall")
    assert rise["trend"] == "turns over at 25 C"
    assert fall["trend"] == "turns over at 85 C"


# ==============================================================================
# Middle and corner points
# ==============================================================================

def test_points_pick_their_entries(tmp_path):
    names = write_series(tmp_path, RISES)
    gathered = inversion.gather(names, [CELL], tmp_path)
    rows = [row for row in inversion.rows_of(gathered) if row["edge"] == "rise"]
    expected = {MIDDLE: (2, 1), "first slew, first load": (0, 0), "first slew, last load": (0, 3),
                "last slew, first load": (4, 0), "last slew, last load": (4, 3)}
    assert [row["point"] for row in rows] == list(expected)
    table = np.array(base_ns("cell_rise")) * 1000.0
    for row in rows:
        i, j = expected[row["point"]]
        assert row["values"][25] == pytest.approx(table[i, j] + RISES[TEMPS.index(25)])

    # Every entry differs, so no other entry holds the same value
    others = [table[i, j] for i in range(len(SLEWS)) for j in range(len(LOADS))
              if (i, j) != expected[MIDDLE]]
    assert not any(abs(value - table[2, 1]) < 1e-9 for value in others)


@pytest.mark.parametrize("slews, loads, label, middle", [
    (5, 5, "middle",                             (2, 2)),
    (5, 4, "middle, lower middle load",          (2, 1)),
    (6, 5, "middle, lower middle slew",          (2, 2)),
    (6, 4, "middle, lower middle slew and load", (2, 1)),
])
def test_middle_label(slews, loads, label, middle):
    (name, i, j), *corners = inversion.points(list(range(slews)), list(range(loads)))
    assert (name, (i, j)) == (label, middle)
    assert [(i, j) for _, i, j in corners] == [(0, 0), (0, loads - 1),
                                               (slews - 1, 0), (slews - 1, loads - 1)]


# ==============================================================================
# Supplies and summary
# ==============================================================================

@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_summary_names_the_inverting_supply(tmp_path, order):
    low_temps = [-40, 25, 125, 150]
    names = write_series(tmp_path, RISES, RISES)
    names += write_series(tmp_path, [40.0, 30.0, 20.0, 10.0], RISES, vdd=LOW, temps=low_temps)
    gathered = inversion.gather(ordered(names, order), [CELL], tmp_path)
    assert [s["supply"] for s in gathered["cells"][0]["arcs"][ARC_KEY]["series"]] == [
        "tt 1.08 V 3.30 V", "tt 1.20 V 3.30 V"]
    text = inversion.report(gathered)
    rise, fall = summary_lines(text)[:2]
    assert rise.split()[2:] == ["rise", "tt", "1.08", "V", "3.30", "V", "-"]
    assert fall.split()[2:] == ["fall", "none", "-"]


def test_series_of_one_temperature_listed_without_trend(tmp_path):
    names = write_series(tmp_path, FALLS) + write_series(tmp_path, [0.0], vdd=LOW, temps=[25])
    rows = rows_at(names, tmp_path)
    assert [row["trend"] for row in rows] == [inversion.NO_TREND, "falls"]
    text = inversion.report(inversion.gather(names, [CELL], tmp_path))
    assert summary_lines(text)[0].split()[2:] == ["rise", "tt", "1.20", "V", "3.30", "V",
                                                  "tt", "1.08", "V", "3.30", "V"]


def test_extrapolated_values_marked(tmp_path):
    names = write_series(tmp_path, RISES)
    text = inversion.report(inversion.gather(names, [CELL], tmp_path))
    assert "model extrapolation above the 125 C" in text
    assert "150 C*" in text
    row = next(line for line in text.splitlines() if MIDDLE in line and " rise " in line)
    values = row.split()[-6:]
    assert values[-1].endswith("*") and not any(v.endswith("*") for v in values[:-1])


# ==============================================================================
# Left-out arcs
# ==============================================================================

def test_left_out_corner_skipped(tmp_path):
    names = write_series(tmp_path, VALLEY)
    write_corner(tmp_path, corner_name(25), {}, left_out=True)
    (row,) = rows_at(names, tmp_path)
    assert row["note"] == "left out at tt_1p20V_3p30V_25C"
    assert list(row["values"]) == [-40, 0, 85, 125, 150]
    assert row["trend"] == "turns over at 0 C"
    text = inversion.report(inversion.gather(names, [CELL], tmp_path))
    line = next(line for line in text.splitlines() if MIDDLE in line and " rise " in line)
    values = line.split()[-10:-4]
    assert values[TEMPS.index(25)] == "-"
    assert all(value != "-" for number, value in enumerate(values) if number != TEMPS.index(25))


def test_left_out_at_every_corner(tmp_path):
    names = [corner_name(temp) for temp in (25, 125)]
    for name in names:
        write_corner(tmp_path, name, {}, left_out=True)
    rows = rows_at(names, tmp_path, point="no table")
    assert rows[0]["trend"] == inversion.NO_TREND
    assert rows[0]["note"] == f"left out at {', '.join(names)}"
    out = tmp_path / "out"
    assert inversion.main(names, [CELL], tmp_path, out) == 0
    assert (out / f"{CELL}_{ARC_KEY}.png").read_bytes().startswith(PNG)


# ==============================================================================
# Failures
# ==============================================================================

def test_missing_file_fails(tmp_path):
    names = write_series(tmp_path, RISES)
    path = tmp_path / "tables" / names[2] / f"{CELL}.json"
    path.unlink()
    with pytest.raises(InversionError, match=str(path)):
        inversion.gather(names, [CELL], tmp_path)


def test_garbled_file_fails(tmp_path):
    names = write_series(tmp_path, RISES)
    path = tmp_path / "tables" / names[1] / f"{CELL}.json"
    path.write_text('{"cell": "sg13g2_IOPadOut4mA", "arcs": ')
    with pytest.raises(InversionError, match=str(path)):
        inversion.gather(names, [CELL], tmp_path)


def test_arc_missing_without_left_out_fails(tmp_path):
    names = write_series(tmp_path, RISES)
    path = tmp_path / "tables" / names[3] / f"{CELL}.json"
    data = json.loads(path.read_text())
    del data["arcs"][ARC_KEY]
    path.write_text(json.dumps(data))
    with pytest.raises(InversionError, match=str(path)):
        inversion.gather(names, [CELL], tmp_path)


def test_non_finite_value_fails(tmp_path):
    names = write_series(tmp_path, RISES)
    path = tmp_path / "tables" / names[4] / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["arcs"][ARC_KEY]["cell_fall"][1][1] = float("nan")
    path.write_text(json.dumps(data))
    with pytest.raises(InversionError, match=str(path)):
        inversion.gather(names, [CELL], tmp_path)


@pytest.mark.parametrize("change", ["text", "short row", "missing table"])
def test_garbled_or_missing_value_fails(tmp_path, change):
    names = write_series(tmp_path, RISES)
    path = tmp_path / "tables" / names[2] / f"{CELL}.json"
    data = json.loads(path.read_text())
    arc = data["arcs"][ARC_KEY]
    if change == "text":
        arc["cell_rise"][0][1] = "1.2 ns"
    elif change == "short row":
        del arc["cell_rise"][3][-1]
    else:
        del arc["cell_fall"]
    path.write_text(json.dumps(data))
    with pytest.raises(InversionError, match=str(path)):
        inversion.gather(names, [CELL], tmp_path)


def test_grid_that_differs_fails(tmp_path):
    names = write_series(tmp_path, RISES)
    path = tmp_path / "tables" / names[5] / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["arcs"][ARC_KEY]["index_2"] = [1.0, 2.0, 4.0, 8.0]
    path.write_text(json.dumps(data))
    with pytest.raises(InversionError, match=str(path)):
        inversion.gather(names, [CELL], tmp_path)


def test_file_of_another_corner_fails(tmp_path):
    names = write_series(tmp_path, RISES)
    path = tmp_path / "tables" / names[0] / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["corner"] = names[1]
    path.write_text(json.dumps(data))
    with pytest.raises(InversionError, match=str(path)):
        inversion.gather(names, [CELL], tmp_path)


@pytest.mark.parametrize("names", [["tt_1p20V_3p30V_25"], ["nokit_1p20V_3p30V_25C"],
                                   ["tt_1p20V_3p30V_25C", "tt_1p20V_3p30V_25C"], []])
def test_bad_corner_list_fails(tmp_path, names):
    write_series(tmp_path, [0.0], temps=[25])
    with pytest.raises(InversionError):
        inversion.gather(names, [CELL], tmp_path)


@pytest.mark.parametrize("cells", [[], [CELL, CELL]])
def test_bad_cell_list_fails(tmp_path, cells):
    names = write_series(tmp_path, RISES)
    with pytest.raises(InversionError):
        inversion.gather(names, cells, tmp_path)


# ==============================================================================
# Entry point and plot
# ==============================================================================

def test_main_writes_text_and_png(tmp_path, capsys):
    names = write_series(tmp_path, VALLEY, HILL)
    names += write_series(tmp_path, FALLS, RISES, vdd=LOW, temps=TEMPS)
    out = tmp_path / "reports" / "inversion"
    assert inversion.main(names, [CELL], tmp_path, out) == 0
    text = (out / "inversion.txt").read_text()
    assert capsys.readouterr().out == text
    assert (out / f"{CELL}_{ARC_KEY}.png").read_bytes().startswith(PNG)
    assert {path.name for path in out.iterdir()} == {f"{CELL}_{ARC_KEY}.png", "inversion.txt"}


# ==============================================================================
# Command on a study's table files
# ==============================================================================

def study_file(folder, names, name="made_up"):
    path = folder / f"{name}.toml"
    path.write_text(f"name = {name!r}\ncells = [{CELL!r}]\ncorners = {names!r}\n")
    return path


def test_command_writes_the_report_from_table_files(tmp_path, capsys):
    build = tmp_path / "build"
    names = write_series(build, VALLEY, HILL)
    path = study_file(tmp_path, names)
    assert cli.main(["--build", str(build), "inversion", "--file", str(path)]) == 0
    out = build / "reports" / "made_up"
    text = (out / "inversion.txt").read_text()
    assert text == inversion.report(inversion.gather(names, [CELL], build))
    assert capsys.readouterr().out == text
    assert (out / f"{CELL}_{ARC_KEY}.png").read_bytes().startswith(PNG)

    # Nothing run, only the report folder written
    assert sorted(path.name for path in build.iterdir()) == ["reports", "tables"]


def test_command_fails_on_a_corner_without_table_file(tmp_path, capsys):
    build = tmp_path / "build"
    names = write_series(build, VALLEY)
    path = study_file(tmp_path, names + [corner_name(25, LOW)])
    assert cli.main(["--build", str(build), "inversion", "--file", str(path)]) == 2
    err = capsys.readouterr().err
    assert f"corner {corner_name(25, LOW)} has no table file of {CELL}" in err
    assert not (build / "reports").exists()


def test_command_fails_on_a_missing_study_file(tmp_path, capsys):
    path = tmp_path / "none.toml"
    assert cli.main(["--build", str(tmp_path / "build"), "inversion", "--file", str(path)]) == 2
    assert f"study file missing: {path}" in capsys.readouterr().err
