from __future__ import annotations

from .. import spice
from ..errors import SimulationError
from .netlist import Corner, deck_values

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def row(c: Corner, cfg: dict, slew_ps: float, loads_ff: list[float]) -> dict[str, list[float]]:
    """Clock-to-QN delay and QN transition (ps) at one clock slew over the loads, and the supply
    energy of each clock edge, from which udalshift.cell.power takes the internal power."""
    # One ngspice process runs every load of the row (alterparam and reset), so the rows can run
    # side by side and each loads the models once.
    return grid(c, cfg, [slew_ps], loads_ff)[0]


def _run(c: Corner, cfg: dict, template: str, slews_ps: list[float], loads_ff: list[float],
         extra: tuple = ()) -> dict:
    """One deck over every slew and load, its figures checked rail to rail on both edges."""
    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(clock="CLK", data="D", out="QN", slews=" ".join(f"{s}e-12" for s in slews_ps),
                  loads=" ".join(f"{x}e-15" for x in loads_ff))
    deck = spice.fill(spice.template(template), values)
    count = len(slews_ps) * len(loads_ff)
    names = [f"{figure}_{k}" for figure in FIGURES + ("before1", "after1", "before2", "after2") + extra
             for k in range(count)]
    v = spice.run(deck, c.files, c.osdi, expect=names)["values"]

    # rail to rail on both edges
    high, low = 0.9 * c.vdd, 0.1 * c.vdd
    for k in range(count):
        if not (v[f"before1_{k}"] > high and v[f"after1_{k}"] < low and v[f"before2_{k}"] < low
                and v[f"after2_{k}"] > high):
            raise SimulationError(
                f"{c.cell.name} {c.name}: output did not switch rail to rail at slew "
                f"{slews_ps[k // len(loads_ff)]} ps, load {loads_ff[k % len(loads_ff)]} fF")
    return v


def grid(c: Corner, cfg: dict, slews_ps: list[float], loads_ff: list[float]) -> list[dict[str, list[float]]]:
    """The figures of row() at every slew and load, one deck running them in turn: a row per slew."""
    v = _run(c, cfg, "arc_delay", slews_ps, loads_ff, ("q1", "q2", "w1", "w2"))

    # figures in ps, supply energy in fJ, a row per slew
    rows = []
    for n in range(len(slews_ps)):
        ks = range(n * len(loads_ff), (n + 1) * len(loads_ff))
        out = {figure: [v[f"{figure}_{k}"] * 1e12 for k in ks] for figure in FIGURES}
        out["supply_fall_fj"] = [-c.vdd * v[f"q1_{k}"] * 1e15 for k in ks]
        out["supply_rise_fj"] = [-c.vdd * v[f"q2_{k}"] * 1e15 for k in ks]
        out["window_fall_ps"] = [v[f"w1_{k}"] * 1e12 for k in ks]
        out["window_rise_ps"] = [v[f"w2_{k}"] * 1e12 for k in ks]
        rows.append(out)
    return rows


def points(c: Corner, cfg: dict, slews_ps: list[float], loads_ff: list[float]) -> list[dict[str, list[float]]]:
    """Clock-to-QN delay and QN transition (ps) at every slew and load, a row per slew, from the
    shorter deck without the supply energy (decks/delay_points.sp)."""
    v = _run(c, cfg, "delay_points", slews_ps, loads_ff)
    return [{figure: [v[f"{figure}_{k}"] * 1e12 for k in range(n * len(loads_ff), (n + 1) * len(loads_ff))]
             for figure in FIGURES} for n in range(len(slews_ps))]
