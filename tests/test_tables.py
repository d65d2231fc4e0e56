import numpy as np
import pytest

from test_liberty_reader import garbled_pulse_width

from udalshift.errors import CheckError
from udalshift.liberty import tables

# every entry differs, and no row or column is a straight line
TABLE = tables.Table(("constrained_pin_transition", "related_pin_transition"),
                     ((5.0, 20.0, 80.0), (1.0, 4.0, 16.0)),
                     np.array([[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [6.0, 11.0, 19.0]]))


def test_off_the_grid_in_both_axes_and_in_the_last_interval():
    # x = 65 is 3/4 of [20, 80], y = 7 is 1/4 of [4, 16]:
    # 1/4*3/4*7 + 1/4*1/4*5 + 3/4*3/4*11 + 3/4*1/4*19 = 1.3125 + 0.3125 + 6.1875 + 3.5625
    assert TABLE.at(65.0, 7.0) == pytest.approx(11.375, abs=1e-12)


def test_off_the_grid_in_the_first_interval():
    # x = 8 is 1/5 of [5, 20], y = 2.5 is 1/2 of [1, 4]: 4/5*(1 + 2)/2 + 1/5*(3 + 7)/2
    assert TABLE.at(8.0, 2.5) == pytest.approx(2.2, abs=1e-12)


def test_axes_are_not_swapped():
    # (20, 16) is the entry 5; (16, 20) lies outside the second index
    assert TABLE.at(20.0, 16.0) == 5.0
    with pytest.raises(CheckError, match="outside"):
        TABLE.at(16.0, 20.0)


def test_grid_points_and_the_far_corner():
    assert TABLE.at(5.0, 1.0) == 1.0
    assert TABLE.at(80.0, 16.0) == 19.0


def test_one_axis():
    pulse = tables.Table(("constrained_pin_transition",), ((5.0, 20.0, 80.0, 320.0),),
                         np.array([15.0, 17.0, 30.0, 62.0]))
    # 200 is half of [80, 320]
    assert pulse.at(200.0) == pytest.approx(46.0, abs=1e-12)


@pytest.mark.parametrize("x", [4.99, 80.01])
def test_no_extrapolation(x):
    with pytest.raises(CheckError, match="outside"):
        TABLE.at(x, 2.0)


@pytest.mark.parametrize("index, values, message", [
    (((5.0, 20.0), (1.0, 4.0)), np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]), "does not fit"),
    (((20.0, 5.0), (1.0, 4.0)), np.array([[1.0, 2.0], [3.0, 4.0]]), "not increasing"),
    (((5.0, 20.0), (1.0, 4.0)), np.array([[1.0, np.nan], [3.0, 4.0]]), "not finite"),
])
def test_garbled_table_fails(index, values, message):
    with pytest.raises(CheckError, match=message):
        tables.Table(("a", "b"), index, values)


def test_log_midpoint():
    assert tables.log_midpoint(5.0, 20.0) == pytest.approx(10.0)
    with pytest.raises(CheckError):
        tables.log_midpoint(0.0, 20.0)


def test_garbled_liberty_fails_at_its_line(tmp_path):
    line = garbled_pulse_width(tmp_path / "garbled.lib")
    with pytest.raises(CheckError, match=f"garbled.lib does not parse at line {line}, '1.2x3'"):
        tables.parse(tmp_path / "garbled.lib")
    with pytest.raises(CheckError, match="nokit.lib is missing"):
        tables.parse(tmp_path / "nokit.lib")
