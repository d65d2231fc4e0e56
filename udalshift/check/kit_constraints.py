from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import CheckError
from ..liberty import reader


# An entry is within bound when its error is at most max(SHARE * |kit|, FLOOR_PS), and the check
# passes when the median of error over bound is at most 1. The bound is absolute below 8 ps because
# many of the kit's entries are a few ps and its hold values sit near zero.
SHARE = 0.25
FLOOR_PS = 2.0
PIN = "D"
CLOCK = "CLK"
KINDS = [(timing_type, constraint) for timing_type in ("setup_rising", "hold_rising")
         for constraint in ("rise_constraint", "fall_constraint")]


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


def _plain(value) -> str:
    return str(value).strip().strip('"')


def _table(group, where: str) -> tuple:
    try:
        index_1 = [float(x) for x in group.get_array("index_1").ravel()]
        index_2 = [float(x) for x in group.get_array("index_2").ravel()]
        values = np.atleast_2d(np.array(group.get_array("values"), dtype=float))
    except Exception:                            # a missing or garbled array, of several kinds
        raise CheckError(f"{where}: index or values do not read") from None
    if values.shape != (len(index_1), len(index_2)):
        raise CheckError(f"{where}: values of shape {values.shape} do not fit the index "
                         f"({len(index_1)}, {len(index_2)})")
    if not np.all(np.isfinite(values)):
        raise CheckError(f"{where}: a value is not finite")
    return index_1, index_2, values


def tables(text: str, cell: str, source: str) -> dict:
    """(timing_type, constraint) -> (index_1, index_2, values) of pin D's checks against CLK."""
    lib = reader.parse(text, source)
    found = [g for g in lib.get_groups("cell") if _plain(g.args[0]) == cell]
    if len(found) != 1:
        raise CheckError(f"{source} has {len(found)} cells named {cell}, not one")

    # only D's setup and hold against CLK, so that a scan input's checks are never taken
    out = {}
    for pin in found[0].get_groups("pin"):
        if _plain(pin.args[0]) != PIN:
            continue
        for timing in pin.get_groups("timing"):
            if timing["related_pin"] is None or _plain(timing["related_pin"]) != CLOCK:
                continue
            timing_type = _plain(timing["timing_type"])
            if timing_type not in ("setup_rising", "hold_rising"):
                continue
            for constraint in ("rise_constraint", "fall_constraint"):
                for group in timing.get_groups(constraint):
                    if (timing_type, constraint) in out:
                        raise CheckError(f"{source}: {cell} has two {timing_type} {constraint} tables "
                                         f"on {PIN} against {CLOCK}")
                    out[(timing_type, constraint)] = _table(
                        group, f"{source}: {cell} {PIN} {timing_type} {constraint}")

    missing = [f"{timing_type} {constraint}" for timing_type, constraint in KINDS
               if (timing_type, constraint) not in out]
    if missing:
        raise CheckError(f"{source}: {cell} has no {', '.join(missing)} on {PIN} against {CLOCK}")
    return out


def entries(ours: dict, kit: dict) -> list[Entry]:
    found = []
    for key in KINDS:
        name = " ".join(key)
        if key not in ours or key not in kit:
            raise CheckError(f"{name}: no table on {'our' if key not in ours else 'the kit'} side")
        index_1, index_2, values = ours[key]
        kit_1, kit_2, kit_values = kit[key]
        # only the entries the kit has: a table grown by a logarithmic midpoint holds entries
        # between the kit's index points
        compared = [(row, column, x, y) for row, x in enumerate(index_1) for column, y in enumerate(index_2)
                    if x in kit_1 and y in kit_2]
        if not compared:
            raise CheckError(f"{name}: no entry lies on the kit's grid")
        for row, column, x, y in compared:
            found.append(Entry(name, (x, y), float(values[row][column]),
                               float(kit_values[kit_1.index(x)][kit_2.index(y)])))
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
    for path in (built, kit):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    return verdict(entries(tables(built.read_text(), cell, str(built)),
                           tables(kit.read_text(), cell, str(kit))))
