import contextlib
import itertools
import json
import math

import numpy as np
import pytest

from udalshift.cell import constraint, delay, growth, netlist, offgrid, sensitivity
from udalshift.cell.model import CellModel
from udalshift.cell.sensitivity import Curve, SensitivityError
from udalshift.errors import KitError
from udalshift.liberty.tables import Table
from udalshift.shift import defect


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
        with pytest.raises(KitError):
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
    assert line().offset_at(63.8) == pytest.approx(-1.9)
    with pytest.raises(SensitivityError):
        line().offset_at(64.2)                                  # 2.1 ps below the first offset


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
    with pytest.raises(KitError, match="setup_rising rise_constraint"):
        sensitivity.grid(cfg, SLEWS, LOADS, {("setup_rising", "rise_constraint"): ([5.0, 20.0, 80.0], SLEWS)})


def test_curve_side_of_a_reading():
    # the line falls from 60 to 52 ps: its last quarter lies below 54 ps
    assert line().side(55.0) == 0 and line().side(63.9) == 0 and line().side(54.1) == 0
    assert line().side(64.1) == 1                               # 2.05 ps below the first offset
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


def test_a_move_far_past_a_narrow_steep_part_is_read_within_the_steps(monkeypatch):
    # The make lib run of 0c6b4c2 at eol_125c, hold_rising rise_constraint at (5, 320) ps: M0 one
    # sigma down moved the boundary about 7 ps nearer the clock, on a curve whose steep part is 1 ps
    # wide. Here the output stays below -8 ps, falls from 60 to 52 ps over the next 1 ps and reads
    # flat beyond; from -0.71 ps by 0.3175 ps the trials step out to -10.55 ps as in that run, turn,
    # and land on the steep part at their ninth (six steps stopped that run at -6.74 ps, not run).
    def answer(x):
        return None if x < -8.0 else (60.0 - 8.0 * (x + 8.0) if x < -7.0 else 51.9)

    asked = fake_trials(monkeypatch, answer)
    found = sensitivity.stepped(None, {}, [(offset(-0.71), 0.3175)], 1.44, lambda n, value: line().side(value))
    assert [round(a[0], 4) for a in asked] == [-0.71, -1.0275, -1.6625, -2.9325, -5.4725, -10.5525, -8.0125,
                                               -6.7425, -7.3775]
    assert found[0][0] == pytest.approx(-7.3775) and found[0][1] == pytest.approx(55.02)


def test_a_trial_never_read_back_fails(monkeypatch):
    asked = fake_trials(monkeypatch, lambda x: None)
    with pytest.raises(SensitivityError, match="steep part"):
        sensitivity.stepped(FakeCorner(), {}, [(offset(0.0), 1.0)], 1.44)
    assert len(asked) == sensitivity.STEPS + 1


class FakeCorner:
    name = "eol_125c"

    class cell:
        name = "CELL"


# THE SIGMA GRID'S RULE

def test_the_threshold_at_100_samples_is_a_third_of_a_standard_error():
    # 1 / (3 sqrt(198)) of sigma
    assert sensitivity.refinement_threshold(1.0, 100) == pytest.approx(0.0236890, rel=1e-5)
    assert sensitivity.refinement_threshold(2.5, 100) == pytest.approx(2.5 / (3 * math.sqrt(198)))


@pytest.mark.parametrize("kit_axis", [SLEWS, SLEWS[::-1]], ids=["rising", "falling"])
def test_a_tie_between_two_kit_slews_goes_to_the_upper(kit_axis):
    # 80 and 160 ps lie equally far from the log midpoint of 40 to 320 ps, 10 and 20 from that of 5 to 40
    for x in (50.0, math.sqrt(40.0 * 320.0), 300.0):
        assert growth.split((5.0, 40.0, 320.0), kit_axis, x) == 160.0
    assert growth.split((5.0, 40.0, 320.0), kit_axis, math.sqrt(5.0 * 40.0)) == 20.0


# THE SIGMA GRID'S GROWTH, ON FAKE SEARCHES

