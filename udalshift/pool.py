"""Run independent jobs side by side: one ngspice thread each, as many as the CPUs we may use."""

from __future__ import annotations

import os
import zlib

import numpy as np
from joblib import Parallel, delayed


def size() -> int:
    """Pool size: UDALSHIFT_JOBS if set, else the CPUs this process may run on (not the host's)."""
    env = os.environ.get("UDALSHIFT_JOBS")
    if env:
        n = int(env)
        if n < 1:
            raise ValueError(f"UDALSHIFT_JOBS must be at least 1, not {env}")
        return n
    return len(os.sched_getaffinity(0))


def run(fn, jobs: list, n_jobs: int | None = None) -> list:
    """fn(job) for every job, in the order given; an exception in any job is raised."""
    n = n_jobs or size()
    if n == 1 or len(jobs) <= 1:
        return [fn(j) for j in jobs]
    return Parallel(n_jobs=min(n, len(jobs)), prefer="threads")(delayed(fn)(j) for j in jobs)


def seed(root: int, *names) -> np.random.SeedSequence:
    """A seed for one (cell, corner, sample, ...) that does not depend on the order of jobs."""
    words = [root] + [zlib.crc32(str(n).encode()) for n in names]
    return np.random.SeedSequence(words)
