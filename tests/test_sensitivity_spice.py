import json

import numpy as np
import pytest

from udalshift import kit
from udalshift.cell import constraint, delay, netlist

CELL = "DFFHQNx2_ASAP7_75t_L"
RECORD = kit.ROOT / "build" / "sample" / "sensitivity" / "eol_125c" / f"{CELL}.json"


@pytest.fixture(scope="module")
def record() -> dict:
    """The sensitivities that make lib measured (make test builds the library first)."""
    if not RECORD.is_file():
        pytest.fail(f"{RECORD} is missing: run make lib first")
    return json.loads(RECORD.read_text())


def moved(cfg, name: str, sign: float = 1.0):
    """The mean-shift corner, and the same with one transistor one sigma above (or below) its mean
    shift."""
    c = netlist.prepare(cfg, CELL, "eol_125c", kit.ROOT / "build" / "sample")
    shifts = {s.transistor: s.mean_v for s in c.shifts}
    one = next(s for s in c.shifts if s.transistor == name)
    where = "up" if sign > 0 else "down"
    return c, netlist.variant(c, shifts | {name: one.mean_v + sign * one.sigma_v}, f"test_{name}_{where}",
                              f"{name} one sigma {where}, for tests/test_sensitivity_spice.py")


def test_output_pull_up_slows_the_rising_output(cfg, record, local_build):
    # MM25 of the .cdl (M24 of the .sp) is the PMOS from VDD to QN. The direct deck here is the
    # energy deck of the NLDM tables, whose windows differ from the sensitivity deck's.
    names = [t["name"] for t in record["transistors"]]
    at = names.index("MM25")
    assert record["transistors"][at]["channel"] in (["QN", "VDD"], ["VDD", "QN"])
    assert record["transistors"][at]["netlist_name"] == "M24"
    slew, load = record["grid"]["slews_ps"][0], record["grid"]["loads_ff"][1]
    base, up = moved(cfg, "M24")
    direct = {f: delay.row(up, cfg, slew, [load])[f][0] - delay.row(base, cfg, slew, [load])[f][0]
              for f in ("cell_rise", "cell_fall")}
    product = {f: record["delay"][f]["up"][at][0][1] for f in ("cell_rise", "cell_fall")}

    assert direct["cell_rise"] > 0.2 and product["cell_rise"] > 0.2
    assert product["cell_rise"] == pytest.approx(direct["cell_rise"], rel=0.1)
    assert product["cell_fall"] == pytest.approx(direct["cell_fall"], rel=0.2, abs=0.05)
    assert abs(product["cell_rise"] - direct["cell_fall"]) > 0.2          # not the other edge


def test_constraint_shift_against_a_direct_search(cfg, record, local_build):
    # hold_rising rise_constraint at D slew 5 ps and CLK slew 320 ps, for the transistor with the
    # largest slope there, one sigma up and one down; the direct searches go to 0.01 ps
    table = record["constraints"]["hold_rising rise_constraint"]
    index = record["grid"]["constraint_index_ps"]["hold_rising rise_constraint"]
    slopes = np.array(table["slopes"])[:, 0, -1]
    at = int(np.argmax(np.abs(slopes)))
    name = record["transistors"][at]["netlist_name"]
    d_slew, clk_slew = index[0][0], index[1][-1]
    kind = next(k for k in constraint.KINDS if (k.timing_type, k.constraint) == ("hold_rising", "rise_constraint"))
    fine = {**cfg, "characterise": {**cfg["characterise"], "resolution_ps": 0.01}}
    start, load = table["boundary"][0][-1], min(record["grid"]["loads_ff"])
    base, up = moved(cfg, name)
    _, down = moved(cfg, name, -1.0)
    x0 = constraint.point(base, fine, kind, d_slew, clk_slew, start, 1.0, load).x
    changes = {"up": table["up"][at][0][-1], "down": table["down"][at][0][-1]}
    x_up = constraint.point(up, fine, kind, d_slew, clk_slew, start + changes["up"], 1.0, load).x
    x_down = constraint.point(down, fine, kind, d_slew, clk_slew, start + changes["down"], 1.0, load).x

    assert abs(x_up - x0) > 0.5 and abs(x_down - x0) > 0.5
    assert np.sign(changes["up"]) == np.sign(x_up - x0) == -np.sign(x_down - x0)
    assert changes["up"] == pytest.approx(x_up - x0, rel=0.2)
    assert changes["down"] == pytest.approx(x_down - x0, rel=0.2)
    assert slopes[at] == pytest.approx((x_up - x_down) / 2, rel=0.2)
