import math
import subprocess

import numpy as np
import pytest

from udalshift import kit
from udalshift.cell.model import CellModel
from udalshift.liberty import verilog

CELL = "DFFHQNx2_ASAP7_75t_L"
SLEWS, LOADS, CSLEWS = [10.0, 20.0, 40.0], [1.44, 2.88, 5.76, 11.52, 23.04], [5.0, 20.0, 80.0]


def table(base: float, columns: int) -> np.ndarray:
    """[first index][second index] = base + 10*first + second."""
    return np.array([[base + 10 * row + column for column in range(columns)] for row in range(3)],
                    dtype=float)


MODEL = CellModel(
    name=CELL, area=0.29, clock="CLK", data="D", out="QN", slews=SLEWS, loads=LOADS,
    delay={"cell_rise": table(100, 5), "cell_fall": table(200, 5), "rise_transition": table(300, 5),
           "fall_transition": table(400, 5)},
    constraints={("setup_rising", "rise_constraint"): table(1, 3),
                 ("setup_rising", "fall_constraint"): table(41, 3),
                 ("hold_rising", "rise_constraint"): table(-30, 3),
                 ("hold_rising", "fall_constraint"): table(-70, 3)},
    constraint_index={(t, k): (CSLEWS, CSLEWS) for t in ("setup_rising", "hold_rising")
                      for k in ("rise_constraint", "fall_constraint")},
    pulse_width={("rise_constraint", "D"): np.array([30.0, 31.0, 32.0]),
                 ("rise_constraint", "!D"): np.array([34.0, 35.0, 36.0]),
                 ("fall_constraint", "D"): np.array([14.0, 15.0, 16.0]),
                 ("fall_constraint", "!D"): np.array([18.0, 19.0, 20.0])},
    pulse_index={(k, w): CSLEWS for k in ("rise_constraint", "fall_constraint") for w in ("D", "!D")})


@pytest.fixture(scope="module")
def text() -> str:
    return verilog.flop(MODEL, "tests/test_verilog.py")


def test_delays_are_the_middle_entries(text):
    # the middle entry [1][2] is 112 in cell_rise and 212 in cell_fall
    assert "(posedge CLK => (QN +: !D)) = (112.00, 212.00);" in text


def test_setup_and_hold_are_medians_over_both_tables(text):
    # The setup tables span 1 to 23 and 41 to 63, so the median of their eighteen entries is
    # (23 + 41) / 2. The hold tables give (-48 - 30) / 2 in the same way.
    assert "$setuphold(posedge CLK, D, 32.00, -39.00);" in text


def test_pulse_widths_are_medians_over_both_conditions(text):
    # the high widths run from 30 to 36 and the low ones from 14 to 20, each without its median
    assert "$width(posedge CLK, 33.00);" in text
    assert "$width(negedge CLK, 17.00);" in text


def without(*keys) -> CellModel:
    return CellModel(**{**MODEL.__dict__, "constraints": {k: v for k, v in MODEL.constraints.items()
                                                          if k not in keys}})


def test_a_table_left_out_gives_no_figure():
    # setup rise left out: the setup figure is the median of the fall table alone, 41 to 63
    assert "$setuphold(posedge CLK, D, 52.00, -39.00);" in verilog.flop(
        without(("setup_rising", "rise_constraint")), "t")
    # both setup tables left out: a hold check alone; both hold tables: a setup check alone
    text = verilog.flop(without(("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint")), "t")
    assert "$hold(posedge CLK, D, -39.00);" in text and "$setup" not in text
    text = verilog.flop(without(("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")), "t")
    assert "$setup(D, posedge CLK, 32.00);" in text and "$hold" not in text


def test_function_is_the_inverse_of_d(text):
    assert "module DFFHQNx2_ASAP7_75t_L (CLK, D, QN);" in text
    assert "always @(posedge CLK) QN <= !D;" in text


@pytest.mark.parametrize("model", [
    CellModel(**{**MODEL.__dict__, "delay": {**MODEL.delay, "cell_fall": table(math.nan, 5)}}),
    CellModel(**{**MODEL.__dict__, "constraints": {
        **MODEL.constraints, ("hold_rising", "fall_constraint"): table(math.inf, 3)}}),
    CellModel(**{**MODEL.__dict__, "pulse_width": {
        **MODEL.pulse_width, ("fall_constraint", "D"): np.array([14.0, math.nan, 16.0])}}),
])
def test_non_finite_figure_fails(model):
    with pytest.raises(verilog.VerilogError, match=f"cell {CELL}"):
        verilog.flop(model, "t")


@pytest.mark.parametrize("left_out", [(), (("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint")),
                                      (("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint"))],
                         ids=["whole", "no-setup", "no-hold"])
def test_icarus_compiles_the_module(tmp_path, left_out):
    source = tmp_path / f"{CELL}.v"
    source.write_text(verilog.flop(without(*left_out), "tests/test_verilog.py"))
    proc = subprocess.run([kit.tool("iverilog"), "-o", str(tmp_path / "a.out"), str(source)],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert proc.stdout + proc.stderr == ""
    assert (tmp_path / "a.out").is_file()
