"""Sensor model"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .transfer import CALIBRATION, READINGS
from .trim import Trim, two_point_trim

__all__ = [
    "BlockResultError",
    "Discharge",
    "RingCurve",
    "Blocks",
    "Model",
    "hermite",
    "window_count",
    "load_blocks",
    "save_blocks",
    "ideality",
    "log_regime_noise_v",
    "log_regime_capacitance_f",
]

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

#: Temperatures of the model's own transfer, degC.
SWEEP_C = tuple(float(t) for t in range(-40, 126, 5))

#: Edges the counter takes in each ring period: the rising and the falling one.
EDGES_PER_PERIOD = 2


class BlockResultError(ValueError):
    """A block result that is missing, garbled or does not cover what the model needs."""


def hermite(x_known, y_known, x) -> np.ndarray:
    """Cubic through the known points, slopes from three-point differences, evaluated at x.

    x_known must rise; x must lie inside its range.
    """
    xk = np.asarray(x_known, dtype=float)
    yk = np.asarray(y_known, dtype=float)
    x = np.asarray(x, dtype=float)
    if xk.ndim != 1 or xk.shape != yk.shape or len(xk) < 3:
        raise BlockResultError("a curve needs three or more points of equal length")
    if not (np.all(np.isfinite(xk)) and np.all(np.isfinite(yk))):
        raise BlockResultError("a curve holds a value that is not finite")
    if np.any(np.diff(xk) <= 0):
        raise BlockResultError("a curve's abscissa must rise")
    if np.any(x < xk[0] - 1e-12) or np.any(x > xk[-1] + 1e-12):
        raise BlockResultError(
            f"asked for {float(np.min(x)):.4g}..{float(np.max(x)):.4g}, "
            f"outside the curve's {xk[0]:.4g}..{xk[-1]:.4g}")

    # slopes, second order inside and at both ends
    h = np.diff(xk)
    secant = np.diff(yk) / h
    slope = np.empty_like(yk)
    slope[1:-1] = (h[:-1] * secant[1:] + h[1:] * secant[:-1]) / (h[:-1] + h[1:])
    slope[0] = secant[0] + (secant[0] - secant[1]) * h[0] / (h[0] + h[1])
    slope[-1] = secant[-1] + (secant[-1] - secant[-2]) * h[-1] / (h[-1] + h[-2])

    # cubic on each interval
    k = np.clip(np.searchsorted(xk, x, side="right") - 1, 0, len(xk) - 2)
    s = (x - xk[k]) / h[k]
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s * s * (3 - 2 * s)
    h11 = s * s * (s - 1)
    return h00 * yk[k] + h10 * h[k] * slope[k] + h01 * yk[k + 1] + h11 * h[k] * slope[k + 1]


@dataclass(frozen=True)
class Discharge:
    """vs(t) of the sense block over the counting window, t from the window's opening."""

    temp_c: float
    vdda_v: float
    t_s: np.ndarray
    vs_v: np.ndarray

    def __post_init__(self):
        t, vs = np.asarray(self.t_s, dtype=float), np.asarray(self.vs_v, dtype=float)
        if t.ndim != 1 or t.shape != vs.shape or len(t) < 3:
            raise BlockResultError(f"discharge at {self.temp_c} degC: t and vs must be equal 1-D arrays")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vs))):
            raise BlockResultError(f"discharge at {self.temp_c} degC holds a value that is not finite")
        if np.any(np.diff(t) <= 0) or abs(t[0]) > 1e-12:
            raise BlockResultError(f"discharge at {self.temp_c} degC: time must rise from the window's opening")
        object.__setattr__(self, "t_s", t)
        object.__setattr__(self, "vs_v", vs)

    @property
    def window_s(self) -> float:
        return float(self.t_s[-1])


@dataclass(frozen=True)
class RingCurve:
    """Converter frequency f(vs) at one temperature and supply."""

    temp_c: float
    vdda_v: float
    vs_v: np.ndarray
    f_hz: np.ndarray

    def __post_init__(self):
        vs, f = np.asarray(self.vs_v, dtype=float), np.asarray(self.f_hz, dtype=float)
        order = np.argsort(vs)
        vs, f = vs[order], f[order]
        if len(vs) < 3 or vs.shape != f.shape:
            raise BlockResultError(f"ring curve at {self.temp_c} degC needs three or more equal points")
        if not (np.all(np.isfinite(f)) and np.all(f > 0)):
            raise BlockResultError(f"ring curve at {self.temp_c} degC holds a frequency that is not positive")
        object.__setattr__(self, "vs_v", vs)
        object.__setattr__(self, "f_hz", f)

    def frequency(self, vs) -> np.ndarray:
        try:
            return hermite(self.vs_v, self.f_hz, vs)
        except BlockResultError as error:
            raise BlockResultError(f"ring curve at {self.temp_c} degC, {self.vdda_v} V: vs {error}") from None


