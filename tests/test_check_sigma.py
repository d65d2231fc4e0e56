import json
import math
import shutil

import numpy as np
import pytest

from udalshift import kit, spice
from udalshift.cell import boundary, netlist
from udalshift.check import sigma as cs
from udalshift.errors import CheckError, SimulationError
from udalshift.liberty import tables
from udalshift.shift import defect

from fakes import none_left_out

CELL = "DFFHQNx2_ASAP7_75t_L"
SAMPLES = kit.ROOT / "lib" / "samples"
# the eol_125c sample of commit 2c7c69f, which carries every LVF table
EVERY_SIGMA = kit.ROOT / "tests" / "cases" / "liberty_eol_125c_every_sigma.lib"

# no LVF table left out, as for a library that carries them all
NONE_LEFT_OUT = frozenset()


def exact_control(p: cs.Point) -> cs.Point:
    """The point with a control equal to its samples, so that the estimate is the samples' standard
    deviation with no error of its own."""
    p.model = list(p.samples)
    p.model_sigma = float(np.std(p.samples, ddof=1))
    return p


def point(spread: float, written_above: float, count: int = 50) -> cs.Point:
    """A point whose samples alternate -spread and +spread: sigma = spread*sqrt(N/(N-1))."""
    samples = [spread * (-1) ** k for k in range(count)]
    sigma = spread * math.sqrt(count / (count - 1))
    return exact_control(cs.Point("QN ocv_sigma_cell_rise", (14.1, 4.1), sigma + written_above, samples, 0.0))


def at_ratio(ratio: float, count: int) -> cs.Point:
    """A point whose written sigma is ratio times its Monte Carlo sigma of 1 ps."""
    spread = math.sqrt((count - 1) / count)
    return point(spread, ratio - 1.0, count)


# FIGURES

def test_sample_sigma_and_its_standard_error():
    p = point(1.0, 0.0)
    assert p.sigma == pytest.approx(math.sqrt(50 / 49))
    assert p.standard_error == pytest.approx(p.sigma / math.sqrt(98))
    assert p.error == pytest.approx(0.0, abs=1e-12)
    assert p.ratio == pytest.approx(1.0)


def test_standard_error_at_the_smaller_sigma_in_both_orders():
    low, high = at_ratio(0.5, 50), at_ratio(2.0, 50)
    assert low.standard_error == pytest.approx(0.5 / math.sqrt(98))
    assert high.standard_error == pytest.approx(1.0 / math.sqrt(98))


def test_mean_shift_is_the_mean_less_the_base():
    p = cs.Point("D hold_rising ocv_sigma_fall_constraint", (40.0, 40.0), 1.0, [1.0, 2.0, 6.0], 2.5)
    assert p.mean_shift == pytest.approx(0.5)
    assert p.mean_standard_error == pytest.approx(np.std([1.0, 2.0, 6.0], ddof=1) / math.sqrt(3))


def test_one_sample_is_no_sigma():
    with pytest.raises(CheckError):
        cs.Point("QN ocv_sigma_cell_rise", (14.1, 4.1), 1.0, [1.0], 0.0).sigma


# THE ESTIMATE

def test_the_estimate_and_its_own_error_by_hand():
    samples = np.array([1.0, 2.0, 4.0, 7.0, 11.0])
    model = np.array([1.1, 1.9, 4.2, 6.5, 11.5])
    p = cs.Point("QN ocv_sigma_cell_rise", (14.1, 4.1), 4.0, list(samples), 0.0)
    p.model, p.model_sigma = list(model), 3.9
    # 3.9 + 4.0620 - 4.1819: the closed form, less what the control spreads above the samples on these draws
    assert p.monte_carlo == pytest.approx(4.06201920231798)
    assert p.model_spread == pytest.approx(4.18186561237924)
    assert p.sigma == pytest.approx(3.9 + 4.06201920231798 - 4.18186561237924)
    # the jackknife, one draw left out of both at a time
    left = [np.std(np.delete(samples, i), ddof=1) - np.std(np.delete(model, i), ddof=1) for i in range(5)]
    assert p.own_error == pytest.approx(math.sqrt(4 / 5 * sum((x - np.mean(left)) ** 2 for x in left)))
    assert p.own_error == pytest.approx(0.31396, abs=1e-5)


