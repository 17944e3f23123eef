# westhermsense

westhermsense is a duty-cycled on-die temperature sensor, a hard macro for a SKY130
power-management chip. The regulator's control loop polls it between conversions for thermal
foldback and shutdown. A sub-threshold NMOS stack discharges a sampled node vs, and vs biases a
current-starved ring VCO. The control logic counts the ring's rising edges in a window timed by
the chip's 20 MHz clock and returns a 12-bit count, which the host trims with two points (0 and
100 degC, F = mT + b).

The sensing stack (wts_sense) is drawn in Magic and signed off as a drawn leaf; its extraction is
simulated in every bench of the core. The converter, the level shifters and the output stage are
still schematics. Several binding rows are not met yet. They stand in `signoff/pending` with
their best figures and reasons.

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
| `layout/` | the Magic Tcl script that draws the core's leaves (wts_sense so far) |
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

RESULTS

## Commands

    make          # the whole-circuit conversion at tt: the counts, the first result's time and
                  # the conversion power (bench system through signoff sim)
    make test     # what CI runs: the Python tests, then signoff run of every configuration in
                  # signoff/ (every bench, the logic's bench among them), then the pending list

Longer runs are make targets outside CI, and their results are kept in `doc/`:

    make records     # the converter's record tables (doc/converter.md)
    make crossings   # the output stage, start-up and one conversion at every crossing
    make crossings-system   # the whole circuit at every crossing (doc/crossings.md)
    make layout-png  # the picture of the drawn sense cell

`make test` needs `signoff`, the sign-off command installed on the project's machines. It is the
project's sign-off, and this project writes no checks of its own in its place. Only a last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which is the state of this design. The other tools (ngspice, xschem, Magic,
netgen, KLayout, Verilator, Yosys) and the SKY130 kit under `$PDK_ROOT` come with the machine.
`.ci/run` installs the Debian and Python packages that the project uses and stops if a tool is
missing.
