"""Record decks on the kit"""

from __future__ import annotations

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "xschem"
CELLS = ("wts_lshift", "wts_sense", "wts_vcobias", "wts_vco", "wts_vcoout")

# Corners as the sign-off configuration defines them
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "vddd": 1.80, "temp": 27, "rescap": "res_typical__cap_typical"},
    "slow_cold": {"process": "ss", "vdd": 1.62, "vddd": 1.62, "temp": -40, "rescap": "res_high__cap_high"},
    "fast_hot": {"process": "ff", "vdd": 1.98, "vddd": 1.98, "temp": 125, "rescap": "res_low__cap_low"},
}

MATCHING = {
    "nfet_01v8": ["sw_mm_vth0_sky130_fd_pr__nfet_01v8"],
    "native": ["sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"],
    "pfet_01v8_lvt": ["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"],
    "pfet_01v8": ["sw_mm_vth0_sky130_fd_pr__pfet_01v8"],
    "nfet_01v8_lvt": ["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"],
    "res_high_po": ["sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head"],
    "other": ["sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt"],
}

PARALLEL = 2

# Same simulator settings as the sign-off runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def header(corner: str, seed: int | None = None, keep: str | None = None) -> str:
    """Kit models at a corner; with a seed, mismatch on, only group `keep` if given."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    spec = CORNERS[corner]
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{spec['process']}", "parameters_res_nom", "parameters_cap_nom",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines.append(f".include {kit}/corners/{spec['process']}.spice")
    lines.append(f".include {kit}/corners/{spec['process']}/specialized_cells.spice")
    lines.append(f".include {kit}/rescap/{spec['rescap']}.spice")
    lines.append(f".include {kit}/rescap/{spec['rescap']}__lin.spice")
    if seed is not None:
        lines.append(f".option seed={seed}")
    if keep is not None:
        if keep not in MATCHING:
            raise ValueError(f"unknown device group {keep}")
        for group, names in MATCHING.items():
            if group != keep:
                lines += [f".param {name} = 0" for name in names]
    return "\n".join(lines) + "\n"


def netlist(replace: dict[str, tuple[str, str]] | None = None) -> str:
    """The leaf netlists; replace maps a cell to one (old, new) text substitution."""
    parts = []
    for cell in CELLS:
        path = NETLISTS / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make netlist")
        text = path.read_text()
        if replace and cell in replace:
            old, new = replace[cell]
            if text.count(old) != 1:
                raise ValueError(f"{old!r} is not found exactly once in {path}")
            text = text.replace(old, new)
        parts.append(text)
    return "\n".join(parts)


def run(folder: Path, name: str, deck: str) -> Path:
    """Run one deck in folder; return the raw file named after it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    raw = folder / name
    raw.unlink(missing_ok=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "rror" in text or not raw.is_file():
        raise RuntimeError(f"ngspice failed on {folder / name}.sp; see {log}")
    print(f"  done {name}", flush=True)
    return raw


def run_all(folder: Path, decks: dict[str, str], parallel: int = PARALLEL) -> dict[str, Path]:
    """Run decks `parallel` at a time; every failure is raised."""
    with ThreadPoolExecutor(parallel) as pool:
        futures = {name: pool.submit(run, folder, name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


CORE_DECK = """* {title}
{header}
{netlist}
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
option temp = {temp}
tran 50p $&tstop 0 50p
write {raw} v(vco) v(th) v(xdut.vs) v(vddd)
.endc
.end
"""


def core_deck(title: str, raw: str, corner: str, temp: float, seed=None, keep=None,
              replace=None, vdd=None) -> str:
    """One conversion of wts_core, at the corner's supply unless vdd is given."""
    spec = CORNERS[corner]
    return CORE_DECK.format(title=title, header=header(corner, seed, keep), netlist=netlist(replace),
                            root=ROOT, vdd=spec["vdd"] if vdd is None else vdd, vddd=spec["vddd"],
                            temp=temp, raw=raw)


# The converter alone at fixed vs, loaded by its output stage. The two blocks have their own
# VDDA sources so that one can be moved at a time.
CONVERTER_DECK = """* {title}
{header}
{netlist}
VAB vdda_bias 0 {vdd_bias}
VAV vdda_vco 0 {vdd_vco}
VD vddd 0 {vddd}
Vpd pd 0 0
Vpdb pdb 0 {vdd_bias}
Vpdbv pdbv 0 {vdd_vco}
Rrun run runs 2k
Vrun runs 0 pwl(0 0 50n 0 50.1n {vdd_vco})
Vvs vs 0 {vs}
xbias vdda_bias 0 pd pdb vs pbias nbias vref g g wts_vcobias
cw_nbias nbias 0 4f
cw_vref vref 0 4f
xvco vdda_vco 0 run pd pdbv nbias vref tap tapb wts_vco
xvcoout vddd 0 tap tapb vco wts_vcoout
Cvco vco 0 5f
.control
set num_threads=1
save v(vco) v(vddd)
option temp = {temp}
tran 20p 0.8u 0 20p
write {raw} v(vco) v(vddd)
.endc
.end
"""

SPAN_S = (0.3e-6, 0.8e-6)


def converter_deck(title: str, raw: str, corner: str, temp: float, vs: float,
                   vdd_bias=None, vdd_vco=None, replace=None) -> str:
    spec = CORNERS[corner]
    return CONVERTER_DECK.format(
        title=title, header=header(corner), netlist=netlist(replace), temp=temp, vs=vs, raw=raw,
        vdd_bias=spec["vdd"] if vdd_bias is None else vdd_bias,
        vdd_vco=spec["vdd"] if vdd_vco is None else vdd_vco, vddd=spec["vddd"])


def converter_frequency(raw: Path) -> float:
    """Mean frequency of vco's rising edges at half VDDD over the span."""
    import numpy as np

    from westhermsense.measure import mean_frequency, read_raw

    wave = read_raw(raw, ["v(vco)", "v(vddd)"])
    half = 0.5 * float(np.median(wave["v(vddd)"]))
    return mean_frequency(wave["time"], wave["v(vco)"], *SPAN_S, half)


def count(raw: Path) -> int:
    """Count of the one conversion in a core run."""
    from westhermsense.conversion import convert

    conversions = convert(raw)
    if len(conversions) != 1:
        raise ValueError(f"{raw} holds {len(conversions)} conversions, not one")
    return conversions[0].count
