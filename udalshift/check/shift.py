from __future__ import annotations

import copy
import math
import re
from pathlib import Path

import numpy as np
from scipy import stats

from .. import config, finfet, kit, kit_cell, pool
from ..errors import CheckError
from ..shift import defect

WORKED = kit.ROOT / "tests" / "cases" / "shift_numbers.csv"
COLUMNS = "polarity,nfin,area_power,traps,eta_mv,mean_mv,sigma_mv"
FIGURES = ("traps", "eta_mv", "mean_mv", "sigma_mv")
STATED = ("nmos_not_per_cm2", "nmos_eta_ref_mv", "pmos_not_per_cm2", "pmos_eta_ref_mv", "hfin_nm",
          "tfin_nm", "l_nm", "ref_nfin", "ref_l_nm")
# config [shift] keys of each stated input, and the area law
CONFIGURED = {"nmos_not_per_cm2": ("nmos", "not_per_cm2"), "nmos_eta_ref_mv": ("nmos", "eta_ref_mv"),
              "pmos_not_per_cm2": ("pmos", "not_per_cm2"), "pmos_eta_ref_mv": ("pmos", "eta_ref_mv"),
              "ref_nfin": ("ref_nfin",), "ref_l_nm": ("ref_l_nm",), "area_power": ("area_power",)}
POLARITIES = ("nmos", "pmos")
LAWS = (1.0, 0.5)          # the project's area law, then the second paper's eq. (3)
RELATIVE = 1e-4            # each figure against its worked value
SAME = 1e-9                # a stated input against config or model card, for decimal rounding only
CASE_KEYS = ("polarity", "nfin", "area_power", "seed")
WHOLE = re.compile(r"[0-9]+")


def finite(text: str) -> float | None:
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# WORKED NUMBERS

