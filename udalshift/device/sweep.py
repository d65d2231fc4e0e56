from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import finfet, spice
from ..errors import KitError, SimulationError

POLARITY_SIGN = {"nmos": 1, "pmos": -1}


@dataclass(frozen=True)
class Device:
    """One device of the kit at one temperature, as the device decks place it."""
    model: str            # nmos_lvt, pmos_slvt, ...
    nfin: int
    temp: float           # C
    length_nm: float

    @property
    def polarity(self) -> str:
        return self.model.split("_")[0]

    @property
    def sign(self) -> int:
        if self.polarity not in POLARITY_SIGN:
            raise KitError(f"model {self.model} is neither nmos nor pmos")
        return POLARITY_SIGN[self.polarity]


@dataclass(frozen=True)
class Sweep:
    """A rising grid of magnitudes from start to stop in equal steps (V)."""
    start: float
    stop: float
    step: float

    @property
    def values(self) -> list[float]:
        if not self.step > 0 or not self.stop > self.start:
            raise KitError(f"sweep {self.start} to {self.stop} V in {self.step} V steps does not rise")
        count = round((self.stop - self.start) / self.step) + 1
        if count < 2 or abs(self.start + (count - 1) * self.step - self.stop) > 1e-9:
            raise KitError(f"sweep {self.start} to {self.stop} V is no whole number of "
                               f"{self.step} V steps")
        return [round(self.start + n * self.step, 9) for n in range(count)]


def _common(device: Device, models: Path, gate_shift_v: float) -> dict:
    finite = isinstance(gate_shift_v, (int, float)) and math.isfinite(gate_shift_v)
    if isinstance(gate_shift_v, bool) or not finite:
        raise KitError(f"gate shift must be a finite number of V, not {gate_shift_v!r}")
    return {"model": device.model, "nfin": device.nfin, "length": f"{device.length_nm}n",
            "temp": device.temp, "sign": device.sign, "models": models,
            "gate_shift": repr(float(gate_shift_v))}


def _close(got: float, want: float, what: str, device: Device) -> None:
    if abs(got - want) > 1e-6:
        raise SimulationError(f"{device.model} nfin {device.nfin} {device.temp} C: the sweep's "
                                    f"{what} is {got} V, not {want} V")


def currents(device: Device, vgs: Sweep, vds: Sweep, models: Path, osdi: Path,
             small_signal: bool = True, gate_shift_v: float = 0.0) -> dict[str, np.ndarray]:
    """|Id| (A), and the model's own gm and gds (S) with small_signal, at every point of the grid,
    as arrays [vgs][vds]. The grid is the drive's, and gate_shift_v is the series gate source's
    value as gate_source.gate_voltage gives it (0 for the plain tables)."""
    gate, drain = vgs.values, vds.values
    sign = device.sign
    values = _common(device, models, gate_shift_v)
    values.update(vds_start=sign * vds.start, vds_stop=sign * vds.stop, vds_step=sign * vds.step,
                  vgs_start=sign * vgs.start, vgs_stop=sign * vgs.stop, vgs_step=sign * vgs.step,
                  with_small_signal=int(small_signal))
    points = len(gate) * len(drain)
    quantities = ("id", "gm", "gds") if small_signal else ("id",)
    names = ["points", "first_vds", "first_vgs", "last_vds", "last_vgs"]
    names += [f"{q}_{k}" for q in quantities for k in range(points)]
    found = spice.run(spice.fill(spice.template("device_iv"), values), [models], osdi,
                      expect=names)["values"]

    # the grid ngspice swept must be the one asked for
    if found["points"] != points:
        raise SimulationError(f"{device.model} nfin {device.nfin} {device.temp} C: the sweep "
                                    f"gave {found['points']:g} points, not {points}")
    _close(sign * found["first_vds"], drain[0], "first Vds", device)
    _close(sign * found["first_vgs"], gate[0], "first Vgs", device)
    _close(sign * found["last_vds"], drain[-1], "last Vds", device)
    _close(sign * found["last_vgs"], gate[-1], "last Vgs", device)

    return {q: np.array([found[f"{q}_{k}"] for k in range(points)]).reshape(len(gate), len(drain))
            for q in quantities}


def criterion(device: Device, hfin: float, tfin: float, na_per_square: float) -> float:
    """The constant-current criterion (A): na_per_square nA times W/L, W the fins' effective width."""
    width = finfet.width(device.nfin, hfin, tfin)
    return na_per_square * 1e-9 * width / (device.length_nm * 1e-9)


def vth(device: Device, vds: float, stop: float, step: float, current: float, models: Path,
        osdi: Path, gate_shift_v: float = 0.0) -> float:
    """The drive's |Vgs| (V) at which |Id| reaches current, at |Vds| = vds, between the two points
    of a fine sweep that bracket it, interpolated in log(Id), with the series gate source at
    gate_shift_v."""
    gate = Sweep(0.0, stop, step).values
    sign = device.sign
    values = _common(device, models, gate_shift_v)
    values.update(vds=vds, vgs_stop=sign * stop, vgs_step=sign * step)
    names = ["points", "last_vgs"] + [f"id_{k}" for k in range(len(gate))]
    found = spice.run(spice.fill(spice.template("device_vth"), values), [models], osdi,
                      expect=names)["values"]
    what = f"{device.model} nfin {device.nfin} {device.temp} C"
    if found["points"] != len(gate):
        raise SimulationError(f"{what}: the Vth sweep gave {found['points']:g} points, not "
                                    f"{len(gate)}")
    _close(sign * found["last_vgs"], gate[-1], "last Vgs", device)

    # one rising crossing of the criterion, between two positive currents, and no fall back
    drain = [found[f"id_{k}"] for k in range(len(gate))]
    crossings = [k for k in range(len(gate) - 1) if drain[k] < current <= drain[k + 1]]
    returns = [k for k in range(len(gate) - 1) if drain[k] >= current > drain[k + 1]]
    if len(crossings) != 1 or returns or drain[crossings[0]] <= 0:
        raise SimulationError(f"{what}: |Id| crosses {current:.4g} A "
                                    f"{len(crossings) + len(returns)} times on 0 to {stop} V, "
                                    f"not once")
    k = crossings[0]
    share = (math.log(current) - math.log(drain[k])) / (math.log(drain[k + 1]) - math.log(drain[k]))
    return gate[k] + share * (gate[k + 1] - gate[k])
