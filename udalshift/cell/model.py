from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class CellModel:
    """Everything measured for one flop at one corner (times in ps, capacitances in fF)."""
    name: str
    area: float
    clock: str
    data: str
    out: str
    slews: list             # delay index_1: input_net_transition
    loads: list             # delay index_2: total_output_net_capacitance
    delay: dict             # cell_rise, cell_fall, rise_transition, fall_transition -> [slew][load]
    constraints: dict       # (timing_type, rise_constraint|fall_constraint) -> [d slew][clk slew]
    constraint_index: dict  # the same keys -> (constrained pin's slews, related pin's slews)
    caps: dict = field(default_factory=dict)   # pin -> {rise_capacitance, fall_capacitance}
    pulse_width: dict = field(default_factory=dict)   # (rise|fall_constraint, when) -> [clk slew]
    pulse_index: dict = field(default_factory=dict)   # the same keys -> clock slews
    leakage: list = field(default_factory=list)       # [{clk, d, q, power_pw}], q stored
    output_power: dict = field(default_factory=dict)  # rise_power, fall_power -> [slew][load] (fJ)
    # pin -> internal_power groups, each {states: [(d, stored), ...] or None for every state,
    # rise_power, fall_power} (fJ)
    pin_power: dict = field(default_factory=dict)
    shifts: list = field(default_factory=list)        # netlist.Shift per transistor; empty at a kit corner
    # LVF at a shifted corner: cell_rise, cell_fall, rise_transition, fall_transition and
    # (timing_type, rise|fall_constraint) -> second-order sigma (ps), on sigma_index's axes
    sigma: dict = field(default_factory=dict)
    sigma_index: dict = field(default_factory=dict)   # the same keys -> (index_1, index_2)
    sensitivity: dict = field(default_factory=dict)   # udalshift.cell.sensitivity's record
    # constraint and pulse-width table name -> {index, rounds, runs (a point, in the order found),
    # missed ([at, error] of a table left out)}
    searches: dict = field(default_factory=dict)
