"""vcoblock post"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from westhermsense.measure import mean_frequency, read_raw  # noqa: E402

VS = ("0.25", "0.30", "0.35", "0.40", "0.45", "0.50", "0.55", "0.60")
VDDA = ("1.71", "1.80", "1.89")
SPAN_S = (0.3e-6, 0.5e-6)


def frequency(path) -> float:
    wave = read_raw(path, ["v(vco)", "v(vddd)"])
    half = 0.5 * float(np.median(wave["v(vddd)"]))
    return mean_frequency(wave["time"], wave["v(vco)"], *SPAN_S, half)


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    f_vs = [frequency(folder / f"vcoblock_vs{v}") for v in VS]
    for v, f in zip(VS, f_vs):
        print(f"f_mhz_vs{v.replace('.', 'v')} = {f / 1e6:.4f}")
    slopes = np.diff(f_vs) / np.diff([float(v) for v in VS]) / 1e6
    print(f"dfdvs_min_mhz_per_v = {float(np.min(slopes)):.4f}")
    f_va = {s: frequency(folder / f"vcoblock_va{s}") for s in VDDA}
    for s, f in f_va.items():
        print(f"f_mhz_va{s.replace('.', 'v')} = {f / 1e6:.4f}")
    steps = (abs(f_va["1.80"] - f_va["1.71"]), abs(f_va["1.89"] - f_va["1.80"]))
    # per 100 mV: each step is 90 mV
    print(f"f_supply_pct_per_100mv = {max(steps) / f_va['1.80'] * 100 / 0.9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
