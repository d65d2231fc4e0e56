import re

import pytest

from udalshift.cell import constraint
from udalshift.cell.netlist import Corner
from udalshift.errors import SimulationError

from fakes import capture_run

SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL = constraint.KINDS
VDD = 0.7

GOOD_FALL = {"before": 0.7, "judged": 0.01, "vmax": 0.02, "vmin": 0.0, "final": 0.0,
             "clock_to_out": 4e-11}
GOOD_RISE = {"before": 0.0, "judged": 0.69, "vmax": 0.7, "vmin": 0.6, "final": 0.7,
             "clock_to_out": 4e-11}


@pytest.fixture
def corner(cell, models, osdi):
    return Corner("tt_25c", 25.0, VDD, False, cell, models, models, osdi, [])


def _params(deck: str) -> dict:
    return {name: float(value.replace("e-12", "")) for name, value in
            re.findall(r"^\.param (tc0|td50)=(\S+)", deck, re.M)}


# TIMING

@pytest.mark.parametrize("kind, sign", [(SETUP_RISE, -1), (HOLD_FALL, +1)])
def test_data_edge_side_and_judging_time(monkeypatch, cfg, corner, kind, sign):
    decks = capture_run(monkeypatch, GOOD_FALL)
    constraint.trial(corner, cfg, kind, 20.0, 40.0, 12.0, 50.0, 1.44)
    params = _params(decks[0])
    clock_mid = params["tc0"] + 40.0 / 0.8 / 2

    # setup: D 12 ps before the clock; hold: 12 ps after
    assert params["td50"] - clock_mid == pytest.approx(sign * 12.0)

    # 1.1 x 50 ps after the clock's 50% point
    judged = re.search(r"meas tran judged find v\(QN\) at=(\S+)e-12", decks[0]).group(1)
    assert float(judged) - clock_mid == pytest.approx(55.0, abs=1e-4)


def test_reference_is_judged_late(monkeypatch, cfg, corner):
    decks = capture_run(monkeypatch, GOOD_FALL)
    constraint.trial(corner, cfg, SETUP_RISE, 20.0, 40.0, 300.0, None, 1.44)
    clock_mid = _params(decks[0])["tc0"] + 25.0
    judged = re.search(r"meas tran judged find v\(QN\) at=(\S+)e-12", decks[0]).group(1)
    assert float(judged) - clock_mid == pytest.approx(500.0, abs=1e-4)


# VERDICT THROUGH A TRIAL

@pytest.mark.parametrize("judged, ok", [(0.349, True), (0.351, False)])
def test_output_just_either_side_of_half_swing(monkeypatch, cfg, corner, judged, ok):
    capture_run(monkeypatch, dict(GOOD_FALL, judged=judged, vmax=judged))
    assert constraint.trial(corner, cfg, SETUP_RISE, 20.0, 20.0, 10.0, 50.0, 1.44)["pass"] is ok


def test_rising_output_is_read_the_other_way(monkeypatch, cfg, corner):
    capture_run(monkeypatch, GOOD_RISE)
    assert constraint.trial(corner, cfg, SETUP_FALL, 20.0, 20.0, 10.0, 50.0, 1.44)["pass"] is True
    capture_run(monkeypatch, GOOD_FALL)     # a falling output where a rise is due
    with pytest.raises(SimulationError, match="initial state"):
        constraint.trial(corner, cfg, SETUP_FALL, 20.0, 20.0, 10.0, 50.0, 1.44)


@pytest.mark.parametrize("name", ["before", "judged", "vmax", "vmin", "final"])
def test_missing_voltage_fails(monkeypatch, cfg, corner, name):
    capture_run(monkeypatch, {k: x for k, x in GOOD_FALL.items() if k != name})
    with pytest.raises(SimulationError, match=f"measurement {name} is missing"):
        constraint.trial(corner, cfg, SETUP_RISE, 20.0, 20.0, 10.0, 50.0, 1.44)


# JUDGE AT EACH LEVEL

FALL = {"before": 0.7, "judged": 0.0, "vmax": 0.0, "vmin": 0.0, "final": 0.0}
RISE = {"before": 0.0, "judged": 0.7, "vmax": 0.7, "vmin": 0.7, "final": 0.7}


@pytest.mark.parametrize("out_edge, base, name, level, ok", [
    # falling output: below 0.35 V at the judging time and after it, below 0.07 V at the end
    ("fall", FALL, "judged", 0.349, True),
    ("fall", FALL, "judged", 0.351, False),
    ("fall", FALL, "vmax", 0.349, True),
    ("fall", FALL, "vmax", 0.351, False),
    ("fall", FALL, "final", 0.069, True),
    ("fall", FALL, "final", 0.071, False),
    ("fall", FALL, "before", 0.631, True),
    # rising output: above 0.35 V at the judging time and after it, above 0.63 V at the end
    ("rise", RISE, "judged", 0.351, True),
    ("rise", RISE, "judged", 0.349, False),
    ("rise", RISE, "vmin", 0.351, True),
    ("rise", RISE, "vmin", 0.349, False),
    ("rise", RISE, "final", 0.631, True),
    ("rise", RISE, "final", 0.629, False),
    ("rise", RISE, "before", 0.069, True),
])
def test_judge_either_side_of_each_level(out_edge, base, name, level, ok):
    got = constraint.judge(dict(base, **{name: level}, clock_to_out=4e-11), VDD, out_edge, "case")
    assert got["pass"] is ok
    assert got["tcq_ps"] == pytest.approx(40.0)


@pytest.mark.parametrize("out_edge, base, before", [
    ("fall", FALL, 0.629),      # off the high rail
    ("fall", FALL, 0.0),        # on the wrong rail
    ("rise", RISE, 0.071),
    ("rise", RISE, 0.7),
])
def test_judge_from_a_wrong_first_state_fails(out_edge, base, before):
    with pytest.raises(SimulationError, match="case: the flop did not hold its initial state"):
        constraint.judge(dict(base, before=before), VDD, out_edge, "case")


# REFERENCE

def test_failing_reference_stops_the_point(monkeypatch, cfg, corner):
    decks = capture_run(monkeypatch, dict(GOOD_FALL, judged=0.6, vmax=0.6, final=0.6))
    with pytest.raises(SimulationError, match="does not work at the long offset 300.0 ps"):
        constraint.point(corner, cfg, SETUP_RISE, 20.0, 20.0, 0.0, 20.0, 1.44)
    assert len(decks) == 1


def test_reference_without_clock_to_output_stops_the_point(monkeypatch, cfg, corner):
    values = {k: x for k, x in GOOD_FALL.items() if k != "clock_to_out"}
    decks = capture_run(monkeypatch, values, failed=["clock_to_out"])
    with pytest.raises(SimulationError, match="does not work at the long offset"):
        constraint.point(corner, cfg, SETUP_RISE, 20.0, 20.0, 0.0, 20.0, 1.44)
    assert len(decks) == 1
