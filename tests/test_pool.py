"""Pool size and per-job seeds."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from udalshift import pool

ROOT = Path(pool.__file__).resolve().parent.parent
JOBS = [("DFFHQNx2_ASAP7_75t_L", corner, k) for corner in ("tt_25c", "eol_125c") for k in range(3)]


def test_size_follows_affinity(monkeypatch):
    monkeypatch.delenv("UDALSHIFT_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5})
    assert pool.size() == 3


def test_size_follows_udalshift_jobs(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5})
    monkeypatch.setenv("UDALSHIFT_JOBS", "5")
    assert pool.size() == 5


@pytest.mark.parametrize("value", ["0", "-2"])
def test_udalshift_jobs_below_one_fails(monkeypatch, value):
    monkeypatch.setenv("UDALSHIFT_JOBS", value)
    with pytest.raises(ValueError, match="UDALSHIFT_JOBS"):
        pool.size()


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
