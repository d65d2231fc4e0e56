import copy
import re
import shutil
from pathlib import Path

import pytest

from test_liberty_reader import garbled_pulse_width

from udalshift.check import map as check_map
from udalshift.errors import CheckError
from udalshift.kit import ROOT

CELL = "DFFHQNx2_ASAP7_75t_L"
CASES = ROOT / "tests" / "cases"
SAMPLES = ROOT / "lib" / "samples"
CORNERS = ["tt_25c", "eol_125c"]
FLOPS = {CELL}
KIT = {"INVx1_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_L"}
PERIOD_PS = 200.0


@pytest.fixture(scope="module")
def libraries(cfg):
    return check_map.kit_libraries(cfg, CELL)


@pytest.fixture
def sample_build(tmp_path):
    """A build folder holding the committed sample Liberty, so that nothing is characterised."""
    lib = tmp_path / "sample" / "lib"
    lib.mkdir(parents=True)
    for corner in CORNERS:
        shutil.copy(SAMPLES / f"udalshift_asap7_seq_{corner}.lib", lib)
    return tmp_path


def liberty(corner="tt_25c"):
    return SAMPLES / f"udalshift_asap7_seq_{corner}.lib"


# SAMPLE FLOP

@pytest.mark.parametrize("corner", CORNERS)
def test_sample_maps_the_lfsr(cfg, sample_build, corner):
    result = check_map.corner(cfg, "sample", corner, build=sample_build)
    assert result["pass"], result["reasons"]
    assert result["flop_cells"] == {CELL: 4} and result["rtl_flops"] == 4
    assert result["generic"] == {} and result["other"] == {}
    assert result["sta_complaints"] == []
    assert isinstance(result["slack_ps"], float)
    assert (sample_build / "sample" / "map" / corner / "lfsr4_mapped.v").is_file()


# INVERTER BESIDE A FLOP

def test_toggle_maps_with_invbuf(libraries, tmp_path):
    result = check_map.run(CASES / "map_toggle.v", liberty(), libraries, tmp_path, PERIOD_PS)
    assert result["pass"], result["reasons"]
    assert result["flop_cells"] == {CELL: 1}
    assert any(cell.startswith("INV") for cell in result["kit_cells"])


def test_toggle_without_invbuf_fails(libraries, tmp_path):
    # yosys-abc crashes in &nf when its library has no inverter (signal 11, so return code 139)
    with pytest.raises(CheckError, match="ABC: execution of script .* failed: return code 139"):
        check_map.synthesise(CASES / "map_toggle.v", liberty(), [libraries["SIMPLE"]], tmp_path)


# ABC THROUGH THE WRAPPER

def test_written_script_starts_abc_only_through_the_wrapper(libraries, tmp_path):
    script = check_map.write_scripts(ROOT / "sta" / "designs" / "lfsr4.v", "lfsr4", liberty(),
                                     list(libraries.values()), tmp_path / "lfsr4_mapped.v", tmp_path)
    text = script.read_text()
    assert check_map.abc_outside_wrapper(text, check_map.ABC_WRAPPER) == []
    calls = [line for line in text.splitlines() if line.startswith("abc ")]
    assert len(calls) == 1 and f'-exe "{check_map.ABC_WRAPPER}"' in calls[0]
    assert re.search(r"^synth -top lfsr4 -noabc$", text, re.M)


def test_sample_run_used_no_reused_abc(cfg, sample_build):
    # In its reused mode Yosys 0.69 ends each ABC script with an echo of YOSYS_ABC_DONE, which the
    # log shows; through the wrapper there is none.
    check_map.corner(cfg, "sample", "tt_25c", build=sample_build)
    log = (sample_build / "sample" / "map" / "tt_25c" / "yosys.log").read_text()
    assert "Executing ABC pass" in log and "YOSYS_ABC_DONE" not in log


WRAPPER = Path("/project/sta/abc_wrapper.sh")


