from __future__ import annotations

import re
from dataclasses import dataclass, field

from . import cdl_match, kit
from .errors import KitError


@dataclass
class Device:
    """One device line of the extracted .sp, with its terminals resolved to nets."""
    name: str            # as in the kit (M11)
    model: str           # nmos_lvt, pmos_lvt, ...
    d: str
    g: str
    s: str
    b: str
    nfin: int
    l: float
    nodes: tuple = ()    # own node names (d, g, s, b) in the netlist

    @property
    def polarity(self) -> str:
        return self.model.split("_")[0]


@dataclass
class Transistor:
    """Fingers of one model on the same nets: one transistor of the .cdl."""
    name: str
    model: str
    gate: str
    channel: tuple       # sorted (drain, source) nets
    nfin: int
    l: float
    fingers: list = field(default_factory=list)
    bulk: str = ""

    @property
    def polarity(self) -> str:
        return self.model.split("_")[0]


def _join_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and inline $ comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_subckts(sp_text: str, cell: str) -> str:
    """The cell's subcircuit with the PM_ subcircuits it instantiates, as text of the kit's .sp."""
    wanted = []
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends[^\n]*$", sp_text,
                             re.M | re.S | re.I):
        name = match.group(1)
        if name == cell or name.startswith(f"PM_{cell}%"):
            wanted.append(match.group(0))
    if not any(re.match(rf"\.subckt\s+{re.escape(cell)}\s", text, re.I) for text in wanted):
        raise KitError(f"cell {cell} has no subcircuit in the netlist")
    return "\n".join(wanted) + "\n"


DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def _params(rest: str) -> dict:
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", rest)}


def _number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text, re.I)
    if not match:
        raise KitError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1)


def _size(line: str, params: dict) -> tuple[int, float]:
    """nfin and L of one device line."""
    if "nfin" not in params or "l" not in params:
        raise KitError(f"device line without nfin or L: {line}")
    if not re.fullmatch(r"\d+", params["nfin"]) or int(params["nfin"]) < 1:
        raise KitError(f"device line with nfin not a whole number of at least 1: {line}")
    try:
        length = _number(params["l"])
    except KitError as error:
        raise KitError(f"device line with L {error}: {line}") from None
    if length <= 0:
        raise KitError(f"device line with L not above zero: {line}")
    return int(params["nfin"]), length


def osdi_subckts(subckts: str) -> str:
    """Rewrite device lines for the OSDI BSIM-CMG: N-prefixed names, no W= (fins give the width)."""
    lines = []
    for line in _join_lines(subckts):
        match = DEVICE.match(line)
        if match:
            params = _params(match.group(7))
            _size(line, params)
            line = (f"NM{match.group(1)} {match.group(2)} {match.group(3)} {match.group(4)} "
                    f"{match.group(5)} {match.group(6)} L={params['l']} nfin={params['nfin']}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def devices(subckts: str, cell: str) -> list[Device]:
    """Devices of the cell with every terminal resolved through the PM_ subcircuits to its net."""
    lines = _join_lines(subckts)

    # nets of the PM_ instances
    net_of: dict[str, str] = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x_pm_") and words[-1].startswith(f"PM_{cell}%"):
            net = words[-1].split("%", 1)[1]
            for node in words[2:-1]:        # words[1] is the ground reference of the caps
                if node in net_of and net_of[node] != net:
                    raise KitError(f"node {node} is on nets {net_of[node]} and {net}")
                net_of[node] = net

    # device lines of the cell
    found: list[Device] = []
    inside = False
    for line in lines:
        if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I):
            inside = True
        elif re.match(r"\.ends\b", line, re.I):
            inside = False
        match = DEVICE.match(line) if inside else None
        if match:
            nfin, length = _size(line, _params(match.group(7)))
            nodes = tuple(match.group(index) for index in range(2, 6))
            drain, gate, source, bulk = (net_of.get(node, node) for node in nodes)
            found.append(Device(f"M{match.group(1)}", match.group(6), drain, gate, source, bulk,
                                nfin, length, nodes))
    if not found:
        raise KitError(f"cell {cell} has no devices in its subcircuit")
    return found


def group_transistors(extracted: list[Device]) -> list[Transistor]:
    """Devices of one model on the same gate, channel and bulk nets are fingers of one transistor.

    A shift belongs to a transistor and not to a finger, so the fingers are grouped back through
    the PM_ nets and the grouping is held to the kit's .cdl.
    """
    groups: dict[tuple, Transistor] = {}
    for device in extracted:
        key = (device.model, device.g, tuple(sorted((device.d, device.s))), device.b, device.l)
        transistor = groups.get(key)
        if transistor is None:
            transistor = groups[key] = Transistor(device.name, device.model, device.g, key[2], 0,
                                                  device.l, bulk=device.b)
        transistor.nfin += device.nfin
        transistor.fingers.append(device.name)
    return list(groups.values())


def _cdl_block(cdl_text: str, cell: str) -> str:
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s.*?^\.ENDS", cdl_text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"cell {cell} has no subcircuit in the .cdl")
    return match.group(0)


def cdl_transistors(cdl_text: str, cell: str) -> list[Transistor]:
    found = []
    for line in _join_lines(_cdl_block(cdl_text, cell)):
        match = DEVICE.match(line)
        if match:
            nfin, length = _size(line, _params(match.group(7)))
            name = f"M{match.group(1)}"
            found.append(Transistor(name, match.group(6), match.group(3),
                                    tuple(sorted((match.group(2), match.group(4)))), nfin, length,
                                    [name], bulk=match.group(5)))
    return found


def ports(netlist: str, cell: str) -> list[str]:
    """Ports of the cell's .subckt line, in order."""
    for line in _join_lines(netlist):
        match = re.match(rf"\.subckt\s+{re.escape(cell)}\s+(.*)$", line, re.I)
        if match:
            return match.group(1).split()
    raise KitError(f"cell {cell} has no subcircuit line")


@dataclass
class Cell:
    name: str
    ports: list            # in the kit .sp's order
    subckts: str           # PM_ subcircuits and the cell, rewritten for OSDI
    transistors: list
    schematic: dict = field(default_factory=dict)   # transistor name -> its Transistor of the .cdl


def cell_from_netlists(sp_text: str, cdl_text: str, cell: str) -> Cell:
    raw = cell_subckts(sp_text, cell)
    transistors = group_transistors(devices(raw, cell))
    sp_ports = ports(raw, cell)

    block = _cdl_block(cdl_text, cell)
    schematic = cdl_transistors(block, cell)
    names = cdl_match.check_against_cdl(transistors, schematic, sp_ports, ports(block, cell))
    by_name = {t.name: t for t in schematic}
    return Cell(cell, sp_ports, osdi_subckts(raw), transistors,
                {ours: by_name[theirs] for ours, theirs in names.items()})


def read_cell(cfg: dict, cell: str) -> Cell:
    return cell_from_netlists(kit.netlist_path(cfg, cell, "sp").read_text(),
                              kit.netlist_path(cfg, cell, "cdl").read_text(), cell)
