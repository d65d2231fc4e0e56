import dataclasses
import re
from pathlib import Path

import pytest

from udalshift import finfet, spice
from udalshift.errors import KitError
from udalshift.shift import defect, gate_source

CASES = Path(__file__).resolve().parent / "cases"
PAIR = (CASES / "gate_source_pair.sp").read_text()
SIX = (CASES / "six_fins.sp").read_text()
HFIN, TFIN = 32e-9, 6.5e-9
LENGTH = 20e-9

# Inputs are written here, not read from config/asap7.toml, so that the numbers worked out below
# stay fixed when the configuration changes.
SHIFT = {"nmos": {"not_per_cm2": 5.0e11, "eta_ref_mv": 4.0}, "ref_nfin": 1, "ref_l_nm": 20.0,
         "area_power": 1.0}

# shifts of the six one-fin devices about their mean (mV)
OFFSETS_MV = (-10, -5, -2, 2, 5, 10)


def shift_inputs(shift=SHIFT):
    return defect.inputs({"shift": shift}, "nmos", HFIN, TFIN)


def with_nmos(key, value):
    return dict(SHIFT, nmos=dict(SHIFT["nmos"], **{key: value}))


# FIN GEOMETRY

def test_kit_fin_geometry(models):
    for model in ("nmos_lvt", "pmos_lvt"):
        assert finfet.fin_geometry(models.read_text(), model) == (HFIN, TFIN)


# MEAN AND SIGMA

def test_one_fin_by_numbers():
    inputs = shift_inputs()

    # W = 2*32 + 6.5 = 70.5 nm, A = 70.5 nm * 20 nm = 1.41e-15 m^2, the reference area
    assert finfet.width(1, HFIN, TFIN) * LENGTH == pytest.approx(1.41e-15, rel=1e-12)
    assert inputs.area_ref_m2 == pytest.approx(1.41e-15, rel=1e-12)

    # NT = 5e11 cm^-2 * 1.41e-11 cm^2 = 7.05
    assert defect.trap_count(1.41e-15, inputs) == pytest.approx(7.05, rel=1e-12)

    # eta = eta_ref on the reference area = 4 mV
    assert defect.eta(1.41e-15, inputs) == pytest.approx(4.0e-3, rel=1e-12)

    # mean = 4 mV * 7.05 = 28.2 mV
    assert defect.mean_shift(1.41e-15, inputs) == pytest.approx(28.2e-3, rel=1e-12)

    # sigma = 4 mV * sqrt(2 * 7.05) = 4 mV * 3.7550 = 15.020 mV
    assert defect.sigma_shift(1.41e-15, inputs) == pytest.approx(15.020e-3, rel=1e-4)


def test_six_fins_by_numbers():
    inputs = shift_inputs()

    # A = 6 * 1.41e-15 = 8.46e-15 m^2
    assert finfet.width(6, HFIN, TFIN) * LENGTH == pytest.approx(8.46e-15, rel=1e-12)

    # NT = 5e11 cm^-2 * 8.46e-11 cm^2 = 42.3
    assert defect.trap_count(8.46e-15, inputs) == pytest.approx(42.3, rel=1e-12)

    # eta = 4 mV * 1.41 / 8.46 = 0.66667 mV
    assert defect.eta(8.46e-15, inputs) == pytest.approx(0.66667e-3, rel=1e-4)

    # mean = 0.66667 mV * 42.3 = 28.2 mV, the one-fin mean
    assert defect.mean_shift(8.46e-15, inputs) == pytest.approx(28.2e-3, rel=1e-12)

    # sigma = 0.66667 mV * sqrt(2 * 42.3) = 0.66667 mV * 9.1978 = 6.1319 mV
    assert defect.sigma_shift(8.46e-15, inputs) == pytest.approx(6.1319e-3, rel=1e-4)


def test_six_fins_under_the_paper_area_law():
    inputs = shift_inputs(dict(SHIFT, area_power=0.5))

    # eta = 4 mV / sqrt(6) = 4 mV / 2.44949 = 1.63299 mV, against 4 mV / 6 = 0.66667 mV under p = 1
    assert defect.eta(8.46e-15, inputs) == pytest.approx(1.63299e-3, rel=1e-5)
    assert defect.eta(8.46e-15, shift_inputs()) == pytest.approx(0.66667e-3, rel=1e-5)

    # mean = 1.63299 mV * 42.3 = 69.0756 mV
    assert defect.mean_shift(8.46e-15, inputs) == pytest.approx(69.0756e-3, rel=1e-5)

    # sigma = 1.63299 mV * 9.1978 = 15.020 mV, the one-fin sigma
    assert defect.sigma_shift(8.46e-15, inputs) == pytest.approx(15.020e-3, rel=1e-4)

    # the reference area gives eta_ref under either law
    assert defect.eta(1.41e-15, inputs) == pytest.approx(4.0e-3, rel=1e-12)


def test_area_power_zero_keeps_eta_ref():
    inputs = shift_inputs(dict(SHIFT, area_power=0))
    assert defect.eta(8.46e-15, inputs) == pytest.approx(4.0e-3, rel=1e-12)


