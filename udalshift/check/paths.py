from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..cell import netlist
from ..errors import CheckError, SimulationError
from ..kit import ROOT
from ..liberty import reader, tables

CELL = "DFFHQNx2_ASAP7_75t_L"
TOP = "chain3"
NETS = ("n1", "n2", "n3")                  # QN of ff1, ff2 and ff3
PATHS = (("ff1", "ff2"), ("ff2", "ff3"))
EDGES = ("rise", "fall")
PERIOD_PS = 1000.0
TCL = ROOT / "sta" / "paths.tcl"
STA_LIMIT_S = 300                          # far above a run of about a second

# The SDF holds delays to SDF_DIGITS decimals of a ps and OpenSTA keeps delays in single precision,
# so a figure read back from the SDF may differ from the first by half the SDF's last digit plus
# one unit in the last place of a float.
SDF_DIGITS = 4
FLOAT_ULP = 2.0 ** -23

LINE = re.compile(r"^path (liberty|sdf) (ff\d) (ff\d) (rise|fall) (-?\d+\.\d+)$")
ANNOTATED = re.compile(r"^annotated (\d+) of (\d+) cell arcs$")


@dataclass
class PathDelay:
    launch: str
    capture: str
    edge: str               # of the data at the capturing D
    sta_ps: float
    spice_ps: float

    @property
    def error(self) -> float:
        return (self.sta_ps - self.spice_ps) / self.spice_ps


# JUDGE

def verdict(found: list[PathDelay], bound_pct: float) -> dict:
    """Every path within bound_pct of ngspice, and the one furthest off."""
    if not found:
        raise CheckError("no paths to compare")
    worst = max(found, key=lambda p: abs(p.error))
    return {"pass": all(abs(p.error) * 100 <= bound_pct for p in found), "worst": worst,
            "paths": found, "bound_pct": bound_pct}


# LIBERTY

def d_capacitance(text: str, source: str) -> dict[str, float]:
    """rise_capacitance and fall_capacitance (fF) of the flop's D pin."""
    lib = reader.parse(text, source)
    pins = [g for g in tables.cell(lib, CELL, source).get_groups("pin") if str(g.args[0]).strip('"') == "D"]
    if len(pins) != 1:
        raise CheckError(f"{source}: {CELL} has {len(pins)} pins named D, not one")
    out = {}
    for edge in EDGES:
        value = pins[0][f"{edge}_capacitance"]
        if value is None:
            raise CheckError(f"{source}: {CELL} pin D has no {edge}_capacitance")
        out[edge] = float(value)
    return out


# OPENSTA

def sta_output(text: str) -> dict:
    """{(source, launch, capture, edge): ps} and the annotation count (annotated, total) from the
    lines OpenSTA printed; any other line fails."""
    figures: dict[tuple, float] = {}
    annotated = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if re.search(r"warning|error", line, re.I):
            raise CheckError(f"sta: {line}")
        m = LINE.match(line)
        if m:
            key = m.groups()[:4]
            if key in figures:
                raise CheckError(f"sta printed {' '.join(key)} twice")
            figures[key] = float(m.group(5))
            continue
        m = ANNOTATED.match(line)
        if m:
            annotated = (int(m.group(1)), int(m.group(2)))
            continue
        raise CheckError(f"sta printed a line the check does not read: {line}")
    return {"figures": figures, "annotated": annotated}


def readback(parsed: dict) -> dict[tuple, float]:
    """The Liberty figures, once the SDF read back has annotated every flop and given them again."""
    figures = parsed["figures"]
    for source in ("liberty", "sdf"):
        for launch, capture in PATHS:
            for edge in EDGES:
                if (source, launch, capture, edge) not in figures:
                    raise CheckError(f"sta printed no {source} figure for {launch} -> {capture} "
                                     f"{edge}")
    if parsed["annotated"] is None:
        raise CheckError("sta printed no annotation count after read_sdf")
    annotated, total = parsed["annotated"]
    if annotated != total or total != len(NETS):
        raise CheckError(f"read_sdf annotated {annotated} of {total} cell arcs, expected "
                         f"{len(NETS)} of {len(NETS)}")
    out = {}
    for launch, capture in PATHS:
        for edge in EDGES:
            first = figures[("liberty", launch, capture, edge)]
            again = figures[("sdf", launch, capture, edge)]
            if abs(again - first) > 0.5 * 10.0 ** -SDF_DIGITS + abs(first) * FLOAT_ULP:
                raise CheckError(f"{launch} -> {capture} {edge}: {first} ps from the Liberty but "
                                 f"{again} ps from the SDF read back")
            out[(launch, capture, edge)] = first
    return out


