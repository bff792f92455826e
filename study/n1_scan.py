# ------------------------------------------------------------------------------
# study/n1_scan.py  N1 transit-time scan of the bidirectional pad
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from slipr import provenance, scan, study
from slipr.checks import diode_bias
from slipr.markdown import table

ROOT    = Path(__file__).resolve().parent.parent
REPORT  = ROOT / "runs" / "n1_scan.md"
STUDY   = ROOT / "study" / "slice.toml"
COMMAND = "python3 study/n1_scan.py"

CELL    = "sg13g2_IOPadInOut30mA"
ARC     = "pad_to_p2c_combinational"


class StudyError(RuntimeError):
    """A table file or N1 record the study can't read"""


# ==============================================================================
# Records
# ==============================================================================

def arc_looks(data, where):
    """Written state, N1 figures and second looks of the arc at one corner"""
    if ARC in data.get("left_out", {}):
        entry = data["left_out"][ARC]
        if entry.get("check", "N1") != "N1":
            return False, None, entry.get("figures", {}).get("second_look", [])
        figures = entry.get("figures")
        if not isinstance(figures, dict) or not isinstance(figures.get("second_look"), list):
            raise StudyError(f"{where}: left-out {ARC} carries no N1 figures")
        return False, figures, figures["second_look"]
    if ARC not in data.get("arcs", {}):
        raise StudyError(f"{where}: {ARC} is neither written nor left out")
    figures = data["n1"].get("parts", {}).get(ARC)
    if not isinstance(figures, dict) or not isinstance(figures.get("second_look"), list):
        raise StudyError(f"{where}: written {ARC} carries no N1 figures")
    return True, figures, figures["second_look"]


def record(corner_name, data, where):
    """One corner's rows of figures, one for each deck that took a scan"""
    written, figures, looks = arc_looks(data, where)
    base = {"corner": corner_name, "written": written, "looks": len(looks),
            "bias_v": None if figures is None else figures.get("judged_v"),
            "share": None if figures is None else figures.get("share"),
            "deck": None, "points": [], "growth": None, "scaled": None, "verdict": None}
    scanned = [item["scan"] for item in looks if item.get("scan") is not None]
    if not scanned:
        return [base]
    out = []
    for item in scanned:
        row = dict(base, deck=item["deck"], verdict=item["verdict"])
        row["points"] = [None if point["failure"] is not None else point["largest"]["move_s"]
                         for point in item["points"][1:]]
        growth = [d["grown"] for value in item["values"] for d in value["decades"]]
        if growth:
            row["growth"] = (min(growth), max(growth))
        row["scaled"] = item["scaled"]
        out.append(row)
    return out


def gather(build):
    plan = study.read(STUDY)
    rows = []
    for corner in plan.corners:
        path = Path(build) / "tables" / corner.name / f"{CELL}.json"
        if not path.is_file():
            raise StudyError(f"table file missing: {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise StudyError(f"table file {path} is not JSON: {error}") from error
        rows += record(corner.name, data, str(path))
    return rows


# ==============================================================================
# Report
# ==============================================================================

def _move(value):
    return "none" if value is None else f"{value * 1e12:+.3e}"


def rows_of(records):
    out = []
    for r in records:
        points = r["points"] or [None] * len(scan.DIVISORS)
        growth = "none" if r["growth"] is None else f"{r['growth'][0]:.4g} to {r['growth'][1]:.4g}"
        scaled = "none" if r["scaled"] is None else f"{r['scaled']['value']} {r['scaled']['move_s'] * 1e12:.3f}"
        out.append([
            r["corner"],
            "none" if r["deck"] is None else r["deck"].split(" slew ")[1],
            "none" if r["bias_v"] is None else f"{r['bias_v'] * 1e3:.0f}",
            "none" if r["share"] is None else f"{100 * r['share']:.3e}",
            *[_move(p) for p in points],
            growth, scaled, r["verdict"] or "no scan", "yes" if r["written"] else "no",
        ])
    return out


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def report(records, context):
    heads = ["corner", "slew", "bias mV", "share %"] + [f"tt/{d:g} ps" for d in scan.DIVISORS] + \
        ["growth a decade", "scaled move ps", "scan", "written"]
    corner_names = list(dict.fromkeys(r["corner"] for r in records))
    written = list(dict.fromkeys(r["corner"] for r in records if r["written"]))
    verdicts = {}
    for r in records:
        verdicts.setdefault(r["verdict"] or "no scan", []).append(f"{r['corner']} {r['deck']}")
    lines = [
        "# N1 transit-time scan of sg13g2_IOPadInOut30mA's pad to p2c arc",
        "",
        "## 1. Run",
        "",
        f"This report was written by `{COMMAND}` at {context['commit']} from the table files of "
        f"the {_count(len(corner_names), 'corner')} of `study/slice.toml`. The table files were written by "
        f"{context['source']}.",
        "",
        "## 2. Figures",
        "",
        "Each row gives the N1 figures of the arc at one corner and the scan of one deck whose "
        "kit-card repeat stopped at its count, named by its slew. The bias is the largest forward "
        "bias that no second look clears, and the share is the largest tt charge share of the "
        "arc's runs, both as N1 holds them to their bounds of 250 mV and 0.1%. The three move "
        "columns give the scan's largest move from the reference at each divisor of the kit's tt, "
        "none where that run did not converge. The growth column gives the least and the largest "
        "growth of a value's move over one decade of tt, over the decades whose two runs "
        "converged, where 10 is proportion. The scaled move is the move at tt divided by 100, "
        "times 100.",
        "",
        table(heads, rows_of(records)),
        "",
        "## 3. Outcome",
        "",
        f"The arc is written at {len(written)} of {_count(len(corner_names), 'corner')}"
        + (f" ({', '.join(written)})." if written else "."),
    ]
    for verdict, names in sorted(verdicts.items()):
        lines.append(f"The scan ends as '{verdict}' on {_count(len(names), 'deck')}.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="n1_scan")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--source", required=True,
                        help="the command and commit that wrote the table files")
    args = parser.parse_args(argv)
    try:
        records = gather(args.build)
    except (StudyError, diode_bias.DiodeBiasError, KeyError) as error:
        print(f"n1_scan: {error}", file=sys.stderr)
        return 1
    context = {"commit": provenance.commit(), "source": args.source}
    REPORT.write_text(report(records, context))
    print(f"n1_scan: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
