"""Start-up time of the bias network."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from westhermsense.measure import read_raw, rising_edges  # noqa: E402

# figure name: probed vector; g and x show the input loop settled
NODES = {
    "pbias": "v(xdut.pbias)",
    "nbias": "v(xdut.nbias)",
    "vref": "v(xdut.vref)",
    "g": "v(xdut.g)",
    "x": "v(xdut.xbias.x)",
}
SETTLED_AFTER = 10e-6
BAND = 0.01


def settle_time(t, v, t_start):
    """Time from t_start until v stays within BAND of its value SETTLED_AFTER later."""
    t_final = t_start + SETTLED_AFTER
    if t[-1] < t_final:
        raise ValueError(f"the run ends at {t[-1]:.3g} s, before {t_final:.3g} s")
    final = float(np.interp(t_final, t, v))
    if abs(final) < 1e-3:
        raise ValueError(f"settled value {final:.4g} V is too close to zero for a 1 % band")
    span = (t >= t_start) & (t <= t_final)
    outside = np.flatnonzero(np.abs(v[span] - final) > BAND * abs(final))
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    times = t[span]
    if last + 1 >= len(times):
        raise ValueError("never settles inside the run")
    return float(times[last + 1] - t_start), final


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["v(pd)", "v(vddd)"] + list(NODES.values())
    wave = read_raw(folder / "startup", names)
    t = wave["time"]
    vddd = float(np.median(wave["v(vddd)"]))

    # pd falls once, at the core's pin
    falls = rising_edges(t, -wave["v(pd)"], -vddd / 2)
    if len(falls) != 1:
        raise ValueError(f"pd falls {len(falls)} times, not once")
    t_release = float(falls[0])

    worst = 0.0
    for node, vector in NODES.items():
        settle, final = settle_time(t, wave[vector], t_release)
        print(f"{node}_final_v = {final:.5f}")
        print(f"{node}_settle_us = {settle * 1e6:.4f}")
        worst = max(worst, settle)
    print(f"t_settle_us = {worst * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
