# westhermsense crossing runs

The three locked corners (tt, slow_cold and fast_hot) tie process, supply, temperature and
passives together. The specification's ranges also allow their crossings, and each block's
shortest bench is run once at these, outside CI. They have their own sign-off configuration,
benches/crossings.toml, which CI does not read. You run them with:

    make -j2 crossings           # vcoout, startup, stability and conversion at every crossing
    make -j2 crossings-system    # the whole circuit, logic in d_cosim (about 5 minutes each)

Each run is `signoff sim benches/crossings.toml BENCH --corner CROSSING`, and its log and deck stay
in build/crossings/. The targets collect the one-line results in build/crossings/summary.txt.
`make crossings-system SYSTEM_CORNERS="..."` runs a subset of the crossings.

## Crossings

| crossing | process | VDDA (V) | VDDD (V) | temperature (degC) | res and cap |
|---|---|---|---|---|---|
| ss_m40_1v62 | ss | 1.62 | 1.62 | -40 | typical |
| ff_125_1v62 | ff | 1.62 | 1.62 | 125 | typical |
| sf_m40_1v62 | sf | 1.62 | 1.62 | -40 | typical |
| sf_m40_1v98 | sf | 1.98 | 1.98 | -40 | typical |
| sf_125_1v62 | sf | 1.62 | 1.62 | 125 | typical |
| sf_125_1v98 | sf | 1.98 | 1.98 | 125 | typical |
| fs_m40_1v62 | fs | 1.62 | 1.62 | -40 | typical |
| fs_m40_1v98 | fs | 1.98 | 1.98 | -40 | typical |
| fs_125_1v62 | fs | 1.62 | 1.62 | 125 | typical |
| fs_125_1v98 | fs | 1.98 | 1.98 | 125 | typical |
| ff_rc_high | ff | 1.98 | 1.98 | 125 | high |
| ss_rc_low | ss | 1.62 | 1.62 | -40 | low |

## Benches

| bench | block | what it shows |
|---|---|---|
| vcoout | wts_vcoout alone | every vco edge at taps of 0.7 V (50 MHz), 1.0 V and VDDA (350 MHz), each with VDDD at 1.62 and 1.98 V, so VDDD sits above and below VDDA; its VDDD current with the taps parked |
| startup | wts_core from power-down | pbias, nbias, vref, g and x within 1 % of their final values (row bias_startup, at most 1 us) |
| stability | wts_vcobias, loaded by wts_vco and wts_vcoout | phase margin of the input loop at vs 0.35, 0.45 and 0.55 V (row input_loop_margin, at least 45 degrees) |
| conversion | wts_core | one conversion at the crossing's temperature: the ring runs, the output stage passes its edges, vs at the window's close |
| system | westhermsense with the logic | three conversions, result against the waveform's count (count_match) |

The vcoout bench sets VDDD inside the deck, so its result does not depend on the crossing's VDDD.
It contains no resistor or capacitor of the kit, so the passives do not move it either.

## Results

A run passes when the bench ran to its end and its figures hold: no bad case in vcoout, a
settling time within 1 us in startup, a phase margin of 45 degrees or more in stability, a count with the ring inside 25-350 MHz and vs above 0.3 V
in conversion, and count_err_lsb within 1 LSB in system.

### vcoout

| crossing | duty cycle of vco | bad cases | VDDD current parked, taps at VSSA / at 0.36 V (nA) | verdict | command |
|---|---|---|---|---|---|
| ss_m40_1v62 | 0.210-0.560 | 0 | 1.0 / 1 | pass | `signoff sim benches/crossings.toml vcoout --corner ss_m40_1v62` |
| ff_125_1v62 | 0.489-0.543 | 0 | 629.1 / 10472 | pass | `signoff sim benches/crossings.toml vcoout --corner ff_125_1v62` |
| sf_m40_1v62 | 0.470-0.542 | 0 | 1.1 / 8 | pass | `signoff sim benches/crossings.toml vcoout --corner sf_m40_1v62` |
| sf_m40_1v98 | 0.470-0.543 | 0 | 1.1 / 8 | pass | `signoff sim benches/crossings.toml vcoout --corner sf_m40_1v98` |
| sf_125_1v62 | 0.485-0.545 | 0 | 71.1 / 6345 | pass | `signoff sim benches/crossings.toml vcoout --corner sf_125_1v62` |
| sf_125_1v98 | 0.485-0.546 | 0 | 71.1 / 6345 | pass | `signoff sim benches/crossings.toml vcoout --corner sf_125_1v98` |
| fs_m40_1v62 | 0.162-0.552 | 0 | 1.3 / 2 | pass | `signoff sim benches/crossings.toml vcoout --corner fs_m40_1v62` |
| fs_m40_1v98 | 0.162-0.553 | 0 | 1.3 / 2 | pass | `signoff sim benches/crossings.toml vcoout --corner fs_m40_1v98` |
| fs_125_1v62 | 0.476-0.558 | 0 | 269.1 / 2344 | pass | `signoff sim benches/crossings.toml vcoout --corner fs_125_1v62` |
| fs_125_1v98 | 0.476-0.560 | 0 | 269.1 / 2344 | pass | `signoff sim benches/crossings.toml vcoout --corner fs_125_1v98` |
| ff_rc_high | 0.489-0.544 | 0 | 629.1 / 10472 | pass | `signoff sim benches/crossings.toml vcoout --corner ff_rc_high` |
| ss_rc_low | 0.210-0.560 | 0 | 1.0 / 1 | pass | `signoff sim benches/crossings.toml vcoout --corner ss_rc_low` |

