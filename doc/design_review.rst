Design review
=============

Every finding of the reviews held on this design, with its failing case, how severe it is, the fix
(or why there is none), and the test or run that covers it. The reviews are the review of the
architecture (F1-F10), the second review of the plan (S1), the review of the first cut (R1-R8) and
the review of the revised plan (G1-G5), and the reviews of the converter's proposed change (V1-V8)
and of its amendment (W1-W7), each held on the specification, the plan and the change alone, with
single-device ngspice checks of the kit. F, S, R and G are described in full in the project's
design review document (westhermsense: design review of the architecture); V and W are given in
full here. X1-X5, Y1-Y5 and Z1-Z5 come from the reviews of the converter's second cut, of the
replica and of the second cut's numbers, held by reading and arithmetic alone, in the same
document as F. T1-T8 come from the review of the ring's second cut, held on the specification, the
plan and the change alone with small ngspice runs of the kit, and are given in full here. The replica was dropped for Y1 and is not built, so Y1, Y2 and Y4 give the reasons
for that choice. Severity is high where a binding row of the specification fails, medium where a
design budget or margin fails, and low where a check or record was missing.

The figures in the last column come from the run named under the table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 25 22 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - figure now
   * - F1
     - four separately diode-connected devices stay sub-threshold and do not discharge vs in
       microseconds, so the cold end of the transfer is flat
     - high
     - four long nfet_01v8 in series with their gates on vs, one diode-connected device of length 4L
     - bench ``sense`` at every corner, vs at the window's close for both wirings at -40, 27 and
       125 degC; row ``stack_wiring``
     - stack_wiring 0.385 / 0.405 / 0.366 V (met)
   * - F2
     - the PMOS switch cannot pass a low va, so vs never tracks
     - high
     - MP3 sits between the PMOS current source and vs
     - bench ``sense``: vs after the 0.4 us wake against vs after 10 us of tracking; row
       ``track_settled``
     - track_settled 0.0012 / 0.0046 / 0.0014 mV (met)
   * - F3
     - the vcobias NMOS input cannot read vs below its threshold, and f(vs) turns exponential
     - high
     - an input in strong inversion over the whole vs range; vs at the close at least 0.3 V
     - bench ``vcoblock``: f against vs, row ``vcobias_monotonic``; bench ``transfer``: row
       ``vs_window_end``
     - vcobias_monotonic 201 / 196 / 137 MHz/V; vs_window_end 0.366 V at the lowest (met)
   * - F4
     - the result register can load a counter that is still counting, or hang on a stalled ring
     - high
     - freeze on the synchronised close, acknowledge into clk, load on the acknowledge, 10-cycle
       timeout with err
     - logic bench (row ``logic_bench``); bench ``system``: row ``count_match``
     - logic_bench 0 cases; count_match 0 LSB at every corner (met)
   * - F5
     - quantisation and curvature together exceed 3 degC at -40 degC
     - high
     - slope target 3.5 LSB/degC at every corner (see G3), curvature within 1.5 degC
     - bench ``transfer``: rows ``resolution`` and ``trimmed_error``
     - resolution 0.933 / 0.522 / 1.36 LSB/degC and trimmed_error 4.33 / 5.51 / 5.58 degC (missed, pending)
   * - F6
     - VCO range, count range and counter timing disagree; the extremes fall off the corners
     - medium
     - VCO 25-350 MHz at every corner's supply; a toggle stage ahead of an 11-bit half-rate counter
     - bench ``transfer``: rows ``vco_range_low``, ``vco_range_high``; logic bench at 20-400 MHz;
       bench ``flow``: the routed counter timed with the ring's clock at 400 MHz and its
       half-rate clock, rows ``flow_setup_slack``, ``flow_hold_slack``
     - vco_range_low 85.7 MHz, vco_range_high 190.5 MHz over the three corners (met); setup slack
       0.385 ns, hold slack 0.151 ns (met)
   * - F7
     - in power-down a ring node floats to mid-rail, and pd from a lower VDDD barely turns a
       header off
     - high
     - the gated stage and buffer are unstarved and held; level shifters to VDDA in which pd wins
     - bench ``powerdown`` from a running conversion, VDDD 1.62 V against VDDA at the corner; row
       ``powerdown_current``
     - powerdown_current 0.0219 uA at fast_hot (met)
   * - F8
     - leakage onto vs swamps the stack current at 125 degC
     - high
     - nothing on vs but MP3, the stack, its capacitor and the converter's input gate; the stack
       cut by a footer
     - bench ``sense``: MP3's off current against the stack's at the close; row ``stray_share``
     - stray_share 0.038 / 0.037 / 0.182 % (met)
   * - F9
     - supply and mismatch budgets ignore the count's fractional slope
     - high
     - the ring on a rail that VDDA does not move; budgets referred to degC
     - bench ``vcoblock``: row ``vco_supply``; rows ``supply_sensitivity`` and
       ``untrimmed_sigma``; the converter's record tables
     - vco_supply 0.671 / 0.871 / 0.570 %/100 mV, supply_sensitivity 4.58 / 5.65 / 2.27 degC/100 mV, untrimmed_sigma 16.8 degC (missed, pending)
   * - F10
     - a small tracking current cannot charge vs within the wake
     - medium
     - tracking current at least 0.5 uA at slow_cold
     - bench ``sense``: row ``track_settled`` at every corner
     - track_settled 0.0046 mV at slow_cold (met)
   * - S1
     - the host raises en in power-down and still sees valid from the previous poll
     - high
     - valid is the stored valid AND NOT (en AND pd)
     - logic bench: a second wake-up at eight offsets across the clk period and a monitor over
       every case; row ``stale_valid``; planted fault ``tests/faults/stale_valid.patch``
     - stale_valid 0 errors (met); its planted fault was caught
   * - R1
     - the converter's mismatch, not the stack's, sets the untrimmed spread (12.4 degC)
     - high
     - not fixed. The contributor table separates the spread (all groups 14.8 degC, the nfet_01v8 group 13.0, the native input alone 7.4). A next cut with an lvt input reached an estimated 5.5 degC over six seeds and was kept as a record only. The nbias mirror at four times the area left the ten-sample estimate at 11.4-14.0 degC against 13.3 (design failures record, items 58 and 59). The row stays pending. The record's rerun on the schematics of 59fc127 gives all groups 18.5 degC, nfet_01v8 12.0, the native input 8.4 and pfet_01v8_lvt 8.1, and the model bench prints the spread that it implies at each corner
     - the contributor table of the converter record (``make records``); row ``untrimmed_sigma``
     - untrimmed_sigma 19.2 degC at tt (missed, pending)
   * - R2
     - the converter's own temperature coefficient bends the transfer (trimmed error 6.8 degC at
       fast_hot)
     - high
     - not fixed. The converter's curve at fixed vs is measured (concave at every corner, 2.5-3.5 % of f). Four attempts on the next cut's input branch left 9-12 degC at tt and were kept as records only. The row stays pending
     - the converter at fixed vs over seven temperatures at every corner (``make records``); row
       ``trimmed_error``
     - trimmed_error 3.00 / 3.33 / 6.00 degC (missed, pending); the model's own 3.87 / 2.99 / 5.20
   * - R3
     - the converter moves with VDDA, 2-3 degC/100 mV at the first cut's slope
     - high
     - partly fixed: the ring on a rail that VDDA does not move, a cascoded input, L = 4 mirrors and the tap buffers' own rail switch. The converter still moves 0.57-0.87 %/100 mV, so the rows stay pending. A wider rail follower and NAND pull-downs with L = 8 mirrors met both rows on the schematic at tt and slow_cold but raised the trimmed error at slow_cold and fast_hot, and was not kept (design failures record, items 56 and 57)
     - the supply table by block (``make records``); bench ``vcoblock``, row ``vco_supply``; row
       ``supply_sensitivity``
     - supply_sensitivity 4.44 / 7.41 / 2.96 degC/100 mV, vco_supply 0.672 / 0.871 / 0.570 %/100 mV (missed, pending)
   * - R4
     - the ring's ratioed output buffer never flips at fs, cold: no count
     - high
     - wts_vcoout, a current-mirror level shifter on VDDD with a weak keeper latch in place of the ratioed DCVS, in which no pull-up fights a pull-down
     - bench ``vcoout`` at twelve crossings, taps of 0.7 V, 1.0 V and VDDA with VDDD at 1.62 and
       1.98 V (``make crossings``); bench ``system`` at the crossings (``make crossings-system``)
     - count_match 0 LSB at every corner; the crossing runs are in the crossing record (westhermsense crossing runs), outside CI
   * - R5
     - an ideal bridge at half VDDA stands between the ring and the logic
     - medium
     - the output stage on VDDD (wts_vcoout) in the core; the whole-circuit run reads a VDDD-level
       node
     - bench ``system``: row ``count_match`` at every corner
     - count_match 0 LSB at every corner, read at the VDDD-level output (met)
   * - R6
     - the self-biased bias network has no start-up row
     - medium
     - bench ``startup``: wts_core from power-down with both supplies up, the bias network's outputs against their values 10 us later
     - bench ``startup``: row ``bias_startup`` at every corner
     - bias_startup 0.117 / 0.280 / 0.139 us (met)
   * - R7
     - the core's controls are driven by ideal sources with 1 ns edges
     - low
     - every core bench drives pd, th and vco_en through 2 kohm with 100 ps edges
     - benches ``transfer``, ``supply``, ``spread``, ``powerdown``, ``startup``, ``system`` and
       ``sense``
     - every core bench of the run drives the controls so; no figure of its own
   * - R8
     - the planted faults asked for are not on the pending list
     - low
     - one pending row for each until its patch exists
     - the pending list
     - every planted fault exists as a patch and was caught: the start-up polarity and the sense
       stack on nfet_01v8_lvt (circuits, the second moves the model's slope, offset and curvature),
       the MIM's via (layout), stale_valid and the reset gap (logic)
   * - G1
     - the native input's offset adds to vs directly; at W*L = 0.9 um^2 it alone costs 6-7 degC
     - high
     - not fixed: the native input stays at W 1, L 0.9, the native's longest length. Its own line in the contributor table is 7.4 degC. The row stays pending
     - the contributor table, the input's own line; row ``untrimmed_sigma``
     - untrimmed_sigma 19.2 degC (missed, pending); the input alone 7.5 degC and the native group 8.4 degC (converter record on the schematics of 59fc127)
   * - G2
     - the supply row compares two whole-edge counts, so quantisation enters it
     - medium
     - a budget line for two counts' quantisation (0.6 degC/100 mV at 3.5 LSB/degC)
     - row ``supply_sensitivity`` at every corner
     - supply_sensitivity 4.44 / 7.41 / 2.96 degC/100 mV (missed, pending)
   * - G3
     - quantisation at -40 degC is 2.8 LSB over the slope, not 2
     - medium
     - slope target 3.5 LSB/degC at every corner
     - rows ``resolution`` and ``trimmed_error`` at every corner
     - resolution 0.913 / 0.543 / 1.36 LSB/degC (missed, pending); the same quantisation keeps
       model_match at 1.07 / 1.80 / 0.28 degC (missed, pending)
   * - G4
     - a mirror copies its input's temperature coefficient, so it cannot flatten the converter's
     - high
     - not fixed on the kept cut. The four attempts to cancel the bend in the next cut's input branch failed (design failures record, section "Converter, next cut"). The row stays pending
     - the converter at fixed vs over seven temperatures (``make records``); row
       ``trimmed_error``
     - trimmed_error 3.00 / 3.33 / 6.00 degC (missed, pending); the model's own 3.87 / 2.99 / 5.20
   * - G5
     - noise on vs settles at n*kT/(2C) in the log regime, 0.36 degC rms at 35 fF, with no budget
     - medium
     - a MIM capacitor on vs (83 fF typical, 72 fF at the low corner), drawn, with the stack widened so that its discharge keeps its depth. The model's estimate from .noise shows that the stack's gates carry most of the capacitance on vs (0.36-0.45 pF in all), so the noise is far under its budget
     - the model bench: .noise of wts_sense in hold at the close's current, mapped through the
       count's gain; it prints n and the capacitance that n*kT/(2C) implies
     - noise estimate 0.083 / 0.105 / 0.051 degC rms (102 / 85 / 124 uV on vs), C 393 / 450 / 356 fF
   * - V1
     - the proposed pfet_01v8 follower needs a source-gate voltage of 1.3-1.5 V, so vs plus that voltage lies above VDDA (1.85 V at tt, 2.0 V at slow_cold); an lvt follower at slow_cold leaves its bias device 0.12 V, in triode, with a gain of 0.52
     - high
     - read vs directly with an input in moderate inversion, or shift it by a small drop; the headroom checked at slow_cold and sf, -40 degC, 1.62 V first
     - the next cut's vcoblock and transfer benches at slow_cold; the crossing runs
     - not built: the next cut is kept as a record only
   * - V2
     - the follower's bias follows VDDA (7.3 mV per 100 mV at ss), 3.0 degC/100 mV at ss
     - high
     - as V1, with room for the bias device above its Vdsat at ss, 1.71 V
     - the supply table by block (``make records``); row ``supply_sensitivity``
     - not built: the next cut is kept as a record only
   * - V3
     - pfet_01v8 diodes of W 8, L 8 need 1.42-1.67 V, leaving the reader in triode at slow_cold, and the vring diode runs in weak inversion
     - high
     - lvt PMOS for every diode and starving device hung off vring or VDDA
     - vcoblock at slow_cold; transfer at every corner
     - not built: the next cut is kept as a record only
   * - V4
     - the reader's gm/I at 10 uA is 2.4 /V at 125 degC against the 3.8 /V the gain budget needs; a chain run gives 0.19 %/mV, the first cut's gain
     - medium
     - the reader's current density chosen for gm/I of at least 3.8 /V at 125 degC before its degeneration
     - a chain run of the input branch; the converter's temperature table
     - not built: the next cut is kept as a record only
   * - V5
     - the mismatch estimate prices pfet_01v8 where lvt is forced and leaves out the follower's bias: about 4.0 degC against 3
     - medium
     - larger lvt areas, fewer PMOS devices in the current path
     - the contributor table of the next cut; row ``untrimmed_sigma``
     - not built: the next cut is kept as a record only
   * - V6
     - res_generic_nd and res_high_po bend the current by at most 0.2 % about the 0/100 degC line against a 2.5-3.5 % bend, and the new branch bends the same way
     - high
     - a PTAT share summed at the pbias node as the main remedy, sized with every branch's curve included
     - the converter's temperature table at every corner; row ``trimmed_error``
     - not built: the next cut is kept as a record only
   * - V7
     - in power-down the follower's source and well float and the reader conducts
     - medium
     - a pd-driven pull-down on that node and a footer on the reader, none on vs
     - bench ``powerdown``; row ``powerdown_current``
     - not built: the next cut is kept as a record only
   * - V8
     - the slope case for counting both edges rests on the missed gain; the 5.6 us window adds 15.7 % counts, not 10 %
     - low
     - both edges are not counted, because the specification's limits define a count as the ring's rising edges in the window; the slope comes from the converter's gain
     - rows ``resolution`` and ``trimmed_error``
     - not built: the next cut is kept as a record only
   * - W1
     - a count proportional to absolute temperature has a slope of N/T; with the ring under its 250 MHz drive limit and a current falling as 1/t in the window, the count at 125 degC is at most 376-414, 0.94-1.04 LSB/degC
     - high
     - none inside the amendment: the slope must grow beyond 1/T (a temperature-independent current subtracted before the ring, or a reader that multiplies the slope), or the amendment is dropped
     - rows ``resolution`` and ``trimmed_error`` on any cut that adopts it
     - not built
   * - W2
     - the stack's own threshold error enters with the reader's weight, about 7.5 degC/mV: the plan's 0.6 mV of vs sigma alone costs 4.4-4.6 degC, reader and stack 5.2-5.4 degC
     - high
     - stack sigma(vs) at most 0.13 mV (about 20 times its gate area), reader and downstream at most 0.4 mV input-referred
     - the contributor table; row ``untrimmed_sigma``
     - not built
   * - W3
     - the reader does not copy the stack (n 1.66 against 1.77, other model bins): its chain run is already 4.5 degC off the 0/100 degC line at -40 degC, and its 360 fF gate sets C on vs
     - high
     - build the reader from the stack's own unit, four in series as separate instances, and size C and the count from W1 and W2
     - a chain run of that reader; row ``trimmed_error``
     - not built
   * - W4
     - at 0.32 %/K the ring's 0.55-0.82 %/100 mV is 1.7-2.6 degC/100 mV, and running it at half its drive limit to cure that drops the slope to 0.47 LSB/degC
     - high
     - a ring rail that VDDA does not move, which does not remove W1
     - the supply table by block; row ``supply_sensitivity``
     - not built
   * - W5
     - the frequency spans about 8 times within one corner, leaving 1.2-1.35 times for process, supply and copy ratio inside 25-250 MHz
     - medium
     - the ring's gain shown at ss 1.62 V, ff 1.98 V, sf and fs at both ends before the copy ratio is fixed
     - the crossing runs
     - not built
   * - W6
     - in power-down vs drifts towards VDDA and a W 20, L 4 reader then draws 0.28-0.49 mA at fast_hot
     - low (high if omitted)
     - a pd footer on the reader's source and a mirror load that bounds the tracking current
     - bench ``powerdown``
     - not built
   * - W7
     - the amendment drops the compensation branch that the specification names and relies on the reader's own coefficient (25 times over the range at fixed vs)
     - medium
     - name the device that is the compensation branch, or take the deviation to the customer
     - review of any cut that adopts it
     - not built
   * - X1
     - at slow_cold with vs at 0.55 V the native pair's sources sit at 0.22-0.25 V, and pfet_01v8
       loads, which need up to 1.37 V of source-gate voltage, leave their drains at 0.25 V. The
       pair keeps 0-30 mV of Vds where it needs 60-80 mV, so the loop has almost no gain
     - high
     - pfet_01v8_lvt loads (W 32, L 12), so ga reaches 1.45 V at slow_cold, and a native pair
       (nfet_05v0_nvt, W 40, L 4) whose W/L of 10 leaves its tail 0.12 V there. The pass device
       is an lvt device too, so g stays inside the loads' range with vs at 0.65 V (design
       failures record, item 72)
     - bench ``stability`` at slow_cold: x held within 5 mV of vs, and the loop gain at 10 Hz and
       the phase margin at vs 0.35, 0.45 and 0.55 V; row ``input_loop_margin``; bench
       ``transfer`` at slow_cold, rows ``resolution`` and ``trimmed_error``
     - input_loop_margin 68.3 / 67.5 / 66.9 deg (met); dc_gain_db_vs550 at slow_cold 54.8 dB; resolution and
       trimmed_error at slow_cold 0.975 LSB/degC and 11.1 degC (missed, pending)
   * - X2
     - with the ring's own coefficient flattened, the slope is 0.18 %/K from vs plus 0.05 %/K
       from res_high_po. The plan's 700 counts then give about 1.6 LSB/degC at tt, and 2.8 LSB of
       quantisation at -40 degC is 1.8 degC, which takes the trimmed error to 3.3 degC at tt
     - high
     - a flattest step of at least 2.5 LSB/degC at every corner, so that the 2.8 LSB of
       quantisation cost about 1.1 degC (the review asked 3, the plan's budget lines give 2.5).
       Both edges of the ring are counted: the logic holds two chains summed at the load, and
       the measurement code and the model count the same edges. The ring is sized for it in the
       second cut of wts_vco
     - logic bench, both edges at 20-400 MHz (row ``logic_bench``); bench ``system``, row
       ``count_match``; bench ``transfer`` at every corner, rows ``resolution`` and
       ``trimmed_error``
     - resolution 2.2 / 0.975 / 3.16 LSB/degC; trimmed_error 2.39 / 11.1 / 2.01 degC; logic_bench 0; count_match 0 / 0 / 0
   * - X3
     - two readings 90 mV apart each carry up to 1 LSB of rounding (see G2), 1.1 degC/100 mV at
       2 LSB/degC, so the supply budget came to 2.1-2.8 degC/100 mV against the limit of 2
     - high
     - two counts' quantisation in the supply budget, 2 LSB over 90 mV at 2.5 LSB/degC
       (0.9 degC/100 mV), beside the sense at 0.4 and the converter at 0.5 degC/100 mV (at most
       0.08 %/100 mV), 1.8 degC/100 mV in all. The bias network alone moves I_nb by 0.033-0.037
       %/100 mV at fixed vs (converter record, section "Second cut: wts_vcobias")
     - bench ``supply`` at every corner, row ``supply_sensitivity``; bench ``vcoblock``, row
       ``vco_supply``; the converter record's supply table by block
     - supply_sensitivity 1.42 / 2.35 / 0.64 degC/100 mV; vco_supply 0.229 / 0.491 / 0.105 %/100 mV
   * - X4
     - a slow input loop still slews after th rises and kicks vs through the pair's overlap, so
       the first result differs from the third
     - high
     - a small NMOS pass device inside the loop, g settled within the wake, and the same state at
       th rise after a wake and after a re-track
     - bench ``system``: g at th rise and its settling for each conversion (g_th_13_mv,
       g_settle_k_us); row ``first_result_time``
     - g_th_13_mv 21.6 / 5.7 / - mV; g settled 0.12 / 0.15 / - us into the wake
   * - X5
     - vs on the non-inverting input and x on the inverting one with a PMOS pass device is a
       positive loop. From power-down g stays high, I_in stays at zero and the ring stalls with
       err set. A PMOS copy feeding a PMOS diode has nothing to sink its current either
     - high
     - the first cut's branch kept: an NMOS pass device (mps) pulls I_in from the compensation
       branch's diode mpd at pbias into R, with x on the inverting input and vs on the
       non-inverting one, so g rising raises x. The start-up pulls pbias down until g lifts the
       pass device
     - bench ``stability``: the deck stops unless the loop gain is positive at 10 Hz; row
       ``input_loop_margin``; bench ``startup``: g and x settle from power-down, row
       ``bias_startup``; bench ``system``, row ``count_match``
     - input_loop_margin 68.3 / 67.5 / 66.9 deg; bias_startup 0.331 / 0.501 / 0.257 us; count_match 0 / 0 / 0
   * - Y1
     - at fast_hot the replica's drain strip leaks about 15 pA, 15 % of its 0.1 nA bias, so vr
       falls 7-10 mV, 10-11 degC of reading after the trim. A bias large enough to drown the
       leakage leaves vs - vr at 0.06-0.1 V, where 1 mV of mismatch costs 3-6 degC
     - high
     - no replica, because no bias both drowns the leakage and leaves vs - vr large enough to
       read. The converter reads vs alone, and R's second-order coefficient with a converter
       coefficient of +0.04 %/K at fixed current straightens the count
     - not built: the replica was dropped. The straightening that replaces it is covered by
       row ``trimmed_error`` (see R2 and Y3)
     - not built
   * - Y2
     - vr carries about 1.1 pF on 0.1 nA (0.37 ms). A native pair large enough for 0.7 mV puts
       about 25 fC on it as its tail starts, a 21 mV step, and vr drifts back through the first
       three results
     - high
     - none needed, because no nA node is read once the replica is dropped. A later node of this
       kind is read through a follower that stays biased in power-down, and its settling is
       shown from the wake through the third conversion
     - not built: the replica was dropped for Y1. The pair's kick on vs itself is covered under
       X4 (bench ``system``)
     - not built
   * - Y3
     - at slow_cold, where res_high_po is 14 % higher, 900 counts at 27 degC gave 2.1-2.4
       LSB/degC, and the trimmed error reached 3.1 degC with the plan's bow
     - high
     - the count sized at the flattest step of the slowest corner, about 1630 counts at 27 degC
       at slow_cold with both edges counted (see Z5)
     - bench ``transfer`` at slow_cold: its counts and row ``resolution``; row
       ``trimmed_error``
     - resolution at slow_cold 0.975 LSB/degC; count at 27 degC at slow_cold 827; trimmed_error at
       slow_cold 11.1 degC (the drawn ring runs at about 60 % of its schematic)
   * - Y4
     - VDDA ramps from zero and en rises 100 us later, while vr is still near 9 mV, so the first
       results read above 500 degC with valid set
     - high
     - none needed, because no slow reference is built once the replica is dropped. A later
       slow reference holds valid low until it has settled, shown by a run from a cold supply
       ramp
     - not built: the replica was dropped for Y1. The bias network's own start-up is covered
       under R6 (row ``bias_startup``)
     - not built
   * - Y5
     - at 70 fF on vs, n*kT/(2C) is 0.33 degC rms at 1.7 degC/mV, over the 0.25 degC line
     - medium
     - at least 150 fF on vs at 1.3 degC/mV
     - bench ``vsload``: admittance of vs in hold, loop closed; row ``vs_capacitance``
     - vs_capacitance 457 / 460 / 473 fF (met)
   * - Z1
     - 2.5 LSB/degC at slow_cold needs about 1790 counts at tt, a 256 MHz ring with both edges,
       and a conversion then costs about 128 s of CPU. The spread bench alone takes 3.1 CPU
       hours and CI about 5.9, 44 minutes on 8 cores against its aim of 30
     - medium
     - savings that weaken no bench (time step, samples and temperatures kept): conversions end
       1 ns after the window's close, the system bench after the third load, each spread sample
       runs its two trim conversions in one ngspice process of its own, and the second cut of
       wts_vco keeps the ring's switching nodes to those it needs. No count is lowered below
       what the supply and trimmed-error lines need. CI's wall and CPU time are written in the
       README
     - `.ci/run` on a clean clone on 8 cores, its wall and CPU time; bench ``spread`` (row
       ``untrimmed_sigma``, 30 samples)
     - wall time 1 h 4 min 32 s; CPU time 490 min (CI run of 37a7058, over the 30-minute aim)
   * - Z2
     - at tt on the supply bench the loop fixes I_in, so pbias follows VDDA one for one, while the
       ring's PMOS starving devices have their sources on the follower's rail. Each 90 mV step
       moves their gate-source voltage by 90 mV, about 60 % of their current, or 200
       degC/100 mV
     - high
     - an NMOS copy of nbias feeds a PMOS diode whose source is the ring's rail (pr), and pr,
       never pbias, biases the PMOS starving devices, its mismatch counted in the copies' line.
       The up-converter's PMOS copy is cascoded (muc), and the bias network's supply shift was
       measured at fixed vs before the ring is sized (see X3). The ring's part comes with the
       second cut of wts_vco
     - bench ``vcoblock``, row ``vco_supply``; bench ``supply``, row ``supply_sensitivity``;
       bench ``transfer``; the converter record's supply table by block
     - vco_supply 0.229 / 0.491 / 0.105 %/100 mV; supply_sensitivity 1.42 / 2.35 / 0.64 degC/100 mV
   * - Z3
     - a starved stage's output starts to fall near the rail minus the PMOS threshold and to rise
       near the NMOS threshold, and the period keeps both however wide the switches are: 0.4 %
       of f for a minimum switch's 24 mV, and a ring coefficient of 0.11-0.2 %/K that differs
       between corners by at least 0.04 %/K, four times gamma's tolerance
     - high
     - each starved node is sensed by one plain inverter on the rail, whose single trip point
       cancels over a period, and its sharp output switches the next starved stage, with an odd
       number of inversions around the loop. f is then about I/(N*C*Vrail), so the rail's own
       coefficient is part of gamma (+0.04 +- 0.01 %/K at every corner). Built in the second cut
       of wts_vco
     - bench ``vcoblock``: f against vs, row ``vcobias_monotonic``; bench ``transfer`` at every
       corner, rows ``trimmed_error`` and ``resolution``; the converter record's frequency at
       fixed vs over seven temperatures against +0.04 %/K
     - vcobias_monotonic 146 / 95 / 193 MHz/V; trimmed_error 2.39 / 11.1 / 2.01 degC; resolution 2.2 / 0.975 / 3.16 LSB/degC
   * - Z4
     - a re-track of four cycles at 0.5 uA lifts vs only to about 0.77 V, so the first and third
       window means of vs differ by 1.4 mV
     - high
     - the tracking current and the re-track's length sized together; the tracking source gives
       5.1-10.7 uA into 0.55 V, so four cycles suffice
     - bench ``system``: window means of vs of the first and third conversions (vs_mean_13_mv)
     - vs_mean_13_mv 0.012 / 0.024 / - mV (0.3 at slow_cold)
   * - Z5
     - slow_cold's own slope is 0.153 %/K, so 2.5 LSB/degC needs 1634 counts there, not 1560. The
       fastest case, fast_hot at -40 degC, is then about 2230 counts at 318 MHz, 10 % under the
       project's 350 MHz row
     - medium
     - the count sized from slow_cold's own slope, about 1630 counts at 27 degC there. The logic's
       bench sweeps 20-400 MHz, which covers the ring's span of about 98-224 MHz (extracted) with more than
       10 % to spare at both ends, the flow times the counter with a 400 MHz vco clock on both
       edges, and the project's range rows bound the ring at every corner
     - logic bench (row ``logic_bench``); bench ``flow``, rows ``flow_setup_slack`` and
       ``flow_hold_slack``; bench ``transfer``, rows ``resolution``, ``vco_range_low`` and
       ``vco_range_high``
     - resolution 2.2 / 0.975 / 3.16 LSB/degC; vco_range_low 120 / 98 / 142 MHz; vco_range_high 175 / 128 / 224 MHz; logic_bench 0;
       flow_setup_slack 0.462 ns
   * - T1
     - the netlist does not load: nfet_03v3_nvt at L 0.9, W 100 and nfet_05v0_nvt at L 1, W 40
       have no model bin, so every bench that includes wts_vco stops
     - high (as found)
     - wrong for this project's kit setup: the combined models that the benches and the sign-off
       include hold these sizes, and every bench in the run named below loaded wts_vco. The
       reviewer's own include was not read, so where its bins differ is not known
     - every bench of the run named below, with wts_vco from its extraction
     - the run named below loaded wts_vco at every corner
   * - T2
     - about half of the ring's period is fixed gate delay (1.9 ns of 4.0 ns at tt), so the
       frequency bends with temperature and follows the rail
     - high
     - not fixed in this cut: the rail cannot rise above vref, and smaller fan-out and a capacitor on
       each node trade counts and power for it (design failures record, item 84)
     - record ``make records-converter-tc``; bench ``transfer``, row ``trimmed_error``
     - trimmed_error 2.39 / 11.1 / 2.01 degC
   * - T3
     - the converter's coefficient at fixed current is -0.08 to -0.15 %/K against +0.04 +- 0.01,
       with a spread of 0.07 %/K between corners that one correction share cannot remove
     - high
     - still open and listed: the gate delay sets it (T2); the converter record, section "Second
       cut: wts_vco", gives the figures
     - record ``make records-converter-tc``; bench ``transfer``, row ``trimmed_error``
     - coefficient -0.105 / -0.078 / -0.155 %/K (commit a503a48); trimmed_error 2.39 / 11.1 / 2.01 degC
   * - T4
     - the cascode's bias source mpg has 0.05 V at slow_cold and 1.62 V, so the rail follows VDDA
       there; the ring alone moves 0.19-0.40 %/100 mV
     - high
     - partly fixed: the supply row is judged at 27 degC between 1.71 and 1.89 V, where mpg has
       more room; the converter's line of 0.08 %/100 mV stays missed and listed (row vco_supply)
     - bench ``supply``, row ``supply_sensitivity``; bench ``vcoblock``, row ``vco_supply``;
       record ``make records-converter-supply``
     - supply_sensitivity 1.42 / 2.35 / 0.64 degC/100 mV; vco_supply 0.229 / 0.491 / 0.105 %/100 mV
   * - T5
     - pfet_01v8_lvt matches about four times worse than nfet_01v8, so the mean PMOS starving
       current spreads by about 2.7 % (about 8 degC of reading) in the reviewer's 30 seeds
     - high
     - partly wrong: the contributor record by device gives 0.17-0.21 % of frequency for one sigma
       at each PMOS starving device and 0.34 % for all six starving devices together, so the PMOS
       copies are not what misses the row. The spread comes from the ring's small NMOS switches
       (design failures record, item 88), still open and listed
     - bench ``spread``, row ``untrimmed_sigma``; record ``make records-contributors``
     - untrimmed_sigma 10.4 degC (30 samples at tt)
   * - T6
     - in power-down the follower can conduct and the ring's nodes float (0.76 uA for the cell at
       fast_hot in the reviewer's run)
     - medium
     - vref is pulled to VSSA in power-down, which cuts the follower, and the tap clamps hold the
       outputs; the core's power-down current is a row at fast_hot
     - bench ``powerdown``, row ``powerdown_current``
     - powerdown_current 0.249 uA at fast_hot (met)
   * - T7
     - tap and tapb swing only to the ring's rail, and nothing shows how they reach the logic on VDDD
     - low
     - wrong: wts_vcoout, a drawn leaf with its own bench and rows, level-shifts them to VDDD; the
       reviewer was given wts_vco alone
     - bench ``duty`` of wts_vcoout; bench ``system``
     - covered by the run named below
   * - T8
     - records missing: mpg's headroom at 1.62 V, a table by device, settling and power; copies
       drawn as m=3 against separate instances
     - low
     - the contributor record is by device; the ring's copies are three units each, drawn as
       separate gates in common centroid (design notes, section "wts_vco"); power is the
       conversion power row; mpg's headroom at 1.62 V is the item T4. The ring's settling after
       run rises is still open: no figure of its own is recorded, and the count holds it
     - record ``make records-contributors``; bench ``system``, row ``conversion_power``
     - conversion_power 0.178 mW at tt (met)

Figures are given at tt / slow_cold / fast_hot. They come from `.ci/run` on a clean clone of commit
ccef27f (2026-12-24), with every leaf of the core simulated from its extracted layout, and all five
planted faults were caught in that run. The rows X4, Y5 and Z4 come from `signoff sim` of the
benches named, on commit fed215c, with wts_vcobias on its schematic. The rows X1-X3, X5, Y3, Z1-Z3,
Z5 and T1-T8 come from `.ci/run` on a clean clone of commit caceba0 (2026-12-25), with every leaf of the core
simulated from its extracted layout. In that run the transfer bench at fast_hot and 1.8 V did not
finish within its 30-minute time-out. `.ci/run` on a clean clone of commit 37a7058, with the
time-out at 60 minutes, gave the same value in every signoff row (its `spec/values.csv` files
match, line by line), and it adds the trimmed_error at fast_hot (2.01 degC) and Z1's wall and CPU
time.
