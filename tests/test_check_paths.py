import bisect
import shutil

import pytest

from test_liberty_reader import garbled_pulse_width

from udalshift.check import paths
from udalshift.errors import CheckError
from udalshift.kit import ROOT
from udalshift.liberty import reader

CASES = ROOT / "tests" / "cases"
SAMPLE_TT = ROOT / "lib" / "samples" / "udalshift_asap7_seq_tt_25c.lib"
STA_OUT = (CASES / "paths_sta.out").read_text()


def delay(error_pct: float, launch: str = "ff1") -> paths.PathDelay:
    return paths.PathDelay(launch, "ff2", "rise", 100.0 * (1 + error_pct / 100), 100.0)


# JUDGE

@pytest.mark.parametrize("error_pct, ok", [(9.99, True), (10.01, False), (-9.99, True),
                                           (-10.01, False)])
def test_bound_just_either_side(error_pct, ok):
    v = paths.verdict([delay(1.0), delay(error_pct)], 10.0)
    assert v["pass"] is ok


@pytest.mark.parametrize("errors", [[-7.0, 5.0, 1.0], [1.0, 5.0, -7.0]])
def test_worst_by_magnitude_in_either_order(errors):
    found = [delay(e, f"ff{k}") for k, e in enumerate(errors)]
    assert paths.verdict(found, 10.0)["worst"].error == pytest.approx(-0.07)


# MISSING OR GARBLED INPUTS

def test_missing_liberty_fails(cfg, tmp_path):
    with pytest.raises(CheckError, match="Liberty .* is missing"):
        paths.corner(cfg, "sample", "tt_25c", build=tmp_path)


def test_garbled_liberty_fails(cfg, tmp_path):
    (tmp_path / "sample" / "lib").mkdir(parents=True)
    shutil.copy(CASES / "paths_garbled.lib", tmp_path / "sample" / "lib" / SAMPLE_TT.name)
    with pytest.raises(CheckError, match="does not parse"):
        paths.corner(cfg, "sample", "tt_25c", build=tmp_path)


def test_garbled_pulse_width_fails(cfg, tmp_path):
    written = tmp_path / "sample" / "lib" / SAMPLE_TT.name
    written.parent.mkdir(parents=True)
    line = garbled_pulse_width(written)
    with pytest.raises(CheckError, match=f"{written} does not parse at line {line}, '1.2x3'"):
        paths.corner(cfg, "sample", "tt_25c", build=tmp_path)


def test_missing_netlist_fails(cfg, tmp_path):
    (tmp_path / "sample" / "lib").mkdir(parents=True)
    shutil.copy(SAMPLE_TT, tmp_path / "sample" / "lib" / SAMPLE_TT.name)
    with pytest.raises(CheckError, match="netlist .* is missing"):
        paths.corner(cfg, "sample", "tt_25c", build=tmp_path)


def test_missing_sta_fails(cfg, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="tool 'sta'"):
        paths.sta_paths(cfg, SAMPLE_TT, ROOT / cfg["checks"]["paths"]["design"], tmp_path)


# STA OUTPUT

def test_sta_output_read():
    figures = paths.readback(paths.sta_output(STA_OUT))
    assert figures[("ff1", "ff2", "rise")] == 58.66365
    assert figures[("ff2", "ff3", "fall")] == 105.886057


@pytest.mark.parametrize("old, new, message", [
    ("annotated 3", "Warning 624: run.tcl line 1, a warning.\nannotated 3", "sta: Warning"),
    ("path liberty ff1 ff2 fall 60.111971", "path liberty ff1 ff2 fall 60.11x", "does not read"),
    ("path sdf ff2 ff3 fall 105.886099\n", "", "no sdf figure for ff2 -> ff3 fall"),
    ("annotated 3 of 3", "annotated 2 of 3", "annotated 2 of 3"),
])
def test_sta_output_faults_fail(old, new, message):
    assert old in STA_OUT
    with pytest.raises(CheckError, match=message):
        paths.readback(paths.sta_output(STA_OUT.replace(old, new)))


# 58.663650 ps allows 0.00005 + 58.66365 * 2**-23 = 0.0000570 ps
@pytest.mark.parametrize("again, ok", [("58.663706", True), ("58.663708", False)])
def test_sdf_readback_just_either_side(again, ok):
    text = STA_OUT.replace("path sdf ff1 ff2 rise 58.663699", f"path sdf ff1 ff2 rise {again}")
    if ok:
        paths.readback(paths.sta_output(text))
    else:
        with pytest.raises(CheckError, match="from the SDF read back"):
            paths.readback(paths.sta_output(text))


# AGAINST THE TABLES

@pytest.fixture(scope="module")
def sta_tt(cfg, tmp_path_factory):
    design = ROOT / cfg["checks"]["paths"]["design"]
    return paths.sta_paths(cfg, SAMPLE_TT, design, tmp_path_factory.mktemp("sta"))


def bilinear(table, slew: float, load: float) -> float:
    slews = [float(x) for x in table.get_array("index_1").ravel()]
    loads = [float(x) for x in table.get_array("index_2").ravel()]
    values = table.get_array("values")
    i = bisect.bisect_right(slews, slew) - 1
    j = bisect.bisect_right(loads, load) - 1
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    w = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_qn_against_the_tables(cfg, sta_tt, edge):
    # QN rising is D of ff2 rising: cell_rise at the wire plus D's rise_capacitance
    cell = reader.read(SAMPLE_TT).get_groups("cell")[0]
    pins = {str(p.args[0]): p for p in cell.get_groups("pin")}
    timing = pins["QN"].get_groups("timing")[0]
    assert str(timing["related_pin"]).strip('"') == "CLK"
    table = timing.get_groups(f"cell_{edge}")[0]
    load = cfg["checks"]["paths"]["wire_ff"][0] + float(pins["D"][f"{edge}_capacitance"])
    expected = bilinear(table, cfg["checks"]["paths"]["clock_slew_ps"], load)
    assert sta_tt[("ff1", "ff2", edge)] == pytest.approx(expected, abs=0.001)
