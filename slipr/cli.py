# ------------------------------------------------------------------------------
# slipr/cli.py  Command line of the characteriser
# ------------------------------------------------------------------------------

import argparse
import contextlib
import signal
import sys
from pathlib import Path

from . import (arcs, cache, characterise, corners, files, grids, inversion, jobs, kit, liberty,
               netlist, spice, study, tables)
from .checks import capacitance, diode_bias, disable_delay, holdout, kit_median, mapping, pending, views


class CommandError(ValueError):
    """A command line value that names nothing the project serves."""


# Project errors, printed as one line without a traceback
KNOWN_ERRORS = (
    CommandError,
    cache.CacheError,
    corners.CornerError,
    files.FileError,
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
    study.StudyError,
    inversion.InversionError,
)

# Exit status of a project error, a failed check gives 1
ERROR_STATUS = 2


def _cells(text):
    cells = [c for c in text.replace(",", " ").split() if c]
    planned = ", ".join(arcs.CELLS)
    if not cells:
        raise CommandError(f"--cells {text!r} names no cell, the planned cells are {planned}")
    for cell in cells:
        if cell not in arcs.CELLS:
            raise CommandError(f"cell {cell} has no arc plan, the planned cells are {planned}")
    return cells


def _workers(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a count of one or more")
    return count


# ==============================================================================
# Commands
# ==============================================================================

def cmd_corner(args):
    corner = corners.parse(args.corner)
    print(f"corner {corner.name}: {corner.process}, vdd {corner.vdd:.2f} V, "
          f"iovdd {corner.iovdd:.2f} V, {corner.temp:g} C")
    return 0


def cmd_netlist(args):
    cells = _cells(args.cells)
    subckts = netlist.kit_subckts()

    # Every cell found in the kit netlist before any is written
    for cell in cells:
        netlist.hierarchy(cell, subckts)

    for cell in cells:
        path = netlist.write(cell, Path(args.build) / "netlist", subckts)
        print(f"netlist: wrote {path}")
    return 0


def cmd_lib(args):
    corner = corners.parse(args.corner)
    return lib_corner(corner, _cells(args.cells), Path(args.build), Path(args.pending),
                      args.workers, args.keep)


def read_pending(path):
    """Open-list rows by key, none where the list is missing"""
    return dict(pending.rows(Path(path).read_text())) if Path(path).exists() else {}


def lib_corner(corner, cells, build, pending_path, workers=None, keep=False, counted=True):
    """Characterise, N1, H1 and Liberty of the cells at one corner"""
    listed = read_pending(pending_path)
    reports = build / "reports" / corner.name
    cache = build / "cache"
    status = 0
    summary = []
    with (jobs.counted(study.corner_runs(cells)) if counted else contextlib.nullcontext()):
        for cell in cells:
            data = characterise.characterise(cell, corner, build, workers, keep, cache=cache)
            runs = characterise.runs_report(cell, corner.name, data["budget"])
            files.write_text(reports / f"{cell}.runs.txt", runs)
            print(runs, end="")

            # N1
            problems = diode_bias.failures(data["n1"])
            text = diode_bias.report(cell, corner.name, data["n1"], problems)
            text += diode_bias.left_out_report(cell, corner.name, data.get("left_out", {}), listed)
            files.write_text(reports / f"{cell}.n1.txt", text)
            summary.append(text)
            files.write_text(reports / "n1.txt", "\n".join(summary))
            print(text, end="")
            for line in diode_bias.listing_problems(cell, corner.name, data.get("left_out", {}),
                                                    listed):
                status = 1
                print(f"lib: {line} ({pending_path})", file=sys.stderr)
            if problems:
                status = 1
                drop_library(build, corner, cell)
                print(f"lib: {cell} left out of the library, N1 missed", file=sys.stderr)
                continue

            # H1 before the library is written
            data = holdout.check(cell, corner, build, workers, keep, cache)
            text = holdout.report(cell, corner, data, listed)
            text += characterise.runs_report(f"{cell} H1", corner.name, data["h1"]["budget"])
            files.write_text(reports / f"{cell}.h1.txt", text)
            print(text, end="")
            left_out = data.get("left_out", {})
            for line in (holdout.listing_problems(cell, corner.name, left_out, listed)
                         + diode_bias.stale_rows(cell, corner.name, left_out, listed)):
                status = 1
                print(f"lib: {line} ({pending_path})", file=sys.stderr)
            if data["arcs"]:
                print(f"lib: wrote {write_library(build, corner, cell)}")
            else:
                drop_library(build, corner, cell)
                print(f"lib: {cell} not written, every arc is left out", file=sys.stderr)

            # Library read back against its table file
            if not read_back(build, corner, cell):
                status = 1
    return status


def drop_library(build, corner, cell):
    """Remove a library that an earlier run wrote"""
    (build / "lib" / corner.name / f"{cell}.lib").unlink(missing_ok=True)


def write_library(build, corner, cell):
    """Liberty file of one cell from its table file"""
    return liberty.write_library(tables.load(build / "tables" / corner.name / f"{cell}.json"),
                                 build / "lib" / corner.name / f"{cell}.lib")


def read_back(build, corner, cell):
    """Written arcs present and left-out arcs absent, False on a problem"""
    data = tables.load(build / "tables" / corner.name / f"{cell}.json")
    lines, problems = views.read_back(data, build / "lib" / corner.name / f"{cell}.lib")
    for line in lines:
        print(f"lib: {line}")
    for line in problems:
        print(f"lib: {line}", file=sys.stderr)
    return not problems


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
    return capacitance.main(corner, _cells(args.cells), Path(args.build), args.workers, args.full)


def cmd_d1(args):
    corner = corners.parse(args.corner)
    return disable_delay.main(corner, _cells(args.cells), Path(args.build), args.workers,
                              args.full)


def cmd_y1(args):
    corner = corners.parse(args.corner)
    return mapping.main(corner, _cells(args.cells), Path(args.build))


def cmd_study(args):
    plan = study.read(args.file)
    build = Path(args.build)
    statuses = []

    # Every corner's runs counted against one plan; a corner that can't be
    # characterised is reported and the study goes on with the next
    cells = list(plan.cells)

    def step(name, function, *values):
        """One step's status; a project error is reported and the study goes on"""
        try:
            status = function(*values)
        except KNOWN_ERRORS as error:
            _refuse(f"study {plan.name} {name}: {error}")
            status = ERROR_STATUS
        statuses.append((name, status))
        return status

    built = []
    with jobs.counted(study.planned(plan)):
        for corner in plan.corners:
            if step(f"lib {corner.name}", lib_corner, corner, cells, build, Path(args.pending),
                    args.workers, args.keep, False) != ERROR_STATUS:
                built.append(corner)

    # Checks of the written libraries
    for corner in built:
        if corner.kit_name is not None:
            step(f"k1 {corner.name}", kit_median.main, corner, cells, build)
        if corner == plan.typical:
            step(f"c1 {corner.name}", capacitance.main, corner, cells, build, args.workers, False)
            step(f"d1 {corner.name}", disable_delay.main, corner, cells, build, args.workers, False)
        step(f"views {corner.name}", views.main, corner, cells, build)
        step(f"y1 {corner.name}", mapping.main, corner, cells, build)

    # Temperature inversion and summary
    reports = build / "reports" / plan.name
    step("inversion", inversion.main, [c.name for c in built], cells, build, reports)
    text = study.report(plan, study.cell_rows(plan, built, build), statuses)
    files.write_text(reports / "study.txt", text)
    print(text, end="")
    return 1 if any(status for _, status in statuses) else 0


def cmd_inversion(args):
    plan = study.read(args.file)
    build = Path(args.build)
    return inversion.main([corner.name for corner in plan.corners], list(plan.cells), build,
                          build / "reports" / plan.name)


def cmd_pending(args):
    return pending.main(args.file)


def cmd_cache(args):
    folder = Path(args.build) / "cache"
    if args.sign:
        counts = cache.sign(folder)
        print(f"cache: {counts['signed']} signed, {counts['already']} already signed, "
              f"{counts['aside']} moved aside, in {folder}")
        return 0

    # Counted only, a file that can't be trusted fails the count
    counts = cache.survey(folder)
    print(f"cache: {counts['signed']} signed, {counts['unsigned']} unsigned, "
          f"{counts['untrusted']} not trusted, in {folder}, nothing changed")
    return 1 if counts["unsigned"] or counts["untrusted"] else 0


# ==============================================================================
# Parser
# ==============================================================================

CORNER_HELP = (
    f"operating corner as process_<vdd>V_<iovdd>V_<temp>C, with p for the decimal point "
    f"and m before a temperature below zero, for example {corners.DEFAULT} or "
    f"ss_1p08V_3p00V_m40C, or a kit corner name such as typ_1p2V_3p3V_25C. Process is one of "
    f"{', '.join(corners.PROCESSES)}, vdd {corners.VDD_MIN:.2f} to {corners.VDD_MAX:.2f} V, "
    f"iovdd {corners.IOVDD_MIN:.2f} to {corners.IOVDD_MAX:.2f} V, temperature "
    f"{corners.TEMP_MIN} to {corners.TEMP_MAX} C (default: %(default)s)"
)
CELLS_HELP   = "cells, separated by spaces or commas (default: %(default)s)"
WORKERS_HELP = "worker processes, each running one ngspice run at a time (default: one a core)"

DESCRIPTION = (
    "Characterise the IHP SG13G2 I/O pads (sg13g2_io) with the project's own ngspice runs "
    "and write one Liberty file per cell and corner. A refused corner, cell, worker count, "
    "build folder or kit install ends the command with one line on stderr and exit status 2, "
    "a failed check with status 1. A check with nothing to judge at the corner or cells says "
    "so in one line and ends with status 0. SIGINT ends it with status 130 and SIGTERM with "
    "143, and the runs in progress end with it."
)

# Subcommand, help line and description
COMMANDS = {
    "corner":  ("check a corner name and print its conditions",
                "Print the process, supplies and temperature of a corner, or refuse the corner. "
                "make lib runs it before it writes anything."),
    "netlist": ("write the sign-off netlists",
                "Write each cell's kit hierarchy, with the swapped diode cards, to "
                "<build>/netlist/<cell>.sp."),
    "lib":     ("characterise and write Liberty",
                "Run every table point of each cell in ngspice, check N1, and write "
                "<build>/tables/<corner>/<cell>.json and <build>/lib/<corner>/<cell>.lib, "
                "which is read back against the table file. Progress is printed as runs done "
                "of runs planned over all cells."),
    "write":   ("write Liberty from characterised tables",
                "Write <build>/lib/<corner>/<cell>.lib from the table files that lib wrote."),
    "k1":      ("check K1 against the kit's tables",
                "Median error of delay and transition against the kit's shipped tables, "
                "reported under <build>/reports/<corner>/. At a corner that the kit does not "
                "ship, K1 does not apply and names the shipped corners."),
    "views":   ("check pin names and directions against the kit's views",
                "Compare the written Liberty cells with the kit's Verilog and Liberty views."),
    "c1":      ("check C1, pin capacitance against a second method",
                "Compare pin capacitances with small-signal runs over each pin's swing, on a "
                "fixed sample that holds one core input, sg13g2_IOPadIn's pad and the pad of "
                "one disabled three-state pad. --full compares every pin."),
    "d1":      ("check D1, disable delays against direct runs and the pull fixture",
                "Compare the disable arcs with direct runs and the 1 kohm pull fixture, on a "
                "fixed sample of the first and the last off-grid slew of each cell. --full "
                "runs every off-grid slew."),
    "y1":      ("check Y1, Yosys maps a pad design with the libraries",
                "Map a pad ring design with Yosys on the written libraries and compare areas."),
    "study":   ("characterise a list of corners through the run cache",
                "Run lib, with N1 and H1, at every corner of a study file, then K1 at the kit's "
                "shipped corners, C1 and D1 at its typical corner, views and Y1 at every corner, "
                "and the temperature-inversion report. Runs already in <build>/cache/ are read "
                "back, so a stopped study resumes where it stopped. Progress is printed as runs "
                "done of runs planned over the whole study. The summary goes to "
                "<build>/reports/<study>/study.txt."),
    "inversion": ("write a study's temperature-inversion report from its table files",
                  "Read <build>/tables/<corner>/<cell>.json at every corner and cell of a study "
                  "file and write the temperature-inversion report, "
                  "<build>/reports/<study>/inversion.txt, with one plot per arc. Nothing is run, "
                  "and a corner without a table file of a cell ends the command."),
    "pending": ("print the open items and screen them",
                "Print the open list and check each item's form."),
    "cache":   ("count or sign the run cache's entries",
                "Count the entries of <build>/cache/ that are signed, unsigned and not to be "
                "trusted, and change nothing. With --sign, add the digest of its results to "
                "each entry that has none, leave signed entries alone, and move the entries "
                "not to be trusted to <build>/cache/aside/. Run it while no other command uses "
                "the cache."),
}


class _Parser(argparse.ArgumentParser):
    """Argument errors as one line, like every other refusal"""

    def error(self, message):
        self.exit(ERROR_STATUS, f"slipr: {message}, see {self.prog} --help\n")


def parser():
    top = _Parser(prog="slipr", description=DESCRIPTION)
    top.add_argument("--build", default="build",
                     help="folder that holds every file the commands write (default: %(default)s)")
    sub = top.add_subparsers(dest="command", required=True, metavar="command")

    def command(name, func):
        short, description = COMMANDS[name]
        p = sub.add_parser(name, help=short, description=description)
        p.set_defaults(func=func)
        return p

    def options(p, cells=True, workers=False):
        p.add_argument("--corner", default=corners.DEFAULT, help=CORNER_HELP)
        if cells:
            p.add_argument("--cells", default=" ".join(arcs.CELLS), help=CELLS_HELP)
        if workers:
            p.add_argument("--workers", type=_workers, default=None, help=WORKERS_HELP)

    p = command("corner", cmd_corner)
    options(p, cells=False)

    p = command("netlist", cmd_netlist)
    p.add_argument("--cells", default=" ".join(arcs.CELLS), help=CELLS_HELP)

    p = command("lib", cmd_lib)
    options(p, workers=True)
    p.add_argument("--keep", action="store_true", help="keep run folders of good runs")
    p.add_argument("--pending", default="signoff/pending",
                   help="open list that names left-out arcs (default: %(default)s)")

    options(command("write", cmd_write))
    options(command("k1", cmd_k1))
    options(command("views", cmd_views))
    for name, func, what, sample in (
            ("c1", cmd_c1, "every pin", "one pin of each kind"),
            ("d1", cmd_d1, "every off-grid slew", "the first and the last off-grid slew of each cell")):
        p = command(name, func)
        options(p, workers=True)
        p.add_argument("--full", action="store_true",
                       help=f"run {what} of the built cells (default: the fixed sample, {sample})")
    options(command("y1", cmd_y1))

    p = command("study", cmd_study)
    p.add_argument("--file", default="study/slice_1.toml", help="study file (default: %(default)s)")
    p.add_argument("--workers", type=_workers, default=None, help=WORKERS_HELP)
    p.add_argument("--keep", action="store_true", help="keep run folders of good runs")
    p.add_argument("--pending", default="signoff/pending",
                   help="open list that names left-out arcs (default: %(default)s)")

    p = command("inversion", cmd_inversion)
    p.add_argument("--file", default="study/slice_1.toml", help="study file (default: %(default)s)")

    p = command("pending", cmd_pending)
    p.add_argument("--file", default="signoff/pending", help="open list (default: %(default)s)")

    p = command("cache", cmd_cache)
    p.add_argument("--sign", action="store_true",
                   help="sign the entries stored before the digest and move the entries not "
                        "to be trusted aside (default: count them and change nothing)")
    return top


# Commands that write nothing under the build folder
READ_ONLY = ("corner", "pending")


def _stop(number, frame):
    raise jobs.Stopped(number)


def main(argv=None):
    args = parser().parse_args(argv)
    saved = signal.signal(signal.SIGTERM, _stop)
    try:
        if args.command not in READ_ONLY:
            files.writable_folder(args.build)
        return args.func(args)
    except KNOWN_ERRORS as error:
        return _refuse(str(error))
    except OSError as error:
        return _refuse(_os_error(error))
    except KeyboardInterrupt:
        return _refuse(str(jobs.Stopped(signal.SIGINT)), 128 + signal.SIGINT)
    except jobs.Stopped as stop:
        return _refuse(str(stop), stop.status)
    finally:
        signal.signal(signal.SIGTERM, saved)


def _refuse(text, status=ERROR_STATUS):
    text = " ".join(line.strip() for line in text.splitlines() if line.strip())
    print(f"slipr: {text}", file=sys.stderr)
    return status


def _os_error(error):
    """A failed read or write, with the file it names"""
    if error.filename is None:
        return str(error)
    names = str(error.filename)
    if error.filename2 is not None:
        names += f" to {error.filename2}"
    return f"{names}: {error.strerror or error}"


if __name__ == "__main__":
    sys.exit(main())
