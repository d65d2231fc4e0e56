import json

import pytest

from udalshift import kit
from udalshift.commands import report as report_command
from udalshift.errors import CheckError
from udalshift.report import device

RUN = {"date": "2026-12-20", "commit": "abc1234", "decks": 144, "analyses": 144, "cached": 0,
       "minutes": 1.3, "jobs": 4}
SETTINGS = {"vth_vds": 0.05, "vth_step": 0.001, "icrit_na_per_square": 100.0, "length_nm": 20.0}
BOUNDS = {"bound_pct": 2.0, "bound_na": 5.0, "split_ua": 1.0}


def row(temp: float, extrapolated: bool) -> dict:
    return {"model": "nmos_lvt", "nfin": 2, "temp": temp, "extrapolated": extrapolated,
            "criterion_a": 705e-9, "vth_v": 0.2333, "table": "t.csv"}


def played(temp: float, extrapolated: bool, passed: bool = True) -> dict:
    return {"model": "nmos_lvt", "nfin": 2, "temp": temp, "extrapolated": extrapolated, "points": 4900,
            "within": 4900, "vgs": 0.505, "vds": 0.005, "direct": 7.3e-07, "error": 5.4e-10,
            "ratio": 0.108, "passed": passed}


def text(rows, tables) -> str:
    return device.report("make check", {"run": RUN, "settings": SETTINGS, "devices": rows},
                         {"run": RUN, "bounds": BOUNDS, "tables": tables})


def test_vth_and_playback_rows():
    lines = text([row(25.0, False)], [played(25.0, False)]).splitlines()
    assert "| nmos_lvt | 2 | 25 | 705.0 | 233.3 |" in lines
    assert "| nmos_lvt | 2 | 25 | 4900 | 0.505, 0.005 | 7.3e-07 | +5.4e-10 | 0.108 | PASS |" in lines


def test_above_the_range_is_marked_extrapolated_and_125_is_not():
    lines = text([row(125.0, False), row(150.0, True)],
                 [played(125.0, False), played(150.0, True)]).splitlines()
    assert "| nmos_lvt | 2 | 125 | 705.0 | 233.3 |" in lines
    assert "| nmos_lvt | 2 | 150 EXTRAPOLATED | 705.0 | 233.3 |" in lines
    assert any(line.startswith("| nmos_lvt | 2 | 150 EXTRAPOLATED | 4900 |") for line in lines)
    assert not any("125 EXTRAPOLATED" in line for line in lines)


def test_failing_table_says_so():
    assert "| 0.108 | FAIL |" in text([row(25.0, False)], [played(25.0, False, passed=False)])


@pytest.mark.parametrize("which, content", [("release", None), ("playback", None),
                                            ("playback", "{not json"), ("playback", "{}")],
                         ids=["no-release", "no-playback", "garbled", "empty"])
def test_missing_or_garbled_record_fails(monkeypatch, tmp_path, which, content):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    folder = tmp_path / "build" / "device"
    folder.mkdir(parents=True)
    records = {"release": {"run": RUN, "settings": SETTINGS, "devices": [row(25.0, False)]},
               "playback": {"run": RUN, "bounds": BOUNDS, "tables": [played(25.0, False)]}}
    for name, record in records.items():
        if name != which:
            (folder / f"{name}.json").write_text(json.dumps(record))
        elif content is not None:
            (folder / f"{name}.json").write_text(content)
    with pytest.raises(CheckError):
        report_command.report_device()
