import math
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from udalshift.cell.model import CellModel
from udalshift.liberty import writer

CELL = "DFFHQNx2_ASAP7_75t_L"
HEADER = {"time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA",
          "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm",
          "capacitive_load_unit": (1.0, "ff"),
          "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
          "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
          "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
          "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90,
          "slew_derate_from_library": 1}
SLEWS, LOADS, CSLEWS = [10.0, 40.0], [1.44, 5.76], [5.0, 80.0]


def table(base: float) -> np.ndarray:
    """[first index][second index] = base + 10*first + second: every entry tells its place."""
    return np.array([[base, base + 1], [base + 10, base + 11]])


MODEL = CellModel(
    name=CELL, area=0.29, clock="CLK", data="D", out="QN", slews=SLEWS, loads=LOADS,
    delay={"cell_rise": table(100), "cell_fall": table(200), "rise_transition": table(300),
           "fall_transition": table(400)},
    constraints={("setup_rising", "rise_constraint"): table(1.5),
                 ("setup_rising", "fall_constraint"): table(21.5),
                 ("hold_rising", "rise_constraint"): table(-30.5),
                 ("hold_rising", "fall_constraint"): table(-50.5)},
    constraint_index={(t, k): (CSLEWS, CSLEWS) for t in ("setup_rising", "hold_rising")
                      for k in ("rise_constraint", "fall_constraint")},
    caps={"CLK": {"rise_capacitance": 0.51, "fall_capacitance": 0.52},
          "D": {"rise_capacitance": 0.61, "fall_capacitance": 0.63}},
    pulse_width={("rise_constraint", "D"): np.array([31.0, 32.0]),
                 ("rise_constraint", "!D"): np.array([33.0, 34.0]),
                 ("fall_constraint", "D"): np.array([15.0, 16.0]),
                 ("fall_constraint", "!D"): np.array([17.0, 18.0])},
    pulse_index={(k, w): CSLEWS for k in ("rise_constraint", "fall_constraint") for w in ("D", "!D")},
    # state s = 4*clk + 2*d + q draws 1000 + s pW: each value tells its state
    leakage=[{"clk": s // 4, "d": (s // 2) % 2, "q": s % 2, "power_pw": 1000.0 + s} for s in range(8)],
    output_power={"rise_power": table(0.5), "fall_power": table(0.25)},
    pin_power={"CLK": [{"states": [(1, 1), (0, 0)], "rise_power": 0.11, "fall_power": 0.12},
                       {"states": [(1, 0)], "rise_power": 0.0, "fall_power": 0.15},
                       {"states": [(0, 1)], "rise_power": 0.0, "fall_power": 0.17}],
               "D": [{"states": None, "rise_power": 0.021, "fall_power": 0.022}]})


@pytest.fixture(scope="module")
def text() -> str:
    return writer.library("small_tt_25c", ["tests/test_writer.py"], HEADER, "tt_25c", 25, 0.7,
                          [MODEL])


def test_tables_read_back_in_place(text):
    lib = parse_liberty(text)
    cell = lib.get_group("cell", CELL)
    (arc,) = cell.get_group("pin", "QN").get_groups("timing")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = arc.get_group(kind)
        assert t.get_array("index_1").ravel().tolist() == SLEWS
        assert t.get_array("index_2").ravel().tolist() == LOADS
        assert np.array_equal(t.get_array("values"), MODEL.delay[kind])
        template = lib.get_group("lu_table_template", t.args[0])
        assert str(template["variable_1"]) == "input_net_transition"
        assert str(template["variable_2"]) == "total_output_net_capacitance"
    checks = cell.get_group("pin", "D").get_groups("timing")
    assert sorted(str(t["timing_type"]) for t in checks) == ["hold_rising", "setup_rising"]
    for timing in checks:
        for kind in ("rise_constraint", "fall_constraint"):
            t = timing.get_group(kind)
            assert t.get_array("index_1").ravel().tolist() == CSLEWS
            want = MODEL.constraints[(str(timing["timing_type"]), kind)]
            assert np.array_equal(t.get_array("values"), want)
            template = lib.get_group("lu_table_template", t.args[0])
            assert str(template["variable_1"]) == "constrained_pin_transition"
            assert str(template["variable_2"]) == "related_pin_transition"
    d = cell.get_group("pin", "D")
    assert (float(d["rise_capacitance"]), float(d["fall_capacitance"])) == (0.61, 0.63)


def test_pulse_width_leakage_and_power_read_back_in_place(text):
    cell = parse_liberty(text).get_group("cell", CELL)
    for timing in cell.get_group("pin", "CLK").get_groups("timing"):
        assert str(timing["timing_type"]) == "min_pulse_width"
        when = str(timing["when"]).strip('"')
        for kind in ("rise_constraint", "fall_constraint"):
            t = timing.get_group(kind)
            assert t.get_array("index_1").ravel().tolist() == CSLEWS
            assert t.get_array("values").ravel().tolist() == MODEL.pulse_width[(kind, when)].tolist()
    # the output is the inverse of the stored value: state s has QN = !q
    got = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert got["!CLK & !D & QN"] == 1000.0
    assert got["!CLK & !D & !QN"] == 1001.0
    assert got["CLK & D & !QN"] == 1007.0
    assert len(got) == 8
    assert float(cell["cell_leakage_power"]) == 1003.5
    (power,) = cell.get_group("pin", "QN").get_groups("internal_power")
    for kind in ("rise_power", "fall_power"):
        assert np.array_equal(power.get_group(kind).get_array("values"), MODEL.output_power[kind])


def test_clock_power_is_written_under_the_when_of_its_states(text):
    cell = parse_liberty(text).get_group("cell", CELL)
    got = {}
    for group in cell.get_group("pin", "CLK").get_groups("internal_power"):
        got[str(group["when"]).strip('"')] = tuple(float(group.get_group(kind).get_array("values").ravel()[0])
                                                   for kind in ("rise_power", "fall_power"))
    assert got == {"(D & !QN) | (!D & QN)": (0.11, 0.12), "D & QN": (0.0, 0.15), "!D & !QN": (0.0, 0.17)}
    (power,) = cell.get_group("pin", "D").get_groups("internal_power")
    assert power["when"] is None
    assert float(power.get_group("rise_power").get_array("values").ravel()[0]) == 0.021


def test_grown_table_takes_its_own_template():
    grown = dict(MODEL.constraint_index)
    grown[("hold_rising", "fall_constraint")] = ([5.0, 20.0, 80.0], [5.0, 20.0, 80.0])
    values = dict(MODEL.constraints)
    values[("hold_rising", "fall_constraint")] = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0],
                                                           [7.0, 8.0, 9.5]])
    model = CellModel(**{**MODEL.__dict__, "constraint_index": grown, "constraints": values})
    lib = parse_liberty(writer.library("grown", ["t"], HEADER, "tt_25c", 25, 0.7, [model]))
    hold = [t for t in lib.get_group("cell", CELL).get_group("pin", "D").get_groups("timing")
            if str(t["timing_type"]) == "hold_rising"][0]
    fall, rise = hold.get_group("fall_constraint"), hold.get_group("rise_constraint")
    assert str(fall.args[0]) != str(rise.args[0])
    assert fall.get_array("index_2").ravel().tolist() == [5.0, 20.0, 80.0]
    assert fall.get_array("values")[2].tolist() == [7.0, 8.0, 9.5]
    template = lib.get_group("lu_table_template", fall.args[0])
    assert template.get_array("index_1").ravel().tolist() == [5.0, 20.0, 80.0]
    assert rise.get_array("index_1").ravel().tolist() == CSLEWS


