from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from . import kit, pending, pool, spice
from .check import CheckError
from .kit import ROOT

GENERATOR = "make lib (python -m udalshift lib --scope {scope})"


def lib(scope: str) -> int:
    from .cell.characterise import characterise
    from .liberty import header, verilog, writer
    from .report import build

    cfg = kit.load_config()
    for t in ("ngspice",):
        kit.tool(t)
    sc = cfg["scopes"][scope]
    scope_dir = ROOT / "build" / scope
    start = time.time()
    models = {corner: [] for corner in sc["corners"]}
    for cell in sc["cells"]:
        for corner, model in characterise(cfg, cell, sc["corners"], scope_dir).items():
            models[corner].append(model)
    hdr = header.read(kit.seq_liberty_path(cfg, sc["cells"][0]))
    for corner, cells in models.items():
        name = f"udalshift_asap7_seq_{corner}"
        text = writer.library(name, header.comment(cfg, corner, [c.name for c in cells], GENERATOR.format(scope=scope)), hdr,
                              corner, cfg["corners"][corner]["temp"], cfg["supply"]["vdd"], cells)
        writer.write(scope_dir / "lib" / f"{name}.lib", text)
        for c in cells:
            path = scope_dir / "verilog" / corner / f"{c.name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.flop(c, GENERATOR.format(scope=scope)))
    counts = dict(spice.COUNTS, minutes=round((time.time() - start) / 60, 2), jobs=pool.size())
    (scope_dir / "run.json").write_text(json.dumps(counts, indent=1) + "\n")
    (scope_dir / "report.md").write_text(build.report(cfg, scope, GENERATOR.format(scope=scope),
                                                      models, counts))
    print(f"udalshift lib {scope}: {counts['decks']} ngspice decks ({counts['analyses']} analyses, "
          f"transient or operating point), {counts['cached']} from the cache, {counts['minutes']} min "
          f"on {counts['jobs']} jobs")
    return 0


def check_kit_constraints(scope: str) -> int:
    """At the kit's corner (tt_25c), every cell of the scope."""
    from .check import kit_constraints as kc

    cfg = kit.load_config()
    failed = 0
    for cell in scope_of(cfg, scope)["cells"]:
        built = ROOT / "build" / scope / "lib" / "udalshift_asap7_seq_tt_25c.lib"
        v = kc.run(built, kit.seq_liberty_path(cfg, cell), cell)
        w = v["worst"]
        print(f"check kit-constraints {cell} tt_25c: {'PASS' if v['pass'] else 'FAIL'}: median of "
              f"error / max(25% of kit, 2 ps) is {v['median_ratio']:.3f} (bound 1); {v['within']} of "
              f"{v['entries']} entries within; worst {w.table} at {w.index}: {w.ours:.2f} ps against "
              f"the kit's {w.kit:.2f} ps")
        failed += not v["pass"]
    return 1 if failed else 0


def scope_of(cfg: dict, scope: str) -> dict:
    if scope not in cfg["scopes"]:
        raise kit.KitError(f"scope {scope} is not in the configuration (scopes: {', '.join(cfg['scopes'])})")
    return cfg["scopes"][scope]


def commit() -> str:
    """The checkout's commit, for the record of a run."""
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return proc.stdout.strip() if proc.returncode == 0 else "outside a git checkout"


def write_result(scope: str, check: str, data: dict, start: float) -> Path:
    """The figures of one check and its runs, for the checks report."""
    data["runs"] = dict(spice.COUNTS, minutes=round((time.time() - start) / 60, 2), jobs=pool.size(),
                        date=time.strftime("%Y-%m-%d"), commit=commit())
    path = ROOT / "build" / scope / "checks" / f"{check}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def check_constraints(scope: str) -> int:
    """Every written constraint table of the scope at every corner, at points off its grid."""
    from .check import constraints as cc

    cfg = kit.load_config()
    start = time.time()
    bound = float(cfg["checks"]["constraints"]["bound_ps"])
    found, failed = [], 0
    for cell in scope_of(cfg, scope)["cells"]:
        for corner in scope_of(cfg, scope)["corners"]:
            points = cc.corner(cfg, scope, corner, cell)
            for table in dict.fromkeys(p.table for p in points):
                worst = cc.verdict([p for p in points if p.table == table], bound)["worst"]
                print(f"check constraints {cell} {corner} {table}: worst {worst.error:+.2f} ps at "
                      f"{worst.at} (searched {worst.searched:.2f}, written {worst.written:.2f})")
            v = cc.verdict(points, bound)
            w = v["worst"]
            print(f"check constraints {cell} {corner}: {'PASS' if v['pass'] else 'FAIL'}: {v['within']} of "
                  f"{v['points']} points within {bound} ps; worst {w.table} at {w.at}: {w.error:+.2f} ps")
            failed += not v["pass"]
            found += [dict(cell=cell, corner=corner, table=p.table, at=list(p.at), written=p.written,
                           searched=p.searched, error=p.error) for p in points]
    write_result(scope, "constraints", {"bound_ps": bound, "points": found}, start)
    return 1 if failed else 0


def check_paths(scope: str) -> int:
    """A chain of three flops, timed by OpenSTA on the written Liberty and run in ngspice."""
    from .check import paths

    cfg = kit.load_config()
    start = time.time()
    found, failed = [], 0
    corners = scope_of(cfg, scope)["corners"]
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

    cfg = kit.load_config()
    start = time.time()
    found, failed = [], 0
    for corner in scope_of(cfg, scope)["corners"]:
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


def report_checks(scope: str) -> int:
    from .report import checks

    scope_of(kit.load_config(), scope)
    folder = ROOT / "build" / scope
    text = checks.report(folder / "checks", scope,
                         f"make check (python -m udalshift report checks --scope {scope})")
    (folder / "checks.md").write_text(text)
    print(f"udalshift report checks: wrote {folder / 'checks.md'}")
    return 0


def show_pending(path: Path) -> int:
    rows = pending.read(path)
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    pending.check(path)
    return 0


CHECKS = {"kit-constraints": check_kit_constraints, "constraints": check_constraints,
          "paths": check_paths, "map": check_map}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="udalshift")
    sub = ap.add_subparsers(dest="command", required=True)
    p = sub.add_parser("lib", help="characterise a scope's cells and write its Liberty")
    p.add_argument("--scope", default="sample")
    sub.add_parser("pending", help="print signoff/pending; fail if an accuracy gate stands on it")
    c = sub.add_parser("check", help="the project's own checks")
    c.add_argument("what", choices=list(CHECKS))
    c.add_argument("--scope", default="sample")
    r = sub.add_parser("report", help="write the report of the own checks from their figures")
    r.add_argument("what", choices=["checks"])
    r.add_argument("--scope", default="sample")
    args = ap.parse_args(argv)
    try:
        if args.command == "lib":
            return lib(args.scope)
        if args.command == "pending":
            return show_pending(ROOT / "signoff" / "pending")
        if args.command == "check":
            return CHECKS[args.what](args.scope)
        if args.command == "report":
            return report_checks(args.scope)
    except (kit.KitError, spice.SimulationError, pending.PendingError, CheckError) as e:
        print(f"udalshift: {e}", file=sys.stderr)
        return 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
