import copy
import math

import pytest

from udalshift import config
from udalshift.errors import KitError

PATH = "config/asap7.toml"
MISSING = object()


def changed(cfg: dict, key: str, value) -> dict:
    """A deep copy of the committed configuration with the dotted key set to value, or removed."""
    data = copy.deepcopy(cfg)
    *tables, last = key.split(".")
    node = data
    for name in tables:
        node = node[name]
    if value is MISSING:
        del node[last]
    else:
        node[last] = value
    return data


def fails(data: dict, *words: str) -> str:
    with pytest.raises(KitError) as caught:
        config.check(data, PATH)
    message = str(caught.value)
    assert message.startswith(f"{PATH}: ")
    for word in words:
        assert word in message
    return message


# COMMITTED CONFIGURATION

def test_committed_configuration_passes_unchanged(cfg):
    before = copy.deepcopy(cfg)
    assert config.check(cfg, PATH) is cfg
    assert cfg == before


# BOOLEANS AND NUMBERS

def test_shifted_as_a_string_fails(cfg):
    message = fails(changed(cfg, "corners.tt_25c.shifted", "false"))
    assert message == f"{PATH}: corners.tt_25c.shifted must be true or false, not 'false'"


def test_shifted_as_an_integer_fails(cfg):
    fails(changed(cfg, "corners.tt_25c.shifted", 1), "corners.tt_25c.shifted", "not 1")


@pytest.mark.parametrize("value", ["hot", math.nan, math.inf, True])
def test_temp_not_a_finite_number_fails(cfg, value):
    fails(changed(cfg, "corners.eol_125c.temp", value), "corners.eol_125c.temp", repr(value))


def test_integer_beyond_a_double_fails(cfg):
    fails(changed(cfg, "supply.vdd", 10**400), "supply.vdd")


@pytest.mark.parametrize("key, past, within", [
    ("supply.vdd", 0.0, 1e-3),
    ("corners.tt_25c.temp", -273.15, -273.0),
    ("shift.nmos.not_per_cm2", -1e-9, 0),
    ("shift.pmos.eta_ref_mv", -1e-9, 0.0),
    ("shift.ref_nfin", 0, 1),
    ("shift.ref_l_nm", 0.0, 1e-3),
    ("characterise.pushout", 0.0, 1e-3),
    ("characterise.long_offset_ps", 0.0, 1e-3),
    ("characterise.resolution_ps", 0.0, 1e-3),
    ("characterise.max_widenings", -1, 0),
    ("characterise.max_trials", 0, 1),
    ("characterise.tmax_ps", 0.0, 1e-3),
    ("characterise.clock_power_pct", 0.0, 1e-3),
    ("seeds.root", -1, 0),
    ("checks.constraints.bound_ps", 0.0, 1e-3),
    ("checks.paths.bound_pct", 0.0, 1e-3),
    ("checks.paths.clock_slew_ps", 0.0, 1e-3),
    ("checks.paths.wire_ff", [4.0, -1e-9, 10.0], [4.0, 0.0, 10.0]),
    ("checks.map.period_ps", 0.0, 1e-3),
    ("characterise.constraint_slews_ps", [0.0, 20.0], [1e-3, 20.0]),
])
def test_value_just_past_its_limit_fails(cfg, key, past, within):
    fails(changed(cfg, key, past), key, repr(past))
    config.check(changed(cfg, key, within), PATH)


@pytest.mark.parametrize("value", [1.5, True, "1"])
def test_ref_nfin_not_a_whole_number_fails(cfg, value):
    fails(changed(cfg, "shift.ref_nfin", value), "shift.ref_nfin", repr(value))


def test_max_trials_as_a_float_fails(cfg):
    fails(changed(cfg, "characterise.max_trials", 24.0), "characterise.max_trials", "24.0")


def test_constraint_slews_must_rise(cfg):
    fails(changed(cfg, "characterise.constraint_slews_ps", [20.0, 5.0]),
          "characterise.constraint_slews_ps")
    config.check(changed(cfg, "characterise.constraint_slews_ps", [5.0, 20.0]), PATH)


@pytest.mark.parametrize("value", [[], [5.0, 5.0], "5.0", [5.0, "20"]])
def test_constraint_slews_garbled_fails(cfg, value):
    fails(changed(cfg, "characterise.constraint_slews_ps", value), "characterise.constraint_slews_ps")


# STRINGS

def test_path_not_a_string_fails(cfg):
    fails(changed(cfg, "checks.paths.design", 3), "checks.paths.design")
    fails(changed(cfg, "kit.models", ""), "kit.models")


def test_liberty_name_with_another_placeholder_fails(cfg):
    fails(changed(cfg, "kit.seq_liberty", "asap7sc7p5t_SEQ_{flavour}_TT.lib"), "kit.seq_liberty")


# SCOPES AND NAMES

def test_empty_cell_list_fails(cfg):
    fails(changed(cfg, "scopes.sample.cells", []), "scopes.sample.cells", "[]")


def test_cell_name_not_of_the_kit_form_fails(cfg):
    fails(changed(cfg, "scopes.sample.cells", ["nokit_x"]), "scopes.sample.cells", "nokit_x")


def test_duplicate_cell_fails(cfg):
    cells = ["DFFHQNx2_ASAP7_75t_L", "DFFHQNx2_ASAP7_75t_L"]
    fails(changed(cfg, "scopes.sample.cells", cells), "scopes.sample.cells")


