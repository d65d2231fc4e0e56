import copy

import numpy as np
import pytest

from udalshift import kit
from udalshift.cell import constraint, sensitivity
from udalshift.shift import defect
from udalshift.cell.sensitivity import Curve, SensitivityError


def line(offsets=(0.0, 1.0, 2.0, 3.0, 4.0), at_zero=60.0, slope=-2.0) -> Curve:
    return Curve(tuple(offsets), tuple(at_zero + slope * x for x in offsets))


# SIGMA

def test_first_order_of_a_linear_toy_figure():
    # m = 2 x1 - 3 x2 + 4 x3 with sigmas 1.5, 2 and 3: a = 3, -6, 12 and sigma = sqrt(189)
    gains, sigmas = np.array([2.0, -3.0, 4.0]), np.array([1.5, 2.0, 3.0])
    slopes = (gains * sigmas)[:, np.newaxis]
    # the sum of a_i would give 9, of |a_i| 21, and a factor of 2 27.5
    assert sensitivity.first_order(slopes) == pytest.approx([13.7477271], rel=1e-6)


def test_second_order_by_hand():
    # one transistor, a = 2, c = 0.5, skew 1, excess kurtosis 3: 4 + 2 + 0.25 * 5 = 7.25
    assert sensitivity.second_order([[2.0]], [[0.5]], [1.0], [3.0]) == pytest.approx([np.sqrt(7.25)])
    # the curvature's sign against the slope's turns the skew term round: 4 - 2 + 1.25
    assert sensitivity.second_order([[2.0]], [[-0.5]], [1.0], [3.0]) == pytest.approx([np.sqrt(3.25)])
    assert sensitivity.mean_shift([[0.5], [-0.2]]) == pytest.approx([0.3])


def test_second_order_keeps_the_grid_shape():
    slopes = np.arange(24, dtype=float).reshape(2, 3, 4)
    out = sensitivity.second_order(slopes, np.zeros_like(slopes), [0.5, 1.0], [1.0, 2.0])
    assert out.shape == (3, 4)
    assert out[2, 3] == pytest.approx(np.hypot(11.0, 23.0))


def test_second_order_against_monte_carlo_of_a_quadratic():
    # a made-up figure m = sum a_i x_i + c_i x_i^2 of three transistors whose shifts come from the
    # project's sampler, x_i the shift in sigma units; NT = 2, 7 and 40 give skews 1.5, 0.80, 0.34
    traps, etas = np.array([2.0, 7.0, 40.0]), np.array([4e-3, 2e-3, 0.5e-3])
    slopes, curvatures = np.array([1.0, -0.6, 0.3]), np.array([0.4, 0.25, -0.2])
    count = 200_000
    x = np.array([(defect.draw(n, e, count, np.random.SeedSequence([20261220, k])) - e * n) / (e * np.sqrt(2 * n))
                  for k, (n, e) in enumerate(zip(traps, etas))])
    m = slopes @ x + curvatures @ (x * x)
    skews = [defect.skewness(n) for n in traps]
    kurtoses = [defect.excess_kurtosis(n) for n in traps]
    second = float(sensitivity.second_order(slopes[:, None], curvatures[:, None], skews, kurtoses)[0])
    first = float(sensitivity.first_order(slopes[:, None])[0])

    # within 1.5%, where the first order is 35% low and leaving out the skew term 14% low
    assert np.std(m, ddof=1) == pytest.approx(second, rel=0.015)
    assert abs(first / np.std(m, ddof=1) - 1) > 0.3
    no_skew = float(sensitivity.second_order(slopes[:, None], curvatures[:, None], [0.0] * 3, kurtoses)[0])
    assert abs(no_skew / np.std(m, ddof=1) - 1) > 0.1
    assert np.mean(m) == pytest.approx(float(sensitivity.mean_shift(curvatures[:, None])[0]), abs=0.01)


