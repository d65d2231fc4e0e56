from pathlib import Path

import numpy as np
import pytest

from udalshift import spice
from udalshift.check import device as check
from udalshift.device import sweep
from udalshift.device.table import DeviceTable
from udalshift.errors import CheckError

CASES = Path(__file__).resolve().parent / "cases"
DIFFERENCE = (CASES / "device_difference.sp").read_text()
SETTINGS = {"bound_pct": 2.0, "bound_na": 5.0, "split_ua": 1.0}
METHOD = "gm and gds from the OSDI model's operating point, for the playback tests"
RUN = "written for the playback tests"


def test_settings_are_the_configured_ones(cfg):
    assert cfg["checks"]["device"] == SETTINGS


def point(direct, error, vgs=0.35, vds=0.35):
    return check.Point(vgs, vds, direct + error, direct)


def table(vgs, vds, id=None, model="nmos_lvt") -> DeviceTable:
    shape = (len(vgs), len(vds))
    current = np.ones(shape) if id is None else id
    return DeviceTable(model, 1, 25.0, vgs, vds, current, np.ones(shape), np.ones(shape), METHOD, RUN)


# BOUND

@pytest.mark.parametrize("direct, error, ok", [
    (10e-6, 0.199e-6, True),        # 2% above the split
    (10e-6, 0.201e-6, False),
    (10e-6, -0.199e-6, True),
    (10e-6, -0.201e-6, False),
    (1.001e-6, 19e-9, True),        # just above the split, 2% is 20 nA
    (1.001e-6, 21e-9, False),
    (1e-6, 4.9e-9, True),           # exactly 1 uA takes the 5 nA bound
    (1e-6, 5.1e-9, False),
    (1e-6, -5.1e-9, False),
    (0.2e-6, -4.9e-9, True),
    (0.2e-6, 5.1e-9, False),
])
def test_bound_just_either_side(direct, error, ok):
    assert check.verdict([point(direct, error)], SETTINGS)["pass"] is ok


def test_bound_values():
    assert check.bound(1e-6, 2.0, 5.0, 1.0) == pytest.approx(5e-9, rel=1e-12)
    assert check.bound(1.001e-6, 2.0, 5.0, 1.0) == pytest.approx(20.02e-9, rel=1e-12)
    assert check.bound(-50e-6, 2.0, 5.0, 1.0) == pytest.approx(1e-6, rel=1e-12)


# WORST POINT

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_by_ratio_not_by_error(reverse):
    # 100 nA on 10 uA is half its bound, and 4 nA at 0.5 uA is 0.8 of its own
    large = point(10e-6, 100e-9, vgs=0.6)
    small = point(0.5e-6, -4e-9, vgs=0.2)
    found = check.verdict([small, large][::-1] if reverse else [small, large], SETTINGS)
    assert found["worst"] is small
    assert found["worst_ratio"] == pytest.approx(0.8, rel=1e-9)
    assert found["pass"] is True and found["within"] == 2 and found["points"] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_above_the_split(reverse):
    large = point(10e-6, -190e-9, vgs=0.6)
    small = point(0.5e-6, 1e-9, vgs=0.2)
    second = point(20e-6, 1.2e-6, vgs=0.7)
    found = check.verdict([small, large, second][::-1] if reverse else [small, large, second],
                          SETTINGS)
    assert found["worst"] is second
    assert found["worst_ratio"] == pytest.approx(3.0, rel=1e-9)
    assert found["pass"] is False and found["within"] == 2


def test_no_points_fails():
    with pytest.raises(CheckError, match="no playback points"):
        check.verdict([], SETTINGS)


# CELL CENTRES

def test_centres_of_uniform_grid():
    gate, drain = check.centres(table(sweep.Sweep(0.0, 0.7, 0.1).values,
                                      sweep.Sweep(0.0, 0.3, 0.05).values))
    assert gate.values == pytest.approx([0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65], abs=1e-12)
    assert drain.values == pytest.approx([0.025, 0.075, 0.125, 0.175, 0.225, 0.275], abs=1e-12)


def test_centres_of_summed_grid():
    grid = list(np.cumsum([0.0] + [0.1] * 7))          # rounding of the order of 1e-16 V
    gate, _ = check.centres(table(grid, grid))
    assert len(gate.values) == 7


@pytest.mark.parametrize("vgs, vds", [
    ([0.0, 0.1, 0.2, 0.35, 0.45], [0.0, 0.1, 0.2, 0.3]),
    ([0.0, 0.1, 0.2, 0.3], [0.0, 0.05, 0.1, 0.2]),
    ([0.0, 0.1, 0.2, 0.3], [0.0, 0.1, 0.2 + 2e-9, 0.3 + 2e-9]),       # just past the tolerance
], ids=["vgs", "vds", "vds-just-past"])
def test_non_uniform_grid_fails(vgs, vds):
    with pytest.raises(CheckError, match="not uniform"):
        check.centres(table(vgs, vds))


# PLAYBACK AGAINST DIRECT RUNS

def real_table(gate, drain, models, osdi, scale=1.0):
    device = sweep.Device("nmos_lvt", 1, 25.0, 20.0)
    found = sweep.currents(device, gate, drain, models, osdi)
    return DeviceTable(device.model, device.nfin, device.temp, gate.values, drain.values,
                       found["id"] * scale, found["gm"], found["gds"], METHOD, RUN)


def direct_current(gate, drain, models, osdi, build):
    values = {"models": models, "model": "nmos_lvt", "nfin": 1, "temp": 25.0}
    for name, magnitude in (("gate", gate), ("drain", drain)):
        values.update({name: magnitude, f"{name}_up": magnitude + 0.001,
                       f"{name}_down": magnitude - 0.001})
    found = spice.run(spice.fill(DIFFERENCE, values), [models], osdi, expect=["ivd_centre"],
                      build=build)
    return -found["values"]["ivd_centre"]


def test_playback_at_every_centre(models, osdi, local_build):
    grid = sweep.Sweep(0.0, 0.7, 0.1)
    made = real_table(grid, grid, models, osdi)
    found = check.playback(made, 20.0, models, osdi)
    centres = [0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65]
    assert len(found) == 49
    assert [p.vgs for p in found] == pytest.approx([g for g in centres for _ in centres], abs=1e-12)
    assert [p.vds for p in found] == pytest.approx(centres * 7, abs=1e-12)

    # the first cell, a middle one and the last, each from its own deck
    for index in (0, 24, 48):
        at = found[index]
        assert at.direct == pytest.approx(direct_current(at.vgs, at.vds, models, osdi, local_build),
                                          rel=1e-4)
        assert at.table == pytest.approx(float(made.at("id", at.vgs, at.vds)), rel=1e-12)


def test_playback_sees_five_percent(cfg, models, osdi, local_build):
    gate, drain = sweep.Sweep(0.4, 0.7, 0.05), sweep.Sweep(0.3, 0.7, 0.05)
    exact = check.playback(real_table(gate, drain, models, osdi), 20.0, models, osdi)
    scaled = check.playback(real_table(gate, drain, models, osdi, scale=1.05), 20.0, models, osdi)
    settings = cfg["checks"]["device"]

    # every point above 1 uA, so the true table passes and the scaled one misses everywhere
    assert min(p.direct for p in exact) > 1e-6
    assert check.verdict(exact, settings)["pass"] is True
    found = check.verdict(scaled, settings)
    assert found["pass"] is False and found["within"] == 0
    for true, off in zip(exact, scaled):
        assert off.direct == true.direct
        assert off.table == pytest.approx(1.05 * true.table, rel=1e-12)
