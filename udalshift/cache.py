from __future__ import annotations

import hashlib
import json
import math
import os
import tempfile
from pathlib import Path


def key(deck: str, files: list[Path]) -> str:
    """The deck's text and the bytes of every file it reads, so a changed model or netlist runs
    again."""
    h = hashlib.sha256(deck.encode())
    for f in sorted(str(p) for p in files):
        h.update(f.encode())
        h.update(Path(f).read_bytes())
    return h.hexdigest()[:32]


def load(folder: Path, k: str) -> dict | None:
    path = folder / f"{k}.json"
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
        values, failed = data["values"], data["failed"]
        if not (isinstance(values, dict) and isinstance(failed, list)
                and all(isinstance(v, float) and math.isfinite(v) for v in values.values())
                and all(isinstance(n, str) for n in failed)
                and all(isinstance(b, dict) for b in data.get("nodes", []))):
            raise ValueError("not a result")
        return data
    except (ValueError, OSError, KeyError, TypeError):
        remove(folder, k)
        return None


def remove(folder: Path, k: str) -> None:
    (folder / f"{k}.json").unlink(missing_ok=True)


def store(folder: Path, k: str, data: dict) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=folder, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        json.dump(data, f)
    os.replace(tmp, folder / f"{k}.json")
