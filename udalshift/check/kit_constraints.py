"""udalshift check kit-constraints: the written setup and hold tables against the kit's own, at the
kit's corner (tt_25c: the kit ships 25 C only).

Setup and hold are judged per entry in absolute terms (design review DR8: many of the kit's entries
are a few ps, and hold is noise around zero): an entry is within bound when its error is at most
max(25% of the kit's value, 2 ps), and the check passes when at least half are, that is when the
median of error / max(0.25*|kit|, 2 ps) is at most 1. Every written entry must have a kit entry at
the same index; the kit's tables are read for this comparison only."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import CheckError

SHARE = 0.25
FLOOR_PS = 2.0
KINDS = [(t, k) for t in ("setup_rising", "hold_rising") for k in ("rise_constraint", "fall_constraint")]


@dataclass
class Entry:
    table: str
    index: tuple
    ours: float
    kit: float

    @property
    def error(self) -> float:
        return abs(self.ours - self.kit)

    @property
    def ratio(self) -> float:
        return self.error / max(SHARE * abs(self.kit), FLOOR_PS)


def tables(text: str, cell: str, source: str) -> dict:
    """(timing_type, constraint) -> (index_1, index_2, values) of pin D's checks against CLK."""
    try:
        lib = parse_liberty(text)
    except Exception as e:                       # liberty-parser raises lark errors of several kinds
        raise CheckError(f"{source} does not parse: {e}") from None
    found = [g for g in lib.get_groups("cell") if str(g.args[0]).strip('"') == cell]
    if len(found) != 1:
        raise CheckError(f"{source} has {len(found)} cells named {cell}, not one")
    c = found[0]
    out = {}
    for pin in c.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tt = str(timing["timing_type"]).strip('"')
            if tt not in ("setup_rising", "hold_rising"):
                continue
            for k in ("rise_constraint", "fall_constraint"):
                for t in timing.get_groups(k):
                    if (tt, k) in out:
                        raise CheckError(f"{source}: {cell} has two {tt} {k} tables")
                    out[(tt, k)] = ([float(x) for x in t.get_array("index_1").ravel()],
                                    [float(x) for x in t.get_array("index_2").ravel()],
                                    np.atleast_2d(t.get_array("values")))
    missing = [f"{tt} {k}" for tt, k in KINDS if (tt, k) not in out]
    if missing:
        raise CheckError(f"{source}: {cell} has no {', '.join(missing)}")
    return out


def entries(ours: dict, kit: dict) -> list[Entry]:
    found = []
    for key in KINDS:
        i1, i2, v = ours[key]
        k1, k2, kv = kit[key]
        for a, x in enumerate(i1):
            for b, y in enumerate(i2):
                if x not in k1 or y not in k2:
                    raise CheckError(f"{key[0]} {key[1]}: index ({x}, {y}) is not on the kit's grid")
                found.append(Entry(f"{key[0]} {key[1]}", (x, y), float(v[a][b]),
                                   float(kv[k1.index(x)][k2.index(y)])))
    return found


def verdict(found: list[Entry]) -> dict:
    if not found:
        raise CheckError("no entries to compare")
    ratios = [e.ratio for e in found]
    worst = max(found, key=lambda e: e.ratio)
    median = float(np.median(ratios))
    return {"pass": median <= 1.0, "median_ratio": median, "entries": len(found),
            "within": sum(r <= 1.0 for r in ratios), "worst": worst}


def run(built: Path, kit: Path, cell: str) -> dict:
    for p in (built, kit):
        if not p.is_file():
            raise CheckError(f"{p} is missing")
    return verdict(entries(tables(built.read_text(), cell, str(built)),
                           tables(kit.read_text(), cell, str(kit))))
