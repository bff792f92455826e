# ------------------------------------------------------------------------------
# slipr/jobs.py  Local process pool for ngspice runs
# ------------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed


class JobError(RuntimeError):
    """One or more decks of a pool failed."""


def workers(requested=None):
    """One worker a core unless asked for fewer."""
    cores = len(os.sched_getaffinity(0))
    if requested is None:
        return cores
    if requested < 1:
        raise JobError(f"workers must be at least 1, not {requested}")
    return requested


def run_all(function, jobs, label, workers_count=None, stream=sys.stdout):
    """Run function(job) over jobs and return results in job order.

    Each job carries a 'points' count; progress is printed as table
    points done of points planned. Every failure is collected and
    raised together once all runs have ended.
    """
    planned = sum(job["points"] for job in jobs)
    done = 0
    results = [None] * len(jobs)
    failures = []
    count = min(workers(workers_count), max(len(jobs), 1))
    with ProcessPoolExecutor(max_workers=count) as pool:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:
                failures.append(f"{jobs[index]['name']}: {error}")
            done += jobs[index]["points"]
            print(f"{label}: {done} of {planned} runs done", file=stream, flush=True)
    if failures:
        raise JobError(f"{len(failures)} of {len(jobs)} decks failed:\n  " + "\n  ".join(failures))
    return results
