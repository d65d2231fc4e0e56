import math

import pytest

from udalshift.cell.boundary import Found, start

AXES = ((5.0, 20.0, 80.0, 320.0), (5.0, 20.0, 80.0, 320.0))


def found(values: dict) -> dict:
    return {at: Found(x, 5, ((0.0, -0.1), (-0.1, 0.1))) for at, x in values.items()}


def test_a_tables_first_point_takes_the_coarse_start():
    s = start({}, (5.0, 5.0), AXES, 0.0, 20.0, 4.0)
    assert (s.x, s.step, s.curve, s.predicted) == (0.0, 20.0, (), False)


@pytest.mark.parametrize("axis", [0, 1])
def test_between_two_found_in_the_last_interval_along_either_axis(axis):
    # 160 between 80 (value 10) and 320 (value 30): halfway in the logarithm of the slew
    grown = (AXES[0][:3] + (160.0, 320.0), AXES[1])
    axes = grown if axis == 0 else (grown[1], grown[0])
    low, high, at = [20.0, 80.0], [20.0, 320.0], [20.0, 160.0]
    low[axis], high[axis], at[axis] = 80.0, 320.0, 160.0
    low[1 - axis] = high[1 - axis] = at[1 - axis] = 20.0
    s = start(found({tuple(low): 10.0, tuple(high): 30.0}), tuple(at), axes, 0.0, 20.0, 4.0)
    assert s.x == pytest.approx(20.0)
    assert s.step == 1.0 and s.predicted


def test_between_two_found_off_the_middle():
    # 10 between 5 (value 2) and 20 (value 8): a log-slew share of 0.5, so 5, not the 4 of a
    # straight line in the slew
    axes = ((5.0, 10.0, 20.0), (5.0,  320.0))
    s = start(found({(5.0, 320.0): 2.0, (20.0, 320.0): 8.0}), (10.0, 320.0), axes, 0.0, 20.0, 4.0)
    assert s.x == pytest.approx(5.0)


def test_beside_one_found_moved_as_the_row_before_moves():
    # row 5: 3 at clock 5, 7 at clock 20 (+4); row 20 has 10 at clock 5: start at 14
    values = {(5.0, 5.0): 3.0, (5.0, 20.0): 7.0, (20.0, 5.0): 10.0}
    s = start(found(values), (20.0, 20.0), AXES, 0.0, 20.0, 4.0)
    assert s.x == pytest.approx(14.0)
    assert s.step == 1.0


def test_at_a_tables_edge_straight_on_in_the_square_root_of_the_slew():
    # 2 at 5 ps and 4 at 20 ps: sqrt 2.236 and 4.472, so 80 ps (sqrt 8.944) lies two steps on
    values = {(5.0, 5.0): 2.0, (5.0, 20.0): 4.0}
    s = start(found(values), (5.0, 80.0), AXES, 0.0, 20.0, 4.0)
    assert s.x == pytest.approx(4.0 + 2.0 * (math.sqrt(80) - math.sqrt(20)) / (math.sqrt(20) - math.sqrt(5)))
    assert s.step == 4.0


def test_beside_one_found_alone_starts_at_its_value_and_takes_its_curve():
    values = {(5.0, 5.0): 2.5}
    s = start(found(values), (5.0, 20.0), AXES, 0.0, 20.0, 4.0)
    assert s.x == 2.5 and s.step == 4.0 and s.curve == ((0.0, -0.1), (-0.1, 0.1))


def test_a_pulse_row_in_one_axis():
    axes = ((5.0, 20.0, 80.0, 160.0, 320.0),)
    s = start(found({(80.0,): 40.0, (320.0,): 60.0}), (160.0,), axes, 30.0, 20.0, 5.0)
    assert s.x == pytest.approx(50.0) and s.step == 1.25
