from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Patch

from ..check.shift import is_number
from .. import config
from ..cell import sensitivity
from ..check import sigma as check_sigma
from ..errors import CheckError
from ..shift import defect
from . import fields

DELAY = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS = ("setup_rising rise_constraint", "setup_rising fall_constraint",
               "hold_rising rise_constraint", "hold_rising fall_constraint")
PAPER = '"Joint Impact of Random Variations and RTN on Dynamic Writeability in 28nm Bulk and FDSOI SRAM"'
POINT_NAMES = ("cell", "corner", "table")
PASS_COUNTS = ("points", "decks", "analyses", "cached")
POINT_FIGURES = ("written", "first_order", "sigma", "standard_error", "own_error", "monte_carlo", "model_sigma",
                 "model_spread", "error", "ratio", "projection", "base", "mean_shift", "mean_standard_error",
                 "closed_form_mean_shift", "chance")
# at a constraint point each sample is a search's bracket: the same figures of its failing ends
FAILING_FIGURES = ("sigma_failing", "own_error_failing", "monte_carlo_failing")
FIGURE_FIELDS = ("up", "down", "slopes", "curvatures")
GRID_FIELDS = ("sigma", "first_order", "mean_shift")
COLOURS = {"nmos": "tab:blue", "pmos": "tab:orange"}

# Every derived table of a record must equal its formula over the record's own up and down tables
# to float rounding. A larger gap means the tables came from different runs, and every figure below
# would be wrong.
TOLERANCE_PS = 1e-6
# The moments and the check's ratios are recomputed from the same floats, so only rounding is allowed.
RELATIVE = 1e-9


@dataclass
class Table:
    """One figure's central differences and sigma on its sigma grid."""
    name: str                   # cell_rise, setup_rising rise_constraint, ...
    axes: tuple                 # ((name, values, unit), (name, values, unit)) of rows and columns
    up: np.ndarray              # [transistor][row][column] (ps)
    down: np.ndarray
    slopes: np.ndarray          # a_i
    curvatures: np.ndarray      # c_i
    sigma: np.ndarray           # [row][column], second order, as written (ps)
    first_order: np.ndarray
    mean_shift: np.ndarray      # sum of c_i
    base: np.ndarray            # the figure on the mean-shift netlist (ps)
    base_name: str              # what base is called in the record
    growth: Growth | None = None    # a constraint table's grid growth


@dataclass
class Growth:
    """How a constraint table's sigma grid grew."""
    rounds: int
    refinement: list            # {round, at, interpolated, direct, threshold, within}
    missed: list                # (at, interpolated less direct) of a table whose refinement still missed


@dataclass
class Record:
    cell: str
    corner: str
    transistors: list
    tables: list
    left_out: list              # LVF tables the library leaves out, by udalshift.cell.sensitivity.lvf_name
    passes: list                # {what, round, points, decks, analyses, cached}


def lvf_name(name: str) -> str:
    """udalshift.cell.sensitivity.lvf_name of a figure named as in the record."""
    words = name.split()
    return f"{words[0]} ocv_sigma_{words[1]}" if len(words) == 2 else f"ocv_sigma_{name}"


FIGURES = {lvf_name(name): name for name in DELAY + CONSTRAINTS}


# READING

def _axis(values, what: str) -> np.ndarray:
    if not isinstance(values, list) or not values:
        raise CheckError(f"{what} is not a list of index values")
    return fields.numbers(values, (len(values),), what)


def _agrees(found: np.ndarray, wanted: np.ndarray, what: str, formula: str) -> None:
    gap = float(np.max(np.abs(found - wanted)))
    # written as a negation, so that a NaN from a garbled record fails too
    if not gap <= TOLERANCE_PS:
        raise CheckError(f"{what} departs from {formula} by {gap:.3g} ps (at most {TOLERANCE_PS:g})")


def _moment(found: dict, key: str, wanted: float, formula: str, where: str) -> float:
    value = fields.number(found, key, where)
    if not math.isclose(value, wanted, rel_tol=RELATIVE):
        raise CheckError(f"{where} {key} {value!r} is not {formula} = {wanted!r}")
    return value


def _transistor(found, where: str) -> dict:
    for key in ("name", "netlist_name", "model", "gate"):
        fields.name(found, key, where)
    fields.count(found, "nfin", where, 1)
    fields.number(found, "sigma_mv", where)
    fields.number(found, "mean_mv", where)
    channel = fields.field(found, "channel", where)
    if not (isinstance(channel, (list, tuple)) and len(channel) == 2
            and all(isinstance(net, str) for net in channel)):
        raise CheckError(f"{where} channel is not a pair of net names: {channel!r}")

    traps = fields.number(found, "traps", where)
    if traps <= 0:
        raise CheckError(f"{where} traps is not above zero: {traps!r}")
    _moment(found, "skew", defect.skewness(traps), "3/sqrt(2 NT)", where)
    _moment(found, "excess_kurtosis", defect.excess_kurtosis(traps), "6/NT", where)
    return found


def _transistors(record, where: str) -> list[dict]:
    found = fields.field(record, "transistors", where)
    if not isinstance(found, list) or not found:
        raise CheckError(f"{where} transistors is not a list of at least one transistor")
    return [_transistor(t, f"{where} transistor {n}") for n, t in enumerate(found)]


