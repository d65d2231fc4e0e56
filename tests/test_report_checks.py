import copy
import json

import pytest

from udalshift.errors import CheckError
from udalshift.report import checks

BOUND = 2.0
RUNS = {"decks": 3, "analyses": 3, "cached": 1, "minutes": 0.5, "jobs": 2, "date": "2026-12-20", "commit": "abc1234"}


def ends(written: float, passing: float, failing: float) -> dict:
    """A searched point's bracket with its error and within by the rule: the farther end, both ends
    strictly inside the bound."""
    error = max((passing - written, failing - written), key=abs)
    within = abs(passing - written) < BOUND and abs(failing - written) < BOUND
    return {"written": written, "error": error, "within": within, "passing": passing, "failing": failing}


def refined(round_: int, at: list, written: float, passing: float) -> dict:
    return {"round": round_, "at": at} | ends(written, passing, passing - 0.1)


def gate(table: str, at: list, written: float, searched: float, left_out=False, corner="tt_25c") -> dict:
    found = ends(written, searched, searched - 0.1)
    return {"cell": "C", "corner": corner, "table": table, "at": at, "written": written, "searched": searched,
            "failed": searched - 0.1, "error": found["error"], "within": found["within"], "left_out": left_out}


SETUP = {"cell": "C", "corner": "tt_25c", "table": "setup_rising rise_constraint",
         "index": [[5.0, 20.0, 80.0], [5.0, 20.0, 80.0]], "rounds": 1, "missed": [],
         "refinement": [refined(0, [10.0, 20.0], 4.0, 6.5), refined(1, [10.0, 10.0], 4.0, 4.3),
                        refined(1, [40.0, 40.0], 3.0, 2.2)]}
HOLD = {"cell": "C", "corner": "tt_25c", "table": "hold_rising rise_constraint",
        "index": [[5.0, 20.0], [5.0, 20.0]], "rounds": 0, "missed": [],
        "refinement": [refined(0, [10.0, 10.0], 1.0, 0.5)]}
PULSE = {"cell": "C", "corner": "tt_25c", "table": "min_pulse_width rise_constraint when D",
         "index": [[5.0, 20.0, 80.0]], "rounds": 3, "missed": [[[40.0], -2.5]],
         "refinement": [refined(n, [40.0], 30.0, 27.5) for n in range(4)]}

# unequal errors, the largest in magnitude negative and the left-out table's larger still
FIGURES = {
    "constraints": {"bound_ps": BOUND, "runs": RUNS, "tables": [SETUP, HOLD, PULSE], "points": [
        gate("D setup_rising rise_constraint", [8.71, 8.71], 5.0, 5.5),
        gate("D setup_rising rise_constraint", [45.95, 45.95], 6.0, 6.1),
        gate("D hold_rising rise_constraint", [8.71, 8.71], 1.0, -0.2),
        gate("D hold_rising rise_constraint", [13.2, 13.2], 0.0, 0.8),
        gate("CLK min_pulse_width rise_constraint when D", [45.95], 30.0, 27.0, left_out=True)]},
    "paths": {"bound_pct": 10.0, "runs": RUNS, "paths": [
        {"corner": "tt_25c", "path": "ff1 -> ff2", "edge": "rise", "sta_ps": 58.66, "spice_ps": 58.73,
         "error": -0.0012}]},
    "map": {"design": "sta/designs/lfsr4.v", "runs": RUNS, "corners": [
        {"corner": "tt_25c", "flops": {"C": 4}, "others": {"INVx1": 4}, "generic": 0, "slack_ps": 126.7,
         "passed": True}]},
}


def write(folder, figures):
    for check, data in figures.items():
        (folder / f"{check}.json").write_text(json.dumps(data))


def text(folder, figures=FIGURES) -> str:
    write(folder, figures)
    return checks.report(folder, "sample", "test")


def changed(*path, value=None, drop=False) -> dict:
    out = copy.deepcopy(FIGURES)
    place = out["constraints"]
    for key in path[:-1]:
        place = place[key]
    if drop:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return out


# EVERY CHECK

def test_report_holds_every_check(tmp_path):
    found = text(tmp_path)
    assert ("| C | tt_25c | D setup_rising rise_constraint | [5, 20, 80] x [5, 20, 80] | 1 | 3 | 2 of 2 | "
            "8.71, 8.71 | +0.50 | written |") in found
    assert ("| C | tt_25c | D hold_rising rise_constraint | [5, 20] x [5, 20] | 0 | 1 | 2 of 2 | 8.71, 8.71 | "
            "-1.30 | written |") in found
    assert "| tt_25c | ff1 -> ff2 | rise | 58.66 | 58.73 | -0.12% |" in found
    assert "| tt_25c | 4 C | 4 INVx1 | 0 | 126.70 | pass |" in found
    assert "Runs: 3 ngspice decks (3 analyses), 1 from the cache, 0.5 min on 2 jobs" in found


