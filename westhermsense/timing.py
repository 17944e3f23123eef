"""Conversion timing constants."""

from __future__ import annotations

import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

__all__ = ["TimingFileError", "REQUIRED", "parse_timing", "read_timing", "spice_include"]

#: Constants the benches need; CLK_PERIOD_PS is in picoseconds, the rest in clock cycles.
REQUIRED = (
    "CLK_PERIOD_PS",
    "WAKE_CYC",
    "RETRACK_CYC",
    "HOLDOFF_CYC",
    "WINDOW_CYC",
    "STOP_TIMEOUT_CYC",
)

COMMAND = "python3 -m westhermsense.timing --spice"

_LOCALPARAM = re.compile(
    r"\s*localparam\s+int\s+(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*"
    r"(?P<value>-?[0-9][0-9_]*)\s*;\s*(//(?P<comment>.*))?"
)
_COMMENT = re.compile(r"\s*(//.*)?")


class TimingFileError(ValueError):
    """A timing file line that is not a constant, a comment or blank."""


def parse_timing(text: str, source: str = "<text>") -> dict[str, int]:
    """Constants {NAME: value} of a timing file's text, in file order."""
    constants: dict[str, int] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _LOCALPARAM.fullmatch(line)
        if match:
            name = match["name"]
            if name in constants:
                raise TimingFileError(f"{source}:{number}: {name} defined twice")
            constants[name] = int(match["value"].replace("_", ""))
        elif not _COMMENT.fullmatch(line):
            raise TimingFileError(f"{source}:{number}: not a constant: {line.strip()!r}")
    return constants


def read_timing(path) -> dict[str, int]:
    """Constants {NAME: value} of the timing file at ``path``."""
    return parse_timing(Path(path).read_text(encoding="utf-8"), str(path))


def _seconds(picoseconds: int) -> str:
    """Exact decimal text of ``picoseconds`` * 1e-12 s, e.g. 50000 -> 5e-8."""
    text = format(Decimal(picoseconds).scaleb(-12).normalize(), "e")
    mantissa, exponent = text.split("e")
    return f"{mantissa}e{int(exponent)}"


def spice_include(constants: dict[str, int], source: str) -> str:
    """Text of the ngspice include made from ``constants`` read from ``source``."""
    missing = [name for name in REQUIRED if name not in constants]
    if missing:
        raise TimingFileError(f"{source}: lacks {', '.join(missing)}")
    if constants["CLK_PERIOD_PS"] <= 0:
        raise TimingFileError(f"{source}: CLK_PERIOD_PS must be positive")
    lines = [
        f"* Timing constants of the conversion, generated from {source} by",
        f"*   {COMMAND} {source}",
        "* Do not edit by hand: change the RTL file and run the command again.",
    ]
    lines += [f".param {name.lower()} = {value}" for name, value in constants.items()]
    lines.append(f".param tclk = {_seconds(constants['CLK_PERIOD_PS'])}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m westhermsense.timing",
        description="Write the ngspice include of the RTL timing constants to stdout.",
    )
    parser.add_argument("--spice", metavar="SVH", required=True,
                        help="timing file, e.g. rtl/wts_timing.svh")
    args = parser.parse_args(argv)
    try:
        text = spice_include(read_timing(args.spice), args.spice)
    except (TimingFileError, OSError) as error:
        sys.stderr.write(f"{parser.prog}: {error}\n")
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
