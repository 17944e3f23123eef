"""Converter supply shift by block"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from records_kit import CORNERS, ROOT, converter_deck, converter_frequency, core_deck, count, run_all  # noqa: E402

# vs at the window's close at 27 degC in each corner's transfer
VS = {"tt": 0.495, "slow_cold": 0.515, "fast_hot": 0.477}
SUPPLIES = (1.71, 1.80, 1.89)
BLOCKS = ("wts_vcobias", "wts_vco", "both")
FOLDER = ROOT / "build" / "records" / "converter_supply"


def main() -> int:
    # Build the decks
    decks = {}
    for corner in CORNERS:
        for temp in (0, 27, 100):
            name = f"{corner}_core_t{temp}"
            decks[name] = core_deck(f"converter_supply: core, {corner}, {temp} degC, 1.8 V", name,
                                    corner, temp, vdd=1.8)
        for block in BLOCKS:
            for supply in SUPPLIES:
                name = f"{corner}_{block}_{supply:.2f}"
                bias = supply if block in ("wts_vcobias", "both") else 1.8
                ring = supply if block in ("wts_vco", "both") else 1.8
                decks[name] = converter_deck(f"converter_supply: {block} at {supply} V, {corner}", name,
                                             corner, 27, VS[corner], vdd_bias=bias, vdd_vco=ring)

    # Run them
    print(f"converter_supply: {len(decks)} runs in {FOLDER}", flush=True)
    raws = run_all(FOLDER, decks)

    # Reduce
    print()
    print("| corner | count slope (%/K) | VDDA moved | f at 1.71 / 1.80 / 1.89 V (MHz) | "
          "shift (%/100 mV) | shift (degC/100 mV) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        c0, c27, c100 = (count(raws[f"{corner}_core_t{t}"]) for t in (0, 27, 100))
        slope = (c100 - c0) / 100 / c27 * 100
        for block in BLOCKS:
            f = [converter_frequency(raws[f"{corner}_{block}_{s:.2f}"]) / 1e6 for s in SUPPLIES]
            steps = (f[1] - f[0], f[2] - f[1])
            worst = max(steps, key=abs)
            pct = worst / f[1] * 100 / 0.9
            print(f"| {corner} | {slope:+.3f} | {block} | {f[0]:.2f} / {f[1]:.2f} / {f[2]:.2f} | "
                  f"{pct:+.3f} | {abs(pct / slope):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