def test_a_control_that_follows_the_samples_has_no_error_of_its_own():
    p = point(1.0, 0.0)
    p.model = [0.5 * x + 3.0 for x in p.samples]
    p.model_sigma = 0.5
    # half the samples' spread: the estimate is the closed form plus what the samples add to it
    assert p.sigma == pytest.approx(0.5 + 0.5 * p.monte_carlo)
    p.model = [2.0 * x for x in p.samples]
    assert p.own_error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("garble", ["none", "no sigma", "short", "nan", "negative sigma"])
def test_a_missing_or_garbled_control_fails(garble):
    p = point(1.0, 0.0)
    if garble == "none":
        p.model = None
    elif garble == "no sigma":
        p.model_sigma = None
    elif garble == "short":
        p.model = p.model[:-1]
    elif garble == "nan":
        p.model[3] = math.nan
    else:
        p.model_sigma = -1.0
    with pytest.raises(CheckError, match="control"):
        p.within(2.0, 3.0)


def test_a_jackknife_needs_three_samples():
    with pytest.raises(CheckError, match="three or more"):
        cs.jackknife(np.array([1.0, 2.0]), np.array([1.0, 2.0]))
    with pytest.raises(CheckError, match="three or more"):
        cs.jackknife(np.array([1.0, 2.0, 4.0]), np.array([1.0, 2.0]))


@pytest.mark.parametrize("standard_error, own, ok", [
    (10.0, 2.0 / 3 - 1e-6, True), (10.0, 2.0 / 3 + 1e-6, False),      # the 2 ps side decides
    (0.1, 0.1 - 1e-6, True), (0.1, 0.1 + 1e-6, False)])                # the relative side decides
def test_the_own_error_just_inside_and_past_its_limit(standard_error, own, ok):
    # a right table (error 0) is decided only where 3 own standard errors lie within the tighter bound
    assert cs.within(0.0, standard_error, 2.0, 3.0, own) is ok
    assert (cs.share(0.0, standard_error, 2.0, 3.0, own) <= 1.0) is ok


def test_share_takes_the_larger_of_the_error_and_three_own_errors_in_both_orders():
    assert cs.share(1.2, 10.0, 2.0, 3.0, 0.2) == pytest.approx(0.6)
    assert cs.share(0.6, 10.0, 2.0, 3.0, 0.4) == pytest.approx(0.6)
    assert cs.share(1.0, 10.0, 2.0, 3.0, 0.5) == pytest.approx(0.75)
    assert cs.share(1.5, 10.0, 2.0, 3.0, 1.0 / 3) == pytest.approx(0.75)


def test_the_chance_that_a_right_table_misses_by_hand():
    # P(|N(0, 1)| > 2) = 0.0455; with no error of its own a right table never misses
    assert cs.miss_chance(10.0, 2.0, 3.0, 1.0) == pytest.approx(0.0455003, rel=1e-5)
    assert cs.miss_chance(0.1, 2.0, 3.0, 0.15) == pytest.approx(0.0455003, rel=1e-5)
    assert cs.miss_chance(10.0, 2.0, 3.0, 0.0) == 0.0
    assert cs.any_miss([0.1, 0.2]) == pytest.approx(0.28)
    assert cs.any_miss([1e-20, 1e-20]) == pytest.approx(2e-20)
    assert cs.any_miss([]) == 0.0


# VERDICT

def test_within_and_past_three_standard_errors():
    # sigma 1.0102 ps has a standard error of 0.1021 ps: 3 of them are 0.3062 ps above it
    assert cs.verdict([point(1.0, 0.300)], 2.0, 3.0)["pass"]
    assert not cs.verdict([point(1.0, 0.312)], 2.0, 3.0)["pass"]
    # below it the standard error is the written sigma's, so 0.2349 ps is the edge
    assert cs.verdict([point(1.0, -0.233)], 2.0, 3.0)["pass"]
    assert not cs.verdict([point(1.0, -0.237)], 2.0, 3.0)["pass"]


