from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from .liberty.verilog import VerilogError
from .liberty.writer import LibertyError
from . import config, kit, pending, pool, spice
from .errors import CheckError, KitError, SimulationError
from .kit import ROOT
from .progress import Progress

GENERATOR = "make lib (python -m udalshift lib --scope {scope})"
DEVICE_FOLDER = ROOT / "build" / "device"
# the pending row of a constraint or pulse-width table whose check still missed after its growth
CONSTRAINT_LEFT_OUT = "brief:m3:constraint:{cell}/{corner}/{table}"


def lib(scope: str) -> int:
    from .cell import characterise
    from .liberty import header, verilog, writer
    from .report import build

    cfg = config.load_config()
    settings = config.scope(cfg, scope)
    kit.tool("ngspice")
    jobs = pool.size()
    scope_dir = ROOT / "build" / scope
    generator = GENERATOR.format(scope=scope)
    start = time.time()
    before = dict(spice.COUNTS)

    # read and check every input before the first deck
    earlier = build.runs(scope_dir / "run.json")
    kit_header = header.read(kit.seq_liberty_path(cfg, settings["cells"][0]))
    plans = [characterise.plan(cfg, cell, settings["corners"], scope_dir) for cell in settings["cells"]]

    # characterise, leaving out the tables signoff/pending lists
    models = {corner: [] for corner in settings["corners"]}
    for p in plans:
        for corner, model in characterise.characterise(cfg, p, listed_tables(p.cell, settings["corners"])).items():
            models[corner].append(model)

    # write a library and the Verilog models per corner
    for corner, cells in models.items():
        name = f"udalshift_asap7_seq_{corner}"
        comment = header.comment(cfg, corner, cells, generator)
        text = writer.library(name, comment, kit_header, corner, cfg["corners"][corner]["temp"],
                              cfg["supply"]["vdd"], cells)
        writer.write(scope_dir / "lib" / f"{name}.lib", text)
        for c in cells:
            path = scope_dir / "verilog" / corner / f"{c.name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.flop(c, generator))
            path = scope_dir / "searches" / corner / f"{c.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(c.searches, indent=1) + "\n")
            if c.sensitivity:
                path = scope_dir / "sensitivity" / corner / f"{c.name}.json"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(c.sensitivity, indent=1) + "\n")

    # record of the run, kept with those before it
    record = _record(before, start, jobs)
    runs = earlier + [record]
    (scope_dir / "run.json").write_text(json.dumps({"runs": runs}, indent=1) + "\n")
    (scope_dir / "report.md").write_text(build.report(cfg, scope, generator, models, runs))
    print(f"udalshift lib {scope}: {record['decks']} ngspice decks ({record['analyses']} analyses, "
          f"transient or operating point), {record['cached']} from the cache, {record['minutes']} min "
          f"on {record['jobs']} jobs")
    return 0


def listed_tables(cell: str, corners: list) -> set:
    """(corner, table) of every constraint or pulse-width table of the cell that signoff/pending
    lists as left out of the library."""
    from .cell import constraint, pulse

    names = {what.table.replace(" ", "_"): what.table for what in constraint.KINDS + pulse.PULSES}
    out = set()
    for key, _ in pending.read(ROOT / "signoff" / "pending"):
        for corner in corners:
            prefix = CONSTRAINT_LEFT_OUT.format(cell=cell, corner=corner, table="")
            if key.startswith(prefix):
                if key[len(prefix):] not in names:
                    raise KitError(f"signoff/pending row {key} names no table of {cell}")
                out.add((corner, names[key[len(prefix):]]))
    return out


