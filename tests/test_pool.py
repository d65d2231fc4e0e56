import os
import subprocess
import sys
from pathlib import Path

import pytest

from udalshift import pool
from udalshift.errors import KitError

ROOT = Path(pool.__file__).resolve().parent.parent
JOBS = [("DFFHQNx2_ASAP7_75t_L", corner, k) for corner in ("tt_25c", "eol_125c") for k in range(3)]


# POOL SIZE

def test_size_follows_affinity(monkeypatch):
    monkeypatch.delenv("UDALSHIFT_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5})
    assert pool.size() == 3


def test_size_without_affinity_fails(monkeypatch):
    monkeypatch.delenv("UDALSHIFT_JOBS", raising=False)
    monkeypatch.delattr(os, "sched_getaffinity")
    with pytest.raises(KitError, match="UDALSHIFT_JOBS"):
        pool.size()


@pytest.mark.parametrize("value, size", [("1", 1), ("3", 3), ("5", 5)])
def test_size_follows_udalshift_jobs(monkeypatch, value, size):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5})
    monkeypatch.setenv("UDALSHIFT_JOBS", value)
    assert pool.size() == size


@pytest.mark.parametrize("value", ["0", "-2", "abc", "2.5", "", " ", "+3", "3 "])
def test_udalshift_jobs_not_a_whole_number_of_at_least_one_fails(monkeypatch, value):
    """An empty UDALSHIFT_JOBS is an error, not unset."""
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5})
    monkeypatch.setenv("UDALSHIFT_JOBS", value)
    with pytest.raises(KitError) as caught:
        pool.size()
    assert str(caught.value).startswith("UDALSHIFT_JOBS ")
    assert repr(value) in str(caught.value)


# RUN

def test_run_keeps_the_order_of_jobs():
    assert pool.run(lambda x: x * x, list(range(7)), n_jobs=3) == [x * x for x in range(7)]
    assert pool.run(lambda x: x * x, list(range(7)), n_jobs=1) == [x * x for x in range(7)]


def test_run_raises_the_exception_of_a_job():
    def job(x):
        if x == 4:
            raise RuntimeError("job 4")
        return x

    with pytest.raises(RuntimeError, match="job 4"):
        pool.run(job, list(range(6)), n_jobs=2)


@pytest.mark.parametrize("n_jobs", [0, -1, True, 2.5])
def test_run_with_a_bad_pool_size_fails(n_jobs):
    with pytest.raises(ValueError, match="n_jobs"):
        pool.run(lambda x: x, [1, 2], n_jobs=n_jobs)


def test_run_reads_udalshift_jobs(monkeypatch):
    monkeypatch.setenv("UDALSHIFT_JOBS", "abc")
    with pytest.raises(KitError, match="UDALSHIFT_JOBS"):
        pool.run(lambda x: x, [1, 2])


# SEEDS

def states(jobs) -> dict:
    return {job: list(pool.seed(7, *job).generate_state(4)) for job in jobs}


def test_seed_does_not_depend_on_order_of_calls():
    forward = states(JOBS)
    assert states(reversed(JOBS)) == forward
    assert len({tuple(s) for s in forward.values()}) == len(JOBS)


def test_seed_does_not_depend_on_string_hashing():
    # a fresh interpreter with another string hash seed gives the same state
    code = f"from udalshift import pool; print(list(pool.seed(7, *{JOBS[4]!r}).generate_state(4)))"
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                         check=True, env=dict(os.environ, PYTHONHASHSEED="12345")).stdout
    assert out.strip() == str(states(JOBS)[JOBS[4]])
