"""The constraint search on a synthetic judge: x passes when x >= the true value."""

import pytest

from udalshift import spice
from udalshift.cell.constraint import search

# the first bracket is start -/+ step = [-20, 20]; four widenings reach 620 above, -620 below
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
    # 20 fails, 60 fails, 140 passes: three trials give [60, 140]; 80 ps halved ten times is
    # 0.078 ps <= 0.1 ps, so ten more trials
    judge = Judge(75.0)
    search(judge, **ARGS)
    assert judge.calls == 13


@pytest.mark.parametrize("judge", [lambda x: False, lambda x: True], ids=["never", "always"])
def test_no_bracket_raises(judge):
    with pytest.raises(spice.SimulationError, match="no bracket"):
        search(judge, **ARGS)


def test_trial_limit_raises():
    with pytest.raises(spice.SimulationError, match="trials"):
        search(Judge(75.0), **dict(ARGS, max_trials=12))
