import math

import pytest

from udalshift.cell import boundary
from udalshift.cell.boundary import Found, search
from udalshift.errors import SimulationError

# The first trial is at start; the steps out are 20, 40, 80, 160 and 320 ps, so that the search
# reaches 620 above and -620 below.
ARGS = dict(start=0.0, step=20.0, resolution=0.1, max_widenings=4, max_trials=24)


class Judge:
    """x >= true, with no margin: the trial is pass or fail only. Counts its calls."""

    def __init__(self, true: float):
        self.true, self.calls = true, 0

    def __call__(self, x: float) -> tuple:
        self.calls += 1
        return x >= self.true, None


class PushOut:
    """A push-out curve with a known boundary: the margin -tau*ln((d + pole)/pole) at d = x - true,
    0 at the boundary, flat at -floor far above it; a trial more than pole below it has no output
    edge and no margin."""

    def __init__(self, true: float, pole: float = 1.5, tau: float = 2.6, floor: float = 4.6):
        self.true, self.pole, self.tau, self.floor, self.calls = true, pole, tau, floor, 0

    def __call__(self, x: float) -> tuple:
        self.calls += 1
        d = x - self.true
        if d <= -self.pole:
            return False, None
        return d >= 0, max(-self.floor, -self.tau * math.log((d + self.pole) / self.pole))


@pytest.mark.parametrize("true", [75.0, -75.0, 3.3, 401.7, -555.5])
def test_finds_least_passing_value_within_resolution(true):
    found = search(Judge(true), **ARGS)
    assert true <= found.x < true + ARGS["resolution"]


@pytest.mark.parametrize("true", [75.0, -75.0, 3.3, 0.04, -12.345])
def test_finds_the_boundary_of_a_push_out_curve_within_resolution(true):
    found = search(PushOut(true), **ARGS)
    assert true <= found.x < true + ARGS["resolution"]


def test_trial_count_of_a_pass_or_fail_search():
    # 0 fails, 20 fails, 60 fails and 140 passes: [60, 140], then 80 ps halved ten times is
    # 0.078 ps, so ten more trials
    judge = Judge(75.0)
    found = search(judge, **ARGS)
    assert judge.calls == found.runs == 14


def test_trial_count_on_a_push_out_curve_near_its_start():
    # a start 0.5 ps above the boundary: the secant and the curve's bend close the bracket in
    # four trials where bisection from the same start would take nine
    curve = PushOut(10.0)
    found = search(curve, **dict(ARGS, start=10.5, step=1.0))
    assert 10.0 <= found.x < 10.1
    assert curve.calls == found.runs == 4


def test_a_neighbours_curve_places_the_first_step():
    # the neighbour met the same curve: its trials at offsets from its answer and their margins
    shape = PushOut(0.0)
    neighbour = tuple((d, shape(d)[1]) for d in (0.0, -0.1, 0.5, 2.0))
    curve = PushOut(10.0)
    found = search(curve, **dict(ARGS, start=12.0, step=4.0), curve=neighbour)
    assert 10.0 <= found.x < 10.1
    assert curve.calls == found.runs <= 3


def test_the_answer_carries_the_curve_it_met():
    found = search(PushOut(10.0), **dict(ARGS, start=10.5, step=1.0))
    assert found.curve and all(m is not None for _, m in found.curve)
    assert min(abs(d) for d, _ in found.curve) == 0.0


def test_a_failing_margin_below_0_is_not_read_as_on_the_curve():
    # a failure for another reason (the state, not the delay) gives a margin below 0
    calls = []

    def judge(x):
        calls.append(x)
        return (x >= 30.0, -5.0)

    found = search(judge, **dict(ARGS, start=31.0, step=5.0))
    assert 30.0 <= found.x < 30.1


@pytest.mark.parametrize("true", [75.0, -75.0, 3.3, 401.7])
@pytest.mark.parametrize("curve", [Judge, PushOut], ids=["pass-or-fail", "push-out"])
def test_the_answer_is_a_bracket_no_wider_than_the_resolution(curve, true):
    judge = curve(true)
    found = search(judge, **ARGS)
    assert found.failed < true <= found.x
    assert 0 < found.x - found.failed <= ARGS["resolution"] * (1 + 1e-9)
    # the failing end fails
    assert not judge(found.failed)[0]


