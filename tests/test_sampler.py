import math

import numpy as np
import pytest
from scipy.stats import poisson

from udalshift import pool
from udalshift.cell import netlist
from udalshift.errors import KitError
from udalshift.shift import defect

MV = 1e-3
ROOT = 7
CORNER = "eol_125c"

# (NT, eta) of three made-up transistors: one fin and six fins of NMOS, three fins of PMOS
TRANSISTORS = {"MM0": (7.05, 4.0 * MV), "MM1": (42.3, 0.66667 * MV), "MM2": (33.84, 1.66667 * MV)}


def tail(count, traps):
    """P(N > count) for N ~ Poisson(traps), summed term by term from the log of each term."""
    return math.fsum(math.exp(-traps + k * math.log(traps) - math.lgamma(k + 1))
                     for k in range(count + 1, count + 600))


# CLOSED FORM

def test_cdf_against_the_sum_worked_out_in_the_test():
    # NT = 2, eta = 1 mV, y = x/eta. F = exp(-2) * (1 + sum over n of 2^n/n! * P(n, y)), where
    # P(n, y) = 1 - exp(-y) * sum over k < n of y^k/k!. Terms exp(-2) * 2^n/n! * P(n, y):
    #
    #   n    y = 1           y = 3
    #   0    0.1353352832    0.1353352832
    #   1    0.1710964297    0.2571946725
    #   2    0.0715222930    0.2167669905
    #   3    0.0144901498    0.1040836450
    #   4    0.0017131784    0.0318279815
    #   5    0.0001320817    0.0066670403
    #   6    0.0000071479    0.0010095163
    #   7    0.0000002861    0.0001151717
    #   8    0.0000000088    0.0000102292
    #   9    0.0000000002    0.0000007262
    #  10                    0.0000000421
    #  11                    0.0000000020
    #  12                    0.0000000001
    #  sum   0.3942968589    0.7530113006
    #
    # Each row is rounded to 1e-10 and the rows left out are below 1e-11.
    figures = np.array([0.3942968589, 0.7530113006])
    assert defect.cdf(np.array([1.0, 3.0]) * MV, 2.0, 1.0 * MV) == pytest.approx(figures, abs=1e-9)

    # twice or half NT or eta moves both points by more than 0.05
    for traps, eta in [(4.0, 1.0 * MV), (1.0, 1.0 * MV), (2.0, 2.0 * MV), (2.0, 0.5 * MV)]:
        moved = defect.cdf(np.array([1.0, 3.0]) * MV, traps, eta)
        assert np.all(np.abs(moved - figures) > 0.05)


