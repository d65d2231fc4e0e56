import re

import pytest

from udalshift import spice
from udalshift.cell import leakage, netlist
from udalshift.cell.netlist import Corner
from udalshift.errors import SimulationError

VDD = 0.7


@pytest.fixture
def corner(cell, models, osdi):
    return Corner("tt_25c", 25.0, VDD, False, cell, models, models, osdi, [])


def held(s: int) -> float:
    """The output of state s holding its value: high when 0 is stored."""
    return 0.7 if s % 2 == 0 else 0.0


class Fake:
    """spice.run telling the state deck (it writes node voltages) from each operating-point deck
    (it runs op), keeping the nodeset every operating point was given, and failing on an expected
    name that it lacks, as the real one does."""

    def __init__(self, transient=held, operating=held, blocks=8, currents=None, missing=None):
        self.transient, self.operating, self.blocks = transient, operating, blocks
        self.currents = currents or (lambda s: (-3e-9, 1e-12, -2e-12))
        self.missing = missing
        self.nodesets = {}

    def __call__(self, deck, files, osdi, may_fail=(), expect=()):
        if "wrnodev" in deck:
            res = {"values": {f"out_{s}": self.transient(s) for s in range(8)}, "failed": [],
                   "nodes": [{"xdut.mid": 0.1 * s} for s in range(self.blocks)]}
        else:
            assert re.search(r"^op$", deck, re.M)
            clk, d, q = (int(x) for x in
                         re.search(r"state CLK=(\d) D=(\d) stored (\d)", deck).groups())
            s = 4 * clk + 2 * d + q
            self.nodesets[s] = re.findall(r"^\.nodeset (.+)$", deck, re.M)
            i_vdd, i_clk, i_d = self.currents(s)
            res = {"values": {"out": self.operating(s), "i_vdd": i_vdd, "i_clk": i_clk, "i_d": i_d},
                   "failed": []}
        res["values"].pop(self.missing, None)
        for name in expect:
            if name not in res["values"]:
                raise SimulationError(f"measurement {name} is missing from the output")
        return res


def test_power_of_each_source(monkeypatch, cfg, corner):
    monkeypatch.setattr(spice, "run", Fake())
    got = leakage.states(corner, cfg)
    assert [(x["clk"], x["d"], x["q"]) for x in got] == [
        (0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]

    # VDD drives 3 nA into the cell (2100 pW). When high, the CLK source takes 1 pA back (-0.7 pW)
    # and the D source drives 2 pA in (+1.4 pW).
    assert got[0]["power_pw"] == pytest.approx(2100.0)
    assert got[2]["power_pw"] == pytest.approx(2101.4)
    assert got[5]["power_pw"] == pytest.approx(2099.3)
    assert got[7]["power_pw"] == pytest.approx(2100.7)


def test_each_operating_point_starts_from_its_own_state(monkeypatch, cfg, corner):
    fake = Fake()
    monkeypatch.setattr(spice, "run", fake)
    leakage.states(corner, cfg)
    assert fake.nodesets[0] == ["v(xdut.mid)=0"]
    assert fake.nodesets[6] == ["v(xdut.mid)=0.6"]


# HELD-STATE BAND

@pytest.mark.parametrize("where", ["transient", "operating point"])
@pytest.mark.parametrize("state, level", [
    (4, 0.629),      # stored 0, output just below 0.9 VDD
    (5, 0.071),      # stored 1, output just above 0.1 VDD
    (4, 0.0),        # stored 0, output on the low rail
    (5, 0.7),        # stored 1, output on the high rail
])
def test_state_off_its_rail_fails(monkeypatch, cfg, corner, where, state, level):
    def output(s):
        return level if s == state else held(s)
    fake = Fake(transient=output) if where == "transient" else Fake(operating=output)
    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(SimulationError, match=f"state {state} .* did not hold in the {where}"):
        leakage.states(corner, cfg)


def test_state_just_inside_its_rail_passes(monkeypatch, cfg, corner):
    def output(s):
        return 0.631 if s % 2 == 0 else 0.069
    monkeypatch.setattr(spice, "run", Fake(transient=output, operating=output))
    assert len(leakage.states(corner, cfg)) == 8


# MISSING OR WRONG

def test_fewer_than_eight_node_blocks_fail(monkeypatch, cfg, corner):
    monkeypatch.setattr(spice, "run", Fake(blocks=7))
    with pytest.raises(SimulationError, match="node voltages for 7 states, not 8"):
        leakage.states(corner, cfg)


@pytest.mark.parametrize("name", ["out_3", "out", "i_vdd", "i_clk", "i_d"])
def test_missing_value_fails(monkeypatch, cfg, corner, name):
    monkeypatch.setattr(spice, "run", Fake(missing=name))
    with pytest.raises(SimulationError, match=f"measurement {name} is missing"):
        leakage.states(corner, cfg)


def test_empty_node_block_fails(monkeypatch, cfg, corner):
    fake = Fake()

    def run(deck, files, osdi, may_fail=(), expect=()):
        res = fake(deck, files, osdi, may_fail, expect)
        if "nodes" in res:
            res["nodes"][3] = {}
        return res
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SimulationError, match="node voltages"):
        leakage.states(corner, cfg)


@pytest.mark.parametrize("currents", [(0.0, 0.0, 0.0), (3e-9, 1e-12, -2e-12)],
                         ids=["none", "delivered"])
def test_state_drawing_no_power_fails(monkeypatch, cfg, corner, currents):
    def per_state(s):
        return currents if s == 3 else (-3e-9, 1e-12, -2e-12)
    monkeypatch.setattr(spice, "run", Fake(currents=per_state))
    with pytest.raises(SimulationError, match="state 3 draws no power"):
        leakage.states(corner, cfg)


# THE STATE THAT STALLED UNDER SPARSE

def test_stalling_state_finishes_with_klu_at_the_measured_step(cfg, cell, local_build, monkeypatch):
    # CLK=0, D=1, stored 0 at tt_25c: under ngspice's default Sparse solver Newton failed on two
    # PMOS stack nets held only by leakage, and at a 2 ps step this transient never finished.
    # spice.run's hung-run guard ends the deck if it stalls again.
    decks = []
    run = spice.run

    def kept(deck, *args, **kwargs):
        decks.append(deck)
        return run(deck, *args, **kwargs)

    monkeypatch.setattr(spice, "run", kept)
    corner = netlist.prepare(cfg, cell.name, "tt_25c", local_build / "sample")
    got = leakage.states(corner, cfg)
    assert (got[2]["clk"], got[2]["d"], got[2]["q"]) == (0, 1, 0) and got[2]["power_pw"] > 0

    transient = [deck for deck in decks if "wrnodev" in deck]
    assert len(transient) == 1
    assert cfg["characterise"]["tmax_ps"] == 2.0
    assert re.search(r"^\s*tran 1p 3n 0 2\.0e-12$", transient[0], re.M)
    assert all(re.search(r"^\.option method=gear klu$", deck, re.M) for deck in decks)
