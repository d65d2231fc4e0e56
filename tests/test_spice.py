"""The ngspice runner: what it accepts from ngspice's output and what it refuses."""

from pathlib import Path

import pytest

from udalshift import kit, spice

CASES = Path(__file__).resolve().parent / "cases"
DIVIDER = (CASES / "divider.sp").read_text()


def test_missing_ngspice_stops_naming_it(tmp_path, osdi, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(kit.KitError, match="ngspice"):
        spice.run(DIVIDER, [], osdi, may_fail=["never_time"], build=tmp_path)


def test_unexpected_failed_measure_raises_and_is_not_cached(tmp_path, osdi):
    with pytest.raises(spice.SimulationError, match="never_time"):
        spice.run(DIVIDER, [], osdi, build=tmp_path)
    assert not list((tmp_path / "cache").glob("*.json"))


def test_may_fail_measure_is_listed_as_failed(tmp_path, osdi):
    res = spice.run(DIVIDER, [], osdi, may_fail=["never_*"], expect=["half_time", "never_time"],
                    build=tmp_path)
    assert res["failed"] == ["never_time"]
    assert res["values"]["half_time"] == pytest.approx(5e-9, rel=1e-3)
    assert "never_time" not in res["values"]


def test_missing_expected_name_raises(tmp_path, osdi):
    with pytest.raises(spice.SimulationError, match="quarter_time"):
        spice.run(DIVIDER, [], osdi, may_fail=["never_time"], expect=["half_time", "quarter_time"],
                  build=tmp_path)


@pytest.mark.parametrize("text", ["delay = nan", "delay = inf", "delay = -inf"])
def test_parse_refuses_non_finite_value(text):
    with pytest.raises(spice.SimulationError, match="not finite"):
        spice.parse(text, expect=["delay"])


@pytest.mark.parametrize("output", [
    "",                                                             # nothing printed
    "delay = 1.2e-11\ndelay = 1.3e-11\n",                           # the same name twice
    "delay = 1.2e-1x\n",                                            # not a number
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n",        # an aborted run
    "Error on line 4 : vd d 0 pwl(0 0\n",                           # a deck ngspice could not read
], ids=["empty", "twice", "not-a-number", "timestep", "error-line"])
def test_parse_refuses_garbled_output(output):
    with pytest.raises(spice.SimulationError):
        spice.parse(output, expect=["delay"])


def test_node_voltage_blocks_are_read_in_order():
    out = ("* Intermediate Transient Solution\n.ic v(qn) = 0.7\n.ic v(xdut.n1) = 1e-06\n"
           "* Intermediate Transient Solution\n.ic v(qn) = 2e-06\n")
    assert spice.parse(out)["nodes"] == [{"qn": 0.7, "xdut.n1": 1e-06}, {"qn": 2e-06}]


def test_node_voltage_outside_a_block_fails():
    with pytest.raises(spice.SimulationError, match="outside a block"):
        spice.parse(".ic v(qn) = 0.7\n")
