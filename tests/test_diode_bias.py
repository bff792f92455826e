# ------------------------------------------------------------------------------
# tests/test_diode_bias.py  Check N1, diode curves, rows and bounds
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from slipr.checks import diode_bias
from slipr.checks.diode_bias import DiodeBiasError

CASES  = Path(__file__).parent / "cases"
N_SIZE = ("dantenna", "1.26um", "27.78um")
P_SIZE = ("dpantenna", "1.26um", "27.78um")
SIZES  = [N_SIZE, P_SIZE]
POINTS = 5


def curve_text():
    return (CASES / "diode_current.txt").read_text()


def diode(size, path="xdut.xdiode"):
    kind, length, width = size
    return {"path": path, "kind": kind, "anode": "iovss", "cathode": "pad", "l": length, "w": width}


def linear_curves(siemens):
    """Curves whose current is siemens times bias, one a size."""
    bias = np.linspace(-1.0, 0.7, 18)
    return {size: (bias, slope * bias) for size, slope in siemens.items()}


def figures(forward, share):
    return {
        "rows": 1, "forward_v": forward, "forward_at": "run: iovss to pad",
        "judged_v": forward, "judged_at": "run: iovss to pad",
        "share": share, "share_at": "run: iovss to pad", "second_look": [],
    }


def figure_row(run, forward, share):
    return {"run": run, "anode": "iovss", "cathode": "pad", "forward_v": forward,
            "tt_charge_c": 0.0, "share": share, "cleared": False}


# ==============================================================================
# Diode current curves
# ==============================================================================

def test_read_curves_two_sizes():
    curves = diode_bias.read_curves(curve_text(), SIZES, POINTS)
    assert set(curves) == set(SIZES)
    bias, amps = curves[N_SIZE]
    assert bias.tolist() == [-1.0, -0.5, 0.0, 0.35, 0.7]
    assert amps[-1] == pytest.approx(1.4e-6)
    assert curves[P_SIZE][1][3] == pytest.approx(1.05e-6)


def test_read_curves_garbled_line():
    text = curve_text().replace("3.50000000e-01  7.00000000e-07", "3.50000000e-01  7.0000O000e-07")
    with pytest.raises(DiodeBiasError):
        diode_bias.read_curves(text, SIZES, POINTS)


def test_read_curves_wrong_column_count():
    text = "\n".join(" ".join(line.split()[:3]) for line in curve_text().splitlines())
    with pytest.raises(DiodeBiasError):
        diode_bias.read_curves(text, SIZES, POINTS)


def test_read_curves_one_short_line():
    lines = curve_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:3])
    with pytest.raises(DiodeBiasError):
        diode_bias.read_curves("\n".join(lines), SIZES, POINTS)


def test_read_curves_wrong_point_count():
    with pytest.raises(DiodeBiasError):
        diode_bias.read_curves(curve_text(), SIZES, POINTS + 1)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_read_curves_non_finite_value(word):
    text = curve_text().replace("1.05000000e-06", word)
    with pytest.raises(DiodeBiasError):
        diode_bias.read_curves(text, SIZES, POINTS)


def test_read_curves_bias_not_increasing():
    text = curve_text().replace("3.50000000e-01  7.00000000e-07", "7.50000000e-01  7.00000000e-07")
    with pytest.raises(DiodeBiasError):
        diode_bias.read_curves(text, SIZES, POINTS)


# ==============================================================================
# Bounds
# ==============================================================================

FORWARD = diode_bias.FORWARD_LIMIT_V
SHARE   = diode_bias.SHARE_LIMIT


@pytest.mark.parametrize("forward, fails", [(FORWARD + 1e-4, True), (FORWARD - 1e-4, False)])
def test_forward_bias_bound(forward, fails):
    problems = diode_bias.failures(figures(forward, 1e-5))
    assert bool(problems) == fails
    if fails:
        assert "forward bias" in problems[0]


@pytest.mark.parametrize("share, fails", [(SHARE * 1.0001, True), (SHARE * 0.9999, False)])
def test_share_bound(share, fails):
    problems = diode_bias.failures(figures(0.1, share))
    assert bool(problems) == fails
    if fails:
        assert "charge share" in problems[0]


@pytest.mark.parametrize("key", ["forward_v", "judged_v", "share"])
def test_missing_or_non_finite_figure(key):
    broken = figures(0.1, 1e-5)
    broken[key] = float("nan")
    assert diode_bias.failures(broken)
    del broken[key]
    assert diode_bias.failures(broken)


def test_missing_second_look_record_fails():
    broken = figures(0.1, 1e-5)
    del broken["second_look"]
    assert diode_bias.failures(broken) == ["N1 figure second_look missing"]


# ==============================================================================
# Summary
# ==============================================================================

ROWS = [
    figure_row("slew 0.12 load 0.024", 0.031, 2.0e-5),
    figure_row("slew 3.5 load 0.24",   0.187, 4.0e-6),
    figure_row("slew 1.2 load 0.005",  0.052, 7.5e-5),
    figure_row("capacitance pad",      0.094, None),
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]], ids=["given", "reversed"])
def test_summary_picks_worst(rows):
    result = diode_bias.summary(rows)
    assert result["rows"] == 4
    assert result["forward_v"] == 0.187
    assert result["forward_at"].startswith("slew 3.5 load 0.24:")
    assert result["share"] == 7.5e-5
    assert result["share_at"].startswith("slew 1.2 load 0.005:")


