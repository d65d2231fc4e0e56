"""Characterise one flop at several corners: every deck of every corner goes into one pool, so the
delay rows, constraint rows and pin decks of all corners run side by side."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import kit, pool
from ..liberty import header
from .model import CellModel
from . import constraint, delay, leakage, netlist, pincap, power, pulse

PIN_SLEW_PS = 20.0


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


def characterise(cfg: dict, cell: str, corners: list[str], scope_dir: Path) -> dict[str, CellModel]:
    slews, loads = header.cell_index(kit.seq_liberty_path(cfg, cell), cell)
    grids = {name: constraint_grids(cfg, name, slews) for name in corners}
    area = kit.cell_area(cfg, cell)
    prepared = {name: netlist.prepare(cfg, cell, name, scope_dir) for name in corners}
    cload = constraint.output_load(loads)

    # the longest jobs first, so that the pool ends together: rows of searched points by their
    # length, then the delay rows
    searches = [(name, k, s) for name in corners for k in constraint.KINDS for s in grids[name][k.table]]
    searches += [(name, p, None) for name in corners for p in pulse.PULSES]
    jobs = sorted(searches, key=lambda job: -len(grids[job[0]][job[1].table]))
    for name in corners:
        jobs += [(name, "delay", s) for s in slews]
        jobs.append((name, "leakage", None))
        jobs += [(name, "pin", p) for p in ("CLK", "D")]

    def run(job):
        name, what, arg = job
        c = prepared[name]
        if what == "delay":
            return delay.row(c, cfg, arg, loads)
        if what == "pin":
            return pincap.pin(c, cfg, arg, PIN_SLEW_PS, cload)
        if what == "leakage":
            return leakage.states(c, cfg)
        if isinstance(what, pulse.Pulse):
            return pulse.row(c, cfg, what, grids[name][what.table], cload)
        return constraint.row(c, cfg, what, arg, grids[name][what.table], cload)

    results = dict(zip(jobs, pool.run(run, jobs)))
    models = {}
    for name in corners:
        rows = [results[(name, "delay", s)] for s in slews]
        states = results[(name, "leakage", None)]
        leak = power.leakage_of(states)
        pins = {p: results[(name, "pin", p)] for p in ("CLK", "D")}
        grid = grids[name]
        models[name] = CellModel(
            name=cell, area=area, clock="CLK", data="D", out="QN", slews=slews, loads=loads,
            delay={f: np.array([r[f] for r in rows]) for f in delay.FIGURES},
            constraints={(k.timing_type, k.constraint):
                         np.array([results[(name, k, s)] for s in grid[k.table]]) for k in constraint.KINDS},
            constraint_index={(k.timing_type, k.constraint): grid[k.table] for k in constraint.KINDS},
            caps={p: {k: pins[p][k] for k in ("rise_capacitance", "fall_capacitance")} for p in pins},
            pulse_width={(p.constraint, p.when): np.array(results[(name, p, None)]) for p in pulse.PULSES},
            pulse_index={(p.constraint, p.when): grid[p.table] for p in pulse.PULSES},
            leakage=states,
            output_power=power.output(rows, loads, leak, prepared[name].vdd),
            pin_power={p: power.passive(pins[p], leak) for p in pins},
            shifts=prepared[name].shifts)
    return models
