import copy
import functools
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fakes import capture_run

from udalshift import spice
from udalshift.check import gate_source as check
from udalshift.device import sweep, table
from udalshift.errors import CheckError, KitError, SimulationError
from udalshift.shift import gate_source

CASES = Path(__file__).resolve().parent / "cases"
LVT = ("nmos_lvt", "pmos_lvt")
SHIFT_V = 0.03
GATE = sweep.Sweep(0.0, 0.7, 0.01)
DRAIN = sweep.Sweep(0.0, 0.7, 0.1)
METHOD = "gm and gds are the OSDI model's own operating-point values, for the gate-source tests"
RUN = "built by the gate-source tests"


def lvt(cfg, **changes):
    """The configuration with the LVT pair alone, at fixed check settings."""
    out = copy.deepcopy(cfg)
    out["device"]["models"] = list(LVT)
    out["checks"]["gate_source"] = dict({"nfin": 2, "temp": 25.0, "shift_mv": 30.0}, **changes)
    return out


def device(model):
    return sweep.Device(model, 2, 25.0, 20.0)


@pytest.fixture(scope="module")
def folder(tmp_path_factory, models, osdi):
    """Plain tables of the LVT pair at 2 fins and 25 C on a 10 mV by 100 mV grid."""
    made = tmp_path_factory.mktemp("gate_source")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run", functools.partial(spice.run, build=made / "build"))
        for model in LVT:
            found = sweep.currents(device(model), GATE, DRAIN, models, osdi)
            plain = table.DeviceTable(model, 2, 25.0, GATE.values, DRAIN.values, found["id"],
                                      found["gm"], found["gds"], METHOD, RUN)
            table.write(plain, table.path_of(model, 2, 25.0, made / "tables"))
    return made / "tables"


# SOURCE IN THE DECKS

@pytest.mark.parametrize("shift, text", [(None, "0.0"), (0.0, "0.0"), (-0.03, "-0.03"),
                                         (0.03, "0.03")])
def test_source_line_in_both_decks(models, osdi, monkeypatch, shift, text):
    decks = capture_run(monkeypatch, {})
    given = {} if shift is None else {"gate_shift_v": shift}
    with pytest.raises(SimulationError, match="missing"):
        sweep.currents(device("pmos_lvt"), GATE, DRAIN, models, osdi, **given)
    with pytest.raises(SimulationError, match="missing"):
        sweep.vth(device("pmos_lvt"), 0.05, 0.7, 0.001, 1e-7, models, osdi, **given)
    for deck in decks:
        assert f"\nvsh g g_sh DC {text}\nN1 d g_sh 0 0 pmos_lvt " in deck


@pytest.mark.parametrize("shift", [math.nan, math.inf, True, "0.03", None])
def test_garbled_source_value_fails(models, osdi, monkeypatch, shift):
    decks = capture_run(monkeypatch, {})
    with pytest.raises(KitError, match="gate shift"):
        sweep.currents(device("nmos_lvt"), GATE, DRAIN, models, osdi, gate_shift_v=shift)
    with pytest.raises(KitError, match="gate shift"):
        sweep.vth(device("nmos_lvt"), 0.05, 0.7, 0.001, 1e-7, models, osdi, gate_shift_v=shift)
    assert decks == []


# END TO END

def test_lvt_pair_end_to_end(cfg, folder, local_build):
    found = check.run(lvt(cfg), folder)
    assert [f["model"] for f in found] == list(LVT)
    for result in found:
        assert result["playback_pass"] is True and result["vth_pass"] is True
        assert result["points"] == (71 - 3) * 8 and result["within"] == result["points"]
        assert result["worst_ratio"] < 1.0
        assert result["vth_moved_v"] == pytest.approx(SHIFT_V, abs=cfg["device"]["vth_step"])


