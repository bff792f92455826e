# ------------------------------------------------------------------------------
# slipr/checks/pending.py  Open items list, printed and screened
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from . import diode_bias

NOT_BUILT = "not built yet"

# ==============================================================================
# Accuracy gates and the files that build them
# ==============================================================================

# Gate words found inside a key part, case-insensitive
WORDS = {
    "median":    "slipr/checks/kit_median.py",
    "held-out":  "signoff/surrogate.toml",
    "holdout":   "slipr/checks/holdout.py",
    "off-grid":  "slipr/checks/holdout.py",
    "unseen":    "signoff/surrogate.toml",
    "path":      "signoff/path.toml",
    "dcalc":     "signoff/path.toml",
    "reference": None,
    "arcs":      None,
}

# Gate codes matched only as whole tokens of a part, so pin p2c is not P2
# D1 and the path checks take the file names they will be built under.
# P2 runs report_dcalc inside the path flow, so it shares P1's file.
CODES = {
    "k1": "slipr/checks/kit_median.py",
    "h1": "slipr/checks/holdout.py",
    "d1": "slipr/checks/disable_delay.py",
    "c1": "slipr/checks/capacitance.py",
    "p1": "slipr/checks/paths.py",
    "p2": "slipr/checks/paths.py",
    "n1": "slipr/checks/diode_bias.py",
}

# signoff items that the tool can't serve for the pads, with the own check
# that stands in; such a row starts 'tool:' and names that check
TOOL_ITEMS = {
    "reference": "K1",
}

# Arcs left out of a library on an N1 miss
LEFT_OUT = re.compile(r"^slipr:arc:[^/\s]+/\S+$")

# held-out and off-grid also as held_out, heldout, off_grid, offgrid
_WORD_PATTERNS = {word: re.compile(re.escape(word).replace(r"\-", "[-_]?"), re.IGNORECASE)
                  for word in WORDS}

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    """A pending row that can't be read."""


# ==============================================================================
# Rows
# ==============================================================================

def rows(text):
    """Key and reason of each row; comments and blank lines skipped."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if not match or ":" not in match.group(1):
            raise PendingError(f"pending line {number} has no key and reason: {line.strip()}")
        out.append((match.group(1), match.group(2).strip()))
    return out


# ==============================================================================
# Screen
# ==============================================================================

def gate_words(key):
    """Gate words and codes that a key holds, with the file that builds each."""
    found = {}
    for part in re.split(r"[:/]", key):
        for word, pattern in _WORD_PATTERNS.items():
            if pattern.search(part):
                found[word] = WORDS[word]
        for token in re.split(r"[^0-9a-z]+", part.lower()):
            if token in CODES:
                found[token] = CODES[token]
    return found


def problem(key, reason, root):
    """Why a row may not stand on the list, or None."""
    found = gate_words(key)
    if found and tool_row(found, reason):
        return None
    for word, builder in sorted(found.items()):
        if builder is None:
            return f"gate word {word} names a signoff item, which is always built"
        if (Path(root) / builder).exists():
            return f"gate word {word} names a built gate, {builder} exists"
        if not reason.startswith(NOT_BUILT):
            return f"gate word {word} and the reason does not start with '{NOT_BUILT}'"
    if LEFT_OUT.match(key) and not diode_bias.listed_figures(reason):
        return "an arc left out of a library and the reason states no measured N1 figure"
    return None


def tool_row(found, reason):
    """A 'tool:' row of a signoff item that names the check standing in"""
    if not reason.startswith("tool:") or set(found) - set(TOOL_ITEMS):
        return False
    return all(re.search(rf"\b{TOOL_ITEMS[word]}\b", reason) for word in found)


def accuracy_rows(entries, root):
    """Rows that hold an accuracy gate which may not stand on the list."""
    return [(key, reason) for key, reason in entries if problem(key, reason, root) is not None]


def main(path="signoff/pending"):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"pending list missing: {path}")

    # The list lives in signoff/ of the checkout it screens
    if path.resolve().parent.name != "signoff":
        raise PendingError(f"pending list is not in a signoff folder of a checkout: {path}")
    root = path.resolve().parent.parent

    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise PendingError(f"pending list is not text: {path}") from error
    entries = rows(text)
    print(f"signoff/pending: {len(entries)} open rows")
    for key, reason in entries:
        print(f"  {key:42s} {reason}")

    gates = accuracy_rows(entries, root)
    for key, reason in gates:
        why = problem(key, reason, root)
        print(f"pending: accuracy gate {key} stands on the open list, {why}", file=sys.stderr)
    return 1 if gates else 0
