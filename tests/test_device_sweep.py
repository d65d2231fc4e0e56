from pathlib import Path

import pytest

from fakes import capture_run

from udalshift import finfet, spice
from udalshift.device import sweep
from udalshift.errors import KitError, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
DIFFERENCE = (CASES / "device_difference.sp").read_text()
BISECTION = (CASES / "device_bisection.sp").read_text()
NUDGE_V = 0.001
HALVINGS = 24                 # 0.7 V / 2**24 is well below 0.1 uV


def device(cfg, model, nfin, temp):
    return sweep.Device(model, nfin, temp, float(cfg["device"]["length_nm"]))


# GM AND GDS AGAINST A FINITE DIFFERENCE

@pytest.mark.parametrize("model, sign", [("nmos_lvt", 1), ("pmos_lvt", -1)])
def test_gm_gds_against_difference(cfg, models, osdi, local_build, model, sign):
    gate, drain = 0.5, 0.3
    values = {"models": models, "model": model, "nfin": 2, "temp": 25.0}
    for name, magnitude in (("gate", gate), ("drain", drain)):
        values[name] = sign * magnitude
        values[f"{name}_up"] = sign * (magnitude + NUDGE_V)
        values[f"{name}_down"] = sign * (magnitude - NUDGE_V)
    names = ["ivd_centre", "ivd_gate_up", "ivd_gate_down", "ivd_drain_up", "ivd_drain_down"]
    found = spice.run(spice.fill(DIFFERENCE, values), [models], osdi, expect=names,
                      build=local_build)["values"]
    magnitude = {name: abs(found[name]) for name in names}
    want_gm = (magnitude["ivd_gate_up"] - magnitude["ivd_gate_down"]) / (2 * NUDGE_V)
    want_gds = (magnitude["ivd_drain_up"] - magnitude["ivd_drain_down"]) / (2 * NUDGE_V)

    # the point sits in the middle of a 3 by 3 grid
    got = sweep.currents(device(cfg, model, 2, 25.0), sweep.Sweep(0.4, 0.6, 0.1),
                         sweep.Sweep(0.2, 0.4, 0.1), models, osdi)
    assert got["id"][1, 1] == pytest.approx(magnitude["ivd_centre"], rel=1e-4)
    assert got["gm"][1, 1] == pytest.approx(want_gm, rel=0.02)
    assert got["gds"][1, 1] == pytest.approx(want_gds, rel=0.02)


# VTH AGAINST A BISECTION

def test_criterion_current_per_fin(cfg, models):
    hfin, tfin = finfet.fin_geometry(models.read_text(), "nmos_lvt")
    per_square = float(cfg["device"]["icrit_na_per_square"])
    for nfin in (1, 2):
        want = 100e-9 * nfin * (2 * 32e-9 + 6.5e-9) / 20e-9          # 352.5 nA per fin
        current = sweep.criterion(device(cfg, "nmos_lvt", nfin, 25.0), hfin, tfin, per_square)
        assert current == pytest.approx(want, rel=1e-12)
    assert want == pytest.approx(705e-9, rel=1e-12)


@pytest.mark.parametrize("model, nfin, temp, sign", [("nmos_lvt", 1, 25.0, 1),
                                                     ("pmos_slvt", 2, 125.0, -1)])
def test_vth_against_bisection(cfg, models, osdi, local_build, model, nfin, temp, sign):
    settings = cfg["device"]
    current = 352.5e-9 * nfin
    values = {"models": models, "model": model, "nfin": nfin, "temp": temp,
              "drain": sign * settings["vth_vds"], "gate_sign": sign, "current": current,
              "limit": settings["vmax"], "halvings": HALVINGS}
    found = spice.run(spice.fill(BISECTION, values), [models], osdi, expect=["vth", "width"],
                      build=local_build)["values"]
    assert found["width"] < 1e-5

    got = sweep.vth(device(cfg, model, nfin, temp), float(settings["vth_vds"]),
                    float(settings["vmax"]), float(settings["vth_step"]), current, models, osdi)
    assert got == pytest.approx(found["vth"], abs=0.5e-3)


# MISSING OR GARBLED INPUTS

def test_missing_model_file_fails(cfg, osdi, tmp_path, local_build):
    with pytest.raises(SimulationError, match="missing"):
        sweep.currents(device(cfg, "nmos_lvt", 1, 25.0), sweep.Sweep(0.0, 0.2, 0.1),
                       sweep.Sweep(0.0, 0.2, 0.1), tmp_path / "nokit.pm", osdi)


GATE = sweep.Sweep(0.0, 0.3, 0.1)
DRAIN = sweep.Sweep(0.0, 0.2, 0.1)


def grid_answer(sign, **changes):
    values = {"points": 12, "first_vds": 0.0, "first_vgs": 0.0, "last_vds": sign * 0.2,
              "last_vgs": sign * 0.3}
    for quantity in ("id", "gm", "gds"):
        values.update({f"{quantity}_{k}": 1e-6 * (k + 1) for k in range(12)})
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


@pytest.mark.parametrize("sign", [1, -1])
def test_grid_answer_read(cfg, models, osdi, monkeypatch, sign):
    model = "nmos_lvt" if sign > 0 else "pmos_lvt"
    capture_run(monkeypatch, grid_answer(sign, id_4=7e-6, gds_11=3e-7))
    got = sweep.currents(device(cfg, model, 1, 25.0), GATE, DRAIN, models, osdi)
    assert got["id"].shape == (4, 3)
    assert got["id"][1, 1] == 7e-6                 # Vds is the inner sweep
    assert got["gds"][3, 2] == 3e-7