def test_summary_of_no_rows():
    with pytest.raises(DiodeBiasError):
        diode_bias.summary([])


def test_summary_without_load_charge():
    with pytest.raises(DiodeBiasError):
        diode_bias.summary([figure_row("capacitance pad", 0.1, None),
                            figure_row("capacitance c2p", 0.2, None)])


# ==============================================================================
# Rows
# ==============================================================================

def test_row_sums_diodes_on_a_pair():
    curves = linear_curves({N_SIZE: 1e-6, P_SIZE: 3e-6})
    transit = {"dantenna": 7e-7, "dpantenna": 2e-9}
    diodes = [diode(N_SIZE, "xdut.xa"), diode(N_SIZE, "xdut.xb"), diode(P_SIZE, "xdut.xc")]
    result = diode_bias.row("run", ("iovss", "pad"), diodes, 0.2, curves, transit, 1e-12)

    # Two N diodes at 0.2 uA each, one P diode at 0.6 uA
    expected = 2 * 7e-7 * 0.2e-6 + 2e-9 * 0.6e-6
    assert result["tt_charge_c"] == pytest.approx(expected, rel=1e-9)
    assert result["share"] == pytest.approx(expected / 1e-12, rel=1e-9)
    assert (result["anode"], result["cathode"]) == ("iovss", "pad")


def test_row_share_by_hand():
    # 1 uA/V at 0.2 V is 0.2 uA; 700 ns of it is 1.4e-13 C
    # load charge 1 pF at 3.3 V is 3.3e-12 C; share 1.4e-13 / 3.3e-12 = 7/165
    curves = linear_curves({N_SIZE: 1e-6})
    result = diode_bias.row("run", ("iovss", "pad"), [diode(N_SIZE)], 0.2, curves,
                            {"dantenna": 700e-9}, 1e-12 * 3.3)
    assert result["share"] == pytest.approx(7 / 165, rel=1e-9)


def test_row_without_load_charge():
    curves = linear_curves({N_SIZE: 1e-6})
    result = diode_bias.row("capacitance pad", ("iovss", "pad"), [diode(N_SIZE)], 0.2, curves,
                            {"dantenna": 700e-9}, None)
    assert result["share"] is None


def test_row_bias_above_sweep_reads_top():
    curves = linear_curves({N_SIZE: 1e-6})
    result = diode_bias.row("run", ("iovss", "pad"), [diode(N_SIZE)], 0.9, curves,
                            {"dantenna": 700e-9}, 1e-12)
    assert result["forward_v"] == 0.9
    assert result["tt_charge_c"] == pytest.approx(700e-9 * 0.7e-6, rel=1e-9)


def test_row_bias_below_sweep():
    curves = linear_curves({N_SIZE: 1e-6})
    with pytest.raises(DiodeBiasError):
        diode_bias.row("run", ("iovss", "pad"), [diode(N_SIZE)], -2.0, curves,
                       {"dantenna": 700e-9}, 1e-12)


def test_row_non_finite_bias():
    curves = linear_curves({N_SIZE: 1e-6})
    with pytest.raises(DiodeBiasError):
        diode_bias.row("run", ("iovss", "pad"), [diode(N_SIZE)], float("nan"), curves,
                       {"dantenna": 700e-9}, 1e-12)


def test_row_size_without_curve():
    curves = linear_curves({N_SIZE: 1e-6})
    with pytest.raises(DiodeBiasError):
        diode_bias.row("run", ("iovss", "pad"), [diode(P_SIZE)], 0.2, curves,
                       {"dpantenna": 1e-12}, 1e-12)


# ==============================================================================
# Report
# ==============================================================================

def report_lines(forward, share):
    found = figures(forward, share)
    return diode_bias.report("sg13g2_IOPadIn", "tt_1p20V_3p30V_25C", found,
                             diode_bias.failures(found)).splitlines()


def test_report_lines_carry_units():
    lines = report_lines(0.1046, 2.586e-8)
    bias = next(line for line in lines if "largest forward bias" in line)
    share = next(line for line in lines if "largest tt charge share" in line)
    assert "104.600 mV" in bias
    assert f"(limit {FORWARD * 1e3:g} mV)" in bias
    assert "2.586e-06 % of the load charge" in share
    assert f"(limit {100 * SHARE:g} %)" in share
    assert "node pairs" in next(line for line in lines if "diode rows judged" in line)


def test_failure_lines_carry_units():
    lines = report_lines(FORWARD + 1e-4, SHARE * 1.0001)
    bias = next(line for line in lines if "N1 forward bias" in line)
    share = next(line for line in lines if "N1 tt charge share" in line)
    assert f"{FORWARD + 1e-4:.4f} V" in bias and f"below {FORWARD} V" in bias
    assert f"{100 * SHARE * 1.0001:.3e} % of the load charge" in share
    assert f"below {100 * SHARE:g} %" in share
    assert lines[-3].endswith("FAIL")


@pytest.mark.parametrize("key", ["forward_v", "share", "forward_at", "share_at", "rows"])
def test_report_of_missing_figure(key):
    broken = figures(0.1, 1e-5)
    del broken[key]
    with pytest.raises(KeyError):
        diode_bias.report("sg13g2_IOPadIn", "tt_1p20V_3p30V_25C", broken, [])
