from __future__ import annotations

import json
import time

from .. import config, kit, pending, pool, spice
from ..cell import sensitivity
from ..check import constraints as cc
from ..check import device as playback
from ..check import gate_source, paths, shift, sigma
from ..check import kit_constraints as kc
from ..check import map as mapping
from ..device import release
from ..device import table as device_table
from ..errors import CheckError
from ..liberty import tables
from ..progress import Progress
from ..report import build as build_report
from . import record
from .lib import CONSTRAINT_LEFT_OUT, PENDING

# the pending rows of an LVF table left out and of a sampler case that missed
LEFT_OUT = "brief:m3:sigma:{cell}/{corner}/{table}"
LISTED_CASE = "brief:m2:check-shift:seed-{seed}"


def _listed_alone(row: str, wanted: set, what: str) -> None:
    """signoff/pending holds a row of this form (brief:...:{cell}/{corner}/{table}) for every table
    in wanted, and for no other."""
    prefix = row.split("{")[0]
    listed = {key for key, _ in pending.read(PENDING) if key.startswith(prefix)}
    if listed != wanted:
        raise CheckError(f"signoff/pending and {what} differ: not listed {sorted(wanted - listed)}, "
                         f"listed but written {sorted(listed - wanted)}")


def searches_record(scope: str, corner: str, cell: str) -> dict:
    """make lib's record of the points it searched for each constraint and pulse-width table."""
    path = record.scope_folder(scope) / "searches" / corner / f"{cell}.json"
    if not path.is_file():
        raise CheckError(f"{path} is missing: run make lib first")
    try:
        found = json.loads(path.read_text())
        for table, entry in found.items():
            if not (isinstance(entry["missed"], list) and isinstance(entry["searched"], list)
                    and isinstance(entry["refinement"], list)):
                raise TypeError(table)
    except (ValueError, KeyError, TypeError, AttributeError):
        raise CheckError(f"{path} is not a record of searches") from None
    return found


def check_kit_constraints(scope: str) -> int:
    """At the kit's corner (tt_25c), every cell of the scope."""
    cfg = config.load_config()
    cells = config.scope(cfg, scope)["cells"]
    if not cells:
        raise CheckError(f"scope {scope} has no cells to check")
    failed = 0
    for cell in cells:
        built = record.scope_folder(scope) / "lib" / "udalshift_asap7_seq_tt_25c.lib"
        v = kc.run(built, kit.seq_liberty_path(cfg, cell), cell)
        w = v["worst"]
        print(f"check kit-constraints {cell} tt_25c: {'PASS' if v['pass'] else 'FAIL'}: median of "
              f"error / max(25% of kit, 2 ps) is {v['median_ratio']:.3f} (bound 1); {v['within']} of "
              f"{v['entries']} entries within; worst {w.table} at {w.index}: {w.ours:.2f} ps against "
              f"the kit's {w.kit:.2f} ps")
        failed += not v["pass"]
    return 1 if failed else 0


def check_constraints(scope: str) -> int:
    """Every constraint and pulse-width table of the scope at every corner, at points of its own
    off the grid and off every point make lib searched."""
    cfg = config.load_config()
    start = time.time()
    bound = float(cfg["checks"]["constraints"]["bound_ps"])
    cells, corners = config.scope(cfg, scope)["cells"], config.scope(cfg, scope)["corners"]

    # every table that make lib left out stands on signoff/pending by name, and only those
    records, wanted = {}, set()
    for cell in cells:
        for corner in corners:
            records[(cell, corner)] = searches_record(scope, corner, cell)
            library = record.scope_folder(scope) / "lib" / f"udalshift_asap7_seq_{corner}.lib"
            written = {cc.record_name(key) for key in tables.constraints(tables.parse(library), cell, str(library))}
            wanted |= {CONSTRAINT_LEFT_OUT.format(cell=cell, corner=corner, table=table.replace(" ", "_"))
                       for table in records[(cell, corner)] if table not in written}
    _listed_alone(CONSTRAINT_LEFT_OUT, wanted, "the tables make lib left out")

    found, failed = [], 0
    for cell in cells:
        for corner in corners:
            searched = records[(cell, corner)]
            points = cc.corner(cfg, scope, corner, cell, searched)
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
                    for (cell, corner), searched in records.items() for table, entry in searched.items()]
    record.write_result(scope, "constraints", {"bound_ps": bound, "points": found, "tables": tables_grown}, start)
    return 1 if failed else 0


def check_paths(scope: str) -> int:
    """A chain of three flops, timed by OpenSTA on the written Liberty and run in ngspice."""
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
    record.write_result(scope, "paths", {"bound_pct": cfg["checks"]["paths"]["bound_pct"], "paths": found}, start)
    return 1 if failed else 0