def sta_paths(cfg: dict, liberty: Path, design: Path, folder: Path) -> dict[tuple, float]:
    """OpenSTA's path delays (ps) by (launch, capture, edge); the run's files go in folder."""
    sta = shutil.which("sta")
    if not sta:
        raise CheckError("tool 'sta' is not on PATH")
    if not TCL.is_file():
        raise CheckError(f"{TCL} is missing")
    checks = cfg["checks"]["paths"]
    folder.mkdir(parents=True, exist_ok=True)
    caps = " ".join(f"{net} {cap}" for net, cap in zip(NETS, checks["wire_ff"]))
    (folder / "run.tcl").write_text(
        f"set liberty {{{liberty}}}\n"
        f"set design {{{design}}}\n"
        f"set top {TOP}\n"
        f"set clock_period {PERIOD_PS}\n"
        f"set clock_slew {checks['clock_slew_ps']}\n"
        f"set wire_caps {{{caps}}}\n"
        f"set sdf_file {{{folder / f'{TOP}.sdf'}}}\n"
        f"set sdf_digits {SDF_DIGITS}\n"
        f"source {{{TCL}}}\n")
    try:
        proc = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=STA_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"sta did not finish within {STA_LIMIT_S} s (run folder {folder})") \
            from None
    output = proc.stdout + "\n" + proc.stderr
    (folder / "sta.out").write_text(output)
    try:
        parsed = sta_output(output)
        if proc.returncode != 0:
            raise CheckError(f"sta exited with {proc.returncode}")
        return readback(parsed)
    except CheckError as e:
        raise CheckError(f"{e} (run folder {folder})") from None


# NGSPICE

def spice_paths(cfg: dict, c: netlist.Corner, build: Path) -> dict[tuple, float]:
    """ngspice's path delays (ps) by (launch, capture, edge) on the corner's netlist."""
    checks = cfg["checks"]["paths"]
    values = netlist.deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(slew=f"{checks['clock_slew_ps']}e-12", period=f"{PERIOD_PS}e-12")
    if sorted(c.cell.ports) != ["CLK", "D", "QN", "VDD", "VSS"]:
        raise CheckError(f"{CELL} has ports {c.cell.ports}, the chain connects CLK, D, QN, VDD "
                         f"and VSS")
    drives = {"ff1": ("D", "n1"), "ff2": ("n1", "n2"), "ff3": ("n2", "n3")}
    for k, (name, (data, out)) in enumerate(drives.items()):
        pins = {"VSS": "VSS", "VDD": "VDD", "CLK": "CLK", "D": data, "QN": out}
        values[name] = " ".join(pins[p] for p in c.cell.ports)
        values[f"wire{k + 1}"] = f"{checks['wire_ff'][k]}e-15"
    deck = spice.fill(spice.template("path_chain"), values)
    delays = [f"{launch}_{capture}_{edge}" for launch, capture in PATHS for edge in EDGES]
    rails = [f"{net}_t{k}" for net in NETS for k in (4, 5, 6)]
    v = spice.run(deck, c.files, c.osdi, expect=delays + rails, build=build)["values"]

    # every net high before edge 4, low after it, high again after edge 5
    high, low = 0.9 * c.vdd, 0.1 * c.vdd
    for net in NETS:
        if not (v[f"{net}_t4"] > high and v[f"{net}_t5"] < low and v[f"{net}_t6"] > high):
            raise SimulationError(
                f"{CELL} chain at {c.name}: {net} did not switch rail to rail "
                f"({v[f'{net}_t4']:.4f}, {v[f'{net}_t5']:.4f}, {v[f'{net}_t6']:.4f} V)")
    return {(launch, capture, edge): v[f"{launch}_{capture}_{edge}"] * 1e12
            for launch, capture in PATHS for edge in EDGES}


# CHECK

def corner(cfg: dict, scope: str, corner_name: str, build: Path = spice.BUILD) -> dict:
    """Every flop-to-flop path of the design at one corner: verdict() with the corner's timings."""
    checks = cfg["checks"]["paths"]
    scope_dir = build / scope
    liberty = scope_dir / "lib" / f"udalshift_asap7_seq_{corner_name}.lib"
    design = ROOT / checks["design"]
    cell_netlist = scope_dir / "netlists" / corner_name / f"{CELL}.sp"
    if len(checks["wire_ff"]) != len(NETS):
        raise CheckError(f"[checks.paths] wire_ff has {len(checks['wire_ff'])} values, the chain "
                         f"has {len(NETS)} nets")
    if not liberty.is_file():
        raise CheckError(f"Liberty {liberty} is missing")
    pin_capacitance = d_capacitance(liberty.read_text(), str(liberty))
    for path, what in ((design, "design"), (cell_netlist, "netlist")):
        if not path.is_file():
            raise CheckError(f"{what} {path} is missing")
    if len(re.findall(rf"^\s*{CELL}\s+ff[123]\s*\(", design.read_text(), re.M)) != len(NETS):
        raise CheckError(f"design {design} does not hold ff1, ff2 and ff3 as {CELL}")
    if not shutil.which("ngspice"):
        raise CheckError("tool 'ngspice' is not on PATH")

    # prepare() rewrites the netlist only when the kit or the configuration gives another one, and
    # then the Liberty was characterised on a netlist that no longer stands.
    written = cell_netlist.read_text()
    c = netlist.prepare(cfg, CELL, corner_name, scope_dir)
    if cell_netlist.read_text() != written:
        raise CheckError(f"netlist {cell_netlist} was out of date with the kit and configuration "
                         f"(rewritten now); run make lib")

    start = time.time()
    sta = sta_paths(cfg, liberty, design, scope_dir / "paths" / corner_name)
    sta_s = time.time() - start

    start = time.time()
    simulated = spice_paths(cfg, c, build)
    spice_s = time.time() - start

    found = [PathDelay(launch, capture, edge, sta[(launch, capture, edge)],
                       simulated[(launch, capture, edge)])
             for launch, capture in PATHS for edge in EDGES]
    result = verdict(found, checks["bound_pct"])
    result.update(corner=corner_name, d_capacitance_ff=pin_capacitance, sta_s=sta_s,
                  spice_s=spice_s)
    return result