### startup

These runs are of the second cut of wts_vcobias. The settling time now also waits for g and x, and
th stays low, so the input loop settles saturated, with g near VDDA.

| crossing | t_settle_us | pbias / nbias / vref / g / x settled (V) | verdict | command |
|---|---|---|---|---|
| ss_m40_1v62 | 0.169 | 0.738 / 0.919 / 1.355 / 1.608 / 0.731 | pass | `signoff sim benches/crossings.toml startup --corner ss_m40_1v62` |
| ff_125_1v62 | 0.231 | 1.075 / 0.943 / 1.156 / 1.604 / 0.981 | pass | `signoff sim benches/crossings.toml startup --corner ff_125_1v62` |
| sf_m40_1v62 | 0.164 | 0.695 / 0.858 / 1.375 / 1.608 / 0.691 | pass | `signoff sim benches/crossings.toml startup --corner sf_m40_1v62` |
| sf_m40_1v98 | 0.123 | 1.015 / 0.922 / 1.421 / 1.969 / 1.009 | pass | `signoff sim benches/crossings.toml startup --corner sf_m40_1v98` |
| sf_125_1v62 | 0.196 | 0.903 / 0.908 / 1.191 / 1.603 / 0.883 | pass | `signoff sim benches/crossings.toml startup --corner sf_125_1v62` |
| sf_125_1v98 | 0.165 | 1.215 / 0.992 / 1.241 / 1.963 / 1.191 | pass | `signoff sim benches/crossings.toml startup --corner sf_125_1v98` |
| fs_m40_1v62 | 0.144 | 0.913 / 0.954 / 1.322 / 1.608 / 0.854 | pass | `signoff sim benches/crossings.toml startup --corner fs_m40_1v62` |
| fs_m40_1v98 | 0.121 | 1.231 / 1.012 / 1.363 / 1.968 / 1.166 | pass | `signoff sim benches/crossings.toml startup --corner fs_m40_1v98` |
| fs_125_1v62 | 0.251 | 1.130 / 0.988 / 1.123 / 1.606 / 0.940 | pass | `signoff sim benches/crossings.toml startup --corner fs_125_1v62` |
| fs_125_1v98 | 0.198 | 1.438 / 1.071 / 1.171 / 1.965 / 1.246 | pass | `signoff sim benches/crossings.toml startup --corner fs_125_1v98` |
| ff_rc_high | 0.188 | 1.409 / 0.986 / 1.182 / 1.964 / 1.298 | pass | `signoff sim benches/crossings.toml startup --corner ff_rc_high` |
| ss_rc_low | 0.157 | 0.723 / 0.942 / 1.369 / 1.606 / 0.715 | pass | `signoff sim benches/crossings.toml startup --corner ss_rc_low` |

### stability

These runs are of the second cut of wts_vcobias, with the first cut's ring as its load. The row
input_loop_margin asks 45 degrees.

