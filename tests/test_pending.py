from pathlib import Path

import pytest

from udalshift import pending

COMMITTED = Path(pending.__file__).resolve().parent.parent / "signoff" / "pending"


def write(tmp_path, *rows) -> Path:
    path = tmp_path / "pending"
    path.write_text("# a comment\n\nbrief:m3:arc:leakage   not built yet\n"
                    + "".join(row + "\n" for row in rows))
    return path


def test_committed_list_passes():
    assert len(pending.check(COMMITTED)) > 0


def test_small_list_passes(tmp_path):
    assert pending.check(write(tmp_path)) == [("brief:m3:arc:leakage", "not built yet")]


# OWN ACCURACY CHECKS

@pytest.mark.parametrize("row", ["check:constraints   not run", "check:paths   two paths over"])
def test_own_check_row_fails(tmp_path, row):
    with pytest.raises(pending.PendingError, match=row.split()[0]):
        pending.check(write(tmp_path, row))


def test_every_own_check_row_is_named(tmp_path):
    path = write(tmp_path, "check:paths   two paths over", "check:map   not run")
    with pytest.raises(pending.PendingError, match="check:paths, check:map"):
        pending.check(path)


@pytest.mark.parametrize("row", [
    "brief:m3:check-sigma   not built yet",
    "checks:constraints   not keyed check:",
    "sample_nominal:check:paths   keyed by a signoff configuration",
])
def test_row_not_keyed_check_passes(tmp_path, row):
    key = row.split()[0]
    assert key in [k for k, _ in pending.check(write(tmp_path, row))]


# SIGNOFF ROWS

@pytest.mark.parametrize("row", [
    "sample_nominal:arcs:DFFHQNx2_ASAP7_75t_L   cell_rise not within limits",
    "sample_shifted:reference   no reference yet",
])
def test_signoff_row_passes(tmp_path, row):
    key = row.split()[0]
    assert key in [k for k, _ in pending.check(write(tmp_path, row))]


# GARBLED LIST

@pytest.mark.parametrize("row", ["brief:m3:arc:internal_power", "brief:m3:arc:internal_power   "])
def test_row_without_reason_fails(tmp_path, row):
    with pytest.raises(pending.PendingError, match="not a row"):
        pending.check(write(tmp_path, row))


def test_line_that_is_not_a_row_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="not a row"):
        pending.check(write(tmp_path, "leakage is not built yet"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.check(tmp_path / "pending")
