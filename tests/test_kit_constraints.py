from pathlib import Path

import numpy as np
import pytest

from test_liberty_reader import SAMPLE_TT, garbled_pulse_width

from udalshift import kit
from udalshift.check import kit_constraints as kc

KINDS = kc.KINDS
SCAN_FLOP = Path(__file__).parent / "cases" / "liberty_scan_flop.lib"


def grid(values_by_kind: dict, index=(5.0, 20.0)) -> dict:
    return {k: (list(index), list(index), np.array(v, dtype=float)) for k, v in values_by_kind.items()}


def test_ratio_worked_out():
    # 10 ps against the kit's 4 ps: error 6 over the 2 ps floor, 3; 30 against 20: 10 over 5, 2
    assert kc.Entry("t", (5, 5), 10.0, 4.0).ratio == pytest.approx(3.0)
    assert kc.Entry("t", (5, 5), 30.0, 20.0).ratio == pytest.approx(2.0)
    assert kc.Entry("t", (5, 5), -3.0, -20.0).ratio == pytest.approx(17.0 / 5.0)


def entries_with_ratios(ratios):
    """Entries against a kit value of 40 ps (bound 10 ps) with the given error ratios."""
    return [kc.Entry("t", (i, 0), 40.0 + 10.0 * r, 40.0) for i, r in enumerate(ratios)]


@pytest.mark.parametrize("middle, ok", [(0.999, True), (1.001, False)])
def test_median_just_either_side_of_the_bound(middle, ok):
    v = kc.verdict(entries_with_ratios([0.1, 0.2, middle, 5.0, 6.0]))
    assert v["median_ratio"] == pytest.approx(middle)
    assert v["pass"] is ok


@pytest.mark.parametrize("ratios", [[0.5, 4.0, 0.2], [4.0, 0.5, 0.2]])
def test_worst_entry_in_either_order(ratios):
    assert kc.verdict(entries_with_ratios(ratios))["worst"].ratio == pytest.approx(4.0)


def test_entries_pair_the_same_index():
    ours = grid({k: [[1, 2], [3, 4]] for k in KINDS})
    kit = {k: ([5.0, 10.0, 20.0], [5.0, 10.0, 20.0],
               np.array([[10, 0, 20], [0, 0, 0], [30, 0, 40]], dtype=float)) for k in KINDS}
    e = kc.entries(ours, kit)
    assert [(x.index, x.ours, x.kit) for x in e[:4]] == [
        ((5.0, 5.0), 1.0, 10.0), ((5.0, 20.0), 2.0, 20.0), ((20.0, 5.0), 3.0, 30.0), ((20.0, 20.0), 4.0, 40.0)]


def test_only_the_entries_the_kit_has_are_compared():
    # a table grown by the midpoint 226.27 between the kit's 160 and 320: its row and column there
    # have no kit entry
    middle = 226.27417
    index = [5.0, 160.0, middle, 320.0]
    values = np.arange(16, dtype=float).reshape(4, 4)
    ours = {k: (index, index, values) for k in KINDS}
    kit_index = [5.0, 160.0, 320.0]
    kit = {k: (kit_index, kit_index, 100 + np.arange(9, dtype=float).reshape(3, 3)) for k in KINDS}
    e = [x for x in kc.entries(ours, kit) if x.table == " ".join(KINDS[0])]
    assert len(e) == 9 and all(middle not in x.index for x in e)
    assert [(x.index, x.ours, x.kit) for x in e if x.index == (320.0, 160.0)] == [((320.0, 160.0), 13.0, 107.0)]


def test_index_wholly_off_the_kit_grid_fails():
    ours = grid({k: [[1, 2], [3, 4]] for k in KINDS}, index=(6.0, 15.0))
    kit = grid({k: [[1, 2], [3, 4]] for k in KINDS}, index=(5.0, 20.0))
    with pytest.raises(kc.CheckError, match="no entry lies on the kit's grid"):
        kc.entries(ours, kit)


LIB = """library (x) {
  cell (C) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("1, 2", "3, 4"); }
        fall_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("5, 6", "7, 8"); }
      }
      %s
    }
  }
}
"""
HOLD = """timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("-1, -2", "-3, -4"); }
        fall_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("9, 10", "11, 12"); }
      }"""


def test_tables_read_from_liberty():
    t = kc.tables(LIB % HOLD, "C", "test")
    assert t[("hold_rising", "rise_constraint")][2].tolist() == [[-1, -2], [-3, -4]]
    assert t[("setup_rising", "fall_constraint")][0] == [5.0, 20.0]


def test_missing_table_fails():
    with pytest.raises(kc.CheckError, match="no hold_rising rise_constraint, hold_rising fall_constraint"):
        kc.tables(LIB % "", "C", "test")


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(kc.CheckError, match="does not parse"):
        kc.tables("library (x) { cell (C) {", "C", "test")
    with pytest.raises(kc.CheckError, match="0 cells named nokit"):
        kc.tables(LIB % HOLD, "nokit", "test")
    (tmp_path / "kit.lib").write_text(LIB % HOLD)
    with pytest.raises(kc.CheckError, match="missing"):
        kc.run(tmp_path / "built.lib", tmp_path / "kit.lib", "C")