def check_kit_constraints(scope: str) -> int:
    """At the kit's corner (tt_25c), every cell of the scope."""
    from .check import kit_constraints as kc

    cfg = config.load_config()
    cells = config.scope(cfg, scope)["cells"]
    if not cells:
        raise CheckError(f"scope {scope} has no cells to check")
    failed = 0
    for cell in cells:
        built = ROOT / "build" / scope / "lib" / "udalshift_asap7_seq_tt_25c.lib"
        v = kc.run(built, kit.seq_liberty_path(cfg, cell), cell)
        w = v["worst"]
        print(f"check kit-constraints {cell} tt_25c: {'PASS' if v['pass'] else 'FAIL'}: median of "
              f"error / max(25% of kit, 2 ps) is {v['median_ratio']:.3f} (bound 1); {v['within']} of "
              f"{v['entries']} entries within; worst {w.table} at {w.index}: {w.ours:.2f} ps against "
              f"the kit's {w.kit:.2f} ps")
        failed += not v["pass"]
    return 1 if failed else 0


def commit() -> str:
    """The checkout's commit, for the record of a run."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "outside a git checkout"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if changed.returncode != 0 or changed.stdout.strip():
        return f"{head.stdout.strip()} with uncommitted changes"
    return head.stdout.strip()


def write_result(scope: str, check: str, data: dict, start: float) -> Path:
    """The figures of one check and its runs, for the checks report."""
    data["runs"] = dict(spice.COUNTS, minutes=round((time.time() - start) / 60, 2), jobs=pool.size(),
                        date=time.strftime("%Y-%m-%d"), commit=commit())
    path = ROOT / "build" / scope / "checks" / f"{check}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def _listed_alone(row: str, wanted: set, what: str) -> None:
    """signoff/pending holds a row of this form (brief:...:{cell}/{corner}/{table}) for every table
    in wanted, and for no other."""
    prefix = row.split("{")[0]
    listed = {key for key, _ in pending.read(ROOT / "signoff" / "pending") if key.startswith(prefix)}
    if listed != wanted:
        raise CheckError(f"signoff/pending and {what} differ: not listed {sorted(wanted - listed)}, "
                         f"listed but written {sorted(listed - wanted)}")


def searches_record(scope: str, corner: str, cell: str) -> dict:
    """make lib's record of the points it searched for each constraint and pulse-width table."""
    path = ROOT / "build" / scope / "searches" / corner / f"{cell}.json"
    if not path.is_file():
        raise CheckError(f"{path} is missing: run make lib first")
    try:
        record = json.loads(path.read_text())
        for table, entry in record.items():
            if not (isinstance(entry["missed"], list) and isinstance(entry["searched"], list)
                    and isinstance(entry["refinement"], list)):
                raise TypeError(table)
    except (ValueError, KeyError, TypeError, AttributeError):
        raise CheckError(f"{path} is not a record of searches") from None
    return record


