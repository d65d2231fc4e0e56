"""Internal power (fJ per transition) from the supply energy of each edge: less the leakage over the
edge's window (the leakage of the state the edge leaves the cell in), and less the load's C*V^2 on
the edge where the supply charges the load."""

from __future__ import annotations

import numpy as np

from ..errors import SimulationError

KINDS = ("rise_power", "fall_power")
# the clock's states (D, stored) before an edge, in the pairs that share one internal_power group
# while their figures agree: D at the stored value, and D moved from it while the clock was high
PAIRS = (((1, 1), (0, 0)), ((1, 0), (0, 1)))


def leakage_of(states: list[dict]) -> dict[tuple, float]:
    """(clk, d, stored) -> leakage power (pW)."""
    return {(s["clk"], s["d"], s["q"]): s["power_pw"] for s in states}


def output(rows: list[dict], loads_ff: list[float], leak: dict, vdd: float) -> dict[str, np.ndarray]:
    """rise_power and fall_power of the output, [slew][load], from the clock-edge rows of
    udalshift.cell.delay (edge 1 stores 1: the output falls; edge 2 stores 0: it rises)."""
    rise, fall = [], []            # pW * ps = 1e-24 J = 1e-9 fJ
    for r in rows:
        fall.append([e - leak[(1, 1, 1)] * w * 1e-9
                     for e, w in zip(r["supply_fall_fj"], r["window_fall_ps"])])
        rise.append([e - leak[(1, 0, 0)] * w * 1e-9 - cl * vdd * vdd
                     for e, w, cl in zip(r["supply_rise_fj"], r["window_rise_ps"], loads_ff)])
    return {"rise_power": np.array(rise), "fall_power": np.array(fall)}


def _edge(e: dict, leak: dict) -> float:
    """One pin edge of udalshift.cell.pincap: its supply energy less the leakage of the state it
    leaves, over its window."""
    return e["fj"] - leak[e["after"]] * e["window_ps"] * 1e-9


def passive(pin: dict, leak: dict) -> dict[str, float]:
    """rise_power and fall_power of an input pin whose edges do not switch the output: the mean
    over the other input's states."""
    out = {}
    for kind in KINDS:
        edges = [_edge(e, leak) for e in pin["energy"] if f"{e['edge']}_power" == kind]
        if not edges:
            raise SimulationError(f"pin energy holds no {kind.split('_')[0]} edge")
        out[kind] = float(np.mean(edges))
    return out


def clock(pin: dict, leak: dict) -> dict[tuple, dict[str, float]]:
    """The clock's rise_power and fall_power in each state (D, stored) before the edge. A rising
    edge with D other than the stored value moves the output, whose arcs hold its whole energy, so
    its rise_power is 0; every other figure is measured, once."""
    states = {s: {} for pair in PAIRS for s in pair}
    for e in pin["energy"]:
        _, d, stored = e["before"]
        kind = f"{e['edge']}_power"
        if kind in states[(d, stored)]:
            raise SimulationError(f"clock {kind} measured twice with D {d}, stored {stored}")
        states[(d, stored)][kind] = _edge(e, leak)
    for (d, stored), figures in states.items():
        if d != stored:
            if "rise_power" in figures:
                raise SimulationError(f"clock rise_power measured with D {d}, stored {stored}, "
                                      "where the edge moves the output")
            figures["rise_power"] = 0.0
        missing = [kind for kind in KINDS if kind not in figures]
        if missing:
            raise SimulationError(f"clock {', '.join(missing)} not measured with D {d}, stored {stored}")
    return states


def clock_groups(states: dict[tuple, dict], bound_pct: float) -> list[dict]:
    """The clock's internal_power groups: each pair of states in one group with the pair's mean
    figures while the mean lies within bound_pct of each state's own, both figures; otherwise a group
    for each state of the pair. A group names its states (D, stored)."""
    groups = []
    for pair in PAIRS:
        mean = {kind: float(np.mean([states[s][kind] for s in pair])) for kind in KINDS}
        if all(abs(mean[kind] - states[s][kind]) <= bound_pct / 100 * abs(states[s][kind])
               for s in pair for kind in KINDS):
            groups.append({"states": list(pair), **mean})
        else:
            groups += [{"states": [s], **{kind: states[s][kind] for kind in KINDS}} for s in pair]
    return groups
