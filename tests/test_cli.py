import copy

import pytest

from udalshift import cli, config, kit, pending, spice
from udalshift.commands import lib
from udalshift.errors import KitError


@pytest.fixture
def no_decks(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(spice, "run", refuse)


def test_lib_help_names_scopes_outputs_and_environment(capsys):
    with pytest.raises(SystemExit):
        cli.main(["lib", "--help"])
    out = capsys.readouterr().out
    assert "sample: DFFHQNx2_ASAP7_75t_L at tt_25c, eol_125c" in out
    for word in ("lib/udalshift_asap7_seq_CORNER.lib", "verilog/CORNER/CELL.v", "run.json",
                 "PDK_ROOT", "FLOW_HOME", "UDALSHIFT_JOBS"):
        assert word in out


def test_unknown_scope_is_named(capsys, no_decks):
    assert cli.main(["lib", "--scope", "nokit"]) == 1
    assert "udalshift: scope nokit is not in the configuration" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", ["abc", "0"])
def test_garbled_job_count_stops_before_any_deck(monkeypatch, capsys, no_decks, jobs):
    monkeypatch.setenv("UDALSHIFT_JOBS", jobs)
    assert cli.main(["lib"]) == 1
    assert "UDALSHIFT_JOBS" in capsys.readouterr().err


def test_garbled_kit_header_stops_before_any_deck(monkeypatch, capsys, tmp_path, cfg, no_decks):
    garbled = kit.seq_liberty_path(cfg, "DFFHQNx2_ASAP7_75t_L").read_text()
    garbled = garbled.replace('time_unit : "1ps"', 'time_unit : "1ns"', 1)
    (tmp_path / "seq.lib").write_text(garbled)
    monkeypatch.setattr(kit, "seq_liberty_path", lambda cfg, cell: tmp_path / "seq.lib")
    assert cli.main(["lib"]) == 1
    assert "time_unit" in capsys.readouterr().err


def test_kit_constraints_on_a_scope_without_cells_fails(monkeypatch, capsys, cfg):
    empty = copy.deepcopy(cfg)
    empty["scopes"]["sample"]["cells"] = []
    monkeypatch.setattr(config, "load_config", lambda *args: empty)
    assert cli.main(["check", "kit-constraints"]) == 1
    assert "no cells" in capsys.readouterr().err


def test_configuration_is_checked_as_it_loads(tmp_path):
    text = kit.CONFIG.read_text()
    assert "shifted = false" in text
    (tmp_path / "bad.toml").write_text(text.replace("shifted = false", 'shifted = "false"', 1))
    with pytest.raises(KitError, match=r"shifted must be true or false, not 'false'"):
        config.load_config(tmp_path / "bad.toml")


def test_device_check_without_its_tables_fails_naming_the_file(monkeypatch, capsys, tmp_path, no_decks):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    assert cli.main(["check", "device"]) == 1
    assert "nmos_rvt_nfin1_m40.csv" in capsys.readouterr().err


def _shift_results(monkeypatch, passed: dict):
    """check shift with every figure passing and the sampler cases of the seeds given."""
    from udalshift.check import shift

    worst = {"transistor": "M0", "area_power": 1.0, "error": 1e-6, "passed": True}
    monkeypatch.setattr(shift, "numbers", lambda cfg: {"cell": "CELL", "pass": True, "rows": [worst],
                                                       "relative": 1e-4, "worst": worst})
    cases = [{"seed": seed, "polarity": "nmos", "nfin": 1, "area_power": 1.0, "traps": 7.05,
              "ks_p": 0.5 if ok else 0.002, "zero_p": 1.0, "mean_error_se": 0.1, "passed": ok}
             for seed, ok in passed.items()]
    monkeypatch.setattr(shift, "sampler", lambda cfg: {"cases": cases})


@pytest.mark.parametrize("rows, passed, code, word", [
    ([], {1: False, 2: True}, 1, "seed 1 nmos 1 fins p = 1, NT 7.05: FAIL:"),
    ([("brief:m2:check-shift:seed-1", "listed miss")], {1: False, 2: True}, 0, "FAIL, listed"),
    ([("brief:m2:check-shift:seed-2", "listed miss")], {1: False, 2: False}, 1, "seed 1 nmos"),
], ids=["unlisted", "listed", "other-listed"])
def test_failing_sampler_case_fails_unless_listed(monkeypatch, tmp_path, capsys, rows, passed, code, word):
    _shift_results(monkeypatch, passed)
    monkeypatch.setattr(pending, "read", lambda path: rows)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    assert cli.main(["check", "shift"]) == code
    assert word in capsys.readouterr().out


def test_listed_case_that_passes_is_an_error(monkeypatch, tmp_path, capsys):
    _shift_results(monkeypatch, {1: True})
    monkeypatch.setattr(pending, "read", lambda path: [("brief:m2:check-shift:seed-1", "miss")])
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    assert cli.main(["check", "shift"]) == 1
    assert "remove the row" in capsys.readouterr().err


# TABLES LEFT OUT BY make lib AND signoff/pending

SAMPLES = kit.ROOT / "lib" / "samples"
TABLES = ["setup_rising rise_constraint", "setup_rising fall_constraint", "hold_rising rise_constraint",
          "hold_rising fall_constraint", "min_pulse_width rise_constraint when D",
          "min_pulse_width fall_constraint when D", "min_pulse_width rise_constraint when !D",
          "min_pulse_width fall_constraint when !D"]


def searches_at(root, extra: dict = {}, drop: str | None = None) -> None:
    """make lib's record of searches for every table of the committed samples, with extra tables
    recorded at eol_125c; drop names a table taken out of the eol_125c library."""
    import json
    import shutil
    for corner in ("tt_25c", "eol_125c"):
        path = root / "build" / "sample" / "searches" / corner / "DFFHQNx2_ASAP7_75t_L.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        record = {t: {"missed": [], "searched": [], "refinement": [], "index": [], "rounds": 0} for t in TABLES}
        if corner == "eol_125c":
            record |= extra
        path.write_text(json.dumps(record))
        lib = root / "build" / "sample" / "lib"
        lib.mkdir(parents=True, exist_ok=True)
        shutil.copy(SAMPLES / f"udalshift_asap7_seq_{corner}.lib", lib)
    if drop:
        path = root / "build" / "sample" / "lib" / "udalshift_asap7_seq_eol_125c.lib"
        timing_type, which = drop.split()
        text = path.read_text()
        start = text.index(f"timing_type : {timing_type};")
        block = text.index(f"{which} (", start)
        end = text.index("}", block) + 1
        path.write_text(text[:block] + text[end:])


ROW = "brief:m3:constraint:DFFHQNx2_ASAP7_75t_L/eol_125c/hold_rising_fall_constraint"


@pytest.mark.parametrize("drop, rows, message", [
    ("hold_rising fall_constraint", [], "not listed ['" + ROW + "']"),
    (None, [(ROW, "left out")], "listed but written ['" + ROW + "']"),
], ids=["left-out-not-listed", "listed-but-written"])
def test_a_table_left_out_and_pending_must_agree(monkeypatch, capsys, tmp_path, no_decks, drop, rows,
                                                 message):
    searches_at(tmp_path, drop=drop)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.setattr(pending, "read", lambda path: rows)
    assert cli.main(["check", "constraints", "--scope", "sample"]) == 1
    assert message in capsys.readouterr().err


def test_a_missing_or_garbled_record_of_searches_fails(monkeypatch, capsys, tmp_path, no_decks):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.setattr(pending, "read", lambda path: [])
    assert cli.main(["check", "constraints", "--scope", "sample"]) == 1
    assert "run make lib first" in capsys.readouterr().err
    searches_at(tmp_path, {"setup_rising rise_constraint": {"runs": [4]}})
    assert cli.main(["check", "constraints", "--scope", "sample"]) == 1
    assert "not a record of searches" in capsys.readouterr().err


def test_pending_rows_of_tables_are_read_for_make_lib(monkeypatch):
    rows = [(ROW, "left out"), ("brief:m3:constraint:DFFHQNx2_ASAP7_75t_L/tt_25c/min_pulse_width_rise_constraint_when_!D",
                                "left out"), ("brief:m3:cell:DLLx1_ASAP7_75t_R", "not built yet")]
    monkeypatch.setattr(pending, "read", lambda path: rows)
    assert lib.listed_tables("DFFHQNx2_ASAP7_75t_L", ["tt_25c", "eol_125c"]) == {
        ("eol_125c", "hold_rising fall_constraint"), ("tt_25c", "min_pulse_width rise_constraint when !D")}
    assert lib.listed_tables("DLLx1_ASAP7_75t_R", ["tt_25c", "eol_125c"]) == set()


def test_a_pending_row_of_no_table_stops_make_lib(monkeypatch):
    monkeypatch.setattr(pending, "read", lambda path: [(ROW.replace("hold_rising", "hold_risng"), "left out")])
    with pytest.raises(KitError, match="names no table"):
        lib.listed_tables("DFFHQNx2_ASAP7_75t_L", ["tt_25c", "eol_125c"])
