# ------------------------------------------------------------------------------
# slipr/checks/scope.py  One line for a check with nothing to judge
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from ..files import write_text


def spoken(names):
    """Names joined by commas and a last and"""
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return f"{', '.join(names[:-1])} and {names[-1]}"


class NotApplied(int):
    """Exit status 0 of a check with nothing to judge, as a summary tells it"""


def not_applied(check, corner, reason, build):
    """The check's report and output as one line, and status 0"""
    # The line replaces the check's earlier report at the corner, which
    # judged other cells
    line = f"{check} {corner.name} does not apply, {reason}\n"
    write_text(Path(build) / "reports" / corner.name / f"{check.lower()}.txt", line)
    sys.stdout.write(line)
    return NotApplied(0)
