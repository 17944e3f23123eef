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

## Results

Every figure below was made by one run: `.ci/run` on a clean clone of commit 91200c6 (2026-12-23),
that is `signoff run signoff/westhermsense.toml`, on the schematics (nothing is drawn or extracted
yet); read from that run's `build/signoff/westhermsense/spec/values.csv` and its posts' logs.
Corners: tt (tt, 1.80 V, 27 degC), slow_cold (ss, 1.62 V, -40 degC), fast_hot (ff, 1.98 V, 125 degC).
The verdict of that run was SIGNOFF FAIL only because two pending rows had come right and had to
leave the list (vs_window_end, stack_wiring); with the list as committed it is SIGNOFF OPEN: not
signed off.

### The specification's rows

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| trimmed error (transfer, at 1.8 V) | <= 3 degC | 3.35 | 3.51 | 6.81 | unmet, pending |
| untrimmed 1-sigma spread (spread, 30 samples, 27 degC) | <= 5 degC | 12.4 | - | - | unmet, pending |
| resolution (transfer, the flattest step) | >= 1 LSB/degC | 2.00 | 1.22 | 2.44 | met |
| supply sensitivity after trim (supply, 27 degC) | <= 2 degC/100 mV | 2.74 | 4.24 | 1.58 | unmet, pending |
| first result after power-down release (system) | <= 6 us | 5.05 | 5.05 | 5.05 | met |
| conversion power (system) | <= 0.25 mW | 0.145 | - | - | met |
| power-down current (powerdown, VDDD 1.62 V) | <= 2 uA | - | - | 0.361 | met |
| model match | <= 1 degC | - | - | - | not built yet, pending |
| model trimmed error (stretch) | <= 1.5 degC | - | - | - | not built yet |
| wake time (stretch, system) | <= 1 us | 0.40 | 0.40 | 0.40 | met |

### The project's own rows

| row | bound | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| conversion_tt: first result at tt (system) | <= 6 us | 5.05 | | | met |
| count_match: logic result against the waveform's edge count (system, 3 conversions) | <= 1 LSB | 0 | 0 | 0 | met |
| vco_range_low / vco_range_high (transfer, 7 temperatures) | 25-350 MHz | 159-256 | 139-200 | 173-311 | met |
| vs_window_end (transfer) | >= 0.3 V | 0.379 | 0.402 | 0.357 | met |
| stack_wiring: the kept wiring's vs at the close (sense) | >= 0.3 V | 0.379 | 0.401 | 0.357 | met |
| track_settled (sense) | <= 5 mV | 0.0002 | 0.0006 | 0.0002 | met |
| stray_share: MP3 off current against the stack's (sense) | <= 1 % | 0.00001 | 0.0000 | 0.044 | met |
| vcobias_monotonic: smallest df/dvs (vcoblock) | >= 0 MHz/V | 328 | 338 | 208 | met |
| vco_supply: f against VDDA at fixed vs (vcoblock) | <= 0.6 %/100 mV | 0.62 | 0.82 | 0.55 | unmet, pending |
| logic_bench: failed cases (logic, 156 cases) | 0 | 0 | | | met |
| stale_valid: stale-valid samples (logic) | 0 | 0 | | | met |

At tt the whole circuit (system bench, logic in d_cosim) converted three times back to back with
result 752, equal each time to the waveform's own count of VCO edges in the window, first valid
result 5.05 us after power-down release, 0.145 mW from VDDA. The transfer's counts at -40, 0, 27,
50, 85, 100 and 125 degC were 896, 808, 752, 705, 635, 605, 555 at tt.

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
