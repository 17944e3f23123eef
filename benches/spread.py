"""Command bench spread: the untrimmed reading of one mismatch sample at 27 degC (row untrimmed_sigma).

signoff runs this once per sample, with $SIGNOFF_HEADER drawing that sample's mismatch
(SIGNOFF_SEED) and $SIGNOFF_NETLIST holding the leaf cells. In the same run it simulates the
mismatch-free sensor at 0 and 100 degC (the header with MC_MM_SWITCH=0) for the nominal trim
m_nom, b_nom, and prints reading_c = (count - b_nom) / m_nom. Every simulation failure, missing
file or missing window is an error (non-zero exit).
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from westhermsense.conversion import convert  # noqa: E402
from westhermsense.transfer import direction  # noqa: E402
from westhermsense.trim import two_point_trim  # noqa: E402

DECK = """* spread: one conversion of wts_core at {temp} degC ({what})
.include {header}
{nominal}
.include {netlist}
.include {root}/spice/wts_core.spice
.param vdd = {vdd}
.param vddd = {vddd}
.include {root}/benches/wts_timing.spice
.include {root}/benches/stimulus.spice
VA vdda 0 {{vdd}}
VD vddd 0 {{vddd}}
xdut vdda 0 vddd 0 pd th vco_en vco wts_core
Cvco vco 0 5f
.control
save v(vco) v(th) v(xdut.vs) v(vddd)
option temp = {temp}
tran 50p $&tstop 0 50p
write {raw} v(vco) v(th) v(xdut.vs) v(vddd)
.endc
.end
"""


def simulate(folder: Path, name: str, temp: float, nominal: bool) -> int:
    """Run one conversion and return its count."""
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(
        temp=temp, what="mismatch off" if nominal else f"mismatch sample {os.environ.get('SIGNOFF_SEED', '')}",
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        nominal=".param MC_MM_SWITCH = 0" if nominal else "", vdd=os.environ["SIGNOFF_VDD"],
        vddd=os.environ["SIGNOFF_VDDD"], raw=name))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "rror" in text:
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")
    conversions = convert(folder / name)
    if len(conversions) != 1:
        raise ValueError(f"{name} holds {len(conversions)} conversions, not one")
    return conversions[0].count


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    c0 = simulate(folder, "nominal_t0", 0, nominal=True)
    c100 = simulate(folder, "nominal_t100", 100, nominal=True)
    count = simulate(folder, "sample_t27", 27, nominal=False)
    trim = two_point_trim((0.0, c0), (100.0, c100), direction((0, 100), (c0, c100)))
    print(f"count_nominal_0 = {c0}")
    print(f"count_nominal_100 = {c100}")
    print(f"count = {count}")
    print(f"reading_c = {trim.reading(count):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
