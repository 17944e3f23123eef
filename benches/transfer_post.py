"""Transfer bench post: trim, resolution and VCO range."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from westhermsense.conversion import convert  # noqa: E402
from westhermsense.transfer import lsb_per_c_min, worst_trim_error  # noqa: E402

TEMPS = (-40, 0, 27, 50, 85, 100, 125)


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    counts, freqs, vs_close = [], [], []
    for temp in TEMPS:
        conversions = convert(folder / f"transfer_{temp}")
        if len(conversions) != 1:
            raise ValueError(f"transfer_{temp} holds {len(conversions)} conversions, not one")
        one = conversions[0]
        counts.append(one.count)
        freqs.append(one.f_hz)
        vs_close.append(one.vs_close)
        tag = f"m{-temp}" if temp < 0 else f"{temp}"
        print(f"count_{tag} = {one.count}")
        print(f"f_mhz_{tag} = {one.f_hz / 1e6:.4f}")
        print(f"vs_close_{tag} = {one.vs_close:.5f}")
    worst_temp, worst_error = worst_trim_error(TEMPS, counts)
    print(f"trim_err_worst_at_c = {worst_temp:g}")
    print(f"trim_err_max_c = {abs(worst_error):.4f}")
    print(f"lsb_per_c_min = {lsb_per_c_min(TEMPS, counts):.4f}")
    print(f"f_min_mhz = {min(freqs) / 1e6:.4f}")
    print(f"f_max_mhz = {max(freqs) / 1e6:.4f}")
    print(f"vs_min_v = {min(vs_close):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
