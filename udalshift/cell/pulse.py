"""min_pulse_width of the clock: the narrowest high pulse and low pulse after which the flop holds
the new value, for D = 1 and D = 0, at each clock slew of the constraint grid.

A pulse passes only if the output reaches the new value no later than (1 + pushout) times its
clock-to-output delay after a long pulse, stays there, and ends at the rail (second review of the
plan, case 2: a pulse after which the slave barely regenerates must not pass). A high pulse stores
D at its leading (rising) edge; a low pulse opens the master, and its trailing (rising) edge stores
D. The search is constraint.search, on the pulse width."""

from __future__ import annotations

from dataclasses import dataclass

from .. import spice
from .constraint import judge, search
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


PULSES = tuple(Pulse(k, w, d) for k in ("rise_constraint", "fall_constraint")
               for w, d in (("D", 1), ("!D", 0)))
T_EDGE = 500.0        # the pulse's first 50% point (ps): the D edge at 250 ps is long settled


def shape(width: float, slew: float) -> tuple[float, float, float, float, float]:
    """Corner times t1..t4 (ps) of the pulse and its peak as a share of the swing: full ramps of
    slew/0.8, cut to a triangle of the same 50% width when the pulse is narrower than a ramp."""
    tr = slew / 0.8
    h = min(1.0, 0.5 + width / (2 * tr))
    t1, t4 = T_EDGE - tr / 2, T_EDGE + width + tr / 2
    t2 = t1 + h * tr
    t3 = max(t4 - h * tr, t2 + 0.01)
    return t1, t2, t3, t4, h


def trial(c: Corner, cfg: dict, p: Pulse, slew: float, width: float, tcq_ps: float | None,
          cload_ff: float) -> dict:
    if width <= 0:
        return {"pass": False, "tcq_ps": None}      # no pulse at all
    t1, t2, t3, t4, h = shape(width, slew)
    rest = 0 if p.high else 1
    t_edge = T_EDGE if p.high else T_EDGE + width    # 50% of the rising edge that stores D
    wait = 500.0 if tcq_ps is None else (1 + cfg["characterise"]["pushout"]) * tcq_ps
    t_judge = t_edge + wait
    t_end = max(t_judge, t4) + 200.0
    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(
        clock="CLK", data="D", out="QN", pulse="high" if p.high else "low",
        width=f"{width:.4f}e-12", d_new=p.d_new, d_old=1 - p.d_new, clk_rest=rest,
        peak=f"{(h if p.high else 1 - h):.6f}",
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
          cload_ff: float) -> float:
    ch = cfg["characterise"]
    long = ch["long_offset_ps"] + slew / 0.8
    ref = trial(c, cfg, p, slew, long, None, cload_ff)
    if not ref["pass"] or ref["tcq_ps"] is None:
        raise spice.SimulationError(f"{c.cell.name} {c.name} pulse {p}: the flop does not work "
                                    f"after a {long} ps pulse at slew {slew} ps")
    return search(lambda w: trial(c, cfg, p, slew, w, ref["tcq_ps"], cload_ff)["pass"],
                  start, step, ch["resolution_ps"], ch["max_widenings"], ch["max_trials"])


def row(c: Corner, cfg: dict, p: Pulse, slews: list[float], cload_ff: float) -> list[float]:
    """The pulse width at each clock slew; each point starts from its neighbour."""
    out, start, step = [], 30.0, 20.0
    for slew in slews:
        x = point(c, cfg, p, slew, start, step, cload_ff)
        out.append(x)
        start, step = x, 5.0
    return out