def check_map(scope: str) -> int:
    """Map a small design with every written Liberty of the scope, then time it."""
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
    record.write_result(scope, "map", {"design": cfg["checks"]["map"]["design"], "corners": found}, start)
    return 1 if failed else 0


def check_sigma(scope: str) -> int:
    """LVF sigma of every shifted corner of the scope against plain Monte Carlo at points off the
    sigma grid."""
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
                failing = ("" if p.failing is None else f"; failing ends {p.sigma_failing:.3f} +- "
                           f"{p.own_error_failing:.3f} ps (Monte Carlo {p.monte_carlo_failing:.3f} ps)")
                print(f"check sigma {cell} {corner} {p.table}{mark} at {tuple(round(x, 2) for x in p.at)}: "
                      f"written {p.written:.3f} ps (first order {p.first_order:.3f}), estimate {p.sigma:.3f} "
                      f"+- {p.own_error:.3f} ps (control {p.model_sigma:.3f} ps in closed form, "
                      f"{p.model_spread:.3f} ps on the draws; Monte Carlo {p.monte_carlo:.3f} ps, "
                      f"{len(p.samples)} samples){failing}, w/s {p.ratio:.3f}, error {p.error:+.3f} ps against "
                      f"{sigma.tighter(p.standard_error, bound, errors):.3f} ps; projection {p.projection:.3f} ps; "
                      f"mean shift {p.mean_shift:+.3f} +- {p.mean_standard_error:.3f} ps, closed form "
                      f"{p.closed_form_mean_shift:+.3f} ps")
            v = sigma.verdict(points, bound, errors)
            for table, (w, worst_share, ok, chance) in v["tables"].items():
                print(f"check sigma {cell} {corner} {table}: {'within' if ok else 'MISSED'}; worst w/s "
                      f"{w.ratio:.3f} at {tuple(round(x, 2) for x in w.at)}, error {w.error:+.3f} ps, "
                      f"own standard error {w.own_error:.3f} ps, {worst_share:.2f} of its bound; a table "
                      f"exactly right misses with a chance of {chance:.2g}")
            back = [t for t in v["left_out_within"] if t.split(" ", 1)[1] in sensitivity.left_out(cfg)]
            if back:
                raise CheckError(f"{', '.join(back)} of {cell} {corner} is within at every "
                                 f"point: take it off characterise.sigma.left_out and signoff/pending")
            w = v["worst"]
            print(f"check sigma {cell} {corner}: {'PASS' if v['pass'] else 'FAIL'}: {v['within']} of "
                  f"{v['points']} points within {bound:g} ps and {errors:g} standard errors, each decided "
                  f"to {errors:g} of its own standard errors; worst {w.table} at "
                  f"{tuple(round(x, 2) for x in w.at)}: {w.error:+.3f} ps, {v['worst_share']:.2f} of its bound")
            failed += not v["pass"]
            found += [dict(cell=cell, corner=corner, table=p.table, at=list(p.at), written=p.written,
                           first_order=p.first_order, sigma=p.sigma, standard_error=p.standard_error,
                           own_error=p.own_error, monte_carlo=p.monte_carlo, model_sigma=p.model_sigma,
                           model_spread=p.model_spread, error=p.error, ratio=p.ratio, projection=p.projection,
                           base=p.base, mean_shift=p.mean_shift, mean_standard_error=p.mean_standard_error,
                           closed_form_mean_shift=p.closed_form_mean_shift, samples=len(p.samples),
                           sigma_failing=p.sigma_failing, own_error_failing=p.own_error_failing,
                           monte_carlo_failing=p.monte_carlo_failing, left_out=p.left_out,
                           chance=p.chance(bound, errors), within=p.within(bound, errors)) for p in points]
    if not checked:
        raise CheckError(f"scope {scope} has no shifted corner: no sigma to check")
    lib_runs = build_report.runs(record.scope_folder(scope) / "run.json")
    record.write_result(scope, "sigma", {"bound_ps": bound, "standard_errors": errors,
                                  "samples": {"delay": settings["delay_samples"],
                                              "constraint": settings["constraint_samples"]},
                                  "seed_root": cfg["seeds"]["root"],
                                  "lib_run": lib_runs[-1] if lib_runs else None,
                                  "points": found}, start)
    return 1 if failed else 0


