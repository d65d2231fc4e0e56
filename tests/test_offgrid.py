import math

import numpy as np
import pytest

from udalshift.cell import growth, offgrid
from udalshift.liberty import tables

KIT = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
SUB = (5.0, 20.0, 80.0, 320.0)
VARIABLES = ("constrained_pin_transition", "related_pin_transition")

# D slews down the rows, clock slews across, on a clock axis that grew by 160 ps
DATA = SUB
CLOCK = (5.0, 20.0, 80.0, 160.0, 320.0)


def value(d: float, c: float) -> float:
    """A step between 5 and 20 ps of D slew, a knee at 80 ps of clock slew, and a cross term so
    that no two corners agree."""
    return 1.0 + 0.01 * d + 3.0 * (d >= 20.0) + 0.003 * c + 0.02 * max(0.0, c - 80.0) + 1e-4 * d * c


def table_of(data: tuple, clock: tuple, rule=value) -> tables.Table:
    return tables.Table(VARIABLES, (data, clock), np.array([[rule(d, c) for c in clock] for d in data]))


def close(a: tuple, b: tuple, margin: float = 0.02) -> bool:
    """Two points whose slews all lie within a log distance of margin."""
    return all(abs(math.log(x / y)) <= margin for x, y in zip(a, b, strict=True))


# GATE AND REFINEMENT POINTS