CELL = "DFFHQNx2_ASAP7_75t_L"
SETUP = ("setup_rising", "rise_constraint")
HOLD = ("hold_rising", "fall_constraint")
START = (5.0, 40.0, 320.0)
MIDDLE = math.sqrt(40.0 * 320.0)


def nearly_log_linear(d: float, c: float) -> float:
    """Linear in the logarithm of each slew with a small slope: interpolation in the slew itself
    lies about 0.01 ps off at each log midpoint, under half the threshold."""
    return 1.0 + 0.01 * math.log(d) + 0.01 * math.log(c)


def knee_at_160(d: float, c: float) -> float:
    """nearly_log_linear with a smooth knee at 160 ps of clock slew (a softplus 4 ps wide), flat
    below it and rising 0.005 ps per ps above it."""
    return nearly_log_linear(d, c) + 0.005 * 4.0 * math.log1p(math.exp((c - 160.0) / 4.0))


def straight(d: float, c: float) -> float:
    return 1.0 + 0.002 * d + 0.001 * c


def settings(cfg: dict, rounds: int = 3) -> dict:
    return {**cfg, "characterise": {**cfg["characterise"], "growth_rounds": rounds},
            "checks": {**cfg["checks"], "sigma": {**cfg["checks"]["sigma"], "constraint_samples": 100}}}


def model_of(keys: list) -> CellModel:
    """A model holding only these constraint tables, each on the kit's whole index."""
    values = np.add.outer(np.arange(7.0), 0.1 * np.arange(7.0))
    return CellModel(name=CELL, area=0.3, clock="CLK", data="D", out="QN", slews=SLEWS, loads=LOADS, delay={},
                     constraints={key: values for key in keys},
                     constraint_index={key: (tuple(SLEWS), tuple(SLEWS)) for key in keys})


def fake_passes(monkeypatch, rules: dict) -> dict:
    """constraint_pass on fakes: at every point asked, a boundary and a shift of +-sigma of the
    first transistor alone, so that the second-order sigma there is rules[table](D slew, clock slew);
    the delay decks alongside are called first and their results returned. Keeps what was asked."""
    asked = {"points": [], "delays": 0}

    def rows(c, cfg, slews, loads):
        asked["delays"] += 1
        move = 0.5 if c.netlist.stem.endswith("_up") else -0.4 if c.netlist.stem.endswith("_down") else 0.0
        return [{f: [s + 0.1 * load + move for load in loads] for f in delay.FIGURES} for s in slews]

    def constraint_pass(cfg, c, moved, model, points, cload_ff, counted, alongside=()):
        done = [job() for job in alongside]
        first = c.shifts[0].transistor
        out = {}
        for kind, d, clock in points:
            asked["points"].append((kind.table, d, clock))
            sigma = rules[kind.table](d, clock)
            shifts = {move: 0.0 for move in moved}
            shifts[(first, "up")], shifts[(first, "down")] = sigma, -sigma
            out[(kind, d, clock)] = (10.0 + 0.01 * d - 0.02 * clock, shifts)
        return out, done

    monkeypatch.setattr(sensitivity.delay, "points", rows)
    monkeypatch.setattr(sensitivity, "constraint_pass", constraint_pass)
    return asked


def run(cfg, tmp_path, keys: list, rounds: int = 3) -> sensitivity.Sensitivity:
    c = netlist.prepare(cfg, CELL, "eol_125c", tmp_path)
    model = model_of(keys)
    g = sensitivity.grid(cfg, SLEWS, LOADS, model.constraint_index)
    return sensitivity.run(settings(cfg, rounds), c, model, g, 1.44)


def check_rows(rows: list, rule) -> None:
    """Every refinement row holds the rule's sigma, the table's interpolation and the threshold."""
    for row in rows:
        at = tuple(row["at"])
        assert row["direct"] == pytest.approx(rule(*at), rel=1e-12)
        assert row["threshold"] == pytest.approx(sensitivity.refinement_threshold(row["direct"], 100))
        assert row["within"] == (abs(row["interpolated"] - row["direct"]) <= row["threshold"])


