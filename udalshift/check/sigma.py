from __future__ import annotations

import json
import math
import sys
import threading
from dataclasses import dataclass

import numpy as np

from .. import kit, pool
from ..cell import constraint, delay, netlist, offgrid, sensitivity
from ..errors import CheckError
from ..liberty import header, tables
from ..shift import defect
from .constraints import CLOCK_SLEW, DATA_SLEW, off_grid, points, searched_of, unseen

DELAY = {"ocv_sigma_cell_rise": "cell_rise", "ocv_sigma_cell_fall": "cell_fall",
         "ocv_sigma_rise_transition": "rise_transition", "ocv_sigma_fall_transition": "fall_transition"}
TIMING_TYPES = ("setup_rising", "hold_rising")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = (DATA_SLEW, CLOCK_SLEW)


@dataclass
class Point:
    table: str              # e.g. "QN ocv_sigma_cell_rise", "D hold_rising ocv_sigma_fall_constraint"
    at: tuple               # index values, in the table's own order
    written: float          # the sigma table, interpolated (ps)
    samples: list | None = None     # the figure in each Monte Carlo sample (ps)
    base: float | None = None       # the figure on the mean-shift netlist (ps)
    left_out: bool = False  # a table of the sensitivity record that the library leaves out
    first_order: float | None = None        # sqrt(sum a_i^2) at the point (ps)
    closed_form_mean_shift: float | None = None     # sum c_i at the point (ps)
    projection: float | None = None         # spread of sum a_i x_ik over the samples' own draws (ps)
    variables: tuple = DELAY_VARIABLES      # the written table's own variables, in order
    failing: list | None = None     # a constraint sample's search answer is a bracket: its failing ends
    model: list | None = None       # the control: sum a_i x_ik + c_i x_ik^2 on each sample's draws (ps)
    model_sigma: float | None = None        # the control's own sigma, in closed form (ps)

    def _values(self) -> np.ndarray:
        if self.samples is None or len(self.samples) < 2:
            raise CheckError(f"{self.table} at {self.at}: fewer than two Monte Carlo samples")
        return np.asarray(self.samples, dtype=float)

    def _model(self) -> np.ndarray:
        if self.model is None or self.model_sigma is None:
            raise CheckError(f"{self.table} at {self.at}: no control (the written slopes and curvatures on "
                             f"the samples' draws)")
        model = np.asarray(self.model, dtype=float)
        if len(model) != len(self._values()) or not np.all(np.isfinite(model)) \
                or not (math.isfinite(self.model_sigma) and self.model_sigma >= 0):
            raise CheckError(f"{self.table} at {self.at}: the control has {len(model)} values for "
                             f"{len(self._values())} samples, or one that is not finite")
        return model

    def _failing(self) -> np.ndarray | None:
        if self.failing is None:
            return None
        ends = np.asarray([np.nan if x is None else x for x in self.failing], dtype=float)
        if len(ends) != len(self._values()) or not np.all(np.isfinite(ends)):
            raise CheckError(f"{self.table} at {self.at}: a search's failing end is missing or not finite")
        return ends

    @property
    def monte_carlo(self) -> float:
        """The samples' standard deviation, plain Monte Carlo."""
        return float(np.std(self._values(), ddof=1))

    @property
    def monte_carlo_failing(self) -> float | None:
        """The failing ends' standard deviation, where each sample is a search's bracket."""
        ends = self._failing()
        return None if ends is None else float(np.std(ends, ddof=1))

    @property
    def model_spread(self) -> float:
        """The control's standard deviation over the same draws."""
        return float(np.std(self._model(), ddof=1))

    @property
    def sigma(self) -> float:
        """The estimate the check judges by: the control's closed-form sigma, plus the samples'
        spread less the control's spread on the same draws."""
        return estimate(self._values(), self._model(), self.model_sigma)

    @property
    def sigma_failing(self) -> float | None:
        ends = self._failing()
        return None if ends is None else estimate(ends, self._model(), self.model_sigma)

    @property
    def own_error(self) -> float:
        """The estimate's own standard error, by the jackknife."""
        return jackknife(self._values(), self._model())

    @property
    def own_error_failing(self) -> float | None:
        ends = self._failing()
        return None if ends is None else jackknife(ends, self._model())

    @property
    def standard_error(self) -> float:
        """The standard error of a plain sample standard deviation of N samples, s/sqrt(2(N - 1)),
        taken at the smaller of the written sigma and the estimate: the relative side of the
        bound."""
        return plain_error(self.written, self.sigma, len(self._values()))

    @property
    def error(self) -> float:
        return self.written - self.sigma

    def _ends(self) -> list[tuple[float, float, float]]:
        """(error, standard error, own error) for the samples' passing ends and, where each sample
        is a search's bracket, for their failing ends too."""
        count = len(self._values())
        ends = [(self.sigma, self.own_error)]
        if self.failing is not None:
            ends.append((self.sigma_failing, self.own_error_failing))
        return [(self.written - s, plain_error(self.written, s, count), own) for s, own in ends]

    def within(self, bound_ps: float, standard_errors: float) -> bool:
        return all(within(e, se, bound_ps, standard_errors, own) for e, se, own in self._ends())

    def share(self, bound_ps: float, standard_errors: float) -> float:
        """The larger share of its tighter bound, over both ends."""
        return max(share(e, se, bound_ps, standard_errors, own) for e, se, own in self._ends())

    def chance(self, bound_ps: float, standard_errors: float) -> float:
        """The chance that a table exactly right misses here, over both ends."""
        return max(miss_chance(se, bound_ps, standard_errors, own) for _, se, own in self._ends())

    @property
    def ratio(self) -> float:
        if self.sigma == 0:
            raise CheckError(f"{self.table} at {self.at}: the samples do not spread")
        return self.written / self.sigma

    @property
    def mean_shift(self) -> float:
        """E[m] - m(mu), measured."""
        if self.base is None:
            raise CheckError(f"{self.table} at {self.at}: no mean-shift value")
        return float(np.mean(self._values())) - self.base

    @property
    def mean_standard_error(self) -> float:
        return self.monte_carlo / math.sqrt(len(self._values()))


