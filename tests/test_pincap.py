import re

import pytest

from udalshift import kit_cell, spice
from udalshift.cell import netlist, pincap
from udalshift.errors import SimulationError

VDD = 0.7


def corner(tmp_path) -> netlist.Corner:
    cell = kit_cell.Cell("DFFHQNx2_ASAP7_75t_L", ["VSS", "VDD", "CLK", "D", "QN"], "", [])
    return netlist.Corner("tt_25c", 25.0, VDD, False, cell, tmp_path / "cell.sp",
                          tmp_path / "models.pm", tmp_path / "osdi", [])


def fake_run(monkeypatch, caps: dict, out=(0.0, 0.0)):
    """spice.run answering each pin_cap deck with the charges of caps[level of the held input]:
    (rise, fall) capacitance in fF, as q_rise = -C*vdd and q_fall = +C*vdd; the output's least and
    greatest level are out."""
    def run(deck, files, osdi, may_fail=(), expect=(), build=None):
        pin = re.search(r"integ i\(v(\w+)\)", deck).group(1)
        held = re.search(r"\bd0=(\d)" if pin == "clk" else r"\bclk0=(\d)", deck).group(1)
        rise, fall = caps[int(held)]
        return {"values": {"q_rise": -rise * VDD * 1e-15, "q_fall": fall * VDD * 1e-15,
                           "qdd_rise": -1e-15, "qdd_fall": -0.5e-15,
                           "out_min": out[0], "out_max": out[1]}, "failed": []}
    monkeypatch.setattr(spice, "run", run)


@pytest.mark.parametrize("pin", ["CLK", "D"])
@pytest.mark.parametrize("caps", [
    {0: (0.60, 0.50), 1: (0.45, 0.55)},      # rise largest in the first state, fall in the second
    {0: (0.45, 0.55), 1: (0.60, 0.50)},      # and the other way round
])
def test_largest_over_states(tmp_path, cfg, monkeypatch, pin, caps):
    fake_run(monkeypatch, caps)
    got = pincap.pin(corner(tmp_path), cfg, pin, 20.0, 1.44)
    assert got["rise_capacitance"] == pytest.approx(0.60)
    assert got["fall_capacitance"] == pytest.approx(0.55)


@pytest.mark.parametrize("caps", [{0: (-0.6, 0.5), 1: (0.6, 0.5)}, {0: (0.6, 0.5), 1: (0.6, -0.5)}],
                         ids=["rise", "fall"])
def test_charge_of_wrong_sign_fails(tmp_path, cfg, monkeypatch, caps):
    fake_run(monkeypatch, caps)
    with pytest.raises(SimulationError, match="wrong sign"):
        pincap.pin(corner(tmp_path), cfg, "CLK", 20.0, 1.44)


@pytest.mark.parametrize("out, ok", [((0.0, 0.069), True), ((0.0, 0.071), False)])
def test_output_that_moves_fails(tmp_path, cfg, monkeypatch, out, ok):
    """The pin's edges must not switch the output (10% of the supply), or its energy is not passive."""
    fake_run(monkeypatch, {0: (0.6, 0.5), 1: (0.6, 0.5)}, out)
    if ok:
        pincap.pin(corner(tmp_path), cfg, "CLK", 20.0, 1.44)
    else:
        with pytest.raises(SimulationError, match="output switched"):
            pincap.pin(corner(tmp_path), cfg, "CLK", 20.0, 1.44)


def recorded(monkeypatch, decks: list, moved_charge: float = 1.0) -> None:
    """spice.run as fake_run answers it, keeping each deck in decks; a deck in which D moves at
    450 ps (d2 other than d0) has its charges times moved_charge."""
    fake_run(monkeypatch, {0: (0.60, 0.50), 1: (0.45, 0.55)})
    answer = spice.run

    def run(deck, *args, **kwargs):
        decks.append(deck)
        got = answer(deck, *args, **kwargs)
        if re.search(r"\bd0=(\d)", deck).group(1) != re.search(r"\bd2=(\d)", deck).group(1):
            got["values"] = {k: moved_charge * v if k.startswith("q_") else v for k, v in got["values"].items()}
        return got
    monkeypatch.setattr(spice, "run", run)


def d_levels(decks: list) -> set:
    return {tuple(int(re.search(rf"\bd{i}=(\d)", deck).group(1)) for i in range(4)) for deck in decks}


def test_clock_deck_moves_d_while_the_clock_is_high(tmp_path, cfg, monkeypatch):
    """The clock's decks hold D at each level, and move it to the other level while the clock is
    high; a moved deck gives only its falling clock edge, from the state (clk 1, D moved, stored),
    and its charges (here twice the held deck's) do not enter the capacitance."""
    decks = []
    recorded(monkeypatch, decks, moved_charge=2.0)
    got = pincap.pin(corner(tmp_path), cfg, "CLK", 20.0, 1.44)
    assert d_levels(decks) == {(0, 0, 0, 0), (1, 1, 1, 1), (0, 0, 1, 1), (1, 1, 0, 0)}
    edges = sorted((e["edge"], e["before"], e["after"]) for e in got["energy"])
    assert edges == sorted([("rise", (0, 0, 0), (1, 0, 0)), ("rise", (0, 1, 1), (1, 1, 1)),
                            ("fall", (1, 0, 0), (0, 0, 0)), ("fall", (1, 1, 1), (0, 1, 1)),
                            ("fall", (1, 1, 0), (0, 1, 0)), ("fall", (1, 0, 1), (0, 0, 1))])
    # the capacitance is the largest over the held states (the moved deck's rising-edge window
    # holds D's move)
    assert got["rise_capacitance"] == pytest.approx(0.60)
    assert got["fall_capacitance"] == pytest.approx(0.55)


def test_data_deck_moves_d_once_each_way(tmp_path, cfg, monkeypatch):
    decks = []
    recorded(monkeypatch, decks)
    got = pincap.pin(corner(tmp_path), cfg, "D", 20.0, 1.44)
    assert d_levels(decks) == {(0, 1, 1, 0)}
    edges = sorted((e["edge"], e["before"], e["after"]) for e in got["energy"])
    assert edges == sorted([("rise", (0, 0, 0), (0, 1, 0)), ("fall", (0, 1, 0), (0, 0, 0)),
                            ("rise", (1, 0, 0), (1, 1, 0)), ("fall", (1, 1, 0), (1, 0, 0))])
