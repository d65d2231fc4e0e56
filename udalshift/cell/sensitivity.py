from __future__ import annotations

import dataclasses
import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..liberty.tables import Table
from .. import pool
from ..errors import KitError, SimulationError
from ..progress import Progress
from ..shift import defect
from . import constraint, delay, growth, netlist, offgrid
from .model import CellModel

# Offsets above a constraint's boundary (ps) at which the mean-shift netlist's clock-to-output is
# measured: its push-out curve, read back by monotone interpolation.
LADDER_PS = (0.0, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
# A transistor's second trial sits this far above its first estimate of its own boundary. Only a
# first estimate of at least REFINE_SHARE of the point's root sum of squares takes one: a smaller
# one moves sigma by under 0.5% even if it is 40% off.
MARGIN_PS = 0.5
REFINE_SHARE = 0.1
# A trial that cannot be read back runs again at most this many times: M0 one sigma down at
# eol_125c, hold_rising rise_constraint at 5 ps and 320 ps, steps out by doubling from 0.32 ps to
# 10 ps past its first trial and then halves onto a steep part 1 ps wide, running again 8 times.
STEPS = 12
# The curve is extended above its top (x below the boundary) by its first interval's slope for at
# most this far. At slow slews its top is shallow: at eol_125c, hold_rising fall_constraint at
# (320, 320) ps falls 0.61 ps a ps, and M0 one sigma up, slowing the long-offset clock-to-QN by
# 6.6 ps, puts its own boundary 1.18 ps above the top.
EXTEND_PS = 2.0
# A reading on the last quarter of the curve's fall is too flat to read back: a transistor that
# moves the boundary nearer the clock puts its trial there, and it runs again nearer the clock.
FLAT_SHARE = 0.25


class SensitivityError(SimulationError):
    """A measurement that gives no sensitivity: a push-out curve that does not fall, or a trial
    outside the curve."""


@dataclass(frozen=True)
class Grid:
    """The sigma grid of a cell: the delay index itself, and an index per constraint table."""
    slews: tuple                # delay index_1, clock slew (ps)
    loads: tuple                # delay index_2 (fF)
    constraint_index: dict      # constraint table ("setup_rising rise_constraint") -> (D slews, clock slews) (ps)


def lvf_name(key) -> str:
    """The LVF table of a figure by Liberty's name, with its timing type for a constraint."""
    if isinstance(key, tuple):
        return f"{key[0]} ocv_sigma_{key[1]}"
    return f"ocv_sigma_{key}"


def left_out(cfg: dict) -> set:
    """The LVF tables that the check at unseen points missed, named as lvf_name names them; the
    library leaves them out and signoff/pending lists them."""
    names = {lvf_name(f) for f in delay.FIGURES} | {lvf_name((k.timing_type, k.constraint))
                                                    for k in constraint.KINDS}
    found = set(cfg["characterise"]["sigma"].get("left_out", []))
    unknown = sorted(found - names)
    if unknown:
        raise KitError(f"characterise.sigma.left_out names no LVF table: {unknown} (tables: "
                           f"{', '.join(sorted(names))})")
    return found


def grid(cfg: dict, slews: list, loads: list, constraint_index: dict) -> Grid:
    """Delay sigma on the delay index; the sigma of each constraint table the model holds starts on
    [characterise.sigma] constraint_slews_ps on both axes, which must lie inside its own index."""
    base = tuple(sorted(float(x) for x in cfg["characterise"]["sigma"]["constraint_slews_ps"]))
    if len(base) < 2:
        raise KitError(f"the constraint sigma grid {list(base)} has fewer than two slews")
    out = {}
    for key, index in constraint_index.items():
        table = " ".join(key)
        if any(base[0] < min(i) or base[-1] > max(i) for i in index):
            raise KitError(f"the {table} sigma grid {list(base)} leaves its index {index}")
        out[table] = (base, base)
    return Grid(tuple(float(x) for x in slews), tuple(float(x) for x in loads), out)


# PUSH-OUT CURVE

@dataclass(frozen=True)
class Curve:
    """Clock-to-output against D's offset above a constraint's boundary on the mean-shift netlist."""
    offsets: tuple              # ps, rising
    clock_to_out: tuple         # ps, falling

    def __post_init__(self):
        x, t = np.asarray(self.offsets), np.asarray(self.clock_to_out)
        if len(x) < 2 or x.shape != t.shape or np.any(np.diff(x) <= 0):
            raise SensitivityError(f"push-out curve of offsets {self.offsets} is not a rising list "
                                   f"with a clock-to-output each")
        if np.any(np.diff(t) >= 0):
            raise SensitivityError(f"clock-to-output {self.clock_to_out} does not fall as the "
                                   f"offset rises: no push-out curve to read")

    @classmethod
    def falling_part(cls, offsets, clock_to_out) -> "Curve":
        """The curve up to its lowest clock-to-output: far from the boundary of a hold trial the
        output can come a little sooner than at the long offset and then slow again."""
        t = list(clock_to_out)
        end = 1
        while end < len(t) and t[end] < t[end - 1]:
            end += 1
        if end < 3:
            raise SensitivityError(f"clock-to-output {tuple(t)} falls over fewer than three offsets")
        return cls(tuple(offsets[:end]), tuple(t[:end]))

    def side(self, t_ps: float) -> int:
        """Where a clock-to-output t_ps lies for reading back: 0 on the steep part, +1 above the
        curve's top and its extension (the trial sits too near the clock), -1 on the last quarter of
        its fall, where the curve is too flat to read back well (the trial sits too far out)."""
        x, t = np.asarray(self.offsets), np.asarray(self.clock_to_out)
        if t_ps < t[-1] + FLAT_SHARE * (t[0] - t[-1]):
            return -1
        if t_ps <= t[0] or (t_ps - t[0]) / ((t[0] - t[1]) / (x[1] - x[0])) <= EXTEND_PS:
            return 0
        return 1

    def offset_at(self, t_ps: float) -> float:
        """The offset at which the curve reaches clock-to-output t_ps."""
        x, t = np.asarray(self.offsets), np.asarray(self.clock_to_out)
        if t_ps > t[0]:
            slope = (t[1] - t[0]) / (x[1] - x[0])
            at = x[0] + (t_ps - t[0]) / slope
            if x[0] - at > EXTEND_PS:
                raise SensitivityError(f"clock-to-output {t_ps:.3f} ps lies {x[0] - at:.3f} ps "
                                       f"below the curve's first offset (at most {EXTEND_PS} ps)")
            return float(at)
        if t_ps < t[-1]:
            raise SensitivityError(f"clock-to-output {t_ps:.3f} ps lies beyond the curve's last "
                                   f"offset {x[-1]} ps")
        # monotone cubic of offset against clock-to-output (both reversed to rise)
        return float(PchipInterpolator(t[::-1], x[::-1])(t_ps))


def boundary_shift(curve: Curve, long_ps: float, pushout: float, change_long: float,
                   offset: float, measured: float) -> float:
    """How far the boundary moves (ps) for a transistor whose long-offset clock-to-output changed by
    change_long and whose clock-to-output at the offset was measured.

    The transistor is taken to move the push-out curve along the offset by s and up by
    change_long: measured - change_long = curve(offset - s). Its boundary is where its own
    clock-to-output reaches (1 + pushout) times its own long value."""
    threshold = (1 + pushout) * long_ps
    s = offset - curve.offset_at(measured - change_long)
    return s + curve.offset_at(threshold + pushout * change_long) - curve.offset_at(threshold)


# SECOND-ORDER SIGMA

def _finite(values, what: str) -> np.ndarray:
    v = np.asarray(values, dtype=float)
    if v.ndim < 1 or v.shape[0] == 0 or not np.all(np.isfinite(v)):
        raise SensitivityError(f"{what} needs a finite value of at least one transistor")
    return v


def first_order(slopes) -> np.ndarray:
    """sqrt(sum over transistors of a_i^2); slopes is [transistor][...]."""
    a = _finite(slopes, "first-order sigma")
    return np.sqrt(np.sum(a * a, axis=0))


def second_order(slopes, curvatures, skews, kurtoses) -> np.ndarray:
    """The standard deviation of m(mu) + sum_i (a_i x_i + c_i x_i^2) over independent x_i of zero
    mean, unit variance, skew g_i and excess kurtosis k_i: sqrt(sum_i a_i^2 + 2 a_i c_i g_i +
    c_i^2 (k_i + 2)). Slopes and curvatures are [transistor][...], skews and kurtoses one a
    transistor."""
    a = _finite(slopes, "second-order sigma")
    c = _finite(curvatures, "second-order sigma")
    if a.shape != c.shape:
        raise SensitivityError(f"slopes {a.shape} and curvatures {c.shape} differ in shape")
    shape = (a.shape[0],) + (1,) * (a.ndim - 1)
    g = _finite(skews, "the skew of each transistor")
    k = _finite(kurtoses, "the excess kurtosis of each transistor")
    if g.shape != (a.shape[0],) or k.shape != (a.shape[0],):
        raise SensitivityError(f"{a.shape[0]} transistors need a skew and a kurtosis each")
    g, k = g.reshape(shape), k.reshape(shape)
    return np.sqrt(np.sum(a * a + 2 * a * c * g + c * c * (k + 2), axis=0))


def mean_shift(curvatures) -> np.ndarray:
    """E[m] - m(mu) of the same quadratic, sum of c_i."""
    return np.sum(_finite(curvatures, "the mean shift"), axis=0)


# RUN

DIRECTIONS = (("up", 1.0), ("down", -1.0))

# A constraint sigma grid's interval gains a slew where the sigma interpolated at its refinement
# point differs from the sigma computed there by more than this many plain standard errors,
# sigma/sqrt(2(N - 1)) at check sigma's N: a ninth of the relative side of the check's bound.
REFINE_STANDARD_ERRORS = 1 / 3

KIND = {k.table: k for k in constraint.KINDS}


def refinement_threshold(direct: float, samples: int) -> float:
    """How far the sigma interpolated at a refinement point may lie from the sigma computed there
    (ps): REFINE_STANDARD_ERRORS plain standard errors, direct / sqrt(2 (samples - 1)), at check
    sigma's count of samples."""
    return REFINE_STANDARD_ERRORS * direct / math.sqrt(2 * (samples - 1))


@dataclass
class Sensitivity:
    """Changes of every figure (ps) of one cell at one shifted corner, with each transistor alone
    one sigma above (up) and below (down) its mean shift."""
    cell: str
    corner: str
    grid: Grid
    transistors: list           # {name, gate, channel (the .cdl's), netlist_name, model, nfin, sigma_mv, mean_mv, traps, skew, excess_kurtosis}
    up: dict                    # figure or (timing_type, constraint) -> [transistor][row][column]
    down: dict
    base: dict                  # figure -> [slew][load] on the mean-shift netlist, constraint -> boundary
    # constraint table -> {rounds, refinement: [{round, at, interpolated, direct, threshold, within}],
    # missed: [[at, interpolated less direct]] of a table left out, searched: every point run}
    growth: dict = dataclasses.field(default_factory=dict)
    passes: list = dataclasses.field(default_factory=list)     # {what, round, points, decks, analyses, cached}

    def slopes(self, key) -> np.ndarray:
        return (np.asarray(self.up[key]) - np.asarray(self.down[key])) / 2

    def curvatures(self, key) -> np.ndarray:
        return (np.asarray(self.up[key]) + np.asarray(self.down[key])) / 2

    def sigma(self) -> dict:
        """The second-order sigma of every figure, which the library writes."""
        skews = [t["skew"] for t in self.transistors]
        kurtoses = [t["excess_kurtosis"] for t in self.transistors]
        return {key: second_order(self.slopes(key), self.curvatures(key), skews, kurtoses) for key in self.up}

    def missed(self) -> set:
        """The constraint sigma tables whose refinement still missed after the stated rounds, by
        lvf_name; the library leaves them out."""
        return {lvf_name(tuple(table.split())) for table, g in self.growth.items() if g["missed"]}

    def record(self, left_out: set = frozenset()) -> dict:
        """Everything, as JSON-ready lists, for the report and the check. left_out: the tables the
        configuration leaves out; those whose refinement missed join them."""
        sig = self.sigma()

        def entry(key) -> dict:
            return {"up": np.asarray(self.up[key]).tolist(), "down": np.asarray(self.down[key]).tolist(),
                    "slopes": self.slopes(key).tolist(), "curvatures": self.curvatures(key).tolist(),
                    "sigma": sig[key].tolist(), "first_order": first_order(self.slopes(key)).tolist(),
                    "mean_shift": mean_shift(self.curvatures(key)).tolist()}

        delays = {f: entry(f) | {"base": np.asarray(self.base[f]).tolist()} for f in delay.FIGURES}
        constraints = {" ".join(k): entry(k) | {"boundary": np.asarray(self.base[k]).tolist()}
                       | self.growth.get(" ".join(k), {}) for k in self.up if isinstance(k, tuple)}
        return {
            "cell": self.cell, "corner": self.corner, "left_out": sorted(set(left_out) | self.missed()),
            "grid": {"slews_ps": list(self.grid.slews), "loads_ff": list(self.grid.loads),
                     "constraint_index_ps": {t: [list(a) for a in v] for t, v in self.grid.constraint_index.items()}},
            "transistors": self.transistors, "delay": delays, "constraints": constraints,
            "passes": self.passes,
        }


def table_points(table: str, index: tuple) -> list:
    """(kind, D slew, clock slew) of every entry of a constraint table's sigma index."""
    return [(KIND[table], ds, cs) for ds in index[0] for cs in index[1]]


def on_index(model: CellModel, point: tuple) -> bool:
    """Whether the model's own table holds the point, so that its boundary needs no search."""
    kind, ds, cs = point
    d_slews, clk_slews = model.constraint_index[(kind.timing_type, kind.constraint)]
    return ds in d_slews and cs in clk_slews


def planned_decks(transistors: int, points: int, searched: int) -> int:
    """Decks of one pass with no trial run again: a search per point off its table's index (about 9
    decks each), a curve deck per point and one for the long offsets, then per transistor and
    direction two constraint decks (the second only for a move with a first estimate to refine)."""
    return 9 * searched + points + 1 + 2 * 2 * transistors


def reach(curve: Curve) -> float:
    """How far above the boundary a transistor's first trial sits: where the curve has come half
    way down from its top to its lowest value, on the steep part that reads back well."""
    t = np.asarray(curve.clock_to_out)
    return curve.offset_at(0.5 * (t[0] + t[-1])) - curve.offsets[0]


def stepped(c: netlist.Corner, cfg: dict, wanted: list[tuple[constraint.Offset, float]],
            cload_ff: float, side=lambda n, value: 0) -> list[tuple[float, float]]:
    """(offset, clock-to-output) of each (Offset, step), a deck a round. A trial whose output stays
    at its first rail, or whose clock-to-output side(n, value) finds too slow to read back, runs
    again further from the clock; one that side finds on the flat tail runs again nearer to it. It
    moves by the step and then twice the last move until a trial on the other side is known, and
    then half way between the two, at most STEPS times."""
    found: list = [None] * len(wanted)
    todo = list(range(len(wanted)))
    offsets = [o for o, _ in wanted]
    steps = [step for _, step in wanted]
    nearer: list = [None] * len(wanted)     # the largest offset found too near the clock
    farther: list = [None] * len(wanted)    # the least offset found too far from it
    for _ in range(STEPS + 1):
        values = constraint.clock_to_out(c, cfg, [offsets[n] for n in todo], cload_ff, may_stay=True)
        left = []
        for n, value in zip(todo, values):
            where = 1 if value is None else side(n, value)
            if where == 0:
                found[n] = (offsets[n].x_ps, value)
                continue

            # next offset
            o = offsets[n]
            if where > 0:
                nearer[n] = o.x_ps if nearer[n] is None else max(nearer[n], o.x_ps)
            else:
                farther[n] = o.x_ps if farther[n] is None else min(farther[n], o.x_ps)
            if nearer[n] is not None and farther[n] is not None:
                x = 0.5 * (nearer[n] + farther[n])
            else:
                x = o.x_ps + where * steps[n]
                steps[n] *= 2
            offsets[n] = constraint.Offset(o.kind, o.d_slew, o.clk_slew, x)
            left.append(n)
        todo = left
        if not todo:
            return found
    o = offsets[todo[0]]
    raise SensitivityError(f"{c.cell.name} {c.name} {o.kind.table} at slews {o.d_slew}, {o.clk_slew} ps: "
                           f"no offset up to the last tried, {o.x_ps:.3f} ps, where the output switches "
                           f"on the steep part of the push-out curve")


def moved_netlists(c: netlist.Corner) -> dict:
    """One netlist per transistor and direction: (transistor, up|down) -> netlist.Corner."""
    means = {s.transistor: s.mean_v for s in c.shifts}
    moved = {}
    for s in c.shifts:
        for d, sign in DIRECTIONS:
            where = "above" if sign > 0 else "below"
            moved[(s.transistor, d)] = netlist.variant(
                c, means | {s.transistor: s.mean_v + sign * s.sigma_v}, f"{s.transistor}_{d}",
                f"{s.transistor} one sigma ({s.sigma_v * 1e3:.3f} mV) {where} its mean shift, the others "
                f"at theirs")
    return moved


def constraint_pass(cfg: dict, c: netlist.Corner, moved: dict, model: CellModel, points: list,
                    cload_ff: float, counted, alongside: list = ()) -> tuple[dict, list]:
    """The boundary on the mean-shift netlist and each move's shift of it (ps) at every point,
    (kind, D slew, clock slew) -> (boundary, {move: shift}). The boundary is the model's own entry,
    or a search on the mean-shift netlist from its interpolation. A move's shift is read from its
    clock-to-output near the boundary against the mean-shift netlist's push-out curve
    (boundary_shift), with no search per transistor. The functions alongside (the delay decks) run
    first in the pool of the searches, and their results come back in order."""
    pushout = float(cfg["characterise"]["pushout"])
    long_offset = float(cfg["characterise"]["long_offset_ps"])
    moves = list(moved)
    if not points:
        return {}, pool.run(lambda fn: _counted(counted, fn), list(alongside))

    # the long-offset trial of the first table of each output edge stands for every table of that
    # edge at a clock slew
    kinds = {kind for kind, _, _ in points}
    long_kind = {}
    for kind in constraint.KINDS:
        if kind in kinds:
            long_kind.setdefault(kind.out_edge, kind)
    long_slews = sorted({cs for _, _, cs in points})
    long_d_slew = min(ds for _, ds, _ in points)
    edges = [(edge, cs) for edge in long_kind for cs in long_slews]
    longs_at = [constraint.Offset(long_kind[e], long_d_slew, cs, long_offset) for e, cs in edges]

    def table_value(kind, ds, cs) -> float:
        key = (kind.timing_type, kind.constraint)
        index = tuple(tuple(float(x) for x in axis) for axis in model.constraint_index[key])
        return Table(("constrained_pin_transition", "related_pin_transition"), index,
                     np.asarray(model.constraints[key], dtype=float)).at(ds, cs)

    # the jobs alongside, longest first, then the searches
    searched = [p for p in points if not on_index(model, p)]

    def first(job):
        what, arg = job
        with counted():
            if what == "alongside":
                return arg()
            kind, ds, cs = arg
            return constraint.point(c, cfg, kind, ds, cs, table_value(kind, ds, cs), constraint.NEXT_STEP_PS,
                                    cload_ff).x

    jobs = [("alongside", fn) for fn in alongside] + [("search", p) for p in searched]
    results = pool.run(first, jobs)
    done = dict(zip([("search", p) for p in searched], results[len(alongside):]))
    boundaries = {p: done[("search", p)] if p in searched else table_value(*p) for p in points}

    # push-out curves on the mean-shift netlist, and its long offsets that the moves' are taken from
    def curve_deck(p):
        with counted():
            if p is None:
                return constraint.clock_to_out(c, cfg, longs_at, cload_ff)
            kind, ds, cs = p
            offsets = [constraint.Offset(kind, ds, cs, long_offset)]
            offsets += [constraint.Offset(kind, ds, cs, boundaries[p] + h) for h in LADDER_PS]
            return constraint.clock_to_out(c, cfg, offsets, cload_ff)

    found = dict(zip(points + [None], pool.run(curve_deck, points + [None])))
    base_longs = found[None]
    curves = {p: Curve.falling_part(tuple(boundaries[p] + h for h in LADDER_PS), tuple(found[p][1:]))
              for p in points}
    long_base = {p: found[p][0] for p in points}

    def long_change(t_long: list, kind, cs) -> float:
        """The move's change of long-offset clock-to-output for this kind's output edge."""
        n = edges.index((kind.out_edge, cs))
        return t_long[n] - base_longs[n]

    # first trials: the long offset per output edge and clock slew, then each point half way down
    def trials_one(m):
        with counted():
            longs = constraint.clock_to_out(moved[m], cfg, longs_at, cload_ff)
            wanted = [(constraint.Offset(kind, ds, cs, boundaries[(kind, ds, cs)] + reach(curves[(kind, ds, cs)])),
                       reach(curves[(kind, ds, cs)])) for kind, ds, cs in points]
            return longs, stepped(moved[m], cfg, wanted, cload_ff,
                                  lambda n, value: curves[points[n]].side(
                                      value - long_change(longs, points[n][0], points[n][2])))

    ones = dict(zip(moves, pool.run(trials_one, moves)))

    # first estimates, and which of them a second trial refines
    def shift_of(m, n, offset, value) -> float:
        kind, ds, cs = points[n]
        try:
            return boundary_shift(curves[points[n]], long_base[points[n]], pushout,
                                  long_change(ones[m][0], kind, cs), offset, value)
        except SensitivityError as e:
            raise SensitivityError(f"{c.cell.name} {c.name} {kind.table} at slews {ds}, {cs} ps, "
                                   f"{m[0]} one sigma {m[1]}: {e}") from None

    shifts = {(m, n): shift_of(m, n, *ones[m][1][n]) for m in moves for n in range(len(points))}
    refined = {m: [n for n in range(len(points)) if abs(shifts[(m, n)]) >= REFINE_SHARE * math.sqrt(
               sum(shifts[(u, n)] ** 2 for u in moves if u[1] == m[1]))] for m in moves}

    # second trials: just above each move's own boundary as the first trial places it
    def trials_two(m):
        with counted():
            if not refined[m]:
                return []
            wanted = []
            for n in refined[m]:
                x = boundaries[points[n]] + shifts[(m, n)] + MARGIN_PS
                kind, ds, cs = points[n]
                wanted.append((constraint.Offset(kind, ds, cs, x), MARGIN_PS))
            return stepped(moved[m], cfg, wanted, cload_ff,
                           lambda k, value: curves[points[refined[m][k]]].side(
                               value - long_change(ones[m][0], points[refined[m][k]][0],
                                                   points[refined[m][k]][2])))

    for m, trials in zip(moves, pool.run(trials_two, moves)):
        for n, (offset, value) in zip(refined[m], trials):
            shifts[(m, n)] = shift_of(m, n, offset, value)

    out = {p: (boundaries[p], {m: shifts[(m, n)] for m in moves}) for n, p in enumerate(points)}
    return out, results[:len(alongside)]


def _counted(counted, fn):
    with counted():
        return fn()


def _changes(entries: dict, table: str, index: tuple, names: list, direction: str) -> np.ndarray:
    """A direction's shifts of a constraint over its sigma index, [transistor][D slew][clock slew]."""
    kind = KIND[table]
    return np.array([[[entries[(kind, ds, cs)][1][(t, direction)] for cs in index[1]] for ds in index[0]]
                     for t in names])


def sigma_at(entries: dict, points: list, names: list, skews: list, kurtoses: list) -> np.ndarray:
    """The second-order sigma at each point, from its own central differences."""
    up = np.array([[entries[p][1][(t, "up")] for p in points] for t in names])
    down = np.array([[entries[p][1][(t, "down")] for p in points] for t in names])
    return second_order((up - down) / 2, (up + down) / 2, skews, kurtoses)


def run(cfg: dict, c: netlist.Corner, model: CellModel, g: Grid, cload_ff: float,
        title: str = "udalshift lib") -> Sensitivity:
    """m(mu + sigma_i e_i) - m(mu) and m(mu - sigma_i e_i) - m(mu) of every figure at every point of
    the grid: the change when transistor i alone moves one sigma above or below its mean shift. A
    delay is the difference of two decks. Each constraint table's sigma index grows by interval
    where the sigma interpolated at a refinement point of its own (offgrid.refinement) differs from
    the sigma computed there by more than REFINE_STANDARD_ERRORS plain standard errors (refinement_threshold),
    within [characterise] growth_rounds; the interval gains the kit's slew inside it (the upper of
    two at a tie) or its logarithmic midpoint. Progress goes to stderr under title, a pass at a time."""
    if not c.shifted or not c.shifts:
        raise KitError(f"{c.cell.name} {c.name}: sensitivities need a shifted corner")
    names = [s.transistor for s in c.shifts]
    moves = [(t, d) for t in names for d, _ in DIRECTIONS]
    moved = moved_netlists(c)
    skews = [defect.skewness(s.traps) for s in c.shifts]
    kurtoses = [defect.excess_kurtosis(s.traps) for s in c.shifts]
    samples = int(cfg["checks"]["sigma"]["constraint_samples"])
    passes = []

    def one_pass(what: str, round_: int, points: list, alongside: list = ()) -> tuple[dict, list]:
        group = f"{c.cell.name} {c.name} {what}" + (f", round {round_}" if round_ else "")
        searched = sum(not on_index(model, p) for p in points)
        jobs = len(alongside) + searched + len(points) + 1 + 2 * len(moves)
        planned = len(alongside) + planned_decks(len(names), len(points), searched)
        progress = Progress(title, {group: (jobs, planned)})
        found = constraint_pass(cfg, c, moved, model, points, cload_ff, lambda: progress.job(group), alongside)
        counts = progress.counts[group]
        passes.append({"what": what, "round": round_, "points": len(points), "decks": counts.get("decks", 0),
                       "analyses": counts.get("analyses", 0), "cached": counts.get("cached", 0)})
        return found

    # the delays of the whole index beside the constraint sigma grid's first points, the delay decks
    # first because they are longest
    delay_jobs = [lambda m=m: delay.points(moved[m], cfg, list(g.slews), list(g.loads)) for m in moves]
    delay_jobs.append(lambda: delay.points(c, cfg, list(g.slews), list(g.loads)))
    first = [p for table, index in g.constraint_index.items() for p in table_points(table, index)]
    entries, delays = one_pass("sensitivity", 0, first, delay_jobs)
    searched = {table: list(itertools.product(*index)) for table, index in g.constraint_index.items()}
    refinement = {table: [] for table in g.constraint_index}
    rounds = [0]

    # growth of each constraint table's sigma index
    def fill(todo: dict) -> None:
        wanted = [p for table, index in todo.items() for p in table_points(table, index) if p not in entries]
        for table, index in todo.items():
            searched[table] += [at for at in itertools.product(*index) if at not in searched[table]]
        if wanted:
            entries.update(one_pass("sigma grid", rounds[0], wanted)[0])

    def check(todo: dict) -> dict:
        tables = {table: Table(("row", "column"), index, sigma_at(
            entries, table_points(table, index), names, skews, kurtoses).reshape(len(index[0]), len(index[1])))
            for table, index in todo.items()}
        at = {table: offgrid.refinement(t) for table, t in tables.items()}
        wanted = list(dict.fromkeys((KIND[table], *p) for table, points in at.items() for p in points
                                    if (KIND[table], *p) not in entries))
        if wanted:
            entries.update(one_pass("sigma refinement", rounds[0], wanted)[0])
        out = {}
        for table, points in at.items():
            direct = sigma_at(entries, [(KIND[table], *p) for p in points], names, skews, kurtoses)
            out[table] = []
            for p, d in zip(points, direct):
                interpolated, direct = tables[table].at(*p), float(d)
                threshold = refinement_threshold(direct, samples)
                ok = bool(abs(interpolated - direct) <= threshold)
                refinement[table].append({"round": rounds[0], "at": list(p), "interpolated": interpolated,
                                          "direct": direct, "threshold": threshold, "within": ok})
                if p not in searched[table]:
                    searched[table].append(p)
                out[table].append((p, interpolated - direct, ok))
        rounds[0] += 1
        return out

    kit_index = {table: (g.slews, g.slews) for table in g.constraint_index}
    grown = growth.run(dict(g.constraint_index), kit_index, fill, check, cfg["characterise"]["growth_rounds"])

    # changes a direction, as [transistor][row][column]
    final = Grid(g.slews, g.loads, {table: grown[table].index for table in g.constraint_index})
    base = {f: np.array([row[f] for row in delays[-1]]) for f in delay.FIGURES}
    changes = {}
    for d, _ in DIRECTIONS:
        changes[d] = {f: np.array([[row[f] for row in delays[moves.index((t, d))]] for t in names]) - base[f][np.newaxis]
                      for f in delay.FIGURES}
        for table, index in final.constraint_index.items():
            changes[d][tuple(table.split())] = _changes(entries, table, index, names, d)
    for table, index in final.constraint_index.items():
        kind = KIND[table]
        base[tuple(table.split())] = np.array([[entries[(kind, ds, cs)][0] for cs in index[1]] for ds in index[0]])

    # transistors by their .cdl names and nets, with the .sp name the netlists use
    transistors = []
    for s in c.shifts:
        t = c.cell.schematic[s.transistor]
        transistors.append({"name": t.name, "gate": t.gate, "channel": list(t.channel),
                            "netlist_name": s.transistor, "model": s.model, "nfin": s.nfin,
                            "sigma_mv": s.sigma_v * 1e3, "mean_mv": s.mean_v * 1e3, "traps": s.traps,
                            "skew": defect.skewness(s.traps), "excess_kurtosis": defect.excess_kurtosis(s.traps)})
    growth_record = {table: {"rounds": grown[table].rounds, "refinement": refinement[table],
                             "missed": [[list(at), error] for at, error, _ in grown[table].missed],
                             "searched": [list(at) for at in searched[table]]}
                     for table in g.constraint_index}
    return Sensitivity(c.cell.name, c.name, final, transistors, changes["up"], changes["down"], base,
                       growth_record, passes)
