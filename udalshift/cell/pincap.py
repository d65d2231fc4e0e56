"""Input pin capacitance as charge over swing, on each edge, in each state of the other input, and
the supply energy of the pin's edges when the output does not switch (passive internal power)."""

from __future__ import annotations

from .. import spice
from ..errors import SimulationError
from .netlist import Corner, deck_values

# the bounds of the deck's windows (ps): the rising edge (at 300 ps) between the first two, the
# falling edge (at 700 ps) between the last two
WINDOW_EDGES = (250.0, 650.0, 1099.0)
# pin -> states of the other input: its held level; for the clock also the states in which D moves
# to the other level while the clock is high, so that the falling clock edge opens the master latch
# onto a value other than the stored one (the deck's rising-edge window then holds D's move)
STATES = {"CLK": [{"d": 0}, {"d": 1}, {"d": 0, "moved": True}, {"d": 1, "moved": True}],
          "D": [{"clk": 0}, {"clk": 1}]}


def _d_levels(name: str, state: dict) -> tuple:
    """D's levels before 300 ps, from 300, from 450 and from 700 ps (decks/pin_cap.sp)."""
    if name == "D":
        return 0, 1, 1, 0
    d = state["d"]
    high = 1 - d if state.get("moved") else d
    return d, d, high, high


def pin(c: Corner, cfg: dict, name: str, slew_ps: float, cload_ff: float) -> dict:
    """rise_capacitance and fall_capacitance (fF): the largest over the other input's held states;
    and the supply energy (fJ) of each edge measured, with its window (ps) and the states
    (clk, d, stored) before and after it, for udalshift.cell.power."""
    rise, fall, energy = [], [], []
    for state in STATES[name]:
        clk = state.get("clk")
        moved = state.get("moved", False)
        levels = _d_levels(name, state)
        values = deck_values(c, cfg["characterise"]["tmax_ps"])
        values.update(pin=name.lower(), slew=f"{slew_ps}e-12", cload=f"{cload_ff}e-15",
                      clk0=0 if clk is None else clk, clk1=1 if clk is None else clk,
                      **{f"d{i}": level for i, level in enumerate(levels)},
                      **{f"w{i}": f"{t:g}p" for i, t in enumerate(WINDOW_EDGES)})
        res = spice.run(spice.fill(spice.template("pin_cap"), values), c.files, c.osdi,
                        expect=["q_rise", "q_fall", "qdd_rise", "qdd_fall", "out_min", "out_max"])
        v = res["values"]
        if v["out_max"] - v["out_min"] > 0.1 * c.vdd:
            raise SimulationError(f"{c.cell.name} {c.name} pin {name}: the output switched "
                                        f"({v['out_min']:.3f} to {v['out_max']:.3f} V)")
        # charging the pin draws current out of the source's + terminal: q_rise < 0 < q_fall
        if not (v["q_rise"] < 0 < v["q_fall"]):
            raise SimulationError(f"{c.cell.name} {c.name} pin {name}: charge has the wrong "
                                        f"sign (rise {v['q_rise']}, fall {v['q_fall']})")
        # the deck stores D's first level before the measured edges; each edge's states before and
        # after it as (clk, d, stored)
        q = levels[0]
        if name == "CLK":
            edges = {"rise": ((0, levels[0], q), (1, levels[1], q)),
                     "fall": ((1, levels[2], q), (0, levels[3], q))}
        else:
            edges = {"rise": ((clk, levels[0], q), (clk, levels[1], q)),
                     "fall": ((clk, levels[2], q), (clk, levels[3], q))}
        if moved:
            # the rising edge's window holds D's move: only the falling edge is the clock's
            del edges["rise"]
        else:
            rise.append(-v["q_rise"] / c.vdd * 1e15)
            fall.append(v["q_fall"] / c.vdd * 1e15)
        windows = {"rise": (v["qdd_rise"], WINDOW_EDGES[1] - WINDOW_EDGES[0]),
                   "fall": (v["qdd_fall"], WINDOW_EDGES[2] - WINDOW_EDGES[1])}
        for edge, (before, after) in edges.items():
            charge, window = windows[edge]
            energy.append({"edge": edge, "fj": -c.vdd * charge * 1e15, "window_ps": window,
                           "before": before, "after": after})
    return {"rise_capacitance": max(rise), "fall_capacitance": max(fall), "energy": energy}