def _consistent(table: Table, transistors: list[dict], what: str) -> None:
    skew = [t["skew"] for t in transistors]
    excess_kurtosis = [t["excess_kurtosis"] for t in transistors]
    _agrees(table.slopes, (table.up - table.down) / 2, f"{what} slopes", "(up - down)/2")
    _agrees(table.curvatures, (table.up + table.down) / 2, f"{what} curvatures", "(up + down)/2")
    try:
        second = sensitivity.second_order(table.slopes, table.curvatures, skew, excess_kurtosis)
        first, mean = sensitivity.first_order(table.slopes), sensitivity.mean_shift(table.curvatures)
    except sensitivity.SensitivityError as e:
        raise CheckError(f"{what}: {e}") from None
    _agrees(table.sigma, second, f"{what} sigma", "the second-order sigma of its slopes and curvatures")
    _agrees(table.first_order, first, f"{what} first_order", "sqrt(sum a_i^2)")
    _agrees(table.mean_shift, mean, f"{what} mean_shift", "sum c_i")


def _constraint_names(record, where: str) -> list[str]:
    """The constraint tables the record holds, in the usual order: those the library's NLDM holds,
    so fewer than four where a table was left out of it."""
    figures = fields.field(record, "constraints", where)
    if not isinstance(figures, dict):
        raise CheckError(f"{where} constraints is not a table of figures: {figures!r}")
    unknown = sorted(set(figures) - set(CONSTRAINTS))
    if unknown:
        raise CheckError(f"{where} constraints names no constraint table: {unknown}")
    return [name for name in CONSTRAINTS if name in figures]


def _grid(record, where: str, constraints: list[str]) -> dict:
    grid = fields.field(record, "grid", where)
    delay = (("clock slew", _axis(fields.field(grid, "slews_ps", f"{where} grid"), f"{where} grid slews_ps"), "ps"),
             ("load", _axis(fields.field(grid, "loads_ff", f"{where} grid"), f"{where} grid loads_ff"), "fF"))
    indices = fields.field(grid, "constraint_index_ps", f"{where} grid")
    at = f"{where} grid constraint_index_ps"
    if not isinstance(indices, dict):
        raise CheckError(f"{at} is not an index per table: {indices!r}")
    spare = sorted(set(indices) - set(constraints))
    if spare:
        raise CheckError(f"{at} has {spare}, of no constraint table of the record")
    out = {name: delay for name in DELAY}
    for name in constraints:
        index = fields.field(indices, name, at)
        if not isinstance(index, list) or len(index) != 2:
            raise CheckError(f"{at} {name} is not two axes, D slew and CLK slew: {index!r}")
        out[name] = (("D slew", _axis(index[0], f"{at} {name} D slew"), "ps"),
                     ("CLK slew", _axis(index[1], f"{at} {name} CLK slew"), "ps"))
    return out


def _growth(figure, what: str, samples: int) -> Growth:
    """A constraint table's rounds, refinement points and misses. Each refinement point's threshold
    must be a third of a plain standard error, at check sigma's count of samples and its directly
    computed sigma, and its within must follow it. The last round misses exactly when the table's
    refinement still missed."""
    rounds = fields.count(figure, "rounds", what, 0)
    found = fields.field(figure, "refinement", what)
    if not isinstance(found, list) or not found:
        raise CheckError(f"{what} refinement is not a list of at least one point")
    refinement = []
    for n, entry in enumerate(found):
        at = f"{what} refinement point {n}"
        round_ = fields.count(entry, "round", at, 0)
        if round_ > rounds:
            raise CheckError(f"{at} round {round_} is past the table's {rounds} rounds")
        point = fields.numbers(fields.field(entry, "at", at), (2,), f"{at} at")
        interpolated, direct = fields.number(entry, "interpolated", at), fields.number(entry, "direct", at)
        threshold, claimed = fields.number(entry, "threshold", at), fields.flag(entry, "within", at)
        wanted = sensitivity.refinement_threshold(direct, samples)
        if not math.isclose(threshold, wanted, rel_tol=RELATIVE):
            raise CheckError(f"{at} threshold {threshold!r} is not a third of a standard error of "
                             f"{samples} samples at {direct!r} ps, {wanted!r}")
        if claimed != (abs(interpolated - direct) <= threshold):
            raise CheckError(f"{at} says within is {claimed}, but interpolated {interpolated!r} and direct "
                             f"{direct!r} ps against a threshold of {threshold!r} ps say {not claimed}")
        refinement.append({"round": round_, "at": tuple(point), "interpolated": interpolated, "direct": direct,
                           "threshold": threshold, "within": claimed})
    if {p["round"] for p in refinement} != set(range(rounds + 1)):
        raise CheckError(f"{what} refinement points do not cover rounds 0 to {rounds}")

    missed = fields.field(figure, "missed", what)
    if not isinstance(missed, list) or not all(isinstance(m, list) and len(m) == 2 and is_number(m[1])
                                               for m in missed):
        raise CheckError(f"{what} missed is not a list of points with their differences: {missed!r}")
    missed = [(tuple(fields.numbers(m[0], (2,), f"{what} missed {n} point")), float(m[1])) for n, m in enumerate(missed)]
    last = [p for p in refinement if p["round"] == rounds]
    if bool(missed) == all(p["within"] for p in last):
        raise CheckError(f"{what} missed {'names a point' if missed else 'is empty'}, but its refinement points "
                         f"of round {rounds} {'all lie' if missed else 'do not all lie'} within their threshold")
    searched = fields.field(figure, "searched", what)
    if not isinstance(searched, list):
        raise CheckError(f"{what} searched is not a list of points: {searched!r}")
    for n, point in enumerate(searched):
        fields.numbers(point, (2,), f"{what} searched point {n}")
    return Growth(rounds, refinement, missed)