@pytest.mark.parametrize("script, outside", [
    ("synth -top t -noabc\nabc -exe /project/sta/abc_wrapper.sh -liberty a.lib\n", []),
    ('abc -exe "/project/sta/abc_wrapper.sh" -liberty a.lib', []),
    ("synth -top t\n", ["synth -top t"]),
    ("synth -top t -noabc -abc9\n", ["synth -top t -noabc -abc9"]),
    ("abc -liberty a.lib\n", ["abc -liberty a.lib"]),
    ("abc -exe yosys-abc -liberty a.lib\n", ["abc -exe yosys-abc -liberty a.lib"]),
    ("abc -liberty a.lib -exe\n", ["abc -liberty a.lib -exe"]),
    ("abc -exe /project/sta/abc_wrapper.sh -exe yosys-abc\n",
     ["abc -exe /project/sta/abc_wrapper.sh -exe yosys-abc"]),
    ("abc9 -lut 4\n", ["abc9 -lut 4"]),
    ("opt; abc -fast; opt_clean\n", ["abc -fast"]),
    ("# abc -liberty a.lib\nopt # abc\n", []),
], ids=["wrapped", "quoted", "synth", "synth-abc9", "bare", "yosys-abc", "exe-last", "exe-twice",
        "abc9", "one-line", "comments"])
def test_abc_outside_the_wrapper_is_found(script, outside):
    assert check_map.abc_outside_wrapper(script, WRAPPER) == outside


def test_garbled_script_line_fails():
    with pytest.raises(CheckError, match="does not parse"):
        check_map.abc_outside_wrapper('read_verilog "lfsr4.v\n', WRAPPER)


def test_template_with_a_bare_abc_fails(libraries, tmp_path, monkeypatch):
    scripts = tmp_path / "sta"
    scripts.mkdir()
    shutil.copy(ROOT / "sta" / "map.abc", scripts)
    text = (ROOT / "sta" / "map.ys").read_text().replace('abc -exe "@abc_exe@" ', "abc ")
    (scripts / "map.ys").write_text(text)
    monkeypatch.setattr(check_map, "SCRIPTS", scripts)
    with pytest.raises(CheckError, match="starts ABC outside"):
        check_map.write_scripts(ROOT / "sta" / "designs" / "lfsr4.v", "lfsr4", liberty(),
                                list(libraries.values()), tmp_path / "out.v", tmp_path)
    assert not (tmp_path / "map.ys").exists()


def test_missing_wrapper_or_yosys_abc_fails(libraries, tmp_path, monkeypatch):
    args = (ROOT / "sta" / "designs" / "lfsr4.v", "lfsr4", liberty(), list(libraries.values()),
            tmp_path / "out.v", tmp_path)
    not_executable = tmp_path / "abc_wrapper.sh"
    not_executable.write_text("#!/bin/sh\nexec yosys-abc \"$@\"\n")
    for wrapper in (tmp_path / "nokit.sh", not_executable):
        monkeypatch.setattr(check_map, "ABC_WRAPPER", wrapper)
        with pytest.raises(CheckError, match="missing or not executable"):
            check_map.write_scripts(*args)
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="'yosys-abc' is not on PATH"):
        check_map.write_scripts(*args)


# MISSING OR GARBLED INPUTS

