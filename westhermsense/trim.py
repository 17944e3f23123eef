"""Two-point trim."""

from __future__ import annotations

import math
from dataclasses import dataclass

__all__ = ["CalibrationError", "Trim", "two_point_trim"]


class CalibrationError(ValueError):
    """A pair of calibration points that cannot make a trim."""


@dataclass(frozen=True)
class Trim:
    """The line F = m*T + b; m in counts/degC, b in counts."""

    m: float
    b: float

    def count(self, temperature: float) -> float:
        """Count F expected at ``temperature`` (degC)."""
        return self.m * temperature + self.b

    def reading(self, count: float) -> float:
        """Temperature T = (F - b) / m (degC) read from ``count``."""
        return (count - self.b) / self.m


def two_point_trim(low, high, direction: int) -> Trim:
    """Trim from two (temperature degC, count) points, the colder one first.

    ``direction`` is the transfer's known sign: +1 if the count rises with
    temperature, -1 if it falls. Raises ``CalibrationError`` for equal
    temperatures, a pair given hot point first (swapped), equal counts, or
    counts that run against ``direction``; the message says which.
    """
    (t1, f1), (t2, f2) = low, high
    if direction not in (1, -1):
        raise CalibrationError(f"direction must be +1 or -1, not {direction!r}")
    if not all(math.isfinite(x) for x in (t1, f1, t2, f2)):
        raise CalibrationError(f"calibration points {low}, {high} are not finite")
    if t1 == t2:
        raise CalibrationError(f"equal temperatures: both points at {t1} degC")
    if t1 > t2:
        raise CalibrationError(
            f"swapped calibration points: {t1} degC is given before {t2} degC; "
            "give the low-temperature point first"
        )
    if f1 == f2:
        raise CalibrationError(
            f"equal counts: {f1} at both {t1} and {t2} degC"
        )
    if (f2 - f1) * direction < 0:
        expected = "rise" if direction > 0 else "fall"
        raise CalibrationError(
            f"counts run against the stated direction: expected them to "
            f"{expected} with temperature, but {f1} at {t1} degC and "
            f"{f2} at {t2} degC"
        )
    m = (f2 - f1) / (t2 - t1)
    b = f1 - m * t1
    return Trim(m=m, b=b)
