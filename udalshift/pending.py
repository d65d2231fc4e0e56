"""signoff/pending, the list of unmet figures: read it, print it, and refuse an accuracy gate on it.

A row is KEY REASON. No accuracy gate may stand on the list: signoff's arcs and reference checks
(NAME:arcs..., NAME:reference...) and the project's own accuracy checks (check:...). A row without a
reason, or a line that is not a row, is an error."""

from __future__ import annotations

import re
from pathlib import Path

ACCURACY = re.compile(r"^([^:\s]+:(arcs|reference)(:|$)|check:)")


class PendingError(Exception):
    pass


def read(path: Path) -> list[tuple[str, str]]:
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{n}: not a row (KEY REASON): {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows: list[tuple[str, str]]) -> list[str]:
    return [key for key, _ in rows if ACCURACY.match(key)]


def check(path: Path) -> list[tuple[str, str]]:
    rows = read(path)
    bad = accuracy_rows(rows)
    if bad:
        raise PendingError(f"an accuracy gate stands on {path}: {', '.join(bad)}")
    return rows
