import functools
import re

import numpy as np
import pytest

from udalshift import pool, spice
from udalshift.cell import netlist
from udalshift.kit import ROOT
from udalshift.liberty import reader, tables

CASES = ROOT / "tests" / "cases"
SAMPLES = ROOT / "lib" / "samples"
CELL = "DFFHQNx2_ASAP7_75t_L"
CORNERS = ("tt_25c", "eol_125c")
# slew (ps) and load (fF): the first on the index, the second off it in both axes
POINTS = ((5.0, 1.44), (28.0, 8.3))
# the brief's bound on a value against a direct transistor-level run
BOUND = 0.05
# D stored first, then D at the edge
SWITCHING = ((0, 1), (1, 0))
STILL = ((0, 0), (1, 1))
# D stored by the rising clock edge, then D's level when the clock falls, having moved while it was high
MOVED = ((0, 1), (1, 0))
# the falling edge's clock slew (ps) and QN's load (fF)
FALL_SLEW, FALL_LOAD = 20.0, 1.44

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&*|+()]))")
OPERATOR = {"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "(": "(", ")": ")"}


# LIBERTY READER'S SUM

def when_holds(condition: str, levels: dict) -> bool:
    """A Liberty boolean condition on these pin levels; a garbled one or an unknown pin is an error."""
    words, text, at = [], condition.strip(), 0
    while at < len(text):
        found = TOKEN.match(text, at)
        if found is None:
            raise ValueError(f"condition {condition!r} is garbled at {text[at:]!r}")
        name, operator = found.groups()
        if name is not None:
            if name not in levels:
                raise ValueError(f"condition {condition!r} names {name}, which has no level")
            words.append(str(bool(levels[name])))
        else:
            words.append(OPERATOR[operator])
        at = found.end()
    try:
        return bool(eval("".join(words), {"__builtins__": {}}))
    except SyntaxError:
        raise ValueError(f"condition {condition!r} is garbled") from None


def _plain(value) -> str:
    return str(value).strip().strip('"')


@functools.cache
def _library(corner: str):
    return reader.read(SAMPLES / f"udalshift_asap7_seq_{corner}.lib")


def _energy(library, group, slew: float, load: float) -> float:
    """One rise_power or fall_power group: a scalar, or a table on its power_lut_template."""
    if _plain(group.args[0]) == "scalar":
        return float(np.asarray(group.get_array("values"), dtype=float).ravel()[0])
    table = tables._table(library, group, "sample", "power_lut_template")
    point = {"input_transition_time": slew, "total_output_net_capacitance": load}
    return table.at(*(point[v] for v in table.variables))


def liberty_energy(corner: str, slew: float, load: float, levels: dict, output: str | None,
                   clock: str = "rise_power") -> float:
    """The energy (fJ) a reader adds up for one clock edge (clock "rise_power" or "fall_power") from
    the pin levels before it: every CLK internal_power group whose when holds, and, when the edge
    moves QN ("rise" or "fall"), every QN internal_power group related to CLK whose when holds."""
    library = _library(corner)
    pins = {_plain(p.args[0]): p for p in tables.cell(library, CELL, corner).get_groups("pin")}
    total = 0.0
    groups = [("CLK", clock, g) for g in pins["CLK"].get_groups("internal_power")]
    if output is not None:
        groups += [("QN", f"{output}_power", g) for g in pins["QN"].get_groups("internal_power")
                   if _plain(g["related_pin"]) == "CLK"]
    for pin, kind, group in groups:
        if group["when"] is not None and not when_holds(_plain(group["when"]), levels):
            continue
        tables_of_kind = group.get_groups(kind)
        assert len(tables_of_kind) == 1, f"{corner} {pin} internal_power has {len(tables_of_kind)} {kind}"
        total += _energy(library, tables_of_kind[0], slew, load)
    return total


# DIRECT RUN

def edge_energy(cfg: dict, build, case: str, corner: str, slew: float, load: float, d0: int, d1: int,
                stored_after: int) -> tuple:
    """Supply energy (fJ) of the measured clock edge of one deck of tests/cases, less the leakage
    current over its window, and the corner's supply; QN must be the inverse of d0 before the edge
    and of stored_after after it."""
    c = netlist.prepare(cfg, CELL, corner, build)
    values = netlist.deck_values(c, cfg["characterise"]["tmax_ps"])
    values.update(clock="CLK", data="D", out="QN", slew=f"{slew}e-12", cload=f"{load}e-15", d0=d0, d1=d1)
    deck = spice.fill((CASES / case).read_text(), values)
    v = spice.run(deck, c.files, c.osdi, build=build,
                  expect=["out_before", "out_after", "q_edge", "i_quiet", "window"])["values"]

    # QN is the inverse of the stored D, at a rail before and after the edge
    for name, stored in (("out_before", d0), ("out_after", stored_after)):
        assert abs(v[name] - (1 - stored) * c.vdd) < 0.1 * c.vdd, f"{corner} {name} {v[name]} V"

    # the supply's current is negative while it drives current into the cell
    return -c.vdd * (v["q_edge"] - v["i_quiet"] * v["window"]) * 1e15, c.vdd


def run_energy(cfg: dict, build, corner: str, slew: float, load: float, d0: int, d1: int) -> float:
    """Supply energy (fJ) of the rising clock edge of tests/cases/clock_edge_energy.sp, less the
    leakage over its window (measured after the edge) and, when QN rises, less the load's C*V^2."""
    energy, vdd = edge_energy(cfg, build, "clock_edge_energy.sp", corner, slew, load, d0, d1, d1)
    if d0 == 1 and d1 == 0:
        energy -= load * vdd ** 2
    return energy


@pytest.fixture(scope="module")
def runs(cfg, tmp_path_factory):
    """Every corner, point and D sequence of the tests below, one ngspice run a job."""
    build = tmp_path_factory.mktemp("clock_edge")
    cases = [(corner, slew, load, d0, d1) for corner in CORNERS for slew, load in POINTS
             for d0, d1 in SWITCHING + STILL]
    return dict(zip(cases, pool.run(lambda case: run_energy(cfg, build, *case), cases)))


def fall_energy(cfg: dict, build, corner: str, d0: int, d1: int) -> float:
    """Supply energy (fJ) of the falling clock edge of tests/cases/clock_fall_energy.sp, after a
    rising edge that stores d0 and D's move to d1 with the clock high, less the leakage current
    before the edge over its window; the falling edge leaves the stored d0."""
    return edge_energy(cfg, build, "clock_fall_energy.sp", corner, FALL_SLEW, FALL_LOAD, d0, d1, d0)[0]


@pytest.fixture(scope="module")
def falls(cfg, tmp_path_factory):
    """Every corner and D sequence of the falling-edge tests, one ngspice run a job."""
    build = tmp_path_factory.mktemp("clock_fall")
    cases = [(corner, d0, d1) for corner in CORNERS for d0, d1 in MOVED + STILL]
    return dict(zip(cases, pool.run(lambda case: fall_energy(cfg, build, *case), cases)))


# TESTS

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("slew, load", POINTS)
@pytest.mark.parametrize("d0, d1", SWITCHING)
def test_a_clock_edge_that_switches_qn_sums_as_the_run(runs, corner, slew, load, d0, d1):
    levels = {"CLK": 0, "D": d1, "QN": 1 - d0}
    written = liberty_energy(corner, slew, load, levels, "rise" if d0 == 1 else "fall")
    run = runs[(corner, slew, load, d0, d1)]
    assert abs(written / run - 1) <= BOUND, f"Liberty {written:.4f} fJ against the run's {run:.4f} fJ"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("slew, load", POINTS)
@pytest.mark.parametrize("d0, d1", STILL)
def test_a_clock_edge_that_leaves_qn_still_sums_as_the_run(runs, corner, slew, load, d0, d1):
    levels = {"CLK": 0, "D": d1, "QN": 1 - d0}
    written = liberty_energy(corner, slew, load, levels, None)
    run = runs[(corner, slew, load, d0, d1)]
    assert abs(written / run - 1) <= BOUND, f"Liberty {written:.4f} fJ against the run's {run:.4f} fJ"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("d0, d1", MOVED + STILL)
def test_a_falling_clock_edge_sums_as_the_run(falls, corner, d0, d1):
    # the clock's internal_power is a scalar: the reader takes it at any slew and load
    levels = {"CLK": 1, "D": d1, "QN": 1 - d0}
    written = liberty_energy(corner, FALL_SLEW, FALL_LOAD, levels, None, clock="fall_power")
    run = falls[(corner, d0, d1)]
    assert abs(written / run - 1) <= BOUND, f"Liberty {written:.4f} fJ against the run's {run:.4f} fJ"


@pytest.mark.parametrize("condition, levels, holds", [
    ("(D & !QN) | (!D & QN)", {"D": 1, "QN": 0}, True),
    ("(D & !QN) | (!D & QN)", {"D": 1, "QN": 1}, False),
    ("(D * QN) + (!D * !QN)", {"D": 0, "QN": 0}, True),
    ("(D * QN) + (!D * !QN)", {"D": 0, "QN": 1}, False),
    ("!D & QN | D", {"D": 0, "QN": 0}, False),
])
def test_a_condition_is_read_as_liberty_reads_it(condition, levels, holds):
    assert when_holds(condition, levels) is holds


@pytest.mark.parametrize("condition", ["D & & QN", "(D & QN", "D ^ QN", "EN & D", ""])
def test_a_garbled_condition_or_unknown_pin_is_refused(condition):
    with pytest.raises(ValueError):
        when_holds(condition, {"CLK": 0, "D": 1, "QN": 0})
