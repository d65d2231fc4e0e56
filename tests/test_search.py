import pytest

from udalshift import spice
from udalshift.cell.constraint import search

# The first bracket is start -/+ step = [-20, 20], and four widenings reach 620 above and -620 below.
ARGS = dict(start=0.0, step=20.0, resolution=0.1, max_widenings=4, max_trials=24)


class Judge:
    """x >= true, counting its calls."""

    def __init__(self, true: float):
        self.true, self.calls = true, 0

    def __call__(self, x: float) -> bool:
        self.calls += 1
        return x >= self.true


@pytest.mark.parametrize("true", [75.0, -75.0, 3.3, 401.7, -555.5])
def test_finds_least_passing_value_within_resolution(true):
    x = search(Judge(true), **ARGS)
    assert true <= x < true + ARGS["resolution"]


def test_trial_count_above_first_bracket():
    # 20 fails, 60 fails and 140 passes, so three trials give [60, 140]; 80 ps halved ten times is
    # 0.078 ps, so ten more trials
    judge = Judge(75.0)
    search(judge, **ARGS)
    assert judge.calls == 13


@pytest.mark.parametrize("judge", [lambda x: False, lambda x: True], ids=["never", "always"])
def test_no_bracket_raises(judge):
    with pytest.raises(spice.SimulationError, match="no bracket"):
        search(judge, **ARGS)


# LIMITS

@pytest.mark.parametrize("true", [620.0, -619.9])
def test_answer_at_the_last_widening_is_found(true):
    x = search(Judge(true), **ARGS)
    assert true <= x < true + ARGS["resolution"]


@pytest.mark.parametrize("true, message", [(620.1, "no passing offset up to 620.000"),
                                           (-620.0, "no failing offset down to -620.000")])
def test_answer_past_the_last_widening_raises(true, message):
    with pytest.raises(spice.SimulationError, match=message):
        search(Judge(true), **ARGS)


def test_trial_limit_met_exactly_passes():
    judge = Judge(75.0)
    search(judge, **dict(ARGS, max_trials=13))
    assert judge.calls == 13


def test_trial_limit_raises():
    with pytest.raises(spice.SimulationError, match="more than 12 trials"):
        search(Judge(75.0), **dict(ARGS, max_trials=12))


@pytest.mark.parametrize("step, resolution", [(0.0, 0.1), (20.0, 0.0), (-1.0, 0.1)])
def test_step_or_resolution_of_zero_or_less_is_refused(step, resolution):
    with pytest.raises(ValueError):
        search(Judge(75.0), **dict(ARGS, step=step, resolution=resolution))
