import re

import pytest

from udalshift.cell import pulse
from udalshift.cell.netlist import Corner
from udalshift.errors import SimulationError

from fakes import capture_run

HIGH_D = pulse.Pulse("rise_constraint", "D", 1)
LOW_D = pulse.Pulse("fall_constraint", "D", 1)

STORED_ONE = {"before": 0.7, "judged": 0.01, "vmax": 0.02, "vmin": 0.0, "final": 0.001,
              "clock_to_out": 4e-11}


@pytest.fixture
def corner(cell, models, osdi):
    return Corner("tt_25c", 25.0, 0.7, False, cell, models, models, osdi, [])


def _judged(deck: str) -> float:
    return float(re.search(r"^meas tran judged find v\(QN\) at=(\S+)e-12$", deck, re.M).group(1))


def _width(deck: str) -> float:
    return float(re.search(r"clock pulse (\S+)e-12 s wide", deck).group(1))


# SHAPE

def test_wide_pulse_has_full_ramps():
    t1, t2, t3, t4, peak = pulse.shape(100.0, 40.0)       # ramp 50 ps
    assert peak == 1.0
    assert (t1, t2, t3, t4) == pytest.approx((475.0, 525.0, 575.0, 625.0))

    # 50% points 100 ps apart
    assert ((t3 + t4) / 2 - (t1 + t2) / 2) == pytest.approx(100.0)


def test_narrow_pulse_is_a_triangle_of_the_same_width():
    t1, t2, t3, t4, peak = pulse.shape(20.0, 40.0)        # narrower than the 50 ps ramp
    assert peak == pytest.approx(0.5 + 20.0 / 100.0)

    # the rising ramp crosses 50% at 500 ps and the falling one at 520 ps
    slope = 1 / 50.0
    assert t1 + 0.5 / slope == pytest.approx(500.0)
    assert t4 - 0.5 / slope == pytest.approx(520.0)
    assert t3 > t2                                         # the deck's times keep increasing


# JUDGING TIME

@pytest.mark.parametrize("p, width, tcq, storing_edge, wait", [
    (HIGH_D, 30.0, 40.0, 500.0, 44.0),          # a high pulse stores D at its leading edge
    (HIGH_D, 60.0, 25.0, 500.0, 27.5),
    (LOW_D, 30.0, 40.0, 530.0, 44.0),           # a low pulse at its trailing edge
    (LOW_D, 60.0, 25.0, 560.0, 27.5),
    (HIGH_D, 30.0, None, 500.0, 500.0),         # the reference trial
    (LOW_D, 30.0, None, 530.0, 500.0),
], ids=["high-40", "high-25", "low-40", "low-25", "high-reference", "low-reference"])
def test_judged_after_the_storing_edge(monkeypatch, cfg, corner, p, width, tcq, storing_edge, wait):
    decks = capture_run(monkeypatch, STORED_ONE)
    pulse.trial(corner, cfg, p, 5.0, width, tcq, 1.44)
    assert _judged(decks[0]) - storing_edge == pytest.approx(wait, abs=1e-4)


# VERDICT

@pytest.mark.parametrize("judged, vmax, final, ok", [
    (0.01, 0.02, 0.001, True),       # stored 1 in time: the output is low and stays low
    (0.40, 0.41, 0.001, False),      # too late at the judging time
    (0.01, 0.50, 0.001, False),      # a glitch back above 50% after the judging time
    (0.01, 0.02, 0.200, False),      # not at the rail at the end
])
def test_trial_judges_the_output(monkeypatch, cfg, corner, judged, vmax, final, ok):
    capture_run(monkeypatch, dict(STORED_ONE, judged=judged, vmax=vmax, final=final))
    assert pulse.trial(corner, cfg, HIGH_D, 5.0, 30.0, 40.0, 1.44)["pass"] is ok


def test_trial_from_a_wrong_first_state_fails(monkeypatch, cfg, corner):
    capture_run(monkeypatch, dict(STORED_ONE, before=0.0))
    with pytest.raises(SimulationError, match="initial state"):
        pulse.trial(corner, cfg, HIGH_D, 5.0, 30.0, 40.0, 1.44)


@pytest.mark.parametrize("name", ["before", "judged", "vmax", "vmin", "final"])
def test_missing_voltage_fails(monkeypatch, cfg, corner, name):
    capture_run(monkeypatch, {k: x for k, x in STORED_ONE.items() if k != name})
    with pytest.raises(SimulationError, match=f"measurement {name} is missing"):
        pulse.trial(corner, cfg, HIGH_D, 5.0, 30.0, 40.0, 1.44)


# NO PULSE

def test_search_that_reaches_no_width_stops(monkeypatch, cfg, corner):
    decks = capture_run(monkeypatch, STORED_ONE)      # every width passes
    with pytest.raises(SimulationError,
                       match=r"DFFHQNx2_ASAP7_75t_L tt_25c pulse rise_constraint when D at slew "
                             r"5\.0 ps: the search reached a width of -?\d"):
        pulse.point(corner, cfg, HIGH_D, 5.0, 30.0, 20.0, 1.44)
    widths = [_width(deck) for deck in decks]
    assert len(widths) > 2                         # the reference and some search trials ran
    assert min(widths) > 0


@pytest.mark.parametrize("width", [0.0, -0.1])
def test_trial_at_no_width_runs_no_deck(monkeypatch, cfg, corner, width):
    decks = capture_run(monkeypatch, STORED_ONE)
    with pytest.raises(SimulationError,
                       match=r"DFFHQNx2_ASAP7_75t_L tt_25c pulse rise_constraint when D at slew 5\.0 ps"):
        pulse.trial(corner, cfg, HIGH_D, 5.0, width, 40.0, 1.44)
    assert decks == []


# REFERENCE

def test_failing_reference_stops_the_point(monkeypatch, cfg, corner):
    decks = capture_run(monkeypatch, dict(STORED_ONE, judged=0.6, vmax=0.6, final=0.6))
    with pytest.raises(SimulationError, match="does not work after a 306.25 ps pulse"):
        pulse.point(corner, cfg, HIGH_D, 5.0, 30.0, 20.0, 1.44)
    assert len(decks) == 1


def test_reference_without_clock_to_output_stops_the_point(monkeypatch, cfg, corner):
    values = {k: x for k, x in STORED_ONE.items() if k != "clock_to_out"}
    decks = capture_run(monkeypatch, values, failed=["clock_to_out"])
    with pytest.raises(SimulationError, match="does not work"):
        pulse.point(corner, cfg, HIGH_D, 5.0, 30.0, 20.0, 1.44)
    assert len(decks) == 1
