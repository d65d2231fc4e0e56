"""Leakage power of a flop in each state of CLK, D and the stored value.

A transient sets each state (decks/leakage.sp) and writes out its node voltages; an operating point
started from them (decks/leakage_op.sp) gives the settled currents, since some inner nodes of a
stack settle over far longer than a transient can run. The power is drawn from the supply and both
inputs, -V*I summed."""

from __future__ import annotations

from .. import spice
from .netlist import Corner, deck_values


def states(c: Corner, cfg: dict) -> list[dict]:
    """[{clk, d, q, power_pw}] for the 8 states; q is the stored value, the output is !q."""
    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(clock="CLK", data="D", out="QN")
    res = spice.run(spice.fill(spice.template("leakage"), values), c.files, c.osdi,
                    expect=[f"out_{s}" for s in range(8)])
    blocks = res.get("nodes", [])
    if len(blocks) != 8 or not all(blocks):
        raise spice.SimulationError(f"{c.cell.name} {c.name}: the leakage deck gave node voltages "
                                    f"for {len(blocks)} states, not 8")
    out = []
    for s in range(8):
        clk, d, q = s // 4, (s // 2) % 2, s % 2
        values.update(clk=clk, d=d, q=q, nodeset="\n".join(
            f".nodeset v({n})={x:.6g}" for n, x in blocks[s].items()))
        v = spice.run(spice.fill(spice.template("leakage_op"), values), c.files, c.osdi,
                      expect=["out", "i_vdd", "i_clk", "i_d"])["values"]
        for where, level in (("transient", res["values"][f"out_{s}"]), ("operating point", v["out"])):
            if (level > 0.5 * c.vdd) == bool(q) or 0.1 * c.vdd < level < 0.9 * c.vdd:
                raise spice.SimulationError(
                    f"{c.cell.name} {c.name}: state {s} (CLK={clk} D={d} stored {q}) did not hold "
                    f"in the {where}, output {level:.3f} V")
        # a source delivers -V*I (its current is negative when it drives current into the cell)
        power = -(c.vdd * v["i_vdd"] + clk * c.vdd * v["i_clk"] + d * c.vdd * v["i_d"])
        if power <= 0:
            raise spice.SimulationError(f"{c.cell.name} {c.name}: state {s} draws no power ({power} W)")
        out.append({"clk": clk, "d": d, "q": q, "power_pw": power * 1e12})
    return out