def test_cell_of_a_flavour_without_a_liberty_name_fails(cfg):
    fails(changed(cfg, "kit.flavours", {"R": "RVT"}), "scopes.sample.cells", "flavour L")


def test_unknown_flavour_suffix_fails(cfg):
    flavours = dict(cfg["kit"]["flavours"], X="XVT")
    fails(changed(cfg, "kit.flavours", flavours), "kit.flavours.X")


def test_scope_naming_an_unknown_corner_fails(cfg):
    fails(changed(cfg, "scopes.sample.corners", ["tt_25c", "tt_99c"]),
          "scopes.sample.corners", "tt_99c")


def test_empty_corner_list_fails(cfg):
    fails(changed(cfg, "scopes.sample.corners", []), "scopes.sample.corners")


def test_corner_name_with_a_space_fails(cfg):
    data = copy.deepcopy(cfg)
    data["corners"]["tt 25c"] = data["corners"].pop("tt_25c")
    fails(data, "[corners] name", "'tt 25c'")


def test_no_corners_fails(cfg):
    fails(changed(cfg, "corners", {}), "[corners]")


@pytest.mark.parametrize("value", [-1, 1.5, True, "3"])
def test_growth_rounds_that_are_no_whole_number_of_at_least_0_fail(cfg, value):
    fails(changed(cfg, "characterise.growth_rounds", value), "characterise.growth_rounds")


def test_growth_rounds_of_0_pass(cfg):
    config.check(changed(cfg, "characterise.growth_rounds", 0), PATH)


def test_the_whole_index_list_of_before_is_refused(cfg):
    fails(changed(cfg, "characterise.grown", {"tt_25c": ["hold_rising fall_constraint"]}),
          "characterise.grown")


# MISSING AND MISSPELT KEYS

def test_missing_vdd_fails(cfg):
    assert fails(changed(cfg, "supply.vdd", MISSING)) == f"{PATH}: supply.vdd is missing"


def test_misspelt_key_beside_the_right_one_fails(cfg):
    fails(changed(cfg, "characterise.max_trial", 24), "characterise.max_trial ", "[characterise]")


def test_misspelt_optional_list_fails(cfg):
    data = copy.deepcopy(cfg)
    data["characterise"]["sigma"]["leftout"] = []
    fails(data, "characterise.sigma.leftout ")


def test_the_stated_sigma_growth_of_before_is_refused(cfg):
    fails(changed(cfg, "characterise.sigma.grown", {"hold_rising fall_constraint": [160.0]}),
          "characterise.sigma.grown")


def test_misspelt_corner_key_fails(cfg):
    data = copy.deepcopy(cfg)
    data["corners"]["tt_25c"]["shfited"] = data["corners"]["tt_25c"].pop("shifted")
    fails(data, "corners.tt_25c.shifted is missing")


def test_unknown_top_level_table_fails(cfg):
    fails(changed(cfg, "corner", {}), "corner ", "the top level")


def test_table_as_a_string_fails(cfg):
    fails(changed(cfg, "shift.nmos", "5e11"), "shift.nmos", "'5e11'")


def test_empty_configuration_fails():
    fails({}, "kit is missing")


# SCOPE BY NAME

def test_scope_by_name(cfg):
    assert config.scope(cfg, "sample") is cfg["scopes"]["sample"]


def test_unknown_scope_fails(cfg):
    with pytest.raises(KitError) as caught:
        config.scope(cfg, "every")
    assert str(caught.value) == "scope every is not in the configuration (scopes: sample)"


# DEVICE TABLES

@pytest.mark.parametrize("key, past, within", [
    ("device.step", 0.0, 1e-3),
    ("device.vth_vds", 0.0, 1e-3),
    ("checks.device.bound_pct", 0.0, 1e-3),
    ("checks.device.bound_na", 0.0, 1e-3),
])
def test_device_value_just_past_its_limit_fails(cfg, key, past, within):
    fails(changed(cfg, key, past), key)
    config.check(changed(cfg, key, within), PATH)


@pytest.mark.parametrize("key, value", [
    ("device.models", ["nokit_lvt"]),
    ("device.models", []),
    ("device.nfins", [1, 1]),
    ("device.nfins", [0, 1]),
    ("device.temps", [125.0, 25.0]),
])
def test_garbled_device_list_fails(cfg, key, value):
    fails(changed(cfg, key, value), key)


# SAMPLER CASES

@pytest.mark.parametrize("case, words", [
    ({"polarity": "nokit", "nfin": 1, "area_power": 1.0, "seed": 1}, ["polarity"]),
    ({"polarity": "nmos", "nfin": 1, "area_power": 1.0}, ["seed is missing"]),
    ({"polarity": "nmos", "nfin": 1, "area_power": -0.5, "seed": 1}, ["area_power"]),
    ({"polarity": "nmos", "nfin": 1, "area_power": 1.0, "seed": 1, "sead": 2}, ["sead"]),
], ids=["polarity", "no-seed", "negative-power", "misspelt"])
def test_garbled_sampler_case_fails(cfg, case, words):
    fails(changed(cfg, "checks.shift.cases", [case]), "checks.shift.cases[0]", *words)


def test_seven_sampler_cases_fail(cfg):
    cases = cfg["checks"]["shift"]["cases"]
    fails(changed(cfg, "checks.shift.cases", (cases * 2)[:7]), "checks.shift.cases")
    config.check(changed(cfg, "checks.shift.cases", (cases * 2)[:6]), PATH)
