# ------------------------------------------------------------------------------
# tests/test_jobs.py  Process pool, results in order and failures collected
# ------------------------------------------------------------------------------

import io
import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

import process_tree
from slipr import cli, jobs

ROOT = Path(__file__).resolve().parents[1]


def square(job):
    """Square of a job's value, also left in its folder; fails where asked."""
    if job["fail"]:
        raise ValueError(f"value {job['value']} refused")
    result = job["value"] ** 2
    (Path(job["folder"]) / f"{job['name']}.txt").write_text(str(result))
    return result


def job_list(folder, failing):
    return [{"name": f"job{value}", "points": value, "folder": str(folder),
             "value": value, "fail": value in failing} for value in range(1, 7)]


# ==============================================================================
# Pool
# ==============================================================================

def test_results_in_job_order(tmp_path):
    stream = io.StringIO()
    results = jobs.run_all(square, job_list(tmp_path, ()), "test", 2, stream=stream)
    assert results == [1, 4, 9, 16, 25, 36]
    assert stream.getvalue().splitlines()[-1] == "test: 21 of 21 runs done"


@pytest.mark.parametrize("failing", [(2, 5), (6, 1)], ids=["middle", "last and first"])
def test_two_failures_collected(tmp_path, failing):
    stream = io.StringIO()
    with pytest.raises(jobs.JobError) as caught:
        jobs.run_all(square, job_list(tmp_path, failing), "test", 2, stream=stream)
    message = str(caught.value)
    assert message.startswith("2 of 6 decks failed")
    for value in failing:
        assert f"job{value}: value {value} refused" in message
    for value in set(range(1, 7)) - set(failing):
        assert (tmp_path / f"job{value}.txt").read_text() == str(value ** 2)
        assert f"job{value}:" not in message
    assert stream.getvalue().splitlines()[-1] == "test: 21 of 21 runs done"


def test_workers_below_one_fail():
    with pytest.raises(jobs.JobError):
        jobs.workers(0)
    assert jobs.workers(1) == 1


def test_shared_progress_counts_over_calls(tmp_path):
    stream = io.StringIO()
    progress = jobs.Progress(42)
    jobs.run_all(square, job_list(tmp_path, ()), "first", 2, stream=stream, progress=progress)
    jobs.run_all(square, job_list(tmp_path, ()), "second", 2, stream=stream, progress=progress)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 12
    assert lines[5] == "first: 21 of 42 runs done"
    assert lines[-1] == "second: 42 of 42 runs done"
    assert [int(line.split()[1]) for line in lines] == sorted(int(line.split()[1]) for line in lines)


def test_command_counts_over_its_pools(tmp_path):
    stream = io.StringIO()
    with jobs.counted(42) as progress:
        jobs.run_all(square, job_list(tmp_path, ()), "first", 2, stream=stream)
        jobs.run_all(square, job_list(tmp_path, ()), "second", 2, stream=stream)
    assert progress.done == 42
    assert jobs.command_progress is None
    lines = stream.getvalue().splitlines()
    assert lines[5] == "first: 21 of 42 runs done"
    assert lines[-1] == "second: 42 of 42 runs done"

    # Outside the block each pool counts alone again
    jobs.run_all(square, job_list(tmp_path, ()), "third", 2, stream=stream)
    assert stream.getvalue().splitlines()[-1] == "third: 21 of 21 runs done"


def test_given_progress_wins_over_the_commands(tmp_path):
    stream = io.StringIO()
    with jobs.counted(100):
        jobs.run_all(square, job_list(tmp_path, ()), "own", 2, stream=stream,
                     progress=jobs.Progress(30))
    assert stream.getvalue().splitlines()[-1] == "own: 21 of 30 runs done"


def test_command_count_ends_on_an_error(tmp_path):
    with pytest.raises(jobs.JobError):
        with jobs.counted(42):
            jobs.run_all(square, job_list(tmp_path, (3,)), "test", 2, stream=io.StringIO())
    assert jobs.command_progress is None


# ==============================================================================
# Stops
# ==============================================================================

@pytest.mark.parametrize("removed, text", [
    ((),                 "stopped by SIGTERM"),
    (("a",),             "stopped by SIGTERM, 1 unfinished run folder removed"),
    (("a", "b"),         "stopped by SIGTERM, 2 unfinished run folders removed"),
])
def test_stop_message(removed, text):
    stop = jobs.Stopped(signal.SIGTERM, removed)
    assert str(stop) == text
    assert stop.status == 143
    assert jobs.Stopped(signal.SIGINT).status == 130


def test_child_status(tmp_path):
    assert jobs.run_child(["sh", "-c", "exit 3"], cwd=tmp_path) == 3
    assert jobs.run_child(["true"], cwd=tmp_path) == 0


def test_missing_child_tool_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        jobs.run_child([str(tmp_path / "nokit_tool")])


