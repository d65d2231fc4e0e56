from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from .. import config, kit, kit_cell, pending, pool, spice
from ..cell import characterise, constraint, pulse
from ..device.table import TEMP_HIGH_C, TEMP_LOW_C, extrapolation_note
from ..errors import KitError
from ..liberty import header, verilog, writer
from ..report import build
from . import record

GENERATOR = "make lib (python -m udalshift lib --scope {scope})"
PENDING = kit.ROOT / "signoff" / "pending"
# the pending row of a constraint or pulse-width table whose check still missed after its growth
CONSTRAINT_LEFT_OUT = "brief:m3:constraint:{cell}/{corner}/{table}"


def chosen(given: list, known: list, what: str) -> list:
    """The cells or corners given on the command line, in their order and each once, every one of
    them known to the configuration; all known ones when none is given."""
    unknown = [name for name in given if name not in known]
    if unknown:
        raise KitError(f"{what} {', '.join(unknown)} not in the configuration ({what}s: {', '.join(known)})")
    return list(dict.fromkeys(given)) or list(known)


def generator(scope: str, config_path: Path, cells: list, corners: list, settings: dict) -> str:
    """The command that wrote a library, as its header and Verilog name it: make lib's own words
    for the scope's default run, the whole command line for any other."""
    if config_path.resolve() == kit.CONFIG.resolve() and cells == settings["cells"] and corners == settings["corners"]:
        return GENERATOR.format(scope=scope)
    words = ["python -m udalshift lib", f"--scope {scope}"]
    words += [f"--config {config_path}"] if config_path.resolve() != kit.CONFIG.resolve() else []
    words += [f"--cell {cell}" for cell in cells if cells != settings["cells"]]
    words += [f"--corner {corner}" for corner in corners if corners != settings["corners"]]
    return " ".join(words)


def lib(scope: str = "sample", config_path: Path | None = None, cells: list = (), corners: list = (),
        plan_only: bool = False) -> int:
    config_path = Path(config_path) if config_path else kit.CONFIG
    cfg = config.load_config(config_path)
    settings = config.scope(cfg, scope)
    cells = chosen(list(cells), list(dict.fromkeys(c for s in cfg["scopes"].values() for c in s["cells"]))
                   if cells else settings["cells"], "cell")
    corners = chosen(list(corners), list(cfg["corners"]) if corners else settings["corners"], "corner")
    scope_dir = record.scope_folder(scope)
    if plan_only:
        return plan(cfg, scope, cells, corners, scope_dir)
    kit.tool("ngspice")
    jobs = pool.size()
    made_by = generator(scope, config_path, cells, corners, settings)
    start = time.time()
    before = dict(spice.COUNTS)

    # read and check every input before the first deck
    earlier = build.runs(scope_dir / "run.json")
    kit_header = header.read(kit.seq_liberty_path(cfg, cells[0]))
    plans = [characterise.plan(cfg, cell, corners, scope_dir) for cell in cells]
    for corner in corners:
        note = extrapolation_note(cfg["corners"][corner]["temp"])
        if note:
            print(f"udalshift lib: corner {corner} at {cfg['corners'][corner]['temp']:g} C, {note}, the "
                  f"characterised range being {TEMP_LOW_C:g} to {TEMP_HIGH_C:g} C", file=sys.stderr)

    # characterise, leaving out the tables signoff/pending lists
    try:
        models = {corner: [] for corner in corners}
        for p in plans:
            for corner, model in characterise.characterise(cfg, p, listed_tables(p.cell, corners)).items():
                models[corner].append(model)
    except KeyboardInterrupt:
        print(f"udalshift lib: interrupted with {spice.COUNTS['decks'] - before['decks']} decks run and "
              f"{spice.COUNTS['cached'] - before['cached']} answered from the cache; the same command "
              f"resumes from build/cache", file=sys.stderr)
        return 130

    # write a library and the Verilog models per corner
    for corner, corner_models in models.items():
        name = f"udalshift_asap7_seq_{corner}"
        comment = header.comment(cfg, corner, corner_models, made_by)
        text = writer.library(name, comment, kit_header, corner, cfg["corners"][corner]["temp"],
                              cfg["supply"]["vdd"], corner_models)
        writer.write(scope_dir / "lib" / f"{name}.lib", text)
        for c in corner_models:
            path = scope_dir / "verilog" / corner / f"{c.name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.flop(c, made_by))
            path = scope_dir / "searches" / corner / f"{c.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(c.searches, indent=1) + "\n")
            if c.sensitivity:
                path = scope_dir / "sensitivity" / corner / f"{c.name}.json"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(c.sensitivity, indent=1) + "\n")

    # record of the run, kept with those before it
    counts = record.run(before, start, jobs)
    runs = earlier + [counts]
    (scope_dir / "run.json").write_text(json.dumps({"runs": runs}, indent=1) + "\n")
    (scope_dir / "report.md").write_text(build.report(cfg, scope, made_by, models, runs))
    print(f"udalshift lib {scope}: {counts['decks']} ngspice decks ({counts['analyses']} analyses, "
          f"transient or operating point), {counts['cached']} from the cache, {counts['minutes']} min "
          f"on {counts['jobs']} jobs")
    return 0


