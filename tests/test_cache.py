import json
import shutil
from pathlib import Path

import pytest

from udalshift import cache, spice
from udalshift.errors import SimulationError

DIVIDER = (Path(__file__).resolve().parent / "cases" / "divider.sp").read_text()


def run(build, osdi, files=()):
    return spice.run(DIVIDER, list(files), osdi, may_fail=["never_time"], expect=["half_time"],
                     build=build)


@pytest.mark.parametrize("garble", [
    b'{"values": {"half_time": 5e-09}, "fai',  # cut short
    b"\x00\xff\xfe\x00",  # not text
    b"[1, 2]",  # JSON, but not an object
], ids=["cut-short", "binary", "list"])
def test_garbled_entry_is_removed_and_run_again(tmp_path, osdi, garble):
    first = run(tmp_path, osdi)
    (entry,) = (tmp_path / "cache").glob("*.json")
    entry.write_bytes(garble)
    assert cache.load(entry.parent, entry.stem) is None
    assert not entry.exists()
    entry.write_bytes(garble)
    decks = spice.COUNTS["decks"]
    assert run(tmp_path, osdi) == first
    assert spice.COUNTS["decks"] == decks + 1
    assert cache.load(entry.parent, entry.stem) == first


def test_entry_that_is_not_a_result_is_removed_and_run_again(tmp_path, osdi):
    first = run(tmp_path, osdi)
    (entry,) = (tmp_path / "cache").glob("*.json")
    entry.write_text('{"half_time": 5e-09}')
    assert run(tmp_path, osdi) == first


def test_changed_model_file_changes_key_and_runs_again(tmp_path, osdi, models):
    copy = tmp_path / "models.pm"
    shutil.copy(models, copy)
    before = cache.key(DIVIDER, [copy])
    run(tmp_path, osdi, [copy])
    with open(copy, "a") as f:
        f.write("* one more line\n")
    assert cache.key(DIVIDER, [copy]) != before
    decks = spice.COUNTS["decks"]
    run(tmp_path, osdi, [copy])
    assert spice.COUNTS["decks"] == decks + 1


@pytest.mark.parametrize("entry", [
    {"values": {}, "failed": ["half_time"]},                         # an expected figure listed as failed
    {"values": {"half_time": 5e-09}, "failed": ["quarter_time"]},    # a failed name that may not fail
    {"values": {"never_time": 1e-09}, "failed": []},                 # the expected figure missing
], ids=["expected-failed", "not-may-fail", "missing"])
def test_entry_that_a_fresh_run_would_refuse_is_run_again(tmp_path, osdi, entry):
    first = run(tmp_path, osdi)
    (path,) = (tmp_path / "cache").glob("*.json")
    path.write_text(json.dumps(entry))
    decks = spice.COUNTS["decks"]
    assert run(tmp_path, osdi) == first
    assert spice.COUNTS["decks"] == decks + 1
    assert cache.load(path.parent, path.stem) == first


@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity", "1"], ids=["nan", "inf", "-inf", "integer"])
def test_entry_with_a_value_that_is_not_a_finite_float_is_run_again(tmp_path, osdi, value):
    first = run(tmp_path, osdi)
    (path,) = (tmp_path / "cache").glob("*.json")
    path.write_text('{"values": {"half_time": %s}, "failed": ["never_time"]}' % value)
    assert cache.load(path.parent, path.stem) is None
    assert not path.exists()
    path.write_text('{"values": {"half_time": %s}, "failed": ["never_time"]}' % value)
    assert run(tmp_path, osdi) == first


def test_good_entry_is_answered_without_a_run(tmp_path, osdi):
    first = run(tmp_path, osdi)
    decks, cached = spice.COUNTS["decks"], spice.COUNTS["cached"]
    assert run(tmp_path, osdi) == first
    assert (spice.COUNTS["decks"], spice.COUNTS["cached"]) == (decks, cached + 1)


# A CACHE THAT TRAVELS

def test_a_deck_in_two_clones_gets_one_key(tmp_path):
    keys = []
    for clone in ("first", "second"):
        netlist = tmp_path / clone / "build" / "sample" / "netlists" / "cell.sp"
        netlist.parent.mkdir(parents=True)
        netlist.write_text("* a netlist\n")
        deck = f"* title\n.include {netlist}\n.end\n"
        keys.append(cache.key(deck, [netlist], {"@project@": tmp_path / clone}))
    assert keys[0] == keys[1]


def test_a_kit_in_another_folder_gives_one_key_for_its_osdi_path_too(tmp_path):
    # the OSDI library is named in the deck's text only, not among the files it reads
    keys = []
    for machine in ("one", "two"):
        pdk = tmp_path / machine / "pdk"
        models = pdk / "models" / "7nm_TT.pm"
        models.parent.mkdir(parents=True)
        models.write_text("* models\n")
        deck = f".include {models}\nosdi {pdk}/models/osdi/bsimcmg.osdi\n"
        keys.append(cache.key(deck, [models], {"@project@": tmp_path / machine / "clone", "@pdk@": pdk}))
    assert keys[0] == keys[1]


def test_a_deck_outside_the_roots_keeps_its_paths_in_the_key(tmp_path):
    deck = ".include /elsewhere/one.sp\n"
    assert cache.key(deck, [], {"@pdk@": tmp_path}) != cache.key(".include /elsewhere/two.sp\n", [],
                                                                  {"@pdk@": tmp_path})


def test_a_changed_file_in_the_other_clone_changes_the_key(tmp_path):
    keys = []
    for clone, text in (("first", "* a netlist\n"), ("second", "* another netlist\n")):
        netlist = tmp_path / clone / "cell.sp"
        netlist.parent.mkdir(parents=True)
        netlist.write_text(text)
        keys.append(cache.key(f".include {netlist}\n", [netlist], {"@project@": tmp_path / clone}))
    assert keys[0] != keys[1]


def test_a_file_outside_every_root_keeps_its_path(tmp_path):
    netlist = tmp_path / "elsewhere" / "cell.sp"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* a netlist\n")
    assert cache.portable(netlist, {"@project@": tmp_path / "clone"}) == str(netlist.resolve())
    assert cache.portable(netlist, {"@project@": tmp_path}) == "@project@/elsewhere/cell.sp"


def test_entry_edited_after_it_was_stored_is_run_again(tmp_path, osdi):
    first = run(tmp_path, osdi)
    (path,) = (tmp_path / "cache").glob("*.json")
    data = json.loads(path.read_text())
    data["values"]["half_time"] *= 1.01                 # still a finite float
    path.write_text(json.dumps(data))
    assert cache.load(path.parent, path.stem) is None
    path.write_text(json.dumps(data))
    decks = spice.COUNTS["decks"]
    assert run(tmp_path, osdi) == first
    assert spice.COUNTS["decks"] == decks + 1


def test_entry_without_its_checksum_is_run_again(tmp_path, osdi):
    run(tmp_path, osdi)
    (path,) = (tmp_path / "cache").glob("*.json")
    data = json.loads(path.read_text())
    del data["checksum"]
    path.write_text(json.dumps(data))
    assert cache.load(path.parent, path.stem) is None


def test_run_folder_is_kept_only_for_a_deck_that_failed(tmp_path, osdi):
    run(tmp_path, osdi)
    assert not any((tmp_path / "runs").iterdir())
    with pytest.raises(SimulationError) as failed:
        spice.run(DIVIDER, [], osdi, expect=["half_time"], build=tmp_path)
    assert failed.value.folder.is_dir() and (failed.value.folder / "ngspice.out").is_file()
