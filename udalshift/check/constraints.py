from __future__ import annotations

import math
import sys
import threading
from dataclasses import dataclass

import numpy as np

from .. import kit, pool
from ..cell import boundary, constraint, netlist, offgrid, pulse
from ..errors import CheckError
from ..liberty import header, tables

DATA_SLEW = "constrained_pin_transition"
CLOCK_SLEW = "related_pin_transition"


@dataclass
class Point:
    table: str             # e.g. "D setup_rising rise_constraint", "CLK min_pulse_width rise_constraint when D"
    at: tuple              # index values, in the table's own order
    written: float         # the written table, interpolated (ps)
    found: boundary.Found | None = None
    left_out: bool = False  # a table make lib left out, read from its record of searches

    def _found(self) -> boundary.Found:
        if self.found is None:
            raise CheckError(f"{self.table} at {self.at}: no searched value")
        return self.found

    @property
    def searched(self) -> float:
        """The passing end of the search's bracket."""
        return self._found().x

    @property
    def failed(self) -> float:
        """The failing end of the search's bracket."""
        return self._found().failed

    @property
    def error(self) -> float:
        """From the written value to the farther end of the bracket."""
        return boundary.error(self._found(), self.written)

    def within(self, bound_ps: float) -> bool:
        return boundary.within(self._found(), self.written, bound_ps)


# POINTS

def points(table: tables.Table) -> list[tuple]:
    """The gate's points of a table, derived from its written index and values (offgrid.gate)."""
    found = offgrid.gate(table)
    off_grid(found, table)
    return found


def off_grid(found: list[tuple], table: tables.Table) -> None:
    """A check point on an index value proves nothing about interpolation: it fails the check."""
    for at in found:
        for axis, x in zip(table.index, at, strict=True):
            if any(abs(x - v) <= 1e-9 * max(1.0, abs(v)) for v in axis):
                raise CheckError(f"check point {at} lies on the index {axis}")


def unseen(found: list[tuple], searched: list, what: str) -> None:
    """A check point that a build step searched proves nothing the build did not: it fails."""
    for at in found:
        if any(offgrid.same(tuple(at), tuple(s)) for s in searched):
            raise CheckError(f"{what}: check point {at} is a point make lib searched")


# SEARCH

def _kind(timing_type: str, which: str) -> constraint.Kind:
    for k in constraint.KINDS:
        if (k.timing_type, k.constraint) == (timing_type, which):
            return k
    raise CheckError(f"no trial for {timing_type} {which}")


def _pulse(which: str, when: str | None) -> pulse.Pulse:
    for p in pulse.PULSES:
        if (p.constraint, p.when) == (which, when):
            return p
    raise CheckError(f"no trial for min_pulse_width {which} when {when}")


def searches(key: tuple, table: tables.Table):
    """A function of a check point that runs the direct search with the table's own trials."""
    pin, related, timing_type, which, when = key
    if timing_type == "min_pulse_width":
        if (pin, related, table.variables) != ("CLK", "CLK", (DATA_SLEW,)):
            raise CheckError(f"{key}: not a clock pulse table on {DATA_SLEW}")
        p = _pulse(which, when)
        return lambda c, cfg, at, start, step, load: pulse.point(c, cfg, p, at[0], start, step, load)
    if (pin, related, when, set(table.variables)) != ("D", "CLK", None, {DATA_SLEW, CLOCK_SLEW}):
        raise CheckError(f"{key}: not a D-to-CLK table on {DATA_SLEW} and {CLOCK_SLEW}")
    k = _kind(timing_type, which)
    order = table.variables
    return lambda c, cfg, at, start, step, load: constraint.point(
        c, cfg, k, at[order.index(DATA_SLEW)], at[order.index(CLOCK_SLEW)], start, step, load)


def _name(key: tuple) -> str:
    pin, _, timing_type, which, when = key
    return f"{pin} {timing_type} {which}" + (f" when {when}" if when else "")


def record_name(key: tuple) -> str:
    """A table's name in make lib's record of searches (build/SCOPE/searches/CORNER/CELL.json)."""
    _, _, timing_type, which, when = key
    return f"{timing_type} {which}" + (f" when {when}" if when else "")


def ordered(at: tuple, variables: tuple) -> tuple:
    """A point of a table in the record's order: (D slew, clock slew), or (clock slew,)."""
    return at if len(at) == 1 else (at[variables.index(DATA_SLEW)], at[variables.index(CLOCK_SLEW)])


