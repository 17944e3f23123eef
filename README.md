# westhermsense

westhermsense is a duty-cycled on-die temperature sensor, a hard macro for a SKY130
power-management chip. The regulator's control loop polls it between conversions for thermal
foldback and shutdown. A sub-threshold NMOS stack discharges a sampled node vs; vs biases a
current-starved ring VCO; the control logic counts VCO edges in a window timed by the chip's
20 MHz clock and returns a 12-bit count, which the host trims with two points (0 and 100 degC,
F = mT + b). The specification's limits, the architecture and the design review are in the
project's shared documents (westhermsense: specification; westhermsense: architecture;
westhermsense: design review of the architecture).

This is the first cut: every block on transistors (schematics, nothing drawn yet), the logic that
runs it, and a bench for every row of the specification but the model's. Several binding rows
are not met yet; they stand in `signoff/pending` with their best figures and reasons.

## Block diagram

```
 en, clk, rst_n                                   result[11:0], valid, ovf, err
      |                                                         ^
 +----v-------------------- wts_ctrl (SystemVerilog, VDDD) -----+----------+
 | sequencer: power-down release, wake-up wait, clk divider     |          |
 |   (hold-off, window) | VCO edge counter | stop handshake | result reg  |
 +----+------------+------------+---------------------------^-------------+
    pd|          th|      vco_en|                        vco|
 +----v------------v------------v---------------------------+--------------+
 | wts_core (SPICE level, VDDA)                                            |
 |  wts_lshift:  pd, th, vco_en from VDDD to VDDA; pd wins when VDDD is low|
 |  wts_sense:   MP1 diode load <- MN1 (pdb) ; MP2 source I_T -> MP3 T/H   |
 |               switch -> vs -> stack MN4..MN7 (four long nfet_01v8 in   |
 |               series, gates on vs) -> footer MN8 -> VSSA                |
 |  wts_vcobias: vs -> native input, degenerated, cascoded -> pbias        |
 |               (diode-connected branch); pbias -> nbias (up-converter);  |
 |               pbias -> vref (PMOS diode to VSSA, the ring's rail)       |
 |  wts_vco:     native follower: vring = vref - Vgs, a rail VDDA does not |
 |               move; NAND3 gated stage + four starved stages; tap        |
 |               inverters; DCVS buffer to VDDA swing -> vco               |
 +-------------------------------------------------------------------------+
```

Sources: leaf cells in `xschem/` (one schematic a cell, each size with its reason beside it),
levels above in `spice/` (`wts_core.spice`, `westhermsense.spice`), the logic in `rtl/` (timing
constants in `rtl/wts_timing.svh`, read by the benches too), its Verilator bench in `tb/`, the
benches in `benches/` (plain ngspice decks; Python posts and command benches beside them), the
measurement code in `westhermsense/` with its tests in `tests/`, and the sign-off configuration in
`signoff/`. Design failures met and their fixes: `docs/failures.md`; the review's findings and the
run that covers each: `docs/review.md`.

RESULTS_TABLE

## Commands

    make          # the whole-circuit conversion at tt: prints the counts, the time to the first
                  # result and the conversion power (bench system through signoff sim)
    make test     # what CI runs: the Python tests, then signoff run of signoff/westhermsense.toml
                  # (every bench, the logic's Verilator bench among them), then signoff/pending

`make test` needs `signoff`, the sign-off command installed on the project's machines: it is the
project's sign-off, and this project writes no checks of its own in its place. Only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which is the state of this first cut. The other tools (ngspice, xschem,
Verilator, Yosys) and the SKY130 kit under `$PDK_ROOT` come with the machine; `.ci/run` installs
the Debian and Python packages the project uses and stops if a tool is missing.
