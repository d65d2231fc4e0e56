"""Where the kit's files are, and what a cell's transistor netlist holds.

The kit's .sp netlists are extracted: each cell is a subcircuit of devices whose terminals reach
their nets through PM_ parasitic subcircuits, and some transistors are split into fingers. A shift
belongs to a transistor, so fingers are grouped back into transistors through the PM_ nets and the
grouping is checked against the kit's .cdl (transistor count and fins per transistor).
"""

from __future__ import annotations

import os
import re
import shutil
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "asap7.toml"


class KitError(Exception):
    """A kit file, variable, tool or netlist that is missing or not as expected."""


def load_config(path: Path | str = CONFIG) -> dict:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"configuration file {path} is missing")
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise KitError(f"configuration file {path} does not parse: {e}") from e


def expand(path: str) -> Path:
    """Expand $PDK_ROOT and $FLOW_HOME; a missing variable stops with its name."""
    for var in re.findall(r"\$(\w+)", path):
        if not os.environ.get(var):
            raise KitError(f"environment variable ${var} is not set (needed for {path})")
    return Path(os.path.expandvars(path))


def kit_file(path: str) -> Path:
    p = expand(path)
    if not p.exists():
        raise KitError(f"kit file {p} is missing")
    return p


def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise KitError(f"tool '{name}' is not on PATH")
    return found


def flavour(cell: str) -> str:
    """Netlist flavour suffix of an ASAP7 cell name: L, R or SL."""
    m = re.search(r"_ASAP7_75t_(L|R|SL)$", cell)
    if not m:
        raise KitError(f"cell name {cell} does not end in _ASAP7_75t_L, _R or _SL")
    return m.group(1)


def netlist_path(cfg: dict, cell: str, ext: str) -> Path:
    return kit_file(f"{cfg['kit']['netlist_dir']}/asap7sc7p5t_28_{flavour(cell)}.{ext}")


def seq_liberty_path(cfg: dict, cell: str) -> Path:
    upper = cfg["kit"]["flavours"][flavour(cell)]
    name = cfg["kit"]["seq_liberty"].format(flavour_upper=upper)
    return kit_file(f"{cfg['kit']['liberty_dir']}/{name}")


def lef_path(cfg: dict, cell: str) -> Path:
    return kit_file(f"{cfg['kit']['lef_dir']}/asap7sc7p5t_28_{flavour(cell)}_1x_220121a.lef")