@pytest.mark.parametrize("traps", [2.0, 7.05, 42.3])
@pytest.mark.parametrize("shift_mv", [0.5, 4.0, 28.2, 60.0, 200.0])
def test_cdf_against_two_poisson_counts(traps, shift_mv):
    # An Erlang(n, eta) shift is at most x exactly when a Poisson count of mean x/eta is at least n,
    # so F(x) = P(N <= Y) with N ~ Poisson(NT) and Y ~ Poisson(x/eta) independent.
    mean = shift_mv * MV / (4.0 * MV)
    second = math.fsum(poisson.pmf(k, mean) * poisson.cdf(k, traps) for k in range(0, 2000))
    assert defect.cdf(shift_mv * MV, traps, 4.0 * MV) == pytest.approx(second, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("traps", [2.0, 7.05])
def test_cdf_atom_at_zero(traps):
    assert defect.cdf(0.0, traps, 1.0 * MV) == pytest.approx(math.exp(-traps), rel=1e-14)

    # just below zero nothing, just above the atom and a sliver of one trap
    assert defect.cdf(-1e-15, traps, 1.0 * MV) == 0.0
    above = defect.cdf(1e-15, traps, 1.0 * MV)
    assert math.exp(-traps) < above < math.exp(-traps) + 1e-10


def test_cdf_rises_to_one():
    shifts = np.linspace(-10 * MV, 400 * MV, 4101)
    values = defect.cdf(shifts, 7.05, 4.0 * MV)
    assert values.shape == shifts.shape
    assert np.all(np.diff(values) >= 0)

    # The upper tail at 200 mV is P(N > Y) = 1.276e-10, summed over Y ~ Poisson(50). At 400 mV it
    # is 7e-26, so what is left is the Poisson mass cut from the sum, below 1e-12.
    upper = math.fsum(poisson.pmf(k, 50.0) * poisson.sf(k, 7.05) for k in range(0, 2000))
    assert upper == pytest.approx(1.276e-10, rel=1e-3)
    assert 1.0 - defect.cdf(200 * MV, 7.05, 4.0 * MV) == pytest.approx(upper, abs=1.5e-12)
    assert values[-1] == pytest.approx(1.0, abs=1e-12)


def test_cdf_with_no_traps():
    shifts = np.array([-1e-15, 0.0, 1e-15, 1.0 * MV, 1.0])
    assert list(defect.cdf(shifts, 0.0, 1.0 * MV)) == [0.0, 1.0, 1.0, 1.0, 1.0]

    # eta does not matter without traps, so 0 is taken
    assert list(defect.cdf(shifts, 0.0, 0.0)) == [0.0, 1.0, 1.0, 1.0, 1.0]


@pytest.mark.parametrize("traps, eta", [
    (2.0, 0.0),
    (2.0, -1e-15),
    (0.0, -1e-15),
    (-1e-12, 1.0 * MV),
    (float("nan"), 1.0 * MV),
    (float("inf"), 1.0 * MV),
    ("2", 1.0 * MV),
    (True, 1.0 * MV),
    (None, 1.0 * MV),
    (2.0, float("nan")),
    (2.0, float("inf")),
    (2.0, "1 mV"),
], ids=["eta-zero", "eta-just-below-zero", "no-traps-eta-below-zero", "traps-just-below-zero",
        "traps-nan", "traps-inf", "traps-text", "traps-boolean", "traps-none", "eta-nan", "eta-inf",
        "eta-text"])
def test_cdf_of_bad_inputs_fails(traps, eta):
    with pytest.raises(KitError):
        defect.cdf(np.array([1.0 * MV]), traps, eta)


@pytest.mark.parametrize("shifts", [np.array([1.0 * MV, float("nan")]), ["1 mV"], None],
                         ids=["nan", "text", "none"])
def test_cdf_of_garbled_shifts_fails(shifts):
    with pytest.raises(KitError):
        defect.cdf(shifts, 2.0, 1.0 * MV)


def test_cdf_just_above_zero_eta_passes():
    assert defect.cdf(1.0 * MV, 2.0, 1e-300) == pytest.approx(1.0, abs=1e-12)


# TRUNCATION OF THE SUM

@pytest.mark.parametrize("traps, count", [(2.0, 18), (7.05, 33), (42.3, 96)])
def test_terms_where_the_tail_falls_below_the_limit(traps, count):
    assert defect.terms(traps) == count

    # tails from the sum of log terms: 6.19e-12 and 6.48e-13 at NT = 2, 1.018e-12 and 4.41e-13 at
    # NT = 42.3
    assert tail(count, traps) < 1e-12
    assert tail(count - 1, traps) >= 1e-12
    assert tail(count, traps) == pytest.approx(poisson.sf(count, traps), rel=1e-6)


def test_terms_around_the_first_trap():
    # P(N > 0) = 1 - exp(-NT), which is about NT for a small NT
    assert defect.terms(0.0) == 0
    assert defect.terms(5e-13) == 0
    assert defect.terms(2e-12) == 1


@pytest.mark.parametrize("traps", [-1e-12, float("nan"), float("inf"), "2", True, None])
def test_terms_of_bad_traps_fails(traps):
    with pytest.raises(KitError):
        defect.terms(traps)


# DRAWS

def test_draw_with_no_traps_gives_zeros():
    shifts = defect.draw(0.0, 1.0 * MV, 1000, np.random.SeedSequence(1))
    assert shifts.shape == (1000,)
    assert np.all(shifts == 0.0)


def test_draw_against_the_closed_form():
    # a loose figure on 200,000 shifts; the standard errors are 0.0045 mV on the mean, 0.00076 on
    # the share of zeros and about 0.0011 on each share below x
    shifts = defect.draw(2.0, 1.0 * MV, 200_000, np.random.SeedSequence(20261221))
    assert shifts.mean() == pytest.approx(2.0 * MV, rel=0.01)
    assert shifts.var() == pytest.approx(2 * (1.0 * MV) ** 2 * 2.0, rel=0.03)
    assert np.mean(shifts == 0.0) == pytest.approx(math.exp(-2.0), abs=0.004)
    assert np.all(shifts >= 0.0)
    for shift, figure in [(1.0 * MV, 0.3942968589), (3.0 * MV, 0.7530113006)]:
        assert np.mean(shifts <= shift) == pytest.approx(figure, abs=0.006)


def test_draw_repeats_with_its_seed():
    first = defect.draw(7.05, 4.0 * MV, 50, np.random.SeedSequence([ROOT, 1]))
    again = defect.draw(7.05, 4.0 * MV, 50, np.random.SeedSequence([ROOT, 1]))
    other = defect.draw(7.05, 4.0 * MV, 50, np.random.SeedSequence([ROOT, 2]))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_draw_of_no_shifts_is_empty():
    assert defect.draw(2.0, 1.0 * MV, 0, np.random.SeedSequence(1)).shape == (0,)


@pytest.mark.parametrize("traps, eta, count, seed", [
    (2.0, 1.0 * MV, -1, np.random.SeedSequence(1)),
    (2.0, 1.0 * MV, 10.0, np.random.SeedSequence(1)),
    (2.0, 1.0 * MV, True, np.random.SeedSequence(1)),
    (2.0, 1.0 * MV, 10, None),
    (2.0, 1.0 * MV, 10, 1),
    (2.0, 0.0, 10, np.random.SeedSequence(1)),
    (-1e-12, 1.0 * MV, 10, np.random.SeedSequence(1)),
    (float("nan"), 1.0 * MV, 10, np.random.SeedSequence(1)),
], ids=["count-below-zero", "count-float", "count-boolean", "seed-none", "seed-int", "eta-zero",
        "traps-below-zero", "traps-nan"])
def test_draw_of_bad_inputs_fails(traps, eta, count, seed):
    with pytest.raises(KitError):
        defect.draw(traps, eta, count, seed)


# SAMPLES OF A CELL

def test_sample_is_the_draw_of_its_own_seed():
    sample = defect.sample_cell(TRANSISTORS, ROOT, "cell_a", CORNER, 3)
    for name, (traps, eta) in TRANSISTORS.items():
        seed = pool.seed(ROOT, "cell_a", CORNER, 3, name)
        assert sample[name] == defect.draw(traps, eta, 1, seed)[0]


def test_sample_does_not_depend_on_order():
    jobs = [(cell, index) for cell in ("cell_a", "cell_b") for index in range(4)]
    forward = {job: defect.sample_cell(TRANSISTORS, ROOT, job[0], CORNER, job[1]) for job in jobs}
    backward = {job: defect.sample_cell(TRANSISTORS, ROOT, job[0], CORNER, job[1])
                for job in reversed(jobs)}
    assert forward == backward

    reordered = dict(reversed(list(TRANSISTORS.items())))
    assert list(reordered) != list(TRANSISTORS)
    for job in jobs:
        assert defect.sample_cell(reordered, ROOT, job[0], CORNER, job[1]) == forward[job]

    # a transistor alone draws what it draws among the others
    alone = defect.sample_cell({"MM1": TRANSISTORS["MM1"]}, ROOT, "cell_b", CORNER, 2)
    assert alone["MM1"] == forward[("cell_b", 2)]["MM1"]


def test_every_name_changes_the_sample():
    # one (NT, eta) on every transistor, so that only the seed tells them apart
    same = {name: (7.05, 4.0 * MV) for name in TRANSISTORS}
    base = defect.sample_cell(same, ROOT, "cell_a", CORNER, 0)
    assert len(set(base.values())) == len(same)
    for other in [defect.sample_cell(same, ROOT + 1, "cell_a", CORNER, 0),
                  defect.sample_cell(same, ROOT, "cell_b", CORNER, 0),
                  defect.sample_cell(same, ROOT, "cell_a", "tt_25c", 0),
                  defect.sample_cell(same, ROOT, "cell_a", CORNER, 1)]:
        assert all(other[name] != base[name] for name in same)


def test_sample_of_the_kit_cell(cfg, cell, models):
    shifts = netlist.transistor_shifts(cfg, cell, models)
    pairs = {shift.transistor: (shift.traps, shift.eta_v) for shift in shifts}
    sample = defect.sample_cell(pairs, ROOT, cell.name, CORNER, 0)
    assert list(sample) == [t.name for t in cell.transistors]
    assert all(math.isfinite(value) and value >= 0.0 for value in sample.values())


@pytest.mark.parametrize("pairs, root, cell, corner, index", [
    ({}, ROOT, "cell_a", CORNER, 0),
    ([("MM0", (7.05, 4.0 * MV))], ROOT, "cell_a", CORNER, 0),
    ({"MM0": (7.05,)}, ROOT, "cell_a", CORNER, 0),
    ({"MM0": 7.05}, ROOT, "cell_a", CORNER, 0),
    ({"MM0": ("7.05", 4.0 * MV)}, ROOT, "cell_a", CORNER, 0),
    ({"MM0": (7.05, 0.0)}, ROOT, "cell_a", CORNER, 0),
    ({0: (7.05, 4.0 * MV)}, ROOT, "cell_a", CORNER, 0),
    (TRANSISTORS, -1, "cell_a", CORNER, 0),
    (TRANSISTORS, True, "cell_a", CORNER, 0),
    (TRANSISTORS, ROOT, "", CORNER, 0),
    (TRANSISTORS, ROOT, "cell_a", None, 0),
    (TRANSISTORS, ROOT, "cell_a", CORNER, -1),
    (TRANSISTORS, ROOT, "cell_a", CORNER, 1.0),
], ids=["no-transistors", "not-a-dict", "short-pair", "bare-number", "text-traps", "eta-zero",
        "unnamed", "root-below-zero", "root-boolean", "no-cell", "no-corner", "index-below-zero",
        "index-float"])
def test_sample_of_bad_inputs_fails(pairs, root, cell, corner, index):
    with pytest.raises(KitError):
        defect.sample_cell(pairs, root, cell, corner, index)


def test_cell_sample_becomes_a_netlist(cfg, cell, models):
    from udalshift.cell import netlist
    from udalshift.shift import gate_source

    shifts = netlist.transistor_shifts(cfg, cell, models)
    sample = defect.sample_cell({s.transistor: (s.traps, s.eta_v) for s in shifts}, 20261219,
                                cell.name, "eol_125c", 0)
    text = gate_source.shifted_subckts(cell, sample)
    fingers = sum(len(t.fingers) for t in cell.transistors)
    assert text.count("\nVsh_") == fingers
    assert len(set(sample.values())) > 1            # the transistors draw shifts of their own