def test_table_grown_on_one_axis_keeps_each_axis_its_own_index():
    index = ([5.0, 10.0, 80.0], [5.0, 80.0])
    key = ("setup_rising", "rise_constraint")
    model = changed(constraint_index={**MODEL.constraint_index, key: index},
                    constraints={**MODEL.constraints, key: np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 6.5]])})
    lib = parse_liberty(written(model))
    setup = [t for t in lib.get_group("cell", CELL).get_group("pin", "D").get_groups("timing")
             if str(t["timing_type"]) == "setup_rising"][0]
    rise = setup.get_group("rise_constraint")
    assert rise.get_array("index_1").ravel().tolist() == index[0]
    assert rise.get_array("index_2").ravel().tolist() == index[1]
    assert rise.get_array("values")[2].tolist() == [5.0, 6.5]


def test_a_table_left_out_is_not_written_and_its_group_keeps_the_other():
    gone = ("hold_rising", "fall_constraint")
    model = changed(constraints={k: v for k, v in MODEL.constraints.items() if k != gone},
                    constraint_index={k: v for k, v in MODEL.constraint_index.items() if k != gone},
                    pulse_width={k: v for k, v in MODEL.pulse_width.items() if k != ("rise_constraint", "D")},
                    pulse_index={k: v for k, v in MODEL.pulse_index.items() if k != ("rise_constraint", "D")})
    cell = parse_liberty(written(model)).get_group("cell", CELL)
    hold = [t for t in cell.get_group("pin", "D").get_groups("timing") if str(t["timing_type"]) == "hold_rising"]
    assert len(hold) == 1 and not hold[0].get_groups("fall_constraint") and hold[0].get_groups("rise_constraint")
    pulses = [t for t in cell.get_group("pin", "CLK").get_groups("timing")
              if str(t["timing_type"]) == "min_pulse_width" and str(t["when"]).strip('"') == "D"]
    assert len(pulses) == 1 and not pulses[0].get_groups("rise_constraint")