def planned(written: dict, record: dict, left_out: dict = {}) -> list[tuple]:
    """(key, Point) for every check point of every table, before any search: the written tables,
    and the tables make lib left out as its record holds them. A point on the index or among the
    points the record says make lib searched for that table fails."""
    out = []
    for key, table in list(written.items()) + list(left_out.items()):
        found = points(table)
        searched = searched_of(record, record_name(key), len(table.index))
        unseen([ordered(at, table.variables) for at in found], searched, _name(key))
        out += [(key, Point(_name(key), at, table.at(*at), left_out=key in left_out)) for at in found]
    return out


def searched_of(record: dict, name: str, axes: int) -> list:
    """The points make lib searched for a table, each a finite slew per axis."""
    try:
        found = [tuple(float(x) for x in at) for at in record[name]["searched"]]
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"make lib's record of searches has no points searched for {name}") from None
    for at in found:
        if len(at) != axes or not all(math.isfinite(x) and x > 0 for x in at):
            raise CheckError(f"make lib's record of searches for {name} holds {list(at)}, not a point "
                             f"of {axes} slews")
    return found


def recorded(record: dict, written: dict) -> dict:
    """The tables of the record that the library does not hold, as make lib found them."""
    out = {}
    names = {record_name(key) for key in written}
    for name, entry in record.items():
        if name in names:
            continue
        try:
            index = tuple(tuple(float(x) for x in axis) for axis in entry["index"])
            values = np.array(entry["values"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"make lib's record of searches holds no table for {name}") from None
        key = key_of(name)
        variables = (DATA_SLEW,) if key[2] == "min_pulse_width" else (DATA_SLEW, CLOCK_SLEW)
        out[key] = tables.Table(variables, index, values)
    return out


def key_of(name: str) -> tuple:
    """The check's key of a table named as the record names it."""
    words = name.split()
    if len(words) == 4 and words[0] == "min_pulse_width" and words[2] == "when":
        return ("CLK", "CLK", "min_pulse_width", words[1], words[3])
    if len(words) == 2 and words[0] in ("setup_rising", "hold_rising"):
        return ("D", "CLK", words[0], words[1], None)
    raise CheckError(f"make lib's record of searches names no table kind: {name!r}")


def corner(cfg: dict, scope: str, corner_name: str, cell: str, record: dict) -> list[Point]:
    """Search every check point of the cell's tables at one corner: those written, and those make
    lib left out (record, make lib's record of searches at the corner)."""
    library = kit.ROOT / "build" / scope / "lib" / f"udalshift_asap7_seq_{corner_name}.lib"
    written = tables.constraints(tables.parse(library), cell, str(library))
    missing = sorted(record_name(key) for key in written if record_name(key) not in record)
    if missing:
        raise CheckError(f"make lib's record of searches for {cell} {corner_name} lacks {missing}")
    left_out = recorded(record, written)
    bound = float(cfg["checks"]["constraints"]["bound_ps"])
    _, loads = header.cell_index(kit.seq_liberty_path(cfg, cell), cell, output="QN", clock="CLK")
    load = constraint.output_load(loads)
    c = netlist.prepare(cfg, cell, corner_name, kit.ROOT / "build" / scope)
    every = written | left_out
    work = [(key, point, searches(key, every[key])) for key, point in planned(written, record, left_out)]
    done, lock = [0], threading.Lock()

    def run(job):
        key, point, search = job
        found = search(c, cfg, point.at, point.written, bound, load)
        with lock:
            done[0] += 1
            print(f"check constraints {cell} {corner_name}: {done[0]} of {len(work)} points searched",
                  file=sys.stderr, flush=True)
        return found

    for (_, point, _), found in zip(work, pool.run(run, work)):
        point.found = found
    return [point for _, point, _ in work]


# VERDICT

def verdict(found: list[Point], bound_ps: float) -> dict:
    """Every point of a written table within the bound, its whole bracket judged; the worst is the
    largest error in magnitude. A table left out comes back once every point of it is within."""
    kept = [p for p in found if not p.left_out]
    if not kept:
        raise CheckError("no check points of a written table")
    worst = max(kept, key=lambda p: abs(p.error))
    dropped = {}
    for p in found:
        if p.left_out:
            dropped[p.table] = dropped.get(p.table, True) and p.within(bound_ps)
    return {"pass": all(p.within(bound_ps) for p in kept), "worst": worst, "points": len(kept),
            "within": sum(p.within(bound_ps) for p in kept),
            "left_out_within": sorted(t for t, ok in dropped.items() if ok)}
