"""Bias network record"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from records_kit import ROOT, run_all  # noqa: E402

KIT = Path("/opt/pdk/sky130A/libs.tech/combined")
FOLDER = ROOT / "build" / "records" / "bias"
TEMPS = (-40, 0, 27, 50, 85, 100, 125)
SUPPLIES = (1.71, 1.80, 1.89)
VS_SWEEP = (0.35, 0.40, 0.45, 0.50, 0.55)
VS_FIXED = 0.5
SEEDS = range(1, 61)

# Corners as the sign-off configuration sets them, passives included
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27, "res": "typical", "par": "nom"},
    "slow_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "par": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.98, "temp": 125, "res": "low", "par": "low"},
}

# Matching groups switched off for the resistor-only samples
FET_MATCHING = ("nfet_01v8", "nfet_01v8_lvt", "nfet_01v8_nat", "pfet_01v8", "pfet_01v8_lvt",
                "pfet_01v8_hvt")

PASS = "@m.xdut.xmps.msky130_fd_pr__nfet_01v8_lvt"
CASCODE = "@m.xdut.xmuc.msky130_fd_pr__pfet_01v8_lvt"
PAIR = "@m.xdut.xmb.msky130_fd_pr__nfet_05v0_nvt"
LOAD = "@m.xdut.xmlb.msky130_fd_pr__pfet_01v8_lvt"


def header(corner, seed=None, fets=True):
    spec = CORNERS[corner]
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{spec['process']}", f"parameters_res_{spec['par']}",
                 f"parameters_cap_{spec['par']}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines.append(f".include {KIT}/corners/{spec['process']}.spice")
    if spec["process"] == "tt":
        lines.append(f".include {KIT}/corners/tt/specialized_cells.spice")
    rescap = f"res_{spec['res']}__cap_{spec['res']}"
    lines.append(f".include {KIT}/rescap/{rescap}.spice")
    lines.append(f".include {KIT}/rescap/{rescap}__lin.spice")
    if seed is not None:
        lines.append(f".option seed={seed}")
    if not fets:
        lines += [f".param sw_mm_vth0_sky130_fd_pr__{name} = 0" for name in FET_MATCHING]
    return "\n".join(lines)


BENCH = """* bias record: {title}
{header}
.include {netlist}
VA vdda 0 {vdd}
Vvs vs 0 {vs}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
xdut vdda 0 pd pdb vs pbias nbias vref g g wts_vcobias
xs1 vdda nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 vdda nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 vdda nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 vdda nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvref vref 0 20f
.control
set num_threads=1
{body}
write {raw} v(vref)
.endc
.end
"""

MEASURE = """let iin = {pass}[id]
let inb = {cascode}[id]
let off = v(xdut.x) - v(vs)
echo "REC {tag} $&iin $&inb $&v(vref) $&off $&v(xdut.x)"
""".replace("{pass}", PASS).replace("{cascode}", CASCODE)


def corner_body(corner):
    spec = CORNERS[corner]
    body = []

    # temperatures at fixed vs
    for temp in TEMPS:
        body += [f"option temp = {temp}", "op", MEASURE.format(tag=f"tc {temp}")]
    body.append(f"option temp = {spec['temp']}")

    # supply steps at the corner's temperature
    for supply in SUPPLIES:
        body += [f"alter va dc = {supply}", f"alter vpdb dc = {supply}", "op",
                 MEASURE.format(tag=f"supply {supply}")]
    body += [f"alter va dc = {spec['vdd']}", f"alter vpdb dc = {spec['vdd']}"]

    # vs sweep at the corner
    for vs in VS_SWEEP:
        body += [f"alter vvs dc = {vs}", "op", MEASURE.format(tag=f"vs {vs}")]

    # pair and load transconductance at the fixed vs
    body += [f"alter vvs dc = {VS_FIXED}", "op",
             f"let gm_in = {PAIR}[gm]", f"let gm_load = {LOAD}[gm]",
             'echo "REC gm $&gm_in $&gm_load"']
    return "\n".join(body)


def sample_body():
    return "op\n" + MEASURE.format(tag="sample 0")


def parse(log):
    rows = {}
    for line in log.read_text().splitlines():
        if line.startswith("REC "):
            words = line.split()
            if words[1] == "gm":
                rows["gm"] = [float(w) for w in words[2:]]
            else:
                rows[(words[1], words[2])] = [float(w) for w in words[3:]]
    return rows


def matching_constant(name):
    text = (KIT / "continuous" / "models_global.spice").read_text()
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise ValueError(f"no matching constant for {name} in the kit")
    return float(found.group(1))


def device_area(netlist, name):
    text = netlist.read_text().replace("\n+", " ")
    line = next(l for l in text.splitlines() if l.startswith(f"X{name} "))
    width = float(re.search(r"\bW=([0-9.]+)", line).group(1))
    length = float(re.search(r"\bL=([0-9.]+)", line).group(1))
    return width * length


def main() -> int:
    netlist = ROOT / "build" / "xschem" / "wts_vcobias.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing: run make netlist")

    # Build the decks
    decks = {}
    for corner, spec in CORNERS.items():
        decks[corner] = BENCH.format(title=corner, header=header(corner), netlist=netlist,
                                     vdd=spec["vdd"], vs=VS_FIXED, body=corner_body(corner), raw=corner)
    for seed in SEEDS:
        for fets in (True, False):
            name = f"seed{seed}" if fets else f"seed{seed}_res"
            decks[name] = BENCH.format(title=name, header=header("tt", seed, fets), netlist=netlist,
                                       vdd=1.8, vs=VS_FIXED, body=sample_body(), raw=name)

    # Run them
    print(f"bias_record: {len(decks)} runs in {FOLDER}", flush=True)
    run_all(FOLDER, decks)
    rows = {name: parse(FOLDER / f"{name}.log") for name in decks}
    for name, found in rows.items():
        if not found:
            raise RuntimeError(f"{name} printed no record lines")

    # Temperature at fixed vs
    print()
    print(f"Temperature, vs = {VS_FIXED} V, each corner's process, passives and supply")
    print()
    print("| corner | T (degC) | I_in (uA) | I_nb (uA) | I_nb/I_in | vref (V) | x - vs (mV) |")
    print("|---|---|---|---|---|---|---|")
    summary = {}
    for corner in CORNERS:
        r = rows[corner]
        for temp in TEMPS:
            iin, inb, vref, off, _ = r[("tc", str(temp))]
            print(f"| {corner} | {temp} | {iin * 1e6:.4f} | {inb * 1e6:.4f} | {inb / iin:.5f} | "
                  f"{vref:.4f} | {off * 1e3:+.3f} |")
        ratio = {t: r[("tc", str(t))][1] / r[("tc", str(t))][0] for t in TEMPS}
        vref = {t: r[("tc", str(t))][2] for t in TEMPS}
        iin = {t: r[("tc", str(t))][0] for t in TEMPS}
        summary[corner] = {
            "ratio_tc": (ratio[100] - ratio[0]) / 100 / ratio[27] * 100,
            "iin_tc": (iin[100] - iin[0]) / 100 / iin[27] * 100,
            "vref_tc": (vref[100] - vref[0]) / 100 * 1e3,
            "vref_tc_pct": (vref[100] - vref[0]) / 100 / vref[27] * 100,
            "ratio_bend": max(abs(ratio[t] - (ratio[0] + (ratio[100] - ratio[0]) * t / 100))
                              for t in TEMPS) / ratio[27] * 100,
        }
    print()
    print("| corner | I_in, 0-100 degC (%/K) | I_nb/I_in, 0-100 degC (%/K) | its bend (% of 27 degC) | "
          "vref, 0-100 degC (mV/K) | vref (%/K) |")
    print("|---|---|---|---|---|---|")
    for corner, s in summary.items():
        print(f"| {corner} | {s['iin_tc']:+.4f} | {s['ratio_tc']:+.4f} | {s['ratio_bend']:.3f} | "
              f"{s['vref_tc']:+.3f} | {s['vref_tc_pct']:+.4f} |")

    # Supply
    print()
    print(f"Supply, vs = {VS_FIXED} V, each corner's process and temperature")
    print()
    print("| corner | I_nb at 1.71 / 1.80 / 1.89 V (uA) | I_nb (%/100 mV) | I_in (%/100 mV) | "
          "vref at 1.71 / 1.80 / 1.89 V (V) | vref (mV/100 mV) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        r = rows[corner]
        inb = [r[("supply", str(s))][1] for s in SUPPLIES]
        iin = [r[("supply", str(s))][0] for s in SUPPLIES]
        vref = [r[("supply", str(s))][2] for s in SUPPLIES]

        def worst(values, relative=True):
            steps = (values[1] - values[0], values[2] - values[1])
            step = max(steps, key=abs) / 0.9
            return step / values[1] * 100 if relative else step

        print(f"| {corner} | {inb[0] * 1e6:.4f} / {inb[1] * 1e6:.4f} / {inb[2] * 1e6:.4f} | "
              f"{worst(inb):+.4f} | {worst(iin):+.4f} | {vref[0]:.5f} / {vref[1]:.5f} / {vref[2]:.5f} | "
              f"{worst(vref, False) * 1e3:+.3f} |")

    # Input range
    print()
    print("Input range, each corner's process, passives, supply and temperature")
    print()
    print("| corner | vs (V) | I_in (uA) | I_in*R - vs (mV) | off the line through 0.35 and 0.55 V (% of I_in) |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        r = rows[corner]
        points = [(vs, r[("vs", str(vs))]) for vs in VS_SWEEP]
        (v0, p0), (v1, p1) = points[0], points[-1]
        for vs, (iin, _, _, _, x) in points:
            resistance = x / iin
            line = p0[0] + (p1[0] - p0[0]) * (vs - v0) / (v1 - v0)
            print(f"| {corner} | {vs:.2f} | {iin * 1e6:.4f} | {(iin * resistance - vs) * 1e3:+.3f} | "
                  f"{(iin - line) / iin * 100:+.4f} |")

    # Offset from the matching constants
    native = matching_constant("nfet_01v8_nat")
    lvt = matching_constant("pfet_01v8_lvt")
    pair = native / np.sqrt(device_area(netlist, "ma"))
    load = lvt / np.sqrt(device_area(netlist, "mla"))
    print()
    print("Input-referred offset sigma from the matching constants (pair and load, both halves)")
    print()
    print("| corner | pair (mV) | gm_load/gm_in | load (mV) | total (mV) |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        gm_in, gm_load = rows[corner]["gm"]
        share = gm_load / gm_in
        total = np.sqrt(2) * np.hypot(pair, share * load)
        print(f"| {corner} | {np.sqrt(2) * pair * 1e3:.3f} | {share:.3f} | "
              f"{np.sqrt(2) * share * load * 1e3:.3f} | {total * 1e3:.3f} |")

    # Samples at tt
    samples = np.array([rows[f"seed{s}"][("sample", "0")] for s in SEEDS])
    res_only = np.array([rows[f"seed{s}_res"][("sample", "0")] for s in SEEDS])
    iin, inb, vref, off = samples[:, 0], samples[:, 1], samples[:, 2], samples[:, 3]
    print()
    print(f"{len(SEEDS)} mismatch samples at tt, 27 degC, vs = {VS_FIXED} V (seeds {SEEDS[0]}-{SEEDS[-1]})")
    print()
    print("| figure | sigma |")
    print("|---|---|")
    print(f"| x - vs, every device's mismatch (mV) | {np.std(off, ddof=1) * 1e3:.3f} |")
    print(f"| I_in, resistor mismatch alone (%) | {np.std(res_only[:, 0], ddof=1) / np.mean(res_only[:, 0]) * 100:.4f} |")
    print(f"| I_in, every device's mismatch (%) | {np.std(iin, ddof=1) / np.mean(iin) * 100:.4f} |")
    print(f"| I_nb/I_in (%) | {np.std(inb / iin, ddof=1) / np.mean(inb / iin) * 100:.3f} |")
    print(f"| vref (mV) | {np.std(vref, ddof=1) * 1e3:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
