"""Characterise one flop at several corners: every deck of every corner goes into one pool, so the
delay rows, constraint rows and pin decks of all corners run side by side."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import kit, pool
from ..liberty import header
from ..liberty.writer import CellModel
from . import constraint, delay, leakage, netlist, pincap, power, pulse

PIN_SLEW_PS = 20.0


def characterise(cfg: dict, cell: str, corners: list[str], scope_dir: Path) -> dict[str, CellModel]:
    slews, loads = header.cell_index(kit.seq_liberty_path(cfg, cell), cell)
    cslews = [float(x) for x in cfg["characterise"]["constraint_slews_ps"]]
    if not set(cslews) <= set(slews):
        raise kit.KitError(f"constraint slews {cslews} are not a sub-grid of the kit's {slews}")
    area = kit.cell_area(cfg, cell)
    prepared = {name: netlist.prepare(cfg, cell, name, scope_dir) for name in corners}
    cload = loads[0]

    jobs = []
    for name in corners:
        # the longest jobs first, so that the pool ends together
        jobs += [(name, k, s) for k in constraint.KINDS for s in cslews]
        jobs += [(name, p, None) for p in pulse.PULSES]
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
            return pulse.row(c, cfg, what, cslews, cload)
        return constraint.row(c, cfg, what, arg, cslews, cload)

    results = dict(zip(jobs, pool.run(run, jobs)))
    models = {}
    for name in corners:
        rows = [results[(name, "delay", s)] for s in slews]
        states = results[(name, "leakage", None)]
        leak = power.leakage_of(states)
        pins = {p: results[(name, "pin", p)] for p in ("CLK", "D")}
        models[name] = CellModel(
            name=cell, area=area, clock="CLK", data="D", out="QN", slews=slews, loads=loads,
            delay={f: np.array([r[f] for r in rows]) for f in delay.FIGURES},
            constraint_slews=cslews,
            constraints={(k.timing_type, k.constraint):
                         np.array([results[(name, k, s)] for s in cslews]) for k in constraint.KINDS},
            caps={p: {k: pins[p][k] for k in ("rise_capacitance", "fall_capacitance")} for p in pins},
            pulse_width={(p.constraint, p.when): np.array(results[(name, p, None)]) for p in pulse.PULSES},
            leakage=states,
            output_power=power.output(rows, loads, leak, prepared[name].vdd),
            pin_power={p: power.passive(pins[p], leak) for p in pins})
    return models