def test_pmos_source_of_wrong_sign_fails_both_parts(cfg, folder, local_build, monkeypatch):
    real = gate_source.gate_voltage
    monkeypatch.setattr(gate_source, "gate_voltage", lambda polarity, shift: abs(real(polarity, shift)))
    nmos, pmos = check.run(lvt(cfg), folder)
    assert nmos["pass"] is True
    assert pmos["playback_pass"] is False and pmos["worst_ratio"] > 1.0
    assert pmos["vth_pass"] is False
    assert pmos["vth_moved_v"] == pytest.approx(-SHIFT_V, abs=cfg["device"]["vth_step"])
    assert pmos["pass"] is False


# VTH MOVE

def fake_vth(monkeypatch, moved):
    calls = []

    def vth(device, vds, stop, step, current, models, osdi, gate_shift_v=0.0):
        calls.append(gate_shift_v)
        return 0.25 + (moved if gate_shift_v else 0.0)
    monkeypatch.setattr(sweep, "vth", vth)
    return calls


@pytest.mark.parametrize("model", LVT)
@pytest.mark.parametrize("steps, ok", [(0.5, True), (0.99, True), (1.01, False), (1.5, False),
                                       (-0.5, True), (-0.99, True), (-1.01, False), (-1.5, False)])
def test_vth_move_within_one_step(cfg, models, osdi, monkeypatch, model, steps, ok):
    step = cfg["device"]["vth_step"]
    calls = fake_vth(monkeypatch, SHIFT_V + steps * step)
    found = check.threshold(device(model), SHIFT_V, lvt(cfg), models, osdi)
    assert found["vth_pass"] is ok
    assert found["vth_moved_v"] == pytest.approx(SHIFT_V + steps * step, abs=1e-12)
    assert calls == [0.0, SHIFT_V if model == "nmos_lvt" else -SHIFT_V]


@pytest.mark.parametrize("shift", [SHIFT_V, 0.0003])
def test_vth_that_falls_fails(cfg, models, osdi, monkeypatch, shift):
    # 0.3 mV falling is within one 1 mV step of a 0.3 mV rise, so only the direction fails it
    fake_vth(monkeypatch, -shift)
    assert check.threshold(device("pmos_lvt"), shift, lvt(cfg), models, osdi)["vth_pass"] is False


# WORST PLAYBACK POINT

SMALL_GATE = sweep.Sweep(0.0, 0.1, 0.01)
SMALL_DRAIN = sweep.Sweep(0.0, 0.3, 0.1)


def small_table():
    gate, drain = np.meshgrid(SMALL_GATE.values, SMALL_DRAIN.values, indexing="ij")
    current = 2e-6 * 10 ** (gate / 0.05) * (1 + drain)          # above the 1 uA split throughout
    ones = np.ones(current.shape)
    return table.DeviceTable("nmos_lvt", 2, 25.0, SMALL_GATE.values, SMALL_DRAIN.values, current,
                             ones, ones, METHOD, RUN)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_in_both_orders(cfg, models, osdi, monkeypatch, reverse):
    plain = small_table()
    misses = {(5, 1): 3.0, (8, 2): 2.0}                    # (vgs index, vds index): ratio
    if reverse:
        misses = {(5, 1): 2.0, (8, 2): 3.0}
    calls = []

    # the device three rows late, and each miss a share of the 2% bound
    def currents(device, vgs, vds, models, osdi, small_signal=True, gate_shift_v=0.0):
        calls.append(gate_shift_v)
        direct = np.vstack([np.ones((3, len(vds.values))), plain.id[:-3]])
        for (i, j), ratio in misses.items():
            direct[i, j] = direct[i, j] / (1 + 0.02 * ratio)
        return {"id": direct}
    monkeypatch.setattr(sweep, "currents", currents)
    fake_vth(monkeypatch, SHIFT_V)

    found = check.check_one(device("nmos_lvt"), plain, lvt(cfg), models, osdi)
    assert calls == [SHIFT_V]
    assert found["points"] == 8 * 4 and found["within"] == 30
    worst = (0.08, 0.2) if reverse else (0.05, 0.1)
    assert (found["worst"].vgs, found["worst"].vds) == pytest.approx(worst, abs=1e-12)
    assert found["worst_ratio"] == pytest.approx(3.0, rel=1e-9)
    assert found["playback_pass"] is False and found["vth_pass"] is True and found["pass"] is False


