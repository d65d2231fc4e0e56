from pathlib import Path

import numpy as np
import pytest

from udalshift import kit
from udalshift.cell.model import CellModel
from udalshift.errors import KitError
from udalshift.liberty import header

CELL = "DFFHQNx2_ASAP7_75t_L"
SCAN_FLOP = Path(__file__).parent / "cases" / "liberty_scan_flop.lib"

# the header the decks measure with, one line of which a test changes
HEADER = """library (small) {
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
}
"""


# what the header above reads as, and the kit's SEQ header with it
READ = {"time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1pW",
        "pulling_resistance_unit": "1kohm", "capacitive_load_unit": (1.0, "ff"),
        "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
        "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
        "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
        "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90,
        "slew_derate_from_library": 1}


def write(tmp_path, text):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_small_header_reads(tmp_path):
    assert header.read(write(tmp_path, HEADER)) == READ


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(KitError, match="missing"):
        header.read(tmp_path / "nokit.lib")


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(KitError, match="does not parse"):
        header.read(write(tmp_path, HEADER[: len(HEADER) // 2]))


@pytest.mark.parametrize("line, changed", [
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 1x;"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : nan;"),
    ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 50 50;"),
])
def test_garbled_header_line_fails_at_its_line(tmp_path, line, changed):
    number = HEADER[:HEADER.index(line)].count("\n") + 1
    with pytest.raises(KitError, match=f"small.lib does not parse at line {number}, "):
        header.read(write(tmp_path, HEADER.replace(line, changed)))


@pytest.mark.parametrize("line, changed", [
    ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 20;"),
    ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 80;"),
])
def test_other_slew_thresholds_fail(tmp_path, line, changed):
    with pytest.raises(KitError, match=changed.split()[0]):
        header.read(write(tmp_path, HEADER.replace(line, changed)))


@pytest.mark.parametrize("line, changed, key", [
    ('time_unit : "1ps";', 'time_unit : "1ns";', "time_unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";', "voltage_unit"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pf);", "capacitive_load_unit"),
])
def test_other_units_fail(tmp_path, line, changed, key):
    with pytest.raises(KitError, match=f"{key} is"):
        header.read(write(tmp_path, HEADER.replace(line, changed)))


def test_garbled_load_unit_fails(tmp_path):
    with pytest.raises(KitError, match="capacitive_load_unit"):
        header.read(write(tmp_path, HEADER.replace("capacitive_load_unit (1, ff);",
                                                   "capacitive_load_unit (one, ff);")))


def test_missing_slew_derate_fails(tmp_path):
    with pytest.raises(KitError, match="has no slew_derate_from_library"):
        header.read(write(tmp_path, HEADER.replace("  slew_derate_from_library : 1;\n", "")))


def test_kit_seq_header(cfg):
    assert header.read(kit.seq_liberty_path(cfg, CELL)) == READ


def test_kit_cell_index(cfg):
    slews, loads = header.cell_index(kit.seq_liberty_path(cfg, CELL), CELL, output="QN", clock="CLK")
    assert slews == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert loads == [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]


def test_cell_index_from_the_clock_to_the_output():
    """Pin Q and the arc from SE come first in the file, each with a cell_rise of another index."""
    assert header.cell_index(SCAN_FLOP, "SCAN", output="QN", clock="CLK") == ([5.0, 10.0, 20.0],
                                                                              [1.44, 2.88])
    assert header.cell_index(SCAN_FLOP, "SCAN", output="Q", clock="CLK") == ([1.0, 2.0], [3.0, 4.0])


@pytest.mark.parametrize("cell, output, clock, message", [
    ("nokit", "QN", "CLK", "0 cells named nokit"),
    ("SCAN", "QX", "CLK", "0 pins named QX"),
    ("SCAN", "QN", "CLKB", "0 cell_rise tables from CLKB to QN"),
    ("SCAN", "D", "CLK", "0 cell_rise tables from CLK to D"),
])
def test_cell_index_without_its_table_fails(cell, output, clock, message):
    with pytest.raises(KitError, match=message):
        header.cell_index(SCAN_FLOP, cell, output=output, clock=clock)


def test_cell_index_with_two_tables_fails(tmp_path):
    text = SCAN_FLOP.read_text().replace('related_pin : "SE";\n        timing_type : combinational;',
                                         'related_pin : "CLK";\n        timing_type : rising_edge;')
    with pytest.raises(KitError, match="2 cell_rise tables from CLK to QN"):
        header.cell_index(write(tmp_path, text), "SCAN", output="QN", clock="CLK")


# OPENING COMMENT

def model(sigma_missing=(), written_missing=()) -> CellModel:
    """The sample flop's model with every table written and carrying sigma, less those named."""
    kinds = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
             ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]
    figures = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    constraints = {k: np.zeros((2, 2)) for k in kinds if k not in written_missing}
    sigma = {k: np.ones((2, 2)) for k in figures + list(constraints) if k not in sigma_missing}
    searches = {" ".join(k): {} for k in kinds}
    searches |= {f"min_pulse_width {w} when {d}": {} for w in ("rise_constraint", "fall_constraint")
                 for d in ("D", "!D")}
    return CellModel(name="DFFHQNx2_ASAP7_75t_L", area=0.3, clock="CLK", data="D", out="QN", slews=[], loads=[],
                     delay={}, constraints=constraints, constraint_index={},
                     pulse_width={(w, d): np.zeros(2) for w in ("rise_constraint", "fall_constraint")
                                  for d in ("D", "!D")},
                     sigma=sigma, searches=searches)


def test_comment_names_the_edges_without_variation(cfg):
    lines = header.comment(cfg, "eol_125c", [model(["cell_fall", ("hold_rising", "fall_constraint")])], "a test")
    edges = [line for line in lines if line.startswith("No variation in STA")]
    assert len(edges) == 1
    assert "hold_rising ocv_sigma_fall_constraint, ocv_sigma_cell_fall." in edges[0]
    assert any("second order" in line for line in lines)


def test_comment_names_the_tables_left_out(cfg):
    # a setup table left out has no edge, so no sigma to miss either
    lines = header.comment(cfg, "eol_125c", [model([("setup_rising", "rise_constraint")],
                                                    [("setup_rising", "rise_constraint")])], "a test")
    assert "Left out of this library, each listed on signoff/pending with its error: " \
           "DFFHQNx2_ASAP7_75t_L setup_rising rise_constraint." in lines
    assert any("every delay, transition and constraint edge carries sigma" in line for line in lines)


def test_comment_says_every_edge_carries_sigma(cfg):
    lines = header.comment(cfg, "eol_125c", [model()], "a test")
    assert any("every delay, transition and constraint edge carries sigma" in line for line in lines)
    assert not any(line.startswith("Left out") for line in lines)
    assert not any("sigma" in line for line in header.comment(cfg, "tt_25c", [model()], "a test")
                   if "No LVF sigma" not in line)
