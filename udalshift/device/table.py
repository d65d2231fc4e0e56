from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NoReturn

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..errors import KitError
from ..kit import ROOT

FOLDER = ROOT / "build" / "device"
QUANTITIES = ("id", "gm", "gds")
COLUMNS = "vgs_v,vds_v,id_a,gm_s,gds_s"
UNITS = "vgs_v V, vds_v V, id_a A, gm_s S, gds_s S (vgs, vds and id as magnitudes)"
TEMP_LOW_C = -40.0                # characterised range of the kit's models
TEMP_HIGH_C = 125.0
LEAST_POINTS = 4                  # PCHIP needs 4 points along each axis


# TABLE

@dataclass(eq=False, frozen=True)
class DeviceTable:
    """|Id|, gm and gds of one device at one temperature on a grid of |Vgs| and |Vds|."""
    model: str            # nmos_lvt, pmos_slvt, ...
    nfin: int
    temp: float           # C
    vgs: list[float]      # V, magnitudes, rising
    vds: list[float]      # V, magnitudes, rising
    id: np.ndarray        # A, [vgs][vds]
    gm: np.ndarray        # S, [vgs][vds]
    gds: np.ndarray       # S, [vgs][vds]
    method: str           # how gm and gds were obtained
    run: str              # which run made the table
    _along_vds: PchipInterpolator = field(init=False, repr=False)

    def __post_init__(self):
        _check_model(self.model)
        _check_nfin(self.nfin)
        object.__setattr__(self, "nfin", int(self.nfin))
        temp = _number(self.temp, "temperature")
        if not math.isfinite(temp):
            raise KitError(f"temperature {self.temp} C is not finite")
        object.__setattr__(self, "temp", temp)

        # grids
        for name in ("vgs", "vds"):
            object.__setattr__(self, name, _grid(getattr(self, name), name))

        # arrays
        shape = (len(self.vgs), len(self.vds))
        for name in QUANTITIES:
            try:
                values = np.array(getattr(self, name), dtype=float)
            except (TypeError, ValueError) as e:
                raise KitError(f"{name} is not an array of numbers: {e}") from None
            if values.shape != shape:
                raise KitError(f"{name} has shape {values.shape}, not {shape} (len(vgs), len(vds))")
            if not np.all(np.isfinite(values)):
                raise KitError(f"{name} has {np.count_nonzero(~np.isfinite(values))} values that "
                               f"are not finite")
            values.flags.writeable = False
            object.__setattr__(self, name, values)

        # notes
        for name in ("method", "run"):
            text = getattr(self, name)
            if not isinstance(text, str) or not text.strip() or "\n" in text or "\r" in text:
                raise KitError(f"{name} must be one line of text, not {text!r}")

        # PCHIP along Vds for every Vgs row of the three quantities at once
        stacked = np.stack([getattr(self, name) for name in QUANTITIES])
        object.__setattr__(self, "_along_vds", PchipInterpolator(np.array(self.vds), stacked, axis=2))

    @property
    def extrapolated(self) -> bool:
        return extrapolation_note(self.temp) is not None

    def at(self, quantity: str, vgs, vds) -> np.ndarray:
        """id (A), gm or gds (S) at points (vgs, vds) inside the grid, PCHIP along each axis."""
        if quantity not in QUANTITIES:
            raise KitError(f"quantity {quantity!r} is not one of {', '.join(QUANTITIES)}")
        return self.at_all(vgs, vds)[quantity]

    def at_all(self, vgs, vds) -> dict[str, np.ndarray]:
        """id, gm and gds at points (vgs, vds) inside the grid, in one pass."""
        try:
            gate, drain = np.broadcast_arrays(np.asarray(vgs, dtype=float),
                                              np.asarray(vds, dtype=float))
        except (TypeError, ValueError) as e:
            raise KitError(f"{self._label()}: points are not numbers of one shape: {e}") from None

        # inside the grid, edges included (a NaN is outside)
        inside = ((gate >= self.vgs[0]) & (gate <= self.vgs[-1])
                  & (drain >= self.vds[0]) & (drain <= self.vds[-1]))
        if not np.all(inside):
            k = int(np.argmin(inside.ravel()))
            raise KitError(f"{self._label()}: point (vgs {gate.ravel()[k]}, vds {drain.ravel()[k]}) "
                           f"lies outside the grid (vgs {self.vgs[0]} to {self.vgs[-1]} V, vds "
                           f"{self.vds[0]} to {self.vds[-1]} V), and the table does not extrapolate")

        # along Vds at each point's Vds, then along Vgs at its Vgs
        shape = gate.shape
        if not gate.size:
            return {name: np.empty(shape) for name in QUANTITIES}
        rows = self._along_vds(drain.ravel())           # [quantity][vgs][point]
        return {name: along(np.array(self.vgs), rows[k], gate.ravel()).reshape(shape)
                for k, name in enumerate(QUANTITIES)}

    def _label(self) -> str:
        return f"{self.model} nfin {self.nfin} {self.temp:g} C"