def plan(cfg: dict, scope: str, cells: list, corners: list, scope_dir: Path) -> int:
    """The decks planned per cell, corner and measurement, and the time they take at the last run's
    rate; no deck runs."""
    earlier = build.runs(scope_dir / "run.json")
    print(f"udalshift lib --plan: scope {scope}, {', '.join(cells)} at {', '.join(corners)}")
    total = 0
    for cell in cells:
        slews, _ = header.cell_index(kit.seq_liberty_path(cfg, cell), cell, output="QN", clock="CLK")
        searches, passes = {}, {}
        for corner in corners:
            for folder, into in (("searches", searches), ("sensitivity", passes)):
                path = scope_dir / folder / corner / f"{cell}.json"
                if not path.is_file():
                    continue
                try:
                    found = json.loads(path.read_text())
                    into[corner] = found["passes"] if folder == "sensitivity" else found
                except (ValueError, KeyError):
                    raise KitError(f"{path} is not a record of the last run; remove it to plan "
                                   f"without it") from None
        transistors = len(kit_cell.read_cell(cfg, cell).transistors)
        for group, decks in characterise.planned(cfg, cell, slews, corners, transistors, searches, passes).items():
            print(f"  {group}: {decks} decks")
            total += decks
    grown = "as the last run grew them" if searches else "before growth"
    print(f"  in all: {total} decks, the tables and sigma grids {grown}")
    if not earlier:
        print(f"no earlier run in {scope_dir / 'run.json'}, so no estimate of the time")
        return 0
    last = earlier[-1]
    rate = last["decks"] / last["minutes"] if last["minutes"] > 0 else None
    if rate is None:
        print(f"the last run ({last['commit']}, {last['date']}) took no time to count: no estimate")
        return 0
    print(f"about {total / rate:.0f} min at the last run's {rate:.0f} decks a minute on {last['jobs']} jobs "
          f"({last['commit']}, {last['date']}: {last['decks']} decks, {last['cached']} from the cache, in "
          f"{last['minutes']} min); decks answered from the cache take almost none")
    return 0


def listed_tables(cell: str, corners: list) -> set:
    """(corner, table) of every constraint or pulse-width table of the cell that signoff/pending
    lists as left out of the library."""
    names = {what.table.replace(" ", "_"): what.table for what in constraint.KINDS + pulse.PULSES}
    out = set()
    for key, _ in pending.read(PENDING):
        for corner in corners:
            prefix = CONSTRAINT_LEFT_OUT.format(cell=cell, corner=corner, table="")
            if key.startswith(prefix):
                if key[len(prefix):] not in names:
                    raise KitError(f"signoff/pending row {key} names no table of {cell}")
                out.add((corner, names[key[len(prefix):]]))
    return out
