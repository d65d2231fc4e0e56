from __future__ import annotations

from dataclasses import dataclass

import dataclasses

from .. import spice
from ..errors import SimulationError
from . import boundary
from .constraint import judge, margin
from .netlist import Corner, deck_values


@dataclass(frozen=True)
class Pulse:
    constraint: str       # rise_constraint: the high pulse; fall_constraint: the low pulse
    when: str             # D or !D
    d_new: int

    @property
    def high(self) -> bool:
        return self.constraint == "rise_constraint"

    @property
    def table(self) -> str:
        return f"min_pulse_width {self.constraint} when {self.when}"


PULSES = tuple(Pulse(constraint, when, d_new) for constraint in ("rise_constraint", "fall_constraint")
               for when, d_new in (("D", 1), ("!D", 0)))
T_EDGE = 500.0        # the pulse's first 50% point (ps), long after D's edge at 250 ps

# a table's first point from 30 ps, stepping out by 20 ps; the others around the value their
# neighbours give, by 5 ps (ps)
FIRST_WIDTH_PS = 30.0
FIRST_STEP_PS = 20.0
NEXT_STEP_PS = 5.0


def shape(width: float, slew: float) -> tuple[float, float, float, float, float]:
    """Corner times t1..t4 (ps) of the pulse and its peak as a share of the swing. A pulse narrower
    than a full ramp of slew/0.8 is cut to a triangle of the same 50% width."""
    ramp = slew / 0.8
    peak = min(1.0, 0.5 + width / (2 * ramp))
    t1, t4 = T_EDGE - ramp / 2, T_EDGE + width + ramp / 2
    t2 = t1 + peak * ramp
    t3 = max(t4 - peak * ramp, t2 + 0.01)
    return t1, t2, t3, t4, peak


def trial(c: Corner, cfg: dict, p: Pulse, slew: float, width: float, tcq_ps: float | None,
          cload_ff: float) -> dict:
    # Stop at a width of 0 ps or less. There is no pulse to simulate there, and both ends of the
    # search's bracket must come from a run.
    if width <= 0:
        raise SimulationError(
            f"{c.cell.name} {c.name} pulse {p.constraint} when {p.when} at slew {slew} ps: the search "
            f"reached a width of {width:.3f} ps and has no failing width above 0 ps")

    # pulse shape and times
    t1, t2, t3, t4, peak = shape(width, slew)
    rest = 0 if p.high else 1

    # A low pulse opens the master, so D is stored at its trailing rising edge. The output must
    # settle within (1 + pushout) times the long-pulse clock-to-QN, so that a pulse after which the
    # slave only barely regenerates fails.
    t_edge = T_EDGE if p.high else T_EDGE + width
    wait = 500.0 if tcq_ps is None else (1 + cfg["characterise"]["pushout"]) * tcq_ps
    t_judge = t_edge + wait
    t_end = max(t_judge, t4) + 200.0

    # fill and run
    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(
        clock="CLK", data="D", out="QN", pulse="high" if p.high else "low",
        width=f"{width:.4f}e-12", d_new=p.d_new, d_old=1 - p.d_new, clk_rest=rest,
        peak=f"{(peak if p.high else 1 - peak):.6f}",
        t1=f"{t1:.4f}p", t2=f"{t2:.4f}p", t3=f"{t3:.4f}p", t4=f"{t4:.4f}p",
        cload=f"{cload_ff}e-15", t_before=f"{t1:.4f}e-12", t_edge=f"{t_edge - slew:.4f}e-12",
        t_judge=f"{t_judge:.4f}e-12", t_end=f"{t_end:.4f}e-12", tstop=f"{t_end + 10:.4f}e-12",
        out_edge="fall" if p.d_new else "rise")
    res = spice.run(spice.fill(spice.template("pulse_width"), values), c.files, c.osdi,
                    may_fail=["clock_to_out"],
                    expect=["before", "judged", "vmax", "vmin", "final", "clock_to_out"])
    return judge(res["values"], c.vdd, "fall" if p.d_new else "rise",
                 f"{c.cell.name} {c.name} pulse {p.constraint} when {p.when}")


def point(c: Corner, cfg: dict, p: Pulse, slew: float, start: float, step: float,
          cload_ff: float, curve: tuple = ()) -> boundary.Found:
    """The least width at one clock slew; its runs count the long-pulse reference."""
    settings = cfg["characterise"]

    # reference at a long pulse
    long = settings["long_offset_ps"] + slew / 0.8
    reference = trial(c, cfg, p, slew, long, None, cload_ff)
    if not reference["pass"] or reference["tcq_ps"] is None:
        raise SimulationError(
            f"{c.cell.name} {c.name} pulse {p.constraint} when {p.when}: the flop does not work "
            f"after a {long} ps pulse at slew {slew} ps")

    tcq = reference["tcq_ps"]
    found = boundary.search(
        lambda width: margin(trial(c, cfg, p, slew, width, tcq, cload_ff), tcq, cfg),
        start, step, settings["resolution_ps"], settings["max_widenings"], settings["max_trials"], curve)
    return dataclasses.replace(found, runs=found.runs + 1)


def table(c: Corner, cfg: dict, p: Pulse, slews: list[float], cload_ff: float,
          known: dict | None = None) -> dict:
    """The width at each clock slew, (slew,) -> Found, that known does not hold yet; each starts
    where the widths found beside it put it (boundary.start)."""
    found = dict(known or {})
    axes = (tuple(slews),)
    for slew in slews:
        if (slew,) in found:
            continue
        s = boundary.start(found, (slew,), axes, FIRST_WIDTH_PS, FIRST_STEP_PS, NEXT_STEP_PS)
        found[(slew,)] = point(c, cfg, p, slew, s.x, s.step, cload_ff, s.curve)
    return found
