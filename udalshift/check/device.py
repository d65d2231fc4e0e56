from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..device.table import DeviceTable
from ..device import sweep
from ..errors import CheckError


@dataclass(frozen=True)
class Point:
    """One playback point: the table's |Id| against a direct run (A)."""
    vgs: float
    vds: float
    table: float
    direct: float

    @property
    def error(self) -> float:
        return self.table - self.direct


def bound(direct: float, bound_pct: float, bound_na: float, split_ua: float) -> float:
    """What a point may miss by (A): a share of |Id| above the split, a current at or below it."""
    if abs(direct) > split_ua * 1e-6:
        return bound_pct / 100 * abs(direct)
    return bound_na * 1e-9


def ratio(point: Point, settings: dict) -> float:
    return abs(point.error) / bound(point.direct, settings["bound_pct"], settings["bound_na"],
                                    settings["split_ua"])


def verdict(points: list[Point], settings: dict) -> dict:
    """The worst point by its error over its bound, and whether every point is within."""
    if not points:
        raise CheckError("no playback points to judge")
    ratios = [ratio(p, settings) for p in points]
    worst = int(np.argmax(ratios))
    return {"pass": ratios[worst] <= 1.0, "worst": points[worst], "worst_ratio": ratios[worst],
            "points": len(points), "within": sum(r <= 1.0 for r in ratios)}


def centres(table: DeviceTable) -> tuple[sweep.Sweep, sweep.Sweep]:
    """The sweeps through every cell centre of a table's uniform grid: off the grid in both axes,
    and in the last interval of each."""
    out = []
    for axis in (table.vgs, table.vds):
        steps = np.diff(axis)
        if not np.allclose(steps, steps[0], rtol=0, atol=1e-9):
            raise CheckError(f"{table.model} nfin {table.nfin} {table.temp} C: the grid is not "
                             f"uniform, so its cell centres are no sweep")
        step = float(steps[0])
        out.append(sweep.Sweep(axis[0] + step / 2, axis[-1] - step / 2, step))
    return out[0], out[1]


def playback(table: DeviceTable, length_nm: float, models: Path, osdi: Path) -> list[Point]:
    """Direct ngspice at every cell centre of the table, against the table interpolated there."""
    gate, drain = centres(table)
    device = sweep.Device(table.model, table.nfin, table.temp, length_nm)
    direct = sweep.currents(device, gate, drain, models, osdi, small_signal=False)["id"]
    grid = np.array([(g, d) for g in gate.values for d in drain.values])
    interpolated = table.at("id", grid[:, 0], grid[:, 1])
    return [Point(float(g), float(d), float(t), float(x))
            for (g, d), t, x in zip(grid, interpolated, direct.ravel())]