@pytest.mark.parametrize("judge", [lambda x: (False, None), lambda x: (True, -1.0)], ids=["never", "always"])
def test_no_bracket_raises(judge):
    with pytest.raises(SimulationError, match="no bracket"):
        search(judge, **ARGS)


# LIMITS

@pytest.mark.parametrize("true", [620.0, -619.9])
def test_answer_at_the_last_widening_is_found(true):
    found = search(Judge(true), **ARGS)
    assert true <= found.x < true + ARGS["resolution"]


@pytest.mark.parametrize("true, message", [(620.1, "no passing offset up to 620.000"),
                                           (-620.0, "no failing offset down to -620.000")])
def test_answer_past_the_last_widening_raises(true, message):
    with pytest.raises(SimulationError, match=message):
        search(Judge(true), **ARGS)


def test_trial_limit_met_exactly_passes():
    judge = Judge(75.0)
    search(judge, **dict(ARGS, max_trials=14))
    assert judge.calls == 14


def test_trial_limit_raises():
    with pytest.raises(SimulationError, match="more than 13 trials"):
        search(Judge(75.0), **dict(ARGS, max_trials=13))


@pytest.mark.parametrize("step, resolution", [(0.0, 0.1), (20.0, 0.0), (-1.0, 0.1)])
def test_step_or_resolution_of_zero_or_less_is_refused(step, resolution):
    with pytest.raises(ValueError):
        search(Judge(75.0), **dict(ARGS, step=step, resolution=resolution))


# THE BRACKET AGAINST A BOUND

WRITTEN = 12.25


def bracket(passing: float, failing: float) -> Found:
    """A search's answer whose ends lie this far from the written value (ps)."""
    return Found(WRITTEN + passing, 5, (), WRITTEN + failing)


@pytest.mark.parametrize("passing, failing", [(2.0, 1.9), (-2.0, -2.1), (-1.9, -2.0), (2.1, 2.0)],
                         ids=["passing-end-on-bound-above", "passing-end-on-bound-below",
                              "failing-end-on-bound-below", "failing-end-on-bound-above"])
def test_a_bracket_with_an_end_on_the_bound_is_outside(passing, failing):
    assert not boundary.within(bracket(passing, failing), WRITTEN, 2.0)


@pytest.mark.parametrize("passing, failing", [(1.9, 1.8), (-1.8, -1.9), (0.05, -0.05)],
                         ids=["above", "below", "astride"])
def test_a_bracket_whose_ends_lie_inside_the_bound_is_within(passing, failing):
    assert boundary.within(bracket(passing, failing), WRITTEN, 2.0)


@pytest.mark.parametrize("found", [
    Found(WRITTEN, 5, (), None), Found(WRITTEN, 5), Found(WRITTEN, 5, (), math.nan),
    Found(WRITTEN, 5, (), -math.inf), Found(math.nan, 5, (), WRITTEN), Found(math.inf, 5, (), WRITTEN),
    Found(None, 5, (), WRITTEN)],
    ids=["failing-none", "failing-unset", "failing-nan", "failing-inf", "passing-nan", "passing-inf",
         "passing-none"])
def test_a_missing_or_non_finite_end_fails(found):
    with pytest.raises(SimulationError, match="missing or not finite"):
        boundary.within(found, WRITTEN, 2.0)
    with pytest.raises(SimulationError, match="missing or not finite"):
        boundary.error(found, WRITTEN)


def test_a_non_finite_written_value_fails():
    with pytest.raises(SimulationError, match="missing or not finite"):
        boundary.within(bracket(0.05, -0.05), math.nan, 2.0)


@pytest.mark.parametrize("passing, failing, farther", [(1.5, 1.4, 1.5), (-1.4, -1.5, -1.5),
                                                       (0.06, -0.04, 0.06), (0.04, -0.06, -0.06)],
                         ids=["passing-above", "failing-below", "astride-passing", "astride-failing"])
def test_the_error_is_to_the_farther_end_with_its_sign(passing, failing, farther):
    assert boundary.error(bracket(passing, failing), WRITTEN) == pytest.approx(farther, abs=1e-12)
