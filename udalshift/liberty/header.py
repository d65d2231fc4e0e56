from __future__ import annotations

from pathlib import Path

from ..cell import delay, sensitivity
from ..device.table import TEMP_HIGH_C, TEMP_LOW_C
from ..errors import CheckError, KitError
from . import reader

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
# The decks measure with these, so a kit header that says otherwise is an error.
EXPECTED = {"time_unit": "1ps", "voltage_unit": "1V", "capacitive_load_unit": (1.0, "ff"),
            "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
            "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
            "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
            "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90,
            "slew_derate_from_library": 1}

_parsed: dict[Path, object] = {}


def _library(path: Path):
    if path not in _parsed:
        try:
            _parsed[path] = reader.read(path)
        except CheckError as e:
            raise KitError(f"kit {e}") from None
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
    try:
        out["capacitive_load_unit"] = (float(cap[0]), str(cap[1]).strip('"'))
    except (IndexError, TypeError, ValueError):
        raise KitError(f"kit Liberty {path}: capacitive_load_unit {cap} is not a number and "
                       f"a unit") from None
    for name, want in EXPECTED.items():
        if out[name] != want:
            raise KitError(f"kit Liberty {path}: {name} is {out[name]!r}, but the project's decks "
                           f"measure with {want!r}")
    return out


def cell_index(path: Path, cell: str, *, output: str, clock: str) -> tuple[list[float], list[float]]:
    """Slew and load index of the cell_rise table from the clock to the output pin."""
    lib = _library(path)
    found = [g for g in lib.get_groups("cell") if _plain(g.args[0]) == cell]
    if len(found) != 1:
        raise KitError(f"kit Liberty {path} has {len(found)} cells named {cell}, not one")

    # the clock-to-output timing group of the output pin
    pins = [g for g in found[0].get_groups("pin") if _plain(g.args[0]) == output]
    if len(pins) != 1:
        raise KitError(f"kit Liberty {path}: cell {cell} has {len(pins)} pins named {output}, not one")
    tables = [table for timing in pins[0].get_groups("timing")
              if timing["related_pin"] is not None and _plain(timing["related_pin"]) == clock
              for table in timing.get_groups("cell_rise")]
    if len(tables) != 1:
        raise KitError(f"kit Liberty {path}: cell {cell} has {len(tables)} cell_rise tables from "
                       f"{clock} to {output}, not one")

    try:
        slews = [float(x) for x in tables[0].get_array("index_1").ravel()]
        loads = [float(x) for x in tables[0].get_array("index_2").ravel()]
    except Exception:                   # a missing or garbled index, of several kinds
        raise KitError(f"kit Liberty {path}: the cell_rise index of {cell} pin {output} "
                       f"does not read") from None
    return slews, loads


def _left_out(cells: list) -> list[str]:
    """The constraint and pulse-width tables each cell's record holds and its model does not."""
    out = []
    for c in cells:
        written = {" ".join(key) for key in c.constraints}
        written |= {f"min_pulse_width {which} when {when}" for which, when in c.pulse_width}
        out += [f"{c.name} {table}" for table in c.searches if table not in written]
    return out


def _no_sigma(cells: list) -> list[str]:
    """The LVF tables of each cell's written delay and constraint tables that its model lacks."""
    out = []
    for c in cells:
        wanted = [sensitivity.lvf_name(f) for f in delay.FIGURES] + [sensitivity.lvf_name(k) for k in c.constraints]
        held = {sensitivity.lvf_name(k) for k in c.sigma}
        prefix = f"{c.name} " if len(cells) > 1 else ""
        out += [f"{prefix}{name}" for name in sorted(wanted) if name not in held]
    return out


def comment(cfg: dict, corner: str, cells: list, generator: str) -> list[str]:
    """The comment block that opens a written library: what it holds, how it was made, the tables
    left out and the assumed shift inputs of an end-of-life corner. cells are the CellModels."""
    spec = cfg["corners"][corner]
    lines = [f"udalshift_asap7_seq_{corner}: {', '.join(c.name for c in cells)} at {cfg['supply']['vdd']} V, "
             f"{spec['temp']} C, the kit's 7nm_TT.pm (BSIM-CMG by OSDI) in ngspice.",
             f"Generated by {generator}. Every table and value is from this project's own ngspice "
             f"runs, except the cell area, which is the SIZE of the kit's LEF macro.",
             "Written: NLDM clock-to-output delay and transition, setup, hold and min_pulse_width, "
             "pin capacitance, leakage per state, internal power."]
    if left := _left_out(cells):
        lines.append("Left out of this library, each listed on signoff/pending with its error: "
                     f"{', '.join(left)}.")
    if not spec["shifted"]:
        lines.append("No LVF sigma: this corner's transistors carry no shift.")
    if spec["temp"] > TEMP_HIGH_C:
        lines.append(f"EXTRAPOLATED: {spec['temp']} C is above the {TEMP_HIGH_C:g} C of the characterised range.")
    if spec["temp"] < TEMP_LOW_C:
        lines.append(f"EXTRAPOLATED: {spec['temp']} C is below the {TEMP_LOW_C:g} C of the characterised range.")
    if spec["shifted"]:
        shift = cfg["shift"]
        lines += ["End of life: every transistor carries its mean threshold shift eta*NT "
                  f"(defect-centric model), NT = Not*W*L, eta = eta_ref*(A_ref/A)^p, "
                  f"p = {shift['area_power']:g}.",
                  "ASSUMED inputs, not fitted to any kit: "
                  f"NMOS Not = {shift['nmos']['not_per_cm2']:.3g} cm^-2, eta_ref = {shift['nmos']['eta_ref_mv']} mV; "
                  f"PMOS Not = {shift['pmos']['not_per_cm2']:.3g} cm^-2, eta_ref = {shift['pmos']['eta_ref_mv']} mV "
                  f"(A_ref: {shift['ref_nfin']} fin, L = {shift['ref_l_nm']} nm).",
                  "This corner stands for no stated lifetime: its shift follows from the assumed inputs "
                  "above, and no mission profile (years, temperature, duty cycle) is claimed for it."]
        missed = _no_sigma(cells)
        lines += ["LVF sigma (sigma_type early_and_late) is second order: with a_i and c_i the slope and "
                  "curvature of the figure when transistor i alone moves one sigma eta*sqrt(2*NT) above "
                  "and below its mean shift, sigma^2 = sum of a_i^2 + 2 a_i c_i g_i + c_i^2 (k_i + 2), g_i "
                  "and k_i the skew and excess kurtosis of the shift. Delay and transition sigma are on "
                  "the delay index, constraint sigma on its own grid."]
        if missed:
            lines.append("No variation in STA on these edges: their LVF tables are left out "
                         f"(signoff/pending gives each with its error): {', '.join(missed)}.")
        else:
            lines.append("No LVF table is left out: every delay, transition and constraint edge carries sigma.")
    return lines
