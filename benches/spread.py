"""Spread testbench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from westhermsense.conversion import convert  # noqa: E402
from westhermsense.transfer import direction  # noqa: E402
from westhermsense.trim import two_point_trim  # noqa: E402

TRIM_POINTS_C = (0, 100)
SAMPLE_C = 27

DECK = """* spread: {title}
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
set num_threads=1
save v(vco) v(th) v(xdut.vs) v(vddd)
foreach tc {temps}
  option temp = $tc
  tran 50p $&tstop 0 50p
  write {name}_$tc v(vco) v(th) v(xdut.vs) v(vddd)
  destroy all
end
.endc
.end
"""


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set: run this bench through signoff")
    return value


def simulate(folder: Path, name: str, temps, nominal: bool) -> dict[int, int]:
    """Run one deck of conversions at the given temperatures and return their counts."""
    what = "mismatch off" if nominal else f"mismatch sample, seed {os.environ.get('SIGNOFF_SEED', '')}"
    title = f"conversions at {', '.join(str(t) for t in temps)} degC, {what}"
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(
        title=title, header=env("SIGNOFF_HEADER"), netlist=env("SIGNOFF_NETLIST"), root=ROOT,
        nominal=".param MC_MM_SWITCH = 0" if nominal else "", vdd=env("SIGNOFF_VDD"),
        vddd=env("SIGNOFF_VDDD"), temps=" ".join(str(t) for t in temps), name=name))
    print(f"spread: {title}", flush=True)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "rror" in log.read_text(errors="replace"):
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")

    counts = {}
    for temp in temps:
        conversions = convert(folder / f"{name}_{temp}")
        if len(conversions) != 1:
            raise ValueError(f"{name}_{temp} holds {len(conversions)} conversions, not one")
        counts[temp] = conversions[0].count
    return counts


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))

    # sample, then this sample's own mismatch-free trim points
    count = simulate(folder, "sample", (SAMPLE_C,), nominal=False)[SAMPLE_C]
    nominal = simulate(folder, "nominal", TRIM_POINTS_C, nominal=True)

    low, high = TRIM_POINTS_C
    trim = two_point_trim((float(low), nominal[low]), (float(high), nominal[high]),
                          direction(TRIM_POINTS_C, (nominal[low], nominal[high])))
    print(f"count_nominal_{low} = {nominal[low]}")
    print(f"count_nominal_{high} = {nominal[high]}")
    print(f"count = {count}")
    print(f"reading_c = {trim.reading(count):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
