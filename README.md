# westhermsense

westhermsense is a duty-cycled on-die temperature sensor, a hard macro for a SKY130
power-management chip. The regulator's control loop polls it between conversions for thermal
foldback and shutdown. A sub-threshold NMOS stack discharges a sampled node vs, and vs biases a
current-starved ring VCO. The control logic counts the ring's rising edges in a window timed by
the chip's 20 MHz clock and returns a 12-bit count, which the host trims with two points (0 and
100 degC, F = mT + b).

The sensing stack (wts_sense), the converter's bias (wts_vcobias) and the ring (wts_vco) are drawn
in Magic, and each is signed off as a drawn leaf in its own configuration. Their extraction
(capacitance only) is simulated in every bench of the core. The level shifters and the ring's
output stage are still schematics. Several binding rows are not met yet. They stand in
`signoff/pending` with their best figures and reasons.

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
 | wts_core (SPICE level)                                                  |
 |  wts_lshift:  pd, th, vco_en from VDDD to VDDA; pd wins when VDDD is low|
 |  wts_sense:   reference -> tracking source -> T/H switch -> vs -> four  |
 |               long nfet_01v8 in series, gates on vs -> footer; 80 fF    |
 |               MIM on vs (drawn)                                         |
 |  wts_vcobias: vs -> input -> diode-connected branch -> pbias            |
 |               -> NBias up-converter -> nbias; rail reference vref       |
 |  wts_vco:     current-starved ring on a rail that VDDA does not move;   |
 |               gated stage; tap inverters -> tap, tapb                   |
 |  wts_vcoout:  mirror level shifter from the ring's taps to VDDD -> vco  |
 +-------------------------------------------------------------------------+
```

## Where things are

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with the reason for each size beside the device |
| `spice/` | the levels above the leaves: `wts_core.spice`, `westhermsense.spice` |
| `layout/` | the Magic Tcl script that draws the core's leaves (wts_sense, wts_vcobias, wts_vco) |
| `rtl/`, `tb/` | the logic and its Verilator bench |
| `benches/` | ngspice decks with their Python posts, the converter's record scripts and the crossing runs |
| `westhermsense/`, `tests/` | the measurement code and its tests |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design document, the converter's record, the crossing runs, the review table and the design failures |

`doc/design.md` describes each block, the logic and the benches. `doc/converter.md` holds the
converter's record tables, `doc/crossings.md` the runs at the crossings of the specification's
ranges, `doc/design_review.rst` every review finding with the run that covers it, and
`doc/failures.md` each design failure with its cause and fix.

## Results

Every figure below was made by one run: `.ci/run` on a clean clone of commit 8330149 (2026-12-24,
25 min 51 s on 8 cores, with two scratch simulations of a design attempt running beside it), read
from the `spec/values.csv` of each configuration under `build/signoff/`. In the core's rows
wts_sense, wts_vcobias and wts_vco are simulated from their extracted layouts (capacitance only),
and wts_lshift and wts_vcoout from their schematics (signoff labels every row of the core
"schematic" because two leaves are not drawn). The leaf rows are on the extraction alone. The run
ended SIGNOFF OPEN, with both planted faults caught. The spread testbench now simulates the
mismatch-free trim once per run instead of once per sample, which took the run from 32 min 7 s
(commit 19e4feb) to under 26 minutes.

| row | limit | tt | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| trimmed_error (degC) | <= 3 | 4.33 | 5.51 | 5.58 | missed, pending |
| untrimmed_sigma (degC, 30 samples) | <= 5 | 16.8 | | | missed, pending |
| resolution (LSB/degC) | >= 1 | 0.933 | 0.522 | 1.36 | missed, pending |
| supply_sensitivity (degC/100 mV) | <= 2 | 4.58 | 5.65 | 2.27 | missed, pending |
| first_result_time (us) | <= 6 | 5.05 | 5.05 | 5.05 | met |
| conversion_power (mW) | <= 0.25 | 0.118 | | | met |
| powerdown_current (uA) | <= 2 | | | 0.0219 | met |
| wake_time (us, stretch) | <= 1 | 0.4 | 0.4 | 0.4 | met |
| conversion_tt (us) | <= 6 | 5.05 | | | met |
| count_match (LSB) | <= 1 | 0 | 0 | 0 | met |
| bias_startup (us) | <= 1 | 0.116 | 0.278 | 0.139 | met |
| logic_bench (cases) | 0 | 0 | | | met |
| model_match, model_trimmed_error | | | | | not built, pending |
| logic_reset, flow_setup_slack, flow_hold_slack, flow_drc | | | | | not built, pending |
| vco_range_low (MHz) | >= 25 | 101.9 | 85.0 | 116.7 | met |
| vco_range_high (MHz) | <= 350 | 149.3 | 112.4 | 188.6 | met |
| vs_window_end (V) | >= 0.3 | 0.386 | 0.405 | 0.366 | met |
| stack_wiring (V) | >= 0.3 | 0.385 | 0.405 | 0.366 | met |
| track_settled (mV) | <= 5 | 0.0012 | 0.0046 | 0.0014 | met |
| stray_share (%) | <= 1 | 0.038 | 0.037 | 0.182 | met |
| vcobias_monotonic (MHz/V) | >= 0 | 201.5 | 196.4 | 137.0 | met |
| vco_supply (%/100 mV) | <= 0.6 | 0.671 | 0.871 | 0.570 | missed, pending |
| stale_valid (errors) | 0 | 0 | | | met |
| wts_sense: vs_close (V) | >= 0.35 | 0.385 | 0.405 | 0.366 | met, extracted |
| wts_vcobias: vref_rail (V) | >= 1.0 | 1.225 | 1.303 | 1.093 | met, extracted |
| wts_vco: f_ring (MHz) | 25-350 | 113.2 | 57.3 | 154.2 | met, extracted |

The three drawn leaves pass DRC and LVS in their own configurations (806, 1700 and 732 um^2).
The drawn ring runs at about 60 % of its schematic's frequency, which is why resolution is now
missed at tt and slow_cold (design failures record, section "Ring layout (wts_vco)").

## Commands

    make          # the whole-circuit conversion at tt: the counts, the first result's time and
                  # the conversion power (bench system through signoff sim)
    make test     # what CI runs: the Python tests, then signoff run of every configuration in
                  # signoff/ (every bench, the logic's bench among them), then the pending list

Longer runs are make targets outside CI, and their results are kept in `doc/`:

    make records     # the converter's record tables (doc/converter.md)
    make crossings   # the output stage, start-up and one conversion at every crossing
    make crossings-system   # the whole circuit at every crossing (doc/crossings.md)
    make layout-png  # the pictures of the drawn cells

`make test` needs `signoff`, the sign-off command installed on the project's machines. It is the
project's sign-off, and this project writes no checks of its own in its place. Only a last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which is the state of this design. The other tools (ngspice, xschem, Magic,
netgen, KLayout, Verilator, Yosys) and the SKY130 kit under `$PDK_ROOT` come with the machine.
`.ci/run` installs the Debian and Python packages that the project uses and stops if a tool is
missing.
