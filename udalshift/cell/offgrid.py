from __future__ import annotations

import numpy as np

from ..liberty import tables

# Where a table is searched between its index values, as a share of an interval's logarithmic span:
# (first interval, interval of largest curvature, last interval). Growth searches the midpoints.
# The gate takes two fifths and three fifths, because the kit's slews are 5 ps times powers of 2:
# thirds of 5 to 40 ps are the kit's 10 and 20 ps, and a midpoint is a build point already.
REFINEMENT = (0.5, 0.5, 0.5)
GATE = (0.4, 0.4, 0.6)


def along(a: float, b: float, share: float) -> float:
    """The slew a share of the way from a to b on a logarithmic axis."""
    return float(a * (b / a) ** share)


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


def axis_picks(axis: tuple, rows: np.ndarray, shares: tuple = REFINEMENT) -> list[float]:
    """A slew in the first interval, in the interval of largest curvature and in the last, each the
    given share of its interval's logarithmic span."""
    # rounded, so that rounding noise on a straight table does not pick an interval
    curved = int(np.argmax(np.round(departures(axis, rows), 9)))
    last = len(axis) - 2
    return [along(axis[j], axis[j + 1], share) for j, share in zip((0, curved, last), shares)]


def points(table: tables.Table, shares: tuple = REFINEMENT) -> list[tuple]:
    """The points of a table between its index values: on one axis its three picks; on two, the
    pairs (first, first), (curved, curved) and (last, last), with (first, last) and (last, first)
    added while two of those coincide, so that at least three lie off the grid in both axes."""
    if len(table.index) == 1:
        picks = axis_picks(table.index[0], table.values[np.newaxis, :], shares)
        return list(dict.fromkeys((p,) for p in picks))
    first = axis_picks(table.index[0], table.values.T, shares)
    second = axis_picks(table.index[1], table.values, shares)
    found = list(dict.fromkeys(zip(first, second)))
    for extra in ((first[0], second[2]), (first[2], second[0])):
        if len(found) < 3 and extra not in found:
            found.append(extra)
    return found


def refinement(table: tables.Table) -> list[tuple]:
    """Where growth searches a table: logarithmic midpoints."""
    return points(table, REFINEMENT)


def gate(table: tables.Table) -> list[tuple]:
    """Where a check at unseen points judges a table: two fifths of the first and of the most curved
    interval, three fifths of the last."""
    return points(table, GATE)


def last_interval_gate(axis: tuple) -> float:
    """The gate's slew in the last interval of an axis."""
    return along(axis[-2], axis[-1], GATE[2])


def same(a: tuple, b: tuple) -> bool:
    """Two points of slews equal to rounding."""
    return len(a) == len(b) and all(abs(x - y) <= 1e-9 * max(1.0, abs(y)) for x, y in zip(a, b))
