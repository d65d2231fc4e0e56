"""Two libraries' constraint and pulse-width tables compared at the entries both indices hold, for
tables whose indices differ (a table grown by interval against one on the kit's whole index).

    python studies/common_entries.py OLD_FOLDER NEW_FOLDER

Each folder holds udalshift_asap7_seq_tt_25c.lib and udalshift_asap7_seq_eol_125c.lib. It prints,
per table, the entries compared and the largest difference (ps)."""

import argparse
import itertools
from pathlib import Path

from udalshift.liberty import tables

CELL = "DFFHQNx2_ASAP7_75t_L"
CORNERS = ("tt_25c", "eol_125c")


def compared(old: tables.Table, new: tables.Table) -> list[float]:
    """new less old at every entry of the new index that the old index holds too."""
    return [new.at(*at) - old.at(*at) for at in itertools.product(*new.index)
            if all(x in axis for x, axis in zip(at, old.index, strict=True))]


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("old", type=Path)
    parser.add_argument("new", type=Path)
    args = parser.parse_args()
    worst = 0.0
    for corner in CORNERS:
        name = f"udalshift_asap7_seq_{corner}.lib"
        old = tables.constraints(tables.parse(args.old / name), CELL, str(args.old / name))
        new = tables.constraints(tables.parse(args.new / name), CELL, str(args.new / name))
        if set(old) != set(new):
            raise SystemExit(f"{corner}: the two libraries hold different tables")
        for key in old:
            diffs = compared(old[key], new[key])
            if not diffs:
                raise SystemExit(f"{corner} {key}: no entry in both indices")
            largest = max(abs(d) for d in diffs)
            worst = max(worst, largest)
            label = " ".join(k for k in key[2:] if k)
            print(f"{corner} {label}: {len(diffs)} entries, largest difference {largest:.3f} ps")
    print(f"largest difference of all: {worst:.3f} ps")


if __name__ == "__main__":
    main()
