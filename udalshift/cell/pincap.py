"""Input pin capacitance as charge over swing, on each edge, in each state of the other input, and
the supply energy of the pin's edges when the output does not switch (passive internal power)."""

from __future__ import annotations

from .. import spice
from ..errors import SimulationError
from .netlist import Corner, deck_values

# the bounds of the deck's windows (ps): the rising edge (at 300 ps) between the first two, the
# falling edge (at 700 ps) between the last two
WINDOW_EDGES = (250.0, 650.0, 1099.0)
# pin -> states of the other input (its held level)
STATES = {"CLK": [{"d": 0}, {"d": 1}], "D": [{"clk": 0}, {"clk": 1}]}


def pin(c: Corner, cfg: dict, name: str, slew_ps: float, cload_ff: float) -> dict:
    """rise_capacitance and fall_capacitance (fF): the largest over the other input's states; and per
    state the supply energy (fJ) of the rising and the falling edge, with the window (ps) and the
    state (clk, d, stored) after each edge, for udalshift.cell.power."""
    rise, fall, energy = [], [], []
    for state in STATES[name]:
        clk = state.get("clk")
        d = state.get("d")
        values = deck_values(c, cfg["characterise"]["tmax_ps"])
        values.update(pin=name.lower(), slew=f"{slew_ps}e-12", cload=f"{cload_ff}e-15",
                      clk0=0 if clk is None else clk, clk1=1 if clk is None else clk,
                      d0=0 if d is None else d, d1=1 if d is None else d,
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
        rise.append(-v["q_rise"] / c.vdd * 1e15)
        fall.append(v["q_fall"] / c.vdd * 1e15)
        # the deck stores D's first level (0 when D is the pin) before the measured edges
        q = 0 if name == "D" else d
        after_rise = (1, d, q) if name == "CLK" else (clk, 1, q)
        after_fall = (0, d, q) if name == "CLK" else (clk, 0, q)
        energy.append({"rise_fj": -c.vdd * v["qdd_rise"] * 1e15, "fall_fj": -c.vdd * v["qdd_fall"] * 1e15,
                       "window_rise_ps": WINDOW_EDGES[1] - WINDOW_EDGES[0],
                       "window_fall_ps": WINDOW_EDGES[2] - WINDOW_EDGES[1],
                       "after_rise": after_rise, "after_fall": after_fall})
    return {"rise_capacitance": max(rise), "fall_capacitance": max(fall), "energy": energy}
