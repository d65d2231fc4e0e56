from __future__ import annotations

from .. import spice
from ..errors import SimulationError
from .netlist import Corner, deck_values


def states(c: Corner, cfg: dict) -> list[dict]:
    """[{clk, d, q, power_pw}] for the 8 states; q is the stored value, the output is !q."""
    # A transient sets each state and an operating point started from its node voltages gives the
    # currents, because some inner nodes of a stack settle far later than a transient can run.
    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(clock="CLK", data="D", out="QN")
    res = spice.run(spice.fill(spice.template("leakage"), values), c.files, c.osdi,
                    expect=[f"out_{s}" for s in range(8)])
    blocks = res.get("nodes", [])
    if len(blocks) != 8 or not all(blocks):
        raise SimulationError(f"{c.cell.name} {c.name}: the leakage deck gave node voltages "
                                    f"for {len(blocks)} states, not 8")

    out = []
    for s in range(8):
        clk, d, q = s // 4, (s // 2) % 2, s % 2

        # operating point from the state's nodes
        values.update(clk=clk, d=d, q=q, nodeset="\n".join(
            f".nodeset v({node})={x:.6g}" for node, x in blocks[s].items()))
        v = spice.run(spice.fill(spice.template("leakage_op"), values), c.files, c.osdi,
                      expect=["out", "i_vdd", "i_clk", "i_d"])["values"]

        # output held at the rail of !q
        for where, level in (("transient", res["values"][f"out_{s}"]), ("operating point", v["out"])):
            if (level > 0.5 * c.vdd) == bool(q) or 0.1 * c.vdd < level < 0.9 * c.vdd:
                raise SimulationError(
                    f"{c.cell.name} {c.name}: state {s} (CLK={clk} D={d} stored {q}) did not hold "
                    f"in the {where}, output {level:.3f} V")

        # a source delivers -V*I (its current is negative when it drives current into the cell)
        power = -(c.vdd * v["i_vdd"] + clk * c.vdd * v["i_clk"] + d * c.vdd * v["i_d"])
        if power <= 0:
            raise SimulationError(f"{c.cell.name} {c.name}: state {s} draws no power ({power} W)")
        out.append({"clk": clk, "d": d, "q": q, "power_pw": power * 1e12})
    return out
