from __future__ import annotations

import math
from dataclasses import dataclass

from ..kit import KitError, width

CM2_PER_M2 = 1e4


@dataclass(frozen=True)
class ShiftInputs:
    not_per_cm2: float     # oxide trap density
    eta_ref_v: float       # mean shift per trap of the reference device
    area_ref_m2: float     # gate area of the reference device

    def __post_init__(self):
        for name in ("not_per_cm2", "eta_ref_v", "area_ref_m2"):
            value = getattr(self, name)
            if not (number(value) and value >= 0):
                raise KitError(f"shift input {name} must be a finite number >= 0, not {value!r}")
        if self.area_ref_m2 == 0:
            raise KitError("shift input area_ref_m2 must be above 0")


def number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def inputs(cfg: dict, polarity: str, hfin: float, tfin: float) -> ShiftInputs:
    shift = cfg.get("shift", {})
    try:
        per_polarity = shift[polarity]
        fields = {"ref_nfin": shift["ref_nfin"], "ref_l_nm": shift["ref_l_nm"],
                  "not_per_cm2": per_polarity["not_per_cm2"],
                  "eta_ref_mv": per_polarity["eta_ref_mv"]}
    except (KeyError, TypeError) as e:
        raise KitError(f"config [shift] is missing {e} for {polarity}") from None

    # numbers only
    for key, value in fields.items():
        if not number(value):
            raise KitError(f"config [shift] {key} for {polarity} must be a finite number, "
                           f"not {value!r}")
    if not (isinstance(fields["ref_nfin"], int) and fields["ref_nfin"] >= 1):
        raise KitError(f"config [shift] ref_nfin must be a whole number of fins above 0, "
                       f"not {fields['ref_nfin']!r}")

    area_ref = width(fields["ref_nfin"], hfin, tfin) * fields["ref_l_nm"] * 1e-9
    return ShiftInputs(float(fields["not_per_cm2"]), fields["eta_ref_mv"] * 1e-3, area_ref)


def trap_count(area_m2: float, shift_inputs: ShiftInputs) -> float:
    """NT, the mean number of traps in a gate of this area."""
    return shift_inputs.not_per_cm2 * area_m2 * CM2_PER_M2


def eta(area_m2: float, shift_inputs: ShiftInputs) -> float:
    """Mean shift per trap (V) of a gate of this area."""
    if area_m2 <= 0:
        raise KitError(f"gate area must be above 0, not {area_m2}")

    # Eta falls as 1/A, not as 1/sqrt(A) as in eq. (3) of "Evaluation of Parameter Dependence of
    # Random Telegraph Noise Using Circuit-level Simulations", because n fins on one set of nets are
    # n one-fin devices in parallel: the one-fin mean shift and 1/sqrt(n) of its sigma.
    return shift_inputs.eta_ref_v * shift_inputs.area_ref_m2 / area_m2


def mean_shift(area_m2: float, shift_inputs: ShiftInputs) -> float:
    """Mean threshold shift eta*NT (V)."""
    return eta(area_m2, shift_inputs) * trap_count(area_m2, shift_inputs)


def sigma_shift(area_m2: float, shift_inputs: ShiftInputs) -> float:
    """Standard deviation eta*sqrt(2*NT) (V)."""
    return eta(area_m2, shift_inputs) * math.sqrt(2 * trap_count(area_m2, shift_inputs))