def check_constraints(scope: str) -> int:
    """Every constraint and pulse-width table of the scope at every corner, at points of its own
    off the grid and off every point make lib searched."""
    from .check import constraints as cc
    from .liberty import tables

    cfg = config.load_config()
    start = time.time()
    bound = float(cfg["checks"]["constraints"]["bound_ps"])
    cells, corners = config.scope(cfg, scope)["cells"], config.scope(cfg, scope)["corners"]

    # every table that make lib left out stands on signoff/pending by name, and only those
    records, wanted = {}, set()
    for cell in cells:
        for corner in corners:
            records[(cell, corner)] = searches_record(scope, corner, cell)
            library = ROOT / "build" / scope / "lib" / f"udalshift_asap7_seq_{corner}.lib"
            written = {cc.record_name(key) for key in tables.constraints(tables.parse(library), cell, str(library))}
            wanted |= {CONSTRAINT_LEFT_OUT.format(cell=cell, corner=corner, table=table.replace(" ", "_"))
                       for table in records[(cell, corner)] if table not in written}
    _listed_alone(CONSTRAINT_LEFT_OUT, wanted, "the tables make lib left out")

    found, failed = [], 0
    for cell in cells:
        for corner in corners:
            record = records[(cell, corner)]
            points = cc.corner(cfg, scope, corner, cell, record)
            for table in dict.fromkeys(p.table for p in points):
                ours = [p for p in points if p.table == table]
                worst = max(ours, key=lambda p: abs(p.error))
                mark = " (left out of the library)" if worst.left_out else ""
                print(f"check constraints {cell} {corner} {table}{mark}: "
                      f"{sum(p.within(bound) for p in ours)} of {len(ours)} points within; worst "
                      f"{worst.error:+.2f} ps at {tuple(round(x, 2) for x in worst.at)} (bracket "
                      f"{worst.failed:.2f} to {worst.searched:.2f}, written {worst.written:.2f})")
            v = cc.verdict(points, bound)
            if v["left_out_within"]:
                raise CheckError(f"{', '.join(v['left_out_within'])} of {cell} {corner} is within at every "
                                 f"point: take its row off signoff/pending")
            w = v["worst"]
            print(f"check constraints {cell} {corner}: {'PASS' if v['pass'] else 'FAIL'}: {v['within']} of "
                  f"{v['points']} points within {bound} ps; worst {w.table} at "
                  f"{tuple(round(x, 2) for x in w.at)}: {w.error:+.2f} ps")
            failed += not v["pass"]
            found += [dict(cell=cell, corner=corner, table=p.table, at=list(p.at), written=p.written,
                           searched=p.searched, failed=p.failed, error=p.error, within=p.within(bound),
                           left_out=p.left_out) for p in points]
    tables_grown = [dict(cell=cell, corner=corner, table=table, index=entry["index"], rounds=entry["rounds"],
                         refinement=entry["refinement"], missed=entry["missed"])
                    for (cell, corner), record in records.items() for table, entry in record.items()]
    write_result(scope, "constraints", {"bound_ps": bound, "points": found, "tables": tables_grown}, start)
    return 1 if failed else 0


def check_paths(scope: str) -> int:
    """A chain of three flops, timed by OpenSTA on the written Liberty and run in ngspice."""
    from .check import paths

    cfg = config.load_config()
    start = time.time()
    found, failed = [], 0
    corners = config.scope(cfg, scope)["corners"]
    for corner, r in zip(corners, pool.run(lambda name: paths.corner(cfg, scope, name), corners)):
        for p in r["paths"]:
            print(f"check paths {corner} {p.launch} -> {p.capture}.D {p.edge}: OpenSTA {p.sta_ps:.2f} ps, "
                  f"ngspice {p.spice_ps:.2f} ps, {100 * p.error:+.2f}%")
        w = r["worst"]
        print(f"check paths {corner}: {'PASS' if r['pass'] else 'FAIL'}: worst {w.launch} -> {w.capture} "
              f"{w.edge} {100 * w.error:+.2f}% (bound {r['bound_pct']}%)")
        failed += not r["pass"]
        found += [dict(corner=corner, path=f"{p.launch} -> {p.capture}", edge=p.edge, sta_ps=p.sta_ps,
                       spice_ps=p.spice_ps, error=p.error) for p in r["paths"]]
    write_result(scope, "paths", {"bound_pct": cfg["checks"]["paths"]["bound_pct"], "paths": found}, start)
    return 1 if failed else 0


def check_map(scope: str) -> int:
    """Map a small design with every written Liberty of the scope, then time it."""
    from .check import map as mapping

    cfg = config.load_config()
    start = time.time()
    found, failed = [], 0
    for corner in config.scope(cfg, scope)["corners"]:
        r = mapping.corner(cfg, scope, corner)
        cells = ", ".join(f"{n} {t}" for t, n in sorted(r["cells"].items()))
        slack = "not timed" if r["slack_ps"] is None else f"worst slack {r['slack_ps']:.2f} ps"
        print(f"check map {corner}: {'PASS' if r['pass'] else 'FAIL'}: {cells}; {slack}"
              + "".join(f"\n  {reason}" for reason in r["reasons"]))
        failed += not r["pass"]
        found.append(dict(corner=corner, flops=r["flop_cells"], others=r["kit_cells"],
                          generic=sum(r["generic"].values()), slack_ps=r["slack_ps"], passed=r["pass"]))
    write_result(scope, "map", {"design": cfg["checks"]["map"]["design"], "corners": found}, start)
    return 1 if failed else 0