@pytest.mark.parametrize("count, low, high", [(50, 0.76745, 1.30305), (100, 0.82425, 1.21320),
                                              (200, 0.86929, 1.15038)])
def test_both_edges_of_the_ratio(count, low, high):
    # w/s >= 1/(1 + 3/sqrt(2(N - 1))) below and <= 1 + 3/sqrt(2(N - 1)) above, 1 ps of Monte Carlo
    # sigma, so the 2 ps bound does not decide
    for ratio, ok in ((low + 0.001, True), (low - 0.001, False), (high - 0.001, True), (high + 0.001, False)):
        assert cs.verdict([at_ratio(ratio, count)], 2.0, 3.0)["pass"] is ok, (count, ratio)


def test_a_table_thirty_percent_low_fails():
    # today's rule, with the standard error at the Monte Carlo sigma, passed w/s = 0.70 at N = 50
    assert not cs.verdict([at_ratio(0.70, 50)], 2.0, 3.0)["pass"]


def test_within_and_past_two_picoseconds():
    # sigma 10.1 ps has 3 standard errors of 3.06 ps, so the 2 ps bound decides
    assert cs.verdict([point(10.0, 1.99)], 2.0, 3.0)["pass"]
    assert not cs.verdict([point(10.0, 2.01)], 2.0, 3.0)["pass"]


def test_an_all_zero_table_fails():
    assert not cs.verdict([point(1.0, -math.sqrt(50 / 49))], 2.0, 3.0)["pass"]


def test_a_factor_of_two_fails():
    assert not cs.verdict([point(1.0, math.sqrt(50 / 49))], 2.0, 3.0)["pass"]


def test_worst_in_both_orders():
    near, far = point(1.0, 0.1), point(1.0, 0.25)
    for found in ([near, far], [far, near]):
        v = cs.verdict(found, 2.0, 3.0)
        assert v["worst"] is far
        assert v["tables"]["QN ocv_sigma_cell_rise"][0] is far


def test_worst_per_table_in_both_orders():
    rise, fall = point(1.0, 0.1), point(1.0, -0.2)
    fall.table = "QN ocv_sigma_cell_fall"
    worse = point(1.0, 0.2)
    for found in ([rise, worse, fall], [fall, worse, rise]):
        tables_ = cs.verdict(found, 2.0, 3.0)["tables"]
        assert tables_["QN ocv_sigma_cell_rise"][0] is worse
        assert tables_["QN ocv_sigma_cell_fall"][0] is fall


def test_no_points_fails():
    with pytest.raises(CheckError):
        cs.verdict([], 2.0, 3.0)


# A CONSTRAINT SAMPLE IS A BRACKET

COUNT = 100
EDGE = 1 + 3 / math.sqrt(2 * (COUNT - 1))      # Monte Carlo over written sigma at 3 standard errors


def bracketed(passing: float, failing: float, written: float = 0.2) -> cs.Point:
    """A setup point whose samples' passing ends spread to a sigma of passing and failing ends to
    one of failing, each failing end under 0.1 ps below its passing end."""
    a, b = (s * math.sqrt((COUNT - 1) / COUNT) for s in (passing, failing))
    samples = [10.0 + a * (-1) ** k for k in range(COUNT)]
    ends = [9.95 + b * (-1) ** k for k in range(COUNT)]
    assert all(0 < s - f < 0.1 for s, f in zip(samples, ends))
    return exact_control(cs.Point("D setup_rising ocv_sigma_rise_constraint", (139.3, 139.3), written, samples,
                                  10.0, variables=cs.CONSTRAINT_VARIABLES, failing=ends))


@pytest.mark.parametrize("passing, failing, ok", [
    (0.2, 0.2 * EDGE * 0.999, True), (0.2, 0.2 * EDGE * 1.001, False),
    (0.2, 0.2 / EDGE * 1.001, True), (0.2, 0.2 / EDGE * 0.999, False),
    (0.2 * EDGE * 0.999, 0.2, True), (0.2 * EDGE * 1.001, 0.2, False),
    (0.2 / EDGE * 1.001, 0.2, True), (0.2 / EDGE * 0.999, 0.2, False)],
    ids=["failing-above-inside", "failing-above-past", "failing-below-inside", "failing-below-past",
         "passing-above-inside", "passing-above-past", "passing-below-inside", "passing-below-past"])
