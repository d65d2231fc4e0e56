from __future__ import annotations

import contextlib
import fnmatch
import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from . import cache
from .errors import SimulationError
from .kit import ROOT, tool

DECKS = Path(__file__).resolve().parent / "decks"
# A guard against a hung simulator (a transient that stalls on a tiny time step), far above the
# longest deck here (about 2 minutes); a run that reaches it is a failure, never a result.
HUNG_S = 1200
BUILD = ROOT / "build"


# decks run, analyses run (transient or operating point) and decks answered from the cache, over
# this process and over the calls inside counting()
COUNTS = {"decks": 0, "analyses": 0, "cached": 0}
_lock = threading.Lock()
_local = threading.local()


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
# Under KLU a Newton step toward an operating point can meet a singular matrix, and ngspice then
# steps gmin or the sources instead. The warning is harmless only when such a stepping completes.
STEPPING_COMPLETED = re.compile(r"^Note: .*stepping completed\s*$", re.I)
SINGULAR = re.compile(r"^Warning: singular matrix", re.I)
ANALYSIS = re.compile(r"Doing analysis at TEMP")
# ngspice names its linear solver once an analysis. Every deck asks for KLU, because the default
# Sparse 1.3 stalls on this kit's cells; a deck that fell back to another solver is refused.
SOLVER = re.compile(r"^Using (.+?) as Direct Linear Solver", re.M)


def parse(output: str, may_fail=(), expect=()) -> dict:
    """Figures printed as "name = value", and node voltages that a deck prints from wrnodev files as
    a list of blocks, in order.

    ngspice 45 prints a failed .meas and still exits 0, so every line is read: a failed measurement
    not listed as may-fail, an ngspice error, a missing or non-finite value, an analysis run
    without KLU, or a singular matrix with no completed stepping after it raises."""
    values: dict[str, float] = {}
    failed: list[str] = []
    nodes: list[dict[str, float]] = []
    recovering: list[str] = []
    for line in output.splitlines():
        # node voltages
        if line.startswith(NODE_BLOCK):
            nodes.append({})
            continue
        n = NODE.match(line)
        if n:
            if not nodes:
                raise SimulationError(f"node voltage outside a block: {line.strip()}")
            nodes[-1][n.group(1)] = float(n.group(2))
            continue

        # a singular matrix on the way to an operating point
        if SINGULAR.match(line):
            recovering.append(line.strip())
            continue
        if STEPPING_COMPLETED.match(line):
            recovering = []
            continue

        # failed measurements and errors
        f = FAILED.match(line)
        if f:
            failed.append(f.group(1).lower())
            continue
        if MEAS_ERROR.match(line):
            continue                      # the line that names why a measurement failed
        if BAD.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")

        # figures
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

    if recovering:
        raise SimulationError(f"ngspice: {recovering[0]}, and no stepping toward an operating point "
                              f"completed after it")
    solver(output)
    result = {"values": values, "failed": failed}
    if nodes:
        result["nodes"] = nodes
    accept(result, may_fail, expect)
    return result


def solver(output: str) -> None:
    """Raise unless ngspice named KLU as the linear solver of every analysis it did."""
    named = SOLVER.findall(output)
    other = sorted({name for name in named if name != "KLU"})
    if other:
        raise SimulationError(f"ngspice used {', '.join(other)} as its linear solver, not KLU "
                              f"(the deck needs .option klu)")
    analyses = len(ANALYSIS.findall(output))
    if not named or len(named) != analyses:
        raise SimulationError(f"ngspice named KLU as its linear solver for {len(named)} of "
                              f"{analyses} analyses")


def accept(result: dict, may_fail=(), expect=()) -> None:
    """Raise unless every failed measurement may fail and every expected one is there; a result from
    the cache passes this as a fresh one does."""
    for name in result["failed"]:
        if not any(fnmatch.fnmatch(name, p.lower()) for p in may_fail):
            raise SimulationError(f"measurement {name} failed and is not listed as may-fail")
    for name in expect:
        name = name.lower()
        if name not in result["values"] and name not in result["failed"]:
            raise SimulationError(f"measurement {name} is missing from the output")


@contextlib.contextmanager
def counting(into: dict):
    """Count the decks of this thread's calls inside the block into a dict like COUNTS as well."""
    _local.counts = into
    try:
        yield into
    finally:
        _local.counts = None


def _count(**added) -> None:
    with _lock:
        for bucket in (COUNTS, getattr(_local, "counts", None)):
            if bucket is not None:
                for name, n in added.items():
                    bucket[name] = bucket.get(name, 0) + n


def roots() -> dict[str, Path]:
    """The folders a cache key names files under: the project and the kit's two roots."""
    found = {"@project@": ROOT}
    for name, variable in (("@pdk@", "PDK_ROOT"), ("@flow@", "FLOW_HOME")):
        if os.environ.get(variable):
            found[name] = Path(os.environ[variable])
    return found


def spiceinit(osdi: Path) -> str:
    return f"osdi {osdi}\nset num_threads=1\n"


def run(deck: str, files: list[Path], osdi: Path, may_fail=(), expect=(),
        build: Path = BUILD) -> dict:
    """Run one deck (cached): returns {"values": {name: float}, "failed": [names]}."""
    files = [Path(f) for f in files] + [Path(osdi)]
    for f in files:
        if not f.is_file():
            raise SimulationError(f"file {f} read by the deck is missing")

    # answer from the cache
    k = cache.key(deck + spiceinit(osdi) + repr(sorted(may_fail)), files, roots())
    hit = cache.load(build / "cache", k)
    if hit is not None:
        try:
            accept(hit, may_fail, expect)
            _count(cached=1)
            return hit
        except SimulationError:
            cache.remove(build / "cache", k)

    # run in the deck's own folder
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
    _count(decks=1, analyses=len(ANALYSIS.findall(out)))

    # read back and keep
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited with {proc.returncode}", folder)
    try:
        result = parse(out, may_fail, expect)
    except SimulationError as e:
        raise SimulationError(str(e), folder) from None
    cache.store(build / "cache", k, result)

    # keep the run folder only of a deck that failed
    shutil.rmtree(folder, ignore_errors=True)
    return result
