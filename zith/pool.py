"""Independent jobs run at once: tool runs (ngspice, kit DRC) that each have a run folder of their own.

    results = in_parallel(run_drc, [(gds, name, folder, 1), ...])    # one per core, results in order
"""
import os
from concurrent.futures import ThreadPoolExecutor


def cores() -> int:
    """The cores this process may run on: as many tool runs at once as a run that has the machine."""
    return max(1, len(os.sched_getaffinity(0)))


def in_parallel(function, jobs: list, workers: int = None) -> list:
    """function(*job) for each job, `workers` (default: cores()) at once; results in job order."""
    with ThreadPoolExecutor(max_workers=max(1, workers or cores())) as pool:
        return list(pool.map(lambda job: function(*job), jobs))
