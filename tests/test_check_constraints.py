import itertools

import numpy as np
import pytest

from udalshift import kit
from udalshift.cell import boundary, constraint, netlist, offgrid
from udalshift.check import constraints as cc
from udalshift.errors import CheckError
from udalshift.liberty import tables

CELL = "DFFHQNx2_ASAP7_75t_L"
SUB = (5.0, 20.0, 80.0, 320.0)
KIT = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
VARIABLES = (cc.DATA_SLEW, cc.CLOCK_SLEW)
SAMPLE = kit.ROOT / "lib" / "samples" / "udalshift_asap7_seq_tt_25c.lib"


def square(rows) -> tables.Table:
    return tables.Table(VARIABLES, (SUB, SUB), np.array(rows, dtype=float))


# POINTS

# two fifths of the log span of 5 to 20 ps and of 20 to 80 ps, three fifths of 80 to 320 ps
FIRST, MIDDLE, LAST = 5.0 * 4 ** 0.4, 20.0 * 4 ** 0.4, 80.0 * 4 ** 0.6


def test_middle_interval_of_largest_curvature():
    # a knee at 20 ps: only the parabolas through 20 bend, and the middle interval is the longest
    # of the two they span
    knee = np.array([[0.0, 10.0, 10.0, 10.0]])
    assert offgrid.axis_picks(SUB, knee) == pytest.approx([10.0, 40.0, 160.0])
    assert offgrid.axis_picks(SUB, knee, offgrid.GATE) == pytest.approx([FIRST, MIDDLE, LAST])


def test_straight_rows_pick_the_first_interval():
    line = np.array([[3.0 + 0.5 * x for x in SUB]])
    assert offgrid.departures(SUB, line) == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    assert offgrid.axis_picks(SUB, line) == pytest.approx([10.0, 10.0, 160.0])


def test_curvature_is_the_largest_over_every_row():
    flat, knee = [1.0, 1.0, 1.0, 1.0], [0.0, 10.0, 10.0, 10.0]
    for rows in ([flat, knee], [knee, flat]):
        assert offgrid.axis_picks(SUB, np.array(rows))[1] == pytest.approx(40.0)


def test_three_points_off_the_grid_in_both_axes():
    # curved along the first index (rows of the transpose), straight along the second
    knee = [0.0, 10.0, 10.0, 10.0]
    found = cc.points(square([[k + 0.1 * y for y in SUB] for k in knee]))
    assert found == [pytest.approx((FIRST, FIRST)), pytest.approx((MIDDLE, FIRST)),
                     pytest.approx((LAST, LAST))]


def test_a_plane_still_gets_three_points():
    found = cc.points(square([[x + 2.0 * y for y in SUB] for x in SUB]))
    assert found == [pytest.approx((FIRST, FIRST)), pytest.approx((LAST, LAST)),
                     pytest.approx((FIRST, LAST))]


def test_points_of_a_grown_table_lie_off_its_index():
    grown = tables.Table(VARIABLES, (KIT, KIT), np.add.outer(np.sqrt(KIT), np.log(KIT)))
    found = cc.points(grown)
    assert len(found) >= 3
    assert (pytest.approx(160.0 * 2 ** 0.6), pytest.approx(160.0 * 2 ** 0.6)) in found
    for at in found:
        assert not set(at) & set(KIT)


def test_a_point_on_the_grid_fails():
    with pytest.raises(CheckError, match="lies on the index"):
        cc.off_grid([(10.0, 20.0)], square(np.zeros((4, 4))))


# VERDICT

def point(passing: float, table: str = "D setup_rising rise_constraint") -> cc.Point:
    """A point written at 5 ps whose search's bracket is 0.1 ps wide with its passing end at
    5 + passing ps."""
    return cc.Point(table, (10.0, 10.0), 5.0, boundary.Found(5.0 + passing, 4, (), 5.0 + passing - 0.1))


@pytest.mark.parametrize("passing, ok", [(1.899, True), (2.0, False), (-1.899, True), (-1.9, False)])
def test_just_either_side_of_the_bound(passing, ok):
    # the failing end lies 0.1 ps below the passing end, so below the written value it decides
    assert cc.verdict([point(0.5), point(passing)], 2.0)["pass"] is ok


