"""The library header the project writes, read from the kit's shipped SEQ Liberty with
liberty-parser: units, thresholds and slew derate (the measurement definitions), and a cell's index
values. No table of the kit's values is read into a written file."""

from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty

from ..kit import KitError

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
# What the project's measurements assume; a kit header that says otherwise is an error.
EXPECTED = {"time_unit": "1ps", "voltage_unit": "1V", "capacitive_load_unit": (1.0, "ff"),
            "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
            "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
            "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
            "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90,
            "slew_derate_from_library": 1}

_parsed: dict[Path, object] = {}


def _library(path: Path):
    if path not in _parsed:
        if not path.is_file():
            raise KitError(f"kit Liberty {path} is missing")
        try:
            _parsed[path] = parse_liberty(path.read_text())
        except Exception as e:          # liberty-parser raises lark errors of several kinds
            raise KitError(f"kit Liberty {path} does not parse: {e}") from None
    return _parsed[path]


def _plain(value):
    s = str(value).strip().strip('"')
    try:
        return float(s)
    except ValueError:
        return s


def read(path: Path) -> dict:
    """Units, capacitive load unit, thresholds and slew derate of the kit's library."""
    lib = _library(path)
    out = {}
    for name in UNITS + THRESHOLDS:
        v = lib[name]
        if v is None:
            raise KitError(f"kit Liberty {path} has no {name}")
        out[name] = _plain(v)
    cap = lib["capacitive_load_unit"]
    if cap is None:
        raise KitError(f"kit Liberty {path} has no capacitive_load_unit")
    out["capacitive_load_unit"] = (float(cap[0]), str(cap[1]).strip('"'))
    for name, want in EXPECTED.items():
        if out[name] != want:
            raise KitError(f"kit Liberty {path}: {name} is {out[name]!r}; the project's decks "
                           f"measure with {want!r}")
    return out


def cell_index(path: Path, cell: str) -> tuple[list[float], list[float]]:
    """Slew and load index of the cell's first delay table (cell_rise) in the kit's library."""
    lib = _library(path)
    found = [g for g in lib.get_groups("cell") if str(g.args[0]).strip('"') == cell]
    if len(found) != 1:
        raise KitError(f"kit Liberty {path} has {len(found)} cells named {cell}, not one")
    c = found[0]
    for pin in c.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise"):
                i1 = [float(x) for x in table.get_array("index_1").ravel()]
                i2 = [float(x) for x in table.get_array("index_2").ravel()]
                return i1, i2
    raise KitError(f"kit Liberty {path}: cell {cell} has no cell_rise table")
