"""Model testbench"""

import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from westhermsense.conversion import convert, windows  # noqa: E402
from westhermsense.measure import mean_frequency, read_raw  # noqa: E402
from westhermsense.model import (SWEEP_C, Blocks, BlockResultError, Discharge, Model, RingCurve,  # noqa: E402
                                 ideality, log_regime_capacitance_f, match, readings_at, save_blocks)
from westhermsense.timing import read_timing  # noqa: E402
from westhermsense.transfer import READINGS, TEMPERATURES, trim_errors  # noqa: E402

TIMING = read_timing(ROOT / "rtl" / "wts_timing.svh")
CONTRIBUTORS = ROOT / "benches" / "records" / "contributors.csv"
PARALLEL = 3

# converter staircase: vs from the top in 50 mV steps, 20 mV past the window's range at each
# end, each level settled for 100 ns and measured for 100 ns
VS_STEP_V = 0.05
VS_MARGIN_V = 0.02
FIRST_HOLD_S = 0.4e-6
HOLD_S = 0.2e-6
SETTLE_S = 0.1e-6
STEP_S = 10e-9
SUPPLIES_V = (1.71, 1.80, 1.89)
NOISE_BAND_HZ = (1e4, 1e11)

HEAD = """* model: {title}
.include {header}
.include {netlist}
.param vdd = {vdda}
.param vddd = {vddd}
VA vdda 0 {vdda}
VD vddd 0 {vddd}
"""

# the core converting, and the core with the ring held stopped for the discharge alone
CORE = HEAD + """.include {root}/spice/wts_core.spice
.include {root}/benches/wts_timing.spice
.include {root}/benches/stimulus.spice
{ring_off}xdut vdda 0 vddd 0 pd th {ring_enable} vco wts_core
Cvco vco 0 5f
.control
save {saved}
option temp = {temp}
tran {step} $&tstop 0 {step}
write {raw} {saved}
.endc
.end
"""

RING = HEAD + """Vpd pd_drive 0 0
Rpd pd_drive pd 2k
Vpdb pdb_drive 0 {vdda}
Rpdb pdb_drive pdb 2k
Vrun run_drive 0 pwl(0 0 50n 0 50.1n {vdda})
Rrun run_drive run 2k
Vvs vs_drive 0 pwl({staircase})
Rvs vs_drive vs 2k
xbias vdda 0 pd pdb vs pbias nbias vref g g wts_vcobias
cw_nbias nbias 0 4f
cw_vref vref 0 4f
xvco vdda 0 run pd pdb nbias vref tap tapb wts_vco
xvcoout vddd 0 tap tapb vco wts_vcoout
Cvco vco 0 5f
.control
save v(vco) v(vs)
option temp = {temp}
tran 50p {tstop:.6g} 0 50p
write {raw} v(vco) v(vs)
.endc
.end
"""

# the stack in hold, carrying a noiseless injected current near the close's
NOISE = HEAD + """Vpdb pdb 0 {vdda}
Vth th 0 {vdda}
Iinj 0 vs dc {current:.6g} ac 1
xsense vdda 0 pdb th vs wts_sense
cw_vs vs 0 1.5f
.control
option temp = {temp}
op
print v(vs)
noise v(vs) Iinj dec 20 {band[0]:g} {band[1]:g}
setplot noise2
print onoise_total
.endc
.end
"""

NOISE_OP = HEAD + """Vpdb pdb 0 {vdda}
Vth th 0 {vdda}
Iinj 0 vs dc 1n
xsense vdda 0 pdb th vs wts_sense
cw_vs vs 0 1.5f
.control
option temp = {temp}
foreach current 10p 30p 100p 300p 1n 3n 10n 30n
  alter iinj dc = $current
  op
  print v(vs)
end
.endc
.end
"""


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set: run this bench through signoff")
    return value


def fill(template: str, title: str, **fields) -> str:
    return template.format(title=title, header=env("SIGNOFF_HEADER"), netlist=env("SIGNOFF_NETLIST"),
                           root=ROOT, vddd=env("SIGNOFF_VDDD"), **fields)


