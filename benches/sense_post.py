"""Sense bench post."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from westhermsense.conversion import TIMING_FILE  # noqa: E402
from westhermsense.measure import read_raw, rising_edges  # noqa: E402
from westhermsense.timing import read_timing  # noqa: E402

TEMPS = (-40, 27, 125)

# Read vs this long before th's edge, clear of the switch's feedthrough
BEFORE_EDGE_S = 2e-9


def th_rise(t, th):
    edges = rising_edges(t, th, 0.5 * float(np.max(th)))
    if len(edges) != 1:
        raise ValueError(f"th rises {len(edges)} times, not once")
    return float(edges[0])


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    timing = read_timing(TIMING_FILE)
    hold_s = (timing["HOLDOFF_CYC"] + timing["WINDOW_CYC"]) * timing["CLK_PERIOD_PS"] * 1e-12
    print("sense post: reading the runs in", folder, file=sys.stderr)

    # Stray current into vs against the stack's current at the close
    held = read_raw(folder / "sense_hold", ["v(vsc)", "i(vhc)", "i(vh0)"])
    i_stray = float(held["i(vh0)"][0])
    i_stack = float(held["i(vh0)"][0] - held["i(vhc)"][0])
    if i_stack <= 0:
        raise ValueError("the held stack carries no current at the close's vs")
    print(f"vs_held_v = {float(held['v(vsc)'][0]):.5f}")
    print(f"i_stray_pa = {i_stray * 1e12:.4f}")
    print(f"i_stack_close_pa = {i_stack * 1e12:.4f}")
    print(f"stray_pct = {100 * i_stray / i_stack:.5f}")

    # Tracking: vs at th rise after the wake against vs after 10 us
    here = read_raw(folder / "sense_here", ["v(vs)", "v(th)"])
    t_th = th_rise(here["time"], here["v(th)"])
    vs_wake = float(np.interp(t_th - BEFORE_EDGE_S, here["time"], here["v(vs)"]))
    long = read_raw(folder / "sense_long", ["v(vsl)", "v(thl)"])
    t_thl = th_rise(long["time"], long["v(thl)"])
    vs_settled = float(np.interp(t_thl - BEFORE_EDGE_S, long["time"], long["v(vsl)"]))
    print(f"vs_wake_v = {vs_wake:.5f}")
    print(f"vs_settled_v = {vs_settled:.5f}")
    print(f"track_err_mv = {abs(vs_wake - vs_settled) * 1e3:.4f}")

    # vs at the close for both wirings at three temperatures
    kept, other = [], []
    for temp in TEMPS:
        wave = read_raw(folder / f"sense_t{temp}", ["v(vs)", "v(vsep)", "v(th)"])
        t_close = th_rise(wave["time"], wave["v(th)"]) + hold_s
        if t_close > wave["time"][-1]:
            raise ValueError(f"sense_t{temp} ends before the window's close")
        kept.append(float(np.interp(t_close, wave["time"], wave["v(vs)"])))
        other.append(float(np.interp(t_close, wave["time"], wave["v(vsep)"])))
        tag = f"m{-temp}" if temp < 0 else f"{temp}"
        print(f"vs_close_series_{tag}_v = {kept[-1]:.5f}")
        print(f"vs_close_separate_{tag}_v = {other[-1]:.5f}")
    print(f"vs_close_min_v = {min(kept):.5f}")
    print(f"vs_close_separate_min_v = {min(other):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
