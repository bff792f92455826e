# ------------------------------------------------------------------------------
# slipr/jobs.py  Local process pool for ngspice runs
# ------------------------------------------------------------------------------

import contextlib
import fcntl
import os
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

# Signals that stop a command
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)

# Process groups of the child runs of this process
_children = set()

# Progress over every pool of a command, while the command counts it
command_progress = None


class JobError(RuntimeError):
    """One or more decks of a pool failed."""


class Stopped(BaseException):
    """A command stopped by SIGINT or SIGTERM."""

    def __init__(self, number, removed=()):
        super().__init__(number, tuple(removed))
        self.number  = number
        self.removed = tuple(removed)

    @property
    def status(self):
        """Exit status of a process ended by the signal"""
        return 128 + self.number

    def __str__(self):
        text = f"stopped by {signal.Signals(self.number).name}"
        count = len(self.removed)
        if count:
            text += f", {count} unfinished run {'folder' if count == 1 else 'folders'} removed"
        return text


class Progress:
    """Runs done of runs planned over a whole command."""

    def __init__(self, planned):
        self.planned = planned
        self.done    = 0

    def advance(self, points):
        self.done += points
        return f"{self.done} of {self.planned} runs done"


@contextlib.contextmanager
def counted(planned):
    """Count the runs of every pool in the block against one plan"""
    global command_progress
    saved, command_progress = command_progress, Progress(planned)
    try:
        yield command_progress
    finally:
        command_progress = saved


def workers(requested=None):
    """One worker a core unless asked for fewer."""
    cores = len(os.sched_getaffinity(0))
    if requested is None:
        return cores
    if requested < 1:
        raise JobError(f"workers must be at least 1, not {requested}")
    return requested


# ==============================================================================
# Run folders
# ==============================================================================

LOCK_SUFFIX = ".lock"


@contextlib.contextmanager
def folder_lock(folder):
    """Hold a cell's run folders against a second command"""
    # Two commands on one cell and corner write the same run folders, and
    # each then reads the other's logs as its own, seen as measures missing.
    # The lock file lies beside the folder, which holds run folders only.
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.parent / f"{folder.name}{LOCK_SUFFIX}", "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise JobError(f"run folders {folder} are in use by another command, which "
                           f"characterises the same cell at the same corner in the same "
                           f"build folder") from None
        try:
            yield folder
        finally:
            # Good runs remove their folders, and the cell's goes when empty
            with contextlib.suppress(OSError):
                folder.rmdir()
            fcntl.flock(handle, fcntl.LOCK_UN)


@contextlib.contextmanager
def folders_locked(folders):
    """Hold every cell's run folders of one pool"""
    with contextlib.ExitStack() as stack:
        for folder in sorted({Path(f) for f in folders}):
            stack.enter_context(folder_lock(folder))
        yield


# ==============================================================================
# Child runs
# ==============================================================================

def run_child(command, **options):
    """Run a command in its own process group and return its exit status.

    The group is killed when the caller is interrupted, so a tool and
    anything it starts end with the run.
    """
    child = subprocess.Popen(command, start_new_session=True, **options)
    _children.add(child.pid)
    try:
        return child.wait()
    except BaseException:
        _kill_group(child.pid)
        child.wait()
        raise
    finally:
        _children.discard(child.pid)


def _kill_group(pid):
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def _stop_worker(number, frame):
    """SIGTERM in a worker, its child runs killed first"""
    for pid in list(_children):
        _kill_group(pid)
        try:
            os.waitpid(pid, 0)
        except ChildProcessError:
            pass
    os._exit(128 + number)


def _start_worker():
    # The pool's owner handles Ctrl-C and stops its workers itself. Both
    # signals arrive blocked from the fork and are let through only now.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _stop_worker)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)


# ==============================================================================
# Pool
# ==============================================================================

def run_all(function, jobs, label, workers_count=None, stream=sys.stdout, progress=None):
    """Run function(job) over jobs and return results in job order.

    Each job carries a 'points' count; progress is printed as table
    points done of points planned, over the Progress given, else over
    the command's while it counts one, else over this call. Every
    failure is collected and raised together once all runs have ended.
    """
    if progress is None:
        progress = command_progress
    if progress is None:
        progress = Progress(sum(job["points"] for job in jobs))
    results = [None] * len(jobs)
    failures = []
    count = min(workers(workers_count), max(len(jobs), 1))
    pool = ProcessPoolExecutor(max_workers=count, initializer=_start_worker)
    futures = {}
    try:
        with _signals_blocked():
            futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        waiting = set(futures)
        while waiting:
            finished, waiting = wait(waiting, return_when=FIRST_COMPLETED)
            for future in finished:
                index = futures.pop(future)
                try:
                    results[index] = future.result()
                except Exception as error:
                    failures.append(f"{jobs[index]['name']}: {error}")
                print(f"{label}: {progress.advance(jobs[index]['points'])}", file=stream, flush=True)
    except BaseException as error:
        number = _signal_of(error)
        if number is None:
            _stop(pool)
            raise
        with _signals_held():
            _stop(pool)
            removed = _remove_unfinished(jobs, futures.values())
        raise Stopped(number, removed) from None
    pool.shutdown()
    if failures:
        raise JobError(f"{len(failures)} of {len(jobs)} decks failed:\n  " + "\n  ".join(failures))
    return results


def _signal_of(error):
    if isinstance(error, KeyboardInterrupt):
        return signal.SIGINT
    if isinstance(error, Stopped):
        return error.number
    return None


def _stop(pool):
    """Cancel waiting jobs and end the workers with their child runs"""
    # ProcessPoolExecutor gives no public handle on its workers before Python 3.14
    processes = list((getattr(pool, "_processes", None) or {}).values())
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        if process.is_alive():
            process.terminate()
    for process in processes:
        process.join()
    pool.shutdown(wait=True)


def _remove_unfinished(jobs, indices):
    """Remove the run folders of jobs that had not reported back"""
    removed = []
    for index in sorted(indices):
        folder = jobs[index].get("folder")
        if folder and os.path.lexists(folder):
            shutil.rmtree(folder, ignore_errors=True)
            removed.append(folder)
    return removed


@contextlib.contextmanager
def _signals_blocked():
    """SIGINT and SIGTERM held back while the pool forks its workers"""
    saved = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, saved)


@contextlib.contextmanager
def _signals_held():
    """SIGINT and SIGTERM ignored while a pool is stopped, in the main thread"""
    saved = {}
    if threading.current_thread() is threading.main_thread():
        saved = {number: signal.signal(number, signal.SIG_IGN) for number in STOP_SIGNALS}
    try:
        yield
    finally:
        for number, handler in saved.items():
            signal.signal(number, handler)