def changed(**fields) -> CellModel:
    return CellModel(**{**MODEL.__dict__, **fields})


def written(model: CellModel) -> str:
    return writer.library("small_tt_25c", ["t"], HEADER, "tt_25c", 25, 0.7, [model])


def with_entry(table: np.ndarray, value: float) -> np.ndarray:
    out = np.array(table, dtype=float)
    out[1, 0] = value
    return out


def bad_delay(value):
    return changed(delay={**MODEL.delay, "cell_fall": with_entry(MODEL.delay["cell_fall"], value)})


def bad_constraint(value):
    key = ("hold_rising", "rise_constraint")
    return changed(constraints={**MODEL.constraints, key: with_entry(MODEL.constraints[key], value)})


def bad_pulse_width(value):
    key = ("fall_constraint", "!D")
    return changed(pulse_width={**MODEL.pulse_width, key: np.array([17.0, value])})


def bad_leakage(value):
    states = [dict(state) for state in MODEL.leakage]
    states[5]["power_pw"] = value
    return changed(leakage=states)


def bad_capacitance(value):
    return changed(caps={**MODEL.caps, "D": {"rise_capacitance": 0.61, "fall_capacitance": value}})


def bad_pin_power(value):
    groups = [dict(group) for group in MODEL.pin_power["CLK"]]
    groups[2]["rise_power"] = value
    return changed(pin_power={**MODEL.pin_power, "CLK": groups})


def bad_delay_index(value):
    return changed(slews=[10.0, value])


def bad_constraint_index(value):
    key = ("setup_rising", "fall_constraint")
    return changed(constraint_index={**MODEL.constraint_index, key: ([5.0, value], [5.0, value])})


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("model, where", [
    (bad_delay, "pin QN, rising_edge cell_fall values"),
    (bad_constraint, "pin D, hold_rising rise_constraint values"),
    (bad_pulse_width, "pin CLK, min_pulse_width (!D) fall_constraint values"),
    (bad_leakage, "leakage_power (CLK & !D & !QN) value"),
    (bad_capacitance, "pin D, fall_capacitance"),
    (bad_pin_power, "pin CLK, internal_power rise_power"),
    (bad_delay_index, "delay index_1"),
    (bad_constraint_index, "setup_rising fall_constraint index_1"),
])
def test_non_finite_value_fails_naming_its_place(model, where, value):
    with pytest.raises(writer.LibertyError, match=re.escape(f"cell {CELL}, {where}")):
        written(model(value))


@pytest.mark.parametrize("key", ["slew_derate_from_library", "input_threshold_pct_rise"])
def test_non_finite_header_value_fails(key):
    with pytest.raises(writer.LibertyError, match=f"library small_tt_25c, {key}"):
        writer.library("small_tt_25c", ["t"], {**HEADER, key: math.nan}, "tt_25c", 25, 0.7, [MODEL])


def test_non_finite_area_fails():
    with pytest.raises(writer.LibertyError, match=re.escape(f"cell {CELL}, area")):
        written(changed(area=math.nan))


