"""Order-free worst case."""

from __future__ import annotations

import math
from collections.abc import Mapping

__all__ = ["worst_case"]


def worst_case(values) -> tuple[object, float]:
    """Return (label, value) with the largest |value|.

    ``values``: a mapping {label: value} or a sequence of (label, value).
    Raises ValueError for an empty input or a NaN value.
    """
    pairs = list(values.items() if isinstance(values, Mapping) else values)
    if not pairs:
        raise ValueError("no values to pick a worst case from")
    checked = []
    for label, value in pairs:
        value = float(value)
        if math.isnan(value):
            raise ValueError(f"value of {label!r} is NaN")
        checked.append((label, value))
    return min(checked, key=lambda p: (-abs(p[1]), -p[1], p[0]))
