# ------------------------------------------------------------------------------
# tests/test_n1_split.py  Characteriser's N1 split on made-up run results
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from slipr import characterise, cli, corners, netlist
from slipr.checks import diode_bias

CELL     = "sg13g2_IOPadTriOut16mA"
CORNER   = corners.parse("tt_1p20V_3p30V_25C")
DATA     = "c2p_to_pad_combinational"
ENABLE   = "c2p_en_to_pad_three_state_enable"
DISABLE  = "c2p_en_to_pad_three_state_disable"

# Largest forward bias of each arc's runs, either side of the 250 mV bound
PAST     = 0.2501
UNDER    = 0.2499
QUIET    = 0.1000

# Second look moves one 100 ps delay by 2 ps, past its 1 ps allowance
MOVED    = "delay_fall_0"
MOVE_S   = 2e-12


def diode_curves(job):
    """Exponential diode currents on the characteriser's sweep"""
    sizes = len({(d["kind"], d["l"], d["w"]) for d in netlist.diodes(CELL, netlist.kit_subckts())})
    bias = np.linspace(-4.0, 0.7, 941)
    amps = 1e-15 * (np.exp(bias / 0.025) - 1.0)
    columns = [column for _ in range(sizes) for column in (bias, amps)]
    return "\n".join(" ".join(f"{v:.8e}" for v in row) for row in np.column_stack(columns))


def made_up_result(job, bias_of):
    """Every required figure of one deck, the forward biases set per arc"""
    if "read" in job:
        return {"diode_points": 941.0, "_file": diode_curves(job), "_seconds": 0.0,
                "_attempts": 1, "_retries": []}
    result = {"_seconds": 0.0, "_attempts": 1, "_retries": []}
    arc = job["name"].split()[1]
    for name in job["required"]:
        if name.startswith("forward_"):
            result[name] = bias_of.get(arc, QUIET)
        elif name == "held_current_rise" or name == "charge_rise":
            result[name] = -1e-13 if name == "charge_rise" else -1e-3
        elif name == "held_current_fall" or name == "charge_fall":
            result[name] = 1e-13 if name == "charge_fall" else 1e-3
        else:
            result[name] = 1e-10
    if job["name"].endswith("second look"):
        result[MOVED] += MOVE_S
    return result


@pytest.fixture
def made_up_runs(monkeypatch):
    """Pool stand-in, second looks included; the split after it is the characteriser's own"""
    biases = {}

    def run_all(function, job_list, label, workers_count=None, **kwargs):
        return [made_up_result(job, biases) for job in job_list]

    monkeypatch.setattr(characterise.jobs, "run_all", run_all)
    return biases


# ==============================================================================
# Split as the characteriser runs it
# ==============================================================================

def test_arc_past_the_bound_left_out_and_arc_under_written(tmp_path, made_up_runs):
    made_up_runs.update({ENABLE: PAST, DATA: UNDER})
    data = characterise.characterise(CELL, CORNER, tmp_path)

    assert set(data["left_out"]) == {ENABLE}
    assert set(data["arcs"]) == {DATA, DISABLE}
    # Every deck of the arc is repeated, and every repeat moves
    bias, *looks = data["left_out"][ENABLE]["misses"]
    assert bias.startswith(f"N1 forward bias {PAST:.4f} V at {ENABLE}")
    assert len(looks) == len(data["left_out"][ENABLE]["table"]["index_1"])
    assert all(look.startswith(f"N1 second look of {ENABLE} slew") for look in looks)
    assert all("cell_fall at 1 pF, 2.000 ps" in look for look in looks)
    assert data["left_out"][ENABLE]["figures"]["forward_v"] == PAST
    assert data["n1"]["forward_v"] == UNDER

    written = json.loads((tmp_path / "tables" / CORNER.name / f"{CELL}.json").read_text())
    assert set(written["arcs"]) == {DATA, DISABLE}
    assert set(written["left_out"]) == {ENABLE}


def test_every_arc_under_the_bound_written(tmp_path, made_up_runs):
    made_up_runs.update({ENABLE: UNDER, DATA: UNDER, DISABLE: UNDER})
    data = characterise.characterise(CELL, CORNER, tmp_path)
    assert data["left_out"] == {}
    assert set(data["arcs"]) == {DATA, ENABLE, DISABLE}


def test_left_out_arc_reported_and_held_to_its_row(tmp_path, made_up_runs, capsys):
    made_up_runs.update({ENABLE: PAST, DATA: UNDER})
    pending = tmp_path / "pending"
    key = diode_bias.left_out_key(CELL, CORNER.name, ENABLE)

    # Listed at the measured figures
    pending.write_text(f"{key}    left out of the library: N1 forward bias 250 mV, "
                       f"second look moves cell_fall 2.0 ps\n")
    argv = ["--build", str(tmp_path), "lib", "--cells", CELL, "--pending", str(pending)]
    assert cli.main(argv) == 0
    report = (tmp_path / "reports" / CORNER.name / f"{CELL}.n1.txt").read_text()
    assert f"left out {ENABLE}, listed as {key}" in report
    assert "row states  N1 forward bias 250 mV, second look moves cell_fall 2.0 ps" in report
    text = (tmp_path / "lib" / CORNER.name / f"{CELL}.lib").read_text()
    assert "three_state_enable" not in text
    assert "three_state_disable" in text

    # Not listed
    pending.write_text("slipr:cell:other    not built yet\n")
    assert cli.main(argv) == 1
    assert f"does not list {key}" in capsys.readouterr().err
