import pytest

from udalshift.cell import power
from udalshift.errors import SimulationError

# 8 states, s = 4*clk + 2*d + q, each drawing (1000 + 100*s) pW
STATES = [{"clk": s // 4, "d": (s // 2) % 2, "q": s % 2, "power_pw": 1000.0 + 100 * s} for s in range(8)]
LEAK = power.leakage_of(STATES)


def test_output_power_worked_out():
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
        {"edge": "rise", "fj": 0.30, "window_ps": 400.0, "before": (0, 0, 0), "after": (1, 0, 0)},
        {"edge": "fall", "fj": 0.20, "window_ps": 449.0, "before": (1, 0, 0), "after": (0, 0, 0)},
        {"edge": "rise", "fj": 0.10, "window_ps": 400.0, "before": (0, 1, 1), "after": (1, 1, 1)},
        {"edge": "fall", "fj": 0.40, "window_ps": 449.0, "before": (1, 1, 1), "after": (0, 1, 1)}]}
    got = power.passive(pin, LEAK)
    rise = ((0.30 - 1400e-12 * 400e-12 * 1e15) + (0.10 - 1700e-12 * 400e-12 * 1e15)) / 2
    fall = ((0.20 - 1000e-12 * 449e-12 * 1e15) + (0.40 - 1300e-12 * 449e-12 * 1e15)) / 2
    assert got["rise_power"] == pytest.approx(rise)
    assert got["fall_power"] == pytest.approx(fall)


def test_passive_power_without_a_falling_edge_fails():
    pin = {"energy": [{"edge": "rise", "fj": 0.30, "window_ps": 400.0, "before": (0, 0, 0), "after": (1, 0, 0)}]}
    with pytest.raises(SimulationError, match="no fall edge"):
        power.passive(pin, LEAK)


# THE CLOCK'S STATES

def clock_edges(falls: dict, rises=None) -> dict:
    """The clock's pin energy: rising edges with D held at the stored value (rises by d), falling
    edges from each state (d, stored) in falls, every window 400 ps."""
    rises = {0: 0.50, 1: 0.60} if rises is None else rises
    energy = [{"edge": "rise", "fj": fj, "window_ps": 400.0, "before": (0, d, d), "after": (1, d, d)}
              for d, fj in rises.items()]
    energy += [{"edge": "fall", "fj": fj, "window_ps": 400.0, "before": (1, d, q), "after": (0, d, q)}
               for (d, q), fj in falls.items()]
    return {"energy": energy}


FALLS = {(0, 0): 0.70, (1, 1): 0.72, (1, 0): 1.00, (0, 1): 1.15}


def test_clock_power_per_state_worked_out():
    got = power.clock(clock_edges(FALLS), LEAK)
    # a rising edge from D = stored = 1 leaves CLK=1 D=1 stored 1 (state 7: 1700 pW)
    assert got[(1, 1)]["rise_power"] == pytest.approx(0.60 - 1700e-12 * 400e-12 * 1e15)
    # a falling edge from D = 0, stored 1 (D moved while the clock was high) leaves CLK=0 D=0
    # stored 1 (state 1: 1100 pW)
    assert got[(0, 1)]["fall_power"] == pytest.approx(1.15 - 1100e-12 * 400e-12 * 1e15)
    # a rising edge with D other than the stored value moves the output: its arcs hold the energy
    assert got[(0, 1)]["rise_power"] == 0.0 and got[(1, 0)]["rise_power"] == 0.0


@pytest.mark.parametrize("edges, message", [
    (clock_edges({k: v for k, v in FALLS.items() if k != (1, 0)}), "fall_power not measured with D 1, stored 0"),
    (clock_edges(FALLS, rises={0: 0.5}), "rise_power not measured with D 1, stored 1"),
    ({"energy": clock_edges(FALLS)["energy"] + clock_edges({(0, 0): 0.7}, rises={})["energy"]},
     "fall_power measured twice"),
    ({"energy": clock_edges(FALLS)["energy"] + [
        {"edge": "rise", "fj": 0.5, "window_ps": 400.0, "before": (0, 1, 0), "after": (1, 1, 0)}]},
     "where the edge moves the output"),
])
def test_clock_power_with_a_missing_or_extra_edge_fails(edges, message):
    with pytest.raises(SimulationError, match=message):
        power.clock(edges, LEAK)


def states(still: tuple, moved: tuple, rise=(0.5, 0.5)) -> dict:
    """Clock figures: fall_power of (1, 1) and (0, 0), then of (1, 0) and (0, 1); rise_power of the
    still pair."""
    return {(1, 1): {"rise_power": rise[0], "fall_power": still[0]},
            (0, 0): {"rise_power": rise[1], "fall_power": still[1]},
            (1, 0): {"rise_power": 0.0, "fall_power": moved[0]},
            (0, 1): {"rise_power": 0.0, "fall_power": moved[1]}}


def whens(groups: list) -> dict:
    return {tuple(g["states"]): (g["rise_power"], g["fall_power"]) for g in groups}


def pair_at(share: float) -> tuple:
    """Two figures whose mean, 1, lies share (a fraction) from the lower of them and less from the
    higher: x = 1/(1 + share), y = 2 - x."""
    x = 1.0 / (1.0 + share)
    return x, 2.0 - x


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("share, split", [(0.0499, False), (0.0501, True)])
def test_a_pair_splits_just_past_the_bound(order, share, split):
    low, high = pair_at(share)
    moved = (low, high) if order == 0 else (high, low)
    groups = whens(power.clock_groups(states((0.7, 0.72), moved), 5.0))
    assert groups[((1, 1), (0, 0))] == (0.5, pytest.approx(0.71))
    if split:
        assert groups[((1, 0),)] == (0.0, moved[0]) and groups[((0, 1),)] == (0.0, moved[1])
        assert len(groups) == 3
    else:
        assert groups == {((1, 1), (0, 0)): (0.5, pytest.approx(0.71)), ((1, 0), (0, 1)): (0.0, pytest.approx(1.0))}


@pytest.mark.parametrize("rise", [(0.45, 0.55), (0.55, 0.45)])
def test_a_still_pair_splits_on_its_rise_power_too(rise):
    # rise_power 0.45 and 0.55: their mean lies 11% and 9% from them
    groups = whens(power.clock_groups(states((0.7, 0.7), (1.0, 1.0), rise), 5.0))
    assert groups[((1, 1),)] == (rise[0], 0.7) and groups[((0, 0),)] == (rise[1], 0.7)
    assert groups[((1, 0), (0, 1))] == (0.0, 1.0)