def read_worked(path: Path = WORKED) -> tuple[dict, dict]:
    """The inputs a file of worked numbers states, and its rows by (polarity, nfin, area_power)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"worked numbers {path} are missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise CheckError(f"worked numbers {path} are not text") from None

    stated, rows, columns = None, {}, False
    for number, line in enumerate(lines, 1):
        where = f"{path.name} line {number}"
        if not line.strip():
            continue

        # stated inputs
        if line.startswith("# inputs"):
            if stated is not None:
                raise CheckError(f"{where} states the inputs a second time")
            stated = {}
            for token in line[len("# inputs"):].split():
                key, _, text = token.partition("=")
                value = finite(text)
                if key not in STATED or key in stated or value is None:
                    raise CheckError(f"{where} does not parse at {token!r}, which must be one of "
                                     f"{', '.join(STATED)} once, with a finite number")
                stated[key] = value
            continue
        if line.startswith("#"):
            continue

        # column header, then figures
        if not columns:
            if line.strip() != COLUMNS:
                raise CheckError(f"{where} must be the column header {COLUMNS}, not {line!r}")
            columns = True
            continue
        fields = line.strip().split(",")
        values = [finite(f) for f in fields[2:]]
        if (len(fields) != 7 or fields[0] not in POLARITIES or not WHOLE.fullmatch(fields[1])
                or None in values or min(values) < 0):
            raise CheckError(f"{where} does not parse: {line!r}")
        key = (fields[0], int(fields[1]), values[0])
        if key in rows:
            raise CheckError(f"{where} repeats {fields[0]} {fields[1]} fins at p = {values[0]:g}")
        rows[key] = dict(zip(FIGURES, values[1:]))

    if stated is None:
        raise CheckError(f"{path.name} has no line '# inputs' stating what it was worked from")
    if missing := [k for k in STATED if k not in stated]:
        raise CheckError(f"{path.name} does not state {', '.join(missing)}")
    if not (stated["ref_nfin"].is_integer() and stated["ref_nfin"] >= 1):
        raise CheckError(f"{path.name} states ref_nfin={stated['ref_nfin']:g}, which must be a whole "
                         f"number of fins above 0")
    stated["ref_nfin"] = int(stated["ref_nfin"])
    if not rows:
        raise CheckError(f"{path.name} holds no worked rows")
    return stated, rows


def configured(cfg: dict) -> dict:
    """config [shift]'s values of the inputs the worked numbers state, by the names they state them
    under, and its area_power."""
    found = {}
    for name, keys in CONFIGURED.items():
        kinds = config.SHIFT
        try:
            value = cfg["shift"]
            for key in keys:
                value, kinds = value[key], kinds[key]
        except (KeyError, TypeError):
            raise CheckError(f"config shift.{'.'.join(keys)} is missing") from None
        if problem := kinds(value):
            raise CheckError(f"config shift.{'.'.join(keys)} {problem}, not {value!r}")
        found[name] = value
    return found


def differences(cfg: dict, stated: dict) -> list[dict]:
    """Every config [shift] input that differs from the committed one the worked numbers were worked
    from. The worked numbers hold both area laws, so area_power differs only when it is neither."""
    found = configured(cfg)
    differ = []
    for name, keys in CONFIGURED.items():
        committed = list(LAWS) if name == "area_power" else [stated[name]]
        if not any(math.isclose(found[name], c, rel_tol=SAME, abs_tol=0) for c in committed):
            differ.append({"key": f"shift.{'.'.join(keys)}", "configured": found[name],
                           "committed": committed if name == "area_power" else committed[0]})
    return differ


def differing(cfg: dict, worked: Path = WORKED) -> list[dict]:
    """differences against the inputs a file of worked numbers states."""
    return differences(cfg, read_worked(worked)[0])


def shown(value) -> str:
    """A value as :g gives it, with more digits where needed, so that a difference just past SAME
    still shows."""
    if isinstance(value, list):
        return " or ".join(shown(v) for v in value)
    return next(f"{value:.{n}g}" for n in range(6, 18) if float(f"{value:.{n}g}") == value)


def describe(differ: list[dict]) -> str:
    """One line naming the inputs that differ, with both values."""
    keys = ", ".join(f"{d['key']} {shown(d['configured'])} configured and {shown(d['committed'])} "
                     f"committed" for d in differ)
    return (f"the worked numbers are of the committed inputs, not of config [shift] ({keys}), so the "
            f"configured inputs are judged by the sampler cases alone")


def on_committed(case: dict, differ: list[dict]) -> bool:
    """Whether a sampler case read none of the config [shift] inputs that differ from the committed
    ones. A case carries its own area_power, so shift.area_power is never one it read."""
    if not differ:
        return True
    polarity = case["polarity"]
    read = {f"shift.{polarity}.eta_ref_mv", "shift.ref_nfin", "shift.ref_l_nm"}
    if not case["not_from_case"]:
        read.add(f"shift.{polarity}.not_per_cm2")
    return not read & {d["key"] for d in differ}


def with_committed(cfg: dict, stated: dict) -> dict:
    """A copy of cfg whose [shift] holds the committed inputs."""
    law = copy.deepcopy(cfg)
    for name, keys in CONFIGURED.items():
        if name in stated:
            table = law["shift"]
            for key in keys[:-1]:
                table = table[key]
            table[keys[-1]] = stated[name]
    return law


def hold_geometry(stated: dict, cell: kit_cell.Cell, model_text: str) -> None:
    """CheckError naming every model card or transistor length that differs from the stated one,
    so that a changed kit cannot pass against stale numbers."""
    actual = []
    for model in sorted({t.model for t in cell.transistors}):
        hfin, tfin = finfet.fin_geometry(model_text, model)
        actual += [(f"hfin_nm ({model})", hfin * 1e9), (f"tfin_nm ({model})", tfin * 1e9)]
    actual += [(f"l_nm ({t.name})", t.l * 1e9) for t in cell.transistors]

    differ = []
    for name, value in actual:
        want = stated[name.split()[0]]
        if not (is_number(value) and math.isclose(value, want, rel_tol=SAME, abs_tol=0)):
            differ.append(f"{name} is {value!r} here and {want:g} in the worked numbers")
    if differ:
        raise CheckError("the kit differs from the geometry the worked numbers were worked from: "
                         + "; ".join(differ))


def relative(computed: float, worked: float) -> float:
    if not math.isfinite(computed):
        return math.inf
    if worked == 0:
        return 0.0 if computed == 0 else math.inf
    return abs(computed - worked) / abs(worked)


def figures(area_m2: float, inputs: defect.ShiftInputs) -> dict:
    return {"traps": defect.trap_count(area_m2, inputs), "eta_mv": defect.eta(area_m2, inputs) * 1e3,
            "mean_mv": defect.mean_shift(area_m2, inputs) * 1e3,
            "sigma_mv": defect.sigma_shift(area_m2, inputs) * 1e3}


def numbers_verdict(rows: list[dict]) -> dict:
    """The row of largest relative error, and whether every row is within RELATIVE."""
    if not rows:
        raise CheckError("no transistor figures to judge")
    worst = max(rows, key=lambda r: r["error"])
    return {"pass": all(r["error"] <= RELATIVE for r in rows), "worst": worst,
            "worst_error": worst["error"]}


def numbers(cfg: dict, worked: Path = WORKED, cell: kit_cell.Cell | None = None,
            model_text: str | None = None) -> dict:
    """NT, eta, mean and sigma of every transistor of the check's cell under both area laws,
    against the worked numbers of its polarity, fin count and law."""
    stated, table = read_worked(worked)
    try:
        name = cfg["checks"]["shift"]["cell"]
    except (KeyError, TypeError):
        raise CheckError("config checks.shift.cell is missing") from None
    cell = kit_cell.read_cell(cfg, name) if cell is None else cell
    model_text = kit.kit_file(cfg["kit"]["models"]).read_text() if model_text is None else model_text
    if not cell.transistors:
        raise CheckError(f"{cell.name} has no transistors")
    hold_geometry(stated, cell, model_text)
    differ = differences(cfg, stated)
    committed = with_committed(cfg, stated)

    rows = []
    for power in LAWS:
        law = copy.deepcopy(committed)
        law["shift"]["area_power"] = power
        for t in cell.transistors:
            key = (t.polarity, t.nfin, power)
            if key not in table:
                raise CheckError(f"the worked numbers have no row for {t.polarity} {t.nfin} fins at "
                                 f"p = {power:g} ({t.name})")
            hfin, tfin = finfet.fin_geometry(model_text, t.model)
            computed = figures(finfet.width(t.nfin, hfin, tfin) * t.l,
                               defect.inputs(law, t.polarity, hfin, tfin))
            error = max(relative(computed[f], table[key][f]) for f in FIGURES)
            rows.append({"transistor": t.name, "model": t.model, "polarity": t.polarity,
                         "nfin": t.nfin, "area_power": power, "computed": computed,
                         "worked": dict(table[key]), "error": error, "passed": error <= RELATIVE})

    return {"cell": cell.name, "inputs": stated, "differ": differ,
            "config_power": cfg["shift"]["area_power"], "laws": list(LAWS), "relative": RELATIVE,
            "rows": rows, **numbers_verdict(rows)}


# SAMPLER

def mean_error(sample_mean: float, traps: float, eta_v: float, samples: int) -> float:
    """The sample mean's distance from eta*NT in standard errors eta*sqrt(2*NT)/sqrt(samples)."""
    standard_error = eta_v * math.sqrt(2 * traps) / math.sqrt(samples)
    return (sample_mean - eta_v * traps) / standard_error


