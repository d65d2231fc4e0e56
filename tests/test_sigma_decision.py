"""check sigma's decision at one point, on made-up figures whose true sigma is known, over many sets
of draws of the project's sampler: a table that is exactly right must pass far more often than not,
and one 3 ps off must fail as often, at the sigmas that end of life gives (30 ps over the delay
check's 200 samples, 12 ps over the constraint check's 100)."""

import math

import numpy as np
import pytest

from udalshift import pool
from udalshift.cell import sensitivity
from udalshift.check import sigma as cs
from udalshift.shift import defect

# Four transistors with the NT of the sample flop's (reports/sample.md): 1-fin NMOS and PMOS, a
# 3-fin PMOS and the 6-fin output PMOS, each shift in units of its own sigma.
TRAPS = (7.05, 11.28, 33.84, 67.68)
SKEWS = [defect.skewness(t) for t in TRAPS]
KURTOSES = [defect.excess_kurtosis(t) for t in TRAPS]
ROOT = 20261221
TRIALS = 200
BOUND_PS, STANDARD_ERRORS = 2.0, 3.0
# a right table must pass, and one 3 ps off fail, in at least this share of the sets of draws
SHARE = 0.95


def draws(count: int, *names) -> np.ndarray:
    """[sample][transistor], each column of zero mean and unit sigma, from the project's sampler."""
    columns = []
    for i, traps in enumerate(TRAPS):
        shifts = defect.draw(traps, 1.0, count, pool.seed(ROOT, *names, i))
        columns.append((shifts - traps) / math.sqrt(2 * traps))
    return np.array(columns).T


class Figure:
    """m(x) = sum_i a_i x_i + c_i x_i^2 + a cubic term in the first transistor and a product of the
    first two, which the one-at-a-time central differences of make lib do not see, scaled to a
    sigma of about `scale` ps."""

    def __init__(self, scale: float):
        self.a = scale * np.array([0.62, 0.47, 0.31, 0.25])
        self.c = scale * np.array([0.06, -0.04, 0.02, 0.01])
        self.cubic, self.product = 0.004 * scale, 0.02 * scale

    def __call__(self, x: np.ndarray) -> np.ndarray:
        return x @ self.a + (x ** 2) @ self.c + self.cubic * x[:, 0] ** 3 + self.product * x[:, 0] * x[:, 1]

    def written(self) -> tuple[np.ndarray, np.ndarray]:
        """Slopes and curvatures by make lib's central differences, one transistor at +-1 sigma."""
        eye = np.eye(len(TRAPS))
        up, down = self(eye), self(-eye)
        return (up - down) / 2, (up + down) / 2


def true_sigma(figure: Figure) -> float:
    return float(np.std(figure(draws(400_000, "truth")), ddof=1))


def decided(figure: Figure, written: float, count: int, trial: int, constraint: bool) -> bool:
    """The check's decision at one point on one set of draws, with everything the check has there:
    the samples, and the written slopes and curvatures on the same draws with their closed-form
    sigma."""
    x = draws(count, "trial", trial)
    samples = figure(x)
    slopes, curvatures = figure.written()
    if constraint:
        p = cs.Point("D hold_rising ocv_sigma_fall_constraint", (242.5, 242.5), written, list(samples), 0.0,
                     variables=cs.CONSTRAINT_VARIABLES, failing=list(samples - 0.1))
    else:
        p = cs.Point("QN ocv_sigma_rise_transition", (6.6, 69.84), written, list(samples), 0.0)
    p.model = list(x @ slopes + (x ** 2) @ curvatures)
    p.model_sigma = float(sensitivity.second_order(slopes[:, None], curvatures[:, None], SKEWS, KURTOSES)[0])
    return p.within(BOUND_PS, STANDARD_ERRORS)


@pytest.mark.parametrize("scale, count, constraint", [(30.0, 200, False), (12.0, 100, True)],
                         ids=["delay-30ps-200", "constraint-12ps-100"])
def test_a_right_table_passes_and_one_3ps_off_fails(scale, count, constraint):
    figure = Figure(scale)
    truth = true_sigma(figure)
    passed = {off: sum(decided(figure, truth + off, count, t, constraint) for t in range(TRIALS))
              for off in (0.0, -3.0, 3.0)}
    assert passed[0.0] >= SHARE * TRIALS, (truth, passed)
    assert passed[-3.0] <= (1 - SHARE) * TRIALS, (truth, passed)
    assert passed[3.0] <= (1 - SHARE) * TRIALS, (truth, passed)
