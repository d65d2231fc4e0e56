from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, pool
from ..errors import KitError
from ..liberty import tables as tables_module
from ..liberty import header, writer
from ..progress import Progress
from . import boundary, constraint, delay, growth, leakage, netlist, offgrid, pincap, power, pulse, sensitivity
from .model import CellModel

PIN_SLEW_PS = 20.0
PINS = ("CLK", "D")


def first_index(cfg: dict, kit_slews: list[float], what) -> tuple:
    """A constraint or pulse-width table's index before any growth: the configured sub-grid of the
    kit's index on each of its axes."""
    sub = tuple(float(x) for x in cfg["characterise"]["constraint_slews_ps"])
    if not set(sub) <= set(kit_slews):
        raise KitError(f"constraint slews {list(sub)} are not a sub-grid of the kit's {kit_slews}")
    return (sub,) if isinstance(what, pulse.Pulse) else (sub, sub)


@dataclass
class Plan:
    """What one cell's characterisation reads from the kit before its first deck."""
    cell: str
    slews: list
    loads: list
    area: float
    corners: dict          # corner -> netlist.Corner
    cload: float


def plan(cfg: dict, cell: str, corners: list[str], scope_dir: Path) -> Plan:
    liberty = kit.seq_liberty_path(cfg, cell)
    header.read(liberty)
    slews, loads = header.cell_index(liberty, cell, output="QN", clock="CLK")
    for what in constraint.KINDS + pulse.PULSES:
        first_index(cfg, slews, what)
    return Plan(cell, slews, loads, kit.cell_area(cfg, cell),
                {name: netlist.prepare(cfg, cell, name, scope_dir) for name in corners},
                constraint.output_load(loads))


# runs a searched point is planned at, for the progress line (at most 6 on average is the
# plan's budget, section 10)
RUNS_A_POINT = 6


def planned(cfg: dict, cell: str, slews: list, corners: list, transistors: int, searches: dict,
            passes: dict) -> dict:
    """Decks planned per group (cell, corner and measurement): the delay rows, leakage and pin
    capacitance, each constraint and pulse-width table with its refinement points, and at a shifted
    corner the sensitivity passes. Where the last run's record of a corner is given (searches and
    passes by corner, from build/SCOPE/searches and sensitivity), a table and its sigma grid are
    planned as that run grew them; elsewhere on their first index at RUNS_A_POINT runs a point, with
    three refinement points a table and one sensitivity pass, before any growth."""
    out = {}
    for corner in corners:
        out[_group(cell, corner, "delay")] = len(slews)
        out[_group(cell, corner, "leakage")] = 1 + 8
        out[_group(cell, corner, "pin capacitance")] = sum(len(pincap.STATES[pin]) for pin in PINS)
        refinement = 0
        for what in constraint.KINDS + pulse.PULSES:
            last = searches.get(corner, {}).get(what.table)
            if last and last["runs"]:
                out[_group(cell, corner, what)] = sum(last["runs"])
                refinement += round(sum(last["runs"]) / len(last["runs"]) * len(last["refinement"]))
            else:
                out[_group(cell, corner, what)] = RUNS_A_POINT * math.prod(
                    len(a) for a in first_index(cfg, slews, what))
                refinement += RUNS_A_POINT * 3
        out[f"{cell} {corner} refinement points"] = refinement
        if not cfg["corners"][corner]["shifted"]:
            continue
        if passes.get(corner):
            out[f"{cell} {corner} sensitivity"] = sum(p["decks"] + p["cached"] for p in passes[corner])
            continue
        base = [float(x) for x in cfg["characterise"]["sigma"]["constraint_slews_ps"]]
        sub = [float(x) for x in cfg["characterise"]["constraint_slews_ps"]]
        points = len(constraint.KINDS) * len(base) ** 2
        searched = len(constraint.KINDS) * sum(a not in sub or b not in sub for a in base for b in base)
        out[f"{cell} {corner} sensitivity"] = 2 * transistors + 1 + sensitivity.planned_decks(
            transistors, points, searched)
    return out


def _group(cell: str, corner: str, what) -> str:
    if isinstance(what, (constraint.Kind, pulse.Pulse)):
        return f"{cell} {corner} {what.table}"
    return f"{cell} {corner} {what}"


