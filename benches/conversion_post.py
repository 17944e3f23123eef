"""One conversion of the core."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from westhermsense.conversion import convert  # noqa: E402


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    conversions = convert(folder / "conversion")
    if len(conversions) != 1:
        raise ValueError(f"conversion holds {len(conversions)} conversions, not one")
    one = conversions[0]
    print(f"count = {one.count}")
    print(f"f_mhz = {one.f_hz / 1e6:.4f}")
    print(f"vs_close_v = {one.vs_close:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
