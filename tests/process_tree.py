# ------------------------------------------------------------------------------
# tests/process_tree.py  Processes of a stopped command, read from /proc
# ------------------------------------------------------------------------------

import os
import time
from pathlib import Path

PROC = Path("/proc")

# Polls of a file before a test gives up on it
POLLS  = 400
POLL_S = 0.05


def _stat(pid):
    """State, parent and start time of one process, or None once it is gone"""
    try:
        text = (PROC / str(pid) / "stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    # The command name may hold spaces and brackets, so fields count from its end
    fields = text[text.rindex(")") + 2:].split()
    return fields[0], int(fields[1]), fields[19]


def _pids():
    return [int(entry.name) for entry in PROC.iterdir() if entry.name.isdigit()]


def descendants(pid):
    """Every process under pid, each with its start time"""
    children = {}
    for other in _pids():
        stat = _stat(other)
        if stat:
            children.setdefault(stat[1], []).append((other, stat[2]))
    found, parents = {}, [pid]
    while parents:
        for child, started in children.get(parents.pop(), []):
            found[child] = started
            parents.append(child)
    return found


def alive(processes):
    """Those of the processes that still run, a zombie counted as ended"""
    left = []
    for pid, started in processes.items():
        stat = _stat(pid)
        if stat and stat[2] == started and stat[0] != "Z":
            left.append(pid)
    return left


def command(pid):
    try:
        return (PROC / str(pid) / "cmdline").read_bytes().replace(b"\0", b" ").decode().strip()
    except (FileNotFoundError, ProcessLookupError):
        return ""


def working_in(folder):
    """Live processes whose working folder lies under folder"""
    folder = str(Path(folder).resolve())
    found = []
    for pid in _pids():
        try:
            cwd = os.readlink(PROC / str(pid) / "cwd")
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        stat = _stat(pid)
        if (cwd == folder or cwd.startswith(folder + "/")) and stat and stat[0] != "Z":
            found.append(pid)
    return found


def wait_for_lines(path, count):
    """Lines of a file once it holds count of them"""
    for _ in range(POLLS):
        if path.exists():
            lines = path.read_text().splitlines()
            if len(lines) >= count:
                return lines
        time.sleep(POLL_S)
    raise AssertionError(f"{path} did not reach {count} lines in {POLLS} polls")


def settled(find):
    """What find returns once it returns nothing, or after the last poll"""
    # A killed process leaves the process table a moment after the signal
    for _ in range(POLLS):
        found = find()
        if not found:
            break
        time.sleep(POLL_S)
    return found
