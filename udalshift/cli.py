from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import config, kit
from .errors import CheckError, KitError, SimulationError
from .liberty.verilog import VerilogError
from .liberty.writer import LibertyError
from .pending import PendingError

CHECKS = ["kit-constraints", "constraints", "paths", "map", "device", "gate-source", "shift", "sigma"]
# checks and reports that read no scope: device tables, the gate-source check and the shift model
UNSCOPED = {"device", "gate-source", "shift"}
REPORTS = ["checks", "device", "shift", "sigma"]


def _scopes(path: Path) -> str:
    """The configured scopes and their cells and corners, for --help."""
    try:
        cfg = config.load_config(path)
    except KitError as e:
        return f"  (the configuration does not load: {e})"
    return "\n".join(f"  {name}: {', '.join(s['cells'])} at {', '.join(s['corners'])}"
                     for name, s in cfg["scopes"].items())


LIB_HELP = """scopes in {config}:
{scopes}

writes, under build/SCOPE/:
  lib/udalshift_asap7_seq_CORNER.lib   the Liberty of each corner
  netlists/CORNER/CELL.sp              the netlists simulated (shifted at an end-of-life corner)
  verilog/CORNER/CELL.v                a Verilog model per cell
  searches/CORNER/CELL.json            each constraint and pulse-width table's index as grown, its
                                       values, runs a point, refinement points and every point
                                       searched (which the checks refuse), and for a table left out,
                                       its misses
  sensitivity/CORNER/CELL.json         the sensitivities at a shifted corner, with each constraint
                                       sigma grid's growth and the analyses of every pass
  report.md, run.json                  the short report, and the record of every run

A table that signoff/pending lists as left out is characterised and recorded, not written.
--cell and --corner run those cells and corners in place of the scope's, each repeatable and each
checked against the configuration, with the outputs under build/SCOPE/ all the same. --plan
prints the decks planned and the time they take at the last run's rate, and runs nothing. Ctrl-C
stops the run, and the same command resumes it from the cache.

and, under build/ for every scope:
  cache/     ngspice results by deck, keyed on the deck's text and the contents of its files with
             their paths under the project, $PDK_ROOT or $FLOW_HOME, so that a copy of this folder
             serves another clone; a rerun of the same command resumes from it
  runs/      the run folder (deck, ngspice's output) of each deck that failed

environment:
  PDK_ROOT         the kit's models, OSDI library and cell netlists (required)
  FLOW_HOME        the kit's shipped Liberty and LEF (required)
  UDALSHIFT_JOBS   ngspice runs at once (a whole number, at least 1); unset, the CPUs this
                   process may use

Progress goes to stderr, a line as each cell, corner and measurement starts and ends, with the
decks done of those planned. A corner outside -40 to 125 C is EXTRAPOLATED, which a line on
stderr says before the first deck and the library's header repeats."""


def _config_of(words: list) -> Path:
    """The --config a lib command line names, for its --help."""
    for i, word in enumerate(words):
        if word == "--config" and i + 1 < len(words):
            return Path(words[i + 1])
        if word.startswith("--config="):
            return Path(word.split("=", 1)[1])
    return kit.CONFIG


def parser(words: list) -> argparse.ArgumentParser:
    wants_help = "-h" in words or "--help" in words
    top = argparse.ArgumentParser(prog="udalshift")
    sub = top.add_subparsers(dest="command", required=True)
    path = _config_of(words)
    lib = sub.add_parser("lib", help="characterise a scope's cells and write its Liberty",
                         formatter_class=argparse.RawDescriptionHelpFormatter,
                         epilog=LIB_HELP.format(config=path, scopes=_scopes(path)) if wants_help else None)
    lib.add_argument("--scope", default="sample", help="a scope of the configuration (sample)")
    lib.add_argument("--config", type=Path, default=None, help=f"the configuration (config/{kit.CONFIG.name})")
    lib.add_argument("--cell", action="append", default=[], help="a cell of the configuration (repeatable)")
    lib.add_argument("--corner", action="append", default=[], help="a corner of the configuration (repeatable)")
    lib.add_argument("--plan", action="store_true", help="print the decks planned and an estimate; run nothing")
    sub.add_parser("device", help="Id, gm and gds tables and Vth of every device of the configuration")
    sub.add_parser("pending", help="print signoff/pending; fail if an accuracy gate stands on it")
    check = sub.add_parser("check", help="the project's own checks")
    check.add_argument("what", choices=CHECKS)
    check.add_argument("--scope", default=None, help="a scope of the configuration (sample); not for "
                                                       + ", ".join(sorted(UNSCOPED)))
    report = sub.add_parser("report", help="write the report of the own checks from their figures")
    report.add_argument("what", choices=REPORTS)
    report.add_argument("--scope", default=None, help="a scope of the configuration (sample); not for "
                                                        "device and shift")
    return top


def dispatch(args) -> int:
    if args.command == "lib":
        from .commands import lib
        return lib.lib(args.scope, args.config, args.cell, args.corner, args.plan)
    if args.command == "device":
        from .commands import device
        return device.device()
    if args.command == "pending":
        from .commands import pending
        return pending.show_pending(kit.ROOT / "signoff" / "pending")
    unscoped = UNSCOPED if args.command == "check" else {"device", "shift"}
    if args.what in unscoped and args.scope is not None:
        raise KitError(f"{args.command} {args.what} reads no scope, so --scope {args.scope} has no meaning")
    scope = "sample" if args.scope is None else args.scope
    if args.command == "check":
        from .commands import check
        run = check.CHECKS[args.what]
        return run() if args.what in unscoped else run(scope)
    from .commands import report
    if args.what == "device":
        return report.report_device()
    if args.what == "shift":
        return report.report_shift()
    if args.what == "sigma":
        return report.report_sigma(scope)
    return report.report_checks(scope)


def main(argv: list[str] | None = None) -> int:
    words = sys.argv[1:] if argv is None else argv
    args = parser(words).parse_args(words)
    try:
        return dispatch(args)
    except (KitError, SimulationError, PendingError, CheckError, LibertyError, VerilogError) as e:
        print(f"udalshift: {e}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("udalshift: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
