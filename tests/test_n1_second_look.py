# ------------------------------------------------------------------------------
# tests/test_n1_second_look.py  N1 second look on made-up run results
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from slipr import characterise, cli, corners, jobs, netlist, spice
from slipr.checks import diode_bias
from slipr.checks.diode_bias import DiodeBiasError
from slipr.netlist import NetlistError

CELL     = "sg13g2_IOPadInOut30mA"
CORNER   = corners.parse("tt_1p20V_3p30V_25C")
P2C      = "pad_to_p2c_combinational"
KEY      = diode_bias.left_out_key(CELL, CORNER.name, P2C)
REPORT   = "reports/tt_1p20V_3p30V_25C/sg13g2_IOPadInOut30mA.n1.txt"

# Node pairs of the driver gates, one dpantenna and one dantenna
PGATE    = ("xdut.pgate", "iovdd")
NGATE    = ("iovss", "xdut.ngate")

# Forward biases either side of the 250 mV bound
PAST     = 0.2501
UNDER    = 0.2499
QUIET    = 0.1000

# Delay and transition of every made-up run, the two branches of the allowance
LONG_S   = 10e-9
SHORT_S  = 100e-12


# ==============================================================================
# Made-up runs
# ==============================================================================

def diode_pairs():
    return sorted({(d["anode"], d["cathode"]) for d in netlist.diodes(CELL, netlist.kit_subckts())})


def diode_curves():
    """Exponential diode currents on the characteriser's sweep"""
    sizes = len({(d["kind"], d["l"], d["w"]) for d in netlist.diodes(CELL, netlist.kit_subckts())})
    bias = np.linspace(-4.0, 0.7, 941)
    amps = 1e-15 * (np.exp(bias / 0.025) - 1.0)
    columns = [column for _ in range(sizes) for column in (bias, amps)]
    return "\n".join(" ".join(f"{v:.8e}" for v in row) for row in np.column_stack(columns))


class Runs:
    """Made-up ngspice results of the p2c arc's first deck and its repeat"""

    def __init__(self):
        self.pairs   = diode_pairs()
        self.bias    = {PGATE: PAST}
        self.value   = SHORT_S
        self.moves   = {}
        self.repeat  = None
        self.tries   = 1
        self.tried   = [("trap", 1.0)]
        self.broken  = None
        self.jobs    = []
        self.labels  = []
        self.loads   = None

    def tripping(self, job, name):
        # First slew, at every load or at the loads chosen; a repeat holds only those
        if not job["folder"].rsplit("/", 1)[-1].startswith(f"{P2C}_slew0"):
            return False
        return self.loads is None or job["name"].endswith("second look") or \
            int(name.split("_")[1]) in self.loads

    def result(self, job):
        self.jobs.append(job)
        if "read" in job:
            return {"diode_points": 941.0, "_file": diode_curves(), "_seconds": 0.0,
                    "_attempts": 1, "_retries": []}
        second = job["name"].endswith("second look")
        for _ in range(self.tries if second else 1):
            job["make"]()
        if second and self.repeat is not None:
            self.repeat.attempts = [{"method": method, "window_scale": scale, "failure": self.repeat.reason}
                                    for method, scale in self.tried]
            raise self.repeat
        result = {"_seconds": 0.0, "_attempts": 1, "_retries": []}
        for name in job["required"]:
            if name.startswith("forward_"):
                pair = self.pairs[int(name.rsplit("_", 1)[1])]
                result[name] = self.bias.get(pair, QUIET) if self.tripping(job, name) else QUIET
            elif name in ("held_current_rise", "charge_rise"):
                result[name] = -1e-13 if name == "charge_rise" else -1e-3
            elif name in ("held_current_fall", "charge_fall"):
                result[name] = 1e-13 if name == "charge_fall" else 1e-3
            else:
                result[name] = self.value
        if second:
            for name, step in self.moves.items():
                result[name] += step
            if self.broken is not None:
                name, value = self.broken
                if value is None:
                    del result[name]
                else:
                    result[name] = value
        return result


@pytest.fixture
def runs(monkeypatch):
    """Pool stand-in running each job through the worker function, with made-up
    results in place of ngspice; the second look after it is the characteriser's own"""
    made_up = Runs()

    def run_all(function, job_list, label, workers_count=None, **kwargs):
        made_up.labels.append(label)
        return [function(job) for job in job_list]

    monkeypatch.setattr(characterise.jobs, "run_all", run_all)
    monkeypatch.setattr(characterise, "run_job", made_up.result)
    return made_up