def test_both_ends_of_every_bracket_are_judged(passing, failing, ok):
    p = bracketed(passing, failing)
    assert p.sigma == pytest.approx(passing) and p.sigma_failing == pytest.approx(failing)
    assert p.within(2.0, 3.0) is ok
    assert cs.verdict([bracketed(0.2, 0.2), p], 2.0, 3.0)["pass"] is ok


@pytest.mark.parametrize("end", [None, math.nan, math.inf, "short"])
def test_a_missing_or_non_finite_failing_end_fails(end):
    p = bracketed(0.2, 0.2)
    if end == "short":
        p.failing = p.failing[:-1]
    else:
        p.failing[7] = end
    with pytest.raises(CheckError, match="failing end is missing or not finite"):
        p.within(2.0, 3.0)
    with pytest.raises(CheckError, match="failing end is missing or not finite"):
        cs.verdict([bracketed(0.2, 0.2), p], 2.0, 3.0)


def test_a_delay_point_has_no_failing_ends():
    assert point(1.0, 0.0).sigma_failing is None


def test_the_worst_counts_the_failing_ends():
    missed, near = bracketed(0.2, 0.2 * EDGE * 1.01), bracketed(0.2 * EDGE * 0.9, 0.2 * EDGE * 0.9)
    for found in ([missed, near], [near, missed]):
        v = cs.verdict(found, 2.0, 3.0)
        assert not v["pass"]
        assert v["worst"] is missed and v["worst_share"] > 1


# TABLES

def test_a_library_without_sigma_fails(cfg):
    library = tables.parse(SAMPLES / "udalshift_asap7_seq_tt_25c.lib")
    with pytest.raises(CheckError, match="ocv_sigma_cell_rise"):
        cs.written(library, CELL, "tt_25c", NONE_LEFT_OUT)


def test_a_missing_sigma_table_fails(cfg, tmp_path):
    text = (EVERY_SIGMA).read_text()
    start = text.index("ocv_sigma_rise_constraint (")
    end = text.index("}", start)
    path = tmp_path / "eol.lib"
    path.write_text(text[:start] + "ocv_dropped_table" + text[start + len("ocv_sigma_rise_constraint"):end]
                    + text[end:])
    with pytest.raises(CheckError, match="ocv_sigma_rise_constraint"):
        cs.written(tables.parse(path), CELL, str(path), NONE_LEFT_OUT)


def test_a_table_left_out_must_not_be_written(cfg):
    library = tables.parse(EVERY_SIGMA)
    with pytest.raises(CheckError, match="leaves out"):
        cs.written(library, CELL, "eol_125c", NONE_LEFT_OUT | {"ocv_sigma_cell_rise"})


def without(groups: list, timing_type: str = "setup_rising") -> str:
    """The whole end-of-life library with these groups taken out of one timing type's block."""
    text = (EVERY_SIGMA).read_text()
    start = text.index(f"timing_type : {timing_type};")
    for group in groups:
        block = text.index(f"        {group} (", start)
        text = text[:block] + text[text.index("}", block) + 1:]
    return text


def test_a_setup_table_left_out_needs_no_sigma(cfg, tmp_path):
    path = tmp_path / "eol.lib"
    path.write_text(without(["rise_constraint", "ocv_sigma_rise_constraint"]))
    found = cs.written(tables.parse(path), CELL, str(path), NONE_LEFT_OUT)
    constraints = {(key[2], key[3]) for key in found if key[2] != "rising_edge"}
    assert constraints == {("setup_rising", "ocv_sigma_fall_constraint"),
                           ("hold_rising", "ocv_sigma_rise_constraint"), ("hold_rising", "ocv_sigma_fall_constraint")}
    assert len([key for key in found if key[2] == "rising_edge"]) == 4
    # the record need not name the table left out
    searched = nothing_searched(found)
    assert "setup_rising rise_constraint" not in searched
    _, _, searches = cs.planned(found, {}, searched)
    assert "D setup_rising ocv_sigma_rise_constraint" not in searches
    assert len(searches) == 3