LEFT_OUT = "brief:m3:sigma:{cell}/{corner}/{table}"


def check_sigma(scope: str) -> int:
    """LVF sigma of every shifted corner of the scope against plain Monte Carlo at points off the
    sigma grid."""
    from .check import sigma

    from .cell import sensitivity

    cfg = config.load_config()
    start = time.time()
    settings = cfg["checks"]["sigma"]
    bound, errors = float(settings["bound_ps"]), float(settings["standard_errors"])
    found, failed, checked = [], 0, 0

    # every table left out stands on signoff/pending by name, and only those
    wanted = {LEFT_OUT.format(cell=cell, corner=corner, table=name.replace(" ", "_"))
              for cell in config.scope(cfg, scope)["cells"] for corner in config.scope(cfg, scope)["corners"]
              if cfg["corners"][corner]["shifted"] for name in sigma.left_out_of(cfg, scope, corner, cell)}
    _listed_alone(LEFT_OUT, wanted, "the sigma tables make lib left out")
    for cell in config.scope(cfg, scope)["cells"]:
        for corner in config.scope(cfg, scope)["corners"]:
            if not cfg["corners"][corner]["shifted"]:
                continue
            checked += 1
            points = sigma.corner(cfg, scope, corner, cell)
            for p in points:
                mark = " (left out of the library)" if p.left_out else ""
                print(f"check sigma {cell} {corner} {p.table}{mark} at {tuple(round(x, 2) for x in p.at)}: "
                      f"written {p.written:.3f} ps (first order {p.first_order:.3f}), Monte Carlo "
                      f"{p.sigma:.3f} ps ({len(p.samples)} samples), w/s {p.ratio:.3f}, error {p.error:+.3f} "
                      f"+- {p.standard_error:.3f} ps; projection {p.projection:.3f} ps; mean shift "
                      f"{p.mean_shift:+.3f} +- {p.mean_standard_error:.3f} ps, closed form "
                      f"{p.closed_form_mean_shift:+.3f} ps")
            v = sigma.verdict(points, bound, errors)
            for table, (w, worst_share, ok) in v["tables"].items():
                print(f"check sigma {cell} {corner} {table}: {'within' if ok else 'MISSED'}; worst w/s "
                      f"{w.ratio:.3f} at {tuple(round(x, 2) for x in w.at)}, error {w.error:+.3f} ps, "
                      f"standard error {w.standard_error:.3f} ps, {worst_share:.2f} of its bound")
            back = [t for t in v["left_out_within"] if t.split(" ", 1)[1] in sensitivity.left_out(cfg)]
            if back:
                raise CheckError(f"{', '.join(back)} of {cell} {corner} is within at every "
                                 f"point: take it off characterise.sigma.left_out and signoff/pending")
            w = v["worst"]
            print(f"check sigma {cell} {corner}: {'PASS' if v['pass'] else 'FAIL'}: {v['within']} of "
                  f"{v['points']} points within {bound:g} ps and {errors:g} standard errors; worst "
                  f"{w.table} at {tuple(round(x, 2) for x in w.at)}: {w.error:+.3f} ps, "
                  f"{v['worst_share']:.2f} of its bound")
            failed += not v["pass"]
            found += [dict(cell=cell, corner=corner, table=p.table, at=list(p.at), written=p.written,
                           first_order=p.first_order, sigma=p.sigma, standard_error=p.standard_error,
                           error=p.error, ratio=p.ratio, projection=p.projection, base=p.base,
                           mean_shift=p.mean_shift, mean_standard_error=p.mean_standard_error,
                           closed_form_mean_shift=p.closed_form_mean_shift, samples=len(p.samples),
                           sigma_failing=p.sigma_failing, left_out=p.left_out,
                           within=p.within(bound, errors)) for p in points]
    if not checked:
        raise CheckError(f"scope {scope} has no shifted corner: no sigma to check")
    from .report import build as build_report

    lib_runs = build_report.runs(ROOT / "build" / scope / "run.json")
    write_result(scope, "sigma", {"bound_ps": bound, "standard_errors": errors,
                                  "samples": {"delay": settings["delay_samples"],
                                              "constraint": settings["constraint_samples"]},
                                  "seed_root": cfg["seeds"]["root"],
                                  "lib_run": lib_runs[-1] if lib_runs else None,
                                  "points": found}, start)
    return 1 if failed else 0


