from pathlib import Path

import pytest

from udalshift import spice
from udalshift.errors import KitError, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
DIVIDER = (CASES / "divider.sp").read_text()
ANALYSIS = "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000\n"
KLU = ANALYSIS + "Using KLU as Direct Linear Solver\n"
SPARSE = ANALYSIS + "Using SPARSE 1.3 as Direct Linear Solver\n"


def test_missing_ngspice_stops_naming_it(tmp_path, osdi, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(KitError, match="ngspice"):
        spice.run(DIVIDER, [], osdi, may_fail=["never_time"], build=tmp_path)


def test_unexpected_failed_measure_raises_and_is_not_cached(tmp_path, osdi):
    with pytest.raises(SimulationError, match="never_time"):
        spice.run(DIVIDER, [], osdi, build=tmp_path)
    assert not list((tmp_path / "cache").glob("*.json"))


def test_may_fail_measure_is_listed_as_failed(tmp_path, osdi):
    res = spice.run(DIVIDER, [], osdi, may_fail=["never_*"], expect=["half_time", "never_time"],
                    build=tmp_path)
    assert res["failed"] == ["never_time"]
    assert res["values"]["half_time"] == pytest.approx(5e-9, rel=1e-3)
    assert "never_time" not in res["values"]


def test_missing_expected_name_raises(tmp_path, osdi):
    with pytest.raises(SimulationError, match="quarter_time"):
        spice.run(DIVIDER, [], osdi, may_fail=["never_time"], expect=["half_time", "quarter_time"],
                  build=tmp_path)


@pytest.mark.parametrize("text", ["delay = nan", "delay = inf", "delay = -inf"])
def test_parse_refuses_non_finite_value(text):
    with pytest.raises(SimulationError, match="not finite"):
        spice.parse(KLU + text, expect=["delay"])


@pytest.mark.parametrize("output, message", [
    ("", "missing"),                                                 # nothing printed
    ("delay = 1.2e-11\ndelay = 1.3e-11\n", "printed twice"),         # the same name twice
    ("delay = 1.2e-1x\n", "missing"),                                # not a number
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n", "Timestep too small"),  # aborted
    ("Error on line 4 : vd d 0 pwl(0 0\n", "Error on line 4"),       # a deck ngspice could not read
], ids=["empty", "twice", "not-a-number", "timestep", "error-line"])
def test_parse_refuses_garbled_output(output, message):
    with pytest.raises(SimulationError, match=message):
        spice.parse(KLU + output, expect=["delay"])


# LINEAR SOLVER

def test_klu_for_every_analysis_passes():
    assert spice.parse(KLU + KLU + "delay = 1.2e-11\n", expect=["delay"])["values"] == {"delay": 1.2e-11}


@pytest.mark.parametrize("output, message", [
    (SPARSE, "used SPARSE 1.3 as its linear solver, not KLU"),
    (KLU + SPARSE, "used SPARSE 1.3 as its linear solver, not KLU"),
    (SPARSE + KLU, "used SPARSE 1.3 as its linear solver, not KLU"),
    (ANALYSIS, "KLU as its linear solver for 0 of 1 analyses"),
    (KLU + ANALYSIS, "KLU as its linear solver for 1 of 2 analyses"),
    ("", "KLU as its linear solver for 0 of 0 analyses"),
], ids=["sparse", "klu-then-sparse", "sparse-then-klu", "none-named", "one-of-two", "no-analysis"])
def test_analysis_without_klu_fails(output, message):
    with pytest.raises(SimulationError, match=message):
        spice.parse(output + "delay = 1.2e-11\n", expect=["delay"])


def test_deck_without_klu_fails_and_is_not_cached(tmp_path, osdi):
    deck = DIVIDER.replace(".option klu\n", "")
    assert deck != DIVIDER
    with pytest.raises(SimulationError, match="SPARSE 1.3 as its linear solver, not KLU"):
        spice.run(deck, [], osdi, may_fail=["never_time"], build=tmp_path)
    assert not list((tmp_path / "cache").glob("*.json"))


def test_node_voltage_blocks_are_read_in_order():
    out = (KLU + "* Intermediate Transient Solution\n.ic v(qn) = 0.7\n.ic v(xdut.n1) = 1e-06\n"
           "* Intermediate Transient Solution\n.ic v(qn) = 2e-06\n")
    assert spice.parse(out)["nodes"] == [{"qn": 0.7, "xdut.n1": 1e-06}, {"qn": 2e-06}]


def test_node_voltage_outside_a_block_fails():
    with pytest.raises(SimulationError, match="outside a block"):
        spice.parse(KLU + ".ic v(qn) = 0.7\n")


# SINGULAR MATRIX ON THE WAY TO AN OPERATING POINT

STARTED = "Note: Starting dynamic gmin stepping\n"
SINGULAR = "Warning: singular matrix:  check node n.xdut.nm9#t\n\n"
COMPLETED = "Note: Dynamic gmin stepping completed\n"
FAILED_STEPPING = "Warning: Dynamic gmin stepping failed\n"
SOURCE_STEPPING = "Note: Starting source stepping\nNote: Source stepping completed\n"


@pytest.mark.parametrize("stderr", [
    STARTED + SINGULAR + COMPLETED,
    SINGULAR + STARTED + SINGULAR + COMPLETED,
    SINGULAR + STARTED + SINGULAR + FAILED_STEPPING + SOURCE_STEPPING,
    (SINGULAR + STARTED + COMPLETED) * 2,
], ids=["inside", "before-and-inside", "then-source-stepping", "two-analyses"])
def test_singular_matrix_before_a_completed_stepping_passes(stderr):
    assert spice.parse(KLU + "delay = 1.2e-11\n" + stderr, expect=["delay"])["values"] == {"delay": 1.2e-11}


@pytest.mark.parametrize("stderr", [
    SINGULAR,
    STARTED + SINGULAR,
    STARTED + SINGULAR + FAILED_STEPPING,
    STARTED + COMPLETED + SINGULAR,
    SOURCE_STEPPING + SINGULAR + STARTED + FAILED_STEPPING,
], ids=["alone", "open", "failed", "after", "failed-after-completed"])
def test_singular_matrix_without_a_completed_stepping_after_it_fails(stderr):
    with pytest.raises(SimulationError, match="singular matrix.*no stepping toward an operating "
                                                    "point completed after it"):
        spice.parse(KLU + "delay = 1.2e-11\n" + stderr, expect=["delay"])


@pytest.mark.parametrize("template", sorted(spice.DECKS.glob("*.sp")), ids=lambda path: path.stem)
def test_every_deck_template_asks_for_klu(template):
    options = [line for line in template.read_text().splitlines() if line.lower().startswith(".option")]
    assert options == [".option method=gear klu"]
