from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass

from .. import spice
from ..errors import SimulationError
from . import boundary
from .netlist import Corner, deck_values


@dataclass(frozen=True)
class Kind:
    """One constraint table of a rising-edge flop with an inverting output."""
    timing_type: str      # setup_rising or hold_rising
    constraint: str       # rise_constraint (D rises) or fall_constraint (D falls)
    d_init: int           # what the flop stores before the measured clock edge
    d_before: int         # D's level before its constrained edge
    out_edge: str         # the inverting output's expected edge: rise or fall

    @property
    def table(self) -> str:
        return f"{self.timing_type} {self.constraint}"


KINDS = (
    # setup: D moves to the new value before the clock, and the flop must store it
    Kind("setup_rising", "rise_constraint", 0, 0, "fall"),
    Kind("setup_rising", "fall_constraint", 1, 1, "rise"),
    # Hold starts from the opposite of the value kept, so that the output makes an edge when the
    # flop keeps the old D.
    Kind("hold_rising", "rise_constraint", 1, 0, "rise"),
    Kind("hold_rising", "fall_constraint", 0, 1, "fall"),
)


# half width of a point's first step out: coarse at a table's first point, then around the value
# its neighbours give
FIRST_STEP_PS = 20.0
NEXT_STEP_PS = 4.0


def output_load(loads: list[float]) -> float:
    """QN's load in every constraint and pulse-width trial: the smallest of the delay index (fF)."""
    return min(loads)


def _timing(kind: Kind, x_ps: float, d_slew: float, clk_slew: float):
    """Clock edge start, clock 50% point and data 50% point (ps), no edge starting before 200 ps."""
    clock_ramp, data_ramp = clk_slew / 0.8, d_slew / 0.8

    # The offset is signed so that a larger x is safer: D's 50% point is x before the clock's for
    # setup and x after it for hold.
    delta = x_ps if kind.timing_type.startswith("setup") else -x_ps
    clock_mid = 200.0 + max(delta + data_ramp / 2, clock_ramp / 2)
    return clock_mid - clock_ramp / 2, clock_mid, clock_mid - delta


def trial(c: Corner, cfg: dict, kind: Kind, d_slew: float, clk_slew: float, x_ps: float,
          tcq_ps: float | None, cload_ff: float) -> dict:
    """One transient at offset x. With tcq_ps None (the reference), it is judged 500 ps late."""
    clock_start, clock_mid, data_mid = _timing(kind, x_ps, d_slew, clk_slew)
    wait = 500.0 if tcq_ps is None else (1 + cfg["characterise"]["pushout"]) * tcq_ps
    t_judge = clock_mid + wait
    t_end = t_judge + 200.0

    # fill and run
    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(
        timing_type=kind.timing_type, constraint=kind.constraint, clock="CLK", data="D", out="QN",
        offset=f"{x_ps:.4f}e-12", relation="before" if kind.timing_type.startswith("setup") else "after",
        d_init=kind.d_init, d_before=kind.d_before, clk_slew=f"{clk_slew}e-12", d_slew=f"{d_slew}e-12",
        tc0=f"{clock_start:.4f}e-12", td50=f"{data_mid:.4f}e-12", cload=f"{cload_ff}e-15",
        t_before=f"{clock_start:.4f}e-12", t_judge=f"{t_judge:.4f}e-12", t_end=f"{t_end:.4f}e-12",
        tstop=f"{t_end + 10:.4f}e-12", out_edge=kind.out_edge)
    deck = spice.fill(spice.template("constraint"), values)
    res = spice.run(deck, c.files, c.osdi, may_fail=["clock_to_out"],
                    expect=["before", "judged", "vmax", "vmin", "final", "clock_to_out"])
    return judge(res["values"], c.vdd, kind.out_edge,
                 f"{c.cell.name} {c.name} {kind.timing_type} {kind.constraint}")


def judge(v: dict, vdd: float, out_edge: str, what: str) -> dict:
    """A trial's verdict from the output's voltages at fixed times, which a failing trial reaches
    as well as a passing one."""
    # An output that did not start at the rail it must leave is a broken set-up, not a failed trial.
    start_high = out_edge == "fall"
    if (v["before"] > 0.5 * vdd) != start_high or 0.1 * vdd < v["before"] < 0.9 * vdd:
        raise SimulationError(f"{what}: the flop did not hold its initial state before the "
                                    f"clock edge (output {v['before']:.3f} V)")

    # past 50% by the judging time, staying there, ending within 10% of the rail
    mid = 0.5 * vdd
    if out_edge == "fall":
        ok = v["judged"] < mid and v["vmax"] < mid and v["final"] < 0.1 * vdd
    else:
        ok = v["judged"] > mid and v["vmin"] > mid and v["final"] > 0.9 * vdd
    tcq = v.get("clock_to_out")
    return {"pass": ok, "tcq_ps": None if tcq is None else tcq * 1e12}


def margin(result: dict, tcq_ps: float, cfg: dict) -> tuple:
    """A trial's verdict and its clock-to-output less the limit (1 + pushout) x the long-offset
    clock-to-output (ps), None where the output did not cross."""
    limit = (1 + cfg["characterise"]["pushout"]) * tcq_ps
    return result["pass"], None if result["tcq_ps"] is None else result["tcq_ps"] - limit