# THE ESTIMATE

def estimate(samples: np.ndarray, model: np.ndarray, model_sigma: float) -> float:
    """sigma of the figure by a control variate: model_sigma + s(samples) - s(model), both
    standard deviations over the same draws."""
    return float(model_sigma + np.std(samples, ddof=1) - np.std(model, ddof=1))


def _left_one_out(values: np.ndarray) -> np.ndarray:
    """The standard deviation with each value left out in turn."""
    n = len(values)
    centred = values - np.mean(values)
    total, squares = np.sum(centred), np.sum(centred ** 2)
    variance = (squares - centred ** 2 - (total - centred) ** 2 / (n - 1)) / (n - 2)
    return np.sqrt(np.maximum(variance, 0.0))


def jackknife(samples: np.ndarray, model: np.ndarray) -> float:
    """The jackknife standard error of s(samples) - s(model), the same draw left out of both."""
    samples, model = np.asarray(samples, dtype=float), np.asarray(model, dtype=float)
    n = len(samples)
    if n < 3 or len(model) != n:
        raise CheckError(f"a jackknife needs three or more samples with a control value each, not {n} "
                         f"and {len(model)}")
    left = _left_one_out(samples) - _left_one_out(model)
    return float(math.sqrt((n - 1) / n * np.sum((left - np.mean(left)) ** 2)))


def plain_error(written: float, sigma: float, count: int) -> float:
    """min(written, sigma) / sqrt(2 (count - 1))."""
    return min(written, sigma) / math.sqrt(2 * (count - 1))


# TABLES AND POINTS

def _delay_key(kind: str) -> tuple:
    return ("QN", "CLK", "rising_edge", kind)


def _constraint_key(timing_type: str, which: str) -> tuple:
    return ("D", "CLK", timing_type, f"ocv_sigma_{which}")


def lvf_name(key: tuple) -> str:
    """A table's name as udalshift.cell.sensitivity.lvf_name gives it."""
    return key[3] if key[2] == "rising_edge" else f"{key[2]} {key[3]}"


def wanted_keys(library, cell: str, source: str) -> list:
    """The sigma tables of the written model: every delay figure, and each setup and hold table
    the library holds."""
    nldm = tables.constraints(library, cell, source)
    return ([_delay_key(kind) for kind in DELAY]
            + [_constraint_key(t, c) for t in TIMING_TYPES for c in ("rise_constraint", "fall_constraint")
               if ("D", "CLK", t, c, None) in nldm])


