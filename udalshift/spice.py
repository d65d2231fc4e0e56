"""Fill a deck template, run ngspice on it in its own folder, and read back "name = value" lines.

ngspice 45 prints a failed .meas and still exits 0, so every output is read line by line: a failed
measurement that the caller did not list as may-fail, any ngspice error, a non-zero exit, a missing
or non-finite value raises SimulationError naming the run's folder. Nothing is defaulted and nothing
failed is cached.
"""

from __future__ import annotations

import fnmatch
import math
import os
import re
import subprocess
import threading
from pathlib import Path

from . import cache
from .kit import ROOT, tool

DECKS = Path(__file__).resolve().parent / "decks"
# A guard against a hung simulator (a transient that stalls on a tiny time step), far above the
# longest deck here (about 2 minutes); a run that reaches it is a failure, never a result.
HUNG_S = 1200
BUILD = ROOT / "build"


# Counted over this process: decks run, analyses run (transient or operating point), decks
# answered from the cache.
COUNTS = {"decks": 0, "analyses": 0, "cached": 0}
_lock = threading.Lock()


class SimulationError(Exception):
    def __init__(self, message: str, folder: Path | None = None):
        super().__init__(f"{message} (run folder {folder})" if folder else message)
        self.folder = folder


def template(name: str) -> str:
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"deck template {path} is missing")
    return path.read_text()


def fill(text: str, values: dict) -> str:
    """Replace every @name@ placeholder; a placeholder without a value is an error."""
    missing = set(re.findall(r"@(\w+)@", text)) - set(values)
    if missing:
        raise SimulationError(f"deck placeholders without a value: {sorted(missing)}")
    return re.sub(r"@(\w+)@", lambda m: str(values[m.group(1)]), text)


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# node voltages written by wrnodev: ".ic v(node) = value", one block per file, each opened by a comment
NODE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$")
NODE_BLOCK = "* Intermediate Transient Solution"
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed", re.I)
MEAS_ERROR = re.compile(r"^\s*Error:\s+measure\s+(\w+)\s", re.I)
BAD = re.compile(r"error|timestep too small|aborted|fatal|singular|no simulations run|"
                 r"interrupted", re.I)


def parse(output: str, may_fail=(), expect=()) -> dict:
    """Figures printed as "name = value"; failed measurements must match a may_fail pattern. Node
    voltages that a deck prints from wrnodev files come back as a list of blocks, in order."""
    values: dict[str, float] = {}
    failed: list[str] = []
    nodes: list[dict[str, float]] = []
    for line in output.splitlines():
        if line.startswith(NODE_BLOCK):
            nodes.append({})
            continue
        n = NODE.match(line)
        if n:
            if not nodes:
                raise SimulationError(f"node voltage outside a block: {line.strip()}")
            nodes[-1][n.group(1)] = float(n.group(2))
            continue
        f = FAILED.match(line)
        if f:
            name = f.group(1).lower()
            if not any(fnmatch.fnmatch(name, p.lower()) for p in may_fail):
                raise SimulationError(f"measurement {name} failed and is not listed as may-fail")
            failed.append(name)
            continue
        if MEAS_ERROR.match(line):
            continue                      # the line that names why a measurement failed
        if BAD.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")
        v = VALUE.match(line)
        if v:
            name = v.group(1).lower()
            try:
                x = float(v.group(2))
            except ValueError:
                continue                  # an echo with words, not a figure
            if not math.isfinite(x):
                raise SimulationError(f"measurement {name} is not finite: {v.group(2)}")
            if name in values:
                raise SimulationError(f"measurement {name} printed twice")
            values[name] = x
    for name in expect:
        name = name.lower()
        if name not in values and name not in failed:
            raise SimulationError(f"measurement {name} is missing from the output")
    result = {"values": values, "failed": failed}
    if nodes:
        result["nodes"] = nodes
    return result


def spiceinit(osdi: Path) -> str:
    return f"osdi {osdi}\nset num_threads=1\n"


def run(deck: str, files: list[Path], osdi: Path, may_fail=(), expect=(),
        build: Path = BUILD) -> dict:
    """Run one deck (cached): returns {"values": {name: float}, "failed": [names]}."""
    files = [Path(f) for f in files] + [Path(osdi)]
    for f in files:
        if not f.is_file():
            raise SimulationError(f"file {f} read by the deck is missing")
    k = cache.key(deck + spiceinit(osdi) + repr(sorted(may_fail)), files)
    hit = cache.load(build / "cache", k)
    if hit is not None:
        for name in expect:
            if name.lower() not in hit["values"] and name.lower() not in hit["failed"]:
                break
        else:
            with _lock:
                COUNTS["cached"] += 1
            return hit
    folder = build / "runs" / k
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=HUNG_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish within {HUNG_S} s (a hung run)", folder) from None
    out = proc.stdout + "\n" + proc.stderr
    (folder / "ngspice.out").write_text(out)
    with _lock:
        COUNTS["decks"] += 1
        COUNTS["analyses"] += out.count("Doing analysis at TEMP")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited with {proc.returncode}", folder)
    try:
        result = parse(out, may_fail, expect)
    except SimulationError as e:
        raise SimulationError(str(e), folder) from None
    cache.store(build / "cache", k, result)
    return result
