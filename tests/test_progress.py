import io
from pathlib import Path

from udalshift import spice
from udalshift.progress import Progress

DIVIDER = (Path(__file__).resolve().parent / "cases" / "divider.sp").read_text()


def divider(build, osdi):
    spice.run(DIVIDER, [], osdi, may_fail=["never_time"], expect=["half_time"], build=build)


def test_groups_start_and_end_with_their_decks(tmp_path, osdi):
    stream = io.StringIO()
    progress = Progress("lib", {"tt_25c delay": (2, 2), "tt_25c leakage": (1, 9)}, stream)
    with progress.job("tt_25c delay"):
        divider(tmp_path, osdi)                           # run
    with progress.job("tt_25c leakage"):
        divider(tmp_path, osdi)                           # from the cache
    with progress.job("tt_25c delay"):
        divider(tmp_path / "other", osdi)                 # run
    lines = stream.getvalue().splitlines()
    assert lines == [
        "lib: tt_25c delay started; 0 of about 11 decks done, 0 from the cache",
        "lib: tt_25c leakage started; 1 of about 11 decks done, 0 from the cache",
        "lib: tt_25c leakage done, 0 decks run (0 analyses) and 1 from the cache; 2 of about 3 decks done, 1 from the cache",
        "lib: tt_25c delay done, 2 decks run (2 analyses) and 0 from the cache; 3 of about 3 decks done, 1 from the cache",
    ]


def test_decks_outside_a_job_are_not_counted_in_a_group(tmp_path, osdi):
    stream = io.StringIO()
    progress = Progress("lib", {"g": (1, 1)}, stream)
    divider(tmp_path, osdi)
    with progress.job("g"):
        pass
    assert stream.getvalue().splitlines()[-1] == \
        "lib: g done, 0 decks run (0 analyses) and 0 from the cache; 0 of about 0 decks done, 0 from the cache"


def test_a_long_group_prints_each_tenth():
    stream = io.StringIO()
    progress = Progress("lib", {"g": (20, 40)}, stream)
    for _ in range(20):
        with progress.job("g"):
            pass
    lines = stream.getvalue().splitlines()
    assert lines[0] == "lib: g started; 0 of about 40 decks done, 0 from the cache"
    assert lines[1] == "lib: g: 2 of 20 jobs done; 0 of about 0 decks done, 0 from the cache"
    assert len(lines) == 1 + 9 + 1 and lines[-2].startswith("lib: g: 18 of 20 jobs done")


def test_a_short_group_prints_only_its_start_and_end():
    stream = io.StringIO()
    progress = Progress("lib", {"g": (9, 9)}, stream)
    for _ in range(9):
        with progress.job("g"):
            pass
    assert len(stream.getvalue().splitlines()) == 2


def test_a_group_that_runs_more_decks_than_planned_is_planned_again(tmp_path, osdi):
    stream = io.StringIO()
    progress = Progress("lib", {"g": (2, 2), "h": (1, 3)}, stream)
    for job in range(2):
        with progress.job("g"):
            divider(tmp_path / f"g{job}a", osdi)
            divider(tmp_path / f"g{job}b", osdi)
    with progress.job("h"):
        divider(tmp_path / "h", osdi)
    lines = stream.getvalue().splitlines()
    assert lines == [
        "lib: g started; 0 of about 5 decks done, 0 from the cache",
        "lib: g done, 4 decks run (4 analyses) and 0 from the cache; 4 of about 7 decks done, 0 from the cache",
        "lib: h started; 4 of about 7 decks done, 0 from the cache",
        "lib: h done, 1 decks run (1 analyses) and 0 from the cache; 5 of about 5 decks done, 0 from the cache",
    ]
