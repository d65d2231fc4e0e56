from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field

from ..errors import KitError



@dataclass
class Grown:
    """A table's last index, the growth rounds it took, and its misses when it is left out."""
    index: tuple                  # one tuple of slews per axis
    rounds: int
    missed: list = field(default_factory=list)     # refinement points that missed, worst first

    @property
    def left_out(self) -> bool:
        return bool(self.missed)


def split(axis: tuple, kit_axis: tuple, x: float) -> float:
    """The slew that splits the interval of the axis holding x: the kit's index point inside it
    nearest the interval's logarithmic midpoint (the upper of two equally near), or that midpoint
    where the kit has none left."""
    if not axis[0] < x < axis[-1] or x in axis:
        raise KitError(f"{x} lies on or outside the index {tuple(axis)}: no interval to grow")
    k = bisect.bisect_right(axis, x) - 1
    a, b = axis[k], axis[k + 1]
    middle = math.sqrt(a * b)
    inside = [float(v) for v in kit_axis if a < v < b]
    # rounded, so that two kit points equally far from the midpoint tie exactly
    return min(inside, key=lambda v: (round(abs(math.log(v / middle)), 9), -v)) if inside else middle


def grow(index: tuple, kit_index: tuple, missed: list) -> tuple:
    """The index after one round: on each axis, each interval that holds a missed refinement point
    gains one slew (split), however many points missed in it."""
    out = []
    for n, (axis, kit_axis) in enumerate(zip(index, kit_index, strict=True)):
        axis = tuple(float(v) for v in axis)
        out.append(tuple(sorted(set(axis) | {split(axis, kit_axis, at[n]) for at in missed})))
    return tuple(out)


def run(indices: dict, kit_indices: dict, fill, check, max_rounds: int) -> dict:
    """Grow each table until it passes at its refinement points, at most max_rounds times.

    indices: table -> first index; kit_indices: table -> the kit's index on the same axes.
    fill(todo) computes the points of each table -> index in todo; check(todo) returns table ->
    [(at, error, within)] for the refinement points of each. A table that still misses after
    max_rounds rounds is left out, with its misses worst first."""
    if isinstance(max_rounds, bool) or not isinstance(max_rounds, int) or max_rounds < 0:
        raise KitError(f"growth rounds must be a whole number of at least 0, not {max_rounds!r}")
    state = {t: tuple(tuple(float(v) for v in axis) for axis in index) for t, index in indices.items()}
    done, todo = {}, list(state)
    for rounds in range(max_rounds + 1):
        fill({t: state[t] for t in todo})
        found = check({t: state[t] for t in todo})
        left = []
        for t in todo:
            if t not in found or not found[t]:
                raise KitError(f"{t}: the check at its refinement points gave no point")
            missed = sorted((p for p in found[t] if not p[2]), key=lambda p: -abs(p[1]))
            if not missed:
                done[t] = Grown(state[t], rounds)
            elif rounds == max_rounds:
                done[t] = Grown(state[t], rounds, missed)
            else:
                state[t] = grow(state[t], kit_indices[t], [p[0] for p in missed])
                left.append(t)
        todo = left
        if not todo:
            break
    return done