def repeats(made_up):
    return [job for job in made_up.jobs if job["name"].endswith("second look")]


def lib(build, row=None):
    pending = build / "pending"
    pending.write_text("" if row is None else f"{KEY}    left out of the library: {row}\n")
    return cli.main(["--build", str(build), "lib", "--cells", CELL, "--pending", str(pending)])


# ==============================================================================
# Netlist with the kit's card on named instances
# ==============================================================================

def kinds(text, cell=CELL):
    """Subcircuit that each diode instance of a rendered netlist calls"""
    subckts = netlist.parse_subckts(text)
    del subckts["slipr_dantenna"]
    return {d["path"]: d["kind"] for d in netlist.diodes(cell, subckts)}


def test_only_the_named_instance_changes_card():
    subckts = netlist.kit_subckts()
    swapped = kinds(netlist.render(CELL, subckts))
    text, cards = netlist.render_kit_cards(CELL, ["xdut.xdcndiode.xdcdiode[0]"], subckts)
    ours = kinds(text)
    assert {path for path in ours if ours[path] != swapped[path]} == {"xdut.xdcndiode.xdcdiode[0]"}
    assert ours["xdut.xdcndiode.xdcdiode[0]"] == "dantenna"
    assert ours["xdut.xdcndiode.xdcdiode[1]"] == "slipr_dantenna"
    (card,) = cards
    assert (card["first"], card["repeat"], card["restored"]) == ("slipr_dantenna", "dantenna", True)
    assert card["first_card"] == "slipr_dantenna, tt removed"
    assert card["repeat_card"] == "dantenna, the kit's, tt 7.009e-07 s"


def test_the_kits_subcircuit_is_kept_beside_its_copy():
    subckts = netlist.kit_subckts()
    text, _ = netlist.render_kit_cards(CELL, ["xdut.xnclamp.xdgate"], subckts)
    ours = netlist.parse_subckts(text)
    plain = netlist.parse_subckts(netlist.render(CELL, subckts))
    assert set(ours) - set(plain) == {"sg13g2_Clamp_N15N15D_kit0"}
    assert ours["sg13g2_Clamp_N15N15D"].lines == plain["sg13g2_Clamp_N15N15D"].lines
    changed = [(mine, theirs) for mine, theirs in zip(ours["sg13g2_Clamp_N15N15D_kit0"].lines,
                                                      plain["sg13g2_Clamp_N15N15D"].lines)
               if mine != theirs]
    assert [(m.split()[-3], t.split()[-3]) for m, t in changed] == [("dantenna", "slipr_dantenna")]


SHARED = """
.subckt leaf a b
Xd a b dantenna l=1u w=1u
.ends leaf
.subckt mid a b
Xl1 a b leaf
Xl2 a b leaf
.ends mid
.subckt top a b
Xm1 a b mid
Xm2 a b mid
.ends top
"""


@pytest.mark.parametrize("path", ["xdut.xm2.xl1.xd", "xdut.xm1.xl2.xd"])
def test_shared_subcircuits_copied_on_the_path_alone(path):
    subckts = netlist.parse_subckts(SHARED)
    text, _ = netlist.render_kit_cards("top", [path], subckts)
    ours = kinds(text, "top")
    assert len(ours) == 4
    assert {p for p, kind in ours.items() if kind == "dantenna"} == {path}
    assert set(ours.values()) == {"dantenna", "slipr_dantenna"}


def test_unknown_path_fails():
    with pytest.raises(NetlistError, match="has no diode instance xdut.xpclamp.xnone"):
        netlist.render_kit_cards(CELL, ["xdut.xpclamp.xnone"])


def test_dpantenna_path_changes_nothing_and_says_so():
    subckts = netlist.kit_subckts()
    text, cards = netlist.render_kit_cards(CELL, ["xdut.xpclamp.xdgate"], subckts)
    ours = netlist.parse_subckts(text)
    plain = netlist.parse_subckts(netlist.render(CELL, subckts))
    assert set(ours) == set(plain)
    assert all(ours[name].lines == plain[name].lines for name in ours)
    assert cards == [{"path": "xdut.xpclamp.xdgate", "kind": "dpantenna", "first": "dpantenna",
                      "repeat": "dpantenna", "restored": False,
                      "first_card": "dpantenna, the kit's, tt 1e-12 s",
                      "repeat_card": "dpantenna, the kit's, tt 1e-12 s"}]
    assert "xdut.xpclamp.xdgate, a dpantenna instance" in text
    assert "so nothing changes" in text


