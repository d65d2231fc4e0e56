from __future__ import annotations

import json
import subprocess
import time
from pathlib import Path

from .. import kit, pool, spice


# BUILD FOLDERS

def scope_folder(scope: str) -> Path:
    return kit.ROOT / "build" / scope


def device_folder() -> Path:
    return kit.ROOT / "build" / "device"


def shift_folder() -> Path:
    return kit.ROOT / "build" / "shift"


# RECORD OF A RUN

def commit() -> str:
    """The checkout's commit, for the record of a run."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "outside a git checkout"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=kit.ROOT,
                             capture_output=True, text=True)
    if changed.returncode != 0 or changed.stdout.strip():
        return f"{head.stdout.strip()} with uncommitted changes"
    return head.stdout.strip()


def run(before: dict, start: float, jobs: int) -> dict:
    """The counts and minutes of the ngspice runs since before, with the date and commit."""
    record = {key: spice.COUNTS[key] - before[key] for key in before}
    record.update(minutes=round((time.time() - start) / 60, 2), jobs=jobs,
                  date=time.strftime("%Y-%m-%d"), commit=commit())
    return record


def write_result(scope: str, check: str, data: dict, start: float) -> Path:
    """The figures of one check and its runs, for the checks report."""
    data["runs"] = dict(spice.COUNTS, minutes=round((time.time() - start) / 60, 2), jobs=pool.size(),
                        date=time.strftime("%Y-%m-%d"), commit=commit())
    path = scope_folder(scope) / "checks" / f"{check}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path
