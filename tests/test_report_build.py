import json

import numpy as np
import pytest

from udalshift.cell.model import CellModel
from udalshift.cell.netlist import Shift
from udalshift.errors import KitError
from udalshift.report import build

CFG = {"shift": {"nmos": {"not_per_cm2": 5.0e11, "eta_ref_mv": 4.0},
                 "pmos": {"not_per_cm2": 4.0e11, "eta_ref_mv": 3.0}, "ref_nfin": 1, "ref_l_nm": 20.0,
                 "area_power": 1.0}}
RUN = {"date": "2026-12-20", "commit": "abc1234", "decks": 12, "analyses": 14, "cached": 3,
       "minutes": 0.5, "jobs": 2}


def model(shifts=()) -> CellModel:
    # unequal entries, the least and the greatest in other places in each table
    delay = np.array([[3.0, 1.0], [9.0, 4.0]])
    return CellModel(
        name="CELL", area=1.0, clock="CLK", data="D", out="QN", slews=[5.0, 10.0], loads=[1.0, 2.0],
        delay={"cell_rise": delay, "cell_fall": -delay},
        constraints={("setup_rising", "rise_constraint"): np.array([[-2.5, 7.25], [0.0, 1.0]])},
        constraint_index={},
        pulse_width={("rise_constraint", "D"): np.array([31.0, 30.0])},
        leakage=[{"power_pw": 900.0}, {"power_pw": 700.0}, {"power_pw": 1100.0}],
        output_power={"rise_power": np.array([[0.5, 0.25]])}, shifts=list(shifts))


def table_rows(text: str) -> dict:
    out = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] == "tt_25c":
            out[cells[2]] = (cells[3], cells[4])
    return out


def test_least_and_greatest_of_each_table():
    rows = table_rows(build.report(CFG, "sample", "make lib", {"tt_25c": [model()]}, [RUN]))
    assert rows["cell_rise (ps)"] == ("1.00", "9.00")
    assert rows["cell_fall (ps)"] == ("-9.00", "-1.00")
    assert rows["setup_rising rise_constraint (ps)"] == ("-2.50", "7.25")
    assert rows["min_pulse_width rise_constraint when D (ps)"] == ("30.00", "31.00")
    assert rows["rise_power (fJ)"] == ("0.25", "0.50")
    assert rows["leakage per state (pW)"] == ("700", "1100")


def test_shift_rows_and_runs():
    shift = Shift("M3", "nmos_lvt", 2, ("M3", "M4"), 14.1, 0.002, 0.0282, 0.01062)
    text = build.report(CFG, "sample", "make lib", {"eol_125c": [model([shift])]},
                        [RUN, dict(RUN, decks=0, analyses=0, cached=15, commit="def5678")])
    assert "| M3 | nmos_lvt | 2 | M3 M4 | 14.10 | 2.000 | 28.20 | 10.62 |" in text
    assert "| 2026-12-20 | abc1234 | 12 | 14 | 3 | 0.5 | 2 |" in text
    assert "| 2026-12-20 | def5678 | 0 | 0 | 15 | 0.5 | 2 |" in text


def refinement(*rounds) -> list:
    return [{"round": r, "at": [7.07, 7.07], "written": 1.0, "passing": 1.5, "failing": 1.4, "error": 0.5,
             "within": True} for r in rounds]


def test_runs_a_point_per_table_with_its_grown_index():
    m = model()
    m.searches = {
        "setup_rising rise_constraint": {"index": [[5.0, 20.0], [5.0, 10.0, 20.0]], "rounds": 1,
                                         "runs": [4, 9, 5, 6, 3, 3], "missed": [], "refinement": refinement(0, 0, 1),
                                         "searched": []},
        "min_pulse_width rise_constraint when D": {"index": [[5.0, 20.0]], "rounds": 3, "runs": [8, 6],
                                                    "missed": [[[7.0], -2.5]], "refinement": refinement(0, 1, 2, 3),
                                                    "searched": []}}
    text = build.report(CFG, "sample", "make lib", {"tt_25c": [m]}, [RUN])
    assert ("| tt_25c | CELL | setup_rising rise_constraint | [5, 20] x [5, 10, 20] | 1 | 3 | 6 | 5.00 | 9 |"
            in text)
    assert ("| tt_25c | CELL | min_pulse_width rise_constraint when D (left out: -2.50 ps at (7.0,)) | "
            "[5, 20] | 3 | 4 | 2 | 7.00 | 8 |" in text)
    assert "All searched points: 8, 5.50 runs a point on average, 9 at most." in text
    assert "the logarithmic midpoints of the first, the most curved and the last interval of each axis" in text


def test_a_listed_table_that_grew_whole_is_marked_left_out():
    m = model()
    m.searches = {
        "setup_rising rise_constraint": {"index": [[5.0, 20.0], [5.0, 20.0]], "rounds": 0, "runs": [4, 5, 6, 3],
                                         "missed": [], "refinement": refinement(0), "searched": []},
        "hold_rising fall_constraint": {"index": [[5.0, 20.0], [5.0, 20.0]], "rounds": 0, "runs": [5, 5, 5, 5],
                                        "missed": [], "refinement": refinement(0), "searched": []},
        "min_pulse_width rise_constraint when D": {"index": [[5.0, 20.0]], "rounds": 0, "runs": [8, 6],
                                                    "missed": [], "refinement": refinement(0), "searched": []},
        "min_pulse_width fall_constraint when !D": {"index": [[5.0, 20.0]], "rounds": 0, "runs": [7, 7],
                                                     "missed": [], "refinement": refinement(0), "searched": []}}
    text = build.report(CFG, "sample", "make lib", {"tt_25c": [m]}, [RUN])
    assert "| tt_25c | CELL | setup_rising rise_constraint | [5, 20] x [5, 20] | 0 | 1 | 4 |" in text
    assert "| tt_25c | CELL | hold_rising fall_constraint (left out) | [5, 20] x [5, 20] | 0 | 1 | 4 |" in text
    assert "| tt_25c | CELL | min_pulse_width rise_constraint when D | [5, 20] | 0 | 1 | 2 |" in text
    assert "| tt_25c | CELL | min_pulse_width fall_constraint when !D (left out) | [5, 20] | 0 | 1 | 2 |" in text


def test_runs_are_read_back_and_a_missing_record_is_none(tmp_path):
    assert build.runs(tmp_path / "run.json") == []
    (tmp_path / "run.json").write_text(json.dumps({"runs": [RUN]}))
    assert build.runs(tmp_path / "run.json") == [RUN]


@pytest.mark.parametrize("text", ['{"runs": [{"decks": 3}]}', '{"decks": 3}', "[1, 2]", "{not json"],
                         ids=["short-run", "old-form", "list", "garbled"])
def test_garbled_record_of_runs_fails(tmp_path, text):
    (tmp_path / "run.json").write_text(text)
    with pytest.raises(KitError, match="not a record of runs"):
        build.runs(tmp_path / "run.json")