def test_worst_in_both_orders():
    small, large = point(0.7, "a"), point(-1.3, "b")
    assert cc.verdict([small, large], 2.0)["worst"] is large
    assert cc.verdict([large, small], 2.0)["worst"] is large
    assert large.error == pytest.approx(-1.4)


def test_no_points_or_no_search_fails():
    with pytest.raises(CheckError, match="no check points"):
        cc.verdict([], 2.0)
    with pytest.raises(CheckError, match="no searched value"):
        cc.verdict([cc.Point("t", (10.0, 10.0), 5.0)], 2.0)


# REFUSALS

KEY = ("D", "CLK", "setup_rising", "rise_constraint", None)
NAME = "setup_rising rise_constraint"
HOLD = ("D", "CLK", "hold_rising", "fall_constraint", None)
SIGMA_AXIS = (5.0, 40.0, 320.0)


def curved() -> tables.Table:
    """A setup table on a 4 x 3 index whose corners all differ, bent along both axes."""
    return tables.Table(VARIABLES, (SUB, SIGMA_AXIS), np.array(
        [[1.0 + 0.1 * i + 0.37 * j + 0.05 * i * i * j for j in range(3)] for i in range(4)]))


def built(table: tables.Table) -> list:
    """Every point make lib searched on a table: its index and its log midpoints."""
    return [list(at) for at in itertools.product(*table.index)] + [list(at) for at in offgrid.refinement(table)]


def test_a_record_of_build_points_lets_every_gate_point_through():
    table = curved()
    planned = cc.planned({KEY: table}, {NAME: {"searched": built(table)}})
    assert [p.at for _, p in planned] == cc.points(table)
    assert len(planned) == 3 and not any(p.left_out for _, p in planned)


@pytest.mark.parametrize("nudge", [0.0, 1e-12], ids=["exact", "a-rounding-away"])
def test_a_gate_point_in_the_record_of_searches_fails(nudge):
    table = curved()
    at = cc.points(table)[1]
    record = {NAME: {"searched": built(table) + [[x * (1 + nudge) for x in at]]}}
    with pytest.raises(CheckError, match="a point make lib searched"):
        cc.planned({KEY: table}, record)


def test_a_gate_point_of_a_left_out_table_in_the_record_fails():
    table = curved()
    record = {NAME: {"searched": built(table)},
              "hold_rising fall_constraint": {"searched": [list(cc.points(table)[2])]}}
    with pytest.raises(CheckError, match="D hold_rising fall_constraint"):
        cc.planned({KEY: table}, record, {HOLD: table})


@pytest.mark.parametrize("record", [
    {}, {"hold_rising fall_constraint": {"searched": []}}, {NAME: {}}, {NAME: []}, {NAME: {"searched": 5}},
    {NAME: {"searched": [5.0, 20.0]}}, {NAME: {"searched": [[10.0, "ten"]]}}, {NAME: {"searched": None}}],
    ids=["empty", "other-table", "no-searched", "entry-not-a-map", "a-number", "flat-list", "text", "none"])
def test_a_record_that_lacks_the_table_or_garbles_it_fails(record):
    with pytest.raises(CheckError, match="no points searched for setup_rising rise_constraint"):
        cc.planned({KEY: curved()}, record)


@pytest.mark.parametrize("garbled", [[10.0], [10.0, 20.0, 40.0], [float("nan"), 10.0]],
                         ids=["one-slew", "three-slews", "nan"])
def test_a_searched_point_that_is_no_point_of_the_table_fails(garbled):
    with pytest.raises(CheckError):
        cc.planned({KEY: curved()}, {NAME: {"searched": [[5.0, 5.0], garbled]}})


def test_a_searched_point_is_refused_whatever_the_order_of_the_table_axes():
    table = tables.Table((cc.CLOCK_SLEW, cc.DATA_SLEW), (SIGMA_AXIS, SUB), curved().values.T.copy())
    clock, data = cc.points(table)[1]
    with pytest.raises(CheckError, match="a point make lib searched"):
        cc.planned({KEY: table}, {NAME: {"searched": [[data, clock]]}})


# TABLES LEFT OUT, FROM THE RECORD

