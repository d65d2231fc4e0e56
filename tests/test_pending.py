"""signoff/pending: the committed list passes; an accuracy gate, a row without a reason or a
missing file fails."""

from pathlib import Path

import pytest

from udalshift import pending

COMMITTED = Path(pending.__file__).resolve().parent.parent / "signoff" / "pending"


def write(tmp_path, *rows) -> Path:
    path = tmp_path / "pending"
    path.write_text("# a comment\n\nbrief:m3:arc:leakage   not built yet\n"
                    + "".join(r + "\n" for r in rows))
    return path


def test_committed_list_passes():
    assert len(pending.check(COMMITTED)) > 0


def test_small_list_passes(tmp_path):
    assert pending.check(write(tmp_path)) == [("brief:m3:arc:leakage", "not built yet")]


@pytest.mark.parametrize("row", [
    "sample_nominal:arcs:DFFHQNx2_ASAP7_75t_L   cell_rise not within limits",
    "sample_shifted:reference   no reference yet",
    "check:constraints   not run",
])
def test_accuracy_gate_fails(tmp_path, row):
    with pytest.raises(pending.PendingError, match=row.split()[0]):
        pending.check(write(tmp_path, row))


@pytest.mark.parametrize("row", ["brief:m3:arc:internal_power", "brief:m3:arc:internal_power   "])
def test_row_without_reason_fails(tmp_path, row):
    with pytest.raises(pending.PendingError, match="not a row"):
        pending.check(write(tmp_path, row))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.check(tmp_path / "pending")
