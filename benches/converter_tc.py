"""Converter temperature coefficient at fixed vs"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from records_kit import CORNERS, ROOT, converter_deck, converter_frequency, run_all  # noqa: E402

# vs at the window's close at 27 degC in each corner's transfer
VS = {"tt": 0.495, "slow_cold": 0.515, "fast_hot": 0.477}
TEMPS = (-40, 0, 27, 50, 85, 100, 125)
FOLDER = ROOT / "build" / "records" / "converter_tc"


def main() -> int:
    # Build the decks
    decks = {}
    for corner in CORNERS:
        for temp in TEMPS:
            name = f"{corner}_t{temp}"
            decks[name] = converter_deck(f"converter at vs = {VS[corner]} V, {corner}, {temp} degC",
                                         name, corner, temp, VS[corner])

    # Run them
    print(f"converter_tc: {len(decks)} runs at fixed vs in {FOLDER}", flush=True)
    raws = run_all(FOLDER, decks)

    # Reduce
    print()
    print("| corner | vs (V) | " + " | ".join(f"f at {t} degC (MHz)" for t in TEMPS) + " | TC 0-100 (%/K) | "
          "TC -40-27 (%/K) | TC 27-125 (%/K) | bend after 0/100 line (% of f) |")
    print("|---|---|" + "---|" * (len(TEMPS) + 4))
    for corner in CORNERS:
        f = np.array([converter_frequency(raws[f"{corner}_t{t}"]) for t in TEMPS]) / 1e6
        at = dict(zip(TEMPS, f))
        line = at[0] + (np.array(TEMPS) - 0) * (at[100] - at[0]) / 100
        bend = (f - line) / at[27] * 100
        worst = bend[np.argmax(np.abs(bend))]
        cells = " | ".join(f"{v:.2f}" for v in f)
        print(f"| {corner} | {VS[corner]:.3f} | {cells} | {(at[100] - at[0]) / 100 / at[27] * 100:+.3f} | "
              f"{(at[27] - at[-40]) / 67 / at[27] * 100:+.3f} | {(at[125] - at[27]) / 98 / at[27] * 100:+.3f} | "
              f"{worst:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
