import pytest

from udalshift.cell import power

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
        {"rise_fj": 0.30, "fall_fj": 0.20, "window_rise_ps": 400.0, "window_fall_ps": 449.0,
         "after_rise": (1, 0, 0), "after_fall": (0, 0, 0)},
        {"rise_fj": 0.10, "fall_fj": 0.40, "window_rise_ps": 400.0, "window_fall_ps": 449.0,
         "after_rise": (1, 1, 1), "after_fall": (0, 1, 1)}]}
    got = power.passive(pin, LEAK)
    rise = ((0.30 - 1400e-12 * 400e-12 * 1e15) + (0.10 - 1700e-12 * 400e-12 * 1e15)) / 2
    fall = ((0.20 - 1000e-12 * 449e-12 * 1e15) + (0.40 - 1300e-12 * 449e-12 * 1e15)) / 2
    assert got["rise_power"] == pytest.approx(rise)
    assert got["fall_power"] == pytest.approx(fall)
