from __future__ import annotations

import re

from .errors import KitError


def fin_geometry(model_text: str, model: str) -> tuple[float, float]:
    """hfin and tfin (m) of one model card."""
    match = re.search(rf"^\.model\s+{re.escape(model)}\s.*?(?=^\.model|\Z)", model_text,
                      re.M | re.S | re.I)
    if not match:
        raise KitError(f"model {model} is not in the model file")
    card = match.group(0)
    values = {}
    for key in ("hfin", "tfin"):
        found = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card)
        if not found:
            raise KitError(f"model {model} has no {key}")
        values[key] = float(found.group(1))
    return values["hfin"], values["tfin"]


def width(nfin: int, hfin: float, tfin: float) -> float:
    """Effective width of a FinFET: each fin conducts on both sides and the top."""
    return nfin * (2 * hfin + tfin)
