import json
import math
import subprocess
import sys
import threading
import time
from datetime import date

import numpy as np

from udalshift import config, kit, kit_cell, pool, spice
from udalshift.cell import delay, netlist, sensitivity
from udalshift.check import sigma as check_sigma
from udalshift.errors import SimulationError
from udalshift.liberty import tables
from udalshift.shift import defect, gate_source

CELL = "DFFHQNx2_ASAP7_75t_L"
CORNER = "eol_125c"
DOMINANT = "MM24"                       # .cdl name of the QN pull-down
PAIR = ("MM24", "MM25")                 # QN's driver, both halves
LADDER = (-2, -1, 0, 1, 2)              # sigmas of the dominant transistor alone
SETS = 1000                             # sets of draws for the projection's spread
FALLING = ("cell_fall", "fall_transition")
SCOPE = kit.ROOT / "build" / "sample"
BUILD = kit.ROOT / "build" / "studies" / "sigma_fall"
REPORT = kit.ROOT / "reports" / "sigma_fall.md"


# DECKS

def deck(c: netlist.Corner, cfg: dict, slews: list, loads: list) -> str:
    """decks/delay_points.sp filled exactly as udalshift.cell.delay fills it."""
    values = netlist.deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(clock="CLK", data="D", out="QN", slews=" ".join(f"{s}e-12" for s in slews),
                  loads=" ".join(f"{x}e-15" for x in loads))
    return spice.fill(spice.template("delay_points"), values)


def measure(c: netlist.Corner, cfg: dict, slews: list, loads: list) -> dict:
    """figure -> [slew][load] (ps) from one deck, held to the same rail-to-rail test as
    udalshift.cell.delay. The run folders and cache stay under the study's own build folder."""
    count = len(slews) * len(loads)
    names = [f"{name}_{k}" for name in delay.FIGURES + ("before1", "after1", "before2", "after2")
             for k in range(count)]
    v = spice.run(deck(c, cfg, slews, loads), c.files, c.osdi, expect=names, build=BUILD)["values"]

    high, low = 0.9 * c.vdd, 0.1 * c.vdd
    for k in range(count):
        if not (v[f"before1_{k}"] > high and v[f"after1_{k}"] < low and v[f"before2_{k}"] < low
                and v[f"after2_{k}"] > high):
            raise SimulationError(f"{c.netlist.name}: output did not switch rail to rail at slew "
                                        f"{slews[k // len(loads)]} ps, load {loads[k % len(loads)]} fF")
    return {f: np.array([[v[f"{f}_{n * len(loads) + m}"] * 1e12 for m in range(len(loads))]
                         for n in range(len(slews))]) for f in delay.FIGURES}


# RECORD AND WRITTEN TABLES

def load_record(c: netlist.Corner) -> dict:
    path = SCOPE / "sensitivity" / CORNER / f"{CELL}.json"
    record = json.loads(path.read_text())
    listed = [(t["netlist_name"], round(t["sigma_mv"], 6), round(t["mean_mv"], 6)) for t in record["transistors"]]
    ours = [(s.transistor, round(s.sigma_v * 1e3, 6), round(s.mean_v * 1e3, 6)) for s in c.shifts]
    if listed != ours:
        raise SystemExit("the sensitivity record's transistors, sigmas or means differ from this tree's")
    return record


def written_tables(cfg: dict, record: dict) -> tuple[dict, list]:
    """figure -> the table udalshift check sigma compares with (the library's, or the record's for a
    table the library leaves out), and the check's delay points."""
    path = SCOPE / "lib" / f"udalshift_asap7_seq_{CORNER}.lib"
    missed = sensitivity.left_out(cfg)
    found = check_sigma.written(tables.parse(path), CELL, "the sample library", missed)
    dropped = check_sigma.recorded(record, missed)
    check_points, _ = check_sigma.planned(found, dropped)
    by_figure = {figure: (found | dropped)[("QN", "CLK", "rising_edge", kind)]
                 for kind, figure in check_sigma.DELAY.items()}
    points = list(dict.fromkeys(p.at for p in check_points if p.table.startswith("QN ")))
    return by_figure, points


def interpolated(record: dict, figure: str, slew: float, load: float) -> np.ndarray:
    """Each transistor's committed s_i at a point, bilinear between the sigma grid's points."""
    grid = record["grid"]
    axes = (tuple(grid["slews_ps"]), tuple(grid["loads_ff"]))
    return np.array([tables.Table(("slew", "load"), axes, np.array(v, dtype=float)).at(slew, load)
                     for v in record["delay"][figure]["vectors"]])


# STATISTICS

def spread(values) -> float:
    return float(np.std(np.asarray(values, dtype=float), ddof=1))


