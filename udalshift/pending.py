from __future__ import annotations

import re
from pathlib import Path

# Only the project's own accuracy checks (check:NAME) are refused here. Rows keyed by a signoff
# configuration (NAME:CHECK) are left to the sign-off tool, which judges them itself.
OWN_CHECK = re.compile(r"^check:")


class PendingError(Exception):
    pass


def read(path: Path) -> list[tuple[str, str]]:
    """Rows of KEY REASON; a row without a reason or a line that is not a row fails."""
    if not path.is_file():
        raise PendingError(f"{path} is missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: not a row (KEY REASON): {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows: list[tuple[str, str]]) -> list[str]:
    return [key for key, _ in rows if OWN_CHECK.match(key)]


def check(path: Path) -> list[tuple[str, str]]:
    rows = read(path)
    gated = accuracy_rows(rows)
    if gated:
        raise PendingError(f"an accuracy gate stands on {path}: {', '.join(gated)}")
    return rows