# AREA LIMIT

@pytest.mark.parametrize("function", [defect.eta, defect.mean_shift, defect.sigma_shift])
@pytest.mark.parametrize("area", [0.0, -1e-21])
def test_area_not_above_zero_fails(function, area):
    with pytest.raises(KitError, match="above 0"):
        function(area, shift_inputs())


def test_area_just_above_zero_passes():
    # eta = 4 mV * 1.41e-15 / 1e-21 = 5640 V, NT = 5e-6, mean = 28.2 mV
    assert defect.mean_shift(1e-21, shift_inputs()) == pytest.approx(28.2e-3, rel=1e-12)


# SHIFT INPUTS

@pytest.mark.parametrize("key", ["not_per_cm2", "eta_ref_mv"])
def test_input_just_below_zero_fails(key):
    with pytest.raises(KitError, match=">= 0"):
        shift_inputs(with_nmos(key, -1e-9))


@pytest.mark.parametrize("key", ["not_per_cm2", "eta_ref_mv"])
def test_input_at_zero_passes(key):
    assert defect.mean_shift(1.41e-15, shift_inputs(with_nmos(key, 0.0))) == 0.0


@pytest.mark.parametrize("power", [-1e-9, -0.5, True, "1.0", None, float("nan"), float("inf")],
                         ids=["just-below-zero", "negative", "boolean", "text", "none", "nan",
                              "inf"])
def test_bad_area_power_fails(power):
    with pytest.raises(KitError, match=r"shift\.area_power"):
        shift_inputs(dict(SHIFT, area_power=power))


def test_missing_area_power_fails():
    shift = {key: value for key, value in SHIFT.items() if key != "area_power"}
    with pytest.raises(KitError, match=r"shift\.area_power"):
        shift_inputs(shift)


def test_shift_inputs_refuse_a_negative_area_power():
    with pytest.raises(KitError, match="area_power"):
        defect.ShiftInputs(5.0e11, 4.0e-3, 1.41e-15, -1e-9)


@pytest.mark.parametrize("key, value", [
    ("ref_nfin", 0),
    ("ref_nfin", 1.5),
    ("ref_nfin", True),
    ("ref_l_nm", 0.0),
    ("ref_l_nm", -1e-9),
])
def test_bad_reference_device_fails(key, value):
    with pytest.raises(KitError):
        shift_inputs(dict(SHIFT, **{key: value}))


@pytest.mark.parametrize("shift", [
    {},
    {"ref_nfin": 1, "ref_l_nm": 20.0},
    dict(SHIFT, nmos={"not_per_cm2": 5.0e11}),
    dict(SHIFT, nmos="5e11 4.0"),
    with_nmos("not_per_cm2", "many"),
    with_nmos("not_per_cm2", "5e11"),
    with_nmos("eta_ref_mv", True),
    dict(SHIFT, ref_l_nm="20 nm"),
    with_nmos("not_per_cm2", float("nan")),
    with_nmos("eta_ref_mv", float("inf")),
], ids=["empty", "no-polarity", "no-eta", "polarity-text", "words", "quoted-number", "boolean",
        "unit", "nan", "inf"])
def test_garbled_shift_config_fails(shift):
    with pytest.raises(KitError):
        shift_inputs(shift)


# SERIES GATE SOURCES

def test_gate_voltage_sign():
    assert gate_source.gate_voltage("nmos", 0.02) == 0.02
    assert gate_source.gate_voltage("pmos", 0.02) == -0.02
    with pytest.raises(KitError):
        gate_source.gate_voltage("nokit", 0.02)


@pytest.mark.parametrize("shift", [float("nan"), float("inf"), "0.02", None, True])
def test_gate_voltage_of_garbled_shift_fails(shift):
    with pytest.raises(KitError, match="finite number"):
        gate_source.gate_voltage("nmos", shift)


def test_shifted_subckts_sources(cell):
    shifts = {t.name: 1e-3 * (k + 1) for k, t in enumerate(cell.transistors)}
    text = gate_source.shifted_subckts(cell, shifts)

    source, behind = {}, {}
    for match in re.finditer(r"^Vsh_(\S+) (\S+) (\S+) DC (\S+)$", text, re.M):
        source[match.group(1)] = float(match.group(4))
        behind[match.group(1)] = match.group(3)

    for t in cell.transistors:
        sign = 1 if t.polarity == "nmos" else -1
        for finger in t.fingers:
            assert source[f"N{finger}"] == pytest.approx(sign * shifts[t.name], rel=1e-6)
            # the finger's gate is the source's far node
            gate = re.search(rf"^N{finger} \S+ (\S+) ", text, re.M).group(1)
            assert gate == behind[f"N{finger}"]

    # both fingers of a QN driver carry one shift
    for t in cell.transistors:
        if "QN" in t.channel:
            assert len(t.fingers) == 2
            assert source[f"N{t.fingers[0]}"] == source[f"N{t.fingers[1]}"]