def line_fit(x, y) -> tuple[float, float]:
    """Least-squares slope of y on x and its standard error."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    error = math.sqrt(np.sum(residual ** 2) / (len(x) - 2) / np.sum((x - x.mean()) ** 2))
    return float(slope), error


def second_order(a: np.ndarray, c: np.ndarray, traps: np.ndarray) -> float:
    """sigma of sum(a_i x_i + c_i x_i^2) with x_i the standardised compound-Poisson shift, whose
    skewness is 3/sqrt(2 NT) and excess kurtosis 6/NT."""
    skew, kurtosis = 3 / np.sqrt(2 * traps), 6 / traps
    return math.sqrt(float(np.sum(a * a + 2 * a * c * skew + c * c * (kurtosis + 2))))


# NETLIST READING

def source_lines(path, devices: list) -> dict:
    """device -> its Vsh_ line in a netlist."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Vsh_") and words[0][4:] in devices:
            found[words[0][4:]] = line
    return found


def every_finger(c: netlist.Corner, path, shifts: dict) -> int:
    """Hold every Vsh_ line of a written netlist to its transistor's shift, and count the fingers read."""
    wanted = {}
    for t in c.cell.transistors:
        for finger in t.fingers:
            wanted[f"N{finger}"] = f"{gate_source.gate_voltage(t.polarity, shifts[t.name]):.6e}"
    found = source_lines(path, list(wanted))
    for device, value in wanted.items():
        if device not in found or found[device].split()[-1] != value:
            raise SystemExit(f"{path.name}: Vsh_{device} is {found.get(device)!r}, not DC {value}")
    return len(found)


def body(text: str) -> list:
    """A netlist's lines without comments and .nodeset lines."""
    return [line for line in text.splitlines() if not line.startswith("*") and not line.startswith(".nodeset")]


# RUN

def main() -> None:
    start = time.time()
    cfg = config.load_config()
    base = netlist.prepare(cfg, CELL, CORNER, BUILD / "scope")
    record = load_record(base)
    written, check_points = written_tables(cfg, record)
    grid_slews, grid_loads = list(record["grid"]["slews_ps"]), list(record["grid"]["loads_ff"])
    slews = sorted({p[0] for p in check_points})
    loads = sorted({p[1] for p in check_points})

    # the dominant transistor, by its .cdl name
    listed = {t["name"]: t for t in record["transistors"]}
    dominant = listed[DOMINANT]["netlist_name"]
    shift_of = {s.transistor: s for s in base.shifts}
    names = [s.transistor for s in base.shifts]
    cdl_of = {t["netlist_name"]: t["name"] for t in record["transistors"]}
    means = {s.transistor: s.mean_v for s in base.shifts}
    root = cfg["seeds"]["root"]
    count = int(cfg["checks"]["sigma"]["samples"])

    # The one-sigma-up netlists take the sensitivity run's own names and headings, so that they
    # read as its files do.
    variants = {"mean": (means, "every transistor at its mean shift")}
    for s in base.shifts:
        variants[s.transistor] = (means | {s.transistor: s.mean_v + s.sigma_v},
                                  f"{s.transistor} one sigma ({s.sigma_v * 1e3:.3f} mV) above its mean "
                                  f"shift, the others at theirs")
        variants[f"{s.transistor}_minus1"] = (means | {s.transistor: s.mean_v - s.sigma_v},
                                             f"{s.transistor} one sigma below its mean shift, the "
                                             f"others at theirs")
    for k in (-2, 2):
        s = shift_of[dominant]
        variants[f"{dominant}_{'plus' if k > 0 else 'minus'}2"] = (
            means | {dominant: s.mean_v + k * s.sigma_v},
            f"{dominant} {abs(k)} sigma {'above' if k > 0 else 'below'} its mean shift, the others at theirs")
    traps_and_eta = {s.transistor: (s.traps, s.eta_v) for s in base.shifts}
    drawn = [defect.sample_cell(traps_and_eta, root, CELL, CORNER, k) for k in range(2 * count)]
    for k, shifts in enumerate(drawn):
        variants[f"sample{k}"] = (shifts, f"Monte Carlo sample {k} of udalshift check sigma (seed root {root})")
    corners = {"base": base}
    corners.update({name: netlist.variant(base, shifts, name, why) for name, (shifts, why) in variants.items()})

    # the sigma grid first, because its decks run longest
    jobs = [("grid", name) for name in ["base", "mean"] + names]
    jobs += [("check", name) for name in corners]
    done, lock = [0], threading.Lock()

    def one(job):
        where, name = job
        axes = (grid_slews, grid_loads) if where == "grid" else (slews, loads)
        value = measure(corners[name], cfg, *axes)
        with lock:
            done[0] += 1
            print(f"sigma_fall study: {name} on the {where} points done; {done[0]} of {len(jobs)} decks "
                  f"done", file=sys.stderr, flush=True)
        return value

    results = dict(zip(jobs, pool.run(one, jobs)))
    grid = {name: results[("grid", name)] for where, name in jobs if where == "grid"}
    check = {name: results[("check", name)] for where, name in jobs if where == "check"}

    # every finger of every netlist against the shift it was written for
    fingers = sum(every_finger(base, corners[name].netlist, shifts) for name, (shifts, _) in variants.items())
    fingers += every_finger(base, base.netlist, means)

    study = {
        "cfg": cfg, "base": base, "record": record, "written": written, "check_points": check_points,
        "slews": slews, "loads": loads, "grid_slews": grid_slews, "grid_loads": grid_loads,
        "names": names, "cdl_of": cdl_of, "dominant": dominant, "shift_of": shift_of,
        "drawn": drawn[:count], "second": drawn[count:],
        "grid": grid, "check": check, "corners": corners, "fingers": fingers,
        "netlists": len(variants) + 1, "jobs": len(jobs), "minutes": (time.time() - start) / 60,
    }
    write(study)