def report_sigma(scope: str) -> int:
    """reports/sigma.md and its plots from the sensitivity records of make lib and the figures of
    check sigma."""
    from .report import build as build_report
    from .report import sigma as sigma_report

    config.scope(config.load_config(), scope)
    folder = ROOT / "build" / scope
    paths = sorted((folder / "sensitivity").glob("*/*.json"))
    if not paths:
        raise CheckError(f"{folder / 'sensitivity'} holds no sensitivity record: run make lib first")
    try:
        records = [json.loads(path.read_text()) for path in paths]
        check = json.loads((folder / "checks" / "sigma.json").read_text())
    except OSError as e:
        raise CheckError(f"a record of the sigma check is missing: {e}") from None
    except json.JSONDecodeError as e:
        raise CheckError(f"a record of the sigma check does not parse: {e}") from None
    try:
        lib_runs = build_report.runs(folder / "run.json")
    except KitError as e:
        raise CheckError(str(e)) from None
    out = folder / "sigma"
    out.mkdir(parents=True, exist_ok=True)
    text = sigma_report.report(records, check, lib_runs,
                               f"make check (python -m udalshift report sigma --scope {scope})", out)
    (out / "sigma.md").write_text(text)
    print(f"udalshift report sigma: wrote {out / 'sigma.md'}")
    return 0


def report_checks(scope: str) -> int:
    from .report import checks

    config.scope(config.load_config(), scope)
    folder = ROOT / "build" / scope
    text = checks.report(folder / "checks", scope,
                         f"make check (python -m udalshift report checks --scope {scope})")
    (folder / "checks.md").write_text(text)
    print(f"udalshift report checks: wrote {folder / 'checks.md'}")
    return 0


DEVICE_GENERATOR = "make device (python -m udalshift device)"


def _record(before: dict, start: float, jobs: int) -> dict:
    """The counts and minutes of the ngspice runs since before, with the date and commit."""
    record = {key: spice.COUNTS[key] - before[key] for key in before}
    record.update(minutes=round((time.time() - start) / 60, 2), jobs=jobs,
                  date=time.strftime("%Y-%m-%d"), commit=commit())
    return record


def device() -> int:
    """Every device table and Vth of the configuration, under build/device/."""
    from .device import release

    cfg = config.load_config()
    kit.tool("ngspice")
    jobs = pool.size()
    start, before = time.time(), dict(spice.COUNTS)
    run = f"{DEVICE_GENERATOR} on {time.strftime('%Y-%m-%d')} at commit {commit()}"
    found = release.build(cfg, DEVICE_FOLDER, run)

    record = _record(before, start, jobs)
    settings = {key: cfg["device"][key] for key in ("vth_vds", "vth_step", "icrit_na_per_square",
                                                    "length_nm")}
    (DEVICE_FOLDER / "release.json").write_text(
        json.dumps({"run": record, "settings": settings, "devices": found}, indent=1) + "\n")
    print(f"udalshift device: {len(found)} tables and Vth under {DEVICE_FOLDER}, {record['decks']} "
          f"ngspice decks ({record['analyses']} analyses), {record['cached']} from the cache, "
          f"{record['minutes']} min on {jobs} jobs")
    return 0