def device_line(cell, name):
    return next(line for line in cell.subckts.splitlines() if line.startswith(f"{name} "))


def test_missing_shift_fails(cell):
    last = cell.transistors[-1].name
    shifts = {t.name: 1e-3 for t in cell.transistors if t.name != last}
    with pytest.raises(KitError, match=f"transistor {last} of"):
        gate_source.shifted_subckts(cell, shifts)


def test_shift_of_unknown_transistor_fails(cell):
    shifts = {t.name: 1e-3 for t in cell.transistors}
    shifts["M99"] = 1e-3
    with pytest.raises(KitError, match="M99"):
        gate_source.shifted_subckts(cell, shifts)


def test_device_of_no_transistor_fails(cell):
    line = device_line(cell, "NM0")
    extra = line.replace("NM0 ", "NM99 ", 1)
    odd = dataclasses.replace(cell, subckts=cell.subckts.replace(line, f"{line}\n{extra}"))
    with pytest.raises(KitError, match="NM99 .*belongs to no transistor"):
        gate_source.shifted_subckts(odd, {t.name: 1e-3 for t in cell.transistors})


def test_device_written_twice_fails(cell):
    line = device_line(cell, "NM0")
    odd = dataclasses.replace(cell, subckts=cell.subckts.replace(line, f"{line}\n{line}"))
    with pytest.raises(KitError, match="NM0 .*twice"):
        gate_source.shifted_subckts(odd, {t.name: 1e-3 for t in cell.transistors})


def test_missing_finger_fails(cell):
    line = device_line(cell, "NM0")
    odd = dataclasses.replace(cell, subckts=cell.subckts.replace(line + "\n", ""))
    with pytest.raises(KitError, match="fingers not found.*NM0"):
        gate_source.shifted_subckts(odd, {t.name: 1e-3 for t in cell.transistors})


# SHIFTS IN NGSPICE

def pair_currents(tmp_path, models, osdi, vgs, shift):
    deck = spice.fill(PAIR, {"models": models, "vgs_n": vgs, "vsg_p": vgs,
                             "vsh_n": gate_source.gate_voltage("nmos", shift),
                             "vsh_p": gate_source.gate_voltage("pmos", shift)})
    values = spice.run(deck, [models], osdi, expect=["id_n", "id_p"], build=tmp_path)["values"]
    return values["id_n"], values["id_p"]


def test_gate_source_acts_as_lower_vgs(tmp_path, models, osdi):
    shifted = pair_currents(tmp_path, models, osdi, 0.5, 0.03)
    lowered = pair_currents(tmp_path, models, osdi, 0.47, 0.0)
    fresh = pair_currents(tmp_path, models, osdi, 0.5, 0.0)
    for current, low, unshifted in zip(shifted, lowered, fresh):
        assert current == pytest.approx(low, rel=1e-3)
        assert current < 0.95 * unshifted


def six_fin_currents(tmp_path, models, osdi, vgs, scale=1.0):
    """Currents of the six one-fin devices and of the six-fin device, whose mean shift is scaled by
    scale."""
    hfin, tfin = finfet.fin_geometry(models.read_text(), "nmos_lvt")
    inputs = defect.inputs({"shift": SHIFT}, "nmos", hfin, tfin)
    one_fin = defect.mean_shift(finfet.width(1, hfin, tfin) * LENGTH, inputs)
    six_fins = scale * defect.mean_shift(finfet.width(6, hfin, tfin) * LENGTH, inputs)

    values = {"models": models, "vgs": vgs, "vsh_six": gate_source.gate_voltage("nmos", six_fins)}
    for number, offset in enumerate(OFFSETS_MV, 1):
        values[f"vsh_{number}"] = gate_source.gate_voltage("nmos", one_fin + offset * 1e-3)

    deck = spice.fill(SIX, values)
    result = spice.run(deck, [models], osdi, expect=["id_fins", "id_six"], build=tmp_path)
    return result["values"]["id_fins"], result["values"]["id_six"]


@pytest.mark.parametrize("vgs", [0.45, 0.7])
def test_six_fins_take_the_mean_shift(tmp_path, models, osdi, vgs):
    """Six one-fin devices spread about the one-fin mean shift draw the current of one six-fin
    device carrying its own mean shift. Under eta proportional to 1/sqrt(A) the six-fin mean would
    be sqrt(6) times the one-fin mean."""
    assert sum(OFFSETS_MV) == 0
    fins, six = six_fin_currents(tmp_path, models, osdi, vgs)
    assert fins == pytest.approx(six, rel=0.01)


@pytest.mark.parametrize("vgs", [0.45, 0.7])
def test_six_fins_tell_the_area_laws_apart(tmp_path, models, osdi, vgs):
    """The same deck with the six-fin shift that eta proportional to 1/sqrt(A) gives, sqrt(6) times
    the mean, misses the one-fin devices by far more than the 1% above."""
    fins, six = six_fin_currents(tmp_path, models, osdi, vgs, scale=6 ** 0.5)
    assert six < 0.95 * fins
