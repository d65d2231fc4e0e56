import gzip
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from udalshift import kit
from udalshift.errors import CheckError
from udalshift.kit import ROOT
from udalshift.liberty import reader

CELL = "DFFHQNx2_ASAP7_75t_L"
SAMPLES = ROOT / "lib" / "samples"
SAMPLE_TT = SAMPLES / "udalshift_asap7_seq_tt_25c.lib"


def garbled_pulse_width(path: Path, sample: Path = SAMPLE_TT) -> int:
    """Write the sample to path with 1.2x3 as the first entry of its first min_pulse_width values,
    and return the number of that line."""
    lines = sample.read_text().splitlines(keepends=True)
    start = next(n for n, line in enumerate(lines) if "timing_type : min_pulse_width;" in line)
    row = next(n for n in range(start, len(lines)) if lines[n].lstrip().startswith('values ("'))
    lines[row] = re.sub(r'values \("[^,"]+', 'values ("1.2x3', lines[row])
    path.write_text("".join(lines))
    return row + 1


def edited(tmp_path, pattern: str, new: str) -> tuple[Path, int]:
    """The tt_25c sample with the first match of pattern replaced by new, and the number of the
    line where it starts."""
    text = SAMPLE_TT.read_text()
    found = re.search(pattern, text)
    assert found, pattern
    path = tmp_path / SAMPLE_TT.name
    path.write_text(text[:found.start()] + found.expand(new) + text[found.end():])
    return path, text.count("\n", 0, found.start()) + 1


# CLEAN LIBRARIES

@pytest.mark.parametrize("corner", ["tt_25c", "eol_125c"])
def test_samples_read(corner):
    library = reader.read(SAMPLES / f"udalshift_asap7_seq_{corner}.lib")
    assert library.group_name == "library"
    assert [str(c.args[0]).strip('"') for c in library.get_groups("cell")] == [CELL]


@pytest.mark.parametrize("cell", [
    "DFFHQNx2_ASAP7_75t_L",
    "DFFHQNx2_ASAP7_75t_SL",
    "DFFHQNx2_ASAP7_75t_R",
])
def test_kit_seq_liberty_reads(cfg, cell):
    library = reader.read(kit.seq_liberty_path(cfg, cell))
    assert cell in {str(c.args[0]).strip('"') for c in library.get_groups("cell")}


def test_kit_invbuf_liberty_reads(cfg):
    invbuf = cfg["kit"]["invbuf_liberty"].format(flavour_upper="LVT")
    reader.read(kit.kit_file(f"{cfg['kit']['liberty_dir']}/{invbuf}"))


def test_gzipped_copy_reads(tmp_path):
    packed = tmp_path / "sample.lib.gz"
    packed.write_bytes(gzip.compress(SAMPLE_TT.read_bytes()))
    assert reader.read(packed).get_groups("cell")


def test_statements_on_one_line_and_continued_lines_read():
    text = ('library (x) { /* two\nlines */ cell (C) { area : 1; }\n'
            '  statetable ("CLK", "IQ") { \\\n    table : "L : - : N, \\\n      H : - : H"; }\n'
            '  define (extra, cell, float);\n'
            '  t (n) { index_1 ("1, 2"); values ( \\\n    "1, 2", \\\n    "3, 4" \\\n  ); }\n}\n')
    assert reader.parse(text, "test").get_groups("cell")


# GARBLED OR MISSING

def test_garbled_pulse_width_names_its_line(tmp_path):
    path = tmp_path / "garbled.lib"
    line = garbled_pulse_width(path)
    with pytest.raises(CheckError, match=rf"garbled.lib does not parse at line {line}, '1.2x3' where "
                                         rf"values needs a finite number: 'values \(\"1.2x3, "):
        reader.read(path)


