from __future__ import annotations

import hashlib
import json
import math
import os
import tempfile
from pathlib import Path


def portable(path: Path, roots: dict[str, Path]) -> str:
    """A file's name under the first root that holds it (@name@/relative/path), else its absolute
    path."""
    full = Path(path).resolve()
    for name, root in roots.items():
        try:
            return f"{name}/{full.relative_to(Path(root).resolve()).as_posix()}"
        except ValueError:
            continue
    return str(full)


def key(deck: str, files: list[Path], roots: dict[str, Path] | None = None) -> str:
    """The deck's text and the bytes of every file it reads, so a changed model or netlist runs
    again. Every path under one of roots, in the deck's text (the OSDI library's among them) and
    in the files' names, is taken by its name under that root, so that a clone in another folder
    or a machine with the kit elsewhere gets the same key."""
    roots = roots or {}
    spellings = {}
    for name, root in roots.items():
        for spelling in {str(Path(root)), str(Path(root).resolve())}:
            spellings[spelling.rstrip("/") + "/"] = f"{name}/"
    text = deck
    for spelling in sorted(spellings, key=len, reverse=True):
        text = text.replace(spelling, spellings[spelling])

    h = hashlib.sha256(text.encode())
    for name, f in sorted({portable(f, roots): f for f in files}.items()):
        h.update(name.encode())
        h.update(Path(f).read_bytes())
    return h.hexdigest()[:32]


def checksum(data: dict) -> str:
    body = {k: v for k, v in data.items() if k != "checksum"}
    return hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()


def load(folder: Path, k: str) -> dict | None:
    """The entry, or None (and the entry removed) when it is not a whole result whose checksum
    matches its content: an entry edited after it was stored, or damaged on disk, runs again."""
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
        if data.get("checksum") != checksum(data):
            raise ValueError("checksum")
        return {k: v for k, v in data.items() if k != "checksum"}
    except (ValueError, OSError, KeyError, TypeError):
        remove(folder, k)
        return None


def remove(folder: Path, k: str) -> None:
    (folder / f"{k}.json").unlink(missing_ok=True)


def store(folder: Path, k: str, data: dict) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=folder, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        json.dump(data | {"checksum": checksum(data)}, f)
    os.replace(tmp, folder / f"{k}.json")