def point(c: Corner, cfg: dict, kind: Kind, d_slew: float, clk_slew: float, start: float,
          step: float, cload_ff: float, curve: tuple = ()) -> boundary.Found:
    """The boundary at one pair of slews; its runs count the long-offset reference."""
    settings = cfg["characterise"]

    # reference at the long offset
    reference = trial(c, cfg, kind, d_slew, clk_slew, settings["long_offset_ps"], None, cload_ff)
    if not reference["pass"] or reference["tcq_ps"] is None:
        raise SimulationError(
            f"{c.cell.name} {c.name} {kind.timing_type} {kind.constraint}: the flop does not work "
            f"at the long offset {settings['long_offset_ps']} ps (slews {d_slew}, {clk_slew} ps)")

    tcq = reference["tcq_ps"]
    found = boundary.search(
        lambda x: margin(trial(c, cfg, kind, d_slew, clk_slew, x, tcq, cload_ff), tcq, cfg),
        start, step, settings["resolution_ps"], settings["max_widenings"], settings["max_trials"], curve)
    return dataclasses.replace(found, runs=found.runs + 1)


def table(c: Corner, cfg: dict, kind: Kind, d_slews: list[float], clk_slews: list[float],
          cload_ff: float, known: dict | None = None) -> dict:
    """Every point of a table, (D slew, clock slew) -> Found, that known does not hold yet, row by
    row; each starts where the points found around it put it (boundary.start)."""
    found = dict(known or {})
    axes = (tuple(d_slews), tuple(clk_slews))
    for at in itertools.product(*axes):
        if at in found:
            continue
        s = boundary.start(found, at, axes, 0.0, FIRST_STEP_PS, NEXT_STEP_PS)
        found[at] = point(c, cfg, kind, at[0], at[1], s.x, s.step, cload_ff, s.curve)
    return found


# CLOCK-TO-OUTPUT AT GIVEN OFFSETS

@dataclass(frozen=True)
class Offset:
    """One transient of a list: a table's kind at its slews, D at offset x_ps."""
    kind: Kind
    d_slew: float
    clk_slew: float
    x_ps: float


# from the clock's 50% point to the stop time (ps), enough for the output to settle at the
# largest clock slew; final_k shows whether it did
SETTLE_PS = 200.0


def clock_to_out(c: Corner, cfg: dict, offsets: list[Offset], cload_ff: float,
                 may_stay: bool = False) -> list[float | None]:
    """Clock-to-output (ps) at each offset, one deck running them in turn. Each must start at the
    rail its output leaves and end within 10% of the other. An output that stays at its first rail
    is None with may_stay, else an error; any other end is an error, never a value."""
    if not offsets:
        raise ValueError("no offsets to run")
    times = [_timing(o.kind, o.x_ps, o.d_slew, o.clk_slew) for o in offsets]

    def column(values) -> str:
        return " ".join(f"{v:.6g}" for v in values) + " 0"

    values = deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(
        clock="CLK", data="D", out="QN", cload=f"{cload_ff}e-15", count=len(offsets),
        trcs=column(o.clk_slew / 0.8 * 1e-12 for o in offsets),
        trds=column(o.d_slew / 0.8 * 1e-12 for o in offsets),
        tc0s=column(start * 1e-12 for start, _, _ in times),
        td50s=column(data_mid * 1e-12 for _, _, data_mid in times),
        d_inits=column(o.kind.d_init for o in offsets),
        d_befores=column(o.kind.d_before for o in offsets),
        tstops=column((clock_mid + SETTLE_PS) * 1e-12 for _, clock_mid, _ in times))
    deck = spice.fill(spice.template("constraint_points"), values)
    count = len(offsets)
    names = [f"{m}_{k}" for m in ("before", "final", "clock_to_out") for k in range(count)]
    v = spice.run(deck, c.files, c.osdi, may_fail=["clock_to_out_*"] if may_stay else [],
                  expect=names)["values"]

    # rail to rail, each the way its kind expects
    out = []
    for k, o in enumerate(offsets):
        start_high = o.kind.out_edge == "fall"
        before, final = v[f"before_{k}"], v[f"final_{k}"]
        started = before > 0.9 * c.vdd if start_high else before < 0.1 * c.vdd
        ended = final < 0.1 * c.vdd if start_high else final > 0.9 * c.vdd
        stayed = final > 0.9 * c.vdd if start_high else final < 0.1 * c.vdd
        if may_stay and started and stayed:
            out.append(None)
            continue
        if not (started and ended) or f"clock_to_out_{k}" not in v:
            raise SimulationError(
                f"{c.cell.name} {c.name} {o.kind.table} at slews {o.d_slew}, {o.clk_slew} ps, "
                f"offset {o.x_ps:.3f} ps: the output went from {before:.3f} V to {final:.3f} V, not "
                f"{o.kind.out_edge} rail to rail")
        out.append(v[f"clock_to_out_{k}"] * 1e12)
    return out