def written(library, cell: str, source: str, left_out: set = frozenset()) -> dict:
    """Every sigma table the library must carry, or CheckError naming the first missing one; a
    table left out must not be there."""
    found = tables.sigma(library, cell, source)
    wanted = wanted_keys(library, cell, source)
    extra = sorted(lvf_name(key) for key in found if key not in wanted)
    if extra:
        raise CheckError(f"{source}: {cell} has {', '.join(extra)}, of no table the library holds")
    for key in wanted:
        if lvf_name(key) in left_out:
            if key in found:
                raise CheckError(f"{source}: {cell} has {lvf_name(key)}, which the configuration "
                                 f"leaves out")
        elif key not in found:
            raise CheckError(f"{source}: {cell} has no {key[3]} on pin {key[0]} ({key[2]} from "
                             f"{key[1]})")
    for key in wanted:
        if key not in found:
            continue
        if key[2] == "rising_edge" and found[key].variables != DELAY_VARIABLES:
            raise CheckError(f"{source}: {key[3]} is not on {' and '.join(DELAY_VARIABLES)}")
        if key[2] != "rising_edge" and set(found[key].variables) != set(CONSTRAINT_VARIABLES):
            raise CheckError(f"{source}: {key[2]} {key[3]} is not on {DATA_SLEW} and {CLOCK_SLEW}")
    return {key: found[key] for key in wanted if key in found}


# SENSITIVITY RECORD

@dataclass
class Figure:
    """One figure's record on its sigma grid: slopes and curvatures [transistor][row][column]."""
    index: tuple            # (rows, columns): (slews, loads) or (D slews, CLK slews)
    slopes: np.ndarray
    curvatures: np.ndarray
    sigma: np.ndarray
    first_order: np.ndarray
    mean_shift: np.ndarray

    def table(self, values: np.ndarray, variables: tuple) -> tables.Table:
        return tables.Table(variables, self.index, np.asarray(values, dtype=float))


def _array(value, shape: tuple, what: str) -> np.ndarray:
    try:
        out = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise CheckError(f"the sensitivity record's {what} is not a table of numbers") from None
    if out.shape != shape or not np.all(np.isfinite(out)):
        raise CheckError(f"the sensitivity record's {what} has shape {out.shape}, not {shape}, or a "
                         f"value that is not finite")
    return out


def figures(record: dict) -> tuple[list[str], dict]:
    """The transistors' netlist names and every figure of the record, by lvf_name."""
    try:
        names = [t["netlist_name"] for t in record["transistors"]]
        grid = record["grid"]
        out = {}
        for kind, figure in DELAY.items():
            entry = record["delay"][figure]
            index = (tuple(float(x) for x in grid["slews_ps"]), tuple(float(x) for x in grid["loads_ff"]))
            out[lvf_name(_delay_key(kind))] = _figure(entry, index, len(names), figure)
        for table, entry in record["constraints"].items():
            timing_type, which = table.split()
            if timing_type not in TIMING_TYPES or which not in ("rise_constraint", "fall_constraint"):
                raise CheckError(f"the sensitivity record names no constraint table: {table!r}")
            index = tuple(tuple(float(x) for x in axis) for axis in grid["constraint_index_ps"][table])
            if len(index) != 2:
                raise CheckError(f"the sensitivity record's {table} index is not two axes")
            out[lvf_name(_constraint_key(timing_type, which))] = _figure(entry, index, len(names), table)
        return names, out
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"the sensitivity record lacks {e}") from None


def _figure(entry: dict, index: tuple, transistors: int, what: str) -> Figure:
    shape = tuple(len(axis) for axis in index)
    return Figure(index, _array(entry["slopes"], (transistors,) + shape, f"{what} slopes"),
                  _array(entry["curvatures"], (transistors,) + shape, f"{what} curvatures"),
                  _array(entry["sigma"], shape, f"{what} sigma"),
                  _array(entry["first_order"], shape, f"{what} first_order"),
                  _array(entry["mean_shift"], shape, f"{what} mean_shift"))


def recorded(found: dict, wanted: list, left_out: set) -> dict:
    """The sigma tables that the library leaves out, from the sensitivity record's figures."""
    out = {}
    for key in wanted:
        if lvf_name(key) in left_out:
            if lvf_name(key) not in found:
                raise CheckError(f"the sensitivity record has no {lvf_name(key)}, which the library leaves out")
            variables = DELAY_VARIABLES if key[2] == "rising_edge" else CONSTRAINT_VARIABLES
            out[key] = found[lvf_name(key)].table(found[lvf_name(key)].sigma, variables)
    return out


