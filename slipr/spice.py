# ------------------------------------------------------------------------------
# slipr/spice.py  ngspice run folders, decks and log parsing
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from . import jobs, kit

DECKS = Path(__file__).parent / "decks"

# Log line patterns
_RESULT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)(?:\s|$)", re.I)
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.I)
_TIMESTEP = re.compile(r"timestep too small", re.I)
_STOPPED  = re.compile(r"condition met: stop", re.I)

# ngspice goes on to its next operating-point method after each of these,
# and a run whose last method fails reports its own error or lacks measures
_STEPPING = re.compile(r"^warning: (dynamic gmin|true gmin|source) stepping failed$", re.I)
_MEASURE = re.compile(r"\bmeas(ure)?\b.*\b(failed|out of interval)\b", re.I)
_FAILURE = (
    re.compile(r"\berror\b", re.I),
    re.compile(r"\bfailed\b", re.I),
    _TIMESTEP,
    re.compile(r"singular matrix", re.I),
    re.compile(r"\baborted\b", re.I),
    _STOPPED,
    re.compile(r"\bnan\b", re.I),
)


class SpiceError(RuntimeError):
    """Failed run or missing measure"""

    def __init__(self, folder, reason, missing=False, timestep=False, attempts=(), stopped=False):
        super().__init__(f"{reason} (run folder {folder})")
        self.folder   = folder
        self.reason   = reason
        self.missing  = missing
        self.timestep = timestep
        self.attempts = list(attempts)
        self.stopped  = stopped

    def __reduce__(self):
        return (SpiceError, (self.folder, self.reason, self.missing, self.timestep, self.attempts,
                             self.stopped))


def template(name):
    """Template of one deck"""
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise FileNotFoundError(f"deck template missing: {path}")
    return Template(path.read_text())


def render(name, **values):
    """Deck text, every value given"""
    return template(name).substitute(**values)


def number(value):
    """Plain exponent form"""
    return f"{float(value):.6e}"


def parse_log(text):
    """Results and failure lines"""
    results = {}
    failures = []
    measures = []
    for line in text.splitlines():
        if _MEASURE.search(line):
            measures.append(line.strip())
            continue
        if _STEPPING.match(line.strip()):
            continue
        if any(p.search(line) for p in _FAILURE):
            failures.append(line.strip())
            continue
        match = _RESULT.match(line)
        if match:
            if not _NUMBER.fullmatch(match.group(2)):
                failures.append(f"garbled number: {line.strip()}")
                continue
            results[match.group(1).lower()] = float(match.group(2))
    return results, failures, measures


def data_rows(text):
    """Numbers of each line of a wrdata file, an unparsed line raised as ValueError"""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise ValueError(line.strip()) from None
    return rows


def read_data(folder, read):
    """Data file texts of a run"""
    names = (read,) if isinstance(read, str) else tuple(read)
    if not names:
        raise ValueError("no data file named to read")
    texts = []
    for name in names:
        path = Path(folder) / name
        if not path.is_file():
            raise SpiceError(folder, f"data file missing: {name}")
        texts.append(path.read_text(errors="replace"))
    return texts[0] if isinstance(read, str) else tuple(texts)


def run(folder, deck, files, required, keep=False, read=None):
    """One deck in its own folder"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    # Kit and one thread
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")

    # Own process group, killed with the worker when the command stops. A
    # block-buffered stdout let ngspice's notes on stderr land inside a
    # result line, so stdout is flushed a line at a time
    with open(folder / "deck.log", "w") as log:
        returncode = jobs.run_child(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    # Log verdict
    text = (folder / "deck.log").read_text(errors="replace")
    results, failures, measures = parse_log(text)
    if failures:
        timestep = any(_TIMESTEP.search(line) for line in failures)
        stopped = any(_STOPPED.search(line) for line in failures)
        raise SpiceError(folder, f"ngspice reported in deck.log: {failures[0]}", timestep=timestep,
                         stopped=stopped)
    if returncode != 0:
        raise SpiceError(folder, f"ngspice exited with {returncode}")
    missing = [name for name in required if name.lower() not in results]

    # A failed measure counts as missing, so run_job retries it with a longer window
    if measures:
        raise SpiceError(folder, f"measure failed: {measures[0]}", missing=True)
    if missing:
        raise SpiceError(folder, f"measurements missing from log: {', '.join(missing[:4])}",
                         missing=True)

    # Data files the deck wrote
    if read is not None:
        results["_file"] = read_data(folder, read)
    if not keep:
        shutil.rmtree(folder)
    return results