def test_a_left_out_table_is_built_from_the_record():
    values = curved().values
    record = {NAME: {"searched": []},
              "hold_rising fall_constraint": {"index": [list(SUB), list(SIGMA_AXIS)], "values": values.tolist(),
                                              "searched": []},
              "min_pulse_width rise_constraint when !D": {"index": [list(SUB)], "values": [9.0, 7.5, 6.0, 8.25]}}
    out = cc.recorded(record, {KEY: curved()})
    pulse = ("CLK", "CLK", "min_pulse_width", "rise_constraint", "!D")
    assert set(out) == {HOLD, pulse}
    assert out[HOLD].variables == VARIABLES and out[HOLD].index == (SUB, SIGMA_AXIS)
    assert out[HOLD].values.tolist() == values.tolist()
    assert out[pulse].variables == (cc.DATA_SLEW,) and out[pulse].values.tolist() == [9.0, 7.5, 6.0, 8.25]
    # planned with the written table, the left-out ones marked
    planned = cc.planned({KEY: curved()}, record | {"hold_rising fall_constraint": {"searched": []},
                                                   "min_pulse_width rise_constraint when !D": {"searched": []}}, out)
    assert {p.table for _, p in planned if p.left_out} == {"D hold_rising fall_constraint",
                                                           "CLK min_pulse_width rise_constraint when !D"}


@pytest.mark.parametrize("entry", [
    {"index": [list(SUB), list(SIGMA_AXIS)]}, {"values": np.zeros((4, 3)).tolist()},
    {"index": [list(SUB), list(SIGMA_AXIS)], "values": "none"},
    {"index": "5, 20", "values": np.zeros((4, 3)).tolist()},
    {"index": [list(SUB), list(SIGMA_AXIS)], "values": np.zeros((3, 4)).tolist()},
    {"index": [list(SUB)], "values": np.zeros((4, 3)).tolist()},
    {"index": [list(SUB), list(SIGMA_AXIS)], "values": [[None] * 3] * 4},
    {"index": [list(reversed(SUB)), list(SIGMA_AXIS)], "values": np.zeros((4, 3)).tolist()},
    [list(SUB)]],
    ids=["no-values", "no-index", "text-values", "text-index", "values-transposed", "one-axis", "null-values",
         "falling-index", "not-a-map"])
def test_a_garbled_left_out_table_fails(entry):
    with pytest.raises(CheckError):
        cc.recorded({NAME: {}, "hold_rising fall_constraint": entry}, {KEY: curved()})


def test_a_left_out_table_of_no_known_kind_fails():
    entry = {"index": [list(SUB), list(SIGMA_AXIS)], "values": np.zeros((4, 3)).tolist()}
    with pytest.raises(CheckError, match="names no table kind"):
        cc.recorded({NAME: {}, "setup_falling rise_constraint": entry}, {KEY: curved()})


@pytest.mark.parametrize("name, key", [
    ("setup_rising rise_constraint", ("D", "CLK", "setup_rising", "rise_constraint", None)),
    ("hold_rising fall_constraint", ("D", "CLK", "hold_rising", "fall_constraint", None)),
    ("min_pulse_width fall_constraint when D", ("CLK", "CLK", "min_pulse_width", "fall_constraint", "D")),
    ("min_pulse_width rise_constraint when !D", ("CLK", "CLK", "min_pulse_width", "rise_constraint", "!D"))])
def test_key_of_a_record_name_and_back(name, key):
    assert cc.key_of(name) == key
    assert cc.record_name(key) == name


@pytest.mark.parametrize("name", ["", "setup_rising", "setup_falling rise_constraint",
                                  "recovery_rising rise_constraint", "setup_rising rise_constraint when D",
                                  "min_pulse_width rise_constraint", "min_pulse_width rise_constraint if D",
                                  "min_pulse_width rise_constraint when"])
def test_key_of_a_garbled_name_fails(name):
    with pytest.raises(CheckError, match="names no table kind"):
        cc.key_of(name)


@pytest.mark.parametrize("name, table", [
    ("setup_rising nonsense", tables.Table(VARIABLES, (SUB, SIGMA_AXIS), np.zeros((4, 3)))),
    ("min_pulse_width nonsense when D", tables.Table((cc.DATA_SLEW,), (SUB,), np.zeros(4)))],
    ids=["setup", "pulse"])
def test_a_name_of_no_constraint_has_no_search(name, table):
    # key_of reads the kind only; the search refuses the constraint before any deck
    with pytest.raises(CheckError, match="no trial"):
        cc.searches(cc.key_of(name), table)


