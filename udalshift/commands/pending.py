from __future__ import annotations

from pathlib import Path

from .. import pending

def show_pending(path: Path) -> int:
    rows = pending.read(path)
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    pending.check(path)
    return 0
