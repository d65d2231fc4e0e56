"""The clock pulse's shape and the judging of a pulse trial."""

import pytest

from udalshift import spice
from udalshift.cell import pulse
from udalshift.cell.netlist import Corner


def test_wide_pulse_has_full_ramps():
    t1, t2, t3, t4, h = pulse.shape(100.0, 40.0)       # ramp 50 ps
    assert h == 1.0
    assert (t1, t2, t3, t4) == pytest.approx((475.0, 525.0, 575.0, 625.0))
    # 50% points 100 ps apart
    assert ((t3 + t4) / 2 - (t1 + t2) / 2) == pytest.approx(100.0)


def test_narrow_pulse_is_a_triangle_of_the_same_width():
    t1, t2, t3, t4, h = pulse.shape(20.0, 40.0)        # narrower than the 50 ps ramp
    assert h == pytest.approx(0.5 + 20.0 / 100.0)
    # the rising ramp crosses 50% at 500 ps and the falling one at 520 ps
    slope = 1 / 50.0
    assert t1 + 0.5 / slope == pytest.approx(500.0)
    assert t4 - 0.5 / slope == pytest.approx(520.0)
    assert t3 > t2                                      # the deck's times keep increasing


def test_no_width_is_no_pulse(cfg):
    assert pulse.trial(None, cfg, pulse.PULSES[0], 5.0, 0.0, None, 1.44)["pass"] is False


def _fake(values):
    def run(deck, files, osdi, may_fail=(), expect=()):
        return {"values": values, "failed": []}
    return run


@pytest.mark.parametrize("judged, vmax, final, ok", [
    (0.01, 0.02, 0.001, True),       # stored 1 in time: the output is low and stays low
    (0.40, 0.41, 0.001, False),      # too late at the judging time
    (0.01, 0.50, 0.001, False),      # a glitch back above 50% after the judging time
    (0.01, 0.02, 0.200, False),      # not at the rail at the end
])
def test_trial_judges_the_output(monkeypatch, cfg, cell, models, osdi, judged, vmax, final, ok):
    c = Corner("tt_25c", 25.0, 0.7, False, cell, models, models, osdi, [])
    monkeypatch.setattr(spice, "run", _fake({"before": 0.7, "judged": judged, "vmax": vmax,
                                             "vmin": 0.0, "final": final, "clock_to_out": 4e-11}))
    p = pulse.Pulse("rise_constraint", "D", 1)
    assert pulse.trial(c, cfg, p, 5.0, 30.0, 40.0, 1.44)["pass"] is ok


def test_trial_from_a_wrong_first_state_fails(monkeypatch, cfg, cell, models, osdi):
    c = Corner("tt_25c", 25.0, 0.7, False, cell, models, models, osdi, [])
    monkeypatch.setattr(spice, "run", _fake({"before": 0.0, "judged": 0.0, "vmax": 0.0,
                                             "vmin": 0.0, "final": 0.0, "clock_to_out": 4e-11}))
    with pytest.raises(spice.SimulationError, match="initial state"):
        pulse.trial(c, cfg, pulse.Pulse("rise_constraint", "D", 1), 5.0, 30.0, 40.0, 1.44)
