from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

from .errors import KitError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "asap7.toml"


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
    match = re.search(r"_ASAP7_75t_(L|R|SL)$", cell)
    if not match:
        raise KitError(f"cell name {cell} does not end in _ASAP7_75t_L, _R or _SL")
    return match.group(1)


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
    path = lef_path(cfg, cell)
    name = re.escape(cell)
    macro = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", path.read_text(),
                      re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+(\d+(?:\.\d*)?)\s+BY\s+(\d+(?:\.\d*)?)\s*;",
                               macro.group(1), re.M)
    if not size:
        raise KitError(f"cell {cell} has no MACRO with SIZE in {path}")
    area = round(float(size.group(1)) * float(size.group(2)), 6)
    if area <= 0:
        raise KitError(f"cell {cell} has a SIZE of zero area in {path}")
    return area