def test_skew_and_kurtosis_of_the_shift():
    assert defect.skewness(4.5) == pytest.approx(1.0)
    assert defect.excess_kurtosis(3.0) == pytest.approx(2.0)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(kit.KitError):
            defect.skewness(bad)


@pytest.mark.parametrize("bad", [np.zeros((0, 3)), np.array([[1.0, np.nan]])])
def test_sigma_of_no_or_garbled_sensitivities_fails(bad):
    with pytest.raises(SensitivityError):
        sensitivity.first_order(bad)
    with pytest.raises(SensitivityError):
        sensitivity.second_order(bad, bad, [0.5] * len(bad), [1.0] * len(bad))


def test_second_order_needs_a_moment_per_transistor():
    with pytest.raises(SensitivityError):
        sensitivity.second_order([[1.0], [2.0]], [[0.0], [0.0]], [0.5], [1.0, 1.0])
    with pytest.raises(SensitivityError):
        sensitivity.second_order([[1.0], [2.0]], [[0.0]], [0.5, 0.5], [1.0, 1.0])


def test_central_difference_from_both_moves():
    # m(x) = 3 + 2x + 0.5x^2 one sigma up and down: a = 2, c = 0.5
    up, down = np.array([[2.5]]), np.array([[-1.5]])
    s = sensitivity.Sensitivity("cell", "eol", None, [{"skew": 1.0, "excess_kurtosis": 3.0}],
                                {"cell_rise": up}, {"cell_rise": down}, {})
    assert s.slopes("cell_rise") == pytest.approx(np.array([[2.0]]))
    assert s.curvatures("cell_rise") == pytest.approx(np.array([[0.5]]))
    assert s.sigma()["cell_rise"] == pytest.approx([np.sqrt(7.25)])


# PUSH-OUT CURVE

def test_curve_reads_back_inside():
    assert line().offset_at(55.0) == pytest.approx(2.5)
    assert line().offset_at(52.5) == pytest.approx(3.75)       # last interval


def test_curve_extends_a_little_above_its_top():
    assert line().offset_at(61.8) == pytest.approx(-0.9)
    with pytest.raises(SensitivityError):
        line().offset_at(62.2)                                  # 1.1 ps below the first offset


def test_curve_ends_at_its_last_offset():
    with pytest.raises(SensitivityError):
        line().offset_at(51.9)


@pytest.mark.parametrize("times", [(60.0, 58.0, 58.0), (60.0, 61.0, 59.0)])
def test_a_curve_that_does_not_fall_fails(times):
    with pytest.raises(SensitivityError):
        Curve((0.0, 1.0, 2.0), times)


def test_falling_part_stops_at_the_lowest_value():
    curve = Curve.falling_part((0.0, 1.0, 2.0, 4.0, 8.0), (60.0, 58.0, 57.0, 56.5, 56.9))
    assert curve.offsets == (0.0, 1.0, 2.0, 4.0)
    with pytest.raises(SensitivityError):
        Curve.falling_part((0.0, 1.0, 2.0), (60.0, 58.0, 58.5))


# BOUNDARY SHIFT

def test_boundary_shift_against_a_worked_case():
    # T(x) = 60 - 2x, long 50 ps, push-out 10%: the boundary is where T = 55, x = 2.5. The
    # transistor moves the curve 0.5 ps along the offset and 1 ps up, so its own boundary is where
    # 60 - 2(x - 0.5) + 1 = 1.1 * 51, x = 2.95: a shift of 0.45 ps. At offset 3 it measures 56 ps.
    assert sensitivity.boundary_shift(line(), 50.0, 0.10, 1.0, 3.0, 56.0) == pytest.approx(0.45)


def test_boundary_shift_down():
    # a transistor moving the curve 1 ps the other way and 1 ps up, measured at offset 0.5:
    # 60 - 2(0.5 + 1) + 1 = 58 ps, and its boundary at 60 - 2(x + 1) + 1 = 56.1, x = 1.45
    assert sensitivity.boundary_shift(line(), 50.0, 0.10, 1.0, 0.5, 58.0) == pytest.approx(-1.05)