def test_a_sigma_table_with_no_nldm_table_fails(cfg, tmp_path):
    path = tmp_path / "eol.lib"
    path.write_text(without(["rise_constraint"]))
    with pytest.raises(CheckError, match="setup_rising ocv_sigma_rise_constraint, of no table the library holds"):
        cs.written(tables.parse(path), CELL, str(path), NONE_LEFT_OUT)


def nothing_searched(found: dict) -> dict:
    return {f"{key[2]} {key[3].removeprefix('ocv_sigma_')}": [] for key in found if key[2] != "rising_edge"}


def test_points_of_the_sample_lie_off_the_sigma_grid(cfg):
    library = tables.parse(EVERY_SIGMA)
    found = cs.written(library, CELL, "eol_125c", NONE_LEFT_OUT)
    check_points, (slews, loads), searches = cs.planned(found, {}, nothing_searched(found))
    for p in check_points:
        key = next(k for k in found if cs._name(k) == p.table)
        # two or three fifths of a kit interval lie a factor 2^0.4 or more from its ends
        for axis, x in zip(found[key].index, p.at):
            assert min(abs(math.log(x / v)) for v in axis) > 0.27

    # every delay table at every slew and load of the deck, every constraint table once
    delays = [p for p in check_points if p.table.startswith("QN")]
    assert len(delays) == len({p.table for p in delays}) * len(slews) * len(loads)
    constraints = [p for p in check_points if not p.table.startswith("QN")]
    assert sorted(p.table for p in constraints) == sorted(searches)
    assert len(constraints) == len([k for k in found if k[2] != "rising_edge"])


def test_a_constraint_table_is_checked_in_the_last_interval_of_both_axes():
    table = tables.Table(cs.CONSTRAINT_VARIABLES, ((5.0, 40.0, 320.0), (5.0, 40.0, 320.0)),
                         np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.5]]))
    found = {("D", "CLK", "hold_rising", "ocv_sigma_fall_constraint"): table}
    check_points, _, searches = cs.planned(found, {}, nothing_searched(found))
    # three fifths of the log span of 40 to 320 ps: 40 * 8^0.6 = 139.3 ps
    assert check_points[0].at == pytest.approx((40.0 * 8 ** 0.6,) * 2)
    assert check_points[0].written == pytest.approx(table.at(139.288, 139.288), rel=1e-5)
    kind, d_slew, clk_slew = searches["D hold_rising ocv_sigma_fall_constraint"]
    assert (kind.timing_type, kind.constraint) == ("hold_rising", "fall_constraint")


# the sigma grid as make lib grows it, 160 ps on the clock axis only, D slews down the rows
DATA_AXIS, CLOCK_AXIS = (5.0, 40.0, 320.0), (5.0, 40.0, 160.0, 320.0)
SETUP = ("D", "CLK", "setup_rising", "ocv_sigma_rise_constraint")
GATE = (40.0 * 8 ** 0.6, 160.0 * 2 ** 0.6)


def sigma_table(clock_first: bool = False) -> tables.Table:
    values = np.array([[1.0 + 0.3 * i + 0.11 * j + 0.02 * i * j * j for j in range(4)] for i in range(3)])
    if clock_first:
        return tables.Table(cs.CONSTRAINT_VARIABLES[::-1], (CLOCK_AXIS, DATA_AXIS), values.T.copy())
    return tables.Table(cs.CONSTRAINT_VARIABLES, (DATA_AXIS, CLOCK_AXIS), values)


@pytest.mark.parametrize("clock_first", [False, True], ids=["d-first", "clock-first"])
def test_the_constraint_point_is_three_fifths_into_the_last_interval_of_each_axis(clock_first):
    check_points, _, searches = cs.planned({SETUP: sigma_table(clock_first)}, {}, {"setup_rising rise_constraint": []})
    _, d_slew, clk_slew = searches["D setup_rising ocv_sigma_rise_constraint"]
    assert (d_slew, clk_slew) == pytest.approx(GATE)
    assert check_points[0].at == pytest.approx(GATE[::-1] if clock_first else GATE)
    assert check_points[0].written == pytest.approx(sigma_table().at(*GATE))


