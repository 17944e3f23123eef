"""Transfer figures."""

from __future__ import annotations

import numpy as np

from .trim import two_point_trim
from .worst import worst_case

__all__ = [
    "TEMPERATURES",
    "CALIBRATION",
    "READINGS",
    "direction",
    "lsb_per_c_min",
    "trim_errors",
    "worst_trim_error",
]

#: Temperatures of the transfer bench, degC.
TEMPERATURES = (-40.0, 0.0, 27.0, 50.0, 85.0, 100.0, 125.0)
#: The product's calibration temperatures, degC, low first.
CALIBRATION = (0.0, 100.0)
#: Temperatures read back through the trim, degC.
READINGS = (-40.0, 27.0, 50.0, 85.0, 125.0)


def _sorted_transfer(temps, counts) -> tuple[np.ndarray, np.ndarray]:
    """Temperatures (degC) and counts as float arrays in rising temperature."""
    t = np.asarray(temps, dtype=float)
    f = np.asarray(counts, dtype=float)
    if t.ndim != 1 or t.shape != f.shape:
        raise ValueError("temps and counts must be 1-D and of the same length")
    if len(t) < 2:
        raise ValueError("a transfer needs at least two temperatures")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(f))):
        raise ValueError("temps and counts must be finite")
    order = np.argsort(t, kind="stable")
    t, f = t[order], f[order]
    if np.any(np.diff(t) == 0):
        raise ValueError(f"a temperature appears twice in {list(temps)}")
    return t, f


def direction(temps, counts) -> int:
    """+1 if the count rises from the coldest to the hottest point, -1 if it
    falls; a transfer with equal counts at both ends has none (ValueError)."""
    t, f = _sorted_transfer(temps, counts)
    span = f[-1] - f[0]
    if span == 0:
        raise ValueError("equal counts at the coldest and hottest points: no direction")
    return 1 if span > 0 else -1


def lsb_per_c_min(temps, counts) -> float:
    """Smallest direction * dF/dT (counts per degC) between neighbours."""
    t, f = _sorted_transfer(temps, counts)
    steps = direction(t, f) * np.diff(f) / np.diff(t)
    return float(np.min(steps))


def trim_errors(
    temps, counts, cal=CALIBRATION, readings=READINGS,
) -> dict[float, float]:
    """Trimmed error (degC) at each reading temperature: T_read - T.

    The trim uses the counts at the two calibration temperatures ``cal``
    (low first) and the transfer's own direction. Every temperature in
    ``cal`` and ``readings`` must be one of ``temps``.
    """
    t, f = _sorted_transfer(temps, counts)
    count_at = dict(zip(t.tolist(), f.tolist()))
    for temperature in (*cal, *readings):
        if float(temperature) not in count_at:
            raise ValueError(f"no count at {temperature} degC in the transfer")
    t1, t2 = (float(x) for x in cal)
    trim = two_point_trim((t1, count_at[t1]), (t2, count_at[t2]), direction(t, f))
    return {
        float(temperature): trim.reading(count_at[float(temperature)]) - float(temperature)
        for temperature in readings
    }


def worst_trim_error(
    temps, counts, cal=CALIBRATION, readings=READINGS,
) -> tuple[float, float]:
    """(temperature degC, error degC) of the largest |trimmed error|."""
    return worst_case(trim_errors(temps, counts, cal, readings))
