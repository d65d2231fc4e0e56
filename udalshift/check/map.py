from __future__ import annotations

import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

from .. import kit, spice
from ..errors import CheckError, KitError, SimulationError
from ..kit import ROOT
from ..liberty import reader

SCRIPTS = ROOT / "sta"
BUILD = ROOT / "build"
ABC_WRAPPER = SCRIPTS / "abc_wrapper.sh"
# Yosys commands that start ABC themselves; synth does too unless given -noabc
ABC_COMMANDS = {"abc", "abc9", "abc_new"}

# A guard against a hung Yosys, abc or OpenSTA, far above the second or so that the LFSR takes.
# A run that reaches it is a failure, never a result.
TIMEOUT_S = 600
# abc can hang with a long TMPDIR, so the run folder's own tmp is used only up to this length and
# a folder from tempfile otherwise.
TMPDIR_CHARS = 80

GENERIC_FLOP = re.compile(r"^\$_(AL|S)?DFF|^\$_DLATCH|^\$_SR_|^\$_FF_")
MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)
COMPLAINT = re.compile(r"\b(Warning|Error)\b")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
TIME_UNIT = re.compile(r"^\s*time\s+(\d+(?:\.\d+)?)(fs|ps|ns|us)\s*$", re.M)
POINT = re.compile(r"^(Startpoint|Endpoint): (\S+)", re.M)
UNIT_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}


# INPUTS

def kit_libraries(cfg: dict, cell: str) -> dict[str, Path]:
    """The kit's INVBUF and SIMPLE Liberty of the cell's flavour, where they lie."""
    try:
        upper = cfg["kit"]["flavours"][kit.flavour(cell)]
        return {name: kit.kit_file(f"{cfg['kit']['liberty_dir']}/"
                                   f"{cfg['kit'][name.lower() + '_liberty'].format(flavour_upper=upper)}")
                for name in ("INVBUF", "SIMPLE")}
    except KeyError as e:
        raise CheckError(f"the configuration's [kit] has no {e}") from None
    except KitError as e:
        raise CheckError(str(e)) from None


def written_flops(path: Path) -> set[str]:
    """Cells of the written Liberty that hold an ff group."""
    lib = reader.read(path)
    flops = {str(c.args[0]).strip('"') for c in lib.get_groups("cell") if c.get_groups("ff")}
    if not flops:
        raise CheckError(f"written Liberty {path} has no cell with an ff group")
    return flops


def kit_cells(paths: list[Path]) -> set[str]:
    """Cell names of the kit's gzipped Liberty, each file read whole."""
    cells: set[str] = set()
    for path in paths:
        found = [str(group.args[0]).strip('"') for group in reader.read(path).get_groups("cell")]
        if not found:
            raise CheckError(f"kit Liberty {path} names no cell")
        cells.update(found)
    return cells


def top_module(design: Path) -> str:
    if not design.is_file():
        raise CheckError(f"design {design} is missing")
    names = MODULE.findall(design.read_text())
    if len(names) != 1:
        raise CheckError(f"design {design} has {len(names)} modules, not one")
    return names[0]


def fill(template: Path, values: dict) -> str:
    if not template.is_file():
        raise CheckError(f"script template {template} is missing")
    try:
        return spice.fill(template.read_text(), values)
    except SimulationError as e:
        raise CheckError(f"{template}: {e}") from None


def tool(name: str) -> str:
    try:
        return kit.tool(name)
    except KitError as e:
        raise CheckError(str(e)) from None


# TOOL RUNS

@contextmanager
def short_tmpdir(folder: Path):
    own = folder / "tmp"
    if len(str(own)) <= TMPDIR_CHARS:
        shutil.rmtree(own, ignore_errors=True)
        own.mkdir(parents=True)
        yield own
    else:
        with tempfile.TemporaryDirectory(prefix="udalshift-") as tmp:
            yield Path(tmp)


