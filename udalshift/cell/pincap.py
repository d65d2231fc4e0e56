"""Input pin capacitance as charge over swing, on each edge, in each state of the other input."""

from __future__ import annotations

from .. import spice
from .netlist import Corner, deck_values

# pin -> states of the other input (its held level)
STATES = {"CLK": [{"d": 0}, {"d": 1}], "D": [{"clk": 0}, {"clk": 1}]}


def pin(c: Corner, cfg: dict, name: str, slew_ps: float, cload_ff: float) -> dict:
    """rise_capacitance and fall_capacitance (fF): the largest over the other input's states."""
    rise, fall = [], []
    for state in STATES[name]:
        clk = state.get("clk")
        d = state.get("d")
        values = deck_values(c, cfg["characterise"]["tmax_ps"])
        values.update(pin=name.lower(), slew=f"{slew_ps}e-12", cload=f"{cload_ff}e-15",
                      clk0=0 if clk is None else clk, clk1=1 if clk is None else clk,
                      d0=0 if d is None else d, d1=1 if d is None else d)
        res = spice.run(spice.fill(spice.template("pin_cap"), values), c.files, c.osdi,
                        expect=["q_rise", "q_fall"])
        v = res["values"]
        # charging the pin draws current out of the source's + terminal: q_rise < 0 < q_fall
        if not (v["q_rise"] < 0 < v["q_fall"]):
            raise spice.SimulationError(f"{c.cell.name} {c.name} pin {name}: charge has the wrong "
                                        f"sign (rise {v['q_rise']}, fall {v['q_fall']})")
        rise.append(-v["q_rise"] / c.vdd * 1e15)
        fall.append(v["q_fall"] / c.vdd * 1e15)
    return {"rise_capacitance": max(rise), "fall_capacitance": max(fall)}
