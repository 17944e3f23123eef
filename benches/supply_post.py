"""Supply bench post: reading shift per 100 mV."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from westhermsense.conversion import convert  # noqa: E402
from westhermsense.transfer import direction  # noqa: E402
from westhermsense.trim import two_point_trim  # noqa: E402

SUPPLIES = ("1.71", "1.80", "1.89")


def one_count(path):
    conversions = convert(path)
    if len(conversions) != 1:
        raise ValueError(f"{path} holds {len(conversions)} conversions, not one")
    return conversions[0].count


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    c0, c100 = one_count(folder / "supply_t0"), one_count(folder / "supply_t100")
    trim = two_point_trim((0.0, c0), (100.0, c100), direction((0, 100), (c0, c100)))
    readings = {}
    for volts in SUPPLIES:
        count = one_count(folder / f"supply_v{volts}")
        readings[volts] = trim.reading(count)
        tag = volts.replace(".", "v")
        print(f"count_{tag} = {count}")
        print(f"reading_{tag}_c = {readings[volts]:.4f}")
    # per 100 mV: each step is 90 mV
    low = abs(readings["1.80"] - readings["1.71"]) / 0.9
    high = abs(readings["1.89"] - readings["1.80"]) / 0.9
    print(f"c_per_100mv = {max(low, high):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
