"""A constraint trial's timing and judging: the data edge on the right side of the clock, the
judging time at (1 + pushout) times the reference delay, and the output read the right way."""

import re

import pytest

from udalshift import spice
from udalshift.cell import constraint
from udalshift.cell.netlist import Corner

SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL = constraint.KINDS


def _params(deck: str) -> dict:
    return {k: float(v.replace("e-12", "")) for k, v in
            re.findall(r"^\.param (tc0|td50)=(\S+)", deck, re.M)}


def _capture(monkeypatch, values):
    seen = {}

    def run(deck, files, osdi, may_fail=(), expect=()):
        seen["deck"] = deck
        return {"values": values, "failed": []}
    monkeypatch.setattr(spice, "run", run)
    return seen


@pytest.fixture
def corner(cell, models, osdi):
    return Corner("tt_25c", 25.0, 0.7, False, cell, models, models, osdi, [])


GOOD_FALL = {"before": 0.7, "judged": 0.01, "vmax": 0.02, "vmin": 0.0, "final": 0.0,
             "clock_to_out": 4e-11}


@pytest.mark.parametrize("kind, sign", [(SETUP_RISE, -1), (HOLD_FALL, +1)])
def test_data_edge_side_and_judging_time(monkeypatch, cfg, corner, kind, sign):
    seen = _capture(monkeypatch, GOOD_FALL)
    constraint.trial(corner, cfg, kind, 20.0, 40.0, 12.0, 50.0, 1.44)
    p = _params(seen["deck"])
    tc = p["tc0"] + 40.0 / 0.8 / 2                  # the clock's 50% point
    # setup: D 12 ps before the clock; hold: 12 ps after
    assert p["td50"] - tc == pytest.approx(sign * 12.0)
    judged = re.search(r"meas tran judged find v\(QN\) at=(\S+)e-12", seen["deck"]).group(1)
    assert float(judged) - tc == pytest.approx((1 + cfg["characterise"]["pushout"]) * 50.0)


@pytest.mark.parametrize("judged, ok", [(0.349, True), (0.351, False)])
def test_output_just_either_side_of_half_swing(monkeypatch, cfg, corner, judged, ok):
    _capture(monkeypatch, dict(GOOD_FALL, judged=judged, vmax=judged))
    assert constraint.trial(corner, cfg, SETUP_RISE, 20.0, 20.0, 10.0, 50.0, 1.44)["pass"] is ok


def test_rising_output_is_read_the_other_way(monkeypatch, cfg, corner):
    rising = {"before": 0.0, "judged": 0.69, "vmax": 0.7, "vmin": 0.6, "final": 0.7,
              "clock_to_out": 4e-11}
    _capture(monkeypatch, rising)
    assert constraint.trial(corner, cfg, SETUP_FALL, 20.0, 20.0, 10.0, 50.0, 1.44)["pass"] is True
    _capture(monkeypatch, GOOD_FALL)     # a falling output where a rise is due
    with pytest.raises(spice.SimulationError, match="initial state"):
        constraint.trial(corner, cfg, SETUP_FALL, 20.0, 20.0, 10.0, 50.0, 1.44)
