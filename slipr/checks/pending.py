# ------------------------------------------------------------------------------
# slipr/checks/pending.py  Open items list, printed and screened
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# Accuracy gates never stand on the open list
ACCURACY = {"reference", "arcs", "k1", "h1", "p1", "p2", "kit_median", "kit-median",
            "holdout", "unseen", "paths", "dcalc"}

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    """A pending row that can't be read."""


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


def accuracy_rows(entries):
    """Rows whose key names an accuracy gate."""
    found = []
    for key, reason in entries:
        parts = {part.lower() for part in re.split(r"[:/]", key)}
        if parts & ACCURACY:
            found.append((key, reason))
    return found


def main(path="signoff/pending"):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"pending list missing: {path}")
    entries = rows(path.read_text())
    print(f"signoff/pending: {len(entries)} open rows")
    for key, reason in entries:
        print(f"  {key:42s} {reason}")
    gates = accuracy_rows(entries)
    for key, _ in gates:
        print(f"pending: accuracy gate {key} stands on the open list", file=sys.stderr)
    return 1 if gates else 0
