# ------------------------------------------------------------------------------
# tests/test_jobs.py  Process pool, results in order and failures collected
# ------------------------------------------------------------------------------

import io
from pathlib import Path

import pytest

from slipr import jobs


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
