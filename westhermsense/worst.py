"""The worst case of a set of labelled figures: the largest magnitude.

The answer does not depend on the order of the inputs. Ties of |value| are
broken by the larger signed value (+x before -x), then by the smallest label
in the labels' natural order; equal labels with equal values are the same
answer. Labels must therefore be mutually comparable (e.g. all strings or
all numbers).
"""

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
