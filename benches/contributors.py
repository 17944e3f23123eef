"""Converter contributors by device"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from records_kit import NETLISTS, ROOT, converter_deck, converter_frequency, run_all  # noqa: E402

CELLS = ("wts_vcobias", "wts_vco")
CORNER, TEMP, VS = "tt", 27, 0.5
GAIN_STEP_V = 1e-3
SLOPE_PCT_PER_K = 0.16
PARALLEL = 3
FOLDER = ROOT / "build" / "records" / "contributors"
TABLE = ROOT / "benches" / "records" / "contributors.csv"
GLOBALS = Path("libs.tech") / "combined" / "continuous" / "models_global.spice"

# Threshold size factors of the kit's delvto lines (models_fet.spice)
SIZE_FACTORS = {
    "nfet_01v8": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    "nfet_01v8_lvt": lambda w, l: 1.0,
    "nfet_03v3_nvt": lambda w, l: 1.37 * (0.026 * 10 / w + 0.974),
    "nfet_05v0_nvt": lambda w, l: 1.0,
    "pfet_01v8": lambda w, l: 1.0,
    "pfet_01v8_lvt": lambda w, l: 1.0,
    "pfet_01v8_hvt": lambda w, l: 1.0,
}

# The two natives draw on the kit's one native constant
CONSTANT_OF = {"nfet_03v3_nvt": "nfet_01v8_nat", "nfet_05v0_nvt": "nfet_01v8_nat"}

# Devices without a threshold or value that sets a current at DC
NO_DC_MISMATCH = ("cap_mim_m3_1", "cap_mim_m3_2")

# res_high_po as the kit's model builds it (models_resistors.spice), tt and nominal resistors
RES_HEAD_SHEET = 345.8312
RES_BODY_SHEET = 325.0
RES_BODY_DW = -0.001
RES_LENGTH_ADD = 0.247
RES_HEAD_DW = 0.1558

# wts_vcobias groups by instance name
BIAS_GROUPS = (
    (r"xm[ab]$", "input pair"),
    (r"xml[ab]$", "input load"),
    (r"xr\d+$", "R"),
    (r"xm(t|td|pt)$", "tail"),
    (r"xmps$", "pass device"),
    (r"xmpd\d+$", "compensation diode"),
    (r"xmpu\d+$", "up-converter copy"),
    (r"xm(uc|cb|nc)$", "up-converter cascode and its bias"),
    (r"xmnb\d+$", "nbias units"),
    (r"xm(pr|r\d+)$", "rail reference"),
    (r"xm(po|no|to|go|ro|ls|sw)$", "power-down switches"),
    (r"xms[pntv]$", "start-up"),
)

# Budget lines of the plan: unit, limit, groups
BUDGETS = (
    ("input pair and load", "mV", 1.0, ("input pair", "input load")),
    ("R", "%", 0.1, ("R",)),
    ("copies to the ring", "%", 0.25, ("compensation diode", "up-converter copy",
                                       "up-converter cascode and its bias", "nbias units",
                                       "pr diode and its feed")),
    ("ring", "%", 0.25, ("ring starving devices", "ring switches and inverters",
                         "rail follower and its cascode", "rail reference")),
)


class DeviceError(ValueError):
    """A netlist line this record cannot turn into one sigma."""


@dataclass
class Device:
    cell: str
    name: str
    kind: str
    pins: list[str]
    w: float
    l: float
    mult: float
    text: str
    logical: str
    sigma: float = 0.0
    group: str = ""

    @property
    def mos(self) -> bool:
        return self.kind.startswith(("nfet", "pfet"))

    @property
    def label(self) -> str:
        return f"{self.cell}.{self.name}"


def logical_lines(text: str) -> list[tuple[str, str]]:
    """(raw text, joined line) of each element, continuation lines included."""
    lines = text.splitlines()
    elements = []
    index = 0
    while index < len(lines):
        end = index + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        raw = lines[index:end]
        joined = " ".join([raw[0].rstrip()] + [line[1:].strip() for line in raw[1:]])
        elements.append(("\n".join(raw), joined))
        index = end
    return elements


def parameter(joined: str, key: str, default: float | None = None) -> float:
    """A numeric instance parameter; an expression or a missing one is an error."""
    found = re.search(rf"(?:^|\s){key}=(\S+)", joined, re.I)
    if found is None:
        if default is None:
            raise DeviceError(f"no {key} in: {joined}")
        return default
    try:
        return float(found.group(1))
    except ValueError:
        raise DeviceError(f"{key} is not a number in: {joined}") from None


def parse(cell: str, text: str) -> list[Device]:
    """Every kit device of one cell's netlist."""
    devices = []
    for raw, joined in logical_lines(text):
        if not joined[:1].lower() == "x":
            continue
        tokens = joined.split()
        model = next((i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise DeviceError(f"{cell}: no kit model in: {joined}")
        kind = tokens[model].removeprefix("sky130_fd_pr__")
        if kind in NO_DC_MISMATCH:
            continue
        pins = tokens[1:model]
        if kind.startswith(("nfet", "pfet")):
            if len(pins) != 4:
                raise DeviceError(f"{cell}: {len(pins)} pins, not 4, in: {joined}")
            w, l = parameter(joined, "W"), parameter(joined, "L")
        elif kind.startswith("res_high_po"):
            width = re.fullmatch(r"res_high_po_(\d+)p(\d+)", kind)
            w = float(f"{width.group(1)}.{width.group(2)}") if width else parameter(joined, "W")
            l = parameter(joined, "L")
        else:
            raise DeviceError(f"{cell}: no mismatch formula for {kind}")
        devices.append(Device(cell, tokens[0], kind, pins, w, l, parameter(joined, "mult", 1.0), raw, joined))
    return devices


def constants(kit: Path) -> dict[str, float]:
    """The kit's matching constants by name."""
    found = re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", kit.read_text(), re.M)
    return {name: float(value) for name, value in found}


def sigma(device: Device, table: dict[str, float]) -> float:
    """One sigma: threshold in V for a MOS device, relative value for a resistor segment."""
    if device.mos:
        if device.kind not in SIZE_FACTORS:
            raise DeviceError(f"{device.label}: no size factor for {device.kind}")
        name = f"sw_mm_vth0_sky130_fd_pr__{CONSTANT_OF.get(device.kind, device.kind)}"
        if name not in table:
            raise DeviceError(f"{device.label}: {name} is not in the kit's constants")
        return (table[name] / math.sqrt(device.w * device.l * device.mult)
                * SIZE_FACTORS[device.kind](device.w, device.l))
    if device.kind.startswith("res_high_po"):
        body, head = resistor_parts(device.w, device.l)
        body_sigma = table["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(device.w * device.l * device.mult)
        head_sigma = table["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(device.w * device.mult)
        return math.hypot(body * body_sigma, head * head_sigma) / (body + head)
    raise DeviceError(f"{device.label}: no sigma for {device.kind}")


def resistor_parts(w: float, l: float) -> tuple[float, float]:
    """Body and head of one res_high_po segment, ohms."""
    width = w + RES_BODY_DW
    return RES_BODY_SHEET * (l + RES_LENGTH_ADD) / width, RES_HEAD_SHEET / (width + RES_HEAD_DW)


def shifted(device: Device, value: float) -> str:
    """The device's element with its threshold moved by value (V), or its value by value (relative)."""
    if device.mos:
        # A source of -value ahead of the gate is a threshold step of +value for either polarity
        name, drain, _, rest = device.logical.split(None, 3)
        node = f"mm_{name.lower()}"
        return f"Vmm_{name.lower()} {node} {device.pins[1]} dc {-value:.6g}\n{name} {drain} {node} {rest}"
    body, head = resistor_parts(device.w, device.l)
    length = device.l + value * (body + head) * (device.w + RES_BODY_DW) / RES_BODY_SHEET
    return re.sub(r"(?<=\sL=)\S+", f"{length:.6g}", device.logical, count=1, flags=re.I)


def ring_group(device: Device, diodes: set[str]) -> str:
    """Group of a ring device, from what it is wired to."""
    drain, gate, source, _ = (pin.lower() for pin in device.pins)
    if re.match(r"xm(f|c|nc|pc|pg|dg|rr)$", device.name, re.I):
        return "rail follower and its cascode"
    if drain in diodes:
        return "pr diode and its feed"
    if gate == "nbias" or gate in diodes:
        return "ring starving devices"
    return "ring switches and inverters"


def bias_group(device: Device) -> str:
    for pattern, group in BIAS_GROUPS:
        if re.match(pattern, device.name, re.I):
            return group
    return "unassigned"


def group(devices: list[Device]) -> None:
    """Set each device's group."""
    diodes = {d.pins[0].lower() for d in devices
              if d.cell == "wts_vco" and d.mos and d.pins[0] == d.pins[1]} - {"vdda", "vssa"}
    for device in devices:
        device.group = bias_group(device) if device.cell == "wts_vcobias" else ring_group(device, diodes)


def devices() -> list[Device]:
    table = constants(Path(os.environ["PDK_ROOT"]) / "sky130A" / GLOBALS)
    found = []
    for cell in CELLS:
        path = NETLISTS / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make netlist")
        found += parse(cell, path.read_text())
    for device in found:
        device.sigma = sigma(device, table)
    group(found)
    return found


def root_sum_square(values) -> float:
    return math.sqrt(sum(v * v for v in values))


def main() -> int:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    found = devices()

    # Build the decks
    decks = {"nominal": converter_deck("contributors: nominal", "nominal", CORNER, TEMP, VS),
             "gain": converter_deck("contributors: vs up 1 mV", "gain", CORNER, TEMP, VS + GAIN_STEP_V)}
    first = next(d for d in found if d.mos)
    decks["null"] = converter_deck(f"contributors: 0 V at {first.label}", "null", CORNER, TEMP, VS,
                                   replace={first.cell: (first.text, shifted(first, 0.0))})
    for device in found:
        run = f"{device.cell}_{device.name.lower()}"
        decks[run] = converter_deck(f"contributors: one sigma at {device.label}", run, CORNER, TEMP, VS,
                                    replace={device.cell: (device.text, shifted(device, device.sigma))})

    # Run them
    print(f"contributors: {len(found)} devices, {len(decks)} runs at {CORNER}, {TEMP} degC, vs {VS} V, "
          f"{PARALLEL} at a time, in {FOLDER.relative_to(ROOT)}", flush=True)
    raws = run_all(FOLDER, decks, PARALLEL)
    frequency = {name: converter_frequency(raw) for name, raw in raws.items()}

    # Reduce
    nominal = frequency["nominal"]
    gain = (frequency["gain"] / nominal - 1) * 100 / (GAIN_STEP_V * 1e3)
    floor = (frequency["null"] / nominal - 1) * 100
    print(f"nominal f = {nominal / 1e6:.4f} MHz; gain {gain:.4f} %/mV at vs; "
          f"0 V source at {first.label}: {floor:+.5f} %")
    change = {d.label: (frequency[f"{d.cell}_{d.name.lower()}"] / nominal - 1) * 100 for d in found}

    # Print and write the devices
    rows = [f"# made by `make records-contributors` at commit {commit}: {CORNER}, {TEMP} degC, vs {VS} V, "
            f"nominal f {nominal / 1e6:.4f} MHz, gain {gain:.4f} %/mV",
            "# threshold step +1 sigma (gate moved down) or value step +1 sigma; "
            f"degC at {SLOPE_PCT_PER_K} %/K of the count",
            "device,cell,type,group,w_um,l_um,sigma,sigma_unit,df_f_pct,degc"]
    print("\n| device | cell | type | group | W (um) | L (um) | sigma | df/f (%) | degC |")
    print("|---|---|---|---|---|---|---|---|---|")
    for d in found:
        value, unit = (d.sigma * 1e3, "mV") if d.mos else (d.sigma * 100, "%")
        degc = abs(change[d.label]) / SLOPE_PCT_PER_K
        print(f"| {d.name} | {d.cell} | {d.kind} | {d.group} | {d.w:g} | {d.l:g} | {value:.3f} {unit} | "
              f"{change[d.label]:+.4f} | {degc:.3f} |")
        rows.append(f"{d.name},{d.cell},{d.kind},{d.group},{d.w:g},{d.l:g},{value:.4f},{unit},"
                    f"{change[d.label]:.5f},{degc:.4f}")
    TABLE.parent.mkdir(exist_ok=True)
    TABLE.write_text("\n".join(rows) + "\n")

    # Sum by group, then by budget line
    groups = {}
    for d in found:
        groups.setdefault(d.group, []).append(change[d.label])
    line_of = {g: name for name, _, _, members in BUDGETS for g in members}
    print(f"\n| group | devices | df/f (%) | degC | budget line |")
    print("|---|---|---|---|---|")
    for name, values in groups.items():
        total = root_sum_square(values)
        print(f"| {name} | {len(values)} | {total:.4f} | {total / SLOPE_PCT_PER_K:.3f} | "
              f"{line_of.get(name, 'none')} |")
    print(f"\n| budget line | df/f (%) | as budgeted | budget | degC | budget (degC) |")
    print("|---|---|---|---|---|---|")
    for name, unit, limit, members in BUDGETS:
        total = root_sum_square(v for g in members for v in groups.get(g, []))
        measured = total / abs(gain) if unit == "mV" else total
        budget_pct = limit * abs(gain) if unit == "mV" else limit
        print(f"| {name} | {total:.4f} | {measured:.3f} {unit} | {limit:g} {unit} | "
              f"{total / SLOPE_PCT_PER_K:.3f} | {budget_pct / SLOPE_PCT_PER_K:.3f} |")
    total = root_sum_square(change.values())
    budget_total = root_sum_square(limit * abs(gain) if unit == "mV" else limit for _, unit, limit, _ in BUDGETS)
    print(f"| total, every device | {total:.4f} | | | {total / SLOPE_PCT_PER_K:.3f} | "
          f"{budget_total / SLOPE_PCT_PER_K:.3f} |")
    print(f"contributors: table written to {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