def case_passes(ks_p: float, zero_p: float, error_se: float, p_min: float, mean_se: float) -> dict:
    return {"ks_pass": ks_p >= p_min, "zero_pass": zero_p >= p_min,
            "mean_pass": abs(error_se) <= mean_se}


def sampler_verdict(cases: list[dict], p_min: float, mean_se: float) -> dict:
    """The cases of least KS p-value, least zero-count p-value and largest mean error, and whether
    every case passes all three."""
    if not cases:
        raise CheckError("no sampler cases to judge")
    least_ks = min(cases, key=lambda c: c["ks_p"])
    least_zero = min(cases, key=lambda c: c["zero_p"])
    largest_mean = max(cases, key=lambda c: abs(c["mean_error_se"]))
    passes = case_passes(least_ks["ks_p"], least_zero["zero_p"], largest_mean["mean_error_se"],
                         p_min, mean_se)
    return {"pass": all(passes.values()), "least_ks": least_ks, "least_zero": least_zero,
            "largest_mean_error": largest_mean}


def geometry(cell: kit_cell.Cell, model_text: str, polarity: str) -> tuple[float, float, float]:
    """hfin, tfin and L (m) of the cell's transistors of one polarity, which must agree."""
    found = {finfet.fin_geometry(model_text, t.model) + (t.l,)
             for t in cell.transistors if t.polarity == polarity}
    if len(found) != 1:
        raise CheckError(f"{cell.name} has {len(found)} geometries of {polarity} transistor, "
                         f"where the sampler check needs exactly one")
    return found.pop()


def check_case(case, number: int) -> None:
    where = f"checks.shift.cases[{number}]"
    if not isinstance(case, dict):
        raise CheckError(f"{where} must be a table, not {case!r}")
    if missing := [k for k in CASE_KEYS if k not in case]:
        raise CheckError(f"{where} is missing {', '.join(missing)}")
    if extra := [k for k in case if k not in CASE_KEYS + ("not_per_cm2",)]:
        raise CheckError(f"{where} holds {', '.join(extra)}, which is no key of a case")
    whole = all(isinstance(case[k], int) and not isinstance(case[k], bool) for k in ("nfin", "seed"))
    density = case.get("not_per_cm2", 1.0)
    good = (case["polarity"] in POLARITIES and whole and case["nfin"] >= 1 and case["seed"] >= 0
            and is_number(case["area_power"]) and case["area_power"] >= 0
            and is_number(density) and density > 0)
    if not good:
        raise CheckError(f"{where} is garbled: {case!r}")