@pytest.mark.parametrize("pattern, new, message", [
    (r'index_1 \("5, 10, ', 'index_1 ("5, 1O, ', "'1O' where index_1 needs a finite number"),
    (r'index_1 \("5, 10, ', 'index_1 ("5, , ', "'' where index_1 needs a finite number"),
    (r'index_1 \("[^"]*"\)', "index_1 (5, 10x)", "'10x' where index_1 needs a finite number"),
    (r'values \("', 'values ("nan, ', "'nan' where values needs a finite number"),
    (r"(area : [\d.]+);", r"\1 capacitance : 1;", "not a Liberty statement"),
    (r"(capacitive_load_unit \(1, ff\));", r"\1 area : 1;", "not a Liberty statement"),
    (r"nom_voltage : [\d.]+;", "nom_voltage : 0.7V;", "'0.7V' where nom_voltage needs"),
    (r"cell_leakage_power : [\d.]+;", "cell_leakage_power : nan;", "'nan' where cell_leakage_power"),
    (r"value : [\d.]+;", "value : -inf;", "'-inf' where value needs"),
    (r"slew_derate_from_library : 1;", "slew_derate_from_library : inf;", "'inf' where"),
    (r"rise_capacitance : [\d.]+;", "rise_capacitance : 1e999;", "'1e999' where rise_capacitance"),
    (r"cell \(\w+\) \{", r"\g<0> {", "not a Liberty statement"),
    (r"delay_model : table_lookup;", r"\g<0> /* never closed", "a comment that is never closed"),
    (r'time_unit : "1ps";', 'time_unit : "1ps;', "not a Liberty statement"),
])
def test_garbled_line_fails_naming_it(tmp_path, pattern, new, message):
    path, line = edited(tmp_path, pattern, new)
    shown = re.escape(repr(path.read_text().split("\n")[line - 1].strip()))
    with pytest.raises(CheckError, match=rf"does not parse at line {line}, .*{re.escape(message)}.*: {shown}$"):
        reader.read(path)


@pytest.mark.parametrize("pattern, new", [(r"(area : [\d.]+);", r"\1"),
                                          (r"(capacitive_load_unit \(1, ff\));", r"\1  ")])
def test_an_attribute_without_its_semicolon_at_the_line_end_reads(tmp_path, pattern, new):
    path, _ = edited(tmp_path, pattern, new)
    assert reader.read(path).get_groups("cell")


def test_unbalanced_brace_names_the_open_group(tmp_path):
    text = SAMPLE_TT.read_text()
    head = text[:text.index("library (")].count("\n") + 1
    (tmp_path / "short.lib").write_text(text[:text.rindex("}")])
    with pytest.raises(CheckError, match=rf"line {head}, a group that is never closed: 'library \("):
        reader.read(tmp_path / "short.lib")


@pytest.mark.parametrize("text, message", [
    ("", "line 1, no library group"),
    ("/* only a comment */\n", "line 1, no library group"),
    ("library (x) { }\nlibrary (y) { }\n", "line 2, outside the library group"),
    ("library (x) {\n  area : 1;\n}\n  area : 2;\n", "line 4, outside the library group"),
    ("library (x) {\n}\n}\n", "line 3, a brace that closes no group"),
    ("library (x) {\n  values ();\n}\n", "line 2, values holds no number"),
    ("library (x) {\n  area : ;\n}\n", "line 2, not a Liberty statement"),
])
def test_library_shape_faults_fail(text, message):
    with pytest.raises(CheckError, match=message):
        reader.parse(text, "test")


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(CheckError, match="nokit.lib is missing"):
        reader.read(tmp_path / "nokit.lib")
    (tmp_path / "cut.lib.gz").write_bytes(gzip.compress(SAMPLE_TT.read_bytes())[:500])
    with pytest.raises(CheckError, match="cut.lib.gz cannot be read"):
        reader.read(tmp_path / "cut.lib.gz")


# OPENSTA ON THE SAME FILE

# OpenSTA names the garbled number in a warning and reads on (exit 0), so the reader is what stops it
def test_sta_warns_of_the_garbled_pulse_width(tmp_path):
    sta = shutil.which("sta")
    assert sta, "tool 'sta' is not on PATH"
    line = garbled_pulse_width(tmp_path / "garbled.lib")
    shutil.copy(SAMPLE_TT, tmp_path / "clean.lib")
    for name in ("garbled", "clean"):
        (tmp_path / f"{name}.tcl").write_text(f"read_liberty {name}.lib\n")
    runs = {name: subprocess.run([sta, "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=tmp_path,
                                 capture_output=True, text=True, timeout=120)
            for name in ("garbled", "clean")}
    assert f"garbled.lib line {line}, 1.2x3 is not a float." in runs["garbled"].stdout
    assert not re.search(r"warning|error", runs["clean"].stdout + runs["clean"].stderr, re.I)
