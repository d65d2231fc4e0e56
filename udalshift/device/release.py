from __future__ import annotations

from pathlib import Path

from .. import finfet, kit, pool
from ..progress import Progress
from . import sweep, table

METHOD = "gm and gds are the OSDI BSIM-CMG model's own operating-point values (@N1[gm], @N1[gds])"


def devices(cfg: dict) -> list[sweep.Device]:
    settings = cfg["device"]
    return [sweep.Device(model, nfin, float(temp), float(settings["length_nm"]))
            for model in settings["models"] for nfin in settings["nfins"] for temp in settings["temps"]]


def build(cfg: dict, folder: Path, run: str) -> list[dict]:
    """Every device's table, written under folder, and its constant-current Vth."""
    settings = cfg["device"]
    models = kit.kit_file(cfg["kit"]["models"])
    osdi = kit.kit_file(cfg["kit"]["osdi"])
    text = models.read_text()
    geometry = {model: finfet.fin_geometry(text, model) for model in settings["models"]}
    grid = sweep.Sweep(0.0, float(settings["vmax"]), float(settings["step"]))
    grid.values                                   # a grid that is no whole number of steps stops here

    # progress by model and temperature
    jobs = devices(cfg)
    groups: dict[str, tuple[int, int]] = {}
    for device in jobs:
        count, decks = groups.get(_group(device), (0, 0))
        groups[_group(device)] = (count + 1, decks + 2)
    progress = Progress("udalshift device", groups)

    def one(device: sweep.Device) -> dict:
        with progress.job(_group(device)):
            found = sweep.currents(device, grid, grid, models, osdi)
            made = table.DeviceTable(device.model, device.nfin, device.temp, grid.values, grid.values,
                                     found["id"], found["gm"], found["gds"], METHOD, run)
            path = table.path_of(device.model, device.nfin, device.temp, folder)
            table.write(made, path)
            hfin, tfin = geometry[device.model]
            current = sweep.criterion(device, hfin, tfin, float(settings["icrit_na_per_square"]))
            threshold = sweep.vth(device, float(settings["vth_vds"]), float(settings["vmax"]),
                                  float(settings["vth_step"]), current, models, osdi)
        return {"model": device.model, "nfin": device.nfin, "temp": device.temp,
                "extrapolated": made.extrapolated, "criterion_a": current, "vth_v": threshold,
                "table": path.name}

    folder.mkdir(parents=True, exist_ok=True)
    return pool.run(one, jobs)


def _group(device: sweep.Device) -> str:
    return f"{device.model} {device.temp:g} C"