def run_case(cfg: dict, case: dict, shape: tuple, settings: dict) -> dict:
    """One sampler case: its draws against the closed form, the atom and the mean."""
    polarity = case["polarity"]
    hfin, tfin, length = shape
    law = copy.deepcopy(cfg)
    law["shift"]["area_power"] = case["area_power"]
    if "not_per_cm2" in case:
        law["shift"][polarity]["not_per_cm2"] = case["not_per_cm2"]
    inputs = defect.inputs(law, polarity, hfin, tfin)
    area = finfet.width(case["nfin"], hfin, tfin) * length
    traps, eta_v = defect.trap_count(area, inputs), defect.eta(area, inputs)
    if not traps > 0:
        raise CheckError(f"case {case['seed']} has NT = {traps}, so there is nothing to sample")

    # draws
    samples = settings["samples"]
    sample = np.asarray(defect.draw(traps, eta_v, samples, pool.seed(cfg["seeds"]["root"],
                                                                      "check shift", case["seed"])))
    if sample.shape != (samples,) or not np.isfinite(sample).all() or (sample < 0).any():
        raise CheckError(f"case {case['seed']}: the sampler gave no {samples} finite shifts of at "
                         f"least 0 (shape {sample.shape})")
    atom = math.exp(-traps)
    positive = sample[sample > 0]
    if positive.size == 0:
        raise CheckError(f"case {case['seed']}: no draw is above 0, so the KS test cannot run")

    # positive draws against the closed form on x > 0
    def conditioned(x):
        return (defect.cdf(x, traps, eta_v) - atom) / (1 - atom)
    ks = stats.kstest(positive, conditioned)

    # count at zero, and the mean
    zeros = int(samples - positive.size)
    zero_p = float(stats.binomtest(zeros, samples, atom).pvalue)
    error_se = mean_error(float(sample.mean()), traps, eta_v, samples)
    passes = case_passes(float(ks.pvalue), zero_p, error_se, settings["p_min"], settings["mean_se"])

    return {"polarity": polarity, "nfin": case["nfin"], "area_power": float(case["area_power"]),
            "seed": case["seed"], "not_per_cm2": inputs.not_per_cm2,
            "not_from_case": "not_per_cm2" in case, "eta_ref_mv": inputs.eta_ref_v * 1e3,
            "area_m2": area, "traps": traps, "eta_v": eta_v, "samples": samples, "zeros": zeros,
            "expected_zeros": atom * samples, "ks_statistic": float(ks.statistic),
            "ks_p": float(ks.pvalue), "zero_p": zero_p,
            "mean_v": float(sample.mean()), "expected_mean_v": eta_v * traps,
            "mean_error_se": error_se, **passes, "passed": all(passes.values()),
            "sample": sample.tolist()}


def sampler(cfg: dict, cell: kit_cell.Cell | None = None, model_text: str | None = None) -> dict:
    """Every case of checks.shift: a sample from defect.draw against defect's closed form."""
    try:
        settings = cfg["checks"]["shift"]
        cases, root = settings["cases"], cfg["seeds"]["root"]
        chosen = {k: settings[k] for k in ("cell", "samples", "p_min", "mean_se")}
    except (KeyError, TypeError) as e:
        raise CheckError(f"config is missing {e} of the sampler check") from None
    if not (isinstance(chosen["samples"], int) and not isinstance(chosen["samples"], bool)
            and chosen["samples"] >= 2 and is_number(chosen["p_min"]) and 0 < chosen["p_min"] < 1
            and is_number(chosen["mean_se"]) and chosen["mean_se"] > 0
            and isinstance(root, int) and not isinstance(root, bool) and root >= 0):
        raise CheckError(f"config checks.shift or seeds.root is garbled: {chosen}, root {root!r}")
    if not isinstance(cases, list) or not cases:
        raise CheckError("config checks.shift.cases holds no cases")
    for number, case in enumerate(cases):
        check_case(case, number)

    cell = kit_cell.read_cell(cfg, chosen["cell"]) if cell is None else cell
    model_text = kit.kit_file(cfg["kit"]["models"]).read_text() if model_text is None else model_text
    shapes = {p: geometry(cell, model_text, p) for p in sorted({c["polarity"] for c in cases})}
    found = [run_case(cfg, case, shapes[case["polarity"]], chosen) for case in cases]
    return {"samples": chosen["samples"], "p_min": chosen["p_min"], "mean_se": chosen["mean_se"],
            "root": root, "cases": found, **sampler_verdict(found, chosen["p_min"], chosen["mean_se"])}