def _tables(record, where: str, transistors: list[dict], samples: int) -> list[Table]:
    constraints = _constraint_names(record, where)
    grid = _grid(record, where, constraints)
    out = []
    for group, names, base_name in (("delay", DELAY, "base"), ("constraints", constraints, "boundary")):
        figures = fields.field(record, group, where)
        for name in names:
            figure = fields.field(figures, name, f"{where} {group}")
            what = f"{where} {group} {name}"
            axes = grid[name]
            shape = (len(axes[0][1]), len(axes[1][1]))
            per_transistor = [fields.numbers(fields.field(figure, key, what), (len(transistors),) + shape, f"{what} {key}")
                              for key in FIGURE_FIELDS]
            per_point = [fields.numbers(fields.field(figure, key, what), shape, f"{what} {key}")
                         for key in GRID_FIELDS + (base_name,)]
            growth = _growth(figure, what, samples) if group == "constraints" else None
            table = Table(name, axes, *per_transistor, *per_point, base_name, growth)
            _consistent(table, transistors, what)
            out.append(table)
    return out


def _passes(record, where: str) -> list[dict]:
    found = fields.field(record, "passes", where)
    if not isinstance(found, list) or not found:
        raise CheckError(f"{where} passes is not a list of at least one pass")
    for n, entry in enumerate(found):
        at = f"{where} pass {n}"
        fields.name(entry, "what", at)
        fields.count(entry, "round", at, 0)
        for key in PASS_COUNTS:
            fields.count(entry, key, at, 0)
    return found


def read_record(record, samples: int) -> Record:
    """One sensitivity record, or CheckError naming its first missing or garbled part. samples is
    check sigma's count of constraint samples, which sets the refinement threshold."""
    cell = fields.name(record, "cell", "a sensitivity record")
    corner = fields.name(record, "corner", f"the sensitivity record of {cell}")
    where = f"the sensitivity record of {cell} at {corner}"
    transistors = _transistors(record, where)
    left_out = fields.field(record, "left_out", where)
    if not isinstance(left_out, list) or not all(isinstance(name, str) for name in left_out):
        raise CheckError(f"{where} left_out is not a list of table names: {left_out!r}")
    unknown = sorted(set(left_out) - set(FIGURES))
    if unknown:
        raise CheckError(f"{where} left_out names no LVF table: {unknown}")
    tables = _tables(record, where, transistors, samples)
    missed = sorted(lvf_name(t.name) for t in tables
                    if t.growth and t.growth.missed and lvf_name(t.name) not in left_out)
    if missed:
        raise CheckError(f"{where} left_out lacks {missed}, whose refinement still missed")
    return Record(cell, corner, transistors, tables, left_out, _passes(record, where))


def _run(runs, where: str) -> dict:
    for key in ("date", "commit"):
        fields.name(runs, key, where)
    return runs


def point_lvf_name(point: dict, where: str = "the sigma check record") -> str:
    """The LVF table of a check point ("QN ocv_sigma_cell_fall" gives ocv_sigma_cell_fall)."""
    name = " ".join(point["table"].split()[1:])
    if name not in FIGURES:
        raise CheckError(f"{where} table {point['table']!r} names no LVF table")
    return name


def _ends(point: dict) -> list[tuple[float, float, float]]:
    """(error, plain standard error, own error) of the passing ends and, at a constraint point, of
    the failing ends."""
    written, count = point["written"], point["samples"]
    ends = [(point["sigma"], point["own_error"])]
    if point["sigma_failing"] is not None:
        ends.append((point["sigma_failing"], point["own_error_failing"]))
    return [(written - s, check_sigma.plain_error(written, s, count), own) for s, own in ends]


def share(point: dict, bound_ps: float, standard_errors: float) -> float:
    return max(check_sigma.share(e, se, bound_ps, standard_errors, own) for e, se, own in _ends(point))


def within(point: dict, bound_ps: float, standard_errors: float) -> bool:
    """Within the tighter bound, and decided to standard_errors of its own errors, for the estimate
    of the samples' passing ends and, at a constraint point, of their failing ends too."""
    return all(check_sigma.within(e, se, bound_ps, standard_errors, own) for e, se, own in _ends(point))


def chance(point: dict, bound_ps: float, standard_errors: float) -> float:
    return max(check_sigma.miss_chance(se, bound_ps, standard_errors, own) for _, se, own in _ends(point))