| crossing | phase_margin_deg | ugf_mhz | margin at vs 0.35 / 0.45 / 0.55 V (deg) | verdict | command |
|---|---|---|---|---|---|
| ss_m40_1v62 | 71.4 | 19.4 | 72.7 / 71.4 / 71.4 | pass | `signoff sim benches/crossings.toml stability --corner ss_m40_1v62` |
| ff_125_1v62 | 66.6 | 7.4 | 66.6 / 68.1 / 69.0 | pass | `signoff sim benches/crossings.toml stability --corner ff_125_1v62` |
| sf_m40_1v62 | 68.5 | 17.5 | 69.0 / 68.5 / 68.6 | pass | `signoff sim benches/crossings.toml stability --corner sf_m40_1v62` |
| sf_m40_1v98 | 72.3 | 14.7 | 72.3 / 72.8 / 73.6 | pass | `signoff sim benches/crossings.toml stability --corner sf_m40_1v98` |
| sf_125_1v62 | 64.2 | 7.7 | 64.2 / 65.5 / 66.3 | pass | `signoff sim benches/crossings.toml stability --corner sf_125_1v62` |
| sf_125_1v98 | 66.6 | 7.9 | 66.6 / 68.4 / 69.5 | pass | `signoff sim benches/crossings.toml stability --corner sf_125_1v98` |
| fs_m40_1v62 | 74.8 | 19.7 | 76.8 / 75.0 / 74.8 | pass | `signoff sim benches/crossings.toml stability --corner fs_m40_1v62` |
| fs_m40_1v98 | 77.3 | 17.4 | 78.5 / 77.3 / 77.6 | pass | `signoff sim benches/crossings.toml stability --corner fs_m40_1v98` |
| fs_125_1v62 | 68.7 | 7.1 | 68.7 / 70.4 / 71.4 | pass | `signoff sim benches/crossings.toml stability --corner fs_125_1v62` |
| fs_125_1v98 | 70.4 | 7.3 | 70.4 / 72.2 / 73.3 | pass | `signoff sim benches/crossings.toml stability --corner fs_125_1v98` |
| ff_rc_high | 67.7 | 6.5 | 67.7 / 69.6 / 70.8 | pass | `signoff sim benches/crossings.toml stability --corner ff_rc_high` |
| ss_rc_low | 71.9 | 22.4 | 73.3 / 71.9 / 71.9 | pass | `signoff sim benches/crossings.toml stability --corner ss_rc_low` |

### conversion

| crossing | count | mean f in the window (MHz) | vs at the close (V) | verdict | command |
|---|---|---|---|---|---|
| ss_m40_1v62 | 705 | 201.2 | 0.538 | pass | `signoff sim benches/crossings.toml conversion --corner ss_m40_1v62` |
| ff_125_1v62 | 584 | 166.8 | 0.357 | pass | `signoff sim benches/crossings.toml conversion --corner ff_125_1v62` |
| sf_m40_1v62 | 1135 | 324.4 | 0.484 | pass | `signoff sim benches/crossings.toml conversion --corner sf_m40_1v62` |
| sf_m40_1v98 | 1183 | 338.2 | 0.484 | pass | `signoff sim benches/crossings.toml conversion --corner sf_m40_1v98` |
| sf_125_1v62 | 818 | 233.7 | 0.346 | pass | `signoff sim benches/crossings.toml conversion --corner sf_125_1v62` |
| sf_125_1v98 | 835 | 238.6 | 0.346 | pass | `signoff sim benches/crossings.toml conversion --corner sf_125_1v98` |
| fs_m40_1v62 | 560 | 159.9 | 0.550 | pass | `signoff sim benches/crossings.toml conversion --corner fs_m40_1v62` |
| fs_m40_1v98 | 584 | 166.9 | 0.550 | pass | `signoff sim benches/crossings.toml conversion --corner fs_m40_1v98` |
| fs_125_1v62 | 324 | 92.3 | 0.413 | pass | `signoff sim benches/crossings.toml conversion --corner fs_125_1v62` |
| fs_125_1v98 | 334 | 95.5 | 0.413 | pass | `signoff sim benches/crossings.toml conversion --corner fs_125_1v98` |
| ff_rc_high | 584 | 166.8 | 0.357 | pass | `signoff sim benches/crossings.toml conversion --corner ff_rc_high` |
| ss_rc_low | 719 | 205.4 | 0.538 | pass | `signoff sim benches/crossings.toml conversion --corner ss_rc_low` |

### system

