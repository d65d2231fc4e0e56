from __future__ import annotations

import os
import re
import zlib

import numpy as np
from joblib import Parallel, delayed

from .errors import KitError


def size() -> int:
    """Pool size: UDALSHIFT_JOBS if set, else the CPUs this process may run on (not the host's)."""
    env = os.environ.get("UDALSHIFT_JOBS")
    if env is not None:
        # A set but empty variable is taken as a mistake (an unexpanded make variable, say), not
        # as unset, because it would otherwise quietly give every CPU to the pool.
        if not re.fullmatch(r"[0-9]+", env) or int(env) < 1:
            raise KitError(f"UDALSHIFT_JOBS must be a whole number of at least 1, not {env!r}")
        return int(env)
    if not hasattr(os, "sched_getaffinity"):
        raise KitError("this platform does not tell the CPUs a process may use: set UDALSHIFT_JOBS")
    return len(os.sched_getaffinity(0))


def run(fn, jobs: list, n_jobs: int | None = None) -> list:
    """fn(job) for every job, in the order given; an exception in any job is raised."""
    if n_jobs is None:
        n = size()
    elif isinstance(n_jobs, bool) or not isinstance(n_jobs, int) or n_jobs < 1:
        raise ValueError(f"n_jobs must be a whole number of at least 1, not {n_jobs!r}")
    else:
        n = n_jobs
    if n == 1 or len(jobs) <= 1:
        return [fn(j) for j in jobs]
    return Parallel(n_jobs=min(n, len(jobs)), prefer="threads")(delayed(fn)(j) for j in jobs)


def seed(root: int, *names) -> np.random.SeedSequence:
    """A seed for one (cell, corner, sample, ...) that does not depend on the order of jobs."""
    words = [root] + [zlib.crc32(str(n).encode()) for n in names]
    return np.random.SeedSequence(words)
