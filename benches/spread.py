"""Spread testbench"""

import fcntl
import hashlib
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


def write_deck(folder: Path, name: str, temp: float, nominal: bool) -> Path:
    """Write the deck of one conversion."""
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(
        temp=temp, what="mismatch off" if nominal else f"mismatch sample {os.environ.get('SIGNOFF_SEED', '')}",
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        nominal=".param MC_MM_SWITCH = 0" if nominal else "", vdd=os.environ["SIGNOFF_VDD"],
        vddd=os.environ["SIGNOFF_VDDD"], raw=name))
    return deck


def start(folder: Path, name: str, temp: float, nominal: bool) -> subprocess.Popen:
    """Start one conversion in ngspice."""
    deck = write_deck(folder, name, temp, nominal)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder: Path, name: str, run: subprocess.Popen) -> int:
    """Wait for one conversion and return its count."""
    run.wait()
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    if run.returncode != 0 or "rror" in text:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp; see {log}")
    conversions = convert(folder / name)
    if len(conversions) != 1:
        raise ValueError(f"{name} holds {len(conversions)} conversions, not one")
    return conversions[0].count


def nominal_key() -> str:
    """Hash of everything the mismatch-free conversions depend on."""
    digest = hashlib.sha256()
    for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines():
        # sample number and seed: mismatch is off in these runs
        if line.startswith("*") or line.startswith(".option seed"):
            continue
        digest.update(line.encode() + b"\n")
    for path in (os.environ["SIGNOFF_NETLIST"], ROOT / "spice/wts_core.spice",
                 ROOT / "benches/wts_timing.spice", ROOT / "benches/stimulus.spice", __file__):
        digest.update(Path(path).read_bytes())
    digest.update(f"{os.environ['SIGNOFF_VDD']} {os.environ['SIGNOFF_VDDD']}".encode())
    return digest.hexdigest()[:16]


def nominal_counts(folder: Path) -> tuple[int, int]:
    """Counts of the mismatch-free sensor at 0 and 100 degC, once for all samples of this run."""
    shared = folder.parent / f"nominal_{nominal_key()}"
    with open(folder.parent / f"{shared.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = shared / "counts.txt"
        if result.exists():
            print(f"nominal trim read from {shared}")
            c0, c100 = (int(word) for word in result.read_text().split())
            return c0, c100

        # simulate both trim points side by side
        print(f"nominal trim simulated in {shared}")
        shared.mkdir(exist_ok=True)
        runs = {name: start(shared, name, temp, nominal=True)
                for name, temp in (("nominal_t0", 0), ("nominal_t100", 100))}

        # wait for both, so that a failed one leaves no run behind for the next sample
        for run in runs.values():
            run.wait()
        c0 = finish(shared, "nominal_t0", runs["nominal_t0"])
        c100 = finish(shared, "nominal_t100", runs["nominal_t100"])
        result.with_suffix(".tmp").write_text(f"{c0} {c100}\n")
        result.with_suffix(".tmp").rename(result)
        return c0, c100


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    count = finish(folder, "sample_t27", start(folder, "sample_t27", 27, nominal=False))
    c0, c100 = nominal_counts(folder)
    trim = two_point_trim((0.0, c0), (100.0, c100), direction((0, 100), (c0, c100)))
    print(f"count_nominal_0 = {c0}")
    print(f"count_nominal_100 = {c100}")
    print(f"count = {count}")
    print(f"reading_c = {trim.reading(count):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
