from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..shift import defect, gate_source


@dataclass
class Corner:
    """What every deck of one (cell, corner) needs."""
    name: str
    temp: float
    vdd: float
    shifted: bool
    cell: kit.Cell
    netlist: Path
    models: Path
    osdi: Path
    shifts: list           # Shift of every transistor; empty for a kit corner

    @property
    def files(self) -> list[Path]:
        return [self.models, self.netlist]


@dataclass(frozen=True)
class Shift:
    """The defect-centric shift of one transistor, on its total fins."""
    transistor: str
    model: str
    nfin: int
    fingers: tuple
    traps: float           # NT, the mean number of charged traps
    eta_v: float           # mean shift per trap
    mean_v: float          # eta*NT, the shift the end-of-life netlist carries
    sigma_v: float         # eta*sqrt(2*NT)


def transistor_shifts(cfg: dict, cell: kit.Cell, models: Path) -> list[Shift]:
    text = models.read_text()
    out = []
    for t in cell.transistors:
        hfin, tfin = kit.fin_geometry(text, t.model)
        inputs = defect.inputs(cfg, t.polarity, hfin, tfin)
        area = kit.width(t.nfin, hfin, tfin) * t.l
        out.append(Shift(t.name, t.model, t.nfin, tuple(t.fingers), defect.trap_count(area, inputs),
                         defect.eta(area, inputs), defect.mean_shift(area, inputs),
                         defect.sigma_shift(area, inputs)))
    return out


def prepare(cfg: dict, cell_name: str, corner: str, scope_dir: Path) -> Corner:
    if corner not in cfg["corners"]:
        raise kit.KitError(f"corner {corner} is not in the configuration")
    spec = cfg["corners"][corner]
    models = kit.kit_file(cfg["kit"]["models"])
    osdi = kit.kit_file(cfg["kit"]["osdi"])
    cell = kit.read_cell(cfg, cell_name)
    shifts = transistor_shifts(cfg, cell, models) if spec["shifted"] else []
    if spec["shifted"]:
        head = (f"* {cell_name} with every transistor's mean end-of-life threshold shift eta*NT on\n"
                f"* each finger's gate (defect-centric model; Not and eta_ref are ASSUMED inputs).\n"
                f"* Written by udalshift.cell.netlist from the kit's .sp; mean shifts:\n")
        head += "".join(f"*   {s.transistor}: {s.mean_v * 1e3:.3f} mV\n" for s in shifts)
        body = gate_source.shifted_subckts(cell, {s.transistor: s.mean_v for s in shifts})
    else:
        head = (f"* {cell_name} as in the kit's .sp, devices renamed for the OSDI BSIM-CMG.\n"
                f"* Written by udalshift.cell.netlist.\n")
        body = cell.subckts
    path = (scope_dir / "netlists" / corner / f"{cell_name}.sp").resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    text = head + body
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return Corner(corner, float(spec["temp"]), float(cfg["supply"]["vdd"]), spec["shifted"],
                  cell, path, models, osdi, shifts)


def deck_values(c: Corner, tmax_ps: float) -> dict:
    """Placeholders common to every cell deck."""
    return {
        "cell": c.cell.name, "corner": c.name, "models": c.models, "netlist": c.netlist,
        "temp": c.temp, "vdd": c.vdd, "ports": " ".join(c.cell.ports), "tmax": f"{tmax_ps}e-12",
        "vmid": 0.5 * c.vdd, "vlow": 0.1 * c.vdd, "vhigh": 0.9 * c.vdd,
    }