def run_tool(command: list[str], folder: Path, log: str, env: dict | None = None) -> str:
    """Run one tool in the folder, keep its output in the log, and return the output."""
    name = Path(command[0]).name
    try:
        proc = subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, start_new_session=True)
    except OSError as e:
        raise CheckError(f"{name} could not be started: {e}") from None

    # Yosys starts yosys-abc, so a hung run is ended as a whole process group.
    with proc:
        try:
            output, _ = proc.communicate(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.communicate()
            raise CheckError(f"{name} did not finish within {TIMEOUT_S} s (run folder {folder})") from None
    (folder / log).write_text(output)

    if proc.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
        raise CheckError(f"{name} exited with {proc.returncode} ({'; '.join(errors[-2:]) or 'no error line'}), "
                         f"log {folder / log}")
    return output


# MAPPING

def stat_counts(text: str, source: str) -> dict[str, int]:
    """Cells by type from a Yosys stat -json report; the counts must add to num_cells."""
    try:
        design = json.loads(text)["design"]
        counts = dict(design["num_cells_by_type"])
        total = design["num_cells"]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as e:
        raise CheckError(f"{source} is not a Yosys stat -json report ({type(e).__name__}: {e})") from None
    if not all(isinstance(n, int) and n >= 0 for n in [total, *counts.values()]):
        raise CheckError(f"{source} has a cell count that is not a whole number")
    if sum(counts.values()) != total:
        raise CheckError(f"{source}: cells by type add to {sum(counts.values())}, num_cells is {total}")
    return counts


def rtl_flops(counts: dict[str, int], source: str) -> int:
    found = sum(n for cell, n in counts.items() if GENERIC_FLOP.match(cell))
    if not found:
        raise CheckError(f"{source}: the design has no flop after synth")
    return found


def judge(counts: dict[str, int], expected_flops: int, flops: set[str], kit_names: set[str]) -> dict:
    """The mapped cells against the written flops and the kit's cells."""
    generic = {cell: n for cell, n in counts.items() if cell.startswith("$")}
    flop_cells = {cell: n for cell, n in counts.items() if cell in flops}
    kit_used = {cell: n for cell, n in counts.items() if cell in kit_names and cell not in flops}
    other = {cell: n for cell, n in counts.items()
             if not cell.startswith("$") and cell not in flops and cell not in kit_names}
    mapped = sum(flop_cells.values())

    reasons = []
    if generic:
        reasons.append(f"generic cells left: {_listing(generic)}")
    if other:
        reasons.append(f"cells that are neither a written flop nor a kit cell: {_listing(other)}")
    if mapped != expected_flops:
        reasons.append(f"{mapped} written flops in the mapped design, the RTL has {expected_flops}")
    return {"cells": counts, "flops": mapped, "flop_cells": flop_cells, "rtl_flops": expected_flops,
            "generic": generic, "kit_cells": kit_used, "other": other, "reasons": reasons,
            "pass": not reasons}


def _listing(counts: dict[str, int]) -> str:
    return ", ".join(f"{n} {cell}" for cell, n in sorted(counts.items()))


def abc_outside_wrapper(script: str, wrapper: Path) -> list[str]:
    """Commands of a Yosys script that would start ABC other than through the wrapper: an abc
    without -exe naming it, or a synth without -noabc."""
    found = []
    for line in script.splitlines():
        lexer = shlex.shlex(line, posix=True, punctuation_chars=";")
        lexer.whitespace_split = True
        try:
            words = list(lexer)
        except ValueError as e:
            raise CheckError(f"Yosys script line {line.strip()!r} does not parse: {e}") from None

        # one command at a time
        while words:
            end = words.index(";") if ";" in words else len(words)
            command, words = words[:end], words[end + 1:]
            if not command:
                continue
            if command[0] in ABC_COMMANDS:
                exe = [command[k + 1] for k in range(len(command) - 1) if command[k] == "-exe"]
                if exe != [str(wrapper)]:
                    found.append(" ".join(command))
            elif command[0].startswith("synth") and ("-noabc" not in command or "-abc9" in command):
                found.append(" ".join(command))
    return found


def write_scripts(design: Path, top: str, liberty: Path, libraries: list[Path], netlist: Path,
                  folder: Path) -> Path:
    """Write map.abc and map.ys into the folder and return map.ys, which must start ABC only
    through the wrapper."""
    if not os.access(ABC_WRAPPER, os.X_OK):
        raise CheckError(f"ABC wrapper {ABC_WRAPPER} is missing or not executable")
    tool("yosys-abc")                            # the wrapper runs it from PATH
    (folder / "map.abc").write_text(fill(SCRIPTS / "map.abc", {
        "kit_libraries": " ".join(f'"{path}"' for path in libraries)}))
    script = fill(SCRIPTS / "map.ys", {
        "design": design, "top": top, "liberty": liberty, "abc_exe": ABC_WRAPPER,
        "abc_liberty": libraries[0], "abc_script": folder / "map.abc", "netlist": netlist})
    outside = abc_outside_wrapper(script, ABC_WRAPPER)
    if outside:
        raise CheckError(f"the Yosys script starts ABC outside {ABC_WRAPPER}: {'; '.join(outside)}")
    (folder / "map.ys").write_text(script)
    return folder / "map.ys"


def synthesise(design: Path, liberty: Path, libraries: list[Path], folder: Path) -> dict:
    """Map the design with Yosys to the written flops and the given kit libraries, and judge it."""
    top = top_module(design)
    flops = written_flops(liberty)
    cells = kit_cells(libraries)
    yosys = tool("yosys")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    for stale in (folder / "rtl_stat.json", folder / "mapped_stat.json", netlist):
        stale.unlink(missing_ok=True)

    write_scripts(design, top, liberty, libraries, netlist, folder)
    with short_tmpdir(folder) as tmp:
        output = run_tool([yosys, "-s", "map.ys"], folder, "yosys.log", dict(os.environ, TMPDIR=str(tmp)))

    for report in ("rtl_stat.json", "mapped_stat.json"):
        if not (folder / report).is_file():
            raise CheckError(f"yosys wrote no {folder / report}")
    if not netlist.is_file():
        raise CheckError(f"yosys wrote no mapped netlist {netlist}")
    rtl = stat_counts((folder / "rtl_stat.json").read_text(), str(folder / "rtl_stat.json"))
    mapped = stat_counts((folder / "mapped_stat.json").read_text(), str(folder / "mapped_stat.json"))

    result = judge(mapped, rtl_flops(rtl, str(folder / "rtl_stat.json")), flops, cells)
    warnings = [line.strip() for line in output.splitlines() if line.startswith("Warning:")]
    result.update(top=top, netlist=netlist, yosys_warnings=list(dict.fromkeys(warnings)))
    return result


# TIMING

def sta_report(text: str, source: str) -> dict:
    """Worst path of an OpenSTA report_checks with report_units: slack in ps, end points, and every
    line that names a warning or an error."""
    units = TIME_UNIT.findall(text)
    if len(units) != 1:
        raise CheckError(f"{source}: {len(units)} time units from report_units, not one")
    slacks = SLACK.findall(text)
    if len(slacks) != 1:
        raise CheckError(f"{source}: {len(slacks)} slack lines, not one")
    points = dict(POINT.findall(text))
    if set(points) != {"Startpoint", "Endpoint"}:
        raise CheckError(f"{source}: the path has no startpoint or endpoint")

    scale = float(units[0][0]) * UNIT_PS[units[0][1]]
    complaints = [line.strip() for line in text.splitlines() if COMPLAINT.search(line)]
    return {"slack_ps": float(slacks[0][0]) * scale, "met": slacks[0][1] == "MET",
            "startpoint": points["Startpoint"], "endpoint": points["Endpoint"],
            "sta_complaints": complaints, "pass": not complaints}


def timing(liberty: Path, invbuf: Path, simple: Path, netlist: Path, top: str, folder: Path,
           period_ps: float) -> dict:
    """OpenSTA's worst path of the mapped netlist under one clock on clk."""
    sta = tool("sta")
    (folder / "sta_map.tcl").write_text(fill(SCRIPTS / "sta_map.tcl", {
        "liberty": liberty, "invbuf": invbuf, "simple": simple, "netlist": netlist, "top": top,
        "period_ps": period_ps}))
    output = run_tool([sta, "-no_init", "-exit", "sta_map.tcl"], folder, "sta.log")
    return sta_report(output, str(folder / "sta.log"))


# CHECK

def run(design: Path, liberty: Path, libraries: dict[str, Path], folder: Path, period_ps: float) -> dict:
    """Map the design with the written Liberty and the kit's INVBUF and SIMPLE, then time it."""
    result = synthesise(design, liberty, [libraries["INVBUF"], libraries["SIMPLE"]], folder)
    result.update(design=design, liberty=liberty, folder=folder, period_ps=period_ps)
    if not result["pass"]:
        result["slack_ps"] = None
        result["reasons"].append("not timed, the mapping failed")
        return result

    timed = timing(liberty, libraries["INVBUF"], libraries["SIMPLE"], result["netlist"], result["top"],
                   folder, period_ps)
    result.update({key: value for key, value in timed.items() if key != "pass"})
    result["reasons"] = [f"OpenSTA: {line}" for line in timed["sta_complaints"]]
    result["pass"] = not result["reasons"]
    return result


def corner(cfg: dict, scope: str, corner_name: str, build: Path = BUILD) -> dict:
    """The mapping check of one corner of a scope, on build/<scope>/lib's written Liberty."""
    try:
        cells = cfg["scopes"][scope]["cells"]
        corners = cfg["scopes"][scope]["corners"]
        design = ROOT / cfg["checks"]["map"]["design"]
        period_ps = float(cfg["checks"]["map"]["period_ps"])
    except KeyError as e:
        raise CheckError(f"the configuration has no {e} for the mapping check of scope {scope}") from None
    if corner_name not in corners:
        raise CheckError(f"scope {scope} has no corner {corner_name}")

    try:
        flavours = {kit.flavour(cell) for cell in cells}
    except KitError as e:
        raise CheckError(str(e)) from None
    if len(flavours) != 1:
        raise CheckError(f"scope {scope} holds cells of {len(flavours)} flavours, the check maps to one")

    liberty = build / scope / "lib" / f"udalshift_asap7_seq_{corner_name}.lib"
    result = run(design, liberty, kit_libraries(cfg, cells[0]), build / scope / "map" / corner_name, period_ps)
    result["corner"] = corner_name
    return result
