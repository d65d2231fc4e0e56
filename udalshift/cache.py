"""Results of ngspice runs, kept by what produced them.

The key is the deck text plus the bytes of every file the deck reads (models, OSDI library,
netlist), so a changed model or netlist runs again. Only parsed figures are kept, as JSON; a cache
file that does not parse is removed and the deck runs again. Nothing failed is ever stored.
"""

from __future__ import annotations

import hashlib
import json
import math
import os
import tempfile
from pathlib import Path


def key(deck: str, files: list[Path]) -> str:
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
        path.unlink(missing_ok=True)
        return None


def store(folder: Path, k: str, data: dict) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=folder, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        json.dump(data, f)
    os.replace(tmp, folder / f"{k}.json")