def check_device(scope: str) -> int:
    """Every device table played back against direct ngspice at the centre of every grid cell."""
    from .check import device as playback
    from .device import release, table

    cfg = config.load_config()
    jobs = pool.size()
    bounds = cfg["checks"]["device"]
    models = kit.kit_file(cfg["kit"]["models"])
    osdi = kit.kit_file(cfg["kit"]["osdi"])
    start, before = time.time(), dict(spice.COUNTS)

    # every table of the configuration, read before the first deck
    tables = [table.read(table.path_of(d.model, d.nfin, d.temp, DEVICE_FOLDER))
              for d in release.devices(cfg)]
    length = float(cfg["device"]["length_nm"])
    groups: dict[str, tuple[int, int]] = {}
    for t in tables:
        count, decks = groups.get(f"{t.model} {t.temp:g} C", (0, 0))
        groups[f"{t.model} {t.temp:g} C"] = (count + 1, decks + 1)
    progress = Progress("udalshift check device", groups)

    def one(t):
        with progress.job(f"{t.model} {t.temp:g} C"):
            return playback.verdict(playback.playback(t, length, models, osdi), bounds)

    verdicts = pool.run(one, tables)

    found, failed = [], 0
    for t, v in zip(tables, verdicts):
        w = v["worst"]
        mark = " (EXTRAPOLATED)" if t.extrapolated else ""
        print(f"check device {t.model} nfin {t.nfin} {t.temp:g} C{mark}: {'PASS' if v['pass'] else 'FAIL'}: "
              f"{v['within']} of {v['points']} points within; worst at Vgs {w.vgs:.3f} V, Vds {w.vds:.3f} V: "
              f"{w.error:+.3g} A on {w.direct:.4g} A, {v['worst_ratio']:.3f} of its bound")
        failed += not v["pass"]
        found.append(dict(model=t.model, nfin=t.nfin, temp=t.temp, extrapolated=t.extrapolated,
                          points=v["points"], within=v["within"], vgs=w.vgs, vds=w.vds, direct=w.direct,
                          error=w.error, ratio=v["worst_ratio"], passed=bool(v["pass"])))

    record = _record(before, start, jobs)
    (DEVICE_FOLDER / "playback.json").write_text(
        json.dumps({"run": record, "bounds": bounds, "tables": found}, indent=1) + "\n")
    print(f"check device: {'PASS' if not failed else 'FAIL'}: {len(tables) - failed} of {len(tables)} "
          f"tables within their bound")
    return 1 if failed else 0


SHIFT_FOLDER = ROOT / "build" / "shift"
LISTED_CASE = "brief:m2:check-shift:seed-{seed}"


def check_shift(scope: str) -> int:
    """The shift model against worked numbers and its sampler against the closed form. A sampler
    case that fails and stands on signoff/pending by its seed is a listed miss, shown as FAIL but not
    failing the check; a listed case that passes is an error, so its row must go."""
    from .check import shift

    cfg = config.load_config()
    start, before = time.time(), dict(spice.COUNTS)
    listed = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}

    # numbers
    numbers = shift.numbers(cfg)
    worst = numbers["worst"]
    print(f"check shift numbers {numbers['cell']}: {'PASS' if numbers['pass'] else 'FAIL'}: "
          f"{sum(r['passed'] for r in numbers['rows'])} of {len(numbers['rows'])} transistor figures "
          f"within {numbers['relative']:g} of the worked numbers; worst {worst['transistor']} at "
          f"p = {worst['area_power']:g}, {worst['error']:.2g}")

    # sampler cases
    sampler = shift.sampler(cfg)
    failed = 0 if numbers["pass"] else 1
    for case in sampler["cases"]:
        key = LISTED_CASE.format(seed=case["seed"])
        if case["passed"] and key in listed:
            raise CheckError(f"{key} stands on signoff/pending, but the case passes: remove the row")
        state = "PASS" if case["passed"] else ("FAIL, listed on signoff/pending" if key in listed
                                               else "FAIL")
        print(f"check shift sampler seed {case['seed']} {case['polarity']} {case['nfin']} fins "
              f"p = {case['area_power']:g}, NT {case['traps']:.3g}: {state}: KS p-value "
              f"{case['ks_p']:.3g}, zero count p-value {case['zero_p']:.3g}, mean "
              f"{case['mean_error_se']:+.2f} standard errors")
        failed += not case["passed"] and key not in listed

    record = _record(before, start, pool.size())
    SHIFT_FOLDER.mkdir(parents=True, exist_ok=True)
    (SHIFT_FOLDER / "check.json").write_text(json.dumps(
        {"run": record, "numbers": numbers, "sampler": sampler}, indent=1, default=str) + "\n")
    print(f"check shift: {'PASS' if not failed else 'FAIL'}")
    return 1 if failed else 0


