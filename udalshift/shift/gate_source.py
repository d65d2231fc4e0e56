"""Write a cell's netlist with a threshold shift on every finger of every transistor.

Device N<i> with gate node g becomes N<i> ... g_sh_<i> ..., with Vsh_<i> g g_sh_<i> DC v inside the
subcircuit: v = +dVth for NMOS, v = -dVth for PMOS, so a positive shift weakens both. All fingers of
one transistor carry that transistor's shift.
"""

from __future__ import annotations

import re

from ..kit import Cell, KitError

DEVICE = re.compile(r"^(NM\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


def gate_voltage(polarity: str, shift_v: float) -> float:
    """The series source's value for a threshold shift of shift_v."""
    if polarity == "nmos":
        return shift_v
    if polarity == "pmos":
        return -shift_v
    raise KitError(f"unknown polarity {polarity}")


def shifted_subckts(cell: Cell, shifts: dict[str, float]) -> str:
    """The cell's OSDI subcircuits with each finger's gate behind a series source.

    shifts maps transistor name -> dVth (V); every transistor must have one."""
    of_finger = {}
    for t in cell.transistors:
        if t.name not in shifts:
            raise KitError(f"transistor {t.name} of {cell.name} has no shift")
        for f in t.fingers:
            of_finger[f"N{f}"] = (t, shifts[t.name])
    out, seen, inside = [], set(), False
    for line in cell.subckts.splitlines():
        if re.match(rf"\.subckt\s+{re.escape(cell.name)}\s", line, re.I):
            inside = True
        m = DEVICE.match(line) if inside else None
        if m:
            name = m.group(1)
            if name not in of_finger:
                raise KitError(f"device {name} of {cell.name} belongs to no transistor")
            t, dv = of_finger[name]
            g = m.group(3)
            out.append(f"{name} {m.group(2)} {g}_sh_{name} {m.group(4)} {m.group(5)} {m.group(6)}")
            out.append(f"Vsh_{name} {g} {g}_sh_{name} DC {gate_voltage(t.polarity, dv):.6e}")
            seen.add(name)
            continue
        out.append(line)
    if seen != set(of_finger):
        raise KitError(f"fingers not found in {cell.name}: {sorted(set(of_finger) - seen)}")
    return "\n".join(out) + "\n"
