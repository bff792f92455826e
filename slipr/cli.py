# ------------------------------------------------------------------------------
# slipr/cli.py  Command line of the characteriser
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import arcs, characterise, corners, grids, jobs, kit, liberty, netlist, spice, tables
from .checks import capacitance, diode_bias, disable_delay, holdout, kit_median, mapping, pending, views

# Project errors, printed as one line without a traceback
KNOWN_ERRORS = (
    corners.CornerError,
    jobs.JobError,
    kit.KitError,
    tables.TableError,
    grids.GridError,
    holdout.HoldoutError,
    netlist.NetlistError,
    spice.SpiceError,
    pending.PendingError,
    capacitance.CapacitanceCheckError,
    disable_delay.DisableDelayError,
    diode_bias.DiodeBiasError,
    kit_median.KitMedianError,
    mapping.MappingError,
    mapping.StatError,
    views.ViewError,
)

# Exit status of a project error, a failed check gives 1
ERROR_STATUS = 2


def _cells(text):
    cells = [c for c in text.replace(",", " ").split() if c]
    for cell in cells:
        if cell not in arcs.CELLS:
            raise SystemExit(f"slipr: no arc plan for {cell}; planned cells are {', '.join(arcs.CELLS)}")
    return cells


def _workers(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a count of one or more")
    return count


def cmd_netlist(args):
    for cell in _cells(args.cells):
        path = netlist.write(cell, Path(args.build) / "netlist")
        print(f"netlist: wrote {path}")
    return 0


def cmd_lib(args):
    corner = corners.parse(args.corner)
    listed = dict(pending.rows(Path(args.pending).read_text())) \
        if Path(args.pending).exists() else {}
    build = Path(args.build)
    status = 0
    reports = build / "reports" / corner.name
    reports.mkdir(parents=True, exist_ok=True)
    summary = []
    for cell in _cells(args.cells):
        data = characterise.characterise(cell, corner, build, args.workers, args.keep)
        runs = characterise.runs_report(cell, corner.name, data["budget"])
        (reports / f"{cell}.runs.txt").write_text(runs)
        print(runs, end="")
        problems = diode_bias.failures(data["n1"])
        text = diode_bias.report(cell, corner.name, data["n1"], problems)
        text += diode_bias.left_out_report(cell, data.get("left_out", {}), listed)
        (reports / f"{cell}.n1.txt").write_text(text)
        summary.append(text)
        (reports / "n1.txt").write_text("\n".join(summary))
        print(text, end="")
        for line in diode_bias.listing_problems(cell, data.get("left_out", {}), listed):
            status = 1
            print(f"lib: {line} ({args.pending})", file=sys.stderr)
        if problems:
            status = 1
            print(f"lib: {cell} left out of the library, N1 missed", file=sys.stderr)
            continue
        print(f"lib: wrote {write_library(build, corner, cell)}")
    return status


def write_library(build, corner, cell):
    """Liberty file of one cell from its table file"""
    return liberty.write_library(tables.load(build / "tables" / corner.name / f"{cell}.json"),
                                 build / "lib" / corner.name / f"{cell}.lib")


def cmd_write(args):
    corner = corners.parse(args.corner)
    for cell in _cells(args.cells):
        print(f"write: wrote {write_library(Path(args.build), corner, cell)}")
    return 0


def cmd_k1(args):
    corner = corners.parse(args.corner)
    return kit_median.main(corner, _cells(args.cells), Path(args.build))


def cmd_views(args):
    corner = corners.parse(args.corner)
    return views.main(corner, _cells(args.cells), Path(args.build))


def cmd_c1(args):
    corner = corners.parse(args.corner)
    return capacitance.main(corner, _cells(args.cells), Path(args.build), args.workers)


def cmd_d1(args):
    corner = corners.parse(args.corner)
    return disable_delay.main(corner, _cells(args.cells), Path(args.build), args.workers)


def cmd_y1(args):
    corner = corners.parse(args.corner)
    return mapping.main(corner, _cells(args.cells), Path(args.build))


def cmd_pending(args):
    return pending.main(args.file)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slipr")
    parser.add_argument("--build", default="build")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("netlist", help="write the sign-off netlists")
    p.add_argument("--cells", default=" ".join(arcs.CELLS))
    p.set_defaults(func=cmd_netlist)

    p = sub.add_parser("lib", help="characterise and write Liberty")
    p.add_argument("--corner", default=corners.DEFAULT)
    p.add_argument("--cells", default=" ".join(arcs.CELLS))
    p.add_argument("--workers", type=_workers, default=None)
    p.add_argument("--keep", action="store_true", help="keep run folders of good runs")
    p.add_argument("--pending", default="signoff/pending", help="open list that names left-out arcs")
    p.set_defaults(func=cmd_lib)

    p = sub.add_parser("write", help="write Liberty from characterised tables")
    p.add_argument("--corner", default=corners.DEFAULT)
    p.add_argument("--cells", default=" ".join(arcs.CELLS))
    p.set_defaults(func=cmd_write)

    p = sub.add_parser("k1", help="check K1 against the kit's tables")
    p.add_argument("--corner", default=corners.DEFAULT)
    p.add_argument("--cells", default=" ".join(arcs.CELLS))
    p.set_defaults(func=cmd_k1)

    p = sub.add_parser("views", help="check pin names and directions against the kit's views")
    p.add_argument("--corner", default=corners.DEFAULT)
    p.add_argument("--cells", default=" ".join(arcs.CELLS))
    p.set_defaults(func=cmd_views)

    p = sub.add_parser("c1", help="check C1, pin capacitance against a second method")
    p.add_argument("--corner", default=corners.DEFAULT)
    p.add_argument("--cells", default=" ".join(arcs.CELLS))
    p.add_argument("--workers", type=_workers, default=None)
    p.set_defaults(func=cmd_c1)

    p = sub.add_parser("d1", help="check D1, disable delays against direct runs and the pull fixture")
    p.add_argument("--corner", default=corners.DEFAULT)
    p.add_argument("--cells", default=" ".join(arcs.CELLS))
    p.add_argument("--workers", type=_workers, default=None)
    p.set_defaults(func=cmd_d1)

    p = sub.add_parser("y1", help="check Y1, Yosys maps a pad design with the libraries")
    p.add_argument("--corner", default=corners.DEFAULT)
    p.add_argument("--cells", default=" ".join(arcs.CELLS))
    p.set_defaults(func=cmd_y1)

    p = sub.add_parser("pending", help="print the open items and screen them")
    p.add_argument("--file", default="signoff/pending")
    p.set_defaults(func=cmd_pending)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except KNOWN_ERRORS as error:
        text = " ".join(line.strip() for line in str(error).splitlines() if line.strip())
        print(f"slipr: {text}", file=sys.stderr)
        return ERROR_STATUS


if __name__ == "__main__":
    sys.exit(main())
