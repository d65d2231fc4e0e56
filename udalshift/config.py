from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

from . import kit
from .cell import sensitivity
from .errors import KitError

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
ABSOLUTE_ZERO_C = -273.15


# VALUE KINDS

def _is_number(value) -> bool:
    # tomllib reads integers of any length, and math.isfinite overflows past a double.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    return abs(value) <= 1e300 if isinstance(value, int) else math.isfinite(value)


def boolean(value) -> str | None:
    return None if isinstance(value, bool) else "must be true or false"


def text(value) -> str | None:
    return None if isinstance(value, str) and value.strip() else "must be a non-empty string"


def liberty_name(value) -> str | None:
    """A file name with {flavour_upper} as its only placeholder."""
    if text(value):
        return text(value)
    try:
        value.format(flavour_upper="LVT")
    except (KeyError, IndexError, ValueError):
        return "must be a file name whose only placeholder is {flavour_upper}"
    return None


def _wanted(above: float | None, least: float | None, noun: str = "number") -> str:
    if above is not None:
        return f"finite {noun} above {above:g}"
    if least is not None:
        return f"finite {noun} of at least {least:g}"
    return f"finite {noun}"


def number(above: float | None = None, least: float | None = None):
    wanted = _wanted(above, least)

    def kind(value) -> str | None:
        ok = (_is_number(value) and (above is None or value > above)
              and (least is None or value >= least))
        return None if ok else f"must be a {wanted}"
    return kind


def count(least: int):
    def kind(value) -> str | None:
        ok = isinstance(value, int) and not isinstance(value, bool) and value >= least
        return None if ok else f"must be a whole number of at least {least}"
    return kind


def numbers(above: float | None = None, least: float | None = None, rising: bool = False):
    element = number(above, least)
    wanted = _wanted(above, least, "numbers")
    order = ", rising" if rising else ""

    def kind(value) -> str | None:
        ok = (isinstance(value, list) and value and all(element(v) is None for v in value)
              and (not rising or all(a < b for a, b in zip(value, value[1:]))))
        return None if ok else f"must be a non-empty list of {wanted}{order}"
    return kind


def counts(least: int):
    element = count(least)

    def kind(value) -> str | None:
        ok = (isinstance(value, list) and value and all(element(v) is None for v in value)
              and len(set(value)) == len(value))
        return None if ok else f"must be a non-empty list of distinct whole numbers of at least {least}"
    return kind


def tables(value) -> str | None:
    return None if isinstance(value, list) and all(isinstance(v, dict) for v in value) else \
        "must be a list of tables"


def names(value) -> str | None:
    ok = (isinstance(value, list) and value and all(isinstance(v, str) for v in value)
          and len(set(value)) == len(value))
    return None if ok else "must be a non-empty list of distinct strings"


# EXPECTED KEYS

# Every key the project reads, and two it carries for the record only (kit.name, shift.assumed). A table here is closed: a key it does not list is an error, so that a misspelt key
# is not ignored.
KIT = {"name": text, "models": text, "osdi": text, "netlist_dir": text, "lef_dir": text,
       "liberty_dir": text, "seq_liberty": liberty_name, "invbuf_liberty": liberty_name,
       "simple_liberty": liberty_name, "flavours": dict}
CORNER = {"temp": number(above=ABSOLUTE_ZERO_C), "shifted": boolean}
SCOPE = {"cells": names, "corners": names}
POLARITY = {"not_per_cm2": number(least=0), "eta_ref_mv": number(least=0)}
SHIFT = {"assumed": boolean, "nmos": POLARITY, "pmos": POLARITY, "ref_nfin": count(1),
         "ref_l_nm": number(above=0), "area_power": number(least=0)}
CHARACTERISE = {"constraint_slews_ps": numbers(above=0, rising=True), "pushout": number(above=0),
                "long_offset_ps": number(above=0), "resolution_ps": number(above=0),
                "max_widenings": count(0), "max_trials": count(1), "tmax_ps": number(above=0),
                "growth_rounds": count(0), "clock_power_pct": number(above=0),
                "sigma": {"constraint_slews_ps": numbers(above=0, rising=True), "left_out": names}}
CHECKS = {
    "constraints": {"bound_ps": number(above=0)},
    "paths": {"bound_pct": number(above=0), "design": text, "clock_slew_ps": number(above=0),
              "wire_ff": numbers(least=0)},
    "map": {"design": text, "period_ps": number(above=0)},
    "device": {"bound_pct": number(above=0), "bound_na": number(above=0), "split_ua": number(above=0)},
    "shift": {"cell": text, "samples": count(2000), "p_min": number(above=0), "mean_se": number(above=0),
              "cases": tables},
    "gate_source": {"nfin": count(1), "temp": number(above=ABSOLUTE_ZERO_C), "shift_mv": number(above=0)},
    "sigma": {"delay_samples": count(2), "constraint_samples": count(2), "bound_ps": number(above=0),
              "standard_errors": number(above=0), "step_ps": number(above=0)},
}
CASE = {"polarity": text, "nfin": count(1), "area_power": number(least=0), "seed": count(0)}
CASE_OPTIONAL = {"not_per_cm2": number(above=0)}
DEVICE = {"models": names, "nfins": counts(1), "temps": numbers(above=ABSOLUTE_ZERO_C, rising=True),
          "length_nm": number(above=0), "vmax": number(above=0), "step": number(above=0),
          "vth_vds": number(above=0), "vth_step": number(above=0),
          "icrit_na_per_square": number(above=0)}
