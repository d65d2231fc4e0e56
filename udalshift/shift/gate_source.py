from __future__ import annotations

import math
import re

from ..errors import KitError
from ..kit_cell import Cell

DEVICE = re.compile(r"^(NM\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


def gate_voltage(polarity: str, shift_v: float) -> float:
    """The series source's value for a threshold shift of shift_v."""
    finite = isinstance(shift_v, (int, float)) and math.isfinite(shift_v)
    if isinstance(shift_v, bool) or not finite:
        raise KitError(f"threshold shift must be a finite number, not {shift_v!r}")

    # The source drops the gate of an NMOS and lifts the gate of a PMOS, so that a positive shift
    # weakens both.
    if polarity == "nmos":
        return shift_v
    if polarity == "pmos":
        return -shift_v
    raise KitError(f"unknown polarity {polarity}")


def shifted_subckts(cell: Cell, shifts: dict[str, float]) -> str:
    """The cell's OSDI subcircuits with every finger's gate behind a series source (Vsh_<device>),
    all fingers of a transistor carrying its shift. shifts maps transistor name to dVth (V)."""
    names = {t.name for t in cell.transistors}
    unknown = sorted(set(shifts) - names)
    if unknown:
        raise KitError(f"shifts for transistors not in {cell.name}: {unknown}")

    # finger to transistor
    of_finger = {}
    for transistor in cell.transistors:
        if transistor.name not in shifts:
            raise KitError(f"transistor {transistor.name} of {cell.name} has no shift")
        for finger in transistor.fingers:
            of_finger[f"N{finger}"] = (transistor, shifts[transistor.name])

    # rewrite the cell's device lines
    out, seen, inside = [], set(), False
    for line in cell.subckts.splitlines():
        if re.match(rf"\.subckt\s+{re.escape(cell.name)}\s", line, re.I):
            inside = True
        match = DEVICE.match(line) if inside else None
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, rest = match.groups()
        if name not in of_finger:
            raise KitError(f"device {name} of {cell.name} belongs to no transistor")
        if name in seen:
            raise KitError(f"device {name} of {cell.name} appears twice")
        transistor, shift = of_finger[name]
        out.append(f"{name} {drain} {gate}_sh_{name} {source} {bulk} {rest}")
        out.append(f"Vsh_{name} {gate} {gate}_sh_{name} DC "
                   f"{gate_voltage(transistor.polarity, shift):.6e}")
        seen.add(name)

    if seen != set(of_finger):
        raise KitError(f"fingers not found in {cell.name}: {sorted(set(of_finger) - seen)}")
    return "\n".join(out) + "\n"
