from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, pool
from ..liberty import header
from ..progress import Progress
from . import constraint, delay, leakage, netlist, pincap, power, pulse, sensitivity
from .model import CellModel

PIN_SLEW_PS = 20.0
PINS = ("CLK", "D")


def constraint_grids(cfg: dict, corner: str, kit_slews: list[float]) -> dict[str, list[float]]:
    """The slew index of every constraint and pulse-width table at a corner: the configured
    sub-grid of the kit's index, or the kit's whole index for a table listed as grown there."""
    tables = [k.table for k in constraint.KINDS] + [p.table for p in pulse.PULSES]
    sub = [float(x) for x in cfg["characterise"]["constraint_slews_ps"]]
    if not set(sub) <= set(kit_slews):
        raise kit.KitError(f"constraint slews {sub} are not a sub-grid of the kit's {kit_slews}")
    grown = cfg["characterise"].get("grown", {}).get(corner, [])
    unknown = sorted(set(grown) - set(tables))
    if unknown:
        raise kit.KitError(f"[characterise.grown] {corner} names no table of the cell: {unknown}")
    return {t: list(kit_slews) if t in grown else sub for t in tables}


@dataclass
class Plan:
    """What one cell's characterisation reads from the kit before its first deck."""
    cell: str
    slews: list
    loads: list
    area: float
    grids: dict            # corner -> table -> slews
    corners: dict          # corner -> netlist.Corner
    cload: float


def plan(cfg: dict, cell: str, corners: list[str], scope_dir: Path) -> Plan:
    liberty = kit.seq_liberty_path(cfg, cell)
    header.read(liberty)
    slews, loads = header.cell_index(liberty, cell, output="QN", clock="CLK")
    return Plan(cell, slews, loads, kit.cell_area(cfg, cell),
                {name: constraint_grids(cfg, name, slews) for name in corners},
                {name: netlist.prepare(cfg, cell, name, scope_dir) for name in corners},
                constraint.output_load(loads))


def _search_decks(points: int, first_step: float, next_step: float, resolution: float) -> int:
    """Decks of a row of searched points that needs no widening: a reference and both bracket ends
    per point, then bisection to the resolution."""
    def one(step: float) -> int:
        return 3 + math.ceil(math.log2(2 * step / resolution))
    return one(first_step) + (points - 1) * one(next_step) if points else 0


def _group(cell: str, corner: str, what) -> str:
    if isinstance(what, (constraint.Kind, pulse.Pulse)):
        return f"{cell} {corner} {what.table}"
    return f"{cell} {corner} {what}"


def characterise(cfg: dict, p: Plan) -> dict[str, CellModel]:
    settings = cfg["characterise"]
    corners = list(p.corners)

    # the longest jobs first, so that the pool ends together: rows of searched points by their
    # length, then the delay rows
    searches = [(name, k, s) for name in corners for k in constraint.KINDS for s in p.grids[name][k.table]]
    searches += [(name, pw, None) for name in corners for pw in pulse.PULSES]
    jobs = sorted(searches, key=lambda job: -len(p.grids[job[0]][job[1].table]))
    for name in corners:
        jobs += [(name, "delay", s) for s in p.slews]
        jobs.append((name, "leakage", None))
        jobs += [(name, "pin capacitance", pin) for pin in PINS]

    # progress by cell, corner and measurement
    def planned(job) -> int:
        name, what, _ = job
        if isinstance(what, constraint.Kind):
            return _search_decks(len(p.grids[name][what.table]), constraint.FIRST_STEP_PS,
                                 constraint.NEXT_STEP_PS, settings["resolution_ps"])
        if isinstance(what, pulse.Pulse):
            return _search_decks(len(p.grids[name][what.table]), pulse.FIRST_STEP_PS,
                                 pulse.NEXT_STEP_PS, settings["resolution_ps"])
        if what == "pin capacitance":
            return len(pincap.STATES[job[2]])
        return 1 + 8 if what == "leakage" else 1

    groups: dict[str, tuple[int, int]] = {}
    for job in jobs:
        group = _group(p.cell, job[0], job[1])
        count, decks = groups.get(group, (0, 0))
        groups[group] = (count + 1, decks + planned(job))
    progress = Progress("udalshift lib", groups)

    def run(job):
        name, what, arg = job
        c = p.corners[name]
        with progress.job(_group(p.cell, name, what)):
            if what == "delay":
                return delay.row(c, cfg, arg, p.loads)
            if what == "pin capacitance":
                return pincap.pin(c, cfg, arg, PIN_SLEW_PS, p.cload)
            if what == "leakage":
                return leakage.states(c, cfg)
            if isinstance(what, pulse.Pulse):
                return pulse.row(c, cfg, what, p.grids[name][what.table], p.cload)
            return constraint.row(c, cfg, what, arg, p.grids[name][what.table], p.cload)

    results = dict(zip(jobs, pool.run(run, jobs)))

    # one model per corner
    models = {}
    for name in corners:
        rows = [results[(name, "delay", s)] for s in p.slews]
        states = results[(name, "leakage", None)]
        leak = power.leakage_of(states)
        pins = {pin: results[(name, "pin capacitance", pin)] for pin in PINS}
        grid = p.grids[name]
        models[name] = CellModel(
            name=p.cell, area=p.area, clock="CLK", data="D", out="QN", slews=p.slews, loads=p.loads,
            delay={f: np.array([r[f] for r in rows]) for f in delay.FIGURES},
            constraints={(k.timing_type, k.constraint):
                         np.array([results[(name, k, s)] for s in grid[k.table]]) for k in constraint.KINDS},
            constraint_index={(k.timing_type, k.constraint): grid[k.table] for k in constraint.KINDS},
            caps={pin: {k: pins[pin][k] for k in ("rise_capacitance", "fall_capacitance")} for pin in pins},
            pulse_width={(pw.constraint, pw.when): np.array(results[(name, pw, None)]) for pw in pulse.PULSES},
            pulse_index={(pw.constraint, pw.when): grid[pw.table] for pw in pulse.PULSES},
            leakage=states,
            output_power=power.output(rows, p.loads, leak, p.corners[name].vdd),
            pin_power={pin: power.passive(pins[pin], leak) for pin in pins},
            shifts=p.corners[name].shifts)

    # LVF sigma at each shifted corner, from the boundaries just found
    for name in corners:
        c, m = p.corners[name], models[name]
        if not c.shifted:
            continue
        g = sensitivity.grid(cfg, p.slews, p.loads, m.constraint_index)
        group = f"{p.cell} {name} sensitivity"
        moves = 2 * len(c.shifts)
        searched = len(sensitivity.searched_points(m, g))
        jobs = moves + 1 + searched + len(sensitivity.constraint_points(g)) + 1 + 2 * moves
        found = sensitivity.run(cfg, c, m, g, p.cload, Progress(
            "udalshift lib", {group: (jobs, sensitivity.planned_decks(len(c.shifts), g, searched))}))
        sigma, missed = found.sigma(), sensitivity.left_out(cfg)
        m.sigma = {key: sigma[key] for key in sigma if sensitivity.lvf_name(key) not in missed}
        m.sigma_index = {key: ((g.slews, g.loads) if key in delay.FIGURES
                               else (g.constraint_slews[" ".join(key)],) * 2) for key in m.sigma}
        m.sensitivity = found.record(missed)
    return models
