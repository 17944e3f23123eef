# westhermsense crossing runs

The three locked corners (tt, slow_cold and fast_hot) tie process, supply, temperature and
passives together. The specification's ranges also allow their crossings, and each block's
shortest bench is run once at these, outside CI. They have their own sign-off configuration,
benches/crossings.toml, which CI does not read. You run them with:

    make -j2 crossings           # vcoout, startup and conversion at every crossing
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
| startup | wts_core from power-down | pbias, nbias and vref within 1 % of their final values (row bias_startup, at most 1 us) |
| conversion | wts_core | one conversion at the crossing's temperature: the ring runs, the output stage passes its edges, vs at the window's close |
| system | westhermsense with the logic | three conversions, result against the waveform's count (count_match) |

The vcoout bench sets VDDD inside the deck, so its result does not depend on the crossing's VDDD.
It contains no resistor or capacitor of the kit, so the passives do not move it either.

## Results

A run passes when the bench ran to its end and its figures hold: no bad case in vcoout, a
settling time within 1 us in startup, a count with the ring inside 25-350 MHz and vs above 0.3 V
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

| crossing | t_settle_us | pbias / nbias / vref settled (V) | verdict | command |
|---|---|---|---|---|
| ss_m40_1v62 | 0.239 | 0.525 / 0.937 / 1.428 | pass | `signoff sim benches/crossings.toml startup --corner ss_m40_1v62` |
| ff_125_1v62 | 0.149 | 0.882 / 0.831 / 1.200 | pass | `signoff sim benches/crossings.toml startup --corner ff_125_1v62` |
| sf_m40_1v62 | 0.120 | 0.470 / 0.892 / 1.452 | pass | `signoff sim benches/crossings.toml startup --corner sf_m40_1v62` |
| sf_m40_1v98 | 0.068 | 0.748 / 0.956 / 1.570 | pass | `signoff sim benches/crossings.toml startup --corner sf_m40_1v98` |
| sf_125_1v62 | 0.168 | 0.690 / 0.835 / 1.258 | pass | `signoff sim benches/crossings.toml startup --corner sf_125_1v62` |
| sf_125_1v98 | 0.120 | 1.011 / 0.867 / 1.304 | pass | `signoff sim benches/crossings.toml startup --corner sf_125_1v98` |
| fs_m40_1v62 | 0.262 | 0.693 / 0.947 / 1.385 | pass | `signoff sim benches/crossings.toml startup --corner fs_m40_1v62` |
| fs_m40_1v98 | 0.080 | 1.007 / 0.981 / 1.454 | pass | `signoff sim benches/crossings.toml startup --corner fs_m40_1v98` |
| fs_125_1v62 | 0.172 | 0.993 / 0.840 / 1.131 | pass | `signoff sim benches/crossings.toml startup --corner fs_125_1v62` |
| fs_125_1v98 | 0.129 | 1.321 / 0.862 / 1.157 | pass | `signoff sim benches/crossings.toml startup --corner fs_125_1v98` |
| ff_rc_high | 0.112 | 1.220 / 0.848 / 1.226 | pass | `signoff sim benches/crossings.toml startup --corner ff_rc_high` |
| ss_rc_low | 0.236 | 0.517 / 0.944 / 1.431 | pass | `signoff sim benches/crossings.toml startup --corner ss_rc_low` |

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
