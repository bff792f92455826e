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
    looks = [item for item in data["n1"]["second_look"] if item["deck"].startswith(f"{ARC} ")]
    return True, None, looks


def record(corner_name, data, where):
    """One corner's row of figures"""
    written, figures, looks = arc_looks(data, where)
    scanned = [item for item in looks if item.get("scan") is not None]
    if len(scanned) > 1:
        raise StudyError(f"{where}: {len(scanned)} decks of {ARC} took a scan, the study reads one")
    out = {"corner": corner_name, "written": written, "looks": len(looks),
           "bias_v": None if figures is None else figures.get("judged_v"),
           "share": None if figures is None else figures.get("share"),
           "deck": None, "points": [], "growth": None, "scaled": None, "verdict": None}
    if not scanned:
        return out
    item = scanned[0]["scan"]
    out["deck"], out["verdict"] = item["deck"], item["verdict"]
    for point in item["points"][1:]:
        largest = point["largest"]
        out["points"].append(None if point["failure"] is not None else largest["move_s"])
    out["reference"] = item["points"][0]["failure"] is None
    growth = [d["grown"] for row in item["values"] for d in row["decades"]]
    if growth:
        out["growth"] = (min(growth), max(growth))
    if item["scaled"] is not None:
        out["scaled"] = item["scaled"]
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
        rows.append(record(corner.name, data, str(path)))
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
            "none" if r["bias_v"] is None else f"{r['bias_v'] * 1e3:.0f}",
            "none" if r["share"] is None else f"{100 * r['share']:.3e}",
            *[_move(p) for p in points],
            growth, scaled, r["verdict"] or "no scan", "yes" if r["written"] else "no",
        ])
    return out


def report(records, context):
    heads = ["corner", "bias mV", "share %"] + [f"tt/{d:g} ps" for d in scan.DIVISORS] + \
        ["growth a decade", "scaled move ps", "scan", "written"]
    written = [r["corner"] for r in records if r["written"]]
    verdicts = {}
    for r in records:
        verdicts.setdefault(r["verdict"] or "no scan", []).append(r["corner"])
    lines = [
        "# N1 transit-time scan of sg13g2_IOPadInOut30mA's pad to p2c arc",
        "",
        "## 1. Run",
        "",
        f"This report was written by `{COMMAND}` at {context['commit']} from the table files of "
        f"the {len(records)} corners of `study/slice.toml`. The table files were written by "
        f"{context['source']}.",
        "",
        "## 2. Figures",
        "",
        "Each row gives the N1 figures of the arc at one corner. The bias is the largest forward "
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
        f"The arc is written at {len(written)} of {len(records)} corners"
        + (f" ({', '.join(written)})." if written else "."),
    ]
    for verdict, names in sorted(verdicts.items()):
        lines.append(f"The scan ends as '{verdict}' at {len(names)} corners.")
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