def report_shift() -> int:
    from .check import shift
    from .report import shift as shift_report

    cfg = config.load_config()
    gate = DEVICE_FOLDER / "gate_source.json"
    if not gate.is_file():
        raise CheckError(f"{gate} is missing: run udalshift check gate-source first")
    try:
        gate_rows = json.loads(gate.read_text())["devices"]
        run = json.loads((SHIFT_FOLDER / "check.json").read_text())["run"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise CheckError(f"the records of the shift checks do not read: {e}") from None

    # figures again from the product, so that the report carries the numbers' own structures
    listed = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    sampler = shift.sampler(cfg)
    seeds = tuple(case["seed"] for case in sampler["cases"]
                  if LISTED_CASE.format(seed=case["seed"]) in listed)
    text = shift_report.report(shift.numbers(cfg), sampler, gate_rows, SHIFT_FOLDER, run["date"],
                               run["commit"], listed=seeds)
    (SHIFT_FOLDER / "shift.md").write_text(text)
    print(f"udalshift report shift: wrote {SHIFT_FOLDER / 'shift.md'}")
    return 0


def check_gate_source(scope: str) -> int:
    """The gate-series source of a threshold shift against the device tables, one NMOS and one PMOS
    of each flavour."""
    from .check import gate_source

    cfg = config.load_config()
    jobs = pool.size()
    start, before = time.time(), dict(spice.COUNTS)
    found, failed = [], 0
    for r in gate_source.run(cfg, DEVICE_FOLDER):
        w = r["worst"]
        print(f"check gate-source {r['model']} nfin {r['nfin']} {r['temp']:g} C, shift "
              f"{r['shift_v'] * 1e3:g} mV: {'PASS' if r['pass'] else 'FAIL'}: {r['within']} of "
              f"{r['points']} points within, worst at Vgs {w.vgs:.3f} V, Vds {w.vds:.3f} V "
              f"{r['worst_ratio']:.3f} of its bound; Vth moved {r['vth_moved_v'] * 1e3:+.3f} mV")
        failed += not r["pass"]
        found.append({key: value for key, value in r.items() if key != "worst"}
                     | {"worst_vgs": w.vgs, "worst_vds": w.vds})
    record = _record(before, start, jobs)
    (DEVICE_FOLDER / "gate_source.json").write_text(
        json.dumps({"run": record, "devices": found}, indent=1) + "\n")
    print(f"check gate-source: {'PASS' if not failed else 'FAIL'}: {len(found) - failed} of {len(found)} "
          f"devices")
    return 1 if failed else 0


def report_device() -> int:
    from .report import device as device_report

    texts = {}
    for name in ("release", "playback"):
        path = DEVICE_FOLDER / f"{name}.json"
        if not path.is_file():
            raise CheckError(f"{path} is missing: run make device and udalshift check device first")
        try:
            texts[name] = json.loads(path.read_text())
        except ValueError as e:
            raise CheckError(f"{path} does not read: {e}") from None
    try:
        text = device_report.report("make check (python -m udalshift report device)", texts["release"],
                                    texts["playback"])
    except (KeyError, TypeError) as e:
        raise CheckError(f"build/device records lack {e}") from None
    (DEVICE_FOLDER / "device.md").write_text(text)
    print(f"udalshift report device: wrote {DEVICE_FOLDER / 'device.md'}")
    return 0


def show_pending(path: Path) -> int:
    rows = pending.read(path)
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    pending.check(path)
    return 0


CHECKS = {"kit-constraints": check_kit_constraints, "constraints": check_constraints,
          "paths": check_paths, "map": check_map, "device": check_device,
          "gate-source": check_gate_source, "shift": check_shift, "sigma": check_sigma}


def _scopes() -> str:
    """The configured scopes and their cells and corners, for --help."""
    try:
        cfg = config.load_config()
    except KitError as e:
        return f"  (the configuration does not load: {e})"
    return "\n".join(f"  {name}: {', '.join(s['cells'])} at {', '.join(s['corners'])}"
                     for name, s in cfg["scopes"].items())


LIB_HELP = """scopes in config/asap7.toml:
{scopes}

writes, under build/SCOPE/:
  lib/udalshift_asap7_seq_CORNER.lib   the Liberty of each corner
  netlists/CORNER/CELL.sp              the netlists simulated (shifted at an end-of-life corner)
  verilog/CORNER/CELL.v                a Verilog model per cell
  searches/CORNER/CELL.json            each constraint and pulse-width table's index as grown, its
                                       values, runs a point, refinement points and every point
                                       searched (which the checks refuse), and for a table left out,
                                       its misses
  sensitivity/CORNER/CELL.json         the sensitivities at a shifted corner, with each constraint
                                       sigma grid's growth and the analyses of every pass
  report.md, run.json                  the short report, and the record of every run

A table that signoff/pending lists as left out is characterised and recorded, not written.

and, under build/ for every scope:
  cache/     ngspice results by deck, keyed on the deck's text and the contents of its files with
             their paths under the project, $PDK_ROOT or $FLOW_HOME, so that a copy of this folder
             serves another clone; a rerun of the same command resumes from it
  runs/      the run folder (deck, ngspice's output) of each deck that failed

environment:
  PDK_ROOT         the kit's models, OSDI library and cell netlists (required)
  FLOW_HOME        the kit's shipped Liberty and LEF (required)
  UDALSHIFT_JOBS   ngspice runs at once (a whole number, at least 1); unset, the CPUs this
                   process may use

Progress goes to stderr, a line as each cell, corner and measurement starts and ends."""


def main(argv: list[str] | None = None) -> int:
    words = sys.argv[1:] if argv is None else argv
    wants_help = "-h" in words or "--help" in words
    parser = argparse.ArgumentParser(prog="udalshift")
    sub = parser.add_subparsers(dest="command", required=True)
    lib_parser = sub.add_parser("lib", help="characterise a scope's cells and write its Liberty",
                                formatter_class=argparse.RawDescriptionHelpFormatter,
                                epilog=LIB_HELP.format(scopes=_scopes()) if wants_help else None)
    lib_parser.add_argument("--scope", default="sample", help="a scope of config/asap7.toml (sample)")
    sub.add_parser("device", help="Id, gm and gds tables and Vth of every device of the configuration")
    sub.add_parser("pending", help="print signoff/pending; fail if an accuracy gate stands on it")
    check_parser = sub.add_parser("check", help="the project's own checks")
    check_parser.add_argument("what", choices=list(CHECKS))
    check_parser.add_argument("--scope", default="sample")
    report_parser = sub.add_parser("report", help="write the report of the own checks from their figures")
    report_parser.add_argument("what", choices=["checks", "device", "shift", "sigma"])
    report_parser.add_argument("--scope", default="sample")
    args = parser.parse_args(argv)

    try:
        if args.command == "lib":
            return lib(args.scope)
        if args.command == "device":
            return device()
        if args.command == "pending":
            return show_pending(ROOT / "signoff" / "pending")
        if args.command == "check":
            return CHECKS[args.what](args.scope)
        if args.command == "report":
            if args.what == "device":
                return report_device()
            if args.what == "shift":
                return report_shift()
            if args.what == "sigma":
                return report_sigma(args.scope)
            return report_checks(args.scope)
    except (KitError, SimulationError, pending.PendingError, CheckError, LibertyError,
            VerilogError) as e:
        print(f"udalshift: {e}", file=sys.stderr)
        return 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