def _check_key(what) -> tuple:
    """The check's name of a table: (pin, related pin, timing_type, constraint, when)."""
    if isinstance(what, pulse.Pulse):
        return ("CLK", "CLK", "min_pulse_width", what.constraint, what.when)
    return ("D", "CLK", what.timing_type, what.constraint, None)


def written(found: dict, index: tuple) -> np.ndarray:
    """A table's values as the Liberty holds them, over its index."""
    def value(at) -> float:
        return writer.as_written(found[at].x, f"the search at {at}")

    values = [[value((a, b)) for b in index[1]] for a in index[0]] if len(index) == 2 \
        else [value((a,)) for a in index[0]]
    return np.array(values, dtype=float)


def characterise(cfg: dict, p: Plan, listed: set = frozenset()) -> dict[str, CellModel]:
    """Every table of the cell at each corner of the plan. listed holds the (corner, table) pairs that
    signoff/pending lists as left out: they are characterised and recorded, and not written."""
    from ..check import constraints as check

    settings = cfg["characterise"]
    corners = list(p.corners)
    bound = float(cfg["checks"]["constraints"]["bound_ps"])
    kit_slews = tuple(float(x) for x in p.slews)

    # every constraint and pulse-width table, grown by interval where a search at one of its
    # refinement points misses (udalshift.cell.growth)
    tables = [(name, what) for name in corners for what in constraint.KINDS + pulse.PULSES]
    first = {t: first_index(cfg, p.slews, t[1]) for t in tables}
    kit_index = {t: (kit_slews,) * len(first[t]) for t in tables}
    found = {t: {} for t in tables}
    refinement = {t: [] for t in tables}
    others = [(name, "delay", s) for name in corners for s in p.slews]
    others += [(name, "leakage", None) for name in corners]
    others += [(name, "pin capacitance", pin) for name in corners for pin in PINS]
    measured = {}
    rounds = [0]

    def fill(todo: dict) -> None:
        # the tables with most points to find first, then the rest of the first round's work
        jobs = sorted(((t, index) for t, index in todo.items()),
                      key=lambda job: -(math.prod(len(a) for a in job[1]) - len(found[job[0]])))
        jobs += [] if measured else others

        def planned(job) -> int:
            if job in others:
                return len(pincap.STATES[job[2]]) if job[1] == "pin capacitance" else \
                    1 + 8 if job[1] == "leakage" else 1
            t, index = job
            return RUNS_A_POINT * (math.prod(len(a) for a in index) - len(found[t]))

        def group(job) -> str:
            name, what = (job[0], job[1]) if job in others else job[0]
            text = _group(p.cell, name, what)
            return text if rounds[0] == 0 or job in others else f"{text}, grown in round {rounds[0]}"

        groups: dict[str, tuple[int, int]] = {}
        for job in jobs:
            count, decks = groups.get(group(job), (0, 0))
            groups[group(job)] = (count + 1, decks + planned(job))
        progress = Progress("udalshift lib", groups)

        def run(job):
            with progress.job(group(job)):
                if job in others:
                    name, what, arg = job
                    c = p.corners[name]
                    if what == "delay":
                        return delay.row(c, cfg, arg, p.loads)
                    if what == "pin capacitance":
                        return pincap.pin(c, cfg, arg, PIN_SLEW_PS, p.cload)
                    return leakage.states(c, cfg)
                (name, what), index = job
                c = p.corners[name]
                if isinstance(what, pulse.Pulse):
                    return pulse.table(c, cfg, what, list(index[0]), p.cload, found[job[0]])
                return constraint.table(c, cfg, what, list(index[0]), list(index[1]), p.cload, found[job[0]])

        for job, result in zip(jobs, pool.run(run, jobs)):
            if job in others:
                measured[job] = result
            else:
                found[job[0]] = result

    def judged(todo: dict) -> dict:
        # every refinement point of each table as written, searched from its written value and
        # judged on its whole bracket
        work = []
        for t, index in todo.items():
            name, what = t
            key = _check_key(what)
            variables = (check.DATA_SLEW,) if len(index) == 1 else (check.DATA_SLEW, check.CLOCK_SLEW)
            table = tables_module.Table(variables, index, written(found[t], index))
            search = check.searches(key, table)
            work += [(t, at, table.at(*at), search) for at in offgrid.refinement(table)]
        group = f"{p.cell} refinement points" + (f", round {rounds[0]}" if rounds[0] else "")
        progress = Progress("udalshift lib", {group: (len(work), RUNS_A_POINT * len(work))})

        def run(job):
            t, at, value, search = job
            with progress.job(group):
                return search(p.corners[t[0]], cfg, at, value, bound, p.cload)

        out = {t: [] for t in todo}
        for (t, at, value, _), answer in zip(work, pool.run(run, work)):
            ok = boundary.within(answer, value, bound)
            error = boundary.error(answer, value)
            refinement[t].append({"round": rounds[0], "at": list(at), "written": value, "passing": answer.x,
                                  "failing": answer.failed, "error": error, "within": ok})
            out[t].append((at, error, ok))
        rounds[0] += 1
        return out

    grown = growth.run(first, kit_index, fill, judged, settings["growth_rounds"])

    # one model per corner, without the tables left out
    models = {}
    for name in corners:
        rows = [measured[(name, "delay", s)] for s in p.slews]
        states = measured[(name, "leakage", None)]
        leak = power.leakage_of(states)
        pins = {pin: measured[(name, "pin capacitance", pin)] for pin in PINS}
        kept = {what: grown[(name, what)] for what in constraint.KINDS + pulse.PULSES
                if not grown[(name, what)].left_out and (name, what.table) not in listed}
        searches = {}
        for what in constraint.KINDS + pulse.PULSES:
            g = grown[(name, what)]
            searches[what.table] = {
                "index": [list(a) for a in g.index], "rounds": g.rounds,
                "values": written(found[(name, what)], g.index).tolist(),
                "runs": [found[(name, what)][at].runs for at in itertools.product(*g.index)],
                "missed": [[list(at), error] for at, error, _ in g.missed],
                "refinement": refinement[(name, what)],
                "searched": [list(at) for at in found[(name, what)]] + [r["at"] for r in refinement[(name, what)]]}
        models[name] = CellModel(
            name=p.cell, area=p.area, clock="CLK", data="D", out="QN", slews=p.slews, loads=p.loads,
            delay={f: np.array([r[f] for r in rows]) for f in delay.FIGURES},
            constraints={(k.timing_type, k.constraint): written(found[(name, k)], kept[k].index)
                         for k in constraint.KINDS if k in kept},
            constraint_index={(k.timing_type, k.constraint): tuple(list(a) for a in kept[k].index)
                              for k in constraint.KINDS if k in kept},
            caps={pin: {k: pins[pin][k] for k in ("rise_capacitance", "fall_capacitance")} for pin in pins},
            pulse_width={(pw.constraint, pw.when): written(found[(name, pw)], kept[pw].index)
                         for pw in pulse.PULSES if pw in kept},
            pulse_index={(pw.constraint, pw.when): list(kept[pw].index[0]) for pw in pulse.PULSES if pw in kept},
            leakage=states,
            output_power=power.output(rows, p.loads, leak, p.corners[name].vdd),
            pin_power={"CLK": power.clock_groups(power.clock(pins["CLK"], leak),
                                                 cfg["characterise"]["clock_power_pct"]),
                       "D": [{"states": None, **power.passive(pins["D"], leak)}]},
            shifts=p.corners[name].shifts, searches=searches)

    # LVF sigma at each shifted corner, from the boundaries just found, of the tables the model holds
    for name in corners:
        c, m = p.corners[name], models[name]
        if not c.shifted:
            continue
        g = sensitivity.grid(cfg, p.slews, p.loads, m.constraint_index)
        found_sigma = sensitivity.run(cfg, c, m, g, p.cload)
        sigma = found_sigma.sigma()
        missed = sensitivity.left_out(cfg) | found_sigma.missed()
        m.sigma = {key: sigma[key] for key in sigma if sensitivity.lvf_name(key) not in missed}
        m.sigma_index = {key: ((g.slews, g.loads) if key in delay.FIGURES
                               else found_sigma.grid.constraint_index[" ".join(key)]) for key in m.sigma}
        m.sensitivity = found_sigma.record(sensitivity.left_out(cfg))

        # the points searched or run on the mean-shift netlist join the table's record
        for table, entry in found_sigma.growth.items():
            known = m.searches[table]["searched"]
            known += [list(at) for at in entry["searched"] if list(at) not in known]
    return models