def is_constraint(name: str) -> bool:
    return FIGURES[name] in CONSTRAINTS


def _point(point, at: str, bound_ps: float, standard_errors: float) -> None:
    for key in POINT_NAMES:
        fields.name(point, key, at)
    for key in POINT_FIGURES:
        fields.number(point, key, at)
    fields.numbers(fields.field(point, "at", at), (2,), f"{at} at")
    count = fields.count(point, "samples", at, 2)
    fields.flag(point, "left_out", at)
    claimed = fields.flag(point, "within", at)
    name = point_lvf_name(point, at)

    # a constraint sample is a search's bracket, and its failing ends spread too
    for key in FAILING_FIGURES:
        value = fields.field(point, key, at)
        if is_constraint(name) and not is_number(value):
            raise CheckError(f"{at} {key} is not a finite number at a constraint point: {value!r}")
        if not is_constraint(name) and value is not None:
            raise CheckError(f"{at} {key} is not null at a delay point: {value!r}")
    failing = point["sigma_failing"]

    # the derived figures, from the point's own numbers
    written, sigma = point["written"], point["sigma"]
    _agrees(np.array(sigma), np.array(point["model_sigma"] + point["monte_carlo"] - point["model_spread"]),
            f"{at} sigma", "model_sigma + monte_carlo - model_spread")
    _agrees(np.array(point["error"]), np.array(written - sigma), f"{at} error", "written - sigma")
    if sigma == 0:
        raise CheckError(f"{at} has an estimated sigma of zero, so no ratio")
    if not math.isclose(point["ratio"], written / sigma, rel_tol=RELATIVE):
        raise CheckError(f"{at} ratio {point['ratio']!r} is not written/sigma = {written / sigma!r}")
    _agrees(np.array(point["standard_error"]), np.array(check_sigma.plain_error(written, sigma, count)),
            f"{at} standard_error", "min(written, sigma)/sqrt(2(N - 1))")
    if not math.isclose(point["chance"], chance(point, bound_ps, standard_errors), rel_tol=1e-6, abs_tol=1e-12):
        raise CheckError(f"{at} chance {point['chance']!r} is not that of its own errors, "
                         f"{chance(point, bound_ps, standard_errors)!r}")
    if claimed != within(point, bound_ps, standard_errors):
        ends = "" if failing is None else f" and the failing ends' estimate of {failing:.3f} ps"
        raise CheckError(f"{at} ({point['table']} of {point['cell']} at {point['corner']}) says within is "
                         f"{claimed}, but its error of {point['error']:+.3f} ps{ends}, own standard error "
                         f"{point['own_error']:.3f} ps, against {bound_ps:g} ps and {standard_errors:g} standard "
                         f"errors of {point['standard_error']:.3f} ps says {not claimed}")


def read_check(check) -> None:
    """The check record, or CheckError naming its first missing or garbled part."""
    where = "the sigma check record"
    bound_ps = fields.number(check, "bound_ps", where)
    standard_errors = fields.number(check, "standard_errors", where)
    samples = fields.field(check, "samples", where)
    for key in ("delay", "constraint"):
        fields.count(samples, key, f"{where} samples", 2)
    fields.count(check, "seed_root", where, 0)
    runs = _run(fields.field(check, "runs", where), f"{where} runs")
    fields.count(runs, "analyses", f"{where} runs", 0)
    fields.number(runs, "minutes", f"{where} runs")

    points = fields.field(check, "points", where)
    if not isinstance(points, list) or not points:
        raise CheckError(f"{where} points is not a list of at least one point")
    for n, point in enumerate(points):
        _point(point, f"{where} point {n}", bound_ps, standard_errors)


def read_lib_runs(lib_runs) -> dict:
    if not isinstance(lib_runs, list) or not lib_runs:
        raise CheckError("the characterisation's runs are not a list of at least one run")
    return _run(lib_runs[-1], "the last characterisation run")


def matched(records: list[Record], points: list[dict]) -> dict:
    """The check's points by (cell, corner) of the records. Every point must belong to a record and
    agree with it on whether its table is left out, and every written table must have a point."""
    out = {(r.cell, r.corner): [] for r in records}
    for point in points:
        key = (point["cell"], point["corner"])
        if key not in out:
            raise CheckError(f"the sigma check has a point of {point['cell']} at {point['corner']}, which "
                             f"has no sensitivity record")
        out[key].append(point)

    for record in records:
        found = out[(record.cell, record.corner)]
        for point in found:
            if point["left_out"] != (point_lvf_name(point) in record.left_out):
                raise CheckError(f"the sigma check's {point['table']} of {record.cell} at {record.corner} "
                                 f"is marked {'left out' if point['left_out'] else 'written'}, but the "
                                 f"sensitivity record says otherwise")
        checked = {point_lvf_name(point) for point in found}
        for table in record.tables:
            name = lvf_name(table.name)
            if name not in record.left_out and name not in checked:
                raise CheckError(f"the sigma check has no point of {name} of {record.cell} at "
                                 f"{record.corner}, which the library writes")
    return out


# PICKING

def largest(sigma: np.ndarray) -> tuple[int, int]:
    """Row and column of the largest sigma, the first of equals."""
    row, column = np.unravel_index(int(np.argmax(sigma)), sigma.shape)
    return int(row), int(column)


