from __future__ import annotations

import json
import time

from .. import config, kit, pool, spice
from ..device import release
from . import record

DEVICE_GENERATOR = "make device (python -m udalshift device)"


def device() -> int:
    """Every device table and Vth of the configuration, under build/device/."""
    cfg = config.load_config()
    kit.tool("ngspice")
    jobs = pool.size()
    start, before = time.time(), dict(spice.COUNTS)
    run = f"{DEVICE_GENERATOR} on {time.strftime('%Y-%m-%d')} at commit {record.commit()}"
    found = release.build(cfg, record.device_folder(), run)

    counts = record.run(before, start, jobs)
    settings = {key: cfg["device"][key] for key in ("vth_vds", "vth_step", "icrit_na_per_square",
                                                    "length_nm")}
    (record.device_folder() / "release.json").write_text(
        json.dumps({"run": counts, "settings": settings, "devices": found}, indent=1) + "\n")
    print(f"udalshift device: {len(found)} tables and Vth under {record.device_folder()}, {counts['decks']} "
          f"ngspice decks ({counts['analyses']} analyses), {counts['cached']} from the cache, "
          f"{counts['minutes']} min on {jobs} jobs")
    return 0