def test_the_table_has_corners_that_all_differ():
    table = table_of(DATA, CLOCK)
    corners = [table.values[i, j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4


def test_gate_points_of_a_two_axis_table():
    # D axis: two fifths of 5 to 20 and of 20 to 80 ps (the step), three fifths of 80 to 320 ps;
    # clock axis: two fifths of 5 to 20 and of 80 to 160 ps (the knee), three fifths of 160 to 320 ps
    found = offgrid.gate(table_of(DATA, CLOCK))
    assert found == [pytest.approx((5.0 * 4 ** 0.4, 5.0 * 4 ** 0.4)),
                     pytest.approx((20.0 * 4 ** 0.4, 80.0 * 2 ** 0.4)),
                     pytest.approx((80.0 * 4 ** 0.6, 160.0 * 2 ** 0.6))]


def test_gate_points_lie_off_the_grid_in_both_axes():
    for at in offgrid.gate(table_of(DATA, CLOCK)):
        assert not any(offgrid.same((at[0],), (v,)) for v in DATA)
        assert not any(offgrid.same((at[1],), (v,)) for v in CLOCK)


def test_the_last_gate_point_is_three_fifths_into_the_last_interval_of_each_axis():
    last = offgrid.gate(table_of(DATA, CLOCK))[-1]
    assert math.log(last[0] / 80.0) / math.log(320.0 / 80.0) == pytest.approx(0.6)
    assert math.log(last[1] / 160.0) / math.log(320.0 / 160.0) == pytest.approx(0.6)
    assert offgrid.last_interval_gate(CLOCK) == pytest.approx(last[1])


def test_the_first_gate_point_is_two_fifths_into_the_first_interval():
    first = offgrid.gate(table_of(DATA, CLOCK))[0]
    assert math.log(first[0] / 5.0) / math.log(20.0 / 5.0) == pytest.approx(0.4)
    assert math.log(first[1] / 5.0) / math.log(20.0 / 5.0) == pytest.approx(0.4)


def test_refinement_points_are_log_midpoints():
    assert offgrid.refinement(table_of(DATA, CLOCK)) == [
        pytest.approx((10.0, 10.0)), pytest.approx((40.0, math.sqrt(80.0 * 160.0))),
        pytest.approx((160.0, math.sqrt(160.0 * 320.0)))]


def test_no_gate_point_is_a_refinement_point_of_the_same_table():
    table = table_of(DATA, CLOCK)
    for at in offgrid.gate(table):
        assert not any(close(at, r) for r in offgrid.refinement(table))


def test_gate_points_on_the_kit_index_miss_every_kit_slew_and_midpoint():
    table = table_of(KIT, KIT, lambda d, c: math.sqrt(d) + math.log(c) + 1e-4 * d * c)
    found = offgrid.gate(table)
    assert len(found) >= 3
    midpoints = [math.sqrt(a * b) for a, b in zip(KIT, KIT[1:])]
    for at in found:
        for x in at:
            assert min(abs(math.log(x / v)) for v in KIT + tuple(midpoints)) > 0.02
        assert not any(close(at, r) for r in offgrid.refinement(table))


def test_gate_points_of_a_table_grown_by_a_log_midpoint_miss_every_round_of_refinement():
    # the D axis takes 160 ps and then, with no kit slew left, the midpoint of 160 to 320 ps
    def rule(d, c):
        return math.sqrt(d) + 0.5 * math.log(c) + 1e-4 * d * c

    axes = [SUB]
    for missed in (226.0, 280.0):
        axes.append(tuple(sorted(axes[-1] + (growth.split(axes[-1], KIT, missed),))))
    assert axes[-1] == pytest.approx((5.0, 20.0, 80.0, 160.0, math.sqrt(160.0 * 320.0), 320.0))
    searched = [r for axis in axes for r in offgrid.refinement(table_of(axis, SUB, rule))]
    for at in offgrid.gate(table_of(axes[-1], SUB, rule)):
        assert not any(close(at, r) for r in searched)
        for x, axis in zip(at, (axes[-1], SUB)):
            assert min(abs(math.log(x / v)) for v in axis) > 0.02


# ONE AXIS

def test_a_pulse_width_table_gets_a_point_in_each_picked_interval():
    curved = tables.Table(VARIABLES[:1], (SUB,), np.array([0.0, 10.0, 10.0, 10.0]))
    assert offgrid.gate(curved) == [pytest.approx((5.0 * 4 ** 0.4,)), pytest.approx((20.0 * 4 ** 0.4,)),
                                    pytest.approx((80.0 * 4 ** 0.6,))]
    assert offgrid.refinement(curved) == [pytest.approx((10.0,)), pytest.approx((40.0,)),
                                          pytest.approx((160.0,))]


def test_a_straight_pulse_width_table_gets_its_first_and_last_interval_once():
    straight = tables.Table(VARIABLES[:1], (SUB,), np.array([3.0 + 0.5 * x for x in SUB]))
    assert offgrid.gate(straight) == [pytest.approx((5.0 * 4 ** 0.4,)), pytest.approx((80.0 * 4 ** 0.6,))]


# CURVATURE

# a step at 20 ps bends the parabolas through 20 ps, one at 80 ps those through 80 ps; each bends the
# longer of its two intervals most
STEP_AT_20 = [0.0, 3.0, 3.0, 3.0]
SMALL_STEP_AT_80 = [1.0, 1.0, 1.0, 5.0]
LARGE_STEP_AT_80 = [1.0, 1.0, 1.0, 21.0]


@pytest.mark.parametrize("rows, curved", [
    ([STEP_AT_20, SMALL_STEP_AT_80], 40.0), ([SMALL_STEP_AT_80, STEP_AT_20], 40.0),
    ([STEP_AT_20, LARGE_STEP_AT_80], 160.0), ([LARGE_STEP_AT_80, STEP_AT_20], 160.0)],
    ids=["20-first", "20-second", "80-first", "80-second"])
def test_the_interval_of_largest_curvature_over_two_rows(rows, curved):
    assert offgrid.departures(SUB, np.array([STEP_AT_20]))[1] == pytest.approx(32 / 15)
    assert offgrid.axis_picks(SUB, np.array(rows))[1] == pytest.approx(curved)


# HELPERS

def test_along_at_its_ends_and_inside():
    assert offgrid.along(5.0, 320.0, 0.0) == 5.0
    assert offgrid.along(5.0, 320.0, 1.0) == pytest.approx(320.0, rel=1e-15)
    assert offgrid.along(5.0, 20.0, 0.5) == pytest.approx(10.0)
    assert offgrid.along(80.0, 320.0, 0.6) == pytest.approx(80.0 * 4 ** 0.6)


@pytest.mark.parametrize("a, b, same", [
    ((100.0 + 0.99e-7,), (100.0,), True), ((100.0 + 1.01e-7,), (100.0,), False),
    ((0.5 + 0.99e-9,), (0.5,), True), ((0.5 + 1.01e-9,), (0.5,), False),
    ((10.0, 100.0 + 1.01e-7), (10.0, 100.0), False), ((10.0,), (10.0, 10.0), False)],
    ids=["inside", "past", "inside-below-1", "past-below-1", "one-axis-past", "other-length"])
def test_same_just_inside_and_just_past_its_tolerance(a, b, same):
    assert offgrid.same(a, b) is same
