"""Threshold shifts: the defect-centric mean and sigma, and the series gate sources that carry
them."""

import math
import re
from pathlib import Path

import pytest

from udalshift import kit, spice
from udalshift.shift import defect, gate_source

PAIR = (Path(__file__).resolve().parent / "cases" / "gate_source_pair.sp").read_text()
HFIN, TFIN = 32e-9, 6.5e-9

# inputs written here, so that the hand calculation below does not change with config/asap7.toml
SHIFT = {"nmos": {"not_per_cm2": 5.0e11, "eta_ref_mv": 4.0}, "ref_nfin": 1, "ref_l_nm": 20.0}


def test_gate_voltage_sign():
    assert gate_source.gate_voltage("nmos", 0.02) == 0.02
    assert gate_source.gate_voltage("pmos", 0.02) == -0.02
    with pytest.raises(kit.KitError):
        gate_source.gate_voltage("nokit", 0.02)


def test_shifted_subckts_sources(cell):
    shifts = {t.name: 1e-3 * (k + 1) for k, t in enumerate(cell.transistors)}
    text = gate_source.shifted_subckts(cell, shifts)
    source, behind = {}, {}
    for m in re.finditer(r"^Vsh_(\S+) (\S+) (\S+) DC (\S+)$", text, re.M):
        source[m.group(1)] = float(m.group(4))
        behind[m.group(1)] = m.group(3)
    for t in cell.transistors:
        sign = 1 if t.polarity == "nmos" else -1
        for f in t.fingers:
            assert source[f"N{f}"] == pytest.approx(sign * shifts[t.name], rel=1e-6)
            # the finger's gate is the source's far node
            assert re.search(rf"^N{f} \S+ (\S+) ", text, re.M).group(1) == behind[f"N{f}"]
    for t in cell.transistors:
        if "QN" in t.channel:
            assert len(t.fingers) == 2
            assert source[f"N{t.fingers[0]}"] == source[f"N{t.fingers[1]}"]


def test_kit_fin_geometry(models):
    for model in ("nmos_lvt", "pmos_lvt"):
        assert kit.fin_geometry(models.read_text(), model) == (HFIN, TFIN)


def test_mean_shift_by_hand():
    si = defect.inputs({"shift": SHIFT}, "nmos", HFIN, TFIN)
    # W = nfin * (2*hfin + tfin) = nfin * 70.5 nm; A = W * L = nfin * 1.41e-15 m2
    a1 = 1 * (2 * 32e-9 + 6.5e-9) * 20e-9
    a6 = 6 * a1
    # NT = Not * A, with Not = 5e11 cm^-2 = 5e15 m^-2: 7.05 traps on one fin, 42.3 on six
    nt1, nt6 = 5e15 * a1, 5e15 * a6
    # eta = eta_ref * A_ref / A with A_ref = A of one fin: 4 mV on one fin, 4/6 mV on six
    eta1, eta6 = 4e-3, 4e-3 / 6
    assert defect.mean_shift(a1, si) == pytest.approx(eta1 * nt1, rel=1e-12)    # 28.2 mV
    assert defect.mean_shift(a6, si) == pytest.approx(eta6 * nt6, rel=1e-12)    # 28.2 mV
    assert eta1 * nt1 == pytest.approx(28.2e-3, rel=1e-12)
    assert eta6 * nt6 == pytest.approx(28.2e-3, rel=1e-12)
    # sigma = eta * sqrt(2 * NT): six fins have 1/sqrt(6) of one fin's
    assert defect.sigma_shift(a1, si) == pytest.approx(eta1 * math.sqrt(2 * nt1), rel=1e-12)
    assert defect.sigma_shift(a6, si) == pytest.approx(defect.sigma_shift(a1, si) / math.sqrt(6),
                                                       rel=1e-12)


@pytest.mark.parametrize("key", ["not_per_cm2", "eta_ref_mv"])
def test_negative_input_fails(key):
    shift = dict(SHIFT, nmos=dict(SHIFT["nmos"], **{key: -1.0}))
    with pytest.raises(kit.KitError, match="must be"):
        defect.inputs({"shift": shift}, "nmos", HFIN, TFIN)


@pytest.mark.parametrize("shift", [
    {},                                                                  # empty [shift]
    {"ref_nfin": 1, "ref_l_nm": 20.0},                                   # no nmos
    dict(SHIFT, nmos={"not_per_cm2": 5.0e11}),                           # no eta_ref_mv
    dict(SHIFT, nmos={"not_per_cm2": "many", "eta_ref_mv": 4.0}),        # not a number
    dict(SHIFT, ref_l_nm="20 nm"),                                       # not a number
    dict(SHIFT, nmos={"not_per_cm2": float("nan"), "eta_ref_mv": 4.0}),  # not finite
], ids=["empty", "no-polarity", "no-eta", "words", "unit", "nan"])
def test_garbled_shift_config_fails(shift):
    with pytest.raises(kit.KitError):
        defect.inputs({"shift": shift}, "nmos", HFIN, TFIN)


def pair_currents(tmp_path, models, osdi, vgs, dv):
    """Drain currents of the two-device deck at |Vgs| = vgs with each gate's series source set by
    gate_source.gate_voltage for a shift dv."""
    deck = spice.fill(PAIR, {"models": models, "vgs_n": vgs, "vsg_p": vgs,
                             "vsh_n": gate_source.gate_voltage("nmos", dv),
                             "vsh_p": gate_source.gate_voltage("pmos", dv)})
    v = spice.run(deck, [models], osdi, expect=["id_n", "id_p"], build=tmp_path)["values"]
    return v["id_n"], v["id_p"]


def test_gate_source_acts_as_lower_vgs(tmp_path, models, osdi):
    shifted = pair_currents(tmp_path, models, osdi, 0.5, 0.03)
    lowered = pair_currents(tmp_path, models, osdi, 0.47, 0.0)
    fresh = pair_currents(tmp_path, models, osdi, 0.5, 0.0)
    for s, low, f in zip(shifted, lowered, fresh):
        assert s == pytest.approx(low, rel=1e-3)
        assert s < 0.95 * f


SIX = (Path(__file__).resolve().parent / "cases" / "six_fins.sp").read_text()


@pytest.mark.parametrize("vgs", [0.45, 0.7])
def test_six_fins_take_the_mean_shift(tmp_path, models, osdi, vgs):
    """Six one-fin devices with their own shifts draw the current of one six-fin device with their
    mean shift (above threshold, within 1%), so a six-fin transistor's mean shift is the one-fin
    mean; under eta proportional to 1/sqrt(A) it would be sqrt(6) = 2.45 times that."""
    deck = spice.fill(SIX, {"models": models, "vgs": vgs})
    v = spice.run(deck, [models], osdi, expect=["id_fins", "id_six"], build=tmp_path)["values"]
    assert v["id_fins"] == pytest.approx(v["id_six"], rel=0.01)
    # the mean-shift device is far from one carrying sqrt(6) times the mean
    far = spice.fill(SIX.replace("vm g gm DC 0.030", "vm g gm DC 0.0735"), {"models": models, "vgs": vgs})
    w = spice.run(far, [models], osdi, expect=["id_fins", "id_six"], build=tmp_path)["values"]
    assert w["id_six"] < 0.9 * v["id_fins"]
