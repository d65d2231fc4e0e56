"""Clock-to-output delay and output transition of a rising-edge flop with an inverting output, over
the slew x load grid: cell_rise, cell_fall, rise_transition, fall_transition (ps), and the supply
energy of each clock edge, from which udalshift.cell.power takes the internal power.

One deck per slew row measures every load of that row in one ngspice process (alterparam and
reset), so the rows can run side by side and each loads the models once."""

from __future__ import annotations

import numpy as np

from .. import spice
from .netlist import Corner, deck_values

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def row(c: Corner, cfg: dict, slew_ps: float, loads_ff: list[float]) -> dict[str, list[float]]:
    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(clock="CLK", data="D", out="QN", slews=f"{slew_ps}e-12",
                  loads=" ".join(f"{x}e-15" for x in loads_ff))
    deck = spice.fill(spice.template("arc_delay"), values)
    n = len(loads_ff)
    names = [f"{f}_{k}" for f in FIGURES + ("before1", "after1", "before2", "after2",
                                             "q1", "q2", "w1", "w2") for k in range(n)]
    res = spice.run(deck, c.files, c.osdi, expect=names)
    v = res["values"]
    hi, lo = 0.9 * c.vdd, 0.1 * c.vdd
    for k in range(n):
        # the output must start and end each edge at the rails, else the figure is not this arc's
        if not (v[f"before1_{k}"] > hi and v[f"after1_{k}"] < lo and v[f"before2_{k}"] < lo
                and v[f"after2_{k}"] > hi):
            raise spice.SimulationError(
                f"{c.cell.name} {c.name}: output did not switch rail to rail at slew {slew_ps} ps, "
                f"load {loads_ff[k]} fF")
    out = {f: [v[f"{f}_{k}"] * 1e12 for k in range(n)] for f in FIGURES}
    # supply energy (fJ) and window (ps) of edge 1 (output falls) and edge 2 (output rises)
    out["supply_fall_fj"] = [-c.vdd * v[f"q1_{k}"] * 1e15 for k in range(n)]
    out["supply_rise_fj"] = [-c.vdd * v[f"q2_{k}"] * 1e15 for k in range(n)]
    out["window_fall_ps"] = [v[f"w1_{k}"] * 1e12 for k in range(n)]
    out["window_rise_ps"] = [v[f"w2_{k}"] * 1e12 for k in range(n)]
    return out