def test_only_d_against_clk_is_taken():
    """SE's checks and D's checks against SE come first in the file, with values above 100."""
    t = kc.tables(SCAN_FLOP.read_text(), "SCAN", "scan")
    assert t[("setup_rising", "rise_constraint")][2].tolist() == [[1, 2], [3, 4]]
    assert t[("setup_rising", "fall_constraint")][2].tolist() == [[5, 6], [7, 8]]
    assert t[("hold_rising", "rise_constraint")][2].tolist() == [[-1, -2], [-3, -4]]
    assert t[("hold_rising", "fall_constraint")][2].tolist() == [[9, 10], [11, 12]]


def written(tmp_path, name: str, text: str) -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def test_run_against_a_scan_flop(tmp_path):
    built = written(tmp_path, "built.lib", (LIB % HOLD).replace("cell (C)", "cell (SCAN)"))
    v = kc.run(built, SCAN_FLOP, "SCAN")
    assert (v["pass"], v["median_ratio"], v["entries"], v["within"]) == (True, 0.0, 16, 16)
    v = kc.run(SCAN_FLOP, built, "SCAN")
    assert (v["pass"], v["median_ratio"], v["entries"]) == (True, 0.0, 16)


def test_tables_against_another_pin_are_not_enough(tmp_path):
    """D's hold against SE stays, its hold against CLK is taken out."""
    text = SCAN_FLOP.read_text()
    start = text.index('related_pin : "CLK";\n        timing_type : hold_rising;\n        rise_constraint (t) '
                       '{ index_1 ("5, 20"); index_2 ("5, 20"); values ("-1')
    text = text[:start] + text[start:].replace("timing_type : hold_rising;", "timing_type : skew_rising;", 1)
    kit = written(tmp_path, "kit.lib", text)
    with pytest.raises(kc.CheckError, match="kit.lib: SCAN has no hold_rising rise_constraint, "
                                            "hold_rising fall_constraint on D against CLK"):
        kc.tables(kit.read_text(), "SCAN", str(kit))


@pytest.mark.parametrize("side", ["built", "kit"])
def test_table_missing_on_either_side_fails(tmp_path, side):
    whole = written(tmp_path, "whole.lib", LIB % HOLD)
    short = written(tmp_path, f"{side}.lib", LIB % "")
    built, kit = (short, whole) if side == "built" else (whole, short)
    with pytest.raises(kc.CheckError, match=f"{side}.lib: C has no hold_rising rise_constraint"):
        kc.run(built, kit, "C")


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_entries_without_a_table_fail(side):
    whole = grid({k: [[1, 2], [3, 4]] for k in KINDS})
    short = grid({k: [[1, 2], [3, 4]] for k in KINDS if k != ("hold_rising", "fall_constraint")})
    ours, kit = (short, whole) if side == "ours" else (whole, short)
    with pytest.raises(kc.CheckError, match="hold_rising fall_constraint: no table"):
        kc.entries(ours, kit)


def test_nothing_to_compare_fails(tmp_path):
    with pytest.raises(kc.CheckError, match="no entries to compare"):
        kc.verdict([])
    kit = written(tmp_path, "kit.lib", LIB % HOLD)
    other_cell = written(tmp_path, "other.lib", (LIB % HOLD).replace("cell (C)", "cell (B)"))
    with pytest.raises(kc.CheckError, match="other.lib has 0 cells named C"):
        kc.run(other_cell, kit, "C")
    no_checks = written(tmp_path, "no_checks.lib", "library (x) {\n  cell (C) {\n    pin (D) { }\n  }\n}\n")
    with pytest.raises(kc.CheckError, match="no_checks.lib: C has no setup_rising rise_constraint"):
        kc.run(no_checks, kit, "C")
    with pytest.raises(kc.CheckError, match="no_checks.lib: C has no setup_rising rise_constraint"):
        kc.run(kit, no_checks, "C")


@pytest.mark.parametrize("values, message", [
    ('values ("-1, -2", "-3")', "do not read"),
    ('values ("-1, -2")', "do not fit the index"),
])
def test_garbled_table_fails(values, message):
    text = LIB % HOLD.replace('values ("-1, -2", "-3, -4")', values)
    with pytest.raises(kc.CheckError, match=f"C D hold_rising rise_constraint: .*{message}"):
        kc.tables(text, "C", "test")


@pytest.mark.parametrize("entry", ["nan", "inf", "-4x"])
def test_entry_not_a_number_fails_at_its_line(entry):
    text = LIB % HOLD.replace('values ("-1, -2", "-3, -4")', f'values ("-1, -2", "-3, {entry}")')
    with pytest.raises(kc.CheckError, match=f"test does not parse at line 13, '{entry}' where values"):
        kc.tables(text, "C", "test")


def test_garbled_pulse_width_fails_the_read(cfg, tmp_path):
    """The check compares setup and hold only, and still refuses a garbled min_pulse_width entry."""
    kit_seq = kit.seq_liberty_path(cfg, "DFFHQNx2_ASAP7_75t_L")
    assert kc.run(SAMPLE_TT, kit_seq, "DFFHQNx2_ASAP7_75t_L")["entries"] > 0
    built = tmp_path / SAMPLE_TT.name
    line = garbled_pulse_width(built)
    with pytest.raises(kc.CheckError, match=f"{built} does not parse at line {line}, '1.2x3' where values"):
        kc.run(built, kit_seq, "DFFHQNx2_ASAP7_75t_L")