def window_count(discharge: Discharge, ring: RingCurve) -> float:
    """N = 2 times the integral of f(vs(t)) dt over the window: the expected count of ring edges."""
    f = ring.frequency(discharge.vs_v)
    t = discharge.t_s
    return EDGES_PER_PERIOD * float(np.sum(0.5 * (f[1:] + f[:-1]) * np.diff(t)))


@dataclass(frozen=True)
class Blocks:
    """Everything the block benches of one corner give the model."""

    corner: str
    vdda_v: float
    discharges: tuple[Discharge, ...]
    rings: tuple[RingCurve, ...]
    noise_vs_v: float
    noise_temp_c: float
    spread_pct: dict[str, float]

    def discharge(self, temp_c: float, vdda_v: float) -> Discharge:
        return _one(self.discharges, temp_c, vdda_v, "discharge")

    def ring(self, temp_c: float, vdda_v: float) -> RingCurve:
        return _one(self.rings, temp_c, vdda_v, "ring curve")


def _one(items, temp_c, vdda_v, what):
    found = [x for x in items if abs(x.temp_c - temp_c) < 1e-9 and abs(x.vdda_v - vdda_v) < 1e-6]
    if len(found) != 1:
        raise BlockResultError(f"{len(found)} {what}s at {temp_c:g} degC, {vdda_v:g} V; the model needs one")
    return found[0]


class Model:
    """Count, trim and figures of one corner, built from its block results.

    N(T, VDDA) = 2 times the integral over the window of f(vs(t, T, VDDA), T, VDDA) dt (the ring's
    rising and falling edges), evaluated at each temperature the blocks were simulated at and
    joined by a monotone cubic in T.
    """

    def __init__(self, blocks: Blocks):
        self.blocks = blocks
        self.vdda_v = blocks.vdda_v
        temps = sorted({d.temp_c for d in blocks.discharges if abs(d.vdda_v - blocks.vdda_v) < 1e-6})
        if len(temps) < 4:
            raise BlockResultError(f"{len(temps)} discharge temperatures at {blocks.vdda_v} V; the model needs four or more")
        self.temps_c = np.array(temps)
        self.counts = np.array([window_count(blocks.discharge(t, self.vdda_v), blocks.ring(t, self.vdda_v))
                                for t in temps])

    # transfer
    def count(self, temp_c) -> np.ndarray:
        return hermite(self.temps_c, self.counts, temp_c)

    def trim(self) -> Trim:
        low, high = CALIBRATION
        sign = 1 if self.counts[-1] > self.counts[0] else -1
        return two_point_trim((low, float(self.count(low))), (high, float(self.count(high))), sign)

    def reading(self, temp_c) -> np.ndarray:
        return self.trim().reading(self.count(temp_c))

    def trimmed_error(self, temp_c) -> np.ndarray:
        return self.reading(temp_c) - np.asarray(temp_c, dtype=float)

    # slope, offset and curvature of N = offset + slope (T - 27) + curvature (T - 27)^2
    def polynomial(self) -> tuple[float, float, float]:
        sweep = np.array(SWEEP_C)
        curvature, slope, offset = np.polyfit(sweep - 27.0, self.count(sweep), 2)
        return float(slope), float(offset), float(curvature)

    # supply shift at 27 degC, after the corner's trim
    def supply_readings(self, supplies) -> dict[float, float]:
        if len(supplies) < 2:
            raise BlockResultError("the supply shift needs two or more supplies")
        trim = self.trim()
        return {v: float(trim.reading(window_count(self.blocks.discharge(27.0, v), self.blocks.ring(27.0, v))))
                for v in supplies}

    def supply_shift_c_per_100mv(self, supplies) -> float:
        readings = self.supply_readings(sorted(supplies))
        ordered = sorted(readings)
        steps = [abs(readings[b] - readings[a]) / (b - a) * 0.1 for a, b in zip(ordered, ordered[1:])]
        return max(steps)

    # converter mismatch spread at fixed vs: the record's groups added in squares (no stack devices)
    def mismatch_sigma_c(self) -> float:
        relative = math.sqrt(sum((pct / 100.0) ** 2 for pct in self.blocks.spread_pct.values()))
        slope, _, _ = self.polynomial()
        return relative * float(self.count(27.0)) / abs(slope)

    # noise on vs (estimate from .noise) seen as a shift of the whole discharge
    def noise_c_rms(self) -> float:
        temp = self.blocks.noise_temp_c
        near = self.temps_c[np.argmin(np.abs(self.temps_c - temp))]
        discharge = self.blocks.discharge(float(near), self.vdda_v)
        ring = self.blocks.ring(float(near), self.vdda_v)
        dv = 1e-4
        gain = (window_count(_shifted(discharge, dv), ring)
                - window_count(_shifted(discharge, -dv), ring)) / (2 * dv)
        slope, _, _ = self.polynomial()
        return abs(gain) * self.blocks.noise_vs_v / abs(slope)