# ANALYSIS

def at_point(study: dict, figure: str, n: int, m: int) -> dict:
    """Slopes, curvatures and sigmas of one figure at one point of the check deck."""
    check, names = study["check"], study["names"]
    mean = check["mean"][figure][n, m]
    up = np.array([check[t][figure][n, m] for t in names])
    down = np.array([check[f"{t}_minus1"][figure][n, m] for t in names])
    traps = np.array([study["shift_of"][t].traps for t in names])
    a, c = (up - down) / 2, (up + down) / 2 - mean
    return {
        "mean": mean, "up": up - mean, "down": mean - down, "a": a, "c": c,
        "one_sided": math.sqrt(float(np.sum((up - mean) ** 2))),
        "one_sided_base": math.sqrt(float(np.sum((up - check["base"][figure][n, m]) ** 2))),
        "central": math.sqrt(float(np.sum(a * a))), "curvature": float(np.sum(c)),
        "second_order": second_order(a, c, traps),
    }


def samples_at(study: dict, figure: str, n: int, m: int, local: dict) -> dict:
    """The Monte Carlo samples' figure at one point against their projections."""
    names, shift_of = study["names"], study["shift_of"]
    slew, load = study["slews"][n], study["loads"][m]
    y = np.array([study["check"][f"sample{k}"][figure][n, m] for k in range(len(study["drawn"]))])
    x = np.array([[(shifts[t] - shift_of[t].mean_v) / shift_of[t].sigma_v for t in names]
                  for shifts in study["drawn"]])
    committed = interpolated(study["record"], figure, slew, load)
    projection, own = x @ committed, x @ local["a"]
    slope, slope_error = line_fit(own, y)
    slope_committed, _ = line_fit(projection, y)
    d = names.index(study["dominant"])
    rest = np.delete(local["a"], d)
    partial, partial_error = line_fit(x[:, d], y - np.delete(x, d, axis=1) @ rest)
    count = len(study["drawn"])
    second = np.array([study["check"][f"sample{k}"][figure][n, m] for k in range(count, 2 * count)])
    covariance = np.cov(x, rowvar=False)
    own_part = float(np.sum(committed ** 2 * np.diag(covariance)))
    whole = math.sqrt(float(np.sum(committed ** 2)))
    ratio = spread(projection) / whole
    sets = np.std(study["sets"] @ committed, axis=1, ddof=1) / whole
    x_second = np.array([[(shifts[t] - shift_of[t].mean_v) / shift_of[t].sigma_v for t in names]
                         for shifts in study["second"]])
    return {
        "whole": whole, "ratio": ratio, "own_part": own_part,
        "cross_part": float(committed @ covariance @ committed) - own_part,
        "sets": np.percentile(sets, [5, 50, 95]), "below": int(np.sum(sets <= ratio)),
        "second_ratio": spread(x_second @ committed) / whole,
        "second": spread(second), "both": spread(np.concatenate([y, second])),
        "sigma": spread(y), "standard_error": spread(y) / math.sqrt(2 * (len(y) - 1)),
        "mean_shift": float(np.mean(y) - local["mean"]), "committed": committed,
        "projection_committed": spread(projection), "projection_local": spread(own),
        "slope": slope, "slope_error": slope_error, "slope_committed": slope_committed,
        "correlation": float(np.corrcoef(own, y)[0, 1]), "partial": partial, "partial_error": partial_error,
        "x_spread": spread(x[:, d]),
    }


def resampled(study: dict) -> np.ndarray:
    """[set][draw][transistor] standardised shifts of SETS further sets of the check's size, drawn by
    the check's own sampler at the sample numbers after the study's two sets."""
    size, names, shift_of = len(study["drawn"]), study["names"], study["shift_of"]
    traps_and_eta = {t: (shift_of[t].traps, shift_of[t].eta_v) for t in names}
    first = len(study["drawn"]) + len(study["second"])
    x = np.empty((SETS * size, len(names)))
    for n in range(SETS * size):
        shifts = defect.sample_cell(traps_and_eta, study["cfg"]["seeds"]["root"], CELL, CORNER, first + n)
        x[n] = [(shifts[t] - shift_of[t].mean_v) / shift_of[t].sigma_v for t in names]
    return x.reshape(SETS, size, len(names))


