# westhermsense: review table

Each finding of the design review of the architecture (F1-F10) and of the second review of the plan,
with the test or run that covers it and its figure now. Figures are from one run: `.ci/run` on a
clean clone of commit 91200c6 (`signoff run signoff/westhermsense.toml`, on the schematics; nothing
is drawn yet). Where a figure differs by corner the three are given as tt / slow_cold / fast_hot.

| id | finding | test or run that covers it | figure now |
|---|---|---|---|
| F1 | four separately diode-connected devices cannot discharge vs in microseconds | bench `sense`, every corner: vs at the window's close at -40, 27 and 125 degC for the kept wiring (four in series, gates on vs) and for the other; row `stack_wiring` | kept wiring, lowest vs at the close: 0.379 / 0.401 / 0.357 V (bound 0.3 V, met); the other wiring stays at 1.30-1.90 V over the three temperatures and corners, it never discharges (tt: 1.73, 1.70, 1.37 V at -40, 27, 125 degC) |
| F2 | the PMOS T/H switch cannot pass a low va | bench `sense`: vs at th rise after the 0.4 us wake against vs after 10 us of tracking; row `track_settled`; MP3 sits on the current source's side | 0.0002 / 0.0006 / 0.0002 mV |
| F3 | the vcobias input cannot read vs below Vtn | bench `vcoblock`: f against vs from 0.25 to 0.60 V, row `vcobias_monotonic`; bench `transfer`: row `vs_window_end` | smallest df/dvs 328 / 338 / 208 MHz/V (monotonic); vs at the close 0.379 / 0.402 / 0.357 V (met) |
| F4 | the result register can load a counter that is still counting | logic bench (`make logic`, row `logic_bench`): VCO 20-400 MHz at 16 phases, stalled and stuck rings, en toggles; bench `system`: row `count_match` (logic result against the waveform's edges in the same window, three conversions) | 0 failed of 156 cases; count_match 0 LSB at every corner |
| F5 | quantisation and curvature exceed 3 degC at -40 degC | bench `transfer`: rows `resolution` and `trimmed_error` | resolution 2.00 / 1.22 / 2.44 LSB/degC (met); trimmed error 3.35 / 3.51 / 6.81 degC (missed, pending; docs/failures.md items 13-16) |
| F6 | VCO range, count range and counter timing disagree; extremes off the corners | bench `transfer` at each corner's supply: rows `vco_range_low`, `vco_range_high`; logic bench at 20-400 MHz; toggle stage ahead of an 11-bit counter (rtl/wts_counter.sv) | f 159-256 / 139-200 / 173-311 MHz (25-350 MHz met); the flow's slack on the VCO clock: not built yet (pending logic_flow) |
| F7 | power-down: a floating ring node, pd from a lower VDDD | bench `powerdown`, every corner's VDDA with VDDD at 1.62 V, entered with the ring running; row `powerdown_current` at fast_hot | 0.361 uA at fast_hot (limit 2 uA, budget 1 uA) |
| F8 | leakage onto vs swamps the stack current at 125 degC | bench `sense`: MP3's off current against the stack's at the window's close; row `stray_share` | 0.00001 / 0.0000 / 0.044 % (bound 1 %) |
| F9 | supply and mismatch budgets ignore the fractional slope | bench `vcoblock`: f at VDDA 1.71/1.80/1.89 V, fixed vs, row `vco_supply`; rows `supply_sensitivity` and `untrimmed_sigma` | VCO 0.62 / 0.82 / 0.55 %/100mV (budget 0.6, pending); supply 2.74 / 4.24 / 1.58 degC/100mV (missed, pending); sigma 12.4 degC at tt (missed, pending) |
| F10 | a small tracking current cannot charge vs within the wake | bench `sense`, row `track_settled` at every corner (slow_cold included) | 0.0006 mV at slow_cold |
| second review, case 1 | valid still high from the previous poll when the host raises en | logic bench: second wake-up after a completed poll at 8 offsets, a stale-valid monitor over every case; row `stale_valid`; planted fault tests/faults/stale_valid.patch | 0 stale samples; with the planted patch 22,724 (the fault check passes) |