def test_lowest_drive_inside_the_table(cfg, models, osdi, monkeypatch):
    plain = small_table()
    monkeypatch.setattr(sweep, "currents", lambda *args, **kwargs: {
        "id": np.vstack([np.ones((3, 4)), plain.id[:-3]])})
    points = check.playback(plain, device("nmos_lvt"), SHIFT_V, models, osdi)

    # 30 mV lowered by 30 mV is the table's first row, and 20 mV would fall below it
    assert min(p.vgs for p in points) == pytest.approx(0.03, abs=1e-12)
    assert len(points) == 32


# MISSING OR GARBLED INPUTS

def test_missing_table_fails_naming_it(cfg, tmp_path, monkeypatch):
    decks = capture_run(monkeypatch, {})
    with pytest.raises(CheckError, match="nmos_lvt_nfin2_25.csv is missing"):
        check.run(lvt(cfg), tmp_path)

    # the NMOS table alone
    shutil.copy(CASES / "device_table_nmos_lvt_nfin2_25.csv", tmp_path / "nmos_lvt_nfin2_25.csv")
    with pytest.raises(CheckError, match="pmos_lvt_nfin2_25.csv is missing"):
        check.run(lvt(cfg), tmp_path)
    assert decks == []


def test_table_of_another_device_fails(cfg, tmp_path, monkeypatch):
    capture_run(monkeypatch, {})
    for model in LVT:
        shutil.copy(CASES / "device_table_nmos_lvt_nfin2_25.csv", tmp_path / f"{model}_nfin2_25.csv")
    with pytest.raises(CheckError, match="pmos_lvt_nfin2_25.csv holds nmos_lvt"):
        check.run(lvt(cfg), tmp_path)


def test_garbled_table_fails(cfg, tmp_path, monkeypatch):
    capture_run(monkeypatch, {})
    shutil.copy(CASES / "device_table_garbled_row.csv", tmp_path / "nmos_lvt_nfin2_25.csv")
    with pytest.raises(KitError, match="line 12"):
        check.run(lvt(cfg), tmp_path)


def test_uneven_table_grid_fails(cfg, models, osdi, monkeypatch):
    capture_run(monkeypatch, {})
    uneven = table.read(CASES / "device_table_nmos_lvt_nfin2_25.csv")
    with pytest.raises(CheckError, match="not uniform"):
        check.check_one(device("nmos_lvt"), uneven, lvt(cfg), models, osdi)


@pytest.mark.parametrize("section, message", [
    (None, "no \\[checks.gate_source\\]"),
    ({"nfin": 2, "temp": 25.0}, "no shift_mv"),
    ({"nfin": 2, "temp": 25.0, "shift_mv": 0.0}, "above 0"),
    ({"nfin": 2, "temp": 25.0, "shift_mv": math.nan}, "finite"),
    ({"nfin": 0, "temp": 25.0, "shift_mv": 30.0}, "at least 1"),
], ids=["no-section", "no-shift", "zero-shift", "nan-shift", "no-fins"])
def test_garbled_settings_fail(cfg, section, message):
    changed = lvt(cfg)
    if section is None:
        del changed["checks"]["gate_source"]
    else:
        changed["checks"]["gate_source"] = section
    with pytest.raises(CheckError, match=message):
        check.devices(changed)


def test_smallest_shift_passes_settings(cfg):
    assert check.settings(lvt(cfg, shift_mv=0.001))[2] == pytest.approx(1e-6, rel=1e-12)


def test_flavour_without_its_pair_fails(cfg):
    changed = lvt(cfg)
    changed["device"]["models"] = ["nmos_lvt", "pmos_slvt"]
    with pytest.raises(CheckError, match="not one NMOS and one PMOS"):
        check.devices(changed)
