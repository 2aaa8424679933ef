import os

import pytest

import second_runs


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    # the cores that this process may run on, which taskset or a container can narrow
    return len(os.sched_getaffinity(0))


def pytest_configure(config):
    # The ngspice pools that tests start take the cores of this process, so an xdist
    # worker gives them its own share to avoid running more jobs than there are cores.
    workers = os.environ.get("PYTEST_XDIST_WORKER_COUNT")
    if workers and "SENSLICE_JOBS" not in os.environ:
        os.environ["SENSLICE_JOBS"] = str(max(1, len(os.sched_getaffinity(0)) // int(workers)))


@pytest.fixture(scope="session", autouse=True)
def second_runs_folder(tmp_path_factory):
    # The second runs are cached for the whole session and read their waveforms back
    # from their folders, so every pytest process, and each xdist worker, has its own.
    second_runs.RUNS = tmp_path_factory.mktemp("second_runs")