def ranked(vector: np.ndarray) -> list[int]:
    """Transistor indices by |a_i|, largest first, ties in the record's order."""
    return [int(i) for i in np.argsort(-np.abs(vector), kind="stable")]


def dominant(vector: np.ndarray) -> list[int]:
    """The fewest transistors, largest |a_i| first, whose a_i^2 make up at least half of their sum."""
    order = ranked(vector)
    cumulative = np.cumsum(np.asarray(vector, dtype=float)[order] ** 2)
    if cumulative[-1] == 0:
        return []
    return order[:int(np.searchsorted(cumulative, cumulative[-1] / 2)) + 1]


def worst(points: list[dict], bound_ps: float, standard_errors: float) -> dict:
    """The point of largest share of its tighter bound, the first of equals."""
    return max(points, key=lambda p: share(p, bound_ps, standard_errors))


def farthest(values: np.ndarray) -> float:
    """The entry of largest magnitude, with its sign."""
    return float(values.flat[int(np.argmax(np.abs(values)))])


# WORDING

def point_words(table: Table, row: int, column: int) -> str:
    (row_name, rows, row_unit), (column_name, columns, column_unit) = table.axes
    return f"{row_name} {rows[row]:g} {row_unit} and {column_name} {columns[column]:g} {column_unit}"


def axis_words(axis: tuple) -> str:
    name, values, unit = axis
    return f"{name} {', '.join(f'{v:g}' for v in values)} {unit}"


def listed(names: list[str]) -> str:
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def dominance(transistors: list[dict], vector: np.ndarray) -> str:
    chosen = dominant(vector)
    if not chosen:
        return "Every a_i is zero here, so no transistor dominates."
    part = float(np.sum(vector[chosen] ** 2) / np.sum(vector ** 2))
    names = listed([transistors[i]["name"] for i in chosen])
    if len(chosen) == 1:
        return f"{names} dominates, with {part:.0%} of sum a_i^2 at this point."
    return f"{names} dominate, with {part:.0%} of sum a_i^2 between them at this point."


def plot_label(transistor: dict) -> str:
    return f"{transistor['name']} ({transistor['gate']})"


def plot_name(record: Record) -> str:
    return f"sensitivity_{record.cell}_{record.corner}.png"


# PLOT