def test_a_table_nearly_linear_in_log_slew_keeps_its_grid_and_one_curved_grows(cfg, tmp_path, monkeypatch):
    asked = fake_passes(monkeypatch, {"setup_rising rise_constraint": nearly_log_linear,
                                      "hold_rising fall_constraint": knee_at_160})
    found = run(cfg, tmp_path, [SETUP, HOLD])

    # setup: 0 rounds on 5, 40, 320 ps
    setup = found.growth["setup_rising rise_constraint"]
    assert found.grid.constraint_index["setup_rising rise_constraint"] == (START, START)
    assert setup["rounds"] == 0 and setup["missed"] == []
    first = math.sqrt(5.0 * 40.0)
    assert [tuple(r["at"]) for r in setup["refinement"]] == [
        pytest.approx((first, first)), pytest.approx((MIDDLE, MIDDLE)), pytest.approx((first, MIDDLE))]
    assert all(r["within"] and r["round"] == 0 for r in setup["refinement"])
    check_rows(setup["refinement"], nearly_log_linear)

    # hold: the two points in 40 to 320 ps of clock slew miss; each splits its interval on both
    # axes, by 160 ps (the upper of 80 and 160) and 20 ps (the upper of 10 and 20)
    hold = found.growth["hold_rising fall_constraint"]
    assert found.grid.constraint_index["hold_rising fall_constraint"] == (
        (5.0, 20.0, 40.0, 160.0, 320.0), (5.0, 40.0, 160.0, 320.0))
    assert hold["rounds"] == 1 and hold["missed"] == []
    round_zero = [r for r in hold["refinement"] if r["round"] == 0]
    assert [r["within"] for r in round_zero] == [True, False, False]
    assert all(r["at"][1] == pytest.approx(MIDDLE) for r in round_zero if not r["within"])
    assert all(r["within"] for r in hold["refinement"] if r["round"] == 1)
    check_rows(hold["refinement"], knee_at_160)

    # every grid point and refinement point of both rounds is in the record of searches
    grids = [(START, START), found.grid.constraint_index["hold_rising fall_constraint"]]
    wanted = [at for index in grids for at in itertools.product(*index)] + [tuple(r["at"]) for r in hold["refinement"]]
    assert all(any(offgrid.same(tuple(at), tuple(s)) for s in hold["searched"]) for at in wanted)

    # the sigma on the grown grid is the rule's, and its boundary the fake's
    rows, columns = found.grid.constraint_index["hold_rising fall_constraint"]
    assert found.sigma()[HOLD] == pytest.approx(np.array([[knee_at_160(d, c) for c in columns] for d in rows]))
    assert found.base[HOLD] == pytest.approx(np.array([[10.0 + 0.01 * d - 0.02 * c for c in columns] for d in rows]))

    # no point run is the point where check sigma judges either table
    for table, index in found.grid.constraint_index.items():
        gate = tuple(offgrid.last_interval_gate(axis) for axis in index)
        assert not any(offgrid.same((d, c), gate) for name, d, c in asked["points"] if name == table)

    # the passes, each counted, and the delay decks once a move and once on the mean shift
    assert [(p["what"], p["round"]) for p in found.passes] == [
        ("sensitivity", 0), ("sigma refinement", 0), ("sigma grid", 1), ("sigma refinement", 1)]
    assert asked["delays"] == 2 * len(found.transistors) + 1


def test_the_record_of_a_grown_table_writes_as_json(cfg, tmp_path, monkeypatch):
    fake_passes(monkeypatch, {"hold_rising fall_constraint": knee_at_160})
    record = json.loads(json.dumps(run(cfg, tmp_path, [HOLD]).record()))
    assert record["constraints"]["hold_rising fall_constraint"]["rounds"] == 1