@pytest.mark.parametrize("sign, changes, message", [
    (1, {"points": 11}, "11 points"),
    (1, {"first_vds": 2e-6}, "first Vds"),
    (1, {"first_vgs": 0.1}, "first Vgs"),
    (1, {"last_vds": 0.3}, "last Vds"),
    (1, {"last_vgs": 0.3 + 2e-6}, "last Vgs"),
    (-1, {"last_vds": 0.2}, "last Vds"),            # a PMOS drain at the wrong sign
    (1, {"id_7": None}, "id_7"),
    (1, {"gds_11": None}, "gds_11"),
], ids=["few-points", "first-vds", "first-vgs", "last-vds", "last-vgs-just-past", "pmos-sign",
        "no-id", "no-gds"])
def test_garbled_grid_answer_fails(cfg, models, osdi, monkeypatch, sign, changes, message):
    model = "nmos_lvt" if sign > 0 else "pmos_lvt"
    capture_run(monkeypatch, grid_answer(sign, **changes))
    with pytest.raises(SimulationError, match=message):
        sweep.currents(device(cfg, model, 1, 25.0), GATE, DRAIN, models, osdi)


def test_grid_end_just_inside_passes(cfg, models, osdi, monkeypatch):
    capture_run(monkeypatch, grid_answer(1, last_vgs=0.3 + 5e-7))
    sweep.currents(device(cfg, "nmos_lvt", 1, 25.0), GATE, DRAIN, models, osdi)


def vth_answer(currents, points=None, stop=0.01):
    values = {"points": len(currents) if points is None else points, "last_vgs": stop}
    values.update({f"id_{k}": current for k, current in enumerate(currents)})
    return values


def test_vth_interpolates_in_log(cfg, models, osdi, monkeypatch):
    # a decade every 2 mV, so 10**-6.75 A falls halfway in log between 4 and 5 mV
    gate = sweep.Sweep(0.0, 0.01, 0.001).values
    capture_run(monkeypatch, vth_answer([1e-9 * 10 ** (v / 0.002) for v in gate]))
    got = sweep.vth(device(cfg, "nmos_lvt", 1, 25.0), 0.05, 0.01, 0.001, 10 ** -6.75, models, osdi)
    assert got == pytest.approx(0.0045, abs=1e-12)


@pytest.mark.parametrize("currents", [
    [1e-9 * (k + 1) for k in range(11)],                                  # never reaches it
    [1e-9, 2e-9, 5e-7, 2e-9, 5e-7, 6e-7, 7e-7, 8e-7, 9e-7, 1e-6, 2e-6],  # rises past it twice
    [1e-9, 2e-9, 5e-7, 6e-7, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9],  # rises past it, falls back
    [-1e-9, 5e-7, 6e-7, 7e-7, 8e-7, 9e-7, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6],  # from a reversed current
], ids=["never", "twice", "falls-back", "reversed"])
def test_vth_without_one_crossing_fails(cfg, models, osdi, monkeypatch, currents):
    capture_run(monkeypatch, vth_answer(currents))
    with pytest.raises(SimulationError, match="crosses"):
        sweep.vth(device(cfg, "nmos_lvt", 1, 25.0), 0.05, 0.01, 0.001, 1e-7, models, osdi)


def test_vth_with_short_sweep_fails(cfg, models, osdi, monkeypatch):
    capture_run(monkeypatch, vth_answer([1e-9, 1e-8, 1e-7, 1e-6] + [2e-6] * 7, points=10))
    with pytest.raises(SimulationError, match="10 points"):
        sweep.vth(device(cfg, "nmos_lvt", 1, 25.0), 0.05, 0.01, 0.001, 5e-8, models, osdi)


# GRIDS AND DEVICES

@pytest.mark.parametrize("stop, count", [(0.7, 8), (0.7 + 5e-10, 8)])
def test_whole_steps_pass(stop, count):
    values = sweep.Sweep(0.0, stop, 0.1).values
    assert len(values) == count
    assert values[0] == 0.0 and values[-1] == pytest.approx(0.7, abs=1e-12)


@pytest.mark.parametrize("start, stop, step", [
    (0.0, 0.7, 0.03),             # 23.3 steps
    (0.0, 0.7 + 2e-9, 0.1),       # just past a whole number of steps
    (0.0, 0.0, 0.1),              # one point
    (0.0, 0.04, 0.1),             # rounds to one point
], ids=["not-whole", "just-past", "one-point", "rounds-to-one"])
def test_grid_not_whole_steps_fails(start, stop, step):
    with pytest.raises(KitError, match="no whole number|does not rise"):
        sweep.Sweep(start, stop, step).values


def test_neither_polarity_fails(cfg, models, osdi):
    made = device(cfg, "nokit_lvt", 1, 25.0)
    with pytest.raises(KitError, match="neither nmos nor pmos"):
        made.sign
    with pytest.raises(KitError, match="neither nmos nor pmos"):
        sweep.currents(made, GATE, DRAIN, models, osdi)


@pytest.mark.parametrize("start, stop, step", [(0.7, 0.0, -0.1), (0.0, 0.7, 0.0), (0.0, 0.7, -0.1)])
def test_sweep_that_does_not_rise_fails(start, stop, step):
    with pytest.raises(KitError, match="does not rise"):
        sweep.Sweep(start, stop, step).values
