from __future__ import annotations

import numpy as np

from ..check.shift import is_number
from ..errors import CheckError


def field(mapping, key: str, where: str):
    if not isinstance(mapping, dict) or key not in mapping:
        raise CheckError(f"{where} lacks {key}")
    return mapping[key]


def name(mapping, key: str, where: str) -> str:
    value = field(mapping, key, where)
    if not isinstance(value, str) or not value:
        raise CheckError(f"{where} {key} is not a name: {value!r}")
    return value


def count(mapping, key: str, where: str, least: int) -> int:
    value = field(mapping, key, where)
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise CheckError(f"{where} {key} is not a whole number of at least {least}: {value!r}")
    return value


def number(mapping, key: str, where: str) -> float:
    value = field(mapping, key, where)
    if not is_number(value):
        raise CheckError(f"{where} {key} is not a finite number: {value!r}")
    return float(value)


def flag(mapping, key: str, where: str) -> bool:
    value = field(mapping, key, where)
    if not isinstance(value, bool):
        raise CheckError(f"{where} {key} is not true or false: {value!r}")
    return value


def items(mapping, key: str, where: str) -> list:
    value = field(mapping, key, where)
    if not isinstance(value, list):
        raise CheckError(f"{where} {key} is not a list: {value!r}")
    return value


def numbers(value, shape: tuple, what: str) -> np.ndarray:
    """value as an array of exactly this shape, every entry a finite number."""
    def fits(item, depth: int) -> bool:
        if depth == len(shape):
            return is_number(item)
        return (isinstance(item, (list, tuple)) and len(item) == shape[depth]
                and all(fits(x, depth + 1) for x in item))

    if not fits(value, 0):
        raise CheckError(f"{what} is not a {' x '.join(str(n) for n in shape)} table of finite numbers")
    return np.asarray(value, dtype=float)