TOP = {"kit": KIT, "supply": {"vdd": number(above=0)}, "corners": dict, "scopes": dict,
       "shift": SHIFT, "characterise": CHARACTERISE, "device": DEVICE, "seeds": {"root": count(0)},
       "checks": CHECKS}
OPTIONAL = {"characterise.sigma.left_out"}
FLAVOURS = ("L", "R", "SL")


# CHECK

def check(cfg: dict, path) -> dict:
    """cfg unchanged, or KitError for the first bad value, naming the file and the dotted key."""
    def fail(key: str, reason: str, value) -> None:
        raise KitError(f"{path}: {key} {reason}, not {value!r}")

    def table(value, expected: dict, key: str) -> None:
        if not isinstance(value, dict):
            fail(key, "must be a table", value)
        for name, kind in expected.items():
            dotted = f"{key}.{name}" if key else name
            if name not in value:
                if dotted in OPTIONAL:
                    continue
                raise KitError(f"{path}: {dotted} is missing")
            if isinstance(kind, dict):
                table(value[name], kind, dotted)
            elif kind is dict:
                if not isinstance(value[name], dict):
                    fail(dotted, "must be a table", value[name])
            elif reason := kind(value[name]):
                fail(dotted, reason, value[name])
        for name in value:
            if name not in expected:
                where = f"[{key}]" if key else "the top level"
                raise KitError(f"{path}: {f'{key}.' if key else ''}{name} is not a key of "
                                   f"{where}, which holds {', '.join(expected)}")

    def named(key: str, expected: dict) -> None:
        if not cfg[key]:
            raise KitError(f"{path}: [{key}] holds no {key}")
        for name, value in cfg[key].items():
            if not NAME.fullmatch(name):
                fail(f"[{key}] name", "must start with a letter and hold only letters, digits and "
                     "underscores", name)
            table(value, expected, f"{key}.{name}")

    # tables of fixed keys, then the named corners and scopes
    table(cfg, TOP, "")
    named("corners", CORNER)
    named("scopes", SCOPE)

    # flavours
    flavours = cfg["kit"]["flavours"]
    for suffix, upper in flavours.items():
        if suffix not in FLAVOURS:
            raise KitError(f"{path}: kit.flavours.{suffix} is not a cell name suffix of the kit "
                               f"({', '.join(FLAVOURS)})")
        if reason := text(upper):
            fail(f"kit.flavours.{suffix}", reason, upper)

    # cells and corners of each scope
    for name, settings in cfg["scopes"].items():
        for cell in settings["cells"]:
            try:
                suffix = kit.flavour(cell)
            except KitError as e:
                raise KitError(f"{path}: scopes.{name}.cells: {e}") from None
            if suffix not in flavours:
                raise KitError(f"{path}: scopes.{name}.cells: {cell} has flavour {suffix}, "
                                   f"which kit.flavours does not name")
        for corner in settings["corners"]:
            if corner not in cfg["corners"]:
                raise KitError(f"{path}: scopes.{name}.corners names {corner!r}, which is not "
                                   f"in [corners] ({', '.join(cfg['corners'])})")

    # sampler cases
    cases = cfg["checks"]["shift"]["cases"]
    if not cases or len(cases) > 6:
        fail("checks.shift.cases", "must hold one to six cases", cases)
    for number, case in enumerate(cases):
        key = f"checks.shift.cases[{number}]"
        if not isinstance(case, dict):
            fail(key, "must be a table", case)
        for name in case:
            if name not in CASE and name not in CASE_OPTIONAL:
                raise KitError(f"{path}: {key}.{name} is not a key of a case, which holds "
                                   f"{', '.join(list(CASE) + list(CASE_OPTIONAL))}")
        for name, kind in list(CASE.items()) + list(CASE_OPTIONAL.items()):
            if name not in case:
                if name in CASE:
                    raise KitError(f"{path}: {key}.{name} is missing")
                continue
            if reason := kind(case[name]):
                fail(f"{key}.{name}", reason, case[name])
        if case["polarity"] not in ("nmos", "pmos"):
            fail(f"{key}.polarity", "must be nmos or pmos", case["polarity"])

    # device models
    for model in cfg["device"]["models"]:
        if not re.fullmatch(r"(nmos|pmos)_\w+", model):
            fail("device.models", "must name nmos_ or pmos_ models", model)

    # LVF tables left out of the library
    sensitivity.left_out(cfg)
    return cfg


def scope(cfg: dict, name: str) -> dict:
    if name not in cfg["scopes"]:
        raise KitError(f"scope {name} is not in the configuration "
                           f"(scopes: {', '.join(cfg['scopes'])})")
    return cfg["scopes"][name]


def load_config(path: Path | str = kit.CONFIG) -> dict:
    """The configuration, every key checked (check) before anything reads it."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"configuration file {path} is missing")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise KitError(f"configuration file {path} does not parse: {e}") from e
    return check(data, path)
