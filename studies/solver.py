import os
import re
import subprocess
import sys
import threading
import time
from datetime import date
from pathlib import Path

from udalshift import config, kit, pool, spice
from udalshift.cell import netlist
from udalshift.shift import defect

CELL = "DFFHQNx2_ASAP7_75t_L"
SAMPLES = range(80, 96)                 # the held-back probe's sample 87 among its neighbours
SOLVERS = {"KLU": ".option method=gear klu", "Sparse 1.3": ".option method=gear"}
# delays and transitions (s, reported in ps), and the leakage deck's output in each state (V, in mV)
FIGURE = re.compile(r"^(cell_rise|cell_fall|rise_transition|fall_transition)_(\d+)\s*=\s*(\S+)", re.M)
STATE = re.compile(r"^(out)_(\d+)\s*=\s*(\S+)", re.M)
BUILD = kit.ROOT / "build" / "studies" / "solver"
GRID_SLEWS_PS, GRID_LOADS_FF = (5.0, 40.0, 320.0), (1.44, 11.52, 92.16)
REPORT = kit.ROOT / "reports" / "solver.md"


# DECKS

def delay_deck(c: netlist.Corner, cfg: dict) -> str:
    """The sigma check's delay deck on the sigma grid of commit 006bcfd."""
    values = netlist.deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(clock="CLK", data="D", out="QN", slews=" ".join(f"{s}e-12" for s in GRID_SLEWS_PS),
                  loads=" ".join(f"{x}e-15" for x in GRID_LOADS_FF))
    return spice.fill(spice.template("delay_points"), values)


def leakage_deck(c: netlist.Corner, cfg: dict) -> str:
    values = netlist.deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(clock="CLK", data="D", out="QN")
    return spice.fill(spice.template("leakage"), values)


def with_solver(deck: str, solver: str) -> str:
    if deck.count(SOLVERS["KLU"] + "\n") != 1:
        raise SystemExit("a deck template no longer holds one '.option method=gear klu' line")
    return deck.replace(SOLVERS["KLU"] + "\n", SOLVERS[solver] + "\n")


# RUNS

def run(name: str, deck: str, osdi: Path) -> dict:
    """One deck in its own folder under the hung-run guard of udalshift.spice."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.spiceinit(osdi))
    start = time.monotonic()
    try:
        proc = subprocess.run([kit.tool("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=spice.HUNG_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        return {"finished": False, "seconds": time.monotonic() - start, "solvers": [], "figures": {},
                "singular": 0, "stepped": 0}
    output = proc.stdout + "\n" + proc.stderr
    (folder / "ngspice.out").write_text(output)
    figures = {(m.group(1), int(m.group(2))): float(m.group(3)) * 1e12 for m in FIGURE.finditer(output)}
    figures.update({(m.group(1), int(m.group(2))): float(m.group(3)) * 1e3 for m in STATE.finditer(output)})
    return {"finished": proc.returncode == 0, "seconds": time.monotonic() - start,
            "solvers": sorted(set(spice.SOLVER.findall(output))), "figures": figures,
            "singular": sum(bool(spice.SINGULAR.match(line)) for line in output.splitlines()),
            "stepped": sum(bool(spice.STEPPING_COMPLETED.match(line)) for line in output.splitlines())}


def main() -> None:
    cfg = config.load_config()
    nominal = netlist.prepare(cfg, CELL, "tt_25c", BUILD / "scope")
    shifted = netlist.prepare(cfg, CELL, "eol_125c", BUILD / "scope")
    traps_and_eta = {s.transistor: (s.traps, s.eta_v) for s in shifted.shifts}
    root = cfg["seeds"]["root"]

    # the leakage deck at tt_25c, and the sigma check's delay deck on sampled eol_125c netlists
    jobs = [(f"leakage_tt_25c/{solver}", with_solver(leakage_deck(nominal, cfg), solver))
            for solver in SOLVERS]
    for k in SAMPLES:
        shifts = defect.sample_cell(traps_and_eta, root, CELL, "eol_125c", k)
        on = netlist.variant(shifted, shifts, f"sample{k}", f"Monte Carlo sample {k} of udalshift "
                             f"check sigma's sampler (seed root {root})")
        jobs += [(f"sample{k}/{solver}", with_solver(delay_deck(on, cfg), solver)) for solver in SOLVERS]

    # longest first: the Sparse decks, which may run to the guard
    jobs.sort(key=lambda job: not job[0].endswith("Sparse 1.3"))
    done, lock = [0], threading.Lock()

    def one(job):
        result = run(job[0].replace(" ", "_"), job[1], shifted.osdi)
        with lock:
            done[0] += 1
            print(f"solver study: {job[0]} {'done' if result['finished'] else 'NOT FINISHED'} in "
                  f"{result['seconds']:.0f} s; {done[0]} of {len(jobs)} decks done",
                  file=sys.stderr, flush=True)
        return job[0], result

    results = dict(pool.run(one, jobs))
    write(results, pool.size())


# REPORT

def cell(result: dict) -> str:
    if not result["finished"]:
        return f"not finished in {spice.HUNG_S} s"
    return (f"{result['seconds']:.0f} s, {' and '.join(result['solvers'])}, {result['singular']} singular, "
            f"{result['stepped']} stepped")


def write(results: dict, jobs: int) -> None:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True,
                            text=True).stdout.strip()
    lines = [
        "# Linear solver on the decks that stalled",
        "",
        f"Generated by `build/venv/bin/python studies/solver.py` on {date.today()} at commit {commit}, "
        f"{jobs} decks at a time. Each deck ran once with `.option method=gear klu` and once with "
        f"`.option method=gear` (ngspice's default Sparse 1.3), under the hung-run guard of "
        f"{spice.HUNG_S} s, one thread each. The delay deck is the one udalshift check sigma ran on "
        f"each Monte Carlo sample of {CELL} at eol_125c at commit 006bcfd (decks/delay_points.sp, slews 5, 40 and "
        f"320 ps by loads 1.44, 11.52 and 92.16 fF); its samples come from the same sampler and seed "
        f"root. The leakage deck sets the 8 states at tt_25c at a 2 ps largest step. Each run gives its time, "
        f"the solver ngspice named, its singular-matrix warnings and the gmin or source steppings that "
        f"completed on the way to an operating point.",
        "",
        "| deck | KLU | Sparse 1.3 | largest difference, KLU against Sparse (delays and transitions in ps, the leakage deck's outputs in mV) |",
        "|---|---|---|---|",
    ]
    names = ["leakage_tt_25c"] + [f"sample{k}" for k in SAMPLES]
    for name in names:
        klu, sparse = results[f"{name}/KLU"], results[f"{name}/Sparse 1.3"]
        both = set(klu["figures"]) & set(sparse["figures"])
        difference = (f"{max(abs(klu['figures'][f] - sparse['figures'][f]) for f in both):.4f}"
                      if klu["finished"] and sparse["finished"] and both else "none to compare")
        lines.append(f"| {name} | {cell(klu)} | {cell(sparse)} | {difference} |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"solver study: wrote {REPORT}", file=sys.stderr)


if __name__ == "__main__":
    main()
