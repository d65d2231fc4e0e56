import math

import pytest

from udalshift.cell import constraint, growth, pulse
from udalshift.cell.characterise import first_index
from udalshift.errors import KitError

KIT = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
SUB = (5.0, 20.0, 80.0, 320.0)


def config(sub=SUB) -> dict:
    return {"characterise": {"constraint_slews_ps": list(sub)}}


# FIRST INDEX

def test_first_index_is_the_sub_grid_on_each_axis():
    setup = constraint.KINDS[0]
    assert first_index(config(), list(KIT), setup) == (SUB, SUB)
    assert first_index(config(), list(KIT), pulse.PULSES[0]) == (SUB,)


def test_sub_grid_off_the_kit_index_fails():
    with pytest.raises(KitError, match="not a sub-grid"):
        first_index(config(sub=(5.0, 30.0)), list(KIT), constraint.KINDS[0])


# ONE ROUND

def test_split_takes_the_kit_point_inside_the_interval():
    assert growth.split(SUB, KIT, 9.0) == 10.0
    assert growth.split(SUB, KIT, 226.0) == 160.0


def test_split_takes_the_log_midpoint_where_the_kit_has_no_point_left():
    assert growth.split((5.0, 20.0, 80.0, 160.0, 320.0), KIT, 226.0) == pytest.approx(math.sqrt(160 * 320))


def test_split_of_a_point_on_or_outside_the_index_fails():
    for x in (20.0, 4.0, 321.0):
        with pytest.raises(KitError, match="no interval to grow"):
            growth.split(SUB, KIT, x)


def test_grow_splits_each_axis_at_the_missed_point_only():
    grown = growth.grow((SUB, SUB), (KIT, KIT), [(10.0, 226.0)])
    assert grown == ((5.0, 10.0, 20.0, 80.0, 320.0), (5.0, 20.0, 80.0, 160.0, 320.0))


def test_two_misses_in_one_interval_split_it_once():
    assert growth.grow((SUB,), (KIT,), [(9.0,), (11.0,)]) == ((5.0, 10.0, 20.0, 80.0, 320.0),)


# THE ROUNDS, ON FAKE TABLES

class Fake:
    """A check that misses at every point inside the intervals given, each a (low, high) pair on
    one axis, until the index holds a slew inside it."""

    def __init__(self, misses: dict):
        self.misses, self.filled, self.rounds = misses, [], 0

    def fill(self, todo):
        self.filled.append(dict(todo))

    def check(self, todo):
        self.rounds += 1
        out = {}
        for table, index in todo.items():
            axis = index[0]
            points = [math.sqrt(a * b) for a, b in zip(axis, axis[1:])]
            out[table] = []
            for x in points:
                missed = [lo < x < hi and not any(lo < v < hi for v in axis)
                          for lo, hi in self.misses.get(table, [])]
                error = 3.0 if any(missed) else 0.5
                out[table].append(((x,), error, error <= 2.0))
        return out


def test_a_table_missing_in_one_interval_grows_that_interval_only():
    fake = Fake({"a": [(20.0, 80.0)]})
    done = growth.run({"a": (SUB,), "b": (SUB,)}, {"a": (KIT,), "b": (KIT,)}, fake.fill, fake.check, 3)
    assert done["a"].index == ((5.0, 20.0, 40.0, 80.0, 320.0),)
    assert done["a"].rounds == 1 and not done["a"].left_out
    assert done["b"].index == (SUB,) and done["b"].rounds == 0
    # only the grown table is filled and checked again
    assert fake.filled[1] == {"a": ((5.0, 20.0, 40.0, 80.0, 320.0),)}


def test_a_table_missing_twice_in_its_last_interval_grows_by_the_midpoint():
    # the check point of [80, 320] misses, then that of [160, 320]
    fake = Fake({"a": [(100.0, 320.0), (200.0, 320.0)]})
    done = growth.run({"a": (SUB,)}, {"a": (KIT,)}, fake.fill, fake.check, 3)
    middle = math.sqrt(160.0 * 320.0)
    assert done["a"].index == ((5.0, 20.0, 80.0, 160.0, middle, 320.0),)
    assert done["a"].rounds == 2 and not done["a"].left_out


def test_a_table_missing_after_the_stated_count_is_left_out_with_its_misses():
    # the check points at 160, 226.3 and 269.1 ps miss in turn
    fake = Fake({"a": [(150.0, 320.0), (200.0, 320.0), (250.0, 320.0)]})
    done = growth.run({"a": (SUB,)}, {"a": (KIT,)}, fake.fill, fake.check, 2)
    assert done["a"].left_out and done["a"].rounds == 2
    assert [at[0] for at, _, _ in done["a"].missed] == [pytest.approx(math.sqrt(math.sqrt(160 * 320) * 320))]
    assert fake.rounds == 3


@pytest.mark.parametrize("rounds, left_out", [(1, False), (0, True)])
def test_the_count_at_and_just_past_its_limit(rounds, left_out):
    # one growth is needed: a count of 1 passes, a count of 0 leaves the table out
    fake = Fake({"a": [(20.0, 80.0)]})
    done = growth.run({"a": (SUB,)}, {"a": (KIT,)}, fake.fill, fake.check, rounds)
    assert done["a"].left_out is left_out


@pytest.mark.parametrize("rounds", [-1, 1.5, True, "3"])
def test_a_count_that_is_no_whole_number_of_at_least_0_fails(rounds):
    fake = Fake({})
    with pytest.raises(KitError, match="growth rounds"):
        growth.run({"a": (SUB,)}, {"a": (KIT,)}, fake.fill, fake.check, rounds)


def test_a_check_that_gives_no_point_fails():
    with pytest.raises(KitError, match="gave no point"):
        growth.run({"a": (SUB,)}, {"a": (KIT,)}, lambda todo: None, lambda todo: {"a": []}, 3)


def test_the_worst_miss_comes_first_whatever_the_order():
    for errors in ((3.0, -5.0), (-5.0, 3.0)):
        def check(todo, errors=errors):
            return {"a": [((9.0,), errors[0], False), ((30.0,), errors[1], False)]}
        done = growth.run({"a": (SUB,)}, {"a": (KIT,)}, lambda todo: None, check, 0)
        assert done["a"].missed[0][1] == -5.0


# THE TABLE AS WRITTEN, WHICH THE CHECK IN make lib READS

def test_written_values_follow_the_index_on_each_axis_at_four_decimals():
    from udalshift.cell import boundary
    from udalshift.cell.characterise import written
    index = ((5.0, 20.0, 80.0), (5.0, 320.0))
    found = {(d, c): boundary.Found(d + c / 1000 + 0.000049, 3) for d in index[0] for c in index[1]}
    values = written(found, index)
    assert values.shape == (3, 2)
    assert values[2].tolist() == [80.005, 80.32]        # D slew down the rows, clock slew across
    assert written({(s,): boundary.Found(s / 3, 3) for s in (5.0, 20.0)}, ((5.0, 20.0),)).tolist() == [
        1.6667, 6.6667]