def test_interrupted_child_group_killed(tmp_path):
    # The child starts a grandchild of its group, then waits on it
    seen = []

    def interrupt(number, frame):
        seen.extend(process_tree.working_in(tmp_path))
        raise KeyboardInterrupt

    saved = signal.signal(signal.SIGALRM, interrupt)
    signal.setitimer(signal.ITIMER_REAL, 0.5)
    try:
        with pytest.raises(KeyboardInterrupt):
            jobs.run_child(["sh", "-c", "sleep 60 & wait"], cwd=tmp_path)
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, saved)
    assert len(seen) == 2
    assert process_tree.settled(lambda: process_tree.working_in(tmp_path)) == []


# Pool of three workers, one idle after its run failed and two sleeping
STOPPED_POOL = """
import signal, subprocess, sys
from pathlib import Path
from slipr import jobs

def run(job):
    folder = Path(job["folder"])
    folder.mkdir()
    if job["fail"]:
        raise ValueError("refused")
    return jobs.run_child(["sh", "-c", "echo $PWD >> ../started; exec sleep 60"], cwd=folder)

def stop(number, frame):
    raise jobs.Stopped(number)

signal.signal(signal.SIGTERM, stop)
work = [{"name": f"job{i}", "points": 1, "folder": f"{sys.argv[1]}/job{i}", "fail": i == 0}
        for i in range(3)]
try:
    jobs.run_all(run, work, "test", 3)
except jobs.Stopped as stopped:
    print(stopped, file=sys.stderr)
    sys.exit(stopped.status)
"""


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_stopped_pool_leaves_no_process(tmp_path, number):
    runs = tmp_path / "runs"
    runs.mkdir()
    process = subprocess.Popen([sys.executable, "-c", STOPPED_POOL, str(runs)], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        assert process.stdout.readline() == "test: 1 of 3 runs done\n"
        process_tree.wait_for_lines(runs / "started", 2)
        tree = process_tree.descendants(process.pid)
        sleeping = [pid for pid in tree if process_tree.command(pid) == "sleep 60"]
        assert len(sleeping) == 2

        # SIGTERM as kill sends it, SIGINT to the group as Ctrl-C does
        if number == signal.SIGTERM:
            os.kill(process.pid, number)
        else:
            os.killpg(process.pid, number)
        stdout, stderr = process.communicate(timeout=20)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()

    name = signal.Signals(number).name
    assert process.returncode == 128 + number
    assert stderr == f"stopped by {name}, 2 unfinished run folders removed\n"
    assert process_tree.settled(lambda: process_tree.alive(tree)) == []
    assert process_tree.settled(lambda: process_tree.working_in(tmp_path)) == []
    assert sorted(path.name for path in runs.iterdir()) == ["job0", "started"]


# ==============================================================================
# Run folder lock
# ==============================================================================

def test_second_hold_of_a_cell_folder_fails(tmp_path):
    folder = tmp_path / "runs" / "tt_1p20V_3p30V_25C" / "sg13g2_IOPadIn"
    with jobs.folder_lock(folder):
        with pytest.raises(jobs.JobError, match=f"run folders {folder} are in use"):
            with jobs.folder_lock(folder):
                pass
    with jobs.folder_lock(folder):
        pass


@pytest.mark.parametrize("held", [0, 1])
def test_pool_folders_fail_when_any_is_held(tmp_path, held):
    folders = [tmp_path / "a", tmp_path / "b"]
    with jobs.folder_lock(folders[held]):
        with pytest.raises(jobs.JobError, match=str(folders[held])):
            with jobs.folders_locked(folders):
                pass

    # The other folder is free again after the failure
    with jobs.folder_lock(folders[1 - held]):
        pass


def test_lib_refuses_a_cell_whose_folders_another_command_holds(tmp_path, capsys):
    folder = tmp_path / "runs" / "tt_1p20V_3p30V_25C" / "sg13g2_IOPadIn"
    with jobs.folder_lock(folder):
        status = cli.main(["--build", str(tmp_path), "lib", "--cells", "sg13g2_IOPadIn"])
    assert status == 2
    assert f"run folders {folder} are in use by another command" in capsys.readouterr().err
    assert not folder.exists()
    assert not (tmp_path / "tables").exists()


def test_lock_file_lies_beside_the_run_folders(tmp_path):
    folder = tmp_path / "runs" / "tt_1p20V_3p30V_25C" / "sg13g2_IOPadIn"
    with jobs.folder_lock(folder):
        pass
    assert sorted(p.name for p in folder.parent.iterdir()) == [f"sg13g2_IOPadIn{jobs.LOCK_SUFFIX}"]


@pytest.mark.parametrize("kept", [False, True])
def test_cell_folder_goes_when_its_runs_leave_nothing(tmp_path, kept):
    # A failed run keeps its folder and log, and so the cell's folder
    folder = tmp_path / "runs" / "tt_1p20V_3p30V_25C" / "sg13g2_IOPadIn"
    with jobs.folder_lock(folder):
        run = folder / "pad_to_p2c_combinational_slew0"
        run.mkdir(parents=True)
        if kept:
            (run / "deck.log").write_text("Error: deck failed\n")
        else:
            run.rmdir()
    assert folder.exists() is kept
    assert (run / "deck.log").exists() is kept
