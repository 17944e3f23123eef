"""Spread contributors by device group"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from records_kit import ROOT, core_deck, count, netlist, run_all  # noqa: E402

SEEDS = range(1, 11)
GROUPS = ("nfet_01v8", "nfet_01v8_lvt", "native", "pfet_01v8_lvt", "pfet_01v8", "res_high_po")
INPUT = "Xmi1"
FOLDER = ROOT / "build" / "records" / "contributors"


def vth_sigma(line: str) -> float:
    """One sigma of the input device's Vth draw, volts, with the model's size factors."""
    w = float(re.search(r"\bW=([0-9.eE+-]+)", line).group(1))
    l = float(re.search(r"\bL=([0-9.eE+-]+)", line).group(1))
    if "nfet_01v8_lvt " in line:
        return 5.456e-3 / np.sqrt(w * l)
    if "nfet_03v3_nvt" in line:
        return 6.0e-3 / np.sqrt(w * l) * 1.37 * (0.026 * 10 / w + 0.974)
    if "nfet_01v8 " in line:
        return (3.356e-3 / np.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
                * (0.001 * 56 / (w * l) + 0.999))
    raise ValueError(f"no sigma formula for {line.split()[5]}")


def input_line() -> tuple[str, str, float]:
    """The input instance's first line, the same line with its gate moved, and its sigma."""
    text = netlist()
    line = next(l for l in text.splitlines() if l.startswith(INPUT + " "))
    pins = line.split()
    moved = " ".join(pins[:2] + ["vs_offset"] + pins[3:])
    return line, moved, vth_sigma(line)


def main() -> int:
    line, moved, sigma = input_line()

    # Build the decks
    decks = {}
    for temp in (0, 27, 100):
        decks[f"nominal_t{temp}"] = core_deck(f"contributors: nominal at {temp} degC", f"nominal_t{temp}",
                                              "tt", temp)
    # Place the source ahead of the instance, whose line continues below it. A positive Vth
    # step is the gate sitting one sigma below vs.
    decks["input_sigma"] = core_deck(
        "contributors: input device one sigma", "input_sigma", "tt", 27,
        replace={"wts_vcobias": (line, f"Voffset vs_offset vs dc {-sigma:.6g}\n" + moved)})
    for seed in SEEDS:
        decks[f"all_s{seed}"] = core_deck(f"contributors: seed {seed}, all groups", f"all_s{seed}",
                                          "tt", 27, seed=seed)
        for group in GROUPS:
            decks[f"{group}_s{seed}"] = core_deck(f"contributors: seed {seed}, {group} alone",
                                                  f"{group}_s{seed}", "tt", 27, seed=seed, keep=group)

    # Run them
    print(f"contributors: {len(decks)} conversions at tt, 27 degC, in {FOLDER}", flush=True)
    raws = run_all(FOLDER, decks)
    counts = {name: count(raw) for name, raw in raws.items()}

    # Reduce
    c0, c27, c100 = counts["nominal_t0"], counts["nominal_t27"], counts["nominal_t100"]
    slope = (c100 - c0) / 100.0
    per_mv = (counts["input_sigma"] - c27) / (sigma * 1e3)
    print(f"nominal counts at 0, 27, 100 degC: {c0}, {c27}, {c100}; slope {slope:.3f} LSB/degC "
          f"({slope / c27 * 100:.3f} %/degC)")
    print(f"input {INPUT}: sigma {sigma * 1e3:.2f} mV, count change {counts['input_sigma'] - c27:+d} LSB "
          f"({(counts['input_sigma'] - c27) / c27 * 100:+.2f} %), {per_mv:.3f} LSB/mV at the input")
    print()
    print("| group | count sigma (LSB) | sigma (%) | sigma (degC) | input-referred (mV) | mean shift (LSB) |")
    print("|---|---|---|---|---|---|")
    parts = []
    for group in ("all",) + GROUPS:
        values = np.array([counts[f"{group}_s{seed}"] for seed in SEEDS], dtype=float)
        spread = float(np.std(values, ddof=1))
        if group != "all":
            parts.append(spread)
        print(f"| {group} | {spread:.2f} | {spread / c27 * 100:.2f} | {spread / abs(slope):.2f} | "
              f"{spread / abs(per_mv):.2f} | {values.mean() - c27:+.1f} |")
    input_degc = abs(counts["input_sigma"] - c27) / abs(slope)
    print(f"| {INPUT} alone (one sigma) | {abs(counts['input_sigma'] - c27):.2f} | "
          f"{abs(counts['input_sigma'] - c27) / c27 * 100:.2f} | {input_degc:.2f} | {sigma * 1e3:.2f} | |")
    rss = float(np.sqrt(np.sum(np.square(parts))))
    print(f"\nroot-sum-square of the groups: {rss:.2f} LSB ({rss / abs(slope):.2f} degC)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