def test_missing_or_garbled_written_liberty_fails(libraries, tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        check_map.run(ROOT / "sta" / "designs" / "lfsr4.v", tmp_path / "nokit.lib", libraries, tmp_path,
                      PERIOD_PS)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(liberty().read_text()[:4000])
    with pytest.raises(CheckError, match="does not parse"):
        check_map.run(ROOT / "sta" / "designs" / "lfsr4.v", garbled, libraries, tmp_path, PERIOD_PS)


def test_garbled_pulse_width_fails_before_yosys(cfg, sample_build):
    written = sample_build / "sample" / "lib" / "udalshift_asap7_seq_tt_25c.lib"
    line = garbled_pulse_width(written)
    with pytest.raises(CheckError, match=f"{written} does not parse at line {line}, '1.2x3'"):
        check_map.corner(cfg, "sample", "tt_25c", build=sample_build)
    assert not (sample_build / "sample" / "map" / "tt_25c" / "yosys.log").exists()


def test_missing_written_liberty_of_a_corner_fails(cfg, tmp_path):
    with pytest.raises(CheckError, match="udalshift_asap7_seq_tt_25c.lib is missing"):
        check_map.corner(cfg, "sample", "tt_25c", build=tmp_path)


def test_missing_design_fails(cfg, sample_build):
    other = copy.deepcopy(cfg)
    other["checks"]["map"]["design"] = "sta/designs/nokit.v"
    with pytest.raises(CheckError, match="nokit.v is missing"):
        check_map.corner(other, "sample", "tt_25c", build=sample_build)


def test_garbled_stat_fails():
    with pytest.raises(CheckError, match="not a Yosys stat -json report"):
        check_map.stat_counts((CASES / "map_garbled_stat.json").read_text(), "map_garbled_stat.json")
    text = (CASES / "map_not_left.json").read_text().replace('"$_NOT_": 1', '"$_NOT_": 2')
    with pytest.raises(CheckError, match="add to 10, num_cells is 9"):
        check_map.stat_counts(text, "test")


def test_garbled_sta_report_fails():
    with pytest.raises(CheckError, match="0 slack lines"):
        check_map.sta_report((CASES / "map_garbled_sta.out").read_text(), "map_garbled_sta.out")
    text = (CASES / "map_sta.out").read_text().replace(" time 1ps", "")
    with pytest.raises(CheckError, match="0 time units"):
        check_map.sta_report(text, "test")


def test_sta_report_read_and_a_warning_fails():
    text = (CASES / "map_sta.out").read_text()
    report = check_map.sta_report(text, "test")
    assert report["slack_ps"] == pytest.approx(114.427) and report["met"] and report["pass"]
    assert (report["startpoint"], report["endpoint"]) == ("_13_", "_10_")
    warned = check_map.sta_report("Warning 198: mapped.v line 14, module nokit not found.\n" + text, "test")
    assert not warned["pass"] and warned["sta_complaints"][0].startswith("Warning 198")
    in_ns = check_map.sta_report(text.replace(" time 1ps", " time 1ns"), "test")
    assert in_ns["slack_ps"] == pytest.approx(114427.0)


def test_tool_missing_or_hung_fails(libraries, tmp_path, monkeypatch):
    design = ROOT / "sta" / "designs" / "lfsr4.v"
    monkeypatch.setattr(check_map, "TIMEOUT_S", 0.01)
    with pytest.raises(CheckError, match="did not finish within 0.01 s"):
        check_map.synthesise(design, liberty(), list(libraries.values()), tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="'yosys' is not on PATH"):
        check_map.synthesise(design, liberty(), list(libraries.values()), tmp_path)


# COUNTING

def counts(case):
    return check_map.stat_counts((CASES / case).read_text(), case)


def test_flop_of_another_type_fails():
    verdict = check_map.judge(counts("map_other_flop.json"), 4, FLOPS, KIT)
    assert not verdict["pass"]
    assert verdict["other"] == {"DFFHQNx1_ASAP7_75t_L": 1}
    assert "3 written flops in the mapped design, the RTL has 4" in verdict["reasons"]


def test_generic_not_left_fails():
    verdict = check_map.judge(counts("map_not_left.json"), 4, FLOPS, KIT)
    assert not verdict["pass"]
    assert verdict["reasons"] == ["generic cells left: 1 $_NOT_"]


@pytest.mark.parametrize("rtl_flops, ok", [(3, False), (4, True), (5, False)])
def test_flop_count_either_side(rtl_flops, ok):
    mapped = {CELL: 4, "INVx1_ASAP7_75t_L": 4, "XOR2xp5_ASAP7_75t_L": 1}
    assert check_map.judge(mapped, rtl_flops, FLOPS, KIT)["pass"] is ok


def test_rtl_without_flops_fails():
    with pytest.raises(CheckError, match="no flop after synth"):
        check_map.rtl_flops({"$_XOR_": 1}, "test")
    assert check_map.rtl_flops({"$_DFF_P_": 3, "$_SDFFE_PP0P_": 1, "$_XOR_": 1}, "test") == 4


def test_a_garbled_kit_liberty_fails_naming_its_line(tmp_path, cfg):
    import gzip
    from udalshift import kit
    invbuf = cfg["kit"]["invbuf_liberty"].format(flavour_upper="LVT")
    with gzip.open(kit.kit_file(f"{cfg['kit']['liberty_dir']}/{invbuf}"), "rt") as f:
        text = f.read()
    start = text.index("values (", text.index("cell ("))
    garbled = text[:start] + text[start:].replace('"', '"1.2x3, ', 1)
    (tmp_path / "invbuf.lib.gz").write_bytes(gzip.compress(garbled.encode()))
    with pytest.raises(CheckError, match="'1.2x3' where values needs a finite number"):
        check_map.kit_cells([tmp_path / "invbuf.lib.gz"])
