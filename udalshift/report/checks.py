"""The report of the project's own accuracy checks of a scope, from the figures each check wrote."""

from __future__ import annotations

import json
import math
import time
from pathlib import Path

from ..check.shift import is_number
from ..cell import boundary
from ..errors import CheckError
from . import fields

CHECKS = ("constraints", "paths", "map")


def _load(folder: Path, check: str) -> dict:
    path = folder / f"{check}.json"
    if not path.is_file():
        raise CheckError(f"{path} is missing: run udalshift check {check} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise CheckError(f"{path} does not parse: {e}") from None


def _runs(data: dict) -> str:
    runs = data["runs"]
    return (f"{runs['decks']} ngspice decks ({runs['analyses']} analyses), {runs['cached']} from the "
            f"cache, {runs['minutes']} min on {runs['jobs']} jobs, on {runs['date']} at commit {runs['commit']}")


# READING

def _slews(value, where: str, count: int | None = None) -> tuple:
    """A point or an axis: finite numbers, count of them where count is given."""
    if (not isinstance(value, list) or not value or not all(is_number(x) for x in value)
            or (count is not None and len(value) != count)):
        wanted = f"a point of {count} slew{'s' * (count != 1)}" if count else "a list of slews"
        raise CheckError(f"{where} is not {wanted}: {value!r}")
    return tuple(float(x) for x in value)


def _bracket(entry: dict, passing: str, failing: str, bound: float, where: str) -> dict:
    """A searched point's written value, bracket, error and within, which must follow the bracket
    rule (udalshift.cell.boundary) from the point's own numbers."""
    written = fields.number(entry, "written", where)
    found = boundary.Found(fields.number(entry, passing, where), 0, failed=fields.number(entry, failing, where))
    error = fields.number(entry, "error", where)
    claimed = fields.flag(entry, "within", where)
    wanted = boundary.error(found, written)
    if not math.isclose(error, wanted, rel_tol=1e-9, abs_tol=1e-12):
        raise CheckError(f"{where} error {error!r} is not the distance to the farther end of its "
                         f"bracket, {wanted!r}")
    if claimed != boundary.within(found, written, bound):
        raise CheckError(f"{where} says within is {claimed}, but its bracket {found.failed} to {found.x} "
                         f"against {written} and a bound of {bound:g} ps says {not claimed}")
    return {"written": written, "passing": found.x, "failing": found.failed, "error": error, "within": claimed}


def _grown(entry, where: str, bound: float) -> dict:
    """One table of make lib's growth, as check constraints copied it."""
    index = fields.items(entry, "index", where)
    if not 1 <= len(index) <= 2:
        raise CheckError(f"{where} index is not one or two axes: {index!r}")
    axes = tuple(_slews(axis, f"{where} index axis {n}") for n, axis in enumerate(index))
    rounds = fields.count(entry, "rounds", where, 0)
    refinement = []
    for n, point in enumerate(fields.items(entry, "refinement", where)):
        at = f"{where} refinement point {n}"
        round_ = fields.count(point, "round", at, 0)
        if round_ > rounds:
            raise CheckError(f"{at} round is not a round from 0 to {rounds}: {round_!r}")
        refinement.append({"round": round_, "at": _slews(fields.field(point, "at", at), f"{at} at", len(axes))}
                          | _bracket(point, "passing", "failing", bound, at))
    missed = []
    for n, miss in enumerate(fields.items(entry, "missed", where)):
        if not (isinstance(miss, list) and len(miss) == 2 and is_number(miss[1])):
            raise CheckError(f"{where} missed {n} is not a point and its error: {miss!r}")
        missed.append((_slews(miss[0], f"{where} missed {n} point", len(axes)), float(miss[1])))
    return {"cell": fields.name(entry, "cell", where), "corner": fields.name(entry, "corner", where),
            "table": fields.name(entry, "table", where), "index": axes, "rounds": rounds, "refinement": refinement,
            "missed": missed, "points": []}


def _gate(point, where: str, bound: float) -> dict:
    table = fields.name(point, "table", where)
    if len(table.split()) < 3:
        raise CheckError(f"{where} table {table!r} names no pin and table")
    return {"cell": fields.name(point, "cell", where), "corner": fields.name(point, "corner", where), "table": table,
            "at": _slews(fields.field(point, "at", where), f"{where} at"),
            "left_out": fields.flag(point, "left_out", where)} | _bracket(point, "searched", "failed", bound, where)


def _tables(data: dict) -> list[dict]:
    """Every table of make lib's growth with its gate points, each point with its table."""
    bound = fields.number(data, "bound_ps", "the record")
    grown = {}
    for n, entry in enumerate(fields.items(data, "tables", "the record")):
        table = _grown(entry, f"table {n}", bound)
        key = (table["cell"], table["corner"], table["table"])
        if key in grown:
            raise CheckError(f"table {n}: {' '.join(key)} is listed twice")
        grown[key] = table

    points = fields.items(data, "points", "the record")
    if not points:
        raise CheckError("points is not a list of at least one gate point")
    for n, entry in enumerate(points):
        point = _gate(entry, f"point {n}", bound)
        # the gate names a table with its pin ("D setup_rising rise_constraint"), make lib without
        key = (point["cell"], point["corner"], point["table"].split(" ", 1)[1])
        if key not in grown:
            raise CheckError(f"point {n}: {point['table']} of {key[0]} at {key[1]} is no table make lib grew")
        table = grown[key]
        if len(point["at"]) != len(table["index"]):
            raise CheckError(f"point {n} at {list(point['at'])} is not a point of {table['table']}, which has "
                             f"{len(table['index'])} axes")
        table["points"].append(point)

    for table in grown.values():
        what = f"{table['table']} of {table['cell']} at {table['corner']}"
        found = table["points"]
        if not found:
            raise CheckError(f"{what} has no gate point")
        table["name"] = found[0]["table"]
        left_out = {p["left_out"] for p in found}
        if len(left_out) > 1:
            raise CheckError(f"{what} has gate points both written and left out")
        table["left_out"] = left_out.pop()
        if table["missed"] and not table["left_out"]:
            raise CheckError(f"{what} missed at its refinement points, but its gate points say written")
        table["worst"] = max(found, key=lambda p: abs(p["error"]))
    return list(grown.values())


# WORDING

def _at(at: tuple) -> str:
    return ", ".join(f"{x:.2f}" for x in at)


def _index(axes: tuple) -> str:
    return " x ".join("[" + ", ".join(f"{v:g}" for v in axis) + "]" for axis in axes)


def _range(point: dict) -> str:
    return f"{point['failing']:.2f} to {point['passing']:.2f}"


def _library(table: dict) -> str:
    if not table["left_out"]:
        return "written"
    if not table["missed"]:
        return "left out"
    return "left out, missed " + "; ".join(f"{e:+.2f} ps at {_at(at)}" for at, e in table["missed"])


# SECTIONS

def constraints(data: dict) -> list[str]:
    bound = fields.number(data, "bound_ps", "the record")
    found = _tables(data)
    lines = ["## Setup, hold and pulse width at unseen points", "",
             "`make lib` grew each table on its refinement points, the logarithmic midpoints of the first, "
             "the most curved and the last interval of each axis. An interval whose refinement point missed "
             "gained a slew, and a table that still missed after the growth rounds was left out of the "
             "Liberty and listed on signoff/pending.", "",
             "The gate judged every table at points of its own, at two fifths of the first and of the most "
             "curved interval and three fifths of the last. These lie off the index and off every point "
             "`make lib` searched, and the gate ran its own searches there, with the tables' own trials, to "
             f"0.1 ps. A point is within only when both ends of its search's bracket lie strictly inside "
             f"{bound:g} ps of the written table, interpolated linearly in each index. A table left out is "
             f"judged on the values `make lib` recorded for it and is not counted in the verdict. "
             f"Runs: {_runs(data)}.", "",
             "| cell | corner | table | index (ps) | growth rounds | refinement points | gate points within | "
             "worst gate point (ps) | error (ps) | in the library |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for t in found:
        w = t["worst"]
        lines.append(f"| {t['cell']} | {t['corner']} | {t['name']} | {_index(t['index'])} | {t['rounds']} | "
                     f"{len(t['refinement'])} | {sum(p['within'] for p in t['points'])} of {len(t['points'])} | "
                     f"{_at(w['at'])} | {w['error']:+.2f} | {_library(t)} |")

    # growth
    lines += ["", "### Refinement points", "",
              "| cell | corner | table | round | point (ps) | bracket (ps) | written (ps) | error (ps) | within |",
              "|---|---|---|---|---|---|---|---|---|"]
    for t in found:
        for p in t["refinement"]:
            lines.append(f"| {t['cell']} | {t['corner']} | {t['name']} | {p['round']} | {_at(p['at'])} | "
                         f"{_range(p)} | {p['written']:.2f} | {p['error']:+.2f} | {'yes' if p['within'] else 'no'} |")

    # gate
    lines += ["", "### Gate points", "",
              "| cell | corner | table | point (ps) | bracket (ps) | written (ps) | error (ps) | within |",
              "|---|---|---|---|---|---|---|---|"]
    for t in found:
        mark = " (left out)" if t["left_out"] else ""
        for p in t["points"]:
            lines.append(f"| {t['cell']} | {t['corner']} | {t['name']}{mark} | {_at(p['at'])} | {_range(p)} | "
                         f"{p['written']:.2f} | {p['error']:+.2f} | {'yes' if p['within'] else 'no'} |")

    # verdict on the written tables
    judged = [p for t in found if not t["left_out"] for p in t["points"]]
    if not judged:
        raise CheckError("no gate point of a written table")
    w = max(judged, key=lambda p: abs(p["error"]))
    within = sum(p["within"] for p in judged)
    lines += ["", f"The worst gate point of a written table is {w['table']} of {w['cell']} at {w['corner']}, "
              f"at {_at(w['at'])} ps, with an error of {w['error']:+.2f} ps (bracket {_range(w)} ps against "
              f"{w['written']:.2f} ps written)."]
    if within == len(judged):
        lines.append(f"Every gate point of a written table is within {bound:g} ps.")
    else:
        lines.append(f"{within} of {len(judged)} gate points of written tables are within {bound:g} ps, so "
                     f"the check fails.")
    return lines


def paths(data: dict) -> list[str]:
    lines = ["## Timed paths", "",
             f"OpenSTA on the written Liberty against ngspice on the netlist that signoff simulates, "
             f"launch CLK 50% to capture D 50%. Bound {data['bound_pct']}% on every path. "
             f"Runs: {_runs(data)}.", "",
             "| corner | path | data edge | OpenSTA (ps) | ngspice (ps) | error |",
             "|---|---|---|---|---|---|"]
    for p in data["paths"]:
        lines.append(f"| {p['corner']} | {p['path']} | {p['edge']} | {p['sta_ps']:.2f} | "
                     f"{p['spice_ps']:.2f} | {100 * p['error']:+.2f}% |")
    return lines


def mapping(data: dict) -> list[str]:
    lines = ["## Mapping", "",
             f"Yosys maps {data['design']} with dfflibmap on the written Liberty and abc on the kit's "
             f"INVBUF and SIMPLE Liberty; OpenSTA then times the mapped netlist. Runs: {_runs(data)}.", "",
             "| corner | flops | other cells | generic cells | worst slack (ps) | result |",
             "|---|---|---|---|---|---|"]
    for c in data["corners"]:
        flops = ", ".join(f"{n} {t}" for t, n in c["flops"].items())
        others = ", ".join(f"{n} {t}" for t, n in c["others"].items())
        lines.append(f"| {c['corner']} | {flops} | {others} | {c['generic']} | {c['slack_ps']:.2f} | "
                     f"{'pass' if c['passed'] else 'FAIL'} |")
    return lines


def report(folder: Path, scope: str, generator: str) -> str:
    data = {check: _load(folder, check) for check in CHECKS}
    lines = [f"# Own checks of the {scope} scope", "",
             f"Generated by {generator} on {time.strftime('%Y-%m-%d')} from the figures that "
             f"`udalshift check constraints`, `paths` and `map` wrote under build/{scope}/checks/.", ""]
    for check, section in (("constraints", constraints), ("paths", paths), ("map", mapping)):
        try:
            lines += section(data[check]) + [""]
        except CheckError as e:
            raise CheckError(f"{folder / check}.json: {e}") from None
        except (KeyError, TypeError, ValueError) as e:
            raise CheckError(f"{folder / check}.json lacks a figure ({type(e).__name__}: {e})") from None
    return "\n".join(lines).rstrip() + "\n"
