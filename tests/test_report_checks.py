import json

import pytest

from udalshift.check import CheckError
from udalshift.report import checks

RUNS = {"decks": 3, "analyses": 3, "cached": 1, "minutes": 0.5, "jobs": 2, "date": "2026-12-20", "commit": "abc1234"}
FIGURES = {
    "constraints": {"bound_ps": 2.0, "runs": RUNS, "points": [
        {"cell": "C", "corner": "tt_25c", "table": "D setup_rising rise_constraint", "at": [10.0, 160.0],
         "written": 5.0, "searched": 5.5, "error": 0.5},
        {"cell": "C", "corner": "tt_25c", "table": "D hold_rising rise_constraint", "at": [10.0, 10.0],
         "written": 1.0, "searched": -0.2, "error": -1.2}]},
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


def test_report_holds_every_check(tmp_path):
    write(tmp_path, FIGURES)
    text = checks.report(tmp_path, "sample", "test")
    assert "| C | tt_25c | D hold_rising rise_constraint | 10.00, 10.00 | -0.20 | 1.00 | -1.20 |" in text
    assert "Worst: D hold_rising rise_constraint at tt_25c, -1.20 ps." in text
    assert "| tt_25c | ff1 -> ff2 | rise | 58.66 | 58.73 | -0.12% |" in text
    assert "| tt_25c | 4 C | 4 INVx1 | 0 | 126.70 | pass |" in text


def test_worst_in_both_orders(tmp_path):
    figures = json.loads(json.dumps(FIGURES))
    figures["constraints"]["points"].reverse()
    write(tmp_path, figures)
    assert "Worst: D hold_rising rise_constraint at tt_25c, -1.20 ps." in checks.report(tmp_path, "sample", "t")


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
