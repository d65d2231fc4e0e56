"""The Liberty writer: a tiny cell whose table entries all differ, read back by liberty-parser and
by OpenSTA."""

import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from udalshift import kit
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
    constraint_index={(t, k): CSLEWS for t in ("setup_rising", "hold_rising")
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
    pin_power={"CLK": {"rise_power": 0.11, "fall_power": 0.12},
               "D": {"rise_power": 0.021, "fall_power": 0.022}})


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


def test_opensta_reads_without_warning(text, tmp_path):
    (tmp_path / "small.lib").write_text(text)
    (tmp_path / "read.tcl").write_text(f"read_liberty {tmp_path / 'small.lib'}\n"
                                       f"report_lib_cell small_tt_25c/{CELL}\n")
    proc = subprocess.run([kit.tool("sta"), "-no_init", "-exit", str(tmp_path / "read.tcl")],
                          capture_output=True, text=True, timeout=60)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert f"Cell {CELL}" in out


def test_grown_table_takes_its_own_template():
    grown = dict(MODEL.constraint_index)
    grown[("hold_rising", "fall_constraint")] = [5.0, 20.0, 80.0]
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
