"""Internal power and leakage arithmetic against hand calculations, and how a state that was not
held is caught."""

import re

import numpy as np
import pytest

from udalshift import spice
from udalshift.cell import leakage, power
from udalshift.cell.netlist import Corner

# 8 states, s = 4*clk + 2*d + q, each drawing (1000 + 100*s) pW
STATES = [{"clk": s // 4, "d": (s // 2) % 2, "q": s % 2, "power_pw": 1000.0 + 100 * s} for s in range(8)]
LEAK = power.leakage_of(STATES)


def test_output_power_by_hand():
    # one point: 2.0 fJ from the supply over a 500 ps window as the output rises into 10 fF, and
    # 1.5 fJ over 400 ps as it falls
    row = {"supply_rise_fj": [2.0], "window_rise_ps": [500.0],
           "supply_fall_fj": [1.5], "window_fall_ps": [400.0]}
    got = power.output([row], [10.0], LEAK, 0.7)
    # rising edge leaves CLK=1 D=0 stored 0 (state 4: 1400 pW); C*V^2 = 10 fF * 0.49 V^2 = 4.9 fJ
    assert got["rise_power"][0][0] == pytest.approx(2.0 - 1400e-12 * 500e-12 * 1e15 - 4.9)
    # falling edge leaves CLK=1 D=1 stored 1 (state 7: 1700 pW); no C*V^2 from the supply
    assert got["fall_power"][0][0] == pytest.approx(1.5 - 1700e-12 * 400e-12 * 1e15)


def test_passive_power_is_the_mean_over_states():
    pin = {"energy": [
        {"rise_fj": 0.30, "fall_fj": 0.20, "window_rise_ps": 400.0, "window_fall_ps": 449.0,
         "after_rise": (1, 0, 0), "after_fall": (0, 0, 0)},
        {"rise_fj": 0.10, "fall_fj": 0.40, "window_rise_ps": 400.0, "window_fall_ps": 449.0,
         "after_rise": (1, 1, 1), "after_fall": (0, 1, 1)}]}
    got = power.passive(pin, LEAK)
    rise = ((0.30 - 1400e-12 * 400e-12 * 1e15) + (0.10 - 1700e-12 * 400e-12 * 1e15)) / 2
    fall = ((0.20 - 1000e-12 * 449e-12 * 1e15) + (0.40 - 1300e-12 * 449e-12 * 1e15)) / 2
    assert got["rise_power"] == pytest.approx(rise)
    assert got["fall_power"] == pytest.approx(fall)


def _corner(cell, models, osdi):
    return Corner("tt_25c", 25.0, 0.7, False, cell, models, models, osdi, [])


def _fake_run(out_of_state, i_vdd=-3e-9, blocks=8, op_out=None):
    """The state deck answers with each state's output and node voltages; each operating point
    deck with the currents (and the output, the same as the transient's unless op_out is given)."""
    def run(deck, files, osdi, may_fail=(), expect=()):
        if "out_0" in expect:
            return {"values": {f"out_{s}": out_of_state(s) for s in range(8)}, "failed": [],
                    "nodes": [{"qn": out_of_state(s)} for s in range(blocks)]}
        state = [int(x) for x in re.search(
            r"state CLK=(\d) D=(\d) stored (\d)", deck).groups()]
        s = 4 * state[0] + 2 * state[1] + state[2]
        out = out_of_state(s) if op_out is None else op_out(s)
        return {"values": {"out": out, "i_vdd": i_vdd, "i_clk": 1e-12, "i_d": -2e-12}, "failed": []}
    return run


def held(s):
    """A state holding its value: the output (the inverse) is high when 0 is stored."""
    return 0.7 if s % 2 == 0 else 0.0


def test_leakage_power_sums_supply_and_inputs(monkeypatch, cfg, cell, models, osdi):
    monkeypatch.setattr(spice, "run", _fake_run(held))
    got = leakage.states(_corner(cell, models, osdi), cfg)
    # state 7: CLK and D high, so both inputs' -V*I count: -(0.7*-3e-9 + 0.7*1e-12 + 0.7*-2e-12)
    assert got[7]["power_pw"] == pytest.approx(-(0.7 * -3e-9 + 0.7 * 1e-12 - 0.7 * 2e-12) * 1e12)
    # state 0: both inputs low, only the supply
    assert got[0]["power_pw"] == pytest.approx(0.7 * 3e-9 * 1e12)


def test_leakage_state_that_did_not_hold_fails(monkeypatch, cfg, cell, models, osdi):
    monkeypatch.setattr(spice, "run", _fake_run(lambda s: 0.7))     # stored 1 lost in the transient
    with pytest.raises(spice.SimulationError, match="did not hold in the transient"):
        leakage.states(_corner(cell, models, osdi), cfg)


def test_operating_point_that_lost_the_state_fails(monkeypatch, cfg, cell, models, osdi):
    monkeypatch.setattr(spice, "run", _fake_run(held, op_out=lambda s: 0.7))
    with pytest.raises(spice.SimulationError, match="did not hold in the operating point"):
        leakage.states(_corner(cell, models, osdi), cfg)


def test_missing_node_voltages_fail(monkeypatch, cfg, cell, models, osdi):
    monkeypatch.setattr(spice, "run", _fake_run(held, blocks=7))
    with pytest.raises(spice.SimulationError, match="for 7 states"):
        leakage.states(_corner(cell, models, osdi), cfg)


def test_leakage_of_no_power_fails(monkeypatch, cfg, cell, models, osdi):
    monkeypatch.setattr(spice, "run", _fake_run(held, i_vdd=1e-9))
    with pytest.raises(spice.SimulationError, match="draws no power"):
        leakage.states(_corner(cell, models, osdi), cfg)