# ==============================================================================
# Allowance, on both branches
# ==============================================================================

@pytest.mark.parametrize("value, step, passes", [
    (LONG_S,  9.99e-12,  True),
    (LONG_S,  10.01e-12, False),
    (SHORT_S, 0.999e-12, True),
    (SHORT_S, 1.001e-12, False),
], ids=["share-inside", "share-past", "floor-inside", "floor-past"])
def test_repeat_either_side_of_the_allowance(tmp_path, runs, value, step, passes):
    runs.value = value
    runs.moves = {"slew_fall_3": step}
    data = characterise.characterise(CELL, CORNER, tmp_path)
    (look,) = data["n1"]["second_look"]
    assert look["passes"] == passes
    assert look["move"]["value"] == "fall_transition"
    assert look["move"]["load"] == 0.048
    assert look["move"]["move_s"] == pytest.approx(step, rel=1e-6)
    assert look["move"]["allowance_s"] == pytest.approx(max(1e-3 * value, 1e-12))
    assert (P2C in data["arcs"]) == passes
    assert (P2C in data["left_out"]) != passes


@pytest.mark.parametrize("moves, picked", [
    ({"delay_rise_0": 3e-12, "slew_fall_5": 5e-12}, ("fall_transition", 0.144, 5e-12)),
    ({"delay_rise_0": 5e-12, "slew_fall_5": 3e-12}, ("cell_rise", 0.005, 5e-12)),
])
def test_largest_move_picked_in_both_orders(tmp_path, runs, moves, picked):
    runs.moves = moves
    data = characterise.characterise(CELL, CORNER, tmp_path)
    (look,) = data["left_out"][P2C]["figures"]["second_look"]
    ours = (look["move"]["value"], look["move"]["load"], look["move"]["move_s"])
    assert ours[:2] == picked[:2] and ours[2] == pytest.approx(picked[2], rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_move_is_largest_against_its_allowance(order):
    # 8 ps on 10 ns is under its 10 ps allowance, 2 ps on 100 ps twice its 1 ps
    moves = [diode_bias.move("cell_rise", 0.24, 10e-9, 10e-9 + 8e-12),
             diode_bias.move("cell_fall", 0.24, 100e-12, 102e-12)]
    assert diode_bias.largest_move([moves[i] for i in order])["value"] == "cell_fall"


def cleared_row(run, forward, cleared):
    return {"run": run, "anode": "xdut.pgate", "cathode": "iovdd", "forward_v": forward,
            "tt_charge_c": 0.0, "share": 1e-6, "cleared": cleared}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_judged_bias_sets_cleared_runs_aside_in_both_orders(order):
    rows = [cleared_row("slew 0.12", 0.3272, True), cleared_row("slew 0.24", 0.2400, False),
            cleared_row("slew 0.3", 0.2300, False)]
    figures = diode_bias.summary([rows[i] for i in order], [{"passes": True}])
    assert (figures["forward_v"], figures["judged_v"]) == (0.3272, 0.2400)
    assert figures["judged_at"].startswith("slew 0.24:")
    assert diode_bias.failures(figures) == []


def test_bias_set_aside_without_a_passing_look_fails():
    figures = diode_bias.summary([cleared_row("slew 0.12", 0.3272, True),
                                  cleared_row("slew 0.24", 0.1, False)], [{"passes": False}])
    (line,) = diode_bias.failures(figures)
    assert "is set aside, but no second look passes" in line


def test_no_measured_value_fails():
    with pytest.raises(DiodeBiasError, match="no measured values"):
        diode_bias.largest_move([])


# ==============================================================================
# Which decks are repeated
# ==============================================================================

@pytest.mark.parametrize("bias, repeated", [(UNDER, 0), (0.25, 1), (PAST, 1)])
def test_bias_under_the_bound_takes_no_repeat(tmp_path, runs, bias, repeated):
    runs.bias = {PGATE: bias}
    data = characterise.characterise(CELL, CORNER, tmp_path)
    assert len(repeats(runs)) == repeated
    assert len(data["n1"]["second_look"]) == repeated
    assert P2C in data["arcs"]


def test_repeat_runs_the_same_deck_with_the_kit_card_on_the_pair(tmp_path, runs):
    runs.bias = {PGATE: PAST, NGATE: PAST}
    characterise.characterise(CELL, CORNER, tmp_path)
    (repeat,) = repeats(runs)
    (first,) = [job for job in runs.jobs if job["name"] == repeat["name"][:-len(" second look")]]
    head = "set num_threads=1\n"
    bounded = first["make"]().replace(head, f"{head}stop after 5000\n")
    guard = "\nif length(time) >= 5000\n  quit\nend\n"
    assert repeat["make"]().replace(guard, "\n") == bounded
    assert repeat["make"]().count(guard) == 8
    assert repeat["points"] == first["points"] == 8
    ours = kinds(repeat["files"]["dut.sp"])
    theirs = kinds(first["files"]["dut.sp"])
    assert {path for path in ours if ours[path] != theirs[path]} == {"xdut.xnclamp.xdgate"}
    assert runs.labels == [f"{CELL} {CORNER.name}", f"{CELL} {CORNER.name} second look"]


def test_repeat_counted_in_progress_and_budget(tmp_path, runs):
    with jobs.counted(100) as progress:
        data = characterise.characterise(CELL, CORNER, tmp_path)
    assert progress.planned == 108
    part = data["budget"]["parts"][f"{P2C} second look"]
    assert (part["decks"], part["runs"], part["attempts"]) == (1, 8, 1)
    assert data["budget"]["runs"] == sum(p["runs"] for p in data["budget"]["parts"].values())


# ==============================================================================
# Repeats that fail
# ==============================================================================

def test_repeat_that_fails_leaves_the_arc_out(tmp_path, runs):
    runs.repeat = spice.SpiceError("runs/p2c", "ngspice reported in deck.log: Timestep too small",
                                   timestep=True)
    data = characterise.characterise(CELL, CORNER, tmp_path)
    (look,) = data["left_out"][P2C]["figures"]["second_look"]
    assert not look["converged"] and not look["passes"] and look["move"] is None
    assert "Timestep too small" in look["failure"]
    assert look["pairs"][0]["repeat_v"] is None
    assert diode_bias.listed_text(data["left_out"][P2C]["figures"]) == \
        ["N1 forward bias 250 mV", "second look did not converge"]
    assert data["budget"]["parts"][f"{P2C} second look"]["attempts"] == 1
    assert data["budget"]["retries"] == []


def test_repeat_that_fails_after_retries_counts_them(tmp_path, runs):
    runs.repeat = spice.SpiceError("runs/p2c", "measurements missing from log", missing=True)
    runs.tried = [("trap", 1.0), ("gear", 1.0), ("gear", 2.0)]
    data = characterise.characterise(CELL, CORNER, tmp_path)
    assert data["budget"]["parts"][f"{P2C} second look"]["attempts"] == 3
    assert [r["retry"] for r in data["budget"]["retries"]] == \
        ["gear integration after: measurements missing from log",
         "window doubled after: measurements missing from log"]


# ==============================================================================
# Only the tripping runs repeated, with a counted stop
# ==============================================================================

def test_repeat_holds_only_the_tripping_load(tmp_path, runs):
    # Only the last load trips, and the repeat's one run moves 2 ps there
    runs.loads = {7}
    runs.moves = {"delay_fall_0": 2e-12}
    data = characterise.characterise(CELL, CORNER, tmp_path)
    (repeat,) = repeats(runs)
    assert repeat["points"] == 1
    assert [name for name in repeat["required"] if not name.startswith("forward_")] == \
        ["delay_rise_0", "delay_fall_0", "slew_rise_0", "slew_fall_0"]
    assert "alter cload = 2.400000e-13" in repeat["make"]()
    assert repeat["make"]().count("alter cload") == 1
    (look,) = data["left_out"][P2C]["figures"]["second_look"]
    assert (look["move"]["value"], look["move"]["load"]) == ("cell_fall", 0.24)
    assert look["move"]["move_s"] == pytest.approx(2e-12)


def test_repeat_of_every_load_when_every_load_trips(tmp_path, runs):
    characterise.characterise(CELL, CORNER, tmp_path)
    (repeat,) = repeats(runs)
    assert repeat["points"] == 8


def test_repeat_deck_stops_at_its_count(tmp_path, runs):
    characterise.characterise(CELL, CORNER, tmp_path)
    (repeat,) = repeats(runs)
    deck = repeat["make"](window_scale=2.0, method="gear")
    assert deck.count(f"stop after {characterise.REPEAT_POINTS}\n") == 1
    assert deck.index("stop after") < deck.index("\ntran ")


def test_stopped_repeat_is_not_retried(tmp_path, monkeypatch):
    # A transient stopped at its count fails the run at its first attempt
    log = "1 : condition met: stop  after 10000\nError: measure  delay_rise_0  trig(TARG) : out of interval\n"
    calls = []

    def run(folder, deck, files, required, keep=False, read=None):
        calls.append(deck)
        results, failures, measures = spice.parse_log(log)
        raise spice.SpiceError(folder, f"ngspice reported in deck.log: {failures[0]}")

    monkeypatch.setattr(spice, "run", run)
    job = {"name": "repeat", "points": 1, "folder": str(tmp_path / "run"), "files": {},
           "required": [], "keep": False, "rename": {},
           "make": characterise._Bounded(lambda window_scale=1.0, method="trap": "set num_threads=1\n")}
    result = characterise.run_second_look(job)
    assert len(calls) == 1
    assert result["_attempts"] == 1 and "condition met: stop" in result["_failed"]


@pytest.mark.parametrize("name, value", [("delay_rise_0", None), ("slew_fall_7", "0.1n"),
                                         ("delay_fall_2", math.nan), ("forward", None)],
                         ids=["missing", "garbled", "not-finite", "bias-missing"])
def test_garbled_or_missing_repeat_result_fails(tmp_path, runs, name, value):
    if name == "forward":
        name = f"forward_7_{runs.pairs.index(PGATE)}"
    runs.broken = (name, value)
    with pytest.raises(DiodeBiasError, match=f"the repeat run's {name} is"):
        characterise.characterise(CELL, CORNER, tmp_path)


def test_missing_repeat_result_fails(tmp_path, runs, monkeypatch):
    def run_all(function, job_list, label, workers_count=None, **kwargs):
        return [function(job) for job in job_list if not job["name"].endswith("second look")]
    monkeypatch.setattr(characterise.jobs, "run_all", run_all)
    with pytest.raises(DiodeBiasError, match="0 second look results for 1 repeated decks"):
        characterise.characterise(CELL, CORNER, tmp_path)


@pytest.mark.parametrize("repeat", [None, "no result", {"_failed": 3}])
def test_look_without_a_result_fails(repeat):
    with pytest.raises(DiodeBiasError):
        diode_bias.look("deck", [], [], [("delay_rise_0", "cell_rise", 1.0)],
                        {"delay_rise_0": 1e-10}, repeat)


def test_garbled_lib_run_ends_with_status_two(tmp_path, runs, capsys):
    runs.broken = ("delay_rise_0", "0.1n")
    assert lib(tmp_path) == 2
    assert "the repeat run's delay_rise_0 is '0.1n', not a finite number" in capsys.readouterr().err


# ==============================================================================
# Listing, report and table file
# ==============================================================================

def test_arc_passed_by_the_second_look_is_written(tmp_path, runs, capsys):
    assert lib(tmp_path) == 0
    report = (tmp_path / REPORT).read_text()
    assert "largest forward bias    250.100 mV" in report
    assert "verdict                 pass, by the second look of 1 deck" in report
    assert "instance          xdut.xpclamp.xdgate (dpantenna)" in report
    assert "first run       dpantenna, the kit's, tt 1e-12 s" in report
    assert "repeat          dpantenna, the kit's, tt 1e-12 s" in report
    assert "so the repeat restores nothing here" in report
    assert "largest move        cell_rise at 0.005 pF, 0.000 ps, 0.0000 %" in report
    written = json.loads((tmp_path / "tables" / CORNER.name / f"{CELL}.json").read_text())
    assert P2C in written["arcs"]
    (look,) = written["n1"]["second_look"]
    assert look["passes"] and look["deck"] == f"{P2C} slew 0.12 ns"
    assert 'related_pin : "pad"' in (tmp_path / "lib" / CORNER.name / f"{CELL}.lib").read_text()


def test_row_of_an_arc_passed_by_the_second_look_fails(tmp_path, runs, capsys):
    assert lib(tmp_path, "N1 forward bias 250 mV") == 1
    assert "passes N1 and H1 and is written; remove the row" in capsys.readouterr().err


def test_report_names_both_cards_of_a_restored_instance(tmp_path, runs):
    # The made-up curve's current at 250 mV puts the dantenna's tt charge past its bound too
    runs.bias = {NGATE: PAST}
    runs.moves = {"delay_fall_7": 3.24e-12}
    figures = "N1 forward bias 250 mV, N1 tt charge share 2.584e-01 %, second look moves cell_fall 3.2 ps"
    assert lib(tmp_path, figures) == 0
    report = (tmp_path / REPORT).read_text()
    assert "first run       slipr_dantenna, tt removed" in report
    assert "repeat          dantenna, the kit's, tt 7.009e-07 s" in report
    assert "FAIL, a value moves past its allowance" in report
    assert "cell_fall at 0.24 pF, 3.240 ps, 3.2400 %, allowance 1.000 ps" in report
    assert f"row states  {figures}" in report


@pytest.mark.parametrize("row, status", [
    ("N1 forward bias 250 mV, second look moves cell_fall 3.2 ps", 0),
    ("N1 forward bias 250 mV, second look moves cell_fall 3.3 ps", 1),
    ("N1 forward bias 250 mV, second look moves cell_rise 3.2 ps", 1),
    ("N1 forward bias 250 mV", 1),
    ("N1 forward bias 250 mV, second look did not converge", 1),
])
def test_row_states_both_figures(tmp_path, runs, capsys, row, status):
    runs.moves = {"delay_fall_7": 3.2e-12}
    assert lib(tmp_path, row) == status
    if status:
        assert f"{KEY} states" in capsys.readouterr().err


def test_row_of_a_repeat_that_did_not_converge(tmp_path, runs):
    runs.repeat = spice.SpiceError("runs/p2c", "ngspice reported in deck.log: Timestep too small")
    assert lib(tmp_path, "N1 forward bias 250 mV, second look did not converge") == 0
    report = (tmp_path / REPORT).read_text()
    assert "FAIL, the repeat did not converge: ngspice reported in deck.log" in report
    assert "250.100 mV first run, no figure from the repeat" in report


@pytest.mark.parametrize("reason, found", [
    ("left out: N1 forward bias 327 mV, second look moves cell_rise 3.2 ps",
     ["N1 forward bias 327 mV", "second look moves cell_rise 3.2 ps"]),
    ("left out: N1 forward bias 327 mV, second look did not converge",
     ["N1 forward bias 327 mV", "second look did not converge"]),
    ("left out: N1 forward bias 327 mV, second look moves cell_rise by 3 ps",
     ["N1 forward bias 327 mV"]),
])
def test_listed_figures_read_back(reason, found):
    assert diode_bias.listed_figures(reason) == found


RC_DECK = """\
* slipr test: two transients of an RC step
V1 in 0 pulse(0 1 1n 1n 1n 10n 20n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 1e-11 4e-08
meas tran settled_0 find v(out) at=3e-08
destroy all
tran 1e-11 4e-08
meas tran settled_1 find v(out) at=3e-08
destroy all
.endc
.end
"""


@pytest.mark.spice
def test_first_stopped_transient_ends_the_deck(tmp_path):
    # 50 points stop the first transient, and the guard keeps the second from running
    deck = characterise._Bounded(lambda window_scale=1.0, method="trap": RC_DECK, 50)()
    with pytest.raises(spice.SpiceError, match="condition met: stop"):
        spice.run(tmp_path / "run", deck, {}, ["settled_0", "settled_1"], keep=True)
    log = (tmp_path / "run" / "deck.log").read_text()
    assert log.count("condition met: stop") == 1
    assert "settled_1" not in log


@pytest.mark.spice
def test_unstopped_deck_runs_as_before(tmp_path):
    deck = characterise._Bounded(lambda window_scale=1.0, method="trap": RC_DECK, 10000)()
    results = spice.run(tmp_path / "run", deck, {}, ["settled_0", "settled_1"])
    assert results["settled_0"] == pytest.approx(results["settled_1"])
    assert results["settled_0"] == pytest.approx(1.0, abs=1e-3)