def check_device() -> int:
    """Every device table played back against direct ngspice at the centre of every grid cell."""
    cfg = config.load_config()
    jobs = pool.size()
    bounds = cfg["checks"]["device"]
    models = kit.kit_file(cfg["kit"]["models"])
    osdi = kit.kit_file(cfg["kit"]["osdi"])
    start, before = time.time(), dict(spice.COUNTS)

    # every table of the configuration, read before the first deck
    tables = [device_table.read(device_table.path_of(d.model, d.nfin, d.temp, record.device_folder()))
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

    counts = record.run(before, start, jobs)
    (record.device_folder() / "playback.json").write_text(
        json.dumps({"run": counts, "bounds": bounds, "tables": found}, indent=1) + "\n")
    print(f"check device: {'PASS' if not failed else 'FAIL'}: {len(tables) - failed} of {len(tables)} "
          f"tables within their bound")
    return 1 if failed else 0


def check_gate_source() -> int:
    """The gate-series source of a threshold shift against the device tables, one NMOS and one PMOS
    of each flavour."""
    cfg = config.load_config()
    jobs = pool.size()
    start, before = time.time(), dict(spice.COUNTS)
    found, failed = [], 0
    for r in gate_source.run(cfg, record.device_folder()):
        w = r["worst"]
        print(f"check gate-source {r['model']} nfin {r['nfin']} {r['temp']:g} C, shift "
              f"{r['shift_v'] * 1e3:g} mV: {'PASS' if r['pass'] else 'FAIL'}: {r['within']} of "
              f"{r['points']} points within, worst at Vgs {w.vgs:.3f} V, Vds {w.vds:.3f} V "
              f"{r['worst_ratio']:.3f} of its bound; Vth moved {r['vth_moved_v'] * 1e3:+.3f} mV")
        failed += not r["pass"]
        found.append({key: value for key, value in r.items() if key != "worst"}
                     | {"worst_vgs": w.vgs, "worst_vds": w.vds})
    counts = record.run(before, start, jobs)
    (record.device_folder() / "gate_source.json").write_text(
        json.dumps({"run": counts, "devices": found}, indent=1) + "\n")
    print(f"check gate-source: {'PASS' if not failed else 'FAIL'}: {len(found) - failed} of {len(found)} "
          f"devices")
    return 1 if failed else 0


def check_shift() -> int:
    """The shift model against worked numbers and its sampler against the closed form. The worked
    numbers are always of their committed inputs, and the sampler cases run on the configured ones.
    A sampler case that fails and stands on signoff/pending by its seed is a listed miss, shown as
    FAIL but not failing the check; a listed case that passes is an error, so its row must go. A
    listing holds only for a case whose inputs are the committed ones, because the miss it records
    was drawn from those."""
    cfg = config.load_config()
    start, before = time.time(), dict(spice.COUNTS)
    listed = {key for key, _ in pending.read(PENDING)}

    # numbers, on the committed inputs
    differ = shift.differing(cfg)
    if differ:
        print(f"check shift numbers: {shift.describe(differ)}")
    numbers = shift.numbers(cfg)
    worst = numbers["worst"]
    print(f"check shift numbers {numbers['cell']}: {'PASS' if numbers['pass'] else 'FAIL'}: "
          f"{sum(r['passed'] for r in numbers['rows'])} of {len(numbers['rows'])} transistor figures "
          f"within {numbers['relative']:g} of the worked numbers; worst {worst['transistor']} at "
          f"p = {worst['area_power']:g}, {worst['error']:.2g}")

    # sampler cases, on the configured inputs
    sampler = shift.sampler(cfg)
    failed = 0 if numbers["pass"] else 1
    for case in sampler["cases"]:
        key = LISTED_CASE.format(seed=case["seed"])
        held = key in listed and shift.on_committed(case, differ)
        if case["passed"] and held:
            raise CheckError(f"{key} stands on signoff/pending, but the case passes: remove the row")
        state = "PASS" if case["passed"] else ("FAIL, listed on signoff/pending" if held else "FAIL")
        if key in listed and not held:
            state += ", listed on signoff/pending for the committed inputs only"
        print(f"check shift sampler seed {case['seed']} {case['polarity']} {case['nfin']} fins "
              f"p = {case['area_power']:g}, NT {case['traps']:.3g}: {state}: KS p-value "
              f"{case['ks_p']:.3g}, zero count p-value {case['zero_p']:.3g}, mean "
              f"{case['mean_error_se']:+.2f} standard errors")
        failed += not case["passed"] and not held

    counts = record.run(before, start, pool.size())
    record.shift_folder().mkdir(parents=True, exist_ok=True)
    (record.shift_folder() / "check.json").write_text(json.dumps(
        {"run": counts, "numbers": numbers, "sampler": sampler}, indent=1, default=str) + "\n")
    print(f"check shift: {'PASS' if not failed else 'FAIL'}")
    return 1 if failed else 0


CHECKS = {"kit-constraints": check_kit_constraints, "constraints": check_constraints,
          "paths": check_paths, "map": check_map, "device": check_device,
          "gate-source": check_gate_source, "shift": check_shift, "sigma": check_sigma}