# GRID

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]


def test_grid_is_the_delay_index_and_a_constraint_grid_of_each_table_held(cfg):
    index = {("setup_rising", "rise_constraint"): ([5.0, 20.0, 80.0, 320.0], [5.0, 20.0, 80.0, 320.0]),
             ("hold_rising", "fall_constraint"): (SLEWS, SLEWS)}
    g = sensitivity.grid(cfg, SLEWS, LOADS, index)
    assert g.slews == tuple(SLEWS) and g.loads == tuple(LOADS)
    axis = (5.0, 40.0, 320.0)
    assert g.constraint_index == {"setup_rising rise_constraint": (axis, axis),
                                  "hold_rising fall_constraint": (axis, axis)}


def test_grid_beyond_the_index_fails(cfg):
    with pytest.raises(kit.KitError, match="setup_rising rise_constraint"):
        sensitivity.grid(cfg, SLEWS, LOADS, {("setup_rising", "rise_constraint"): ([5.0, 20.0, 80.0], SLEWS)})


def test_curve_side_of_a_reading():
    # the line falls from 60 to 52 ps: its last quarter lies below 54 ps
    assert line().side(55.0) == 0 and line().side(61.9) == 0 and line().side(54.1) == 0
    assert line().side(62.1) == 1                               # 1.05 ps below the first offset
    assert line().side(53.9) == -1 and line().side(51.9) == -1


# STEPPED TRIALS

def fake_trials(monkeypatch, clock_to_out):
    """constraint.clock_to_out answering clock_to_out(x) per offset, with the offsets it was asked."""
    asked = []

    def run(c, cfg, offsets, cload_ff, may_stay=False):
        asked.append([o.x_ps for o in offsets])
        return [clock_to_out(o.x_ps) for o in offsets]

    monkeypatch.setattr(sensitivity.constraint, "clock_to_out", run)
    return asked


def offset(x: float) -> constraint.Offset:
    return constraint.Offset(constraint.KINDS[0], 5.0, 320.0, x)


def test_a_trial_on_the_flat_tail_runs_again_nearer_the_clock(monkeypatch):
    # the move's curve is the base line moved 3 ps nearer the clock: a trial at 2.0 reads 50 ps,
    # below the base line's last quarter; one step of 1 ps and one of 2 ps bring it to -1.0
    asked = fake_trials(monkeypatch, lambda x: 60.0 - 2.0 * (x + 3.0))
    found = sensitivity.stepped(None, {}, [(offset(2.0), 1.0)], 1.44, lambda n, value: line().side(value))
    assert asked == [[2.0], [1.0], [-1.0]]
    assert found == [(-1.0, 56.0)]


def test_a_trial_that_stays_runs_further_out_then_half_way(monkeypatch):
    # the output stays below 0 ps and reads flat above 3 ps: 0.0 stays, 1.0 stays, 3.0 is flat, and
    # the next trial goes half way between 1.0 and 3.0
    def answer(x):
        return None if x < 1.5 else (60.0 - 2.0 * x if x < 2.5 else 50.0)

    asked = fake_trials(monkeypatch, answer)
    found = sensitivity.stepped(None, {}, [(offset(0.0), 1.0)], 1.44, lambda n, value: line().side(value))
    assert asked == [[0.0], [1.0], [3.0], [2.0]]
    assert found == [(2.0, 56.0)]


def test_a_trial_never_read_back_fails(monkeypatch):
    asked = fake_trials(monkeypatch, lambda x: None)
    with pytest.raises(SensitivityError, match="steep part"):
        sensitivity.stepped(FakeCorner(), {}, [(offset(0.0), 1.0)], 1.44)
    assert len(asked) == sensitivity.STEPS + 1


class FakeCorner:
    name = "eol_125c"

    class cell:
        name = "CELL"