# VERDICT ON TABLES LEFT OUT

def left(passing: float, table: str = "D hold_rising fall_constraint") -> cc.Point:
    p = point(passing, table)
    p.left_out = True
    return p


def test_a_left_out_table_within_at_every_point_is_named():
    found = [point(0.5), left(0.3), left(-1.2), left(1.899, "CLK min_pulse_width rise_constraint when D")]
    for order in (found, found[::-1]):
        assert cc.verdict(order, 2.0)["left_out_within"] == ["CLK min_pulse_width rise_constraint when D",
                                                             "D hold_rising fall_constraint"]


@pytest.mark.parametrize("miss", [2.0, -1.9, 3.5], ids=["passing-end-on-bound", "failing-end-on-bound", "far"])
def test_a_left_out_table_that_misses_at_one_point_is_not_named(miss):
    found = [point(0.5), left(0.3), left(miss)]
    for order in (found, found[::-1]):
        assert cc.verdict(order, 2.0)["left_out_within"] == []


def test_a_left_out_point_never_decides_pass_or_worst():
    kept, out = point(0.5), left(-3.0)
    for order in ([kept, out], [out, kept]):
        v = cc.verdict(order, 2.0)
        assert v["pass"] and v["worst"] is kept and v["points"] == v["within"] == 1
    kept, out = point(2.5), left(0.1)
    for order in ([kept, out], [out, kept]):
        v = cc.verdict(order, 2.0)
        assert not v["pass"] and v["worst"] is kept and v["within"] == 0


def test_only_left_out_points_fail():
    with pytest.raises(CheckError, match="no check points of a written table"):
        cc.verdict([left(0.1), left(0.2)], 2.0)


# INPUTS

def test_missing_liberty_fails(cfg):
    with pytest.raises(CheckError, match="missing"):
        cc.corner(cfg, "nokit", "tt_25c", CELL, {})


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(SAMPLE.read_text()[:5000])
    with pytest.raises(CheckError, match="does not parse"):
        tables.parse(path)


def test_unknown_cell_fails():
    with pytest.raises(CheckError, match="0 cells named nokit"):
        tables.constraints(tables.parse(SAMPLE), "nokit", str(SAMPLE))


def test_table_on_other_variables_fails():
    wrong = tables.Table(("input_net_transition", "total_output_net_capacitance"), (SUB, SUB),
                         np.zeros((4, 4)))
    with pytest.raises(CheckError, match="not a D-to-CLK table"):
        cc.searches(("D", "CLK", "setup_rising", "rise_constraint", None), wrong)


def test_sample_tables_are_all_planned():
    written = tables.constraints(tables.parse(SAMPLE), CELL, str(SAMPLE))
    assert {key[2] for key in written} == {"setup_rising", "hold_rising", "min_pulse_width"}
    assert len(written) == 8
    record = {cc.record_name(key): {"searched": []} for key in written}
    planned = cc.planned(written, record)
    assert {p.table for _, p in planned} == {cc._name(key) for key in written}


# SECOND SIMULATION

def test_searched_point_against_two_trials(cfg, tmp_path, local_build):
    """Setup of a falling D at D slew 10 ps and clock slew 160 ps: the check's search, then a
    trial just above its value must pass and one 0.3 ps below must fail. The two slews differ
    a lot here, so a swap of the axes would search another point."""
    written = tables.constraints(tables.parse(SAMPLE), CELL, str(SAMPLE))
    key = ("D", "CLK", "setup_rising", "fall_constraint", None)
    at = (10.0, 160.0)
    c = netlist.prepare(cfg, CELL, "tt_25c", tmp_path)
    load = 1.44
    searched = cc.searches(key, written[key])(c, cfg, at, written[key].at(*at), 2.0, load).x
    kind = constraint.KINDS[1]
    assert (kind.timing_type, kind.constraint) == key[2:4]
    reference = constraint.trial(c, cfg, kind, 10.0, 160.0, cfg["characterise"]["long_offset_ps"],
                                 None, load)["tcq_ps"]
    assert constraint.trial(c, cfg, kind, 10.0, 160.0, searched, reference, load)["pass"]
    assert not constraint.trial(c, cfg, kind, 10.0, 160.0, searched - 0.3, reference, load)["pass"]