@pytest.mark.parametrize("clock_first", [False, True], ids=["d-first", "clock-first"])
def test_a_constraint_point_in_the_record_of_searches_fails(clock_first):
    # the record holds (D slew, clock slew) whatever the table's order
    searched = {"setup_rising rise_constraint": [(5.0, 5.0), (113.137, 226.274), GATE]}
    with pytest.raises(CheckError, match="a point make lib searched"):
        cs.planned({SETUP: sigma_table(clock_first)}, {}, searched)


def test_the_constraint_point_with_its_slews_swapped_is_no_searched_point():
    check_points, _, _ = cs.planned({SETUP: sigma_table()}, {}, {"setup_rising rise_constraint": [GATE[::-1]]})
    assert len(check_points) == 1


def test_a_constraint_point_of_a_left_out_table_in_the_record_fails():
    with pytest.raises(CheckError, match="a point make lib searched"):
        cs.planned({}, {SETUP: sigma_table()}, {"setup_rising rise_constraint": [GATE]})


@pytest.mark.parametrize("searched", [{}, {"setup_rising fall_constraint": []}], ids=["empty", "other-table"])
def test_a_record_without_the_table_fails(searched):
    with pytest.raises(CheckError, match="no points for setup_rising rise_constraint"):
        cs.planned({SETUP: sigma_table()}, {}, searched)


@pytest.mark.parametrize("text", [None, "{", '{"setup_rising rise_constraint": {"searched": [[5.0, 5.0]]}}',
                                  '{"setup_rising rise_constraint": {"searched": "none"}}'],
                         ids=["missing", "garbled", "lacks-tables", "text"])
def test_a_missing_or_garbled_record_of_searches_fails(tmp_path, monkeypatch, text):
    library = EVERY_SIGMA
    nldm = tables.constraints(tables.parse(library), CELL, str(library))
    path = tmp_path / "build" / "sample" / "searches" / "eol_125c" / f"{CELL}.json"
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_text(text)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    with pytest.raises(CheckError, match="record of searches"):
        cs.searches_made("sample", "eol_125c", CELL, nldm)


def test_a_table_left_out_is_not_judged_but_told_when_within():
    out = point(1.0, 0.5)
    out.left_out = True
    v = cs.verdict([point(1.0, 0.1), out], 2.0, 3.0)
    assert v["pass"] and v["points"] == 1 and v["left_out_within"] == []
    back = point(1.0, 0.1)
    back.left_out = True
    assert cs.verdict([point(1.0, 0.1), back], 2.0, 3.0)["left_out_within"] == ["QN ocv_sigma_cell_rise"]


# MONTE CARLO

def fake_record(cfg, tmp_path) -> dict:
    """A sensitivity record with every figure on the whole library's sigma grid (the delay
    index, and each constraint table's own), slopes and curvatures whose entries all differ."""
    c = netlist.prepare(cfg, CELL, "eol_125c", tmp_path / "netlists")
    names = [s.transistor for s in c.shifts]
    library = tables.parse(EVERY_SIGMA)
    slews, loads = (tuple(x) for x in next(iter(
        t.index for k, t in tables.sigma(library, CELL, "eol").items() if k[2] == "rising_edge")))
    rng = np.random.default_rng(7)

    def entry(shape, base_name):
        slopes = rng.uniform(-1, 1, (len(names),) + shape)
        curvatures = 0.1 * rng.uniform(-1, 1, (len(names),) + shape)
        return {"slopes": slopes.tolist(), "curvatures": curvatures.tolist(),
                "sigma": (1.0 + rng.uniform(0, 1, shape)).tolist(),
                "first_order": np.sqrt(np.sum(slopes ** 2, axis=0)).tolist(),
                "mean_shift": np.sum(curvatures, axis=0).tolist(), base_name: np.zeros(shape).tolist()}

    axis = [5.0, 40.0, 320.0]
    return {"transistors": [{"netlist_name": n} for n in names], "left_out": [],
            "grid": {"slews_ps": list(slews), "loads_ff": list(loads),
                     "constraint_index_ps": {f"{t} {w}": [axis, axis] for t in cs.TIMING_TYPES
                                             for w in ("rise_constraint", "fall_constraint")}},
            "delay": {f: entry((len(slews), len(loads)), "base") for f in cs.DELAY.values()},
            "constraints": {f"{t} {w}": entry((3, 3), "boundary") for t in cs.TIMING_TYPES
                            for w in ("rise_constraint", "fall_constraint")}}