def test_a_table_the_model_does_not_hold_gets_no_sigma(cfg, tmp_path, monkeypatch):
    asked = fake_passes(monkeypatch, {"setup_rising fall_constraint": nearly_log_linear,
                                      "hold_rising rise_constraint": nearly_log_linear})
    found = run(cfg, tmp_path, [("setup_rising", "fall_constraint")])
    assert {table for table, _, _ in asked["points"]} == {"setup_rising fall_constraint"}
    assert set(found.sigma()) == set(delay.FIGURES) | {("setup_rising", "fall_constraint")}
    record = found.record()
    assert set(record["constraints"]) == set(record["grid"]["constraint_index_ps"]) == {"setup_rising fall_constraint"}
    assert record["left_out"] == []


def at_threshold(interpolated: float, side: int, past: float = 0.0) -> float:
    """The direct sigma that lies the threshold (times 1 + past) from the interpolated one, below
    (side -1) or above (+1); at past 0, the last float that the rule keeps."""
    share = sensitivity.refinement_threshold(1.0, 100) * (1 + past)
    direct = interpolated / (1 - side * share)
    if past:
        return direct

    def kept(d):
        return abs(interpolated - d) <= sensitivity.refinement_threshold(d, 100)

    outward = np.inf * side
    while not kept(direct):
        direct = float(np.nextafter(direct, -outward))
    while kept(float(np.nextafter(direct, outward))):
        direct = float(np.nextafter(direct, outward))
    return direct


@pytest.mark.parametrize("side", [-1, +1], ids=["below", "above"])
@pytest.mark.parametrize("past, grows", [(0.0, False), (1e-9, True)], ids=["at", "just-past"])
def test_the_rule_at_and_just_past_its_threshold(cfg, tmp_path, monkeypatch, side, past, grows):
    # straight in the slew, so that only the point at (113.1, 113.1) ps departs from the interpolation
    grid = Table(("row", "column"), (START, START), np.array([[straight(d, c) for c in START] for d in START]))
    interpolated = grid.at(MIDDLE, MIDDLE)
    direct = at_threshold(interpolated, side, past)

    def rule(d, c):
        return direct if offgrid.same((d, c), (MIDDLE, MIDDLE)) else straight(d, c)

    fake_passes(monkeypatch, {"setup_rising rise_constraint": rule})
    found = run(cfg, tmp_path, [SETUP])
    record = found.growth["setup_rising rise_constraint"]
    row = next(r for r in record["refinement"] if offgrid.same(tuple(r["at"]), (MIDDLE, MIDDLE)))
    assert row["interpolated"] == interpolated and row["direct"] == direct
    assert abs(row["interpolated"] - row["direct"]) / row["threshold"] == pytest.approx(1 + past, abs=1e-12)
    assert row["within"] == (not grows)
    assert record["rounds"] == (1 if grows else 0) and record["missed"] == []
    axis = (5.0, 40.0, 160.0, 320.0) if grows else START
    assert found.grid.constraint_index["setup_rising rise_constraint"] == (axis, axis)


def test_a_table_that_misses_after_the_stated_rounds_is_left_out(cfg, tmp_path, monkeypatch):
    fake_passes(monkeypatch, {"hold_rising fall_constraint": knee_at_160})
    found = run(cfg, tmp_path, [HOLD], rounds=0)
    hold = found.growth["hold_rising fall_constraint"]
    assert hold["rounds"] == 0
    assert found.grid.constraint_index["hold_rising fall_constraint"] == (START, START)
    # both points in 40 to 320 ps of clock slew, worst first
    assert sorted(tuple(at) for at, _ in hold["missed"]) == [pytest.approx((math.sqrt(200.0), MIDDLE)),
                                                             pytest.approx((MIDDLE, MIDDLE))]
    errors = [abs(error) for _, error in hold["missed"]]
    assert errors == sorted(errors, reverse=True) and min(errors) > 0.1
    assert found.missed() == {"hold_rising ocv_sigma_fall_constraint"}
    assert found.record()["left_out"] == ["hold_rising ocv_sigma_fall_constraint"]


def test_a_pass_with_no_constraint_point_runs_the_jobs_alongside_alone(cfg):
    found, alongside = sensitivity.constraint_pass(cfg, None, {}, None, [], 1.44, contextlib.nullcontext,
                                                   [lambda: "first", lambda: "second"])
    assert found == {} and alongside == ["first", "second"]
