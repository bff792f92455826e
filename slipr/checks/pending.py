# ------------------------------------------------------------------------------
# slipr/checks/pending.py  Open items list, printed and screened
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from .. import corners
from . import diode_bias, holdout

NOT_BUILT = "not built yet"

# ==============================================================================
# Accuracy gates and the files that build them
# ==============================================================================

# Gate words inside key parts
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

# Gate codes as whole tokens
# A token match keeps pin p2c from reading as P2. D1 and the path checks
# name the files they will be built under, and P2 shares P1's file since
# it runs report_dcalc inside the path flow.
CODES = {
    "k1": "slipr/checks/kit_median.py",
    "h1": "slipr/checks/holdout.py",
    "d1": "slipr/checks/disable_delay.py",
    "c1": "slipr/checks/capacitance.py",
    "p1": "slipr/checks/paths.py",
    "p2": "slipr/checks/paths.py",
    "n1": "slipr/checks/diode_bias.py",
}

# Signoff items with stand-in checks
TOOL_ITEMS = {
    "reference": "K1",
}

# Arcs left out of one corner's library on N1 or H1, by cell, corner and arc
ARC_ROW  = re.compile(r"^slipr:arc:\S*/")
LEFT_OUT = re.compile(r"^slipr:arc:[^/\s]+/[^/\s]+/[^/\s]+$")

# held-out also held_out or heldout
_WORD_PATTERNS = {word: re.compile(re.escape(word).replace(r"\-", "[-_]?"), re.IGNORECASE)
                  for word in WORDS}

# Key and reason
_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    """Unreadable pending row"""


# ==============================================================================
# Rows
# ==============================================================================

def rows(text):
    """Key and reason each row"""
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
    """Gate words and their builders"""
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
    """Why a row can't stand"""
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
    if ARC_ROW.match(key) and not LEFT_OUT.match(key):
        return "an arc row names no cell, corner and arc as slipr:arc:<cell>/<corner>/<arc>"
    if LEFT_OUT.match(key):
        try:
            corners.parse(key.split("/")[1])
        except corners.CornerError as error:
            return f"an arc row names no corner: {error}"
        if not (diode_bias.listed_figures(reason) or holdout.listed_figures(reason)):
            return "an arc left out of a library and the reason states no measured N1 or H1 figure"
    return None


def tool_row(found, reason):
    """Tool row naming its check"""
    if not reason.startswith("tool:") or set(found) - set(TOOL_ITEMS):
        return False
    return all(re.search(rf"\b{TOOL_ITEMS[word]}\b", reason) for word in found)


def accuracy_rows(entries, root):
    """Accuracy gates that can't stand"""
    return [(key, reason) for key, reason in entries if problem(key, reason, root) is not None]


def main(path="signoff/pending"):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"pending list missing: {path}")

    # Checkout above signoff/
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