def plot(record: Record, path: Path, generator: str, run: str) -> None:
    """A bar of a_i per transistor for each figure at its largest sigma, in the form of the paper's
    Fig. 9."""
    labels = [plot_label(t) for t in record.transistors]
    colours = [COLOURS.get(t["model"].split("_")[0], "tab:gray") for t in record.transistors]
    positions = np.arange(len(labels))

    figure = Figure(figsize=(16.0, 8.0), dpi=100)
    FigureCanvasAgg(figure)
    for n, table in enumerate(record.tables):
        row, column = largest(table.sigma)
        axes = figure.add_subplot(2, 4, n + 1)
        axes.bar(positions, table.slopes[:, row, column], color=colours)
        axes.axhline(0.0, color="black", linewidth=0.5)
        axes.set_xticks(positions, labels, rotation=90, fontsize=6)
        axes.set_ylabel("a_i (ps per sigma)", fontsize=8)
        axes.tick_params(axis="y", labelsize=7)
        axes.set_title(f"{table.name}\n{point_words(table, row, column)}", fontsize=8)
        axes.grid(axis="y", alpha=0.3)

    figure.suptitle(f"{record.cell} at {record.corner}: slope a_i of each transistor at the point of largest "
                    f"sigma", fontsize=10)
    figure.legend(handles=[Patch(color=colour, label=polarity) for polarity, colour in COLOURS.items()],
                  loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": f"udalshift, {generator}", "Source": run})


# SECTIONS

def method_section(check: dict, cfg: dict) -> list[str]:
    samples = check["samples"]
    start = ", ".join(f"{x:g}" for x in cfg["characterise"]["sigma"]["constraint_slews_ps"])
    threshold = sensitivity.refinement_threshold(1.0, samples["constraint"])
    return ["## Method", "",
            "Each transistor's threshold is moved one sigma above its mean shift and then one sigma below "
            "it, with every other transistor at its own mean shift. The changes of a figure from its value "
            "on the mean-shift netlist are up_i and down_i, and the transistor's slope and curvature are "
            "a_i = (up_i - down_i)/2 and c_i = (up_i + down_i)/2 (ps). A positive a_i is a later output, a "
            "slower edge or a larger setup or hold value for a higher threshold.", "",
            "A figure is taken as its mean-shift value plus sum_i (a_i x_i + c_i x_i^2), with x_i the shift "
            "of transistor i in sigma units about its mean and the shifts independent. "
            "Each shift is a compound Poisson sum of exponential steps with NT traps on average, so its "
            "skew is 3/sqrt(2 NT) and its excess kurtosis is 6/NT. The second-order sigma is then "
            "sqrt(sum_i (a_i^2 + 2 a_i c_i skew_i + c_i^2 (excess kurtosis_i + 2))), and the figure's mean "
            "moves from its mean-shift value by the closed-form sum_i c_i. The library carries the "
            "second-order sigma. The first-order sigma, sqrt(sum_i a_i^2), is listed beside it to show "
            "what the curvature adds.", "",
            "Delay and transition sigma are found at every point of the NLDM delay index itself. Each "
            f"constraint table that the library's NLDM holds has a sigma grid of its own, which starts on "
            f"{start} ps for both D slew and CLK slew and grows by interval. At the grid's refinement points, "
            "the logarithmic midpoints of the first, the most curved and the last interval of each axis, the "
            "second-order sigma is computed directly from its own central differences and compared with the "
            "grid interpolated there. An interval where the two differ by more than a third of the plain "
            f"standard error of the check's bound, sigma/sqrt(2(N - 1))/3 ({threshold:.1%} of sigma at "
            f"N = {samples['constraint']}), gains the kit's slew inside it, the upper of two equally near, or "
            f"its logarithmic midpoint where the kit has none. This repeats for at most "
            f"{cfg['characterise']['growth_rounds']} rounds, and a table that still misses is left out. Each "
            "cell's grids, rounds and refinement points are listed with its tables below, and every pass of "
            "the sensitivity decks is counted there, the refinement passes included.", "",
            f"`udalshift check sigma` draws every transistor's shift from its own compound "
            f"Poisson-exponential distribution (seed root {check['seed_root']}). Its points lie off every "
            f"index and off every point `make lib` searched. It runs N = {samples['delay']} delay samples, one "
            f"deck a sample, at the delay index's gate points, two fifths of the first and of the most curved "
            f"interval and three fifths of the last on each axis. It runs N = {samples['constraint']} "
            f"constraint searches at one point of each constraint table, three fifths of the last interval "
            f"of both axes. Each sample's search starts from the mean-shift value and steps out to one side "
            f"by {cfg['checks']['sigma']['step_ps']:g} ps, doubling each step, until its bracket forms. The "
            f"check estimates sigma at a point with a control variate: the control is the written slopes and "
            f"curvatures interpolated at the point, sum_i a_i x_i + c_i x_i^2 on each sample's own draws, whose "
            f"sigma is known in closed form. The estimate is that closed-form sigma plus the samples' standard "
            f"deviation less the control's over the same draws, and its own standard error comes from the "
            f"jackknife, each draw left out of both in turn. The plain standard error of the written sigma w "
            f"and the estimate s is min(w, s)/sqrt(2(N - 1)). A point passes when |w - s| is at most "
            f"{check['bound_ps']:g} ps and at most {check['standard_errors']:g} plain standard errors, and "
            f"{check['standard_errors']:g} of the estimate's own standard errors lie within the same bound. At "
            f"a constraint point this must hold for the estimate of the samples' passing ends and for that of "
            f"their failing ends, because the boundary can lie anywhere in a bracket.", "",
            "The projection is the sample standard deviation of sum_i a_i x_i over the check's own draws, "
            "with a_i interpolated at the point. Its gap from the samples' standard deviation shows what the slopes "
            "leave out on those draws. Its gap from the first-order column comes from the draws' own spread "
            "and, off the grid, from interpolating sigma where the slopes change between grid points. The measured "
            "mean shift, the sample mean less the mean-shift value, is listed with its standard error "
            "beside the closed-form sum of c_i.", ""]


def grid_section(record: Record) -> list[str]:
    lines = ["### Sigma grids", "", "| tables | rows | columns | growth rounds | refinement points |",
             "|---|---|---|---|---|"]
    rows, columns = record.tables[0].axes
    lines.append(f"| {', '.join(DELAY)} | {axis_words(rows)} | {axis_words(columns)} | - | - |")
    for table in record.tables[len(DELAY):]:
        rows, columns = table.axes
        lines.append(f"| {table.name} | {axis_words(rows)} | {axis_words(columns)} | {table.growth.rounds} | "
                     f"{len(table.growth.refinement)} |")
    return lines + [""]


def refinement_section(record: Record) -> list[str]:
    lines = ["### Refinement points", "",
             "A refinement point is (D slew, CLK slew) in ps. Its sigma is interpolated in the grid of its "
             "round and computed directly from its own central differences.", "",
             "| table | round | point | interpolated (ps) | direct (ps) | difference (ps) | threshold (ps) | "
             "within |",
             "|---|---|---|---|---|---|---|---|"]
    for table in record.tables[len(DELAY):]:
        for p in table.growth.refinement:
            lines.append(f"| {table.name} | {p['round']} | {p['at'][0]:g}, {p['at'][1]:g} | "
                         f"{p['interpolated']:.4f} | {p['direct']:.4f} | {p['interpolated'] - p['direct']:+.4f} | "
                         f"{p['threshold']:.4f} | {'yes' if p['within'] else 'no'} |")
    return lines + [""]


def passes_section(record: Record) -> list[str]:
    lines = ["### Passes of the sensitivity decks", "",
             "| pass | round | points | ngspice decks | analyses | from the cache |", "|---|---|---|---|---|---|"]
    for p in record.passes:
        lines.append(f"| {p['what']} | {p['round']} | {p['points']} | {p['decks']} | {p['analyses']} | "
                     f"{p['cached']} |")
    totals = {key: sum(p[key] for p in record.passes) for key in PASS_COUNTS}
    lines.append(f"| all | | {totals['points']} | {totals['decks']} | {totals['analyses']} | {totals['cached']} |")
    return lines + [""]


def range_section(record: Record) -> list[str]:
    lines = ["### Sigma tables", "",
             "| table | least sigma (ps) | greatest sigma (ps) | greatest first order (ps) | "
             "largest closed-form mean shift (ps) | in the library |",
             "|---|---|---|---|---|---|"]
    for table in record.tables:
        name = lvf_name(table.name)
        written = "left out" if name in record.left_out else "written"
        lines.append(f"| {name} | {table.sigma.min():.3f} | {table.sigma.max():.3f} | "
                     f"{table.first_order.max():.3f} | {farthest(table.mean_shift):+.3f} | {written} |")
    return lines + [""]


def missing_section(record: Record) -> list[str]:
    names = [lvf_name(t.name) for t in record.tables if lvf_name(t.name) in record.left_out]
    absent = [name for name in CONSTRAINTS if name not in {t.name for t in record.tables}]
    if not names:
        text = (f"The library writes all {len(record.tables)} LVF tables of {record.cell} at {record.corner}, so "
                f"every edge carries sigma.")
    else:
        text = (f"The library leaves out {listed(names)}. An STA tool reads a missing LVF table as no "
                f"variation, so these edges are timed with no sigma. Each is listed on signoff/pending, and "
                f"its sensitivities and check points are still shown here.")
    lines = ["### Edges with no variation in STA", "", text, ""]
    if absent:
        lines += [f"`make lib` left {listed(absent)} of {record.cell} at {record.corner} out of the NLDM tables, "
                  f"so the library carries no sigma for {'it' if len(absent) == 1 else 'them'} either.", ""]
    return lines


def vector_section(record: Record, table: Table) -> list[str]:
    row, column = largest(table.sigma)
    slopes, curvatures = table.slopes[:, row, column], table.curvatures[:, row, column]
    squares = float(np.sum(slopes ** 2))
    base = "mean-shift value" if table.base_name == "base" else "mean-shift constraint"
    lines = [f"#### {table.name}", "",
             f"Sigma is largest at {point_words(table, row, column)}, where the second-order sigma is "
             f"{table.sigma[row, column]:.3f} ps and the first-order sigma {table.first_order[row, column]:.3f} "
             f"ps, on a {base} of {table.base[row, column]:.3f} ps. The closed-form mean shift there is "
             f"{table.mean_shift[row, column]:+.3f} ps.", "",
             "| transistor | gate | channel | model | fins | shift sigma (mV) | NT | a_i (ps) | c_i (ps) | "
             "share of sum a_i^2 |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for i in ranked(slopes):
        t = record.transistors[i]
        part = f"{slopes[i] ** 2 / squares:.1%}" if squares > 0 else "-"
        lines.append(f"| {t['name']} | {t['gate']} | {', '.join(t['channel'])} | {t['model']} | {t['nfin']} | "
                     f"{t['sigma_mv']:.2f} | {t['traps']:.3g} | {slopes[i]:+.3f} | {curvatures[i]:+.3f} | "
                     f"{part} |")
    return lines + ["", dominance(record.transistors, slopes), ""]


def record_section(record: Record) -> list[str]:
    lines = [f"## {record.cell} at {record.corner}", ""]
    lines += grid_section(record)
    lines += refinement_section(record)
    lines += passes_section(record)
    lines += range_section(record)
    lines += missing_section(record)
    lines += ["### Sensitivities", "",
              f"Each figure is shown at the point of its grid where the second-order sigma is largest, with "
              f"the transistors in order of |a_i|. The plot follows Fig. 9 of {PAPER} (Sec. VI), with a bar "
              f"of a_i per transistor labelled with its .cdl name and its gate net.", "",
              f"![Slope of each transistor]({plot_name(record)})", ""]
    for table in record.tables:
        lines += vector_section(record, table)
    return lines


def at_words(point: dict) -> str:
    return f"{point['at'][0]:g}, {point['at'][1]:g}"


def points_table(points: list[dict]) -> list[str]:
    lines = ["| table | point | written (ps) | first order (ps) | estimate (ps) | Monte Carlo (ps) | control (ps) | "
             "failing ends (ps) | w/s | projection (ps) | mean shift (ps) | closed-form mean shift (ps) | within |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in points:
        mark = " (left out)" if p["left_out"] else ""
        failing = ("-" if p["sigma_failing"] is None else
                   f"{p['sigma_failing']:.3f} +- {p['own_error_failing']:.3f} ({p['monte_carlo_failing']:.3f})")
        lines.append(f"| {p['table']}{mark} | {at_words(p)} | {p['written']:.3f} | {p['first_order']:.3f} | "
                     f"{p['sigma']:.3f} +- {p['own_error']:.3f} | {p['monte_carlo']:.3f} | "
                     f"{p['model_sigma']:.3f} ({p['model_spread']:.3f}) | {failing} | {p['ratio']:.3f} | "
                     f"{p['projection']:.3f} | {p['mean_shift']:+.3f} +- {p['mean_standard_error']:.3f} | "
                     f"{p['closed_form_mean_shift']:+.3f} | {'yes' if p['within'] else 'no'} |")
    return lines + [""]


def verdict_table(record: Record, points: list[dict], bound: float, errors: float) -> list[str]:
    lines = ["| table | points | within | worst point | w/s | error (ps) | tighter bound (ps) | own standard "
             "error (ps) | share of tighter bound | chance a right table misses | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for table in record.tables:
        name = lvf_name(table.name)
        found = [p for p in points if point_lvf_name(p) == name]
        left_out = name in record.left_out
        if not found:
            lines.append(f"| {name} | 0 | - | - | - | - | - | - | - | - | left out, no check point |")
            continue
        w = worst(found, bound, errors)
        passed = sum(p["within"] for p in found)
        missing = check_sigma.any_miss([chance(p, bound, errors) for p in found])
        verdict = "left out, not judged" if left_out else ("pass" if passed == len(found) else "fail")
        lines.append(f"| {name} | {len(found)} | {passed} | {at_words(w)} | {w['ratio']:.3f} | "
                     f"{w['error']:+.3f} | {check_sigma.tighter(w['standard_error'], bound, errors):.3f} | "
                     f"{w['own_error']:.3f} | {share(w, bound, errors):.2f} | {missing:.2g} | {verdict} |")
    return lines + [""]


def check_section(records: list[Record], check: dict, by_record: dict) -> list[str]:
    bound, errors = check["bound_ps"], check["standard_errors"]
    lines = ["## Against Monte Carlo", "",
             "A delay point is (clock slew in ps, load in fF) and a constraint point is (D slew, CLK slew) in "
             "ps, in the order of the written table's index. The estimate is the control's closed-form sigma "
             "plus the samples' standard deviation (Monte Carlo) less the control's on the same draws, the "
             "control being the written slopes and curvatures at the point (its closed-form sigma, and its "
             "spread on the draws in brackets); it is given with its jackknife standard error, the measured "
             "mean shift with its standard error. At a constraint point the estimate is that of the samples' "
             "passing ends, and that of their failing ends is given beside it, with their Monte Carlo sigma in "
             "brackets.", "",
             "A table left out of the library is run where the same decks measure it, and is not judged. The "
             "worst point of a table is the one whose error, or three of its own standard errors, is the "
             "largest share of the tighter of its two bounds. The chance that a right table misses takes each "
             "estimate's error as normal with its jackknife standard error.", ""]
    for record in records:
        found = by_record[(record.cell, record.corner)]
        lines += [f"### {record.cell} at {record.corner}", ""]
        if not found:
            lines += ["The check has no point of this cell at this corner.", ""]
            continue
        lines += points_table(found)
        lines += verdict_table(record, found, bound, errors)

    judged = [p for p in check["points"] if not p["left_out"]]
    if not judged:
        raise CheckError("the check record has no point of a written table")
    w = worst(judged, bound, errors)
    passed = sum(p["within"] for p in judged)
    lines += [f"The worst point of a written table is {w['table']} of {w['cell']} at {w['corner']}, at "
              f"{at_words(w)}, with w/s {w['ratio']:.3f} and an error of {w['error']:+.3f} ps, "
              f"{share(w, bound, errors):.2f} of the tighter of its two bounds."]
    if passed == len(judged):
        lines.append(f"Every point of a written table is within both bounds ({bound:g} ps and {errors:g} "
                     f"standard errors) and decided to {errors:g} of its own standard errors.")
    else:
        lines.append(f"{passed} of {len(judged)} points of written tables are within both bounds "
                     f"({bound:g} ps and {errors:g} standard errors) and decided, so the check fails.")
    return lines + [""]


def report(records: list[dict], check: dict, lib_runs: list[dict], generator: str, folder: Path,
           cfg: dict | None = None) -> str:
    """reports/sigma.md as markdown, with a sensitivity plot per record written into folder. cfg, the
    project's configuration unless given, states where each sigma grid starts and the check's step."""
    if not isinstance(records, list) or not records:
        raise CheckError("no sensitivity record to report")
    read_check(check)
    found = [read_record(r, check["samples"]["constraint"]) for r in records]
    if len({(r.cell, r.corner) for r in found}) < len(found):
        raise CheckError("two sensitivity records of one cell and corner")
    cfg = config.load_config() if cfg is None else cfg
    by_record = matched(found, check["points"])
    lib_run, check_run = read_lib_runs(lib_runs), check["runs"]

    # plots
    run = f"the lib run of {lib_run['date']} at commit {lib_run['commit']}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for record in found:
        plot(record, folder / plot_name(record), generator, run)

    # markdown
    lines = ["# LVF sigma", "",
             f"Generated by {generator} from the sensitivities of {run} and the sigma check of "
             f"{check_run['date']} at commit {check_run['commit']} ({check_run['analyses']} ngspice "
             f"analyses, {check_run['minutes']:g} min).", ""]
    lines += method_section(check, cfg)
    for record in found:
        lines += record_section(record)
    lines += check_section(found, check, by_record)
    return "\n".join(lines).rstrip() + "\n"