def _name(key: tuple) -> str:
    pin, _, timing_type, kind = key
    return f"{pin} {kind}" if timing_type == "rising_edge" else f"{pin} {timing_type} {kind}"


def planned(found: dict, dropped: dict, searched: dict) -> tuple[list[Point], list, dict]:
    """The check points, at the gate's shares of the written index (offgrid.gate). Delay tables: the
    gate's points of every delay table give the slews and loads of one deck, and every table is
    judged at every slew and load of it. Constraint tables: each at the gate's point of the last
    interval of both axes, which must lie off its index and off every point make lib searched for
    that table (searched, setup or hold table name -> (D slew, clock slew) points). Returns the
    points, the delay deck's (slews, loads) and, per constraint table, (kind, d slew, clock slew)
    of its search."""
    every = list(found.items()) + list(dropped.items())
    delays = [(key, table) for key, table in every if key[2] == "rising_edge"]
    slews = sorted({at[0] for _, table in delays for at in points(table)})
    loads = sorted({at[1] for _, table in delays for at in points(table)})
    out = [Point(_name(key), (s, c), table.at(s, c), left_out=key in dropped)
           for key, table in delays for s in slews for c in loads]

    searches = {}
    for key, table in every:
        if key[2] == "rising_edge":
            continue
        at = tuple(offgrid.last_interval_gate(axis) for axis in table.index)
        off_grid([at], table)
        order = table.variables
        which = key[3].removeprefix("ocv_sigma_")
        point = (at[order.index(DATA_SLEW)], at[order.index(CLOCK_SLEW)])
        if f"{key[2]} {which}" not in searched:
            raise CheckError(f"make lib's record of searches has no points for {key[2]} {which}")
        unseen([point], searched[f"{key[2]} {which}"], _name(key))
        out.append(Point(_name(key), at, table.at(*at), left_out=key in dropped, variables=table.variables))
        kind = next(k for k in constraint.KINDS if (k.timing_type, k.constraint) == (key[2], which))
        searches[_name(key)] = (kind, *point)
    return out, (slews, loads), searches


def annotate(p: Point, figure: Figure, draws: np.ndarray, skews: list, kurtoses: list) -> None:
    """First-order sigma, closed-form mean shift, the projection of the draws (x_ik, [sample]
    [transistor] in sigma units) on the slopes, and the control: the slopes and curvatures
    interpolated at the point, taken on each sample's draws, with its closed-form sigma."""
    if p.variables == DELAY_VARIABLES:
        at = p.at
    else:
        at = (p.at[p.variables.index(DATA_SLEW)], p.at[p.variables.index(CLOCK_SLEW)])
    p.first_order = figure.table(figure.first_order, ("row", "column")).at(*at)
    p.closed_form_mean_shift = figure.table(figure.mean_shift, ("row", "column")).at(*at)
    slopes = np.array([figure.table(a, ("row", "column")).at(*at) for a in figure.slopes])
    curvatures = np.array([figure.table(c, ("row", "column")).at(*at) for c in figure.curvatures])
    x = draws[:len(p.samples)]
    p.projection = float(np.std(x @ slopes, ddof=1))
    p.model = (x @ slopes + (x ** 2) @ curvatures).tolist()
    p.model_sigma = float(sensitivity.second_order(slopes[:, None], curvatures[:, None], skews, kurtoses)[0])


# VERDICT

def tighter(standard_error: float, bound_ps: float, standard_errors: float) -> float:
    """The tighter of the two bounds: bound_ps, and standard_errors plain standard errors."""
    return min(bound_ps, standard_errors * standard_error)


def share(error: float, standard_error: float, bound_ps: float, standard_errors: float,
          own_error: float = 0.0) -> float:
    """The larger of |error| and standard_errors of the estimate's own errors, as a share of the
    tighter of the two bounds."""
    # samples that all agree give no spread to measure by: only an exact table is within
    allowed = tighter(standard_error, bound_ps, standard_errors)
    worst = max(abs(error), standard_errors * own_error)
    if allowed <= 0:
        return 0.0 if worst == 0 else math.inf
    return worst / allowed


def within(error: float, standard_error: float, bound_ps: float, standard_errors: float,
           own_error: float = 0.0) -> bool:
    """|error| within the tighter bound, and the estimate decided: standard_errors of its own
    errors within the same bound."""
    allowed = tighter(standard_error, bound_ps, standard_errors)
    return abs(error) <= allowed and standard_errors * own_error <= allowed