# PCHIP ALONG A COLUMN

def slopes(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Fritsch-Carlson slopes of a monotone cubic through y along axis 0 (as scipy's PCHIP takes
    them): zero at a local extreme, else the weighted harmonic mean of the two secants."""
    step = np.diff(x).reshape((-1,) + (1,) * (y.ndim - 1))
    secant = np.diff(y, axis=0) / step
    out = np.zeros_like(y)

    # inner points
    w1 = 2 * step[1:] + step[:-1]
    w2 = step[1:] + 2 * step[:-1]
    flat = (np.sign(secant[1:]) != np.sign(secant[:-1])) | (secant[1:] == 0) | (secant[:-1] == 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (w1 / secant[:-1] + w2 / secant[1:]) / (w1 + w2)
    out[1:-1] = np.where(flat, 0.0, 1.0 / np.where(flat, 1.0, mean))

    # end points, one-sided and kept monotone
    for end, (h0, h1, m0, m1) in ((0, (step[0], step[1], secant[0], secant[1])),
                                  (-1, (step[-1], step[-2], secant[-1], secant[-2]))):
        edge = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        edge = np.where(np.sign(edge) != np.sign(m0), 0.0, edge)
        edge = np.where((np.sign(m0) != np.sign(m1)) & (np.abs(edge) > 3 * np.abs(m0)), 3 * m0, edge)
        out[end] = edge
    return out


def along(x: np.ndarray, y: np.ndarray, at: np.ndarray) -> np.ndarray:
    """PCHIP along axis 0 of y[len(x)][columns], column j at at[j]."""
    columns = np.arange(y.shape[1])
    derivative = slopes(x, y)
    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    step = x[k + 1] - x[k]
    t = (at - x[k]) / step
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k, columns] + (t ** 3 - 2 * t ** 2 + t) * step * derivative[k, columns]
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1, columns] + (t ** 3 - t ** 2) * step * derivative[k + 1, columns])


def extrapolation_note(temp: float) -> str | None:
    """The header line of a temperature outside the characterised range, or None inside it."""
    if temp > TEMP_HIGH_C:
        return f"EXTRAPOLATED above {TEMP_HIGH_C:g} C"
    if temp < TEMP_LOW_C:
        return f"EXTRAPOLATED below {TEMP_LOW_C:g} C"
    return None


def _check_model(model) -> None:
    if not isinstance(model, str) or not re.fullmatch(r"[A-Za-z0-9_]+", model):
        raise KitError(f"model name {model!r} is not a single word (nmos_lvt, pmos_slvt, ...)")


def _check_nfin(nfin) -> None:
    if isinstance(nfin, bool) or not isinstance(nfin, (int, np.integer)) or nfin < 1:
        raise KitError(f"fin count must be a whole number of at least 1, not {nfin!r}")


def _number(value, what: str) -> float:
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{what} {value!r} is not a number") from None


def _grid(values, name: str) -> list[float]:
    try:
        grid = [float(v) for v in values]
    except (TypeError, ValueError) as e:
        raise KitError(f"the {name} grid is not a list of numbers: {e}") from None
    if len(grid) < LEAST_POINTS:
        raise KitError(f"the {name} grid has {len(grid)} points, and PCHIP needs at least "
                       f"{LEAST_POINTS}")
    if not all(math.isfinite(v) for v in grid):
        raise KitError(f"the {name} grid has a value that is not finite")
    if grid[0] < 0:
        raise KitError(f"the {name} grid starts at {grid[0]} V, and it holds magnitudes")
    for low, high in zip(grid, grid[1:]):
        if high <= low:
            raise KitError(f"the {name} grid does not rise at {low} V to {high} V")
    return grid


# FILE NAMES

def temperature_label(temp: float) -> str:
    """A whole temperature as a file name writes it: m40, 25, 125."""
    value = _number(temp, "temperature")
    if not math.isfinite(value) or value != round(value):
        raise KitError(f"temperature {temp} C is not a whole number of degrees, and table files are "
                       f"named by whole degrees")
    whole = int(round(value))
    return f"m{-whole}" if whole < 0 else str(whole)


def file_name(model: str, nfin: int, temp: float) -> str:
    return f"{model}_nfin{nfin}_{temperature_label(temp)}.csv"


def path_of(model: str, nfin: int, temp: float, folder: Path = FOLDER) -> Path:
    return Path(folder) / file_name(model, nfin, temp)


# WRITE

def _text(value: float) -> str:
    return repr(float(value))                 # shortest text that reads back to the same float


def write(table: DeviceTable, path: Path | str) -> None:
    lines = [f"# model {table.model}",
             f"# nfin {table.nfin}",
             f"# temperature {_text(table.temp)} C"]
    note = extrapolation_note(table.temp)
    if note:
        lines.append(f"# {note}")
    lines += [f"# run {table.run}",
              f"# method {table.method}",
              f"# units {UNITS}",
              COLUMNS]

    for i, gate in enumerate(table.vgs):
        for j, drain in enumerate(table.vds):
            lines.append(",".join(_text(v) for v in
                                  (gate, drain, table.id[i, j], table.gm[i, j], table.gds[i, j])))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# READ

def read(path: Path | str) -> DeviceTable:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"device table {path} is missing")
    try:
        data = path.read_bytes()
    except OSError as e:
        raise KitError(f"device table {path} cannot be read: {e}") from None

    def fail(number: int, what: str) -> NoReturn:
        raise KitError(f"device table {path} line {number}: {what}")

    lines = []
    for number, raw in enumerate(data.splitlines(), start=1):
        try:
            lines.append(raw.decode("utf-8"))
        except UnicodeDecodeError:
            fail(number, "the line is not UTF-8 text")

    position = 0

    def header(key: str) -> tuple[int, str]:
        nonlocal position
        number = position + 1
        if position >= len(lines):
            fail(number, f"the file ends before its '# {key}' line")
        line = lines[position]
        if not line.startswith(f"# {key} ") or not line[len(key) + 3:].strip():
            fail(number, f"'# {key} ...' is due, not {line!r}")
        position += 1
        return number, line[len(key) + 3:]

    # header
    number, model = header("model")
    try:
        _check_model(model)
    except KitError as e:
        fail(number, str(e))

    number, text = header("nfin")
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        fail(number, f"fin count {text!r} is not a whole number of at least 1")
    nfin = int(text)

    number, text = header("temperature")
    match = re.fullmatch(r"(\S+) C", text)
    try:
        temp = float(match.group(1)) if match else math.nan
    except ValueError:
        temp = math.nan
    if not math.isfinite(temp):
        fail(number, f"temperature {text!r} is not a finite number of C")

    # the extrapolation line, present exactly when the temperature is out of range
    note = extrapolation_note(temp)
    line = lines[position] if position < len(lines) else None
    found = line if line is not None and line.startswith("# EXTRAPOLATED") else None
    if note and found != f"# {note}":
        fail(position + 1, f"'# {note}' is due at {temp:g} C, not {line!r}")
    if found and not note:
        fail(position + 1, f"{found!r} at {temp:g} C, which is inside {TEMP_LOW_C:g} to "
                           f"{TEMP_HIGH_C:g} C")
    if found:
        position += 1

    _, run = header("run")
    _, method = header("method")
    number, units = header("units")
    if units != UNITS:
        fail(number, f"units {units!r} are not {UNITS!r}")

    # column line
    if position >= len(lines):
        fail(position + 1, f"the file ends before its column line {COLUMNS}")
    if lines[position] != COLUMNS:
        fail(position + 1, f"column line {lines[position]!r} is not {COLUMNS}")
    position += 1

    # rows
    rows: list[tuple[int, list[float]]] = []
    for number, line in enumerate(lines[position:], start=position + 1):
        fields = line.split(",")
        if len(fields) != 5:
            fail(number, f"the row has {len(fields)} fields, not 5")
        values = []
        for item in fields:
            try:
                value = float(item)
            except ValueError:
                fail(number, f"{item!r} is not a number")
            if not math.isfinite(value):
                fail(number, f"value {item!r} is not finite")
            values.append(value)
        rows.append((number, values))
    if not rows:
        fail(position + 1, "no rows follow the column line")

    # the vds grid is the first vgs block
    vds = []
    for number, values in rows:
        if values[0] != rows[0][1][0]:
            break
        if vds and values[1] <= vds[-1]:
            fail(number, f"vds {values[1]} does not rise from {vds[-1]}")
        vds.append(values[1])

    # every vgs with every vds, in order
    vgs = []
    for k, (number, values) in enumerate(rows):
        j = k % len(vds)
        if j == 0:
            if vgs and values[0] <= vgs[-1]:
                fail(number, f"vgs {values[0]} does not rise from {vgs[-1]}")
            vgs.append(values[0])
        elif values[0] != vgs[-1]:
            fail(number, f"vgs {values[0]} comes after {j} of the {len(vds)} vds points of vgs "
                         f"{vgs[-1]}")
        if values[1] != vds[j]:
            fail(number, f"vds {values[1]} where vds {vds[j]} is due")
    if len(rows) % len(vds):
        fail(rows[-1][0], f"the file ends after {len(rows) % len(vds)} of the {len(vds)} vds points "
                          f"of vgs {vgs[-1]}")

    columns = np.array([values for _, values in rows]).reshape(len(vgs), len(vds), 5)
    try:
        return DeviceTable(model, nfin, temp, vgs, vds, columns[:, :, 2], columns[:, :, 3],
                           columns[:, :, 4], method, run)
    except KitError as e:
        raise KitError(f"device table {path} lines {rows[0][0]} to {rows[-1][0]}: {e}") from None