| crossing | results (three conversions) | waveform counts | t_valid_us | count_err_lsb | verdict | command |
|---|---|---|---|---|---|---|
| ss_m40_1v62 | 705, 705, 705 | 705, 705, 705 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner ss_m40_1v62` |
| ff_125_1v62 | 584, 584, 584 | 584, 584, 584 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner ff_125_1v62` |
| sf_m40_1v62 | 1135, 1135, 1135 | 1135, 1135, 1135 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner sf_m40_1v62` |
| sf_m40_1v98 | 1184, 1184, 1184 | 1184, 1184, 1184 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner sf_m40_1v98` |
| sf_125_1v62 | 818, 818, 818 | 818, 818, 818 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner sf_125_1v62` |
| sf_125_1v98 | 835, 835, 835 | 835, 835, 835 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner sf_125_1v98` |
| fs_m40_1v62 | 560, 560, 560 | 560, 560, 560 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner fs_m40_1v62` |
| fs_m40_1v98 | 584, 584, 584 | 584, 584, 584 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner fs_m40_1v98` |
| fs_125_1v62 | 324, 324, 324 | 324, 324, 324 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner fs_125_1v62` |
| fs_125_1v98 | 335, 335, 335 | 335, 335, 335 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner fs_125_1v98` |
| ff_rc_high | 584, 584, 584 | 584, 584, 584 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner ff_rc_high` |
| ss_rc_low | 718, 718, 718 | 718, 718, 718 | 5.05 | 0 | pass | `signoff sim benches/crossings.toml system --corner ss_rc_low` |

## What the crossings found

The vcoout, conversion and system tables were made before the second cut of wts_vcobias, and the
findings below are theirs. At every crossing the second cut started within 0.26 us, and its input
loop kept at least 64.2 degrees of margin (sf, 125 degC, 1.62 V).

Every block ran at every crossing, and no run stopped or missed a figure above. The whole
circuit's result equalled the waveform's own count in every conversion it ran. Nothing was
mended, and no case was added as a project row.

- The output stage passed every edge in every case. Its lowest duty cycle, 0.16 at fs and
  -40 degC, belongs to the 0.7 V tap at 50 MHz with VDDD at 1.98 V, where the high phase still
  lasts about 3 ns.
- The ring ran fastest at sf and -40 degC, 338 MHz with VDDA at 1.98 V, which is 12 MHz under
  the 350 MHz of the VCO range. No locked corner visits sf, and fast_hot's fastest reading is
  310 MHz (transfer at -40 degC), so that margin is only seen here.
- The ring ran slowest at fs and 125 degC, 92 MHz and 324 counts. That is still well inside the
  25 MHz floor of the VCO range.
- The passives move the count by about 4 % against their locked corners at one temperature (584
  against 609 at ff, 125 degC, 1.98 V, and 719 against 691 at ss, -40 degC, 1.62 V).
- With its taps parked at 0.36 V, the level that the ring leaves them at in power-down, the
  output stage draws up to 10.5 uA from VDDD at ff and 125 degC. With the taps at VSSA it draws
  only leakage (0.63 uA there). This is a matter for the ring's power-down state, and it is listed
  in the design failures (item 32).

## Second cut of the converter

The conversion bench was run again at every crossing with the second cuts of wts_vcobias and
wts_vco on their schematics (`make -j2 crossings CROSSINGS_BENCHES="conversion vcoout"` at commit
a503a48; the vcoout bench drives the output stage from ideal taps, so its figures did not change).
Every crossing converts. Both edges are counted, so the counts are about twice the first cut's.

| crossing | count | mean f in the window (MHz) | vs at the close (V) |
|---|---|---|---|
| tt | 1752 | 250.3 | 0.468 |
| slow_cold | 1570 | 224.3 | 0.543 |
| fast_hot | 1583 | 226.1 | 0.373 |
| ss_m40_1v62 | 1657 | 236.7 | 0.542 |
| ff_125_1v62 | 1415 | 202.1 | 0.374 |
| sf_m40_1v62 | 2169 | 309.9 | 0.498 |
| sf_m40_1v98 | 2206 | 315.1 | 0.498 |
| sf_125_1v62 | 1732 | 247.4 | 0.363 |
| sf_125_1v98 | 1743 | 249.0 | 0.363 |
| fs_m40_1v62 | 1376 | 196.7 | 0.553 |
| fs_m40_1v98 | 1406 | 200.9 | 0.553 |
| fs_125_1v62 | 922 | 131.7 | 0.419 |
| fs_125_1v98 | 929 | 132.8 | 0.419 |
| ff_rc_high | 1296 | 185.1 | 0.376 |
| ss_rc_low | 1761 | 251.7 | 0.541 |

The fastest case is sf at -40 degC and 1.98 V (315 MHz on the schematic), inside the logic
bench's 400 MHz with 10 % to spare; the slowest is fs at 125 degC (132 MHz).
