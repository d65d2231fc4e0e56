import copy
import json

import pytest

from udalshift import cli, config, kit, pending, spice
from udalshift.cell import characterise
from udalshift.commands import lib
from udalshift.liberty import header

from test_header import model

CELL = "DFFHQNx2_ASAP7_75t_L"


@pytest.fixture
def no_decks(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(spice, "run", refuse)


@pytest.fixture
def interrupted(monkeypatch):
    """make lib's characterisation stopped by Ctrl-C after 3 decks run and 2 from the cache."""
    def stop(cfg, plan, listed=frozenset()):
        spice.COUNTS["decks"] += 3
        spice.COUNTS["cached"] += 2
        raise KeyboardInterrupt
    monkeypatch.setattr(characterise, "characterise", stop)
    monkeypatch.setattr(pending, "read", lambda path: [])


def temperatures(tmp_path, hot: float, cold: float):
    """The configuration with two more kit corners, at hot and cold (C)."""
    text = kit.CONFIG.read_text()
    text = text.replace("[corners.tt_25c]", f"[corners.tt_hot]\ntemp = {hot}\nshifted = false\n"
                                            f"[corners.tt_cold]\ntemp = {cold}\nshifted = false\n[corners.tt_25c]", 1)
    path = tmp_path / "temperatures.toml"
    path.write_text(text)
    return path


# CELLS, CORNERS AND CONFIGURATION

@pytest.mark.parametrize("words, message", [
    (["--cell", "nokit_cell"], "cell nokit_cell not in the configuration (cells: DFFHQNx2_ASAP7_75t_L)"),
    (["--corner", "tt_26c"], "corner tt_26c not in the configuration (corners: tt_m40c, tt_25c"),
    (["--cell", CELL, "--cell", "DFFHQNx1_ASAP7_75t_L"], "cell DFFHQNx1_ASAP7_75t_L not in the configuration"),
], ids=["cell", "corner", "second-cell"])
def test_a_cell_or_corner_outside_the_configuration_is_named(capsys, no_decks, words, message):
    assert cli.main(["lib"] + words) == 1
    assert message in capsys.readouterr().err


def test_a_missing_configuration_is_named(capsys, no_decks, tmp_path):
    assert cli.main(["lib", "--config", str(tmp_path / "none.toml")]) == 1
    assert f"configuration file {tmp_path / 'none.toml'} is missing" in capsys.readouterr().err


def test_cells_and_corners_given_are_taken_once_in_their_order():
    assert lib.chosen(["b", "a", "b"], ["a", "b", "c"], "corner") == ["b", "a"]
    assert lib.chosen([], ["a", "b"], "corner") == ["a", "b"]


def test_the_generator_is_make_lib_only_for_the_default_run(cfg):
    settings = cfg["scopes"]["sample"]
    assert lib.generator("sample", kit.CONFIG, [CELL], ["tt_25c", "eol_125c"], settings) == \
        "make lib (python -m udalshift lib --scope sample)"
    assert lib.generator("sample", kit.CONFIG, [CELL], ["eol_125c"], settings) == \
        "python -m udalshift lib --scope sample --corner eol_125c"


def test_a_corner_of_another_configuration_is_run(monkeypatch, capsys, tmp_path, interrupted):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    path = temperatures(tmp_path, 100, 0)
    assert cli.main(["lib", "--config", str(path), "--corner", "tt_hot"]) == 130
    assert not (tmp_path / "build" / "sample" / "netlists" / "tt_25c").exists()
    assert (tmp_path / "build" / "sample" / "netlists" / "tt_hot" / f"{CELL}.sp").is_file()


# EXTRAPOLATED CORNERS

@pytest.mark.parametrize("hot, cold, lines", [
    (125.5, -40.5, ["corner tt_hot at 125.5 C, EXTRAPOLATED above 125 C",
                    "corner tt_cold at -40.5 C, EXTRAPOLATED below -40 C"]),
    (125, -40, []),
], ids=["outside", "on-the-ends"])
def test_a_corner_outside_the_range_is_extrapolated_before_the_first_deck(monkeypatch, capsys, tmp_path,
                                                                         interrupted, hot, cold, lines):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    path = temperatures(tmp_path, hot, cold)
    assert cli.main(["lib", "--config", str(path), "--corner", "tt_hot", "--corner", "tt_cold"]) == 130
    err = capsys.readouterr().err.splitlines()
    found = [line for line in err if "EXTRAPOLATED" in line]
    assert len(found) == len(lines)
    for line, words in zip(found, lines):
        assert words in line
    assert "interrupted" in err[-1]


@pytest.mark.parametrize("temp, words", [(125.5, "125.5 C is above the 125 C"), (-40.5, "-40.5 C is below the -40 C"),
                                         (125, None), (-40, None)])
def test_the_header_says_extrapolated_at_both_ends(cfg, temp, words):
    changed = copy.deepcopy(cfg)
    changed["corners"]["tt_25c"]["temp"] = temp
    found = [line for line in header.comment(changed, "tt_25c", [model()], "a test") if "EXTRAPOLATED" in line]
    assert found == ([f"EXTRAPOLATED: {words} of the characterised range."] if words else [])


def test_the_header_claims_no_lifetime_for_end_of_life(cfg):
    lines = header.comment(cfg, "eol_125c", [model()], "a test")
    assert any("no mission profile (years, temperature, duty cycle) is claimed" in line for line in lines)
    assert not any("mission profile" in line for line in header.comment(cfg, "tt_25c", [model()], "a test"))


# CTRL-C

def test_ctrl_c_prints_one_line_and_no_traceback(monkeypatch, capsys, tmp_path, interrupted):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    assert cli.main(["lib"]) == 130
    err = capsys.readouterr().err.splitlines()
    assert err == ["udalshift lib: interrupted with 3 decks run and 2 answered from the cache; the same "
                   "command resumes from build/cache"]
    assert not (tmp_path / "build" / "sample" / "lib").exists()


# PLAN

def plan_lines(capsys) -> dict:
    out = capsys.readouterr().out.splitlines()
    return {line.split(": ")[0].strip(): line for line in out if line.startswith("  ")}, out


def test_plan_runs_nothing_and_counts_every_group(monkeypatch, capsys, tmp_path, no_decks, cfg):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    assert cli.main(["lib", "--plan"]) == 0
    groups, out = plan_lines(capsys)
    assert groups[f"{CELL} tt_25c delay"].endswith(": 7 decks")
    assert groups[f"{CELL} eol_125c leakage"].endswith(": 9 decks")
    assert groups[f"{CELL} tt_25c setup_rising rise_constraint"].endswith(
        f": {characterise.RUNS_A_POINT * 16} decks")
    assert groups[f"{CELL} tt_25c min_pulse_width fall_constraint when !D"].endswith(
        f": {characterise.RUNS_A_POINT * 4} decks")
    assert f"{CELL} tt_25c sensitivity" not in groups and f"{CELL} eol_125c sensitivity" in groups
    total = sum(int(line.split(": ")[1].split()[0]) for line in groups.values() if "in all" not in line)
    assert groups["in all"].startswith(f"  in all: {total} decks")
    assert out[-1].startswith("no earlier run")
    assert not (tmp_path / "build" / "sample" / "netlists").exists()


def test_plan_takes_the_last_runs_records_and_rate(monkeypatch, capsys, tmp_path, no_decks):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    scope = tmp_path / "build" / "sample"
    table = {"runs": [5, 7, 9, 11], "refinement": [{"round": 0}, {"round": 0}, {"round": 1}]}
    (scope / "searches" / "tt_25c").mkdir(parents=True)
    (scope / "searches" / "tt_25c" / f"{CELL}.json").write_text(json.dumps({"setup_rising rise_constraint": table}))
    (scope / "sensitivity" / "eol_125c").mkdir(parents=True)
    (scope / "sensitivity" / "eol_125c" / f"{CELL}.json").write_text(json.dumps(
        {"passes": [{"decks": 300, "cached": 5}, {"decks": 40, "cached": 0}]}))
    (scope / "run.json").write_text(json.dumps({"runs": [{"decks": 900, "analyses": 4000, "cached": 0, "minutes": 10.0, "jobs": 8,
                                                          "commit": "abc1234", "date": "2026-12-20"}]}))
    assert cli.main(["lib", "--plan"]) == 0
    groups, out = plan_lines(capsys)
    assert groups[f"{CELL} tt_25c setup_rising rise_constraint"].endswith(": 32 decks")
    assert groups[f"{CELL} eol_125c setup_rising rise_constraint"].endswith(
        f": {characterise.RUNS_A_POINT * 16} decks")
    assert groups[f"{CELL} eol_125c sensitivity"].endswith(": 345 decks")
    total = int(groups["in all"].split(": ")[1].split()[0])
    assert out[-1].startswith(f"about {total / 90:.0f} min at the last run's 90 decks a minute on 8 jobs")


def test_plan_fails_on_a_garbled_record(monkeypatch, capsys, tmp_path, no_decks):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    folder = tmp_path / "build" / "sample" / "sensitivity" / "eol_125c"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.json").write_text("{not json")
    assert cli.main(["lib", "--plan"]) == 1
    assert "is not a record of the last run" in capsys.readouterr().err


# SCOPES

@pytest.mark.parametrize("words", [["check", "device", "--scope", "sample"], ["check", "shift", "--scope", "x"],
                                   ["check", "gate-source", "--scope", "sample"],
                                   ["report", "device", "--scope", "sample"], ["report", "shift", "--scope", "sample"]])
def test_a_scope_given_to_a_command_without_one_is_an_error(capsys, no_decks, words):
    assert cli.main(words) == 1
    assert "reads no scope" in capsys.readouterr().err


def test_a_scoped_check_takes_sample_unless_given(monkeypatch):
    asked = []
    from udalshift.commands import check
    monkeypatch.setitem(check.CHECKS, "map", lambda scope: asked.append(scope) or 0)
    assert cli.main(["check", "map"]) == 0 and cli.main(["check", "map", "--scope", "other"]) == 0
    assert asked == ["sample", "other"]


def test_the_configuration_loads_through_config(cfg):
    assert config.load_config(kit.CONFIG) == cfg


def test_ctrl_c_on_a_real_run_stops_it_with_one_line(tmp_path):
    import os
    import shutil
    import signal
    import subprocess
    import sys

    # a scope of its own, so that the run writes nowhere the sample build does
    text = kit.CONFIG.read_text().replace(
        "[scopes.sample]", '[scopes.ctrl_c_test]\ncells = ["DFFHQNx2_ASAP7_75t_L"]\ncorners = ["tt_25c"]\n'
                           "[scopes.sample]", 1)
    path = tmp_path / "ctrl_c.toml"
    path.write_text(text)
    out = kit.ROOT / "build" / "ctrl_c_test"
    shutil.rmtree(out, ignore_errors=True)

    # Python ignores SIGINT when started with it ignored, as a job in the background is
    run = subprocess.Popen([sys.executable, "-m", "udalshift", "lib", "--config", str(path), "--scope",
                            "ctrl_c_test"], cwd=kit.ROOT, stderr=subprocess.PIPE, stdout=subprocess.PIPE,
                           text=True, start_new_session=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        lines = []
        for line in run.stderr:
            lines.append(line.rstrip("\n"))
            if " started; " in line and "setup_rising" in line:
                os.killpg(run.pid, signal.SIGINT)
                break
        _, rest = run.communicate(timeout=120)
    finally:
        if run.poll() is None:
            os.killpg(run.pid, signal.SIGKILL)
        shutil.rmtree(out, ignore_errors=True)
    err = lines + rest.splitlines()
    assert run.returncode == 130
    assert "Traceback" not in "\n".join(err)
    assert err[-1].startswith("udalshift lib: interrupted with ")
    assert err[-1].endswith(" answered from the cache; the same command resumes from build/cache")
