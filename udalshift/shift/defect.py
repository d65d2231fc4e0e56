from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import gammainc
from scipy.stats import poisson

from .. import pool
from ..errors import KitError
from ..finfet import width

CM2_PER_M2 = 1e4
TAIL = 1e-12               # Poisson mass left out of the CDF's sum


@dataclass(frozen=True)
class ShiftInputs:
    not_per_cm2: float     # oxide trap density
    eta_ref_v: float       # mean shift per trap of the reference device
    area_ref_m2: float     # gate area of the reference device
    area_power: float      # p in eta = eta_ref*(A_ref/A)^p

    def __post_init__(self):
        for name in ("not_per_cm2", "eta_ref_v", "area_ref_m2", "area_power"):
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

    # area law
    power = shift.get("area_power")
    if not (number(power) and power >= 0):
        raise KitError(f"config shift.area_power must be a finite number >= 0, not {power!r}")

    area_ref = width(fields["ref_nfin"], hfin, tfin) * fields["ref_l_nm"] * 1e-9
    return ShiftInputs(float(fields["not_per_cm2"]), fields["eta_ref_mv"] * 1e-3, area_ref,
                       float(power))


def trap_count(area_m2: float, shift_inputs: ShiftInputs) -> float:
    """NT, the mean number of traps in a gate of this area."""
    return shift_inputs.not_per_cm2 * area_m2 * CM2_PER_M2


def eta(area_m2: float, shift_inputs: ShiftInputs) -> float:
    """Mean shift per trap (V) of a gate of this area."""
    if area_m2 <= 0:
        raise KitError(f"gate area must be above 0, not {area_m2}")

    # The brief's law, eta as 1/sqrt(W*L), is p = 0.5, as in the second paper's eq. (3) ("Evaluation
    # of Parameter Dependence of Random Telegraph Noise Using Circuit-level Simulations", Sec. 3.2).
    return shift_inputs.eta_ref_v * (shift_inputs.area_ref_m2 / area_m2) ** shift_inputs.area_power


def mean_shift(area_m2: float, shift_inputs: ShiftInputs) -> float:
    """Mean threshold shift eta*NT (V)."""
    return eta(area_m2, shift_inputs) * trap_count(area_m2, shift_inputs)


def sigma_shift(area_m2: float, shift_inputs: ShiftInputs) -> float:
    """Standard deviation eta*sqrt(2*NT) (V)."""
    return eta(area_m2, shift_inputs) * math.sqrt(2 * trap_count(area_m2, shift_inputs))


# DISTRIBUTION OF ONE TRANSISTOR'S SHIFT

def check_traps(traps) -> None:
    if not (number(traps) and traps >= 0):
        raise KitError(f"trap count NT must be a finite number >= 0, not {traps!r}")


def check_eta(traps: float, eta_v) -> None:
    check_traps(traps)
    if not (number(eta_v) and eta_v >= 0):
        raise KitError(f"eta must be a finite number >= 0 (V), not {eta_v!r}")
    if traps > 0 and eta_v == 0:
        raise KitError(f"eta must be above 0 where NT = {traps} is above 0")


def terms(traps: float) -> int:
    """The trap count N at which the Poisson sum is cut, the least N with P(count > N) < 1e-12."""
    check_traps(traps)
    if traps == 0:
        return 0

    # isf is a close start, stepped to the exact least N because it rounds either way
    count = max(0, int(poisson.isf(TAIL, traps)))
    while count > 0 and poisson.sf(count - 1, traps) < TAIL:
        count -= 1
    while poisson.sf(count, traps) >= TAIL:
        count += 1
    return count


def cdf(x, traps: float, eta: float) -> np.ndarray:
    """P(shift <= x) for x in V, with the atom exp(-NT) at zero."""
    check_eta(traps, eta)
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise KitError(f"shift values must be numbers (V), not {x!r}") from None
    if np.isnan(x).any():
        raise KitError("shift values hold a NaN")

    # no traps, or n traps giving an Erlang(n, eta) shift
    total = np.full(x.shape, math.exp(-traps))
    above = np.clip(x, 0.0, None) / eta if traps > 0 else np.zeros(x.shape)
    counts = np.arange(1, terms(traps) + 1)
    for count, weight in zip(counts, poisson.pmf(counts, traps)):
        total += weight * gammainc(count, above)
    return np.where(x < 0, 0.0, np.minimum(total, 1.0))


def draw(traps: float, eta: float, count: int, seed: np.random.SeedSequence) -> np.ndarray:
    """count shifts (V), each the sum of a Poisson number of exponential shifts of mean eta."""
    check_eta(traps, eta)
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise KitError(f"the number of shifts must be a whole number >= 0, not {count!r}")

    # Refuse None, because PCG64 would take fresh entropy and the sample could not be repeated.
    if not isinstance(seed, np.random.SeedSequence):
        raise KitError(f"the sampler takes a numpy SeedSequence, not {seed!r}")

    generator = np.random.Generator(np.random.PCG64(seed))
    traps_drawn = generator.poisson(traps, count)
    shifts = np.zeros(count)
    charged = traps_drawn > 0
    if charged.any():
        shifts[charged] = generator.gamma(traps_drawn[charged], eta)
    return shifts


def sample_cell(traps_and_eta: dict[str, tuple[float, float]], root: int, cell: str, corner: str,
                index: int) -> dict[str, float]:
    """One Monte Carlo sample of a cell, the shift (V) of every transistor."""
    if not isinstance(traps_and_eta, dict) or not traps_and_eta:
        raise KitError(f"a sample of {cell} needs the (NT, eta) of every transistor, "
                       f"not {traps_and_eta!r}")
    for name, value in (("root", root), ("index", index)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise KitError(f"sample {name} must be a whole number >= 0, not {value!r}")
    for name, value in (("cell", cell), ("corner", corner)):
        if not isinstance(value, str) or not value:
            raise KitError(f"sample {name} must be a name, not {value!r}")

    # Each transistor draws from its own seed, so that a sample does not depend on the order in
    # which cells, samples or transistors are drawn.
    shifts = {}
    for transistor, pair in traps_and_eta.items():
        if not (isinstance(transistor, str) and isinstance(pair, (tuple, list)) and len(pair) == 2):
            raise KitError(f"transistor {transistor!r} of {cell} needs a pair (NT, eta), "
                           f"not {pair!r}")
        seed = pool.seed(root, cell, corner, index, transistor)
        shifts[transistor] = float(draw(pair[0], pair[1], 1, seed)[0])
    return shifts


# STANDARDISED MOMENTS OF ONE TRANSISTOR'S SHIFT

def skewness(traps: float) -> float:
    """Skew of the compound Poisson-exponential shift, kappa3 / kappa2^1.5 = 3 / sqrt(2 NT)."""
    check_traps(traps)
    if traps == 0:
        raise KitError("a transistor with NT = 0 has no spread, so no skew")
    return 3.0 / math.sqrt(2.0 * traps)


def excess_kurtosis(traps: float) -> float:
    """Excess kurtosis of the same shift, kappa4 / kappa2^2 = 6 / NT."""
    check_traps(traps)
    if traps == 0:
        raise KitError("a transistor with NT = 0 has no spread, so no kurtosis")
    return 6.0 / traps