def test_rules_of_both_point_sets_are_stated(tmp_path):
    found = " ".join(text(tmp_path).split())
    for words in ("logarithmic midpoints of the first, the most curved and the last interval of each axis",
                  "two fifths of the first and of the most curved interval and three fifths of the last",
                  "off the index and off every point `make lib` searched",
                  "both ends of its search's bracket lie strictly inside 2 ps"):
        assert words in found


def test_refinement_points_with_their_rounds_and_errors(tmp_path):
    found = text(tmp_path)
    assert ("| C | tt_25c | D setup_rising rise_constraint | 0 | 10.00, 20.00 | 6.40 to 6.50 | 4.00 | +2.50 | no |"
            in found)
    assert ("| C | tt_25c | D setup_rising rise_constraint | 1 | 40.00, 40.00 | 2.10 to 2.20 | 3.00 | -0.90 | yes |"
            in found)
    assert ("| C | tt_25c | CLK min_pulse_width rise_constraint when D | 3 | 40.00 | 27.40 to 27.50 | 30.00 | "
            "-2.60 | no |") in found


def test_gate_points_with_their_brackets(tmp_path):
    found = text(tmp_path)
    assert "| C | tt_25c | D hold_rising rise_constraint | 8.71, 8.71 | -0.30 to -0.20 | 1.00 | -1.30 | yes |" in found
    assert ("| C | tt_25c | CLK min_pulse_width rise_constraint when D (left out) | 45.95 | 26.90 to 27.00 | 30.00 | "
            "-3.10 | no |") in found


def test_a_left_out_table_is_marked_and_not_judged(tmp_path):
    found = text(tmp_path)
    assert ("| C | tt_25c | CLK min_pulse_width rise_constraint when D | [5, 20, 80] | 3 | 4 | 0 of 1 | 45.95 | "
            "-3.10 | left out, missed -2.50 ps at 40.00 |") in found
    assert "Every gate point of a written table is within 2 ps." in found


def test_a_listed_table_that_grew_whole_is_marked_left_out(tmp_path):
    figures = changed("tables", 1, "missed", value=[])
    for point in figures["constraints"]["points"]:
        point["left_out"] = point["left_out"] or point["table"] == "D hold_rising rise_constraint"
    found = text(tmp_path, figures)
    assert "| [5, 20] x [5, 20] | 0 | 1 | 2 of 2 | 8.71, 8.71 | -1.30 | left out |" in found
    assert "| C | tt_25c | D hold_rising rise_constraint (left out) | 8.71, 8.71 |" in found


def test_a_missed_gate_point_fails_the_verdict(tmp_path):
    figures = changed("points", 1, value=gate("D setup_rising rise_constraint", [45.95, 45.95], 6.0, 8.05))
    found = text(tmp_path, figures)
    assert "3 of 4 gate points of written tables are within 2 ps, so the check fails." in found
    assert "| 8.71, 8.71 | +0.50 | written |" not in found and "| 1 of 2 | 45.95, 45.95 | +2.05 | written |" in found


# WORST POINT

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_both_orders(tmp_path, reverse):
    figures = copy.deepcopy(FIGURES)
    if reverse:
        figures["constraints"]["points"].reverse()
        figures["constraints"]["tables"].reverse()
    found = text(tmp_path, figures)
    assert ("The worst gate point of a written table is D hold_rising rise_constraint of C at tt_25c, at "
            "8.71, 8.71 ps, with an error of -1.30 ps (bracket -0.30 to -0.20 ps against 1.00 ps written).") in found
    # per table, -1.30 over +0.80 and +0.50 over +0.10
    assert "| 2 of 2 | 8.71, 8.71 | -1.30 | written |" in found
    assert "| 2 of 2 | 8.71, 8.71 | +0.50 | written |" in found


# THE BRACKET RULE

# bound 2 ps: an end exactly on it is outside, one 0.01 ps inside is within
@pytest.mark.parametrize("searched, within", [(2.0, False), (1.99, True), (-1.9, False), (-1.89, True)],
                         ids=["passing-end-on-bound", "inside", "failing-end-on-minus-bound", "inside-minus"])
def test_within_follows_the_whole_bracket(tmp_path, searched, within):
    point = gate("D hold_rising rise_constraint", [13.2, 13.2], 0.0, searched)
    assert point["within"] is within
    found = text(tmp_path, changed("points", 3, value=point))
    assert f"| D hold_rising rise_constraint | 13.20, 13.20 | {searched - 0.1:.2f} to {searched:.2f} | 0.00 | " \
           f"{point['error']:+.2f} | {'yes' if within else 'no'} |" in found
    with pytest.raises(CheckError, match=f"point 3 says within is {not within}"):
        text(tmp_path, changed("points", 3, value=point | {"within": not within}))