@pytest.fixture
def sample_scope(cfg, tmp_path, monkeypatch):
    """A whole end-of-life library as the scope's written library, under a build of its own."""
    lib = tmp_path / "build" / "sample" / "lib"
    lib.mkdir(parents=True)
    shutil.copy(EVERY_SIGMA, lib / "udalshift_asap7_seq_eol_125c.lib")
    record = tmp_path / "build" / "sample" / "sensitivity" / "eol_125c" / f"{CELL}.json"
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps(fake_record(cfg, tmp_path)))
    searches = tmp_path / "build" / "sample" / "searches" / "eol_125c" / f"{CELL}.json"
    searches.parent.mkdir(parents=True)
    searches.write_text(json.dumps({f"{t} {w}": {"searched": [[5.0, 5.0], [40.0, 320.0]]}
                                    for t in cs.TIMING_TYPES for w in ("rise_constraint", "fall_constraint")}))
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    return tmp_path


def fake_runs(monkeypatch, fail_sample=None):
    def grid(c, cfg, slews, loads):
        if fail_sample is not None and c.netlist.name.endswith(f"_sample{fail_sample}.sp"):
            raise SimulationError("ngspice exited with 1")
        shift = 0.0 if "sample" not in c.netlist.name else float(c.netlist.stem.split("sample")[1])
        return [{f: [s + l + shift for l in loads] for f in cs.DELAY.values()} for s in slews]

    def search(c, cfg, kind, d_slew, clk_slew, start, step, load):
        shift = 0.0 if "sample" not in c.netlist.name else 0.1 * float(c.netlist.stem.split("sample")[1])
        return boundary.Found(start + shift, 1, (), start + shift - 0.05)

    monkeypatch.setattr(cs.delay, "points", grid)
    monkeypatch.setattr(cs.constraint, "point", search)


def small(cfg, delays=6, constraints=4):
    cfg = none_left_out(cfg)
    return {**cfg, "checks": {**cfg["checks"], "sigma": {**cfg["checks"]["sigma"], "delay_samples": delays,
                                                         "constraint_samples": constraints}}}


def test_every_sample_reaches_every_point(cfg, sample_scope, monkeypatch):
    fake_runs(monkeypatch)
    found = cs.corner(small(cfg), "sample", "eol_125c", CELL)
    delays = [p for p in found if p.table.startswith("QN")]
    assert delays and all(p.samples == pytest.approx([p.base + k for k in range(6)]) for p in delays)
    constraints = [p for p in found if not p.table.startswith("QN")]
    assert len(constraints) == 4
    for p in constraints:
        assert p.samples == pytest.approx([p.base + 0.1 * k for k in range(4)])
    assert all(p.first_order is not None and p.projection is not None for p in found)


def test_projection_and_first_order_against_a_hand_calculation(cfg, sample_scope, monkeypatch):
    fake_runs(monkeypatch)
    found = cs.corner(small(cfg), "sample", "eol_125c", CELL)
    record = json.loads((sample_scope / "build" / "sample" / "sensitivity" / "eol_125c" / f"{CELL}.json").read_text())
    c = netlist.prepare(cfg, CELL, "eol_125c", sample_scope / "again")
    p = next(q for q in found if q.table == "D setup_rising ocv_sigma_rise_constraint")
    axis = (5.0, 40.0, 320.0)
    entry = record["constraints"]["setup_rising rise_constraint"]
    ds, cs_ = p.at[p.variables.index(cs.DATA_SLEW)], p.at[p.variables.index(cs.CLOCK_SLEW)]

    def at(values):
        return tables.Table(("a", "b"), (axis, axis), np.asarray(values)).at(ds, cs_)

    slopes = np.array([at(a) for a in entry["slopes"]])
    draws = []
    for k in range(4):
        sample = defect.sample_cell({s.transistor: (s.traps, s.eta_v) for s in c.shifts}, cfg["seeds"]["root"],
                                    CELL, "eol_125c", k)
        draws.append([(sample[s.transistor] - s.mean_v) / s.sigma_v for s in c.shifts])
    assert p.projection == pytest.approx(np.std(np.array(draws) @ slopes, ddof=1))
    # the control: slopes and curvatures at the point on the same draws, and its closed-form sigma
    curvatures = np.array([at(c_) for c_ in entry["curvatures"]])
    x = np.array(draws)
    assert p.model == pytest.approx(list(x @ slopes + (x ** 2) @ curvatures))
    g = np.array([3 / math.sqrt(2 * s.traps) for s in c.shifts])
    k = np.array([6 / s.traps for s in c.shifts])
    assert p.model_sigma == pytest.approx(math.sqrt(np.sum(slopes ** 2 + 2 * slopes * curvatures * g
                                                           + curvatures ** 2 * (k + 2))))
    assert p.first_order == pytest.approx(at(entry["first_order"]))
    assert p.closed_form_mean_shift == pytest.approx(at(entry["mean_shift"]))