def grid_sigma(study: dict, figure: str, against: str) -> np.ndarray:
    grid = study["grid"]
    moved = np.array([grid[t][figure] for t in study["names"]])
    return np.sqrt(np.sum((moved - grid[against][figure][np.newaxis]) ** 2, axis=0))


# REPORT

def number(value: float, places: int = 3) -> str:
    return f"{value:.{places}f}"


def signed(value: float, places: int = 3) -> str:
    return f"{value:+.{places}f}"


def point_name(slew: float, load: float) -> str:
    return f"{slew:.2f} ps, {load:.2f} fF"


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True,
                          text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "studies/sigma_fall.py"], cwd=kit.ROOT,
                            capture_output=True, text=True).stdout.strip()
    return f"{head}, with this study's script not yet committed" if status else head


def write(study: dict) -> None:
    cfg, record, written = study["cfg"], study["record"], study["written"]
    slews, loads, names, dominant = study["slews"], study["loads"], study["names"], study["dominant"]
    check, grid = study["check"], study["grid"]
    cdl_of, shift_of = study["cdl_of"], study["shift_of"]
    figures = FALLING + ("cell_rise", "rise_transition")
    points = [(n, m) for n in range(len(slews)) for m in range(len(loads))]
    is_check = {(n, m): (slews[n], loads[m]) in study["check_points"] for n, m in points}
    study["sets"] = resampled(study)
    local = {(f, n, m): at_point(study, f, n, m) for f in figures for n, m in points}
    sampled = {(f, n, m): samples_at(study, f, n, m, local[(f, n, m)]) for f in figures for n, m in points}
    d = names.index(dominant)
    counts = spice.COUNTS
    lib_run = json.loads((SCOPE / "run.json").read_text())["runs"][-1]
    first_fall = (slews.index(min(slews)), loads.index(min(loads)))

    lines = [
        "# Falling-output LVF sigma against Monte Carlo",
        "",
        f"Generated by `build/venv/bin/python studies/sigma_fall.py` on {date.today()} at commit {commit()}, "
        f"{pool.size()} decks at a time, one thread each. The study read the sensitivity record and the "
        f"sample Liberty of {CELL} at {CORNER} from the lib run of {lib_run['date']} at commit "
        f"{lib_run['commit']}, and ran {study['jobs']} decks of "
        f"decks/delay_points.sp ({counts['decks']} run and {counts['cached']} from the cache, "
        f"{counts['analyses']} ngspice analyses, {study['minutes']:.1f} min). Every deck asked for KLU "
        f"and passed the rail-to-rail test of the characteriser's delay decks.",
        "",
        "| decks | netlist | points |",
        "|---|---|---|",
        f"| 1 | the mean-shift netlist the sensitivity run differences against (no start state) | sigma grid |",
        f"| 1 | every transistor at its mean shift, written as a variant (with the start state) | sigma grid |",
        f"| {len(names)} | each transistor alone one sigma above its mean, as the sensitivity run writes it | sigma grid |",
        f"| 2 | the two mean-shift netlists above | check deck |",
        f"| {2 * len(names)} | each transistor alone one sigma above and one sigma below its mean | check deck |",
        f"| 2 | {cdl_of[dominant]} alone two sigma above and two sigma below its mean | check deck |",
        f"| {len(study['drawn'])} | the Monte Carlo samples of udalshift check sigma (k = 0 to "
        f"{len(study['drawn']) - 1}, seed root {cfg['seeds']['root']}) | check deck |",
        f"| {len(study['second'])} | a second set from the same sampler and root, k = {len(study['drawn'])} "
        f"to {len(study['drawn']) + len(study['second']) - 1}, which the check does not run | check deck |",
        "",
        f"The sigma grid is clock slews {', '.join(f'{s:g}' for s in study['grid_slews'])} ps by loads "
        f"{', '.join(f'{x:g}' for x in study['grid_loads'])} fF. The check deck is the one udalshift check "
        f"sigma runs, clock slews {' and '.join(f'{s:.2f}' for s in slews)} ps by loads "
        f"{' and '.join(f'{x:.2f}' for x in loads)} fF. Three of its four points are the check's own, and "
        f"the fourth is marked below. A shift of one sigma is eta*sqrt(2 NT), as the sampler draws it.",
        "",
    ]

    # grid reproduction
    lines += [
        "## The sigma grid run again",
        "",
        "Each figure of the grid decks is compared with the sensitivity record of the lib run. The "
        "slopes s_i are taken against the same mean-shift netlist the run used.",
        "",
        "| figure | largest difference of the base (ps) | largest difference of s_i (ps) | largest difference of sigma (ps) |",
        "|---|---|---|---|",
    ]
    for f in figures:
        entry = record["delay"][f]
        moved = np.array([grid[t][f] for t in names]) - grid["base"][f][np.newaxis]
        lines.append(f"| {f} | {np.max(np.abs(grid['base'][f] - np.array(entry['base']))):.4f} | "
                     f"{np.max(np.abs(moved - np.array(entry['vectors']))):.4f} | "
                     f"{np.max(np.abs(grid_sigma(study, f, 'base') - np.array(entry['sigma']))):.4f} |")
    exact = all(np.array_equal(grid[t][f] - grid["base"][f], np.array(record["delay"][f]["vectors"][i]))
                and np.array_equal(grid["base"][f], np.array(record["delay"][f]["base"]))
                for f in figures for i, t in enumerate(names))
    lines += ["", "The grid decks give the record's bases and slopes exactly." if exact else
              "The grid decks do not give the record's bases and slopes exactly.", ""]

    # slopes at the check points
    lines += [
        "## Slopes at the check points",
        "",
        "Each transistor was moved one sigma above and one sigma below its mean shift alone, with "
        "the mean-shift variant as m(mu). The table gives the written sigma (the table udalshift "
        "check sigma reads, interpolated), the one-sided sqrt(sum s_i^2) measured at the point, the "
        "central sqrt(sum a_i^2) with a_i = (m+ - m-)/2, the sum of the curvatures "
        "c_i = (m+ + m-)/2 - m(mu), the second-order sigma "
        "sqrt(sum [a_i^2 + 2 a_i c_i g_i + c_i^2 (k_i + 2)]) with g_i = 3/sqrt(2 NT_i) and "
        "k_i = 6/NT_i, and the Monte Carlo sigma of the 50 samples with its standard error. All values "
        "are in ps.",
        "",
        "| point | figure | written | one-sided at point | central | curvature sum | second order | Monte Carlo | written / Monte Carlo | one-sided / Monte Carlo |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for f in figures:
        for n, m in points:
            here, mc = local[(f, n, m)], sampled[(f, n, m)]
            value = written[f].at(slews[n], loads[m])
            mark = "" if is_check[(n, m)] else " (not a check point)"
            lines.append(
                f"| {point_name(slews[n], loads[m])}{mark} | {f} | {number(value)} | {number(here['one_sided'])} | "
                f"{number(here['central'])} | {signed(here['curvature'])} | {number(here['second_order'])} | "
                f"{number(mc['sigma'])} ± {number(mc['standard_error'])} | {value / mc['sigma']:.2f} | "
                f"{here['one_sided'] / mc['sigma']:.2f} |")
    lines.append("")

    # the dominant transistor and the samples
    s = shift_of[dominant]
    n, m = first_fall
    lines += [
        f"## {cdl_of[dominant]} alone and the samples",
        "",
        f"{cdl_of[dominant]} (kit netlist transistor {dominant}, {s.model}, {s.nfin} fins, channel "
        f"{', '.join(record['transistors'][d]['channel'])}, gate {record['transistors'][d]['gate']}) pulls "
        f"QN down. Its shift has mean {s.mean_v * 1e3:.3f} mV, sigma {s.sigma_v * 1e3:.3f} mV and "
        f"NT = {s.traps:.2f}. At {point_name(slews[n], loads[m])}, with every other transistor at its mean:",
        "",
        "| sigmas | shift (mV) | cell_fall (ps) | change from mean (ps) | fall_transition (ps) | change from mean (ps) |",
        "|---|---|---|---|---|---|",
    ]
    ladder = {0: "mean", 1: dominant, -1: f"{dominant}_minus1", 2: f"{dominant}_plus2", -2: f"{dominant}_minus2"}
    for k in LADDER:
        rows = check[ladder[k]]
        lines.append(f"| {k:+d} | {(s.mean_v + k * s.sigma_v) * 1e3:.3f} | {number(rows['cell_fall'][n, m])} | "
                     f"{signed(rows['cell_fall'][n, m] - check['mean']['cell_fall'][n, m])} | "
                     f"{number(rows['fall_transition'][n, m])} | "
                     f"{signed(rows['fall_transition'][n, m] - check['mean']['fall_transition'][n, m])} |")
    lines += [
        "",
        "The samples' figure at each check point is set against two projections on their own "
        "standardised shifts x_ik = (shift_ik - mean_i)/sigma_i: sum s_i x_ik with the committed "
        "slopes interpolated to the point, and sum a_i x_ik with the central slopes measured there. "
        "The slope and correlation are the samples' figure on the second projection, least squares "
        "with an intercept. The mean shift is the samples' mean less m(mu).",
        "",
        "| point | figure | Monte Carlo sigma | spread, committed s_i | spread, at-point a_i | slope on committed | slope on at-point | correlation | mean shift |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for f in figures:
        for n, m in points:
            mc = sampled[(f, n, m)]
            mark = "" if is_check[(n, m)] else " (not a check point)"
            lines.append(
                f"| {point_name(slews[n], loads[m])}{mark} | {f} | {number(mc['sigma'])} | "
                f"{number(mc['projection_committed'])} | {number(mc['projection_local'])} | "
                f"{number(mc['slope_committed'], 2)} | {number(mc['slope'], 2)} ± {number(mc['slope_error'], 2)} | "
                f"{number(mc['correlation'], 3)} | {signed(mc['mean_shift'])} |")
    lines += [
        "",
        f"The samples' partial response to {cdl_of[dominant]} is the slope of the figure, less the "
        f"other transistors' part sum a_j x_jk at the point, on x_k of {cdl_of[dominant]}. It is set "
        f"against the transistor's own decks: one sigma up less the mean, the mean less one sigma down, "
        f"and the committed s_i interpolated to the point (ps per sigma).",
        "",
        "| point | figure | samples' partial slope | up | down | central a_i | committed s_i | spread of its x in the samples |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for f in FALLING:
        for n, m in points:
            here, mc = local[(f, n, m)], sampled[(f, n, m)]
            mark = "" if is_check[(n, m)] else " (not a check point)"
            lines.append(
                f"| {point_name(slews[n], loads[m])}{mark} | {f} | {number(mc['partial'])} ± "
                f"{number(mc['partial_error'])} | {signed(here['up'][d])} | {signed(here['down'][d])} | "
                f"{signed(here['a'][d])} | {signed(mc['committed'][d])} | {number(mc['x_spread'], 2)} |")
    first_further = len(study["drawn"]) + len(study["second"])
    lines += [
        "",
        "### The check's draws",
        "",
        f"The spread of the committed projection sum s_i x_ik over the check's draws is set against "
        f"sqrt(sum s_i^2), the spread that unit, uncorrelated x would give. Its square is split into "
        f"the transistors' own parts sum s_i^2 var(x_i) and the cross part sum over i != j of "
        f"s_i s_j cov(x_i, x_j). The same ratio was taken over the second set of samples, and "
        f"over {SETS} further sets of {len(study['drawn'])} draws of the check's sampler (sample numbers "
        f"{first_further} to {first_further + SETS * len(study['drawn']) - 1}, with no ngspice run and the "
        f"committed slopes only). The last two columns give the Monte Carlo sigma of the second set and "
        f"of both sets together.",
        "",
        f"| point | figure | sqrt(sum s_i^2) (ps) | spread of the projection (ps) | ratio | own parts (ps^2) | cross part (ps^2) | ratio in {SETS} sets, 5%, median, 95% | sets at or below | ratio, second set | Monte Carlo, second set (ps) | both sets (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for f in figures:
        for n, m in points:
            if not is_check[(n, m)]:
                continue
            mc = sampled[(f, n, m)]
            lines.append(
                f"| {point_name(slews[n], loads[m])} | {f} | {number(mc['whole'])} | "
                f"{number(mc['projection_committed'])} | {number(mc['ratio'], 2)} | {number(mc['own_part'])} | "
                f"{signed(mc['cross_part'])} | {', '.join(number(v, 2) for v in mc['sets'])} | "
                f"{mc['below']} | {number(mc['second_ratio'], 2)} | {number(mc['second'])} | {number(mc['both'])} |")
    lines.append("")

    # sample and sensitivity netlists
    corners = study["corners"]
    cell = study["base"].cell
    raw = kit_cell.cell_subckts(kit.netlist_path(cfg, CELL, "sp").read_text(), CELL)
    finger_fins = {device.name: device.nfin for device in kit_cell.devices(raw, CELL)}
    lines += [
        "## Sample and sensitivity netlists",
        "",
        "The kit's .sp and .cdl name the transistors differently, and the pairing that "
        "udalshift.kit_cell.read_cell makes for QN's driver is:",
        "",
        "| .cdl transistor | .cdl fins | gate (.cdl) | channel (.cdl) | .sp transistor | .sp fingers (fins each) | fins in all | model | shift sigma (mV) | NT |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    by_cdl = {cdl: sp for sp, cdl in cdl_of.items()}
    for name in PAIR:
        t = next(x for x in cell.transistors if x.name == by_cdl[name])
        schematic = cell.schematic[t.name]
        lines.append(
            f"| {name} | {schematic.nfin} | {schematic.gate} | {', '.join(schematic.channel)} | {t.name} | "
            f"{', '.join(f'{x} ({finger_fins[x]})' for x in t.fingers)} | {t.nfin} | {t.model} | "
            f"{shift_of[t.name].sigma_v * 1e3:.3f} | {shift_of[t.name].traps:.2f} |")
    dominant_devices = [f"N{x}" for x in next(t for t in cell.transistors if t.name == dominant).fingers]
    sensitivity_lines = source_lines(corners[dominant].netlist, dominant_devices)
    sample_lines = source_lines(corners["sample0"].netlist, dominant_devices)
    sample_shift = study["drawn"][0][dominant]
    lines += [
        "",
        f"The series sources of {cdl_of[dominant]}'s fingers in the netlist of its one-sigma-up "
        f"sensitivity deck ({(s.mean_v + s.sigma_v) * 1e3:.3f} mV):",
        "",
        "```",
        *[sensitivity_lines[x] for x in dominant_devices],
        "```",
        "",
        f"and in the netlist of Monte Carlo sample 0, whose draw for {dominant} is "
        f"{sample_shift * 1e3:.3f} mV:",
        "",
        "```",
        *[sample_lines[x] for x in dominant_devices],
        "```",
        "",
        f"Every Vsh_ line of all {study['netlists']} netlists the study wrote was read back against the "
        f"shift its transistor was meant to carry, {study['fingers']} finger lines in all, and each carries "
        f"exactly its transistor's value. Both kinds of netlist come from udalshift.cell.netlist.variant "
        f"through the same finger map.",
        "",
    ]
    sample_deck = deck(corners["sample0"], cfg, slews, loads).splitlines()
    moved_deck = deck(corners[dominant], cfg, slews, loads).splitlines()
    differing = [k for k, (a, b) in enumerate(zip(sample_deck, moved_deck)) if a != b]
    include = all(sample_deck[k].startswith(".include") for k in differing)
    lines += [
        f"The check deck of sample 0 has {len(sample_deck)} lines and that of the {cdl_of[dominant]} "
        f"one-sigma-up variant {len(moved_deck)}, and they differ in {len(differing)} "
        f"{'line, the .include of the netlist' if include and len(differing) == 1 else 'lines'}.",
        "",
    ]
    base_body = body(study["base"].netlist.read_text())
    mean_body = body(corners["mean"].netlist.read_text())
    nodeset = [line for line in corners["mean"].netlist.read_text().splitlines() if line.startswith(".nodeset")]
    lines += [
        f"The mean-shift netlist of netlist.prepare and the mean-shift variant "
        f"{'have the same device and source lines' if base_body == mean_body else 'differ in their device or source lines'}. "
        f"The variant adds `{nodeset[0] if nodeset else 'no .nodeset'}`. Their figures:",
        "",
        "| points | figure | prepare's base (ps) | mean variant (ps) | largest difference (ps) |",
        "|---|---|---|---|---|",
    ]
    for f in figures:
        for where, table in (("sigma grid", grid), ("check deck", check)):
            difference = table["mean"][f] - table["base"][f]
            worst = np.unravel_index(np.argmax(np.abs(difference)), difference.shape)
            lines.append(f"| {where} | {f} | {number(table['base'][f][worst])} | "
                         f"{number(table['mean'][f][worst])} | {signed(difference[worst], 4)} |")
    lines += [
        "",
        "The one-sided sigma at the check points taken against each base, and the written table "
        "rebuilt from the grid decks against each base and interpolated as the check reads it:",
        "",
        "| point | figure | one-sided, prepare's base | one-sided, mean variant | rebuilt table, prepare's base | rebuilt table, mean variant | Monte Carlo |",
        "|---|---|---|---|---|---|---|",
    ]
    axes = (tuple(study["grid_slews"]), tuple(study["grid_loads"]))
    for f in figures:
        rebuilt = {against: tables.Table(("slew", "load"), axes, grid_sigma(study, f, against))
                   for against in ("base", "mean")}
        for n, m in points:
            if not is_check[(n, m)]:
                continue
            here, mc = local[(f, n, m)], sampled[(f, n, m)]
            lines.append(f"| {point_name(slews[n], loads[m])} | {f} | {number(here['one_sided_base'])} | "
                         f"{number(here['one_sided'])} | {number(rebuilt['base'].at(slews[n], loads[m]))} | "
                         f"{number(rebuilt['mean'].at(slews[n], loads[m]))} | {number(mc['sigma'])} |")
    lines.append("")

    lines += cause(study, local, sampled, written, points, is_check)
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"sigma_fall study: wrote {REPORT}", file=sys.stderr)


def grouped(keys: list, slews: list, loads: list) -> str:
    """(figure, slew, load) keys as "cell_fall at (..) and (..) and fall_transition at (..)"."""
    figures = list(dict.fromkeys(f for f, _, _ in keys))
    return " and ".join(f"{f} at " + " and ".join(f"({point_name(slews[n], loads[m])})"
                                                 for g, n, m in keys if g == f) for f in figures)


def cause(study, local, sampled, written, points, is_check) -> list:
    slews, loads, check, grid = study["slews"], study["loads"], study["check"], study["grid"]
    dominant = study["cdl_of"][study["dominant"]]
    d = study["names"].index(study["dominant"])
    falling = [(f, n, m) for f in FALLING for n, m in points if is_check[(n, m)]]
    lines = [
        "## Cause",
        "",
        "The excess of the written sigma over the Monte Carlo sigma at each falling check point is split "
        "along the chain written, one-sided at the point, second order at the point, Monte Carlo. The "
        "last column is how far the check's draws fall short on the at-point slopes, sqrt(sum a_i^2) "
        "less the spread of sum a_i x_ik. All values are in ps.",
        "",
        "| point | figure | written less Monte Carlo | interpolation | curvature | left at the point | left, in standard errors | shortfall of the draws |",
        "|---|---|---|---|---|---|---|---|",
    ]
    share = {}
    for f, n, m in falling:
        here, mc = local[(f, n, m)], sampled[(f, n, m)]
        value = written[f].at(slews[n], loads[m])
        excess = value - mc["sigma"]
        parts = (value - here["one_sided"], here["one_sided"] - here["second_order"],
                 here["second_order"] - mc["sigma"])
        share[(f, n, m)] = [part / excess for part in parts]
        lines.append(f"| {point_name(slews[n], loads[m])} | {f} | {number(excess)} | {signed(parts[0])} | "
                     f"{signed(parts[1])} | {signed(parts[2])} | {parts[2] / mc['standard_error']:.1f} | "
                     f"{number(here['central'] - mc['projection_local'])} |")

    def span(values, scale=1.0, places=0):
        low, high = min(values) * scale, max(values) * scale
        return f"{low:.{places}f}" if round(low, places) == round(high, places) else f"{low:.{places}f} to {high:.{places}f}"

    def of(f, k):
        return [share[key][k] for key in falling if key[0] == f]

    base_difference = max(float(np.max(np.abs(table["mean"][f] - table["base"][f])))
                          for table in (grid, check) for f in delay.FIGURES)
    partial = [abs(sampled[key]["partial"] - local[key]["a"][d]) / sampled[key]["partial_error"] for key in falling]
    slopes = [sampled[key]["slope"] for key in falling]
    ratios = [sampled[key]["ratio"] for key in falling]
    below = [sampled[key]["below"] for key in falling]
    left = [local[key]["second_order"] - sampled[key]["sigma"] for key in falling]
    second = [sampled[key]["second_ratio"] for key in falling]
    rising = [sampled[(f, n, m)]["ratio"] for f in ("cell_rise", "rise_transition") for n, m in points
              if is_check[(n, m)]]
    shortfall = [local[key]["central"] - sampled[key]["projection_local"] for key in falling]
    lines += [
        "",
        f"A difference between the sensitivity and sample decks (c) does not explain the excess. The "
        f"mean-shift netlist with and without the start state gives "
        f"{'the same figures at every point' if base_difference == 0 else f'figures that differ by at most {base_difference:.4f} ps'}, both kinds of netlist put the same shift on every finger of "
        f"{dominant}, the decks differ only in the netlist they include, and the samples' partial slope "
        f"on {dominant} lies within {max(partial):.1f} standard errors of its own central slope at "
        f"every falling check point.",
        "",
        f"Curvature (b) accounts for {span(of('cell_fall', 1), 100)}% of the cell_fall excess and "
        f"{span(of('fall_transition', 1), 100)}% of the fall_transition excess. Interpolation between "
        f"grid points (a) accounts for {span(of('cell_fall', 0), 100)}% of the cell_fall excess and "
        f"{span(of('fall_transition', 0), 100)}% of the fall_transition excess.",
        "",
        f"What is left at the point ({span(left, 1, 3)} ps) matches the shortfall of the check's own "
        f"draws on the at-point slopes ({span(shortfall, 1, 3)} ps). The samples follow sum a_i x_ik "
        f"with a slope of {span(slopes, 1, 2)}, so the at-point slopes are what the samples respond to. "
        f"On the committed slopes the 50 draws spread {span(ratios, 1, 2)} of sqrt(sum s_i^2), and "
        f"{span(below)} of {SETS} further sets of 50 draws from the same sampler spread as little. "
        f"The rising figures' ratios on the same draws lie between {min(rising):.2f} and {max(rising):.2f}. "
        f"The second set of 50 samples gives ratios of {span(second, 1, 2)} on the falling figures.",
        "",
    ]

    # the plain answer
    bound = float(study["cfg"]["checks"]["sigma"]["standard_errors"])
    beyond = [key for key in falling if (local[key]["second_order"] - sampled[key]["sigma"])
              / sampled[key]["standard_error"] > bound]
    within = [key for key in falling if key not in beyond]
    if beyond:
        where = grouped(beyond, slews, loads)
        times = [local[key]["second_order"] / sampled[key]["sigma"] for key in beyond]
        lines += [
            f"None of (a), (b) and (c) explains the excess of {where}. There the second-order sigma "
            f"measured at the point is itself {span(times, 1, 2)} times the Monte Carlo sigma, more than "
            f"{bound:g} standard errors above it, and the difference is the shortfall of the check's 50 "
            f"draws on the slopes that the samples follow.", ""]
    if within:
        where = grouped(within, slews, loads)
        lines += [
            f"For {where}, interpolation between grid points (a) accounts for "
            f"{span([share[key][0] for key in within], 100)}% of the excess, and the sigma measured at "
            f"the point to second order lies within "
            f"{max((local[key]['second_order'] - sampled[key]['sigma']) / sampled[key]['standard_error'] for key in within):.1f} "
            f"standard errors of the Monte Carlo sigma.", ""]
    return lines


if __name__ == "__main__":
    main()
