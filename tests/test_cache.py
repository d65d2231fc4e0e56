"""The result cache: a garbled entry is dropped and run again; the key follows the files' bytes."""

import json
import shutil
from pathlib import Path

import pytest

from udalshift import cache, spice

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
    assert json.loads(entry.read_text()) == first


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
