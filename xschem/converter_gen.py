"""Converter schematics"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Pin offsets of the kit's MOS symbols: drain, gate, source, body
NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}


def mos(name, model, w, l, d, g, s, b, note):
    return {"name": name, "model": model, "w": w, "l": l, "d": d, "g": g, "s": s, "b": b, "note": note}


def instance(dev, x, y, lab):
    model = dev["model"]
    w, l = dev["w"], dev["l"]
    area = round(w * 0.29, 4)
    perim = round(2 * w + 0.58, 4)
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={dev['name']} L={l} W={w} nf=1 "
             f"ad={area} as={area} pd={perim} ps={perim} model={model} spiceprefix=X mult=1}}"]
    pins = PMOS_PINS if model.startswith("pfet") else NMOS_PINS
    for pin, (dx, dy) in pins.items():
        flip = 0 if pin == "g" else 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{next(lab)} "
                     f"sig_type=std_logic lab={dev[pin]}}}")
    lines.append(f"T {{{dev['note']}}} {x + 80} {y - 20} 0 0 0.22 0.22 {{}}")
    return lines


def counter():
    n = 0
    while True:
        n += 1
        yield n


def schematic(title, ports, groups):
    lab = counter()
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{title}}} -400 -1000 0 0 0.3 0.3 {{}}"]
    for i, (kind, name) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} -400 {-900 + 40 * i} 0 0 {{name=p{i + 1} lab={name}}}")
    for column, (heading, devices) in enumerate(groups):
        x = 200 + 900 * column
        out.append(f"T {{{heading}}} {x - 40} -900 0 0 0.35 0.35 {{layer=8}}")
        for row, dev in enumerate(devices):
            out += instance(dev, x, -750 + 180 * row, lab)
    return "\n".join(out) + "\n"


N, NL, P, PL, NAT = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "nfet_03v3_nvt"

VCOBIAS = schematic(
    "wts_vcobias",
    [("iopin", "VDDA"), ("iopin", "VSSA"), ("ipin", "pd"), ("ipin", "pdb"), ("ipin", "vs"),
     ("opin", "pbias"), ("opin", "nbias"), ("opin", "vref")],
    [("input branch", [
        mos("mi1", NL, 20, 4, "nd", "vs", "VSSA", "VSSA",
            "reads vs directly in weak inversion; W*L 80 um^2 for 0.61 mV of Vth sigma"),
        mos("mcas", N, 4, 0.5, "pbias", "vref", "nd", "VSSA",
            "cascode, gate on vref: keeps VDDA off nd and cuts the branch in power-down"),
        mos("mpd", PL, 16, 8, "pbias", "pbias", "VDDA", "VDDA",
            "diode of the input current; W*L 128 um^2 for 1 mV, pbias above 0.85 V at 7 uA"),
        mos("mpo", P, 0.42, 0.15, "pbias", "pdb", "VDDA", "VDDA",
            "pulls pbias to VDDA in power-down"),
    ]), ("NBias up-converter", [
        mos("mpu", PL, 32, 8, "nbias", "pbias", "VDDA", "VDDA",
            "2:1 copy into the nbias diode; more current pushes the ring into its drive limit"),
        mos("mnu", N, 4, 4, "nbias", "nbias", "VSSA", "VSSA",
            "nbias diode, as the ring's starving NMOS"),
        mos("mno", N, 0.42, 0.15, "nbias", "pd", "VSSA", "VSSA",
            "holds nbias at VSSA in power-down"),
    ]), ("ring-rail reference", [
        mos("mpr", PL, 16, 8, "vref", "pbias", "VDDA", "VDDA",
            "1:1 copy into the vref diode"),
        mos("mr1", P, 4, 4, "VSSA", "VSSA", "vref", "vref",
            "PMOS diode to VSSA: vref about 1.2-1.4 V, independent of VDDA"),
        mos("mro", N, 0.42, 0.15, "vref", "pd", "VSSA", "VSSA",
            "holds vref at VSSA in power-down"),
    ]), ("start-up", [
        mos("mst1", N, 0.42, 2, "VDDA", "pbias", "xst", "VSSA",
            "lifts vref while pbias sits at VDDA; off once running (pbias under vref)"),
        mos("mst2", N, 0.42, 0.15, "xst", "pdb", "vref", "VSSA",
            "opens the start-up path in power-down"),
    ])])

VCO = schematic(
    "wts_vco",
    [("iopin", "VDDA"), ("iopin", "VSSA"), ("ipin", "run"), ("ipin", "pdb"), ("ipin", "nbias"),
     ("ipin", "vref"), ("opin", "tap"), ("opin", "tapb")],
    [("ring rail and PMOS bias", [
        mos("mf", NAT, 28, 0.9, "VDDA", "vref", "vring", "VSSA",
            "native follower: vring = vref - Vgs, a rail that VDDA does not set"),
        mos("mnb", N, 4, 4, "pr", "nbias", "VSSA", "VSSA",
            "copy of nbias into the pr diode, as mnu"),
        mos("mpb", PL, 8, 2, "pr", "pr", "vring", "vring",
            "pr diode on vring, as the starving PMOS"),
        mos("mph", PL, 0.84, 0.35, "pr", "pdb", "vring", "vring",
            "holds pr at vring in power-down, so the starving PMOS are off"),
    ])] + [
        (f"stage {k}" + (": NAND2 (run, n5), starved" if k == 1 else ": starved inverter"),
         ([mos("g1h", PL, 0.84, 0.35, "n1", "run", "vring", "vring",
               "holds n1 at vring while the ring is stopped; off when running")] if k == 1 else []) + [
            mos(f"s{k}p", PL, 8, 2, f"h{k}", "pr", "vring", "vring",
                "starving PMOS, a separate instance a stage"),
            mos(f"s{k}a", PL, 2, 0.5, f"n{k}", f"n{(k + 3) % 5 + 1}", f"h{k}", "vring",
                "switch PMOS; L 0.5 for matching, its load set by the starving current"),
            mos(f"s{k}b", N, 1, 0.5, f"n{k}", f"n{(k + 3) % 5 + 1}",
                "g1" if k == 1 else f"f{k}", "VSSA",
                "switch NMOS; L 0.5 brings its Vth sigma from 24 to about 7 mV"),
        ] + ([mos("g1d", N, 1, 0.5, "g1", "run", "f1", "VSSA",
                  "run input in series, as s1b")] if k == 1 else []) + [
            mos(f"s{k}n", N, 4, 4, f"f{k}", "nbias", "VSSA", "VSSA",
                "starving NMOS, a copy of mnu, a separate instance a stage"),
        ]) for k in range(1, 6)] + [
        ("tap buffers", [
            mos("t1p", PL, 0.84, 0.35, "tap", "n2", "vring", "vring", "tap inverter on vring"),
            mos("t1n", N, 0.42, 0.15, "tap", "n2", "VSSA", "VSSA", "tap inverter on vring"),
            mos("t2p", PL, 0.84, 0.35, "tapb", "n1", "vring", "vring", "tapb inverter on vring"),
            mos("t2n", N, 0.42, 0.15, "tapb", "n1", "VSSA", "VSSA", "tapb inverter on vring"),
        ])])


def main() -> int:
    for cell, text in (("wts_vcobias", VCOBIAS), ("wts_vco", VCO)):
        (HERE / f"{cell}.sch").write_text(text)
        print(f"wrote xschem/{cell}.sch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
