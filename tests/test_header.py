"""The library header and cell index read from the kit's SEQ Liberty."""

import pytest

from udalshift import kit
from udalshift.liberty import header

CELL = "DFFHQNx2_ASAP7_75t_L"

# A header with what the project's decks measure with; a test changes one line of it.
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


def write(tmp_path, text):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_small_header_reads(tmp_path):
    assert header.read(write(tmp_path, HEADER))["slew_upper_threshold_pct_fall"] == 90


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        header.read(tmp_path / "nokit.lib")


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(kit.KitError, match="does not parse"):
        header.read(write(tmp_path, HEADER[: len(HEADER) // 2]))


@pytest.mark.parametrize("line, changed", [
    ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 20;"),
    ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 80;"),
])
def test_other_slew_thresholds_fail(tmp_path, line, changed):
    with pytest.raises(kit.KitError, match=changed.split()[0]):
        header.read(write(tmp_path, HEADER.replace(line, changed)))


def test_kit_seq_header(cfg):
    h = header.read(kit.seq_liberty_path(cfg, CELL))
    assert h["time_unit"] == "1ps"
    assert h["capacitive_load_unit"] == (1.0, "ff")
    for edge in ("rise", "fall"):
        assert h[f"input_threshold_pct_{edge}"] == h[f"output_threshold_pct_{edge}"] == 50
    assert h["slew_lower_threshold_pct_rise"] == h["slew_lower_threshold_pct_fall"] == 10
    assert h["slew_upper_threshold_pct_rise"] == h["slew_upper_threshold_pct_fall"] == 90
    assert h["slew_derate_from_library"] == 1


def test_kit_cell_index(cfg):
    slews, loads = header.cell_index(kit.seq_liberty_path(cfg, CELL), CELL)
    assert slews == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert loads == [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]