def miss_chance(standard_error: float, bound_ps: float, standard_errors: float, own_error: float) -> float:
    """The chance that a table exactly right lies past the tighter bound, the estimate's error taken
    as normal with the jackknife's standard error."""
    allowed = tighter(standard_error, bound_ps, standard_errors)
    if own_error == 0:
        return 0.0
    return math.erfc(allowed / (own_error * math.sqrt(2)))


def any_miss(chances: list[float]) -> float:
    """The chance of one or more misses among independent points, 1 - prod(1 - p), kept exact
    where every p is small."""
    return 0.0 - math.expm1(sum(math.log1p(-p) for p in chances))


def verdict(found: list[Point], bound_ps: float, standard_errors: float) -> dict:
    """Every point of a written table within bound_ps and within standard_errors plain standard
    errors of the estimate, and the estimate decided; per table and overall, the worst is the point
    whose error, or standard_errors of its own errors, is the largest share of the tighter bound.
    Per table also the chance that a table exactly right misses at one or more of its points."""
    def share_of(p: Point) -> float:
        return p.share(bound_ps, standard_errors)

    def within_of(p: Point) -> bool:
        return p.within(bound_ps, standard_errors)

    # a table left out comes back once every point of it is within
    dropped = {}
    for p in found:
        if p.left_out:
            dropped[p.table] = dropped.get(p.table, True) and within_of(p)
    kept = [p for p in found if not p.left_out]
    if not kept:
        raise CheckError("no check points of a written table")

    worst = max(kept, key=share_of)
    by_table = {}
    for p in found:
        if p.table not in by_table or share_of(p) > share_of(by_table[p.table]):
            by_table[p.table] = p
    return {"pass": all(within_of(p) for p in kept), "worst": worst, "worst_share": share_of(worst),
            "points": len(kept), "within": sum(within_of(p) for p in kept),
            "tables": {t: (p, share_of(p), all(within_of(q) for q in found if q.table == t),
                           any_miss([q.chance(bound_ps, standard_errors) for q in found if q.table == t]))
                       for t, p in by_table.items()},
            "left_out_within": sorted(t for t, ok in dropped.items() if ok)}


# MONTE CARLO

def searches_made(scope: str, corner_name: str, cell: str, nldm: dict) -> dict:
    """Setup or hold table name -> the points make lib searched for it, (D slew, clock slew), from
    its record of searches (build/SCOPE/searches/CORNER/CELL.json)."""
    path = kit.ROOT / "build" / scope / "searches" / corner_name / f"{cell}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise CheckError(f"make lib's record of searches {path} does not read: {e}") from None
    return {f"{key[2]} {key[3]}": searched_of(record, f"{key[2]} {key[3]}", 2)
            for key in nldm if key[2] in TIMING_TYPES}


