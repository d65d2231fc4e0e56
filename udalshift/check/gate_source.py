from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..device.table import DeviceTable
from .. import finfet, kit, pool
from ..device import sweep, table
from ..errors import CheckError
from ..shift import gate_source
from . import device as playback_check


# SETTINGS AND DEVICES

def settings(cfg: dict) -> tuple[int, float, float]:
    """nfin, temperature (C) and threshold shift (V) of [checks.gate_source]."""
    section = cfg.get("checks", {}).get("gate_source")
    if not isinstance(section, dict):
        raise CheckError("the configuration has no [checks.gate_source] section")
    for key in ("nfin", "temp", "shift_mv"):
        if key not in section:
            raise CheckError(f"[checks.gate_source] has no {key}")
    nfin, temp, shift_mv = section["nfin"], section["temp"], section["shift_mv"]
    if isinstance(nfin, bool) or not isinstance(nfin, int) or nfin < 1:
        raise CheckError(f"[checks.gate_source] nfin must be a whole number of at least 1, not {nfin!r}")
    for key, value in (("temp", temp), ("shift_mv", shift_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"[checks.gate_source] {key} must be a finite number, not {value!r}")

    # A zero shift cannot show which way the source moves Vth, so it is refused.
    if not shift_mv > 0:
        raise CheckError(f"[checks.gate_source] shift_mv must be above 0, not {shift_mv!r}")
    return nfin, float(temp), shift_mv / 1000


def devices(cfg: dict) -> list[sweep.Device]:
    """Every model of [device] at the check's fin count and temperature, each flavour with both
    polarities."""
    nfin, temp, _ = settings(cfg)
    models = cfg["device"]["models"]
    flavours: dict[str, set[str]] = {}
    for model in models:
        polarity, _, flavour = model.partition("_")
        flavours.setdefault(flavour, set()).add(polarity)
    for flavour, polarities in flavours.items():
        if polarities != {"nmos", "pmos"}:
            raise CheckError(f"flavour {flavour!r} of [device] models has "
                             f"{', '.join(sorted(polarities))}, not one NMOS and one PMOS")
    length = float(cfg["device"]["length_nm"])
    return [sweep.Device(model, nfin, temp, length) for model in models]


def read_table(device: sweep.Device, folder: Path) -> DeviceTable:
    path = table.path_of(device.model, device.nfin, device.temp, folder)
    if not path.is_file():
        raise CheckError(f"device table {path} is missing")
    made = table.read(path)
    if (made.model, made.nfin, made.temp) != (device.model, device.nfin, device.temp):
        raise CheckError(f"device table {path.name} holds {made.model} nfin {made.nfin} "
                         f"{made.temp:g} C")
    return made


def grid(axis: list[float], what: str, made: DeviceTable) -> sweep.Sweep:
    """A table's axis as the sweep that made it."""
    steps = np.diff(axis)
    if not np.allclose(steps, steps[0], rtol=0, atol=1e-9):
        raise CheckError(f"{made.model} nfin {made.nfin} {made.temp:g} C: the {what} grid is not "
                         f"uniform, so no sweep gives it")
    return sweep.Sweep(axis[0], axis[-1], float(steps[0]))


# PLAYBACK OF THE SHIFTED DEVICE

def playback(made: DeviceTable, device: sweep.Device, shift_v: float, models: Path,
             osdi: Path) -> list[playback_check.Point]:
    """The device run with its gate behind the source on the table's own grid, against the plain
    table at |Vgs| - shift_v. A point's vgs is the drive's."""
    gate, drain = grid(made.vgs, "vgs", made), grid(made.vds, "vds", made)
    source = gate_source.gate_voltage(device.polarity, shift_v)
    direct = sweep.currents(device, gate, drain, models, osdi, small_signal=False,
                            gate_shift_v=source)["id"]

    # the points whose shifted gate lies inside the table
    chosen = []
    for i, drive in enumerate(gate.values):
        inner = round(drive - shift_v, 9)
        if made.vgs[0] <= inner <= made.vgs[-1]:
            chosen += [(i, j, drive, inner, level) for j, level in enumerate(drain.values)]
    if not chosen:
        raise CheckError(f"{device.model} nfin {device.nfin} {device.temp:g} C: no |Vgs| of the "
                         f"table stays inside it when lowered by {shift_v:g} V")

    # the plain table at the shifted gate
    inner = np.array([point[3] for point in chosen])
    level = np.array([point[4] for point in chosen])
    expected = made.at("id", inner, level)
    return [playback_check.Point(drive, vds, float(want), float(direct[i, j]))
            for (i, j, drive, _, vds), want in zip(chosen, expected)]


# THRESHOLD MOVE

def threshold(device: sweep.Device, shift_v: float, cfg: dict, models: Path,
              osdi: Path) -> dict:
    """|Vth| of the device without and with the source, and whether it rose by shift_v within the
    Vth sweep's step."""
    device_settings = cfg["device"]
    hfin, tfin = finfet.fin_geometry(models.read_text(), device.model)
    current = sweep.criterion(device, hfin, tfin, float(device_settings["icrit_na_per_square"]))
    vds, stop, step = (float(device_settings[key]) for key in ("vth_vds", "vmax", "vth_step"))

    plain = sweep.vth(device, vds, stop, step, current, models, osdi, gate_shift_v=0.0)
    source = gate_source.gate_voltage(device.polarity, shift_v)
    shifted = sweep.vth(device, vds, stop, step, current, models, osdi, gate_shift_v=source)
    moved = shifted - plain
    if not math.isfinite(moved):
        raise CheckError(f"{device.model} nfin {device.nfin} {device.temp:g} C: the Vth move "
                         f"{moved!r} is not a number")

    # A Vth that falls fails even when its size is right, because the source then strengthens
    # the device.
    rose = moved > 0
    return {"vth_plain_v": plain, "vth_shifted_v": shifted, "vth_moved_v": moved,
            "vth_step_v": step, "vth_pass": bool(rose and abs(moved - shift_v) <= step)}


# ONE DEVICE AND THE WHOLE CHECK

def check_one(device: sweep.Device, made: DeviceTable, cfg: dict, models: Path,
              osdi: Path) -> dict:
    _, _, shift_v = settings(cfg)
    found = playback_check.verdict(playback(made, device, shift_v, models, osdi),
                                   cfg["checks"]["device"])
    moved = threshold(device, shift_v, cfg, models, osdi)
    return {"model": device.model, "nfin": device.nfin, "temp": device.temp, "shift_v": shift_v,
            "points": found["points"], "within": found["within"], "worst": found["worst"],
            "worst_ratio": found["worst_ratio"], "playback_pass": bool(found["pass"]), **moved,
            "pass": bool(found["pass"]) and moved["vth_pass"]}


def run(cfg: dict, folder: Path = table.FOLDER) -> list[dict]:
    """Every device of the check against its table under folder, in the order of [device] models."""
    chosen = devices(cfg)
    models = kit.kit_file(cfg["kit"]["models"])
    osdi = kit.kit_file(cfg["kit"]["osdi"])

    # every table, read before the first deck
    tables = [read_table(device, folder) for device in chosen]
    return pool.run(lambda pair: check_one(pair[0], pair[1], cfg, models, osdi),
                    list(zip(chosen, tables)))
