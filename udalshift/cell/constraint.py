"""Setup and hold of a rising-edge flop with an inverting output, by a search on the data-to-clock
offset at each point of the constraint grid.

Offset x is measured between 50% points, signed so that a larger x is safer: for setup, x is how
long before the clock's 50% point D makes its edge; for hold, how long after. A trial passes when
the output reaches the expected level no later than (1 + pushout) times its clock-to-output delay at
a long offset, stays past 50% and ends within 10% of the rail (judged from node voltages at fixed
times, so a failing trial always completes). The constraint is the least passing x.

The search (design review DR5): start from the neighbouring point's value, confirm that the upper
end of the bracket passes and the lower end fails before narrowing, widen each end by a counted
number of doublings, and raise SimulationError when no bracket forms; then bisect to the stated
resolution within a stated number of trials."""

from __future__ import annotations

from dataclasses import dataclass

from .. import spice
from .netlist import Corner, deck_values


@dataclass(frozen=True)
class Kind:
    """One constraint table: timing_type and rise_constraint or fall_constraint (D's edge)."""
    timing_type: str      # setup_rising or hold_rising
    constraint: str       # rise_constraint (D rises) or fall_constraint (D falls)
    d_init: int           # what the flop stores before the measured clock edge
    d_before: int         # D's level before its constrained edge
    out_edge: str         # the inverting output's expected edge: rise or fall

    @property
    def table(self) -> str:
        return f"{self.timing_type} {self.constraint}"


KINDS = (
    # setup: D moves to the new value before the clock; the flop must store it
    Kind("setup_rising", "rise_constraint", 0, 0, "fall"),
    Kind("setup_rising", "fall_constraint", 1, 1, "rise"),
    # hold: D moves away after the clock; the flop must keep the old value (the opposite of what it
    # stored before, so that the output makes an edge)
    Kind("hold_rising", "rise_constraint", 1, 0, "rise"),
    Kind("hold_rising", "fall_constraint", 0, 1, "fall"),
)


def output_load(loads: list[float]) -> float:
    """QN's load in every constraint and pulse-width trial: the smallest of the delay index (fF)."""
    return min(loads)


def search(judge, start: float, step: float, resolution: float, max_widenings: int,
           max_trials: int) -> float:
    """Least x for which judge(x) is True, assuming judge is False below it and True above.

    Both ends of the bracket are confirmed before narrowing; each is widened at most max_widenings
    times (the step doubling each time). Raises SimulationError when no bracket forms or the trial
    count would pass max_trials."""
    if step <= 0 or resolution <= 0:
        raise ValueError("step and resolution must be above 0")
    trials = 0

    def ask(x: float) -> bool:
        nonlocal trials
        trials += 1
        if trials > max_trials:
            raise spice.SimulationError(f"search used more than {max_trials} trials")
        return bool(judge(x))

    # upper end: must pass; a failing one is kept as a confirmed lower end
    lo = None
    hi, widen = start + step, step
    for k in range(max_widenings + 1):
        if ask(hi):
            break
        if k == max_widenings:
            raise spice.SimulationError(f"no passing offset up to {hi:.3f} ps: no bracket")
        lo = hi
        widen *= 2
        hi += widen
    # lower end: must fail; a passing one is kept as a tighter upper end
    if lo is None:
        lo, widen = start - step, step
        for k in range(max_widenings + 1):
            if not ask(lo):
                break
            if k == max_widenings:
                raise spice.SimulationError(f"no failing offset down to {lo:.3f} ps: no bracket")
            hi = lo
            widen *= 2
            lo -= widen
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        if ask(mid):
            hi = mid
        else:
            lo = mid
    return hi


def _timing(kind: Kind, x_ps: float, d_slew: float, clk_slew: float):
    """Clock edge start and data 50% time (ps) so that no edge starts before 200 ps."""
    trc, trd = clk_slew / 0.8, d_slew / 0.8
    delta = x_ps if kind.timing_type.startswith("setup") else -x_ps   # clock 50% minus data 50%
    tc = 200.0 + max(delta + trd / 2, trc / 2)
    return tc - trc / 2, tc, tc - delta