def tag(temp: float) -> str:
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def levels(discharges) -> list[float]:
    """Staircase levels that cover every discharge's window."""
    low = min(float(d.vs_v.min()) for d in discharges) - VS_MARGIN_V
    high = max(float(d.vs_v.max()) for d in discharges) + VS_MARGIN_V
    top, bottom = int(np.ceil(high / VS_STEP_V)), int(np.floor(low / VS_STEP_V))
    return [round(k * VS_STEP_V, 3) for k in range(top, bottom - 1, -1)]


def staircase(vs_levels) -> tuple[str, float]:
    points = [f"0 {vs_levels[0]}"]
    t = FIRST_HOLD_S
    for previous, level in zip(vs_levels, vs_levels[1:]):
        points += [f"{t:.6g} {previous}", f"{t + STEP_S:.6g} {level}"]
        t += HOLD_S
    return " ".join(points), t


def points(vdda: float) -> list[tuple[float, float]]:
    """(temperature, VDDA) of every block result: seven temperatures, and 27 degC at the supply row's supplies."""
    return [(t, vdda) for t in TEMPERATURES] + [(27.0, s) for s in SUPPLIES_V if abs(s - vdda) > 1e-6]


def name(temp: float, vdda: float) -> str:
    return f"{tag(temp)}_v{vdda:.2f}"


def first_decks(vdda: float) -> dict[str, str]:
    """The core's conversions, the discharges and the stack's operating points."""
    found = {}
    for temp, supply in points(vdda):
        found[f"sense_{name(temp, supply)}"] = fill(
            CORE, f"discharge at {temp:g} degC, {supply:.2f} V, ring stopped", vdda=supply, temp=temp,
            ring_off="Vring_off ring_off 0 0\n", ring_enable="ring_off", step="1n",
            saved="v(th) v(xdut.vs) v(vddd)", raw=f"sense_{name(temp, supply)}")
    noise_temp = float(env("SIGNOFF_TEMP"))
    found["noise_op"] = fill(NOISE_OP, f"stack in hold at {noise_temp:g} degC", vdda=vdda, temp=noise_temp)
    for temp in TEMPERATURES:
        found[f"core_{tag(temp)}"] = fill(CORE, f"core converting at {temp:g} degC", vdda=vdda, temp=temp,
                                          ring_off="", ring_enable="vco_en", step="50p",
                                          saved="v(vco) v(th) v(xdut.vs) v(vddd)", raw=f"core_{tag(temp)}")
    return found


def ring_decks(vdda: float, vs_levels) -> dict[str, str]:
    stairs, tstop = staircase(vs_levels)
    return {f"ring_{name(temp, supply)}": fill(RING, f"converter at {temp:g} degC, {supply:.2f} V", vdda=supply,
                                               temp=temp, staircase=stairs, tstop=tstop,
                                               raw=f"ring_{name(temp, supply)}")
            for temp, supply in points(vdda)}


def simulate(folder: Path, name: str, deck: str) -> str:
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "rror" in text:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp; see {folder / name}.log")
    print(f"  done {name}", flush=True)
    return text


def discharge(path: Path, temp: float, vdda: float) -> tuple[Discharge, float]:
    """vs over the counting window, and vs at its close."""
    wave = read_raw(path, ["v(th)", "v(xdut.vs)", "v(vddd)"])
    found = windows(wave["time"], wave["v(th)"], TIMING, 0.5 * float(np.max(wave["v(th)"])))
    if len(found) != 1:
        raise BlockResultError(f"{path}: {len(found)} windows, not one")
    window = found[0]
    if window.t_close > wave["time"][-1]:
        raise BlockResultError(f"{path}: the window closes after the waveform ends")
    t = np.linspace(0.0, window.t_close - window.t_open, 701)
    vs = np.interp(t + window.t_open, wave["time"], wave["v(xdut.vs)"])
    return Discharge(temp, vdda, t, vs), float(vs[-1])


def ring_curve(path: Path, temp: float, vdda: float, vs_levels) -> RingCurve:
    wave = read_raw(path, ["v(vco)", "v(vs)"])
    half = 0.5 * float(env("SIGNOFF_VDDD"))
    f, vs = [], []
    starts = [FIRST_HOLD_S - HOLD_S] + [FIRST_HOLD_S + HOLD_S * k for k in range(len(vs_levels) - 1)]
    for start in starts:
        begin, end = start + SETTLE_S, start + HOLD_S
        f.append(mean_frequency(wave["time"], wave["v(vco)"], begin, end, half))
        vs.append(float(np.mean(wave["v(vs)"][(wave["time"] >= begin) & (wave["time"] <= end)])))
    return RingCurve(temp, vdda, np.array(vs), np.array(f))


