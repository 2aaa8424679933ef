"""A pool of workers for independent ngspice jobs, one folder each."""

import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor


def workers() -> int:
    text = os.environ.get("SENSLICE_JOBS")
    if text is None:
        # the cores this process may run on, which taskset or a container can narrow
        return len(os.sched_getaffinity(0)) or 1
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"SENSLICE_JOBS must be a whole number, not '{text}'") from None
    if count < 1:
        raise ValueError(f"SENSLICE_JOBS must be at least 1, not {count}")
    return count


def map_fresh(function, jobs: list) -> list:
    """Run function(*job) for every job, each in a new process because one process holds
    one session of ngspice's shared library, and return the results in job order. The
    first exception that a job raises is raised here."""
    with ProcessPoolExecutor(max_workers=min(workers(), max(1, len(jobs))), max_tasks_per_child=1,
                             mp_context=multiprocessing.get_context("spawn")) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]
