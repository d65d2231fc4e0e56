from __future__ import annotations

import json

from .. import config, pending
from ..check import shift
from ..errors import CheckError, KitError
from ..report import build as build_report
from ..report import checks
from ..report import device as device_report
from ..report import shift as shift_report
from ..report import sigma as sigma_report
from . import record
from .check import LISTED_CASE, PENDING


def report_checks(scope: str) -> int:
    config.scope(config.load_config(), scope)
    folder = record.scope_folder(scope)
    text = checks.report(folder / "checks", scope,
                         f"make check (python -m udalshift report checks --scope {scope})")
    (folder / "checks.md").write_text(text)
    print(f"udalshift report checks: wrote {folder / 'checks.md'}")
    return 0


def report_sigma(scope: str) -> int:
    """reports/sigma.md and its plots from the sensitivity records of make lib and the figures of
    check sigma."""
    config.scope(config.load_config(), scope)
    folder = record.scope_folder(scope)
    paths = sorted((folder / "sensitivity").glob("*/*.json"))
    if not paths:
        raise CheckError(f"{folder / 'sensitivity'} holds no sensitivity record: run make lib first")
    try:
        records = [json.loads(path.read_text()) for path in paths]
        check = json.loads((folder / "checks" / "sigma.json").read_text())
    except OSError as e:
        raise CheckError(f"a record of the sigma check is missing: {e}") from None
    except json.JSONDecodeError as e:
        raise CheckError(f"a record of the sigma check does not parse: {e}") from None
    try:
        lib_runs = build_report.runs(folder / "run.json")
    except KitError as e:
        raise CheckError(str(e)) from None
    out = folder / "sigma"
    out.mkdir(parents=True, exist_ok=True)
    text = sigma_report.report(records, check, lib_runs,
                               f"make check (python -m udalshift report sigma --scope {scope})", out)
    (out / "sigma.md").write_text(text)
    print(f"udalshift report sigma: wrote {out / 'sigma.md'}")
    return 0


def report_shift() -> int:
    cfg = config.load_config()
    gate = record.device_folder() / "gate_source.json"
    if not gate.is_file():
        raise CheckError(f"{gate} is missing: run udalshift check gate-source first")
    try:
        gate_rows = json.loads(gate.read_text())["devices"]
        run = json.loads((record.shift_folder() / "check.json").read_text())["run"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise CheckError(f"the records of the shift checks do not read: {e}") from None

    # figures again from the product, so that the report carries the numbers' own structures
    listed = {key for key, _ in pending.read(PENDING)}
    numbers, sampler = shift.numbers(cfg), shift.sampler(cfg)
    seeds = tuple(case["seed"] for case in sampler["cases"]
                  if LISTED_CASE.format(seed=case["seed"]) in listed
                  and shift.on_committed(case, numbers["differ"]))
    text = shift_report.report(numbers, sampler, gate_rows, record.shift_folder(), run["date"],
                               run["commit"], listed=seeds)
    (record.shift_folder() / "shift.md").write_text(text)
    print(f"udalshift report shift: wrote {record.shift_folder() / 'shift.md'}")
    return 0


def report_device() -> int:
    texts = {}
    for name in ("release", "playback"):
        path = record.device_folder() / f"{name}.json"
        if not path.is_file():
            raise CheckError(f"{path} is missing: run make device and udalshift check device first")
        try:
            texts[name] = json.loads(path.read_text())
        except ValueError as e:
            raise CheckError(f"{path} does not read: {e}") from None
    try:
        text = device_report.report("make check (python -m udalshift report device)", texts["release"],
                                    texts["playback"])
    except (KeyError, TypeError) as e:
        raise CheckError(f"build/device records lack {e}") from None
    (record.device_folder() / "device.md").write_text(text)
    print(f"udalshift report device: wrote {record.device_folder() / 'device.md'}")
    return 0
