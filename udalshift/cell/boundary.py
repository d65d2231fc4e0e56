"""The search for a constraint's boundary, and where each point of a table starts its search."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .. import spice
from ..errors import SimulationError


@dataclass(frozen=True)
class Found:
    """A search's answer: the least passing x found, the ngspice runs it took, the push-out curve
    it met ((x less the answer, margin) of every trial that had a margin on the curve) and the
    failing trial at most one resolution below x, which closes the bracket."""
    x: float
    runs: int
    curve: tuple = ()
    failed: float | None = None


def _ends(found: Found, written: float) -> tuple[float, float]:
    ends = (found.x, found.failed)
    if any(e is None or not math.isfinite(e) for e in ends) or not math.isfinite(written):
        raise SimulationError(
            f"a search's bracket ({found.failed}, {found.x}) against {written}: an end is missing "
            f"or not finite")
    return ends[0] - written, ends[1] - written


def within(found: Found, written: float, bound: float) -> bool:
    """A searched point lies within the bound of a written value only when its whole bracket does:
    the passing end and the failing trial below it, each strictly inside. An answer whose passing
    end sits exactly on the bound is outside, because the boundary can lie anywhere in the bracket."""
    return all(abs(e) < bound for e in _ends(found, written))


def error(found: Found, written: float) -> float:
    """The signed distance from the written value to the farther end of the bracket (ps)."""
    return max(_ends(found, written), key=abs)


# A margin this near 0 (ps) lies where the push-out curve is nearly straight, so that the search's
# own margins place the root better than a neighbour's curve.
NEAR_PS = 1.0


def _root(a: tuple, b: tuple) -> float | None:
    """Where the straight line through two (x, margin) pairs crosses 0, if it falls as x rises."""
    (xa, ma), (xb, mb) = sorted((a, b), key=lambda p: p[0])
    if ma is None or mb is None or xb <= xa or mb >= ma:
        return None
    return xa + ma * (xb - xa) / (ma - mb)


def _curve_root(points: list) -> float | None:
    """Where the push-out curve crosses 0, from the (x, margin) pairs on it: x as a parabola in the
    margin through the three nearest 0 (inverse quadratic interpolation, which follows the
    curve's bend), or the straight line through two. None where the margins do not fall as x rises."""
    near = sorted((p for p in points if p[1] is not None), key=lambda p: abs(p[1]))[:3]
    near.sort(key=lambda p: p[0])
    if len(near) < 2 or any(b[1] >= a[1] or b[0] <= a[0] for a, b in zip(near, near[1:])):
        return None
    if len(near) == 2:
        return _root(*near)
    total = 0.0
    for i, (xi, mi) in enumerate(near):
        term = xi
        for j, (_, mj) in enumerate(near):
            if j != i:
                term *= mj / (mj - mi)
        total += term
    return total


def _falling(curve: tuple) -> list:
    """The part of a push-out curve, (offset, margin) pairs, around its crossing of 0 over which
    the margin falls as the offset rises: a far trial's margin can lie off the curve."""
    points = sorted(curve)
    if len(points) < 2:
        return []
    k = min(range(len(points)), key=lambda i: abs(points[i][1]))
    lo = hi = k
    while lo > 0 and points[lo - 1][1] > points[lo][1]:
        lo -= 1
    while hi < len(points) - 1 and points[hi + 1][1] < points[hi][1]:
        hi += 1
    return points[lo:hi + 1] if hi > lo else []


def _along(curve: tuple, x: float, margin: float) -> float | None:
    """Where a neighbour's push-out curve puts the boundary of a trial at x with this margin: the
    curve's offset at that margin, read between its points, or beyond them along its last two."""
    points = _falling(curve)
    if not points:
        return None
    d = [p[0] for p in points][::-1]
    m = [p[1] for p in points][::-1]
    if m[0] <= margin <= m[-1]:
        return x - float(np.interp(margin, m, d))
    (da, ma), (db, mb) = (points[-2], points[-1]) if margin < m[0] else (points[0], points[1])
    return x - (da + (margin - ma) * (db - da) / (mb - ma))


def search(judge, start: float, step: float, resolution: float, max_widenings: int,
           max_trials: int, curve: tuple = ()) -> Found:
    """Least x for which judge(x) passes, assuming it fails below that x and passes above.

    judge(x) returns (passed, margin): the margin is the clock-to-output less its limit (ps), below
    0 on a pass and above 0 on a failing trial whose output switched late; it is None where the
    trial has none. The first trial is at start. Each next one goes where the straight line through
    the margins nearest the boundary crosses 0 (inverse quadratic interpolation or the secant, or
    with one margin a neighbour's push-out curve, (offset from its boundary, margin) pairs), half the
    resolution to the side that closes the bracket. Where no margin places it, a bracket is bisected, and the search steps
    outwards by step, doubling each time, at most 1 + max_widenings steps each way. The answer is a
    passing x with a failing trial at most resolution below it."""
    if step <= 0 or resolution <= 0:
        raise ValueError("step and resolution must be above 0")
    passes, fails = [], []              # (x, margin), the one nearest the boundary last
    outward, guided = {+1: 0, -1: 0}, {+1: False, -1: False}
    widths = []
    trials, half = 0, 0.5 * resolution

    def ask(x: float) -> None:
        nonlocal trials
        trials += 1
        if trials > max_trials:
            raise SimulationError(f"search used more than {max_trials} trials")
        passed, margin = judge(x)
        if passed:
            passes.append((x, margin))
            passes.sort(key=lambda p: -p[0])
        else:
            # a failing trial's margin lies on the push-out curve only while it is above 0
            fails.append((x, margin if margin is not None and margin > 0 else None))
            fails.sort(key=lambda f: f[0])

    def toward(end: float, root: float, direction: int) -> float:
        """A trial just past the root seen from one end; where the root lies within one and a half
        resolutions of that end, one resolution from it, so that the trial closes the bracket."""
        aim = root + direction * half
        if abs(aim - end) < 2 * resolution:
            return end + direction * resolution if direction > 0 else end - resolution
        return aim

    def out(direction: int, end: float, root: float | None) -> float:
        """The next trial outside the bracket: once towards the root where it lies nearer than the
        next step out, else that step, of which there are 1 + max_widenings each way."""
        reach = end + direction * step * 2 ** outward[direction]
        if not guided[direction] and root is not None and 0 < (root - end) * direction < (reach - end) * direction:
            guided[direction] = True
            return toward(end, root, direction)
        if outward[direction] > max_widenings:
            raise SimulationError(
                f"no {'passing' if direction > 0 else 'failing'} offset "
                f"{'up' if direction > 0 else 'down'} to {end:.3f} ps: no bracket")
        outward[direction] += 1
        return reach

    x = start
    while True:
        ask(x)
        hi = passes[-1] if passes else None
        lo = fails[-1] if fails else None
        if hi and lo and hi[0] - lo[0] <= resolution * (1 + 1e-9):
            return Found(hi[0], trials, tuple((x - hi[0], m) for x, m in passes + fails if m is not None),
                         lo[0])

        # Where the margins put the boundary: through this search's margins nearest 0 where both
        # ends of the bracket have one or one lies within NEAR of 0; else the neighbour's curve read
        # at the margin nearest 0; else the secant through one side's margins. A root on the wrong
        # side of a trial is no root.
        near = sorted((p for p in passes + fails if p[1] is not None), key=lambda p: abs(p[1]))
        both = hi and lo and hi[1] is not None and lo[1] is not None
        root = _curve_root(passes + fails) if both or (near and abs(near[0][1]) < NEAR_PS) else None
        if root is None and near:
            root = _along(curve, *near[0])
        if root is None:
            root = _curve_root(passes + fails)
        if root is not None and ((hi and root > hi[0]) or (lo and root < lo[0])):
            root = None

        if not (hi and lo):
            x = out(-1, hi[0], root) if hi else out(+1, lo[0], root)
            continue

        width = hi[0] - lo[0]
        widths.append(width)
        middle = 0.5 * (lo[0] + hi[0])
        stalled = len(widths) >= 3 and widths[-1] > 0.5 * widths[-3]
        if root is None or stalled or not lo[0] <= root <= hi[0]:
            x = middle
        else:
            x = toward(lo[0], root, +1) if hi[0] - root > root - lo[0] else toward(hi[0], root, -1)
            # A line from one side's margins alone is no better than the middle on the other: a
            # failing end without a margin lies past the curve's steep rise.
            if lo[1] is None:
                x = max(x, middle)
            elif hi[1] is None:
                x = min(x, middle)


# WHERE A POINT STARTS

@dataclass(frozen=True)
class Start:
    """Where a point's search starts, the half width of its first step and the push-out curve of
    the neighbour it starts from."""
    x: float
    step: float
    curve: tuple
    predicted: bool


def _between(x: float, a: float, b: float, va: float, vb: float) -> float:
    """Straight between two entries in the logarithm of the slew."""
    t = (math.log(x) - math.log(a)) / (math.log(b) - math.log(a))
    return va + t * (vb - va)


def _straight(x: float, a: float, b: float, va: float, vb: float) -> float:
    """Straight through two entries in the square root of the slew, beyond them."""
    return vb + (vb - va) * (math.sqrt(x) - math.sqrt(b)) / (math.sqrt(b) - math.sqrt(a))


def start(known: dict, at: tuple, axes: tuple, first: float, first_step: float,
          next_step: float) -> Start:
    """The start of the point at (one slew per axis) from the points already found in known
    ((slews) -> Found): between the nearest found on both sides of it along an axis; else the
    nearest found beside it along one axis moved by the difference the neighbouring row or column
    shows; else the nearest found beside it; else first, with the coarse first_step."""
    def found(point):
        return known.get(tuple(point))

    def along(axis: int, direction: int):
        return along_from(at, axis, direction)

    def along_from(here: tuple, axis: int, direction: int):
        """The nearest found point beside here along an axis, and its slew there."""
        values = axes[axis]
        k = values.index(here[axis])
        for j in (range(k + 1, len(values)) if direction > 0 else range(k - 1, -1, -1)):
            point = list(here)
            point[axis] = values[j]
            if (f := found(point)) is not None:
                return values[j], f
        return None

    # inside: between two found along an axis
    for axis in range(len(axes)):
        below, above = along(axis, -1), along(axis, +1)
        if below and above:
            x = _between(at[axis], below[0], above[0], below[1].x, above[1].x)
            return Start(x, next_step / 4, below[1].curve or above[1].curve, True)

    # beside: one found along an axis, moved as the next row or column moves between the same
    # slews; else straight on from two found along the axis, in the square root of the slew (of
    # the ways tried on the sample flop's tables, the nearest at a table's edge); else the one found
    ahead, plain = None, None
    for axis in range(len(axes)):
        for direction in (-1, +1):
            side = along(axis, direction)
            if side is None:
                continue
            slew, f = side
            plain = plain or Start(f.x, next_step, f.curve, True)
            for other in range(len(axes)):
                for across in (-1, +1):
                    k = axes[other].index(at[other]) + across
                    if other == axis or not 0 <= k < len(axes[other]):
                        continue
                    a, b = list(at), list(at)
                    a[other] = b[other] = axes[other][k]
                    b[axis] = slew
                    fa, fb = found(a), found(b)
                    if fa is not None and fb is not None:
                        return Start(f.x + fa.x - fb.x, next_step / 4, f.curve, True)
            further = list(at)
            further[axis] = slew
            beyond = along_from(tuple(further), axis, direction)
            if ahead is None and beyond is not None:
                ahead = Start(_straight(at[axis], beyond[0], slew, beyond[1].x, f.x), next_step,
                              f.curve, True)
    return ahead or plain or Start(first, first_step, (), False)
