"""A pool of workers for independent ngspice jobs, one folder each."""

import multiprocessing
import os
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait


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


def map_fresh_after(function, jobs: list, needs: list) -> list:
    """As map_fresh, where needs[i] is None or the index of another job whose result job i
    takes as one more argument. Jobs start in list order as workers come free, each one
    that needs a result once that result is in, and the first exception stops the rest."""
    if len(needs) != len(jobs) or any(need is not None and not 0 <= need < len(jobs) or need == index
                                       for index, need in enumerate(needs)):
        raise ValueError("every job needs nothing or the result of another job in the list")
    results, waiting, running = {}, list(range(len(jobs))), {}
    count = min(workers(), max(1, len(jobs)))
    with ProcessPoolExecutor(max_workers=count, max_tasks_per_child=1,
                             mp_context=multiprocessing.get_context("spawn")) as pool:
        while waiting or running:
            for index in [index for index in waiting if needs[index] is None or needs[index] in results]:
                if len(running) >= count:
                    break
                extra = () if needs[index] is None else (results[needs[index]],)
                running[pool.submit(function, *jobs[index], *extra)] = index
                waiting.remove(index)
            if not running:
                raise ValueError("the jobs need each other's results in a circle")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                index = running.pop(future)
                try:
                    results[index] = future.result()
                except BaseException:
                    for other in running:
                        other.cancel()
                    raise
    return [results[index] for index in range(len(jobs))]
