from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from .. import finfet, kit, kit_cell
from ..errors import KitError
from ..shift import defect, gate_source


@dataclass
class Corner:
    """What every deck of one (cell, corner) needs."""
    name: str
    temp: float
    vdd: float
    shifted: bool
    cell: kit_cell.Cell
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


def transistor_shifts(cfg: dict, cell: kit_cell.Cell, models: Path) -> list[Shift]:
    text = models.read_text()
    out = []
    for t in cell.transistors:
        hfin, tfin = finfet.fin_geometry(text, t.model)
        inputs = defect.inputs(cfg, t.polarity, hfin, tfin)
        area = finfet.width(t.nfin, hfin, tfin) * t.l
        out.append(Shift(t.name, t.model, t.nfin, tuple(t.fingers), defect.trap_count(area, inputs),
                         defect.eta(area, inputs), defect.mean_shift(area, inputs),
                         defect.sigma_shift(area, inputs)))
    return out


def prepare(cfg: dict, cell_name: str, corner: str, scope_dir: Path) -> Corner:
    if corner not in cfg["corners"]:
        raise KitError(f"corner {corner} is not in the configuration")
    spec = cfg["corners"][corner]
    models = kit.kit_file(cfg["kit"]["models"])
    osdi = kit.kit_file(cfg["kit"]["osdi"])
    cell = kit_cell.read_cell(cfg, cell_name)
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


def variant(c: Corner, shifts: dict[str, float], name: str, why: str) -> Corner:
    """c on its cell's netlist with these shifts (V, every transistor), written beside c's netlist
    as <cell>_<name>.sp; why heads the file."""
    if not c.shifted:
        raise KitError(f"{c.cell.name} {c.name}: a kit corner has no shifted variant")
    head = (f"* {c.cell.name} at {c.name}, {why}.\n"
            f"* Written by udalshift.cell.netlist; shifts:\n")
    head += "".join(f"*   {t}: {v * 1e3:.3f} mV\n" for t, v in shifts.items())
    text = head + gate_source.shifted_subckts(c.cell, shifts) + start_state(c.cell, c.vdd)
    path = c.netlist.parent / "variants" / f"{c.cell.name}_{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return dataclasses.replace(c, netlist=path)


def start_state(cell: kit_cell.Cell, vdd: float, output: str = "QN", instance: str = "xdut") -> str:
    """.nodeset lines that start the latch driving the output with its input at 0 V and its other
    node at vdd, for decks whose instance of the cell is xdut. With every input low at the operating
    point that latch is closed, and with some shifts the solver settles it half way, or one node
    set alone pulls the other half way: the transient then takes thousands of femtosecond steps to
    resolve it before the first clock edge overwrites it anyway."""
    def one(transistors: list, what: str):
        if len(transistors) != 1:
            raise KitError(f"{cell.name}: {len(transistors)} {what}, not one")
        return transistors[0]

    def gate_node(net: str) -> str:
        finger = next(t for t in cell.transistors if t.gate == net).fingers[0]
        for line in cell.subckts.splitlines():
            words = line.split()
            if words and words[0] == f"N{finger}":
                return words[2]
        raise KitError(f"{cell.name}: device N{finger} is not in the netlist")

    # the driver's input, and the output of the latch's inverter on the same input
    driver = one([t for t in cell.transistors if output in t.channel and t.polarity == "nmos"],
                 f"NMOS drive {output}")
    inverter = one([t for t in cell.transistors if t.gate == driver.gate and t.polarity == "nmos"
                    and output not in t.channel], f"NMOS besides the driver take {driver.gate}")
    other = one([net for net in inverter.channel if net.upper() not in {p.upper() for p in cell.ports}],
                f"inner nets on {inverter.name}")
    if not any(t.gate == other for t in cell.transistors):
        raise KitError(f"{cell.name}: net {other} gates no transistor, so it is no latch node")
    return (f"* the latch that drives {output} starts with {driver.gate} at 0 V and {other} at vdd\n"
            f".nodeset v({instance}.{gate_node(driver.gate)})=0 v({instance}.{gate_node(other)})={vdd:g}\n")
