"""Runs in parallel: one ngspice process per worker, each run in its own folder.

The executor follows the concurrent.futures interface, so a dask.distributed Client can stand in.
Several threads may call map at once (the timing checks search their tables side by side): a
semaphore holds the ngspice processes to the pool's job count and a lock keeps its counters whole.
"""
from concurrent.futures import ThreadPoolExecutor, as_completed
import os
import re
import sys
import threading
import time

from . import spice


class JobsError(ValueError):
    pass


def job_count(value, name):
    """A count of ngspice processes at once: a whole number, 1 or more."""
    try:
        count = int(value)
    except (TypeError, ValueError):
        raise JobsError(f"{name} {value!r} is not a whole number of processes") from None
    if count < 1:
        raise JobsError(f"{name} {count} is below 1; give the number of processes to run at once")
    return count


def workers():
    """BELOWRAIL_JOBS, else the processors this process may run on.

    os.cpu_count() counts the machine's processors, which taskset does not narrow.
    """
    text = os.environ.get("BELOWRAIL_JOBS")
    if text:
        return job_count(text, "BELOWRAIL_JOBS")
    return len(os.sched_getaffinity(0))


_INSTANCE = re.compile(r"^\s*x\S*\s", re.I | re.M)


def dut_count(deck):
    """Subcircuit instances in a deck: the cost unit is one DUT-transient, linear in the copies."""
    return len(_INSTANCE.findall(deck))


def _timed(deck, folder, slots):
    with slots:
        start = time.monotonic()
        values = spice.run(deck, folder)
        return values, time.monotonic() - start


class Pool:
    """Runs (label, deck, folder) jobs and keeps the count, DUT-transients and core-seconds of what it ran."""

    def __init__(self, jobs=None, stream=sys.stdout):
        self.jobs = workers() if jobs is None else job_count(jobs, "jobs")
        self.stream = stream
        self.runs = 0
        self.core_seconds = 0.0
        self.dut_transients = 0
        self._slots = threading.BoundedSemaphore(self.jobs)
        self._lock = threading.Lock()

    def map(self, runs, title=""):
        runs = list(runs)
        results = [None] * len(runs)
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = {executor.submit(_timed, deck, folder, self._slots): number
                       for number, (label, deck, folder) in enumerate(runs)}
            try:
                for done, future in enumerate(as_completed(futures), 1):
                    number = futures[future]
                    results[number], seconds = future.result()
                    with self._lock:
                        self.runs += 1
                        self.core_seconds += seconds
                        self.dut_transients += dut_count(runs[number][1])
                    print(f"[{done}/{len(runs)}] {title} {runs[number][0]} {seconds:.1f} s",
                          file=self.stream, flush=True)
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
        return results