def spread_record() -> dict[str, float]:
    """Relative count sigma of each device group of the converter, its devices added in squares."""
    if not CONTRIBUTORS.is_file():
        raise BlockResultError(f"{CONTRIBUTORS} is missing: run make records-contributors")
    rows = [line for line in CONTRIBUTORS.read_text().splitlines() if line and not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise BlockResultError(f"{CONTRIBUTORS} holds no devices")
    missing = {"device", "cell", "group", "df_f_pct"} - set(table[0])
    if missing:
        raise BlockResultError(f"{CONTRIBUTORS}: no column {', '.join(sorted(missing))}")
    squares: dict[str, float] = {}
    for row in table:
        key = f"{row['cell']} {row['group']}"
        value = float(row["df_f_pct"])
        if not math.isfinite(value):
            raise BlockResultError(f"{CONTRIBUTORS}: {row['device']} has df_f_pct {row['df_f_pct']}")
        squares[key] = squares.get(key, 0.0) + value ** 2
    return {key: math.sqrt(total) for key, total in squares.items()}


def noise_estimate(folder: Path, vdda: float, vs_close: float) -> float:
    """rms noise on vs in hold, from .noise, with the stack carrying the current that holds vs at the close."""
    text = (folder / "noise_op.log").read_text(errors="replace")
    levels = [float(x) for x in re.findall(r"^v\(vs\) = ([-+0-9.eE]+)", text, re.M)]
    currents = np.array([10e-12, 30e-12, 100e-12, 300e-12, 1e-9, 3e-9, 10e-9, 30e-9])
    if len(levels) != len(currents):
        raise BlockResultError(f"noise_op.log: {len(levels)} operating points, not {len(currents)}")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise BlockResultError(f"noise_op.log: vs does not rise with the injected current: {levels}")
    if not levels[0] < vs_close < levels[-1]:
        raise BlockResultError(f"vs at the close, {vs_close:.4f} V, is outside the stack's {levels[0]:.4f}"
                               f"..{levels[-1]:.4f} V")
    current = float(np.exp(np.interp(vs_close, levels, np.log(currents))))
    temp = float(env("SIGNOFF_TEMP"))
    text = simulate(folder, "noise", fill(NOISE, f"noise on vs at {temp:g} degC", vdda=vdda, temp=temp,
                                          current=current, band=NOISE_BAND_HZ))
    total = re.findall(r"^onoise_total = ([-+0-9.eE]+)", text, re.M)
    if len(total) != 1 or not float(total[0]) > 0:
        raise BlockResultError("noise.log: no positive onoise_total")
    return float(total[0])


def netlist_label() -> str:
    text = Path(env("SIGNOFF_NETLIST")).read_text()
    drawn = re.findall(r"^\* (\w+), extracted by Magic", text, re.M)
    cells = re.findall(r"^\.subckt (\w+)", text, re.M | re.I)
    schematic = [c for c in cells if c not in drawn]
    if not drawn:
        return "schematic"
    return f"extracted ({', '.join(drawn)})" + (f", schematic ({', '.join(schematic)})" if schematic else "")


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    vdda = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    label = netlist_label()

    # simulate the discharges first, and the converter over the range they span
    with ThreadPoolExecutor(PARALLEL) as pool:
        first = first_decks(vdda)
        print(f"model: {len(first)} runs at {corner}, {PARALLEL} at a time, in {folder}", flush=True)
        jobs = {run: pool.submit(simulate, folder, run, deck) for run, deck in first.items()}
        discharges, closes = [], {}
        for temp, supply in points(vdda):
            jobs[f"sense_{name(temp, supply)}"].result()
            one, closes[(temp, supply)] = discharge(folder / f"sense_{name(temp, supply)}", temp, supply)
            discharges.append(one)
        vs_levels = levels(discharges)
        print(f"model: converter from {vs_levels[0]} to {vs_levels[-1]} V in {len(vs_levels)} steps", flush=True)
        rings = ring_decks(vdda, vs_levels)
        jobs.update({run: pool.submit(simulate, folder, run, deck) for run, deck in rings.items()})
        for job in jobs.values():
            job.result()

    # block results
    rings = [ring_curve(folder / f"ring_{name(temp, supply)}", temp, supply, vs_levels)
             for temp, supply in points(vdda)]
    noise_temp = float(env("SIGNOFF_TEMP"))
    nearest = min(TEMPERATURES, key=lambda t: abs(t - noise_temp))
    noise_v = noise_estimate(folder, vdda, closes[(nearest, vdda)])
    blocks = Blocks(corner, vdda, tuple(discharges), tuple(rings), noise_v, noise_temp, spread_record())
    save_blocks(blocks, folder / "blocks.json")

    # transistor readings
    counts = []
    for temp in TEMPERATURES:
        conversions = convert(folder / f"core_{tag(temp)}")
        if len(conversions) != 1:
            raise BlockResultError(f"core_{tag(temp)} holds {len(conversions)} conversions, not one")
        counts.append(conversions[0].count)
    transistor = {t: t + e for t, e in trim_errors(TEMPERATURES, counts).items()}

    # model
    model = Model(blocks)
    modelled = readings_at(model)
    worst_at, worst = match(modelled, transistor)
    sweep = np.array(SWEEP_C)
    sweep_error = model.trimmed_error(sweep)
    slope, offset, curvature = model.polynomial()
    supply_readings = model.supply_readings(SUPPLIES_V)

    print(f"transistor readings: {label}; model readings: model")
    for temp, count in zip(TEMPERATURES, counts):
        print(f"count_{tag(temp)} = {count}")
        print(f"count_model_{tag(temp)} = {float(model.count(temp)):.3f}")
    for temp in READINGS:
        print(f"reading_{tag(temp)}_c = {transistor[temp]:.4f}")
        print(f"reading_model_{tag(temp)}_c = {modelled[temp]:.4f}")
    print(f"match_worst_at_c = {worst_at:g}")
    print(f"match_max_c = {worst:.4f}")
    print(f"trim_err_worst_at_c = {float(sweep[np.argmax(np.abs(sweep_error))]):g}")
    print(f"trim_err_max_c = {float(np.max(np.abs(sweep_error))):.4f}")
    print(f"slope_lsb_per_c = {slope:.4f}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"curvature_lsb_per_c2 = {curvature:.6f}")
    print(f"supply_shift_c_per_100mv = {model.supply_shift_c_per_100mv(SUPPLIES_V):.4f}")
    print(f"mismatch_sigma_c = {model.mismatch_sigma_c():.3f}")
    print(f"noise_vs_uv_estimate = {noise_v * 1e6:.2f}")
    opening = TIMING["HOLDOFF_CYC"] * TIMING["CLK_PERIOD_PS"] * 1e-12
    n = ideality(blocks.discharge(nearest, vdda), opening)
    print(f"noise_n = {n:.3f}")
    print(f"noise_c_equiv_ff = {log_regime_capacitance_f(n, noise_temp, noise_v) * 1e15:.1f}")
    print(f"noise_c_rms_estimate = {model.noise_c_rms():.4f}")

    # what the datasheet reads
    summary = {
        "corner": corner,
        "labels": {"model": "model", "transistor": label},
        "transistor": {"temps_c": list(TEMPERATURES), "counts": counts,
                       "readings_c": [transistor[t] for t in READINGS]},
        "model": {"temps_c": sweep.tolist(), "counts": model.count(sweep).tolist(),
                  "trim_error_c": sweep_error.tolist(),
                  "readings_c_at": {"temps_c": list(READINGS), "readings_c": [modelled[t] for t in READINGS]}},
        "supply": {"vdda_v": list(SUPPLIES_V), "readings_c": [supply_readings[v] for v in SUPPLIES_V]},
        "figures": {"slope_lsb_per_c": slope, "offset_lsb": offset, "curvature_lsb_per_c2": curvature,
                    "supply_shift_c_per_100mv": model.supply_shift_c_per_100mv(SUPPLIES_V),
                    "mismatch_sigma_c": model.mismatch_sigma_c(), "noise_vs_v_rms_estimate": noise_v,
                    "noise_c_rms_estimate": model.noise_c_rms(), "match_max_c": worst,
                    "trim_err_max_c": float(np.max(np.abs(sweep_error)))},
    }
    (folder / "model.json").write_text(json.dumps(summary, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