def left_out_of(cfg: dict, scope: str, corner_name: str, cell: str) -> set:
    """The sigma tables the library leaves out, by lvf_name, as make lib's sensitivity record names
    them: those of [characterise.sigma] left_out, and those whose refinement still missed."""
    path = kit.ROOT / "build" / scope / "sensitivity" / corner_name / f"{cell}.json"
    try:
        names = json.loads(path.read_text())["left_out"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
        raise CheckError(f"the sensitivity record {path} does not read: {e}") from None
    if not isinstance(names, list) or not all(isinstance(n, str) for n in names):
        raise CheckError(f"the sensitivity record {path} holds no list of tables left out")
    missing = sorted(sensitivity.left_out(cfg) - set(names))
    if missing:
        raise CheckError(f"the sensitivity record {path} does not leave out {missing}, which the "
                         f"configuration does: run make lib again")
    return set(names)


def corner(cfg: dict, scope: str, corner_name: str, cell: str) -> list[Point]:
    """Every check point of the cell's sigma tables at one shifted corner, with the figure in each
    fixed-seed sample of every transistor's shift (the Milestone 2 sampler): delay_samples decks
    over the delay points and constraint_samples searches at each constraint point."""
    settings = cfg["checks"]["sigma"]
    delay_count, constraint_count = int(settings["delay_samples"]), int(settings["constraint_samples"])
    step = float(settings["step_ps"])
    library_path = kit.ROOT / "build" / scope / "lib" / f"udalshift_asap7_seq_{corner_name}.lib"
    c = netlist.prepare(cfg, cell, corner_name, kit.ROOT / "build" / scope)
    if not c.shifted:
        raise CheckError(f"{corner_name} is not a shifted corner: it has no sigma to check")
    library = tables.parse(library_path)
    missed = left_out_of(cfg, scope, corner_name, cell)
    found = written(library, cell, str(library_path), missed)
    path = kit.ROOT / "build" / scope / "sensitivity" / corner_name / f"{cell}.json"
    try:
        names, record = figures(json.loads(path.read_text()))
    except (OSError, json.JSONDecodeError) as e:
        raise CheckError(f"the sensitivity record {path} does not read: {e}") from None
    if names != [s.transistor for s in c.shifts]:
        raise CheckError(f"the sensitivity record {path} names transistors {names}, not the netlist's")
    dropped = recorded(record, wanted_keys(library, cell, str(library_path)), missed)
    nldm = tables.constraints(library, cell, str(library_path))
    _, loads = header.cell_index(kit.seq_liberty_path(cfg, cell), cell, output="QN", clock="CLK")
    load = constraint.output_load(loads)
    searched = searches_made(scope, corner_name, cell, nldm)
    check_points, (slews, loads_ff), searches = planned(found, dropped, searched)

    # the draws, in sigma units
    root = cfg["seeds"]["root"]
    traps_and_eta = {s.transistor: (s.traps, s.eta_v) for s in c.shifts}
    count = max(delay_count, constraint_count)
    shifts = [defect.sample_cell(traps_and_eta, root, cell, corner_name, k) for k in range(count)]
    draws = np.array([[(sample[s.transistor] - s.mean_v) / s.sigma_v for s in c.shifts] for sample in shifts])
    skews = [defect.skewness(s.traps) for s in c.shifts]
    kurtoses = [defect.excess_kurtosis(s.traps) for s in c.shifts]

    def start(table: str) -> float:
        kind, d_slew, clk_slew = searches[table]
        nldm_table = nldm[("D", "CLK", kind.timing_type, kind.constraint, None)]
        at = [0.0, 0.0]
        at[nldm_table.variables.index(DATA_SLEW)], at[nldm_table.variables.index(CLOCK_SLEW)] = d_slew, clk_slew
        return nldm_table.at(*at)

    # the mean-shift values, then every sample
    jobs = [(None, "delay")] + [(None, t) for t in searches]
    jobs += [(k, "delay") for k in range(delay_count)]
    jobs += [(k, t) for k in range(constraint_count) for t in searches]
    done, lock = [0], threading.Lock()
    base_constraint = {}

    def run(job):
        k, what = job
        if k is None:
            on = c
        else:
            on = netlist.variant(c, shifts[k], f"sample{k}", f"Monte Carlo sample {k} of udalshift check "
                                 f"sigma (seed root {root})")
        if what == "delay":
            value = delay.points(on, cfg, slews, loads_ff)
        else:
            kind, d_slew, clk_slew = searches[what]
            from_ = base_constraint[what] if k is not None else start(what)
            value = constraint.point(on, cfg, kind, d_slew, clk_slew, from_, step, load)
        with lock:
            done[0] += 1
            print(f"check sigma {cell} {corner_name}: {done[0]} of {len(jobs)} decks and searches done",
                  file=sys.stderr, flush=True)
        return value

    # the mean-shift searches first, so that every sample's search starts at their value
    first = 1 + len(searches)
    results = dict(zip(jobs[:first], pool.run(run, jobs[:first])))
    base_constraint.update({t: results[(None, t)].x for t in searches})
    results.update(zip(jobs[first:], pool.run(run, jobs[first:])))

    # each point's samples
    def figure(rows, p: Point) -> float:
        f = DELAY[p.table.split()[-1]]
        return rows[slews.index(p.at[0])][f][loads_ff.index(p.at[1])]

    for p in check_points:
        lvf = p.table.split(" ", 1)[1]
        if p.table.startswith("QN "):
            p.base = figure(results[(None, "delay")], p)
            p.samples = [figure(results[(k, "delay")], p) for k in range(delay_count)]
        else:
            p.base = results[(None, p.table)].x
            p.samples = [results[(k, p.table)].x for k in range(constraint_count)]
            p.failing = [results[(k, p.table)].failed for k in range(constraint_count)]
        annotate(p, record[lvf], draws, skews, kurtoses)
    return check_points
