import pytest

from udalshift import kit
from udalshift.cell.characterise import constraint_grids

KIT = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def config(grown: dict, sub=(5.0, 20.0, 80.0, 320.0)) -> dict:
    return {"characterise": {"constraint_slews_ps": list(sub), "grown": grown}}


def test_only_the_grown_table_takes_the_kit_index_at_its_corner():
    cfg = config({"eol_125c": ["hold_rising fall_constraint", "min_pulse_width fall_constraint when !D"]})
    hot, cold = constraint_grids(cfg, "eol_125c", KIT), constraint_grids(cfg, "tt_25c", KIT)
    assert hot["hold_rising fall_constraint"] == KIT
    assert hot["min_pulse_width fall_constraint when !D"] == KIT
    assert hot["hold_rising rise_constraint"] == [5.0, 20.0, 80.0, 320.0]
    assert all(v == [5.0, 20.0, 80.0, 320.0] for v in cold.values())
    assert len(hot) == 8


def test_unknown_table_fails():
    with pytest.raises(kit.KitError, match="names no table"):
        constraint_grids(config({"tt_25c": ["hold_rising fall"]}), "tt_25c", KIT)


def test_sub_grid_off_the_kit_index_fails():
    with pytest.raises(kit.KitError, match="not a sub-grid"):
        constraint_grids(config({}, sub=(5.0, 30.0)), "tt_25c", KIT)
