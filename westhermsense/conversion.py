"""Conversions from bench waveforms."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import count_edges, mean_frequency, read_raw, rising_edges
from .timing import read_timing

TIMING_FILE = Path(__file__).resolve().parent.parent / "rtl" / "wts_timing.svh"


@dataclass(frozen=True)
class Window:
    """One counting window, seconds."""

    t_th: float
    t_open: float
    t_close: float


def windows(t, th, timing: dict[str, int], threshold: float) -> list[Window]:
    """The counting window of every rising edge of th."""
    tclk = timing["CLK_PERIOD_PS"] * 1e-12
    found = []
    for t_th in rising_edges(t, th, threshold):
        t_open = t_th + timing["HOLDOFF_CYC"] * tclk
        found.append(Window(float(t_th), float(t_open), float(t_open + timing["WINDOW_CYC"] * tclk)))
    return found


@dataclass(frozen=True)
class Conversion:
    """What one window of a waveform gives."""

    window: Window
    count: int
    f_hz: float
    vs_close: float


def convert(path, supply_node: str = "v(vddd)", vco: str = "v(vco)", th: str = "v(th)",
            vs: str = "v(xdut.vs)", timing_file=TIMING_FILE) -> list[Conversion]:
    """Every conversion in one raw file: VCO edges of both kinds counted at half the logic supply.

    The count takes the ring's rising and falling edges, as the logic does; the frequency is the
    mean of its rising edges.

    Raises if the file is truncated, a vector is missing, a window runs past the waveform's
    end, or th never rises (a bench that converted nothing is an error, not a zero count).
    """
    wave = read_raw(path, [vco, th, vs, supply_node])
    t = wave["time"]
    timing = read_timing(timing_file)
    half_supply = 0.5 * float(np.median(wave[supply_node]))
    th_threshold = 0.5 * float(np.max(wave[th]))
    found = windows(t, wave[th], timing, th_threshold)
    if not found:
        raise ValueError(f"{path}: th never rises, so no conversion was made")
    result = []
    for window in found:
        count = count_edges(t, wave[vco], window.t_open, window.t_close, half_supply)
        f_hz = mean_frequency(t, wave[vco], window.t_open, window.t_close, half_supply)
        vs_close = float(np.interp(window.t_close, t, wave[vs]))
        result.append(Conversion(window, count, f_hz, vs_close))
    return result