def trial(c: Corner, cfg: dict, kind: Kind, d_slew: float, clk_slew: float, x_ps: float,
          tcq_ps: float | None, cload_ff: float) -> dict:
    """One transient at offset x. With tcq_ps None, the judging time is late (reference run)."""
    tc0, tc, td50 = _timing(kind, x_ps, d_slew, clk_slew)
    wait = 500.0 if tcq_ps is None else (1 + cfg["characterise"]["pushout"]) * tcq_ps
    t_judge = tc + wait
    t_end = t_judge + 200.0
    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(
        timing_type=kind.timing_type, constraint=kind.constraint, clock="CLK", data="D", out="QN",
        offset=f"{x_ps:.4f}e-12", relation="before" if kind.timing_type.startswith("setup") else "after",
        d_init=kind.d_init, d_before=kind.d_before, clk_slew=f"{clk_slew}e-12", d_slew=f"{d_slew}e-12",
        tc0=f"{tc0:.4f}e-12", td50=f"{td50:.4f}e-12", cload=f"{cload_ff}e-15",
        t_before=f"{tc0:.4f}e-12", t_judge=f"{t_judge:.4f}e-12", t_end=f"{t_end:.4f}e-12",
        tstop=f"{t_end + 10:.4f}e-12", out_edge=kind.out_edge)
    deck = spice.fill(spice.template("constraint"), values)
    res = spice.run(deck, c.files, c.osdi, may_fail=["clock_to_out"],
                    expect=["before", "judged", "vmax", "vmin", "final", "clock_to_out"])
    v = res["values"]
    return judge(v, c.vdd, kind.out_edge,
                 f"{c.cell.name} {c.name} {kind.timing_type} {kind.constraint}")


def judge(v: dict, vdd: float, out_edge: str, what: str) -> dict:
    """A trial's verdict from its node voltages: the output must start at the rail it leaves, be
    past 50% toward the other at the judging time, stay past it, and end within 10% of that rail.
    An output that did not start at the right rail is a failed set-up, not a failed trial."""
    start_high = out_edge == "fall"
    if (v["before"] > 0.5 * vdd) != start_high or 0.1 * vdd < v["before"] < 0.9 * vdd:
        raise spice.SimulationError(f"{what}: the flop did not hold its initial state before the "
                                    f"clock edge (output {v['before']:.3f} V)")
    mid = 0.5 * vdd
    if out_edge == "fall":
        ok = v["judged"] < mid and v["vmax"] < mid and v["final"] < 0.1 * vdd
    else:
        ok = v["judged"] > mid and v["vmin"] > mid and v["final"] > 0.9 * vdd
    tcq = v.get("clock_to_out")
    return {"pass": ok, "tcq_ps": None if tcq is None else tcq * 1e12}


def point(c: Corner, cfg: dict, kind: Kind, d_slew: float, clk_slew: float, start: float,
          step: float, cload_ff: float) -> float:
    ch = cfg["characterise"]
    ref = trial(c, cfg, kind, d_slew, clk_slew, ch["long_offset_ps"], None, cload_ff)
    if not ref["pass"] or ref["tcq_ps"] is None:
        raise spice.SimulationError(
            f"{c.cell.name} {c.name} {kind.timing_type} {kind.constraint}: the flop does not work "
            f"at the long offset {ch['long_offset_ps']} ps (slews {d_slew}, {clk_slew} ps)")
    tcq = ref["tcq_ps"]
    return search(lambda x: trial(c, cfg, kind, d_slew, clk_slew, x, tcq, cload_ff)["pass"],
                  start, step, ch["resolution_ps"], ch["max_widenings"], ch["max_trials"])


def row(c: Corner, cfg: dict, kind: Kind, d_slew: float, clk_slews: list[float],
        cload_ff: float) -> list[float]:
    """One row of a table: constrained pin (D) slew fixed, over the related pin (CLK) slews. The
    first point starts from a coarse bracket; each next point starts from its neighbour."""
    out, start, step = [], 0.0, 20.0
    for clk_slew in clk_slews:
        x = point(c, cfg, kind, d_slew, clk_slew, start, step, cload_ff)
        out.append(x)
        start, step = x, 4.0
    return out
