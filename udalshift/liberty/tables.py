"""Constraint tables of one cell, read back from a Liberty file, and their lookup as OpenSTA does it."""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import CheckError
from . import reader


CONSTRAINTS = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Table:
    """A lookup table with its index axes named by the template's variables."""
    variables: tuple            # variable_1[, variable_2]
    index: tuple                # index_1[, index_2], each a tuple of floats
    values: np.ndarray          # [index_1] or [index_1][index_2]

    def __post_init__(self):
        if len(self.variables) != len(self.index) or self.values.shape != tuple(len(i) for i in self.index):
            raise CheckError(f"table of shape {self.values.shape} does not fit its index "
                             f"{[len(i) for i in self.index]}")
        for axis in self.index:
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise CheckError(f"index {axis} is not increasing with at least two values")
        if not np.all(np.isfinite(self.values)):
            raise CheckError("table holds a value that is not finite")

    def at(self, *point: float) -> float:
        """Linear in each index between its neighbouring entries, as OpenSTA interpolates; a point
        outside the index is an error, never an extrapolation."""
        weights = []
        for axis, x in zip(self.index, point, strict=True):
            if not axis[0] <= x <= axis[-1]:
                raise CheckError(f"{x} lies outside the index {axis}")
            k = min(bisect.bisect_right(axis, x) - 1, len(axis) - 2)
            weights.append((k, (x - axis[k]) / (axis[k + 1] - axis[k])))
        total = 0.0
        for corner in range(2 ** len(weights)):
            w, at = 1.0, []
            for n, (k, t) in enumerate(weights):
                upper = (corner >> n) & 1
                w *= t if upper else 1 - t
                at.append(k + upper)
            total += w * float(self.values[tuple(at)])
        return total


def parse(path: Path):
    return reader.read(path)


def _plain(value) -> str:
    return str(value).strip().strip('"')


def _floats(group, name: str, source: str) -> tuple:
    try:
        return tuple(float(x) for x in group.get_array(name).ravel())
    except Exception:
        raise CheckError(f"{source}: a table has no readable {name}") from None


def _table(library, group, source: str, template_group: str = "lu_table_template") -> Table:
    template = library.get_group(template_group, _plain(group.args[0]))
    if template is None:
        raise CheckError(f"{source}: template {group.args[0]} is not in the library")
    variables = tuple(_plain(template[v]) for v in ("variable_1", "variable_2") if template[v] is not None)
    index = tuple(_floats(group, f"index_{n + 1}", source) for n in range(len(variables)))
    try:
        values = np.array(group.get_array("values"), dtype=float).reshape([len(i) for i in index])
    except Exception:
        raise CheckError(f"{source}: values do not fit the index of {group.group_name}") from None
    return Table(variables, index, values)


def cell(library, name: str, source: str):
    """The one cell group of that name."""
    found = [g for g in library.get_groups("cell") if _plain(g.args[0]) == name]
    if len(found) != 1:
        raise CheckError(f"{source} has {len(found)} cells named {name}, not one")
    return found[0]


def constraints(library, name: str, source: str) -> dict:
    """(pin, related pin, timing_type, constraint, when) -> Table for every constraint table of the
    cell; when is None for a table without a condition."""
    out = {}
    for pin in cell(library, name, source).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = _plain(timing["timing_type"])
            if not (kind.startswith(("setup_", "hold_")) or kind == "min_pulse_width"):
                continue
            when = None if timing["when"] is None else _plain(timing["when"])
            for constraint in CONSTRAINTS:
                for group in timing.get_groups(constraint):
                    key = (_plain(pin.args[0]), _plain(timing["related_pin"]), kind, constraint, when)
                    if key in out:
                        raise CheckError(f"{source}: {name} has two tables {key}")
                    out[key] = _table(library, group, source)
    if not out:
        raise CheckError(f"{source}: {name} has no constraint table")
    return out


def log_midpoint(a: float, b: float) -> float:
    if a <= 0 or b <= 0:
        raise CheckError(f"no logarithmic midpoint between {a} and {b}")
    return math.sqrt(a * b)


SIGMA_KINDS = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition",
               "ocv_sigma_fall_transition", "ocv_sigma_rise_constraint", "ocv_sigma_fall_constraint")


def sigma(library, name: str, source: str) -> dict:
    """(pin, related pin, timing_type, ocv_sigma kind) -> Table for every LVF sigma table of the
    cell; each must say sigma_type early_and_late."""
    out = {}
    for pin in cell(library, name, source).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for kind in SIGMA_KINDS:
                for group in timing.get_groups(kind):
                    where = f"{source}: {name} pin {_plain(pin.args[0])} {kind}"
                    if group["sigma_type"] is None or _plain(group["sigma_type"]) != "early_and_late":
                        raise CheckError(f"{where} has sigma_type {group['sigma_type']}, not "
                                         f"early_and_late")
                    key = (_plain(pin.args[0]), _plain(timing["related_pin"]),
                           _plain(timing["timing_type"]), kind)
                    if key in out:
                        raise CheckError(f"{source}: {name} has two tables {key}")
                    table = _table(library, group, source)
                    if np.any(table.values < 0):
                        raise CheckError(f"{where} holds a sigma below 0")
                    out[key] = table
    return out
