"""Internal power (fJ per transition) from the supply energy of each edge: less the leakage over the
edge's window (the leakage of the state the edge leaves the cell in), and less the load's C*V^2 on
the edge where the supply charges the load."""

from __future__ import annotations

import numpy as np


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


def passive(pin: dict, leak: dict) -> dict[str, float]:
    """rise_power and fall_power of an input pin whose edges do not switch the output: the mean
    over the other input's states."""
    rise = [e["rise_fj"] - leak[e["after_rise"]] * e["window_rise_ps"] * 1e-9 for e in pin["energy"]]
    fall = [e["fall_fj"] - leak[e["after_fall"]] * e["window_fall_ps"] * 1e-9 for e in pin["energy"]]
    return {"rise_power": float(np.mean(rise)), "fall_power": float(np.mean(fall))}
