# ------------------------------------------------------------------------------
# slipr/provenance.py  Commit and ngspice version of a study run
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
WATCHED  = ("slipr", "study")

_VERSION = re.compile(r"ngspice-(\S+)")


class ProvenanceError(RuntimeError):
    """A commit or tool version that can't be read."""


def git(*args):
    """Output of one git command in the checkout"""
    try:
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ProvenanceError(f"git can't be run: {error}") from error
    if done.returncode != 0:
        raise ProvenanceError(f"git {' '.join(args)} exited with {done.returncode}: "
                              f"{done.stderr.strip()}")
    return done.stdout


def commit():
    """Short hash of the checked-out commit"""
    return git("rev-parse", "--short", "HEAD").strip()


def changed(paths=WATCHED):
    """Files under the watched folders that differ from the commit"""
    status = git("status", "--porcelain", "--untracked-files=all", "--", *paths)
    return sorted(line[3:] for line in status.splitlines() if line.strip())


def ngspice_version(banner=None):
    """Version that ngspice prints, from its banner or from a run of it"""
    if banner is None:
        try:
            banner = subprocess.run(["ngspice", "--version"], capture_output=True,
                                    text=True).stdout
        except OSError as error:
            raise ProvenanceError(f"ngspice can't be run: {error}") from error
    found = _VERSION.search(banner)
    if not found:
        raise ProvenanceError("ngspice --version printed no version")
    return found.group(1)
