"""The defect-centric threshold shift of one transistor (second paper, Sec. 3.2 to 3.5).

A transistor of gate area A = W*L holds a Poisson number of charged traps with mean NT = Not*A; each
trap shifts the threshold by an exponential amount of mean eta. The mean shift is eta*NT and the
variance 2*eta^2*NT (second paper, eq. (8), and the variance of a compound Poisson sum).

Area scaling of eta: the project takes eta = eta_ref * A_ref / A, so that a transistor of n fins
has the mean shift of one fin and 1/sqrt(n) of its sigma, as n one-fin devices in parallel would.
The second paper's eq. (3) writes eta proportional to 1/sqrt(W*L); under that law a 6-fin driver
would get sqrt(6) times the mean shift of a 1-fin device with the same sigma, which six fins on the
same nets cannot have. docs/method.md gives the reasoning.

Not and eta_ref are the client's assumed inputs (config/asap7.toml), not fitted to any kit.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..kit import KitError, width

CM2_PER_M2 = 1e4


@dataclass(frozen=True)
class ShiftInputs:
    not_per_cm2: float     # oxide trap density
    eta_ref_v: float       # mean shift per trap of the reference device
    area_ref_m2: float     # area of the reference device (one fin, L_ref)

    def __post_init__(self):
        for name in ("not_per_cm2", "eta_ref_v", "area_ref_m2"):
            v = getattr(self, name)
            if isinstance(v, bool) or not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise KitError(f"shift input {name} must be a finite number >= 0, not {v!r}")
        if self.area_ref_m2 == 0:
            raise KitError("shift input area_ref_m2 must be above 0")


def inputs(cfg: dict, polarity: str, hfin: float, tfin: float) -> ShiftInputs:
    s = cfg.get("shift", {})
    try:
        p = s[polarity]
        area_ref = width(int(s["ref_nfin"]), hfin, tfin) * float(s["ref_l_nm"]) * 1e-9
        return ShiftInputs(float(p["not_per_cm2"]), float(p["eta_ref_mv"]) * 1e-3, area_ref)
    except (KeyError, TypeError, ValueError) as e:
        raise KitError(f"config [shift] is missing or garbled for {polarity}: {e!r}") from None


def trap_count(area_m2: float, si: ShiftInputs) -> float:
    """NT: mean number of traps in a gate of this area."""
    return si.not_per_cm2 * area_m2 * CM2_PER_M2


def eta(area_m2: float, si: ShiftInputs) -> float:
    """Mean shift per trap (V) of a gate of this area."""
    if area_m2 <= 0:
        raise KitError(f"gate area must be above 0, not {area_m2}")
    return si.eta_ref_v * si.area_ref_m2 / area_m2


def mean_shift(area_m2: float, si: ShiftInputs) -> float:
    """Mean threshold shift eta*NT (V)."""
    return eta(area_m2, si) * trap_count(area_m2, si)


def sigma_shift(area_m2: float, si: ShiftInputs) -> float:
    """Standard deviation eta*sqrt(2*NT) (V)."""
    return eta(area_m2, si) * math.sqrt(2 * trap_count(area_m2, si))