def cell_area(cfg: dict, cell: str) -> float:
    """Cell area in um2 from the SIZE of its LEF macro."""
    text = lef_path(cfg, cell).read_text()
    m = re.search(rf"MACRO {re.escape(cell)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise KitError(f"cell {cell} has no MACRO with SIZE in {lef_path(cfg, cell)}")
    return round(float(m.group(1)) * float(m.group(2)), 6)


# ---------------------------------------------------------------- netlists

@dataclass
class Device:
    """One device line of the extracted .sp, with its terminals resolved to nets."""
    name: str            # as in the kit, e.g. M11
    model: str           # nmos_lvt, pmos_lvt, ...
    d: str
    g: str
    s: str
    b: str
    nfin: int
    l: float
    nodes: tuple = ()    # the device's own node names (d, g, s, b) in the netlist

    @property
    def polarity(self) -> str:
        return self.model.split("_")[0]


@dataclass
class Transistor:
    """Fingers on the same nets, of one model: one transistor of the .cdl."""
    name: str
    model: str
    gate: str
    channel: tuple       # sorted (drain, source) nets
    nfin: int
    l: float
    fingers: list = field(default_factory=list)

    @property
    def polarity(self) -> str:
        return self.model.split("_")[0]


def _join_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and inline $ comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def cell_subckts(sp_text: str, cell: str) -> str:
    """The cell's subcircuit with the PM_ subcircuits it instantiates, as text of the kit's .sp."""
    wanted = []
    for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends[^\n]*$", sp_text, re.M | re.S | re.I):
        name = m.group(1)
        if name == cell or name.startswith(f"PM_{cell}%"):
            wanted.append(m.group(0))
    if not any(re.match(rf"\.subckt\s+{re.escape(cell)}\s", w, re.I) for w in wanted):
        raise KitError(f"cell {cell} has no subcircuit in the netlist")
    return "\n".join(wanted) + "\n"


DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def _params(rest: str) -> dict:
    return {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", rest)}


def _number(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise KitError(f"not a number: {text}")
    scale = {"": 1, "n": 1e-9, "u": 1e-6, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def osdi_subckts(subckts: str) -> str:
    """Rewrite device lines for the OSDI BSIM-CMG: N-prefixed names, no W= (fins give the width)."""
    out = []
    for line in _join_lines(subckts):
        m = DEVICE.match(line)
        if m:
            p = _params(m.group(7))
            if "nfin" not in p or "l" not in p:
                raise KitError(f"device line without nfin or L: {line}")
            line = (f"NM{m.group(1)} {m.group(2)} {m.group(3)} {m.group(4)} {m.group(5)} "
                    f"{m.group(6)} L={p['l']} nfin={p['nfin']}")
        out.append(line)
    return "\n".join(out) + "\n"


def devices(subckts: str, cell: str) -> list[Device]:
    """Devices of the cell with every terminal resolved through the PM_ subcircuits to its net."""
    lines = _join_lines(subckts)
    net_of: dict[str, str] = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x_pm_") and words[-1].startswith(f"PM_{cell}%"):
            net = words[-1].split("%", 1)[1]
            for node in words[2:-1]:        # words[1] is the ground reference of the caps
                if node in net_of and net_of[node] != net:
                    raise KitError(f"node {node} is on nets {net_of[node]} and {net}")
                net_of[node] = net
    body = False
    found: list[Device] = []
    for line in lines:
        if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I):
            body = True
            continue
        if not body:
            continue
        m = DEVICE.match(line)
        if m:
            p = _params(m.group(7))
            nodes = tuple(m.group(i) for i in range(2, 6))
            d, g, s, b = (net_of.get(n, n) for n in nodes)
            found.append(Device(f"M{m.group(1)}", m.group(6), d, g, s, b,
                                int(p["nfin"]), _number(p["l"]), nodes))
    if not found:
        raise KitError(f"cell {cell} has no devices in its subcircuit")
    return found


def group_transistors(devs: list[Device]) -> list[Transistor]:
    """Devices of one model on the same gate, channel and bulk nets are fingers of one transistor."""
    groups: dict[tuple, Transistor] = {}
    for dv in devs:
        key = (dv.model, dv.g, tuple(sorted((dv.d, dv.s))), dv.b, dv.l)
        t = groups.get(key)
        if t is None:
            t = groups[key] = Transistor(dv.name, dv.model, dv.g, key[2], 0, dv.l)
        t.nfin += dv.nfin
        t.fingers.append(dv.name)
    return list(groups.values())


def cdl_transistors(cdl_text: str, cell: str) -> list[Transistor]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s.*?^\.ENDS", cdl_text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"cell {cell} has no subcircuit in the .cdl")
    out = []
    for line in _join_lines(m.group(0)):
        dm = DEVICE.match(line)
        if dm:
            p = _params(dm.group(7))
            out.append(Transistor(f"M{dm.group(1)}", dm.group(6), dm.group(3),
                                  tuple(sorted((dm.group(2), dm.group(4)))), int(p["nfin"]),
                                  _number(p["l"]), [f"M{dm.group(1)}"]))
    return out


def _signature(t: Transistor, ports: set[str]) -> tuple:
    """What a transistor looks like from outside: model, fins, and which ports it touches."""
    def name(n: str) -> str:
        return n.upper() if n.upper() in ports else "*"
    return (t.model, t.nfin, name(t.gate), tuple(sorted(name(n) for n in t.channel)))


def check_against_cdl(transistors: list[Transistor], cdl: list[Transistor], ports: list[str]) -> None:
    """The grouping must give the .cdl's transistors: count, fins, and port connections."""
    if len(transistors) != len(cdl):
        raise KitError(f"grouping gives {len(transistors)} transistors, the .cdl has {len(cdl)}")
    up = {p.upper() for p in ports}
    a = Counter(_signature(t, up) for t in transistors)
    b = Counter(_signature(t, up) for t in cdl)
    if a != b:
        raise KitError(f"grouped transistors differ from the .cdl: extra {dict(a - b)}, missing {dict(b - a)}")


def ports(subckts: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", subckts, re.M | re.I)
    if not m:
        raise KitError(f"cell {cell} has no subcircuit line")
    return m.group(1).split()


@dataclass
class Cell:
    name: str
    ports: list            # in the kit .sp's order
    subckts: str           # PM_ subcircuits and the cell, rewritten for OSDI
    transistors: list


def read_cell(cfg: dict, cell: str) -> Cell:
    sp_text = netlist_path(cfg, cell, "sp").read_text()
    raw = cell_subckts(sp_text, cell)
    trs = group_transistors(devices(raw, cell))
    prt = ports(raw, cell)
    check_against_cdl(trs, cdl_transistors(netlist_path(cfg, cell, "cdl").read_text(), cell), prt)
    return Cell(cell, prt, osdi_subckts(raw), trs)


# ---------------------------------------------------------------- geometry

def fin_geometry(model_text: str, model: str) -> tuple[float, float]:
    """hfin and tfin (m) of one model card."""
    m = re.search(rf"^\.model\s+{re.escape(model)}\s.*?(?=^\.model|\Z)", model_text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"model {model} is not in the model file")
    card = m.group(0)
    vals = {}
    for key in ("hfin", "tfin"):
        k = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card)
        if not k:
            raise KitError(f"model {model} has no {key}")
        vals[key] = float(k.group(1))
    return vals["hfin"], vals["tfin"]


def width(nfin: int, hfin: float, tfin: float) -> float:
    """Effective width of a FinFET: each fin conducts on both sides and the top."""
    return nfin * (2 * hfin + tfin)