@pytest.mark.parametrize("garble", ["no transistors", "short slopes", "text"])
def test_a_garbled_record_fails(cfg, sample_scope, monkeypatch, garble):
    fake_runs(monkeypatch)
    path = sample_scope / "build" / "sample" / "sensitivity" / "eol_125c" / f"{CELL}.json"
    record = json.loads(path.read_text())
    if garble == "no transistors":
        del record["transistors"]
    elif garble == "short slopes":
        record["delay"]["cell_fall"]["slopes"] = record["delay"]["cell_fall"]["slopes"][1:]
    else:
        record["constraints"]["hold_rising rise_constraint"]["first_order"][0][0] = "one"
    path.write_text(json.dumps(record))
    with pytest.raises(CheckError, match="sensitivity record"):
        cs.corner(small(cfg), "sample", "eol_125c", CELL)


def test_a_failed_sample_stops_the_check(cfg, sample_scope, monkeypatch):
    fake_runs(monkeypatch, fail_sample=3)
    with pytest.raises(SimulationError):
        cs.corner(small(cfg), "sample", "eol_125c", CELL)


def test_a_kit_corner_has_no_sigma_to_check(cfg, sample_scope, monkeypatch):
    fake_runs(monkeypatch)
    shutil.copy(EVERY_SIGMA,
                sample_scope / "build" / "sample" / "lib" / "udalshift_asap7_seq_tt_25c.lib")
    with pytest.raises(CheckError, match="not a shifted corner"):
        cs.corner(small(cfg), "sample", "tt_25c", CELL)


def test_samples_that_agree_pass_only_an_exact_table():
    exact = exact_control(cs.Point("QN ocv_sigma_cell_rise", (14.1, 4.1), 0.0, [3.0] * 50, 3.0))
    assert cs.verdict([exact], 2.0, 3.0)["pass"]
    assert cs.verdict([exact], 2.0, 3.0)["worst_share"] == 0.0
    off = exact_control(cs.Point("QN ocv_sigma_cell_rise", (14.1, 4.1), 0.1, [3.0] * 50, 3.0))
    assert not cs.verdict([off], 2.0, 3.0)["pass"]


@pytest.mark.parametrize("old, new, message", [
    ("sigma_type : early_and_late;", "sigma_type : late;", "not early_and_late"),
    ("sigma_type : early_and_late;", "", "not early_and_late"),
])
def test_a_garbled_sigma_table_fails(cfg, tmp_path, old, new, message):
    text = (EVERY_SIGMA).read_text()
    path = tmp_path / "eol.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        cs.written(tables.parse(path), CELL, str(path), NONE_LEFT_OUT)


def test_a_negative_sigma_fails(cfg, tmp_path):
    text = (EVERY_SIGMA).read_text()
    start = text.index("ocv_sigma_cell_rise (")
    values = text.index("values ( \\\n", start) + len("values ( \\\n")
    quote = text.index('"', values) + 1
    path = tmp_path / "eol.lib"
    path.write_text(text[:quote] + "-" + text[quote:])
    with pytest.raises(CheckError, match="below 0"):
        cs.written(tables.parse(path), CELL, str(path), NONE_LEFT_OUT)
