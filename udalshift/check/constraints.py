from __future__ import annotations

import sys
import threading
from dataclasses import dataclass

import numpy as np

from .. import kit, pool
from ..cell import constraint, netlist, pulse
from ..liberty import header, tables
from . import CheckError

DATA_SLEW = "constrained_pin_transition"
CLOCK_SLEW = "related_pin_transition"


@dataclass
class Point:
    table: str             # e.g. "D setup_rising rise_constraint", "CLK min_pulse_width rise_constraint when D"
    at: tuple              # index values, in the table's own order
    written: float         # the written table, interpolated (ps)
    searched: float | None = None

    @property
    def error(self) -> float:
        if self.searched is None:
            raise CheckError(f"{self.table} at {self.at}: no searched value")
        return self.searched - self.written


# POINTS

def departures(axis: tuple, rows: np.ndarray) -> list[float]:
    """For each interval of an axis, how far a parabola through neighbouring entries departs from
    the straight line that interpolation draws, at the interval's logarithmic midpoint; the largest
    over every row along that axis. rows is [row][entry along the axis]."""
    x = np.asarray(axis, dtype=float)
    out = []
    for j in range(len(x) - 1):
        middle = tables.log_midpoint(x[j], x[j + 1])
        span = (middle - x[j]) * (x[j + 1] - middle)
        worst = 0.0
        for first in (j - 1, j):
            if first < 0 or first + 2 >= len(x):
                continue
            a, b, c = x[first:first + 3]
            for row in rows:
                fa, fb, fc = row[first:first + 3]
                second = ((fc - fb) / (c - b) - (fb - fa) / (b - a)) / (c - a)
                worst = max(worst, abs(second) * span)
        out.append(worst)
    return out


def axis_picks(axis: tuple, rows: np.ndarray) -> list[float]:
    """Logarithmic midpoints of the first interval, the interval of largest curvature and the last."""
    # rounded, so that rounding noise on a straight table does not pick an interval
    curved = int(np.argmax(np.round(departures(axis, rows), 9)))
    return [tables.log_midpoint(axis[j], axis[j + 1]) for j in (0, curved, len(axis) - 2)]


def points(table: tables.Table) -> list[tuple]:
    """The check points of a table, derived from its index and values."""
    if len(table.index) == 1:
        picks = axis_picks(table.index[0], table.values[np.newaxis, :])
        found = list(dict.fromkeys((p,) for p in picks))
    else:
        first = axis_picks(table.index[0], table.values.T)
        second = axis_picks(table.index[1], table.values)
        found = list(dict.fromkeys(zip(first, second)))
        # at least three points off the grid in both axes
        for extra in ((first[0], second[2]), (first[2], second[0])):
            if len(found) < 3 and extra not in found:
                found.append(extra)
    off_grid(found, table)
    return found


def off_grid(found: list[tuple], table: tables.Table) -> None:
    """A check point on an index value proves nothing about interpolation: it fails the check."""
    for at in found:
        for axis, x in zip(table.index, at, strict=True):
            if any(abs(x - v) <= 1e-9 * max(1.0, abs(v)) for v in axis):
                raise CheckError(f"check point {at} lies on the index {axis}")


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


def planned(written: dict) -> list[tuple]:
    """(key, Point) for every check point of every table, before any search."""
    out = []
    for key, table in written.items():
        for at in points(table):
            out.append((key, Point(_name(key), at, table.at(*at))))
    return out


def corner(cfg: dict, scope: str, corner_name: str, cell: str) -> list[Point]:
    """Search every check point of the cell's written tables at one corner."""
    library = kit.ROOT / "build" / scope / "lib" / f"udalshift_asap7_seq_{corner_name}.lib"
    written = tables.constraints(tables.parse(library), cell, str(library))
    bound = float(cfg["checks"]["constraints"]["bound_ps"])
    _, loads = header.cell_index(kit.seq_liberty_path(cfg, cell), cell, output="QN", clock="CLK")
    load = constraint.output_load(loads)
    c = netlist.prepare(cfg, cell, corner_name, kit.ROOT / "build" / scope)
    work = [(key, point, searches(key, written[key])) for key, point in planned(written)]
    done, lock = [0], threading.Lock()

    def run(job):
        key, point, search = job
        value = search(c, cfg, point.at, point.written, bound, load).x
        with lock:
            done[0] += 1
            print(f"check constraints {cell} {corner_name}: {done[0]} of {len(work)} points searched",
                  file=sys.stderr, flush=True)
        return value

    for (_, point, _), value in zip(work, pool.run(run, work)):
        point.searched = value
    return [point for _, point, _ in work]


# VERDICT

def verdict(found: list[Point], bound_ps: float) -> dict:
    """Every point within the bound; the worst is the largest error in magnitude."""
    if not found:
        raise CheckError("no check points")
    worst = max(found, key=lambda p: abs(p.error))
    return {"pass": all(abs(p.error) <= bound_ps for p in found), "worst": worst,
            "points": len(found), "within": sum(abs(p.error) <= bound_ps for p in found)}