def test_garbled_inputs_fail():
    with pytest.raises(writer.LibertyError, match="is not a number"):
        written(bad_leakage("1000 pW"))
    with pytest.raises(writer.LibertyError, match="no leakage state"):
        written(changed(leakage=[]))
    with pytest.raises(writer.LibertyError, match=r"cell_rise: values of shape \(1, 2\)"):
        written(changed(delay={**MODEL.delay, "cell_rise": np.array([[100.0, 101.0]])}))
    with pytest.raises(writer.LibertyError, match=r"rise_constraint: values of shape \(3,\)"):
        written(changed(pulse_width={**MODEL.pulse_width,
                                     ("rise_constraint", "D"): np.array([31.0, 32.0, 33.0])}))


@pytest.mark.parametrize("value, text", [(0.99e-4, "0"), (1e-4, "0.0001"), (-0.99e-4, "0"),
                                         (1e-12, "0")])
def test_value_under_the_last_digit_writes_as_zero(value, text):
    """A leakage value under 1e-4 pW is written as 0, the value just past it keeps its digit."""
    cell = parse_liberty(written(bad_leakage(value))).get_group("cell", CELL)
    got = {str(g["when"]).strip('"'): g["value"] for g in cell.get_groups("leakage_power")}
    assert str(got["CLK & !D & !QN"]) == text


@pytest.mark.parametrize("rise, fall", [(0.71, 0.64), (0.64, 0.71)])
def test_pin_capacitance_is_the_larger_of_rise_and_fall(rise, fall):
    model = changed(caps={**MODEL.caps, "D": {"rise_capacitance": rise, "fall_capacitance": fall}})
    pin = parse_liberty(written(model)).get_group("cell", CELL).get_group("pin", "D")
    assert float(pin["capacitance"]) == 0.71
    assert (float(pin["rise_capacitance"]), float(pin["fall_capacitance"])) == (rise, fall)


# LVF SIGMA

SIGMA_SLEWS, SIGMA_LOADS, SIGMA_CSLEWS = [10.0, 20.0, 40.0], [1.44, 2.88, 5.76], [5.0, 80.0]


def sigma_table(base: float, rows: int) -> np.ndarray:
    return np.array([[base + 0.1 * a + 0.01 * b for b in range(rows if rows == 2 else 3)]
                     for a in range(rows)])


SIGMA = {**{kind: sigma_table(n + 1.0, 3) for n, kind in enumerate(
    ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))},
         **{key: sigma_table(n + 5.0, 2) for n, key in enumerate(MODEL.constraints)}}
SIGMA_INDEX = {key: ((SIGMA_SLEWS, SIGMA_LOADS) if isinstance(key, str) else (SIGMA_CSLEWS, SIGMA_CSLEWS))
               for key in SIGMA}


def test_sigma_tables_read_back_in_place():
    lib = parse_liberty(written(changed(sigma=SIGMA, sigma_index=SIGMA_INDEX)))
    cell = lib.get_group("cell", CELL)
    (arc,) = cell.get_group("pin", "QN").get_groups("timing")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = arc.get_group(f"ocv_sigma_{kind}")
        assert str(t["sigma_type"]) == "early_and_late"
        assert t.get_array("index_1").ravel().tolist() == SIGMA_SLEWS
        assert t.get_array("index_2").ravel().tolist() == SIGMA_LOADS
        assert np.allclose(t.get_array("values"), SIGMA[kind])
        template = lib.get_group("lu_table_template", t.args[0])
        assert template.get_array("index_1").ravel().tolist() == SIGMA_SLEWS
        assert str(template["variable_2"]) == "total_output_net_capacitance"
    for timing in cell.get_group("pin", "D").get_groups("timing"):
        for kind in ("rise_constraint", "fall_constraint"):
            t = timing.get_group(f"ocv_sigma_{kind}")
            assert str(t["sigma_type"]) == "early_and_late"
            assert np.allclose(t.get_array("values"), SIGMA[(str(timing["timing_type"]), kind)])
            template = lib.get_group("lu_table_template", t.args[0])
            assert str(template["variable_1"]) == "constrained_pin_transition"


def test_no_sigma_writes_no_sigma_table(text):
    assert "ocv_sigma" not in text


def test_negative_sigma_fails():
    bad = dict(SIGMA, cell_fall=-SIGMA["cell_fall"])
    with pytest.raises(writer.LibertyError, match="ocv_sigma_cell_fall"):
        written(changed(sigma=bad, sigma_index=SIGMA_INDEX))