def test_error_is_the_farther_end(tmp_path):
    with pytest.raises(CheckError, match="point 2 error -1.2 is not the distance to the farther end"):
        text(tmp_path, changed("points", 2, "error", value=-1.2))
    with pytest.raises(CheckError, match="table 0 refinement point 1 error"):
        text(tmp_path, changed("tables", 0, "refinement", 1, "error", value=0.2))


def test_a_refinement_point_follows_the_bracket_rule(tmp_path):
    with pytest.raises(CheckError, match="table 1 refinement point 0 says within is False"):
        text(tmp_path, changed("tables", 1, "refinement", 0, "within", value=False))


# MISSING OR GARBLED

def test_missing_or_garbled_figures_fail(tmp_path):
    write(tmp_path, {k: v for k, v in FIGURES.items() if k != "paths"})
    with pytest.raises(CheckError, match="paths.json is missing"):
        checks.report(tmp_path, "sample", "test")
    (tmp_path / "paths.json").write_text("{")
    with pytest.raises(CheckError, match="does not parse"):
        checks.report(tmp_path, "sample", "test")
    (tmp_path / "paths.json").write_text(json.dumps({"bound_pct": 10.0, "runs": RUNS}))
    with pytest.raises(CheckError, match="lacks a figure"):
        checks.report(tmp_path, "sample", "test")


@pytest.mark.parametrize("path, message", [
    (("tables",), "constraints.json: the record lacks tables"),
    (("points", 0, "failed"), "point 0 lacks failed"),
    (("points", 4, "left_out"), "point 4 lacks left_out"),
    (("points", 1, "within"), "point 1 lacks within"),
    (("tables", 0, "refinement"), "table 0 lacks refinement"),
    (("tables", 2, "missed"), "table 2 lacks missed"),
    (("tables", 1, "rounds"), "table 1 lacks rounds"),
    (("tables", 0, "refinement", 2, "failing"), "table 0 refinement point 2 lacks failing"),
    (("tables", 0, "refinement", 0, "round"), "table 0 refinement point 0 lacks round"),
])
def test_a_missing_new_field_fails(tmp_path, path, message):
    with pytest.raises(CheckError, match=message):
        text(tmp_path, changed(*path, drop=True))


@pytest.mark.parametrize("path, value, message", [
    (("points", 0, "failed"), None, "point 0 failed is not a finite number"),
    (("points", 2, "searched"), float("nan"), "point 2 searched is not a finite number"),
    (("points", 1, "at"), [45.95],
     "point 1 at .45.95. is not a point of setup_rising rise_constraint, which has 2 axes"),
    (("points", 0, "at"), [8.71, "x"], "point 0 at is not a list of slews"),
    (("points", 3, "left_out"), 0, "point 3 left_out is not true or false"),
    (("points", 2, "table"), "D hold_rising fall_constraint", "hold_rising fall_constraint of C at tt_25c is no "
                                                            "table make lib grew"),
    (("tables", 0, "index"), [[5.0, 20.0]] * 3, "table 0 index is not one or two axes"),
    (("tables", 1, "index", 1), [5.0, None], "table 1 index axis 1 is not a list of slews"),
    (("tables", 1, "rounds"), -1, "table 1 rounds is not a whole number"),
    (("tables", 0, "refinement", 1, "round"), 2, "table 0 refinement point 1 round is not a round from 0 to 1"),
    (("tables", 0, "refinement", 0, "at"), [10.0], "table 0 refinement point 0 at is not a point of 2 slews"),
    (("tables", 2, "missed"), [[40.0, -2.5]], "table 2 missed 0 point is not a point of 1 slew:"),
    (("tables", 2, "missed"), [[[40.0], "far"]], "table 2 missed 0 is not a point and its error"),
    (("tables", 1, "table"), "setup_rising rise_constraint", "setup_rising rise_constraint is listed twice"),
])
def test_a_garbled_new_field_fails(tmp_path, path, value, message):
    with pytest.raises(CheckError, match=message):
        text(tmp_path, changed(*path, value=value))


def test_every_table_needs_its_gate_points(tmp_path):
    figures = copy.deepcopy(FIGURES)
    figures["constraints"]["points"] = [p for p in figures["constraints"]["points"] if "hold" not in p["table"]]
    with pytest.raises(CheckError, match="hold_rising rise_constraint of C at tt_25c has no gate point"):
        text(tmp_path, figures)


def test_a_table_is_written_or_left_out_whole(tmp_path):
    with pytest.raises(CheckError, match="setup_rising rise_constraint .* both written and left out"):
        text(tmp_path, changed("points", 1, "left_out", value=True))
    with pytest.raises(CheckError, match="min_pulse_width .* missed at its refinement points, but its gate "
                                         "points say written"):
        text(tmp_path, changed("points", 4, "left_out", value=False))


def test_no_written_table_fails(tmp_path):
    figures = copy.deepcopy(FIGURES)
    for point in figures["constraints"]["points"]:
        point["left_out"] = True
    with pytest.raises(CheckError, match="no gate point of a written table"):
        text(tmp_path, figures)
