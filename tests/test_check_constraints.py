from pathlib import Path

import numpy as np
import pytest

from udalshift import kit
from udalshift.cell import boundary, constraint, netlist, offgrid
from udalshift.check import CheckError
from udalshift.check import constraints as cc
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