def _shifted(discharge: Discharge, dv: float) -> Discharge:
    return Discharge(discharge.temp_c, discharge.vdda_v, discharge.t_s, discharge.vs_v + dv)


def log_regime_noise_v(n: float, temp_c: float, capacitance_f: float) -> float:
    """rms of n*kT/(2C), the stack's shot noise settled on vs in the log regime."""
    return math.sqrt(n * BOLTZMANN * (temp_c + KELVIN) / (2.0 * capacitance_f))


def log_regime_capacitance_f(n: float, temp_c: float, noise_v: float) -> float:
    """C that n*kT/(2C) needs for a given rms noise: the capacitance the stack discharges."""
    return n * BOLTZMANN * (temp_c + KELVIN) / (2.0 * noise_v ** 2)


def ideality(discharge: Discharge, opening_s: float) -> float:
    """n from the close's slope, vs = V0 - n Vt ln(t), t from the switch opening (opening_s before the window)."""
    t_close = opening_s + discharge.window_s
    slope = (discharge.vs_v[-1] - discharge.vs_v[-11]) / (discharge.t_s[-1] - discharge.t_s[-11])
    thermal_v = BOLTZMANN * (discharge.temp_c + KELVIN) / 1.602176634e-19
    return -slope * t_close / thermal_v


def match(model_readings: dict[float, float], transistor_readings: dict[float, float]) -> tuple[float, float]:
    """(temperature, |model - transistor|) at the worst reading; both dicts at the same temperatures."""
    if set(model_readings) != set(transistor_readings) or not model_readings:
        raise BlockResultError("model and transistor readings are not at the same temperatures")
    worst = max(sorted(model_readings), key=lambda t: abs(model_readings[t] - transistor_readings[t]))
    return worst, abs(model_readings[worst] - transistor_readings[worst])


# block results on disk
def save_blocks(blocks: Blocks, path) -> None:
    data = {
        "corner": blocks.corner,
        "vdda_v": blocks.vdda_v,
        "discharges": [{"temp_c": d.temp_c, "vdda_v": d.vdda_v, "t_s": d.t_s.tolist(), "vs_v": d.vs_v.tolist()}
                       for d in blocks.discharges],
        "rings": [{"temp_c": r.temp_c, "vdda_v": r.vdda_v, "vs_v": r.vs_v.tolist(), "f_hz": r.f_hz.tolist()}
                  for r in blocks.rings],
        "noise_vs_v": blocks.noise_vs_v,
        "noise_temp_c": blocks.noise_temp_c,
        "spread_pct": blocks.spread_pct,
    }
    Path(path).write_text(json.dumps(data))


def load_blocks(path) -> Blocks:
    """Read block results; anything missing or garbled raises BlockResultError naming it."""
    path = Path(path)
    if not path.is_file():
        raise BlockResultError(f"{path}: no block results")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlockResultError(f"{path}: not JSON ({error})") from None
    try:
        return Blocks(
            corner=str(data["corner"]),
            vdda_v=float(data["vdda_v"]),
            discharges=tuple(Discharge(float(d["temp_c"]), float(d["vdda_v"]), d["t_s"], d["vs_v"])
                             for d in data["discharges"]),
            rings=tuple(RingCurve(float(r["temp_c"]), float(r["vdda_v"]), r["vs_v"], r["f_hz"])
                        for r in data["rings"]),
            noise_vs_v=_finite(data["noise_vs_v"], "noise_vs_v"),
            noise_temp_c=_finite(data["noise_temp_c"], "noise_temp_c"),
            spread_pct={str(k): _finite(v, f"spread_pct {k}") for k, v in data["spread_pct"].items()},
        )
    except KeyError as error:
        raise BlockResultError(f"{path}: field {error} is missing") from None
    except (TypeError, ValueError) as error:
        if isinstance(error, BlockResultError):
            raise BlockResultError(f"{path}: {error}") from None
        raise BlockResultError(f"{path}: garbled value ({error})") from None


def _finite(value, name: str) -> float:
    number = float(value)
    if not math.isfinite(number):
        raise BlockResultError(f"{name} is not finite")
    return number


def readings_at(model: Model, temps=READINGS) -> dict[float, float]:
    return {float(t): float(model.reading(float(t))) for t in temps}
