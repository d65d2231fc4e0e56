import pytest

from udalshift import spice
from udalshift.cell import delay
from udalshift.cell.netlist import Corner
from udalshift.errors import SimulationError

VDD = 0.7
LOADS = [1.44, 5.76]


@pytest.fixture
def corner(cell, models, osdi):
    return Corner("tt_25c", 25.0, VDD, False, cell, models, models, osdi, [])


def _values(**changes) -> dict:
    """Both loads switching rail to rail, each load with its own figures."""
    values = {}
    for k, scale in enumerate((1.0, 1.5)):
        values.update({
            f"cell_rise_{k}": 4e-11 * scale, f"cell_fall_{k}": 3e-11 * scale,
            f"rise_transition_{k}": 2e-11 * scale, f"fall_transition_{k}": 1e-11 * scale,
            f"before1_{k}": 0.7, f"after1_{k}": 0.0, f"before2_{k}": 0.0, f"after2_{k}": 0.7,
            f"q1_{k}": -2e-15 * scale, f"q2_{k}": -4e-15 * scale,
            f"w1_{k}": 3e-10 * scale, f"w2_{k}": 5e-10 * scale})
    values.update(changes)
    return values


def _fake(monkeypatch, values):
    """spice.run answering the row's deck, failing on an expected name it lacks, as the real one
    does."""
    def run(deck, files, osdi, may_fail=(), expect=()):
        for name in expect:
            if name not in values:
                raise SimulationError(f"measurement {name} is missing from the output")
        return {"values": values, "failed": []}
    monkeypatch.setattr(spice, "run", run)


def test_figures_in_ps_and_supply_energy_in_fj(monkeypatch, cfg, corner):
    _fake(monkeypatch, _values())
    got = delay.row(corner, cfg, 20.0, LOADS)
    assert got["cell_rise"] == pytest.approx([40.0, 60.0])
    assert got["cell_fall"] == pytest.approx([30.0, 45.0])
    assert got["rise_transition"] == pytest.approx([20.0, 30.0])
    assert got["fall_transition"] == pytest.approx([10.0, 15.0])

    # -0.7 V x -2 fC is 1.4 fJ drawn over the falling edge, -0.7 V x -4 fC is 2.8 fJ over the rising
    assert got["supply_fall_fj"] == pytest.approx([1.4, 2.1])
    assert got["supply_rise_fj"] == pytest.approx([2.8, 4.2])
    assert got["window_fall_ps"] == pytest.approx([300.0, 450.0])
    assert got["window_rise_ps"] == pytest.approx([500.0, 750.0])


# RAILS

def test_just_inside_every_rail_passes(monkeypatch, cfg, corner):
    _fake(monkeypatch, _values(before1_1=0.631, after1_1=0.069, before2_1=0.069, after2_1=0.631))
    assert delay.row(corner, cfg, 20.0, LOADS)["cell_rise"] == pytest.approx([40.0, 60.0])


@pytest.mark.parametrize("name, level", [
    ("before1_1", 0.9 * VDD),        # at the high rail's limit
    ("before1_1", 0.629),
    ("after1_1", 0.071),
    ("before2_1", 0.071),
    ("after2_1", 0.629),
])
def test_output_just_off_a_rail_fails(monkeypatch, cfg, corner, name, level):
    _fake(monkeypatch, _values(**{name: level}))
    with pytest.raises(SimulationError, match="rail to rail at slew 20.0 ps, load 5.76 fF"):
        delay.row(corner, cfg, 20.0, LOADS)


@pytest.mark.parametrize("name", ["cell_rise_0", "before2_1", "q1_1", "w2_0"])
def test_missing_value_fails(monkeypatch, cfg, corner, name):
    values = _values()
    del values[name]
    _fake(monkeypatch, values)
    with pytest.raises(SimulationError, match=f"measurement {name} is missing"):
        delay.row(corner, cfg, 20.0, LOADS)
