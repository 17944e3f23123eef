"""System bench post: the whole circuit's conversions."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from westhermsense.conversion import TIMING_FILE  # noqa: E402
from westhermsense.measure import count_edges, falling_edges, read_raw, rising_edges  # noqa: E402
from westhermsense.timing import read_timing  # noqa: E402

BITS = [f"v(r{n})" for n in range(12)]
NAMES = ["v(clk)", "v(en)", "v(pd)", "v(th)", "v(vco)", "v(vdda)", "v(ia)", "v(valid)", "v(err)", "v(ovf)",
         "v(xdut.xcore.vs)", "v(xdut.xcore.g)"] + BITS

# Read the core's nodes this long before th's edge, clear of the switch's feedthrough
BEFORE_EDGE_S = 2e-9

# Band within which g counts as settled, relative to its value at th rise
G_BAND = 0.01


def level(t, v, when, threshold):
    return bool(np.interp(when, t, v) > threshold)


def window_mean(t, v, t_start, t_stop):
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise ValueError(f"window {t_start:.4e}-{t_stop:.4e} s is not inside the waveform")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.trapezoid(values, times) / (t_stop - t_start))


def settle_time(t, v, t_start, t_end, band):
    """Time from t_start until v stays within band of its value at t_end."""
    span = (t >= t_start) & (t <= t_end)
    final = float(np.interp(t_end, t, v))
    outside = np.abs(v[span] - final) > band * abs(final)
    if not outside.any():
        return 0.0
    return float(t[span][np.flatnonzero(outside)[-1]]) - t_start


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    timing = read_timing(TIMING_FILE)
    tclk = timing["CLK_PERIOD_PS"] * 1e-12
    wave = read_raw(folder / "system", NAMES)
    t = wave["time"]
    vddd = float(np.max(wave["v(clk)"]))
    half_d = vddd / 2

    clk_edges = rising_edges(t, wave["v(clk)"], half_d)
    pd_falls = falling_edges(t, wave["v(pd)"], half_d)
    th_rises = rising_edges(t, wave["v(th)"], half_d)
    th_falls = falling_edges(t, wave["v(th)"], half_d)
    valid_rises = rising_edges(t, wave["v(valid)"], half_d)
    if len(pd_falls) != 1:
        raise ValueError(f"pd falls {len(pd_falls)} times, not once")
    if len(th_rises) < 3 or len(th_falls) < 3 or len(valid_rises) < 1:
        raise ValueError(f"{len(th_rises)} th rises, {len(th_falls)} th falls, {len(valid_rises)} valid rises: "
                         "fewer than three whole conversions")
    t_release = float(pd_falls[0])

    vs, g = wave["v(xdut.xcore.vs)"], wave["v(xdut.xcore.g)"]
    results, counts, loads, vs_means, g_starts = [], [], [], [], []
    for k in range(3):
        clk_before = clk_edges[clk_edges <= th_rises[k]]
        t_open = float(clk_before[-1]) + timing["HOLDOFF_CYC"] * tclk
        t_close = t_open + timing["WINDOW_CYC"] * tclk
        counts.append(count_edges(t, wave["v(vco)"], t_open, t_close, half_d))
        read_at = float(th_falls[k]) - 1e-9
        results.append(sum(level(t, wave[bit], read_at, half_d) << n for n, bit in enumerate(BITS)))
        clk_fall = clk_edges[clk_edges <= th_falls[k]]
        loads.append(float(clk_fall[-1]) - timing["LOAD_HOLD_CYC"] * tclk)
        print(f"result_{k + 1} = {results[-1]}")
        print(f"count_wave_{k + 1} = {counts[-1]}")
        print(f"err_{k + 1} = {int(level(t, wave['v(err)'], read_at, half_d))}")
        print(f"ovf_{k + 1} = {int(level(t, wave['v(ovf)'], read_at, half_d))}")

        # vs over the window and the loop's state at th rise
        vs_means.append(window_mean(t, vs, t_open, t_close))
        t_track = t_release if k == 0 else float(th_falls[k - 1])
        t_hold = float(th_rises[k]) - BEFORE_EDGE_S
        g_starts.append(float(np.interp(t_hold, t, g)))
        print(f"vs_mean_{k + 1}_v = {vs_means[-1]:.6f}")
        print(f"vs_th_{k + 1}_v = {float(np.interp(t_hold, t, vs)):.5f}")
        print(f"g_th_{k + 1}_v = {g_starts[-1]:.5f}")
        print(f"track_{k + 1}_us = {(t_hold - t_track) * 1e6:.4f}")
        print(f"g_settle_{k + 1}_us = {settle_time(t, g, t_track, t_hold, G_BAND) * 1e6:.4f}")
    if valid_rises[0] < t_release or valid_rises[0] > th_falls[0]:
        raise ValueError("valid did not rise with the first load")
    loads[0] = float(valid_rises[0])

    first = next(k for k in range(3) if abs(results[k] - results[2]) <= 1)
    t_valid = loads[first] - t_release
    window = (t >= t_release) & (t <= loads[0])
    p_conv_mw = float(np.trapezoid(wave["v(ia)"][window], t[window]) / (loads[0] - t_release)) * 1e-6 \
        * float(np.median(wave["v(vdda)"])) * 1e3
    print(f"first_valid_conversion = {first + 1}")
    print(f"t_valid_us = {t_valid * 1e6:.4f}")
    print(f"t_wake_us = {(float(th_rises[0]) - t_release) * 1e6:.4f}")
    print(f"p_conv_mw = {p_conv_mw:.5f}")
    print(f"vs_mean_13_mv = {abs(vs_means[0] - vs_means[2]) * 1e3:.4f}")
    print(f"g_th_13_mv = {abs(g_starts[0] - g_starts[2]) * 1e3:.3f}")
    print(f"count_err_lsb = {max(abs(r - c) for r, c in zip(results, counts))}")
    print(f"pd_at_end = {int(level(t, wave['v(pd)'], float(t[-1]), half_d))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
