# westhermsense design

## Sensing core

wts_sense turns temperature into a voltage on the sampled node vs. While th is low, the tracking
current I_T flows from mp2 to mp2d through the switch mp3 into the stack, so vs sits on the
stack's own I-V curve. When th rises, mp3 opens and the stack discharges vs. The four stack
devices are in series with every gate on vs, so they act as one diode-connected device of length
4L. Once I_T*t/(C*n*Vt) is large, vs follows Vth(T) - n*Vt*ln(I_s(T)*t/(C*n*Vt)), which forgets
its start, I_T and VDDA. The converter reads vs at the window's close.

| port | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground |
| pdb | in | 1 powers the reference and the footer, at VDDA levels from wts_lshift |
| th | in | 0 tracks, 1 holds, at VDDA levels from wts_lshift |
| vs | out | sampled node, read by the vcobias input gate |

| device | type | W/L (um) | purpose |
|---|---|---|---|
| mn1 | nfet_01v8 | 0.5/20 | reference current and power-down switch |
| mp1 | pfet_01v8 | 1/2 | diode load of the reference |
| mp2, mp2b, mp2c, mp2d | pfet_01v8 | 1/2 each | tracking source, four times the reference |
| mp3 | pfet_01v8 | 0.42/0.5 | track/hold switch on the source side |
| mn4 to mn7 | nfet_01v8 | 4/8 each, two fingers | the stack |
| mn8 | nfet_01v8 | 2/0.5 | footer, cuts the stack in power-down |
| cmim | cap_mim_m3_1 | 6.3 x 6.3 | noise capacitor on vs, bottom plate on VSSA |

Nothing else touches vs. The gate of the converter's input pair is the only load that the core
adds (section "Load on vs").

### Noise capacitor and stack width

In the log regime the stack's shot noise settles on vs at n*kT/(2C). The budget of 0.25 degC rms
needs at least 70 fF on vs. A MIM capacitor gives it: at the low capacitance corner its model
gives 1.78 fF/um^2 on 6.355 um square, which is 72 fF, and 83 fF at typical. A MOS capacitor
would need less area, but near 0.4 V an NMOS gate sits between depletion and weak inversion, so
its capacitance moves with vs and with temperature, and a PMOS in inversion would couple vs to
VDDA. The MIM is linear, has no junction and therefore no leakage onto vs, and its bottom plate
on VSSA screens the top plate from the substrate and from wires below.

The model's noise estimate (section "Model") later showed that the stack's own gates carry most
of the capacitance on vs, 0.36 to 0.45 pF in all, so the noise is 0.05 to 0.11 degC rms, far
under the budget, and the MIM adds about a fifth of the capacitance.

The level and slope of vs depend on I_s*t/C, so the stack was widened until the extracted cell
discharged as deeply as the first cut did without the capacitor (W 1, about 35 fF). Drawn as two
fingers of 2 um, each stack device has W = 4 um. The schematic gives them nf=2, because the
kit's model bins a 2 um finger differently from a 4 um device: with nf=1 the schematic read
6 mV lower than the extraction. The extraction adds 69 fF of wiring capacitance over all nets,
37 fF of it on vs (28 fF of that to VSSA), which the width also covers.

While tracking, the stack is in strong inversion and its channel charge loads vs far more than
the MIM does, so the wider stack needs more tracking current to settle within the 0.4 us wake.
The tracking source is four times the reference. I_T is smallest at high temperature and low
VDDA, where a 2:1 source left vs 5.2 mV short of its settled value after the wake (ff, 125 degC,
1.62 V).

### Results

Extracted cell, `signoff sim signoff/westhermsense.toml sense --corner CORNER` on commit fed215c,
with 86.5 fF on vs for the converter's input pair and the wire (section "Load on vs"). The first
column of each corner is the earlier run with 3 fF there, before the second cut of wts_vcobias put
its pair's gate on vs.

| figure | tt, 3 fF | tt | slow_cold, 3 fF | slow_cold | fast_hot, 3 fF | fast_hot | bound |
|---|---|---|---|---|---|---|---|
| vs at the close, -40 degC (V) | 0.522 | 0.528 | 0.541 | 0.546 | 0.504 | 0.510 | |
| vs at the close, 27 degC (V) | 0.464 | 0.472 | 0.483 | 0.490 | 0.446 | 0.453 | |
| vs at the close, 125 degC (V) | 0.385 | 0.395 | 0.405 | 0.415 | 0.366 | 0.376 | >= 0.35 |
| vs at th rise after the wake (V) | 1.317 | 1.317 | 1.131 | 1.130 | 1.506 | 1.506 | |
| tracking error after the wake (mV) | 0.001 | 0.003 | 0.005 | 0.020 | 0.001 | 0.010 | <= 5 |
| stray current into vs (pA) | 2.2 | 2.2 | 1.8 | 1.8 | 13.6 | 13.6 | |
| stack current at the close's vs (nA) | 5.80 | 6.87 | 4.83 | 5.69 | 7.47 | 8.88 | |
| stray share (%) | 0.038 | 0.032 | 0.037 | 0.031 | 0.182 | 0.153 | <= 1 |

The pair's gate adds about a fifth to the capacitance on vs, so vs discharges less deeply: 5-7 mV
at -40 degC and about 10 mV at 125 degC. The slope of vs at the close from -40 to 125 degC falls
from 0.83 to 0.81 mV/K at tt. The rows stack_wiring, track_settled and stray_share stay met at
every corner.

In the core, the transfer bench at tt with this extraction (`signoff sim
signoff/westhermsense.toml transfer --corner tt`) read vs at the close from 0.523 V at -40 degC
to 0.386 V at 125 degC.

The other wiring, four separately diode-connected devices, stays above 1.46 V at the close at
every corner and temperature, so it never reaches the log regime.

The same bench was run once at the crossings of the specification's ranges. The first two rows
come from `signoff sim ... --corner fast_hot --at vdd=1.62` and `--corner slow_cold --at
vdd=1.98`. The skewed rows are ngspice runs of the same deck and extracted netlist with the
kit's sf and fs models included in place of ss. vs at the close is always taken at -40, 27 and
125 degC. The other figures are at the temperature named.

| case | lowest vs at the close (V) | tracking error (mV) | stray share (%) |
|---|---|---|---|
| ff, 1.62 V, 125 degC, passives low | 0.366 | 0.092 | 0.166 |
| ss, 1.98 V, -40 degC, passives high | 0.405 | 0.0003 | 0.074 |
| sf, 1.62 V, 125 degC, passives low | 0.354 | 0.375 | 0.156 |
| fs, 1.62 V, 125 degC, passives low | 0.413 | 0.206 | 0.204 |
| sf, 1.62 V, -40 degC, passives high | 0.357 | 0.007 | 0.036 |
| fs, 1.62 V, -40 degC, passives high | 0.416 | 0.002 | 0.036 |

The sf process gives the lowest vs, 4 mV above the 0.35 V target, because the fast NMOS stack
discharges furthest.

### Load on vs

In hold, vs carries the stack's gates, mp3's drain, the MIM, the core's wire and the gate of the
converter's input pair (nfet_05v0_nvt, W 40, L 4). The pair's source follows vs in closed loop, so
most of its 160 um^2 of gate is bootstrapped. The vsload bench measures the whole load as the
imaginary part of the admittance that a source at vs sees, with the loop closed and the ring on
the converter's bias but stopped, at 100 kHz and 1 MHz and with vs at 0.35, 0.45 and 0.55 V. A
second copy with the converter alone gives the pair's share. The row vs_capacitance takes the
smallest of the six figures and asks at least 150 fF, so that n*kT/(2C) stays within the noise
line at 1.3 degC/mV (review Y5).

`signoff sim signoff/westhermsense.toml vsload --corner CORNER` on commit fed215c, with the
extracted sense cell and again with `--schematic`:

| figure (fF) | tt | slow_cold | fast_hot |
|---|---|---|---|
| smallest, extracted sense cell (row vs_capacitance) | 457 | 460 | 473 |
| smallest, schematic | 421 | 425 | 437 |
| vs at 0.45 V, 100 kHz, extracted | 554 | 481 | 601 |
| vs at 0.45 V, 100 kHz, schematic | 517 | 446 | 564 |
| input pair's gate, vs 0.35 to 0.55 V | 88 to 81 | 88 to 81 | 90 to 83 |

The stack's gates carry most of it, and their share grows with vs as the channel leaves depletion.
The figure at 1 MHz is the lower one, because the stack's inner nodes no longer follow. The
extraction adds its 37 fF of wire on vs. At the smallest 421 fF, n*kT/(2C) with n = 1.5 at
125 degC is 0.10 mV rms, about 0.13 degC. The MIM is kept for its shielding and linearity,
although the pair's gate now gives about as much capacitance as the MIM does.

### Re-track between conversions

Back-to-back conversions track for RETRACK_CYC = 4 cycles (0.2 us) instead of the 0.4 us wake,
starting from the last window's end, where vs is 0.38-0.55 V. The tracking source of four mp2
units drives 8.6, 5.1 and 10.7 uA at tt, slow_cold and fast_hot into vs at 0.55 V (an operating
point of the schematic cell with th low), well above the 3 uA that review Z4 asks for four
cycles. The re-track therefore ends a few mV under the wake's value, and the log regime forgets
that before the window opens. The system bench compares the first conversion, which follows the
wake, with the third, which follows a re-track as the second does:

| figure | tt | slow_cold | bound |
|---|---|---|---|
| vs at th rise, first / third conversion (V) | 1.3174 / 1.3154 | 1.1304 / 1.1257 | |
| window mean of vs, first / third conversion (V) | 0.502746 / 0.502758 | 0.571364 / 0.571340 | |
| vs_mean_13_mv (mV) | 0.012 | 0.024 | <= 0.3 |
| g at th rise, first / third conversion (V) | 1.7866 / 1.7650 | 1.6087 / 1.6030 | |
| g settled within 1 %, from the start of the wake (0.398 us) / the re-track (0.198 us) (us) | 0.119 / 0.116 | 0.145 / 0.087 | |
| results of the three conversions | 1080, 1080, 1080 | 838, 838, 838 | |
| t_valid_us, first valid conversion | 5.05, first | 5.05, first | <= 6 |

These come from `signoff sim signoff/westhermsense.toml system --corner CORNER` on commit fed215c,
with wts_vcobias on its schematic and the other leaves from their extractions. The tracking
current and the re-track's length hold review Z4 as they stand, so wts_sense is unchanged. While
tracking, vs is above the amplifier's input range and g sits near VDDA, 22 mV lower after the
re-track than after the wake at tt. The first and third results agree.

## Converter

The converter turns the sampled voltage vs into a ring frequency. It is two leaf cells,
wts_vcobias and wts_vco, and its tap outputs reach the logic through wts_vcoout on VDDD.

In wts_vcobias (second cut) an amplifier holds the source x of a pass device at vs, so the input
current is I_in = vs/R, and no threshold is subtracted from vs. The amplifier is a native pair
(nfet_05v0_nvt, W 40, L 4 each) with vs on the non-inverting side and x on the inverting side. Its
loads are pfet_01v8_lvt (W 32, L 12), with the diode on the vs side, so the drain next to vs is the
node that moves least. The tail (nfet_01v8, W 10, L 2) mirrors a diode fed by one unit of the pbias
row, and a 54 fF MIM capacitor on the output ga sets the loop's bandwidth. The pass device mps
(nfet_01v8_lvt, W 16, L 0.5) pulls I_in from the compensation branch at pbias into R, four
res_high_po segments (W 2.85, L 108 each, 50 kohm in all), which gives 10 uA at vs = 0.5 V at tt.

The compensation branch mpd is four diode-connected pfet_01v8_lvt units (W 16, L 6), wide so that
pbias leaves the pass device 0.2 V of drain at slow_cold. The NBias up-converter mpu, four more
units, copies I_in 1:1 through the cascode muc into the nbias diode, four nfet_01v8 units of W 2,
L 8, the ring's own starving unit. The cascode's gate vpc comes from the diode mcb, which an nbias
unit (mnc) feeds, so every VDDA step falls across muc and not across mpu. One more unit (mpr) feeds
the pfet_01v8 diode mr1 (W 8, L 4), whose source is vref. Every unit is its own instance. A
correction share for the converter's coefficient can be summed at pbias. It is not built, because
it is sized with the ring in.

The pass device is an lvt device, not an nfet_01v8. With an nfet_01v8 of the same size, g must
reach about 1.46 V at slow_cold with vs at 0.65 V, above what the loads leave to ga, and the loop
gain there fell to 30 dB (design failures record, item 72). The start-up (mst, msv) pulls pbias and
vpc down while sn is high, which starts the tail, the copies and vref. msn ends it once g lifts the
pass device, so the start-up is off whenever I_in flows.

In wts_vco (second cut) a native follower mf (nfet_03v3_nvt, W 200, L 0.9) sets the ring rail
vring one Vgs below vref, 1.00-1.13 V over the corners and temperatures. A second native of the same
size, mc, cascodes its drain. The cascode's gate vrg sits one 5 V native diode (mdg) above mrr, a
replica of the vref source in wts_vcobias, and mpg feeds it from a PMOS diode that an nbias unit
drives, so vrg follows vref and not VDDA. A gate on VDDA would move the follower's drain with VDDA,
and a 5 V native cascode would need its gate above what mpg can reach at 1.71 V (design failures
record, items 82 and 83).

The ring has three starved stages, and each of them is starved on both sides. The NMOS starving
devices are three nbias units each (W 2, L 8, the nbias diode's own unit). The PMOS ones are three
units (W 8, L 2) of the diode mpb, which three nbias units (mnb) feed, so the PMOS bias follows vring
and not VDDA. Each starving current flows at all times. A pair of small switches steers it either
to the stage's node o or to a dump (VSSA for the PMOS current, vring for the NMOS one), driven by
the stage's input and its complement. The starving devices' drains therefore stay put, and their
channel charge never enters the node, which long devices switched in series could not avoid (item
80). A minimum sense inverter reads each node, and a second inverter drives the next stage's
switches with a sharp edge. The sense inverter's single trip point delays a rising and a falling
ramp in opposite directions, so it cancels over a period. The third stage's second inverter is a
NAND3 with run and pdb, which holds the ring while the window is closed and in power-down.

Two small inverters buffer a1 and i2 to tap and tapb. Their rail vtb comes from vring through a
PMOS switch (t0h) that opens in power-down, and two small NMOS (t1c, t2c) then hold tap and tapb at
VSSA, so the output stage on VDDD draws only leakage.

At the rail that vref allows, about half of the period is gate delay, not the starved ramps, so
the frequency follows vring more than I/(N*C*V) would, and the converter's coefficient at fixed
current misses the plan's +0.04 %/K (item 84). The converter record, section "Second cut: wts_vco",
gives the figures.

| port | cell | meaning |
|---|---|---|
| vs | wts_vcobias | sampled voltage, read by the input gate only |
| pd, pdb | both | power-down at VDDA level, from wts_lshift |
| pbias | wts_vcobias | diode node of the compensation branch |
| nbias | wts_vcobias to wts_vco | gate of the ring's NMOS starving devices |
| vref | wts_vcobias to wts_vco | gate of the rail follower |
| ga | wts_vcobias | output of the input amplifier, joined to g in wts_core |
| g | wts_vcobias | gate of the pass device; the stability bench breaks the loop between ga and g |
| run | wts_vco | ring enable at VDDA level (vco_en AND NOT pd) |
| tap, tapb | wts_vco to wts_vcoout | buffered ring taps at the rail's swing |

In power-down mpo pulls pbias to VDDA, mno and mro hold nbias and vref at VSSA, mto cuts the tail,
mgo holds g at VSSA so the pass device is off, and the gated stage holds the ring in a fixed state,
so no node floats. mls also opens the loads' supply. vs rises towards VDDA in power-down, and with
g at VSSA the native pair would otherwise conduct from the loads into g at a Vgs of zero (item 73).

The measured contributors of the first cut (mismatch, own temperature coefficient, supply shift)
are kept in the converter record (section "First cut"). A next cut with an nfet_01v8_lvt input
reading vs directly was built and measured (section "Next cut"). Its input runs in weak inversion
at every corner, and it came out worse on the trimmed error, the resolution and the supply, so
the first cut stayed in use. A further change, an nfet_01v8 input with a ring that stays linear
over the window's current range, was reviewed and not built (section "Amendment"). The second cut
of wts_vcobias replaced the first, and its own figures (coefficient, supply shift, input range,
offset and stability) are in the converter record, section "Second cut: wts_vcobias".

## Output stage and level shifters

### Ring output stage (wts_vcoout)

The ring's taps swing from VSSA to the ring's own rail, about 1.0 to 1.4 V, and the logic needs a
full VDDD swing on its vco pin. wts_vcoout makes that step with a current-mirror level shifter on
VDDD, which has no ratioed fight between a pull-up and a pull-down. Each tap drives two NMOS: one
in a diode-connected PMOS branch, whose mirror pulls its output node up, and one that pulls the
other output node down. When tap rises, q is pulled up by the mirror of the tap branch and qb is
pulled down directly, while the devices on tapb are off. Both edges of q and qb are therefore set
by the tap NMOS current, so the rise and the fall stay alike and the duty cycle is kept. The
first cut's ratioed DCVS stage needed its NMOS to overpower a PMOS at full VDDD, and that ratio
failed at a skewed corner (finding R4).

A weak latch (L = 4 um) holds q and qb while both taps are low, so a low node cannot drift up on
leakage into the output inverter. An inverter from qb drives vco, and a twin inverter on q gives
both sides the same load.

| port | direction | meaning |
|---|---|---|
| VDDD, VSSD | supply | logic supply, 1.62 to 1.98 V, above or below VDDA |
| tap, tapb | in | complementary ring taps, VSSA to the ring's rail (0.7 V to VDDA) |
| vco | out | the ring's phase at VDDD swing, to the logic's vco input |

| device | W/L (um) | role |
|---|---|---|
| mnda, mndb | 4 / 0.15 | tap inputs of the diode branches, the ring's switch type |
| mpda, mpdb | 1 / 0.15 | diodes, 1:2 into the mirror outputs |
| mpq, mpqb | 2 / 0.15 | mirror outputs, the pull-ups of q and qb |
| mnq, mnqb | 4 / 0.15 | pull-downs of q and qb, equal to the tap inputs |
| mkq, mkqb, mknq, mknqb | 0.42 / 4 | keeper latch |
| mpo, mno | 1, 0.5 / 0.15 | output inverter on qb, drives about 10 fF |
| mpt, mnt | 1, 0.5 / 0.15 | twin inverter on q |

The tap NMOS are sized for ss at -40 degC with a 0.7 V tap, where one nfet_01v8 of W 4 still
sinks about 2 uA and flips the keeper latch against VDDD at 1.98 V. Half that width missed the
0.7 V case there and at fs, -40 degC (plain runs of the vcoout deck with every width halved).

The vcoout bench runs the stage alone. Complementary taps come from pulse sources with 100 ps
edges behind 5 kohm, which is about the output impedance of the ring's tap inverters, and vco is
loaded with 10 fF. The bench runs three tap levels (0.7 V at 50 MHz, 1.0 V and VDDA at 350 MHz),
each with VDDD at 1.62 V and at 1.98 V. A case is bad if vco misses an edge, its period differs
from the taps' by more than 1 %, or its swing stops short of 10 % and 90 % of VDDD. A second copy
of the stage is parked as in power-down, and its VDDD current is printed with both taps at VSSA
(i_pd_na) and at 0.36 V (i_pd_mid_na).

| corner | duty cycle of vco | bad cases | i_pd_na | i_pd_mid_na |
|---|---|---|---|---|
| tt | 0.472-0.549 | 0 | 2.9 | 359 |
| slow_cold | 0.210-0.560 | 0 | 1.0 | 1.4 |
| fast_hot | 0.489-0.544 | 0 | 629 | 10472 |

These come from `signoff sim benches/crossings.toml vcoout --corner CORNER`, which `make -j2
crossings` runs. The lowest duty cycle belongs to the 0.7 V tap at 50 MHz with VDDD at 1.98 V,
where the high phase still lasts about 4 ns. The 629 nA at fast_hot is the leakage of the stage's
devices at ff and 125 degC with VDDD at 1.98 V.

Each tap sees about 1.2 um^2 of gate, eight times the first cut's buffer, and the ring's tap
inverters draw that charge from the ring's rail. At tt this lowered the ring's mean frequency at
1.8 V from 214.9 to 214.1 MHz and raised its VDDA shift from 0.755 and 0.676 to 0.777 and
0.692 %/100 mV (1.71-1.80 and 1.80-1.89 V). These come from the supply bench's waveforms at tt,
run once with the first cut's stage on VDDD and once with this one. The supply figure itself moved
from 2.19 to 3.35 degC/100 mV, mostly through the rounding of whole-edge counts (744, 750, 754
against 748, 752, 756).

In power-down the ring's rail collapses to about 0.28 to 0.36 V (tt, slow_cold and fast_hot, plain
runs of wts_core with pd high). The taps used to sit at that level, which at fast_hot is close to
the tap NMOS threshold, and the stage then drew 6.1 uA from VDDD. The tap clamps and the buffers'
rail switch of wts_vco now hold both taps at VSSA: the powerdown bench at fast_hot (VDDD 1.62 V)
gives i_vddd_ua 0.319 and i_vdda_ua 0.0223 (design failures record, section "Power-down of the
ring's taps").

### Control level shifters (wts_lshift)

pd, th and vco_en reach the VDDA domain through wts_lshift. Each control has an input inverter on
VDDD, a DCVS latch on VDDA and an output inverter. The latch only draws current while it switches.
pd must win when VDDD is low, so a long PMOS with its gate on VDDD and its source on VDDA (mpw_pd,
and its twins for th and vco_en) pulls the latch towards pd_a = 1, th_a = 0 and run_a = 0 as VDDD
collapses. While VDDD is up its |Vgs| is at most VDDA - VDDD, and in power-down its node is
already high, so it carries no current there.

| output | level | meaning |
|---|---|---|
| pd_a, pdb_a | VDDA | power-down and its complement |
| th_a | VDDA | track (0) or hold (1) |
| run_a | VDDA | ring runs |

## Logic

The control logic, wts_ctrl, is synthesisable SystemVerilog in `rtl/` and runs on VDDD from the
20 MHz chip clock. It sequences one conversion, counts the ring's rising and falling edges inside
a window of the chip clock and holds the result for the host.

| port | dir | meaning |
|---|---|---|
| clk | in | chip clock, 20 MHz |
| rst_n | in | asynchronous reset, active low; leaves the core powered down |
| en | in | host level. Rising wakes the core and converts, held repeats, low powers down after the running conversion |
| vco | in | ring output at VDDD swing, 20 to 400 MHz, running only while vco_en is high |
| pd, th, vco_en | out | to the core: power-down, track (0) or hold (1), ring runs |
| result[11:0] | out | count of the last conversion, saturating at 4095 |
| valid | out | high from the first result after a power-down release until the next release |
| ovf, err | out | more than 4095 edges (result saturated); no stop acknowledge from the ring (stalled) |

### Sequence

Every interval is a number of clk cycles, set once in `rtl/wts_timing.svh`. The benches read the
same file through `westhermsense.timing`, which writes it as an ngspice include
(`.param name = value` for each constant and `.param tclk`). Edge 0 is the clk edge at which pd
falls.

| state | pd | th | vco_en | length | leaves to |
|---|---|---|---|---|---|
| PD | 1 | 0 | 0 | until en is seen high | WAKE |
| WAKE | 0 | 0 | 0 | WAKE_CYC = 8 | HOLD |
| TRACK (back-to-back) | 0 | 0 | 0 | RETRACK_CYC = 4, or until en is seen low | HOLD, or PD |
| HOLD | 0 | 1 | 1 | HOLDOFF_CYC = 20 | WIN |
| WIN (window open) | 0 | 1 | 1 | WINDOW_CYC = 70 (3.5 us) | STOP |
| STOP | 0 | 1 | 1 | until the stop acknowledge, at most STOP_TIMEOUT_CYC = 10 | END |
| END | 0 | 1 | 1 | LOAD_HOLD_CYC = 1 | TRACK if en is high, else PD |

The result, valid, ovf and err load on the edge that leaves STOP. With a running ring the
Verilator bench sees that edge 3 to 5 cycles after the close (5 only when a 20 MHz ring edge
meets a clk edge), so the first result comes at edge 103 at the latest. A host that drops en on
seeing valid is seen low by the sequencer two edges later, inside the re-track, so pd rises
about three edges after the load without another conversion. A conversion, once th has risen,
always runs to its load. pd, th and vco_en are flop outputs and change on clk rising edges only.

### Clock domains

| signal | from | to | how it crosses |
|---|---|---|---|
| en | host | clk | two-flop synchroniser |
| win | clk | vco, each edge | a two-flop synchroniser in each chain, clocked by its own edge of vco |
| gate (stop acknowledge) | vco, both edges | clk | OR of the chains' gates into a two-flop synchroniser |
| cnt_run | clk | vco | asynchronous clear only, released while both gates are 0 |
| count_rise, count_fall | vco | clk | summed and sampled only after the acknowledge (static), or flagged by err |

The counter (wts_counter) holds two equal chains (wts_edge_chain). u_rise counts the rising edges
of vco and u_fall its falling edges, because its flops are clocked by the inverted ring. Each chain
is a toggle stage at the ring's frequency followed by an 11-bit synchronous counter clocked by the
toggle's falls, so the upper bits have two ring periods to settle their carry. The window reaches
each chain through its own synchroniser, so opening and closing are delayed by the same number of
edges of that chain's kind, and each chain's count equals its own edges between the clk edges
that open and close the window within one. The result register loads the sum of the two counts,
which is the number of both kinds of edges. The acknowledge is the OR of the two gates, so it
falls only after the later chain has frozen. A ring that stops inside the window makes no edges
after the close to make up for the opening delay, so its count is four short (two of each kind),
and the timeout sets err.

A chain stops toggling at 2049 (lsb and hi[10] set), because the other chain then holds at least
2048 and the sum has passed 4095. The result register saturates the sum at 4095 and sets ovf when
the sum exceeds 4095, so a count of exactly 4095 is still a valid result.

valid is the stored valid gated by NOT (en AND pd). A host that raises en while the core is
powered down therefore sees valid fall at once, before the sequencer has synchronised en, and
can never take the previous poll's result as new.

Every flop resets to 0, and pd is stored inverted, so a zero-initialised model starts in the
reset state with pd high. The d_cosim wrapper (`rtl/wts_ctrl_cosim.sv`) has one input vector
and one output vector, because vlnggen reorders a module's ports. d_cosim maps the first node of
an A-device bracket to the most significant bit:

| vector | bracket order in the deck |
|---|---|
| din[3:0] | clk rst_n en vco |
| dout[17:0] | ~pd th vco_en valid ovf err r11 ... r0 |

pd leaves the wrapper inverted and the A-device inverts it back, because d_cosim starts every
output at 0 and reports a bit only after the first input event. The core is therefore powered
down from t = 0.

### Logic bench

`make logic` builds and runs the Verilator bench `tb/wts_ctrl_tb.sv`. It checks the sequence,
the count, the stop handshake and valid against a bench model of the ring, which starts a set
delay after vco_en rises and rests at 0 afterwards, and can also be dead (never starts), stuck
(stops high after some edges) or free-running. The reference count is the difference between the
bench's own running totals of ring edges, rising and falling, at the clk edges that open and close
the window, taken from the timeline and not from the design, and the design must match it within
one. Each check belongs to a case, failing cases stay in and are counted, and the last lines are
the figures, ending with `failures = N` and `cases = N`.

| cases | ring |
|---|---|
| count | 12 frequencies from 20 to 400 MHz (178, 196, 290, 319 and 352 MHz among them), 16 start phases at 50 % duty and 8 each at 30 and 70 % |
| free-running | 200 MHz ideal source that ignores vco_en, 8 phases |
| stalled, stuck | never starts; stops high inside the window; each followed by a good conversion |
| overflow, near the limit | 1.25 GHz; 583 to 587 MHz (4079 to 4108 edges), 4 phases each |
| back-to-back, en toggles | four held conversions; en dropped in the window, in the wake, and dropped and raised again |
| second wake-up | en raised at 8 offsets across the clk period (row stale_valid) |
| reset | rst_n pulled inside a conversion |

The ring's span over the corners is about 196 to 319 MHz, so the sweep covers it with more than
10 % to spare at both ends. `make logic-lint` runs Verilator's lint,
`make logic-synth` a Yosys synthesis that fails on any latch, `make cosim` builds the d_cosim
library and `make cosim-smoke` runs `tb/cosim_smoke.sp` (a 200 MHz ideal ring, expected count
1400 within one).

### Reset test

`make -s reset` runs the reset test `tb/wts_ctrl_reset_tb.sv` on the RTL in Icarus Verilog. Every
input (clk, rst_n, en and vco) is left unknown for 1 us. rst_n is then pulled low for four clk
cycles, while clk runs at 20 MHz, vco toggles at 400 MHz and en is held at 0. The reset is
released between clk edges, the ring stops at 0, and en stays low for 16 more cycles, as an idle
host leaves it. The test then counts the output bits (pd, th, vco_en, result[11:0], valid, ovf
and err) that are X or Z and prints them as `unknown_outputs = N`, which the row logic_reset
holds at 0. It also prints the same count during the reset. Run as
`signoff sim signoff/westhermsense.toml reset --corner tt`, it printed `unknown_outputs = 0`.
The planted fault that leaves ovf out of the result register's reset makes it print 1.

### Hardened logic

The logic is placed and routed on sky130hd by the stock OpenROAD flow (ORFS, in `$FLOW_HOME`).
`make flow` runs `flow/run.sh`, which empties `build/flow`, runs the flow with `flow/config.mk`,
times the routed layout at each Liberty corner in an openroad session of its own, and prints
`setup_slack_ns`, `hold_slack_ns` and `drc_violations` as its last lines. The slacks are the worst
over both corners and every clock, with the parasitics the flow extracted, and the DRC count is the
detailed router's. The script stops with an error when a step fails, a report is missing,
check_setup finds an unclocked or unconstrained path, or a figure can't be read. The sign-off
bench `flow` runs the same target.

| setting | value |
|---|---|
| front end | Yosys read_slang (SYNTH_HDL_FRONTEND = slang), the logic bench's files in its order |
| synthesis | ABC at 2.5 ns, without the kit's half-adder map |
| corners | slow ss_100C_1v60 and fast ff_n40C_1v95, repaired together, hold margin 0.1 ns |
| die, core | 80 x 80 um, 70 x 70 um |
| repair after the tree | in POST_CTS_TCL: the SDC read again with the tree built, repair_timing, detailed_placement |
| run | OR_SEED = 42, NUM_CORES = 2 |

Each chain's toggle stage drives its upper bits through a kept inverter (module wts_clkinv,
instances u_cnt.u_rise.u_hi_clk and u_cnt.u_fall.u_hi_clk), so that each half-rate clock is
defined on a cell after the register. The clock tree builder fails on a generated clock at the
register's own output. PRE_CTS_TCL marks both inverters dont_touch, because the flow would
otherwise replace each with one copy for each flop. Synthesis folds the inverted ring into the
falling chain's flops, which are mapped to the kit's falling-edge flop (sky130_fd_sc_hd__dfrtn),
so both chains hang on the one vco tree.

| clock | defined on | period |
|---|---|---|
| clk | port clk | 50 ns |
| vco | port vco | 2.5 ns (400 MHz, the highest the logic bench runs), both edges used |
| vco_half | u_cnt.u_rise.u_hi_clk/_0_/Y, generated from vco divided by 2 | 5 ns |
| vco_fall_half | u_cnt.u_fall.u_hi_clk/_0_/Y, generated from vco's edges 2, 4 and 6 (its falls) | 5 ns |

The two chains share no path inside the vco domain, so no path runs from a rising to a falling
edge of vco and the ring's duty cycle does not enter the timing.

Every clock has 0.1 ns of setup and 0.05 ns of hold uncertainty, and cells and nets are derated by
5 % (early 0.95, late 1.05). rst_n and en have input budgets of 10 ns (max) and 1 ns (min), and
every output has 10 ns and 0 ns, against the mean arrival of clk at its registers once the tree is
built. Inputs are driven by sky130_fd_sc_hd__buf_2 and every output carries 10 fF. rst_n is timed
like any other input, with recovery and removal checks.

| path | exception | why it is safe |
|---|---|---|
| en into u_en_sync | no hold check | en is asynchronous and the synchroniser resolves it, while the port budget bounds its setup |
| win (clk) into each chain's u_win_sync (vco, rising or falling) | at most 2.5 ns, no hold check | one flop into a two-flop synchroniser |
| cnt_run (clk) to the counter's clears | at most 2.5 ns, no removal check | released in HOLD, 20 cycles before the window opens, while win, both gates and both lsb are 0, so the release changes no flop |
| gate (vco, both edges) into u_ack_sync (clk) | at most 2.5 ns, no hold check | the OR of two flops, each falling once at the close, into a two-flop synchroniser |
| counts (vco, vco_half, vco_fall_half) to result and ovf (clk) | at most 50 ns, no hold check | each count changes last on the ring edge at which its gate falls, and the result loads two clk edges after u_ack_sync samples the later fall, so both buses have been static for almost two clk periods |
| hi (vco_half, vco_fall_half) to lsb (vco) | two ring periods for setup | hi is masked at the chain's first ring edge, as described below |

The bounds ignore clock latency (OpenSTA's `-ignore_clock_latency`, its form of `-datapath_only`).
A result loaded on the timeout may hold a moving count, and err flags it.

In each chain hi changes just after a fall of lsb. At the chain's next ring edge lsb is 0, so
sat = lsb AND hi[10] is 0 whatever hi holds, and hi is first needed one ring edge later. This holds
only while lsb masks the decode without a glitch. In the routed netlist of the run below, each
chain's hi[10] enters lsb's next state at a nor2 cell whose other input is NAND(lsb, gate), which
is 1 while lsb is 0, so hi[10] can't reach D then. The bench does not check this, so you must
check it again whenever synthesis maps the counter differently.

The figures come from `signoff sim signoff/westhermsense.toml flow --corner tt` on commit 32cc399.
The flow's own final report, with both corners in one session, gave a worst setup slack of 0.33 ns.

| figure | value |
|---|---|
| cells, without fill and taps | 201 (47 flops, 14 clock buffers, 23 repair buffers) |
| area | 2572 um^2, 54 % of the core |
| setup slack | 0.385 ns at the slow corner (hi[0] to lsb) |
| hold slack | 0.151 ns at the fast corner (u_win_sync's first stage to its second) |
| violations after detailed routing | 0 |
| run time, wall clock | 2 min 23 s for the flow, 2 min 26 s for the bench |

## Measurement code

The Python package `westhermsense/` reads the benches' waveforms and turns them into figures.
It is product code with its own tests in `tests/` (own inputs in `tests/cases/`).

| module | what it does |
|---|---|
| measure | reads ngspice raw files (binary or ASCII) and returns vectors by lower-cased name; finds rising and falling edges by linear interpolation, with a small hysteresis so that noise near the threshold does not count twice and the two kinds alternate; counts edges of one or both kinds and gives the mean frequency of the rising edges in a window |
| conversion | finds each conversion's window from the rising edges of th (opens HOLDOFF_CYC cycles after th rises, stays open WINDOW_CYC cycles) and counts the ring's rising and falling edges at half VDDD in it, as the logic does |
| trim | two-point trim F = mT + b from the counts at 0 and 100 degC; a swapped pair of points is an error |
| transfer | direction, resolution (smallest count step per degC, negative where the transfer turns back) and trimmed error of a seven-temperature transfer |
| worst | the worst case of labelled figures (largest magnitude), the same whatever the order of the inputs |
| timing | parses `rtl/wts_timing.svh` and writes it as an ngspice include |
| datasheet | writes the datasheet and its plots from a finished signoff run and the model bench's model.json files (`make datasheet`) |

A truncated raw file, a missing vector, a window that runs past the end of the waveform or a
bench that converted nothing raises an error, so a post exits non-zero rather than print a
figure. The trim reads a temperature from a count as T = (F - b) / m, with m = (F2 - F1) /
(T2 - T1) and b = F1 - m T1. The worst-case picker breaks ties of magnitude by the larger signed
value and then by the smallest label.

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the run in
`build/signoff/westhermsense`. Set DATASHEET_RUN to read another run, and DATASHEET_COMMIT and
DATASHEET_NAME to give its commit and name. The generator checks that the run's decks and patches
are that commit's files, that every drawn leaf was simulated from its extraction, and that the
counts and readings it plots give the figures that signoff judged (the largest trimmed error at
each corner and the spread's sigma). A missing or garbled file, field or figure stops it with a
message before anything is written. Where the configuration has a model bench, every corner's
model.json is needed too.


## Model

The model in `westhermsense/model.py` gives the count as the number of ring edges that the
window holds. The logic takes two edges a period, so that is twice the integral of the ring's
frequency over the window:

    N(T, VDDA) = 2 * integral from t_open to t_close of f(vs(t; T, VDDA); T, VDDA) dt

Both inputs come from block simulations that the model testbench (`benches/model.py`, bench
`model`) makes at the corner it runs at, through the corner's header and netlist, so the drawn
leaves enter as their extractions.

| block result | what is simulated | what is read |
|---|---|---|
| discharge vs(t) | wts_core with vco_en held low, so the ring stays stopped, driven as in a conversion; at -40, 0, 27, 50, 85, 100 and 125 degC, and at 27 degC at 1.71, 1.80 and 1.89 V, the supply row's supplies | vs over the window, 701 points |
| converter f(vs) | wts_vcobias, wts_vco and wts_vcoout, vs from a source through 2 kohm, stepped down in 50 mV steps over the range that the discharges span, with 20 mV to spare at each end, each step settled for 100 ns and measured for 100 ns; the same temperatures and supplies | mean frequency at each step |
| noise on vs | wts_sense in hold, with a noiseless current injected into vs that holds it at the close's level, .noise from 10 kHz to 100 GHz at the corner's temperature | rms noise on vs |

Between the steps f is a cubic through the points, with slopes from three-point differences, and
so is N between the simulated temperatures. A discharge that leaves the range of its ring curve,
a missing temperature, a frequency that is not positive or a garbled block result raises an
error, so the bench exits non-zero rather than print a figure.

The trim is the host's: the counts at 0 and 100 degC give F = mT + b, and a count reads as
T = (F - b)/m. The model reports:

| figure | how it follows from N |
|---|---|
| slope, offset, curvature | N = offset + slope (T - 27) + curvature (T - 27)^2, fitted over -40 to 125 degC |
| trimmed error | the trimmed reading minus T, in 5 degC steps from -40 to 125 degC (stretch row model_trimmed_error) |
| supply shift | the reading at 27 degC at 1.71, 1.80 and 1.89 V through the corner's trim, the larger change per 100 mV |
| mismatch spread | the relative sigma of each device group from the contributor record (benches/records/contributors.csv, made by `make records-contributors`), added in squares, times N(27)/slope |
| noise (estimate) | the rms noise on vs shifts the whole discharge, so the count moves by dN/dvs times it; divided by the slope |

ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise at an
operating point, and it is labelled so wherever it appears. In the log regime the stack's shot
noise settles on vs at n*kT/(2C). The bench prints n from the discharge's slope at the close
(vs = V0 - n Vt ln t, t from the switch's opening) and the capacitance that this noise implies.

The testbench also simulates the core converting at the seven temperatures, as the transfer
bench does, because benches share no results. Each is trimmed with its own counts at 0 and 100
degC, and model_match is the largest |model reading - transistor reading| at the five readings.
The transistor readings are labelled by the netlist they came from (extracted or schematic, by
cell); every model figure is labelled model.

### Results

From the model bench of `.ci/run` on a clean clone of commit 37a7058, with every leaf of the core
extracted (the second cut of the converter).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| counts, transistors (-40, 0, 27, 50, 85, 100, 125 degC) | 1223 1135 1074 1020 937 901 841 | 898 859 827 796 745 722 684 | 1567 1426 1330 1247 1126 1076 997 |
| counts, model | 1227.0 1141.7 1082.6 1030.9 951.4 917.9 861.5 | 899.1 862.9 831.9 803.0 755.3 734.0 698.0 | 1572.9 1435.4 1342.4 1263.4 1146.5 1098.7 1022.7 |
| model_match (degC, limit 1) | 0.50 | 0.71 | 0.57 |
| model_trimmed_error (degC, stretch limit 1.5) | 1.90 | 11.95 | 2.42 |
| slope (LSB/degC) | -2.209 | -1.177 | -3.404 |
| offset at 27 degC (LSB) | 1082.1 | 831.5 | 1341.3 |
| curvature (LSB/degC^2) | -0.00051 | -0.00208 | 0.00126 |
| supply shift (degC/100 mV; the supply row: 1.42, 2.35, 0.64) | 1.32 | 2.08 | 0.88 |
| converter mismatch spread, 1 sigma (degC) | 15.3 | 22.0 | 12.3 |
| noise on vs, rms (uV, estimate) | 103 | 86 | 125 |
| noise, rms (degC, estimate) | 0.052 | 0.048 | 0.059 |
| n, and the C it implies (fF) | 2.00, 390 | 2.06, 449 | 1.99, 352 |

The model's counts lie within 26 LSB of the transistors' at every temperature and corner, and
within 12.4 LSB at 27 degC. The gap grows with temperature, and the two-point trim takes out most
of it: model_match is met at every corner. The gap was not traced further here. The block results
leave out the ring's start and its kickback through the input gate, which the stopped ring of the
discharge run does not show. The transistor count is a whole number of edges and the model's is
not, so the transistor reading alone carries up to one LSB of quantisation, and so do its trim
points (design failures, section "Model"). model_trimmed_error follows the converter's own curve,
the same that misses trimmed_error at slow_cold.

The converter's mismatch spread uses the contributor record (by device, the converter at fixed
vs, on the schematics at tt), each group's devices added in squares and scaled by each corner's
count and slope. The record holds no stack device, so the figure is the converter's alone. The
untrimmed_sigma row, from the spread bench's 30 samples on the extraction with every device's
mismatch on, gave 10.4 degC at tt in the same run, less than this figure. The record takes one
device at a time in a one-sigma step on the schematics, and the two were not compared further
(design failures, item 89).

The noise on vs is small against every other error. The capacitance that it implies is 0.35 to
0.45 pF, four to five times the MIM's 83 fF, because the gates of the four stack devices on vs
carry most of it.

## Layout

One Magic Tcl script, `layout/core.tcl`, draws the core's leaves. It holds a few drawing helpers
(a diffusion strip with its contacts, poly contacts, vias, tap bars and port labels) and one
procedure for each cell. The cells are built into `build/layout/` by `make layout`, which the
`views` target runs before sign-off. Magic writes `CELL.gds` and `CELL.mag` there and checks its
own DRC as it goes. `make layout-png` renders a picture of each drawn cell with KLayout.

![wts_sense layout](wts_sense_layout.png)

### wts_sense

The stack fills the upper part of the cell. Each stack device is split into two fingers, placed
in two rows of one diffusion each: A B C D in the lower row and D C B A in the upper row, so every
device has one finger in each row and the four share a common centroid. Each row ends in a
dummy device on both sides, with gate, source and drain on VSSA, and a p-tap guard ring on VSSA
surrounds both rows and their dummies. The gate poly runs through the gap between the rows, where
s2 crosses on metal1, s1 on metal2, s3 on local interconnect and sf on metal3. A metal4 sheet on
VSSA covers the stack.

The reference, footer and tracking devices sit below the ring, the PMOS devices in one n-well
with their own tap. The MIM sits over them. vs leaves the stack at its lower left corner and runs
on metal2 to mp3, between two metal2 lines on VSSA and under the MIM's bottom plate, which is on
VSSA too. A neighbouring cell therefore sees only VSSA around vs. The top plate meets the vs run
through a via stack just outside the bottom plate.

Every port is labelled on metal in the top cell:

| port | layer |
|---|---|
| VDDA | metal1, n-well tap bar |
| VSSA | metal1, guard ring |
| pdb | metal1 |
| th | metal1, mp3's gate contact |
| vs | metal2 |

`signoff run signoff/wts_sense.toml` judges the drawn cell. It requires zero DRC errors in
KLayout's kit deck and Magic's full rules, an LVS match against the schematic's netlist, and the
row vs_close on the extraction at tt, slow_cold and fast_hot (the sense bench, vs at the close at
-40, 27 and 125 degC at least 0.35 V). The cell measures 806 um^2. In
`signoff/westhermsense.toml` the layout key of wts_sense makes every bench of the core simulate
this extraction, with capacitance only.

### wts_vcobias

![wts_vcobias layout](wts_vcobias_layout.png)

The cell is drawn in three bands with a wiring channel between each pair. The mirror row sits at
the top, the other PMOS devices in a second row under it, the NMOS devices in a row on the
substrate below, and R along the bottom. Every terminal reaches its channel on a metal1 column,
and the nets run along the channels on metal2 tracks. Four metal3 lines (pbias, pu, tb and vref)
join the two channels across the second PMOS row. The drawing procedure checks every column
against the columns of other nets as it draws them, so that a short stops the build before LVS.

| band | devices, left to right | matching |
|---|---|---|
| mirror row | X D U D U T R U D U D X (D mpd, U mpu, T mpt, R mpr, X dummy) | D and U centred on the row, T and R beside the centre |
| second PMOS row | dummy, mla and mlb as A B B A, dummy; muc, mcb, mls, msp, mpo | loads in common centroid |
| NMOS row | native dummy, ma and mb as A B B A, native dummy; mps, mtd and mt, switches, start-up; X B B C B B X (B mnb, C mnc); mr1 in its own well; the MIM | pair and nbias units in common centroid |
| R | dummy, r1 to r4, dummy | matched segments |

The ten mirror units are pfet_01v8_lvt of W 16 and L 6, each its own instance and its own strip,
with its source on the left. An n-tap column stands in each gap and a tap bar above the row, so
every unit has the same neighbours. The unit gates meet on one poly bar under the row, contacted
below the mpt unit for pbias. mpd and mpu have their centroids on the row's centre, so a linear
gradient moves the diode and its copy alike. The dummies have gate, source and drain on VDDA,
and LVS drops them as shorted devices.

The native pair (nfet_05v0_nvt, W 40 and L 4 each) is one diffusion of four fingers of W 20, with
the contacts la, tail, ga, tail, la. The outer fingers are ma and the inner ones mb. vs enters at
the left edge on metal2 and reaches the outer gates on a poly bar under the pair, so the only
nets next to it are VSSA, la and tail. The inner gates (x) meet on a poly bar above the pair,
which runs on to the source of the pass device mps beside it, and x goes straight down from mps
on metal2 to the end of r1. pd and pdb run only in the channel above the NMOS row, away from vs
and x. The load pair mla and mlb is drawn the same way (four fingers of W 16, gates on la above
the row). The tail mirror is one diffusion with the contacts tb, VSSA, tail, VSSA, tb and all
four gates on tb, so mtd and mt share their centroid. The nbias units are W 2, L 8 strips in the
order X B B C B B X, with mnc at the centre.

R is four res_high_po strips of W 2.85, one above the other and joined end to end, with a dummy
strip above and below whose heads are on VSSA. Magic extracts a poly resistor's length as the
drawn body plus 0.16 um, so each body is drawn 107.84 um long for L 108. The MIM (5 um by 5 um)
sits at the right end of the NMOS row, with its bottom plate on VSSA and ga on the top plate.

mr1's body is vref, so it has its own well and tap. A substrate tap runs along the top of the
NMOS row and an n-tap under the load pair and between the smaller PMOS devices, because the
kit's full rules require every diffusion to be within 15 um of a tap (LU.2, LU.3).

| port | layer, place |
|---|---|
| VDDA | metal1, n-tap bar at the top |
| VSSA | metal1, p-tap bar under the NMOS row |
| vs | metal2, left edge |
| pd, pdb, pbias, nbias, vref, ga, g | metal2, right edge, channel above the NMOS row |

`signoff run signoff/wts_vcobias.toml` judges the drawn cell: DRC (KLayout's kit deck and Magic's
full rules), LVS against the schematic's netlist, and the row vref_rail on the extraction at the
three corners. On the drawing of commit 5f74739 it passed, with no DRC error, 41 devices and 10
ports matched, an area of 16,422 um^2 and 852 fF of wiring capacitance. Of that, 515 fF lie
between VDDA and VSSA, and the largest signal nets are pbias (84 fF), la (42 fF), vref (41 fF),
nbias (37 fF) and ga (30 fF). vs carries 11.2 fF, of which 4.4 fF is to VSSA and 3.0 fF each to
la and tail, and 0.7 fF to x. The row's bench is described under Benches (vcobias).

| vref (V), vs = 0.43 V | tt | slow_cold | fast_hot |
|---|---|---|---|
| schematic | 1.2028 | 1.2942 | 1.0671 |
| extracted | 1.2028 | 1.2941 | 1.0670 |
| limit | >= 1.0 | >= 1.0 | >= 1.0 |

The schematic's figures come from `signoff sim signoff/wts_vcobias.toml vcobias --corner CORNER
--schematic`. The layout key of wts_vcobias in `signoff/westhermsense.toml` makes every bench of
the core simulate this extraction. The inter-cell wire loads of wts_core stay, because no leaf
draws the wires between cells. The loop and the start-up at tt, schematic against extraction
(`signoff sim signoff/westhermsense.toml stability --corner tt`, the same for startup, with
`--schematic` for the first column), gave on the same commit:

| figure, tt | schematic | extracted |
|---|---|---|
| phase margin, smallest of vs 0.35, 0.45, 0.55 V (deg) | 71.4 | 67.1 |
| unity-gain frequency at vs 0.35 V (MHz) | 10.5 | 8.0 |
| DC loop gain at vs 0.35 V (dB) | 55.3 | 55.3 |
| bias start-up from power-down (us) | 0.143 | 0.147 |

The wiring on ga and la lowers the loop's unity-gain frequency by about a quarter and its phase
margin by 4 degrees, which leaves 12 degrees over the 55-degree design target. On the
extraction the margin is 66.0 degrees at slow_cold and 65.2 degrees at fast_hot.

### wts_vco

![wts_vco layout](wts_vco_layout.png)

The cell is drawn in bands. From the bottom, it holds the NMOS starving row, a channel of metal2
tracks, the two switch rows with a gap between them, a second channel, the PMOS starving row and
the vring rail. The native rail follower and its cascode fill the top left, with the cascode's
gate bias beside them. A p-tap guard ring on VSSA surrounds the cell.

The two starving rows stand on the same 15 slots, 3.2 um apart. Each slot holds one unit, which is
its own instance on its own diffusion. Every unit of a row has the same orientation: the PMOS
units are W 8, L 2 strips with the source on the left, and the NMOS units are W 2, L 8 with the
gate across the diffusion and the source below. The slots are filled in the order below, where a
digit is a unit of that stage's starving device, D a unit of the diode mpb (PMOS row) or of mnb
(NMOS row), C the centre slot and X an end dummy.

| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| unit | X | 1 | 2 | 3 | D | D | 2 | C | 3 | 1 | 3 | 1 | D | 2 | X |

The slots of every group add up to 21, so each stage's three units and the diode's three units
have their centroid on slot 7. Twelve units cannot share a centroid in twelve slots, so the PMOS
row has a dummy in slot 7, and the NMOS row has mnc there, the thirteenth unit on nbias. A linear
gradient along the rows therefore moves each stage's starving current as much as its reference.
With the centre slot set apart, only two ways of splitting the other twelve slots give every
group the same centroid. The kept one gives the diode the second
moment closest to the stages' mean, so a quadratic gradient leaves the smaller offset. The end
dummies have gate, source and drain on the row's rail (vring or VSSA), and LVS drops them as
shorted devices. The PMOS gates meet on one poly bar under the row (pr) and the NMOS gates on
one poly band along the row (nbias). The drains drop to the channels, h1 to h3 and pr above the
switch rows, f1 to f3, pr and pc below, and a metal3 riser joins the two pr tracks.

The switch rows hold, from the left, the tap buffers with their clamps and t0h, the loop gate
(NAND3) and the three stages. Each stage is one block, and the three blocks are the same
drawing at a pitch of 5.45 um. A block holds, from the left, the dump and output switches on one
diffusion per row (VSSA, dump, hj, output, oj over vring, dump, fj, output, oj), the sense
inverter a and, in stages 1 and 2, the second inverter b. The dump's outer ends reach VSSA and
vring on two metal2 lines outside the rows. The PMOS and NMOS gates of a pair share one poly
line across the gap.

The starved node oj carries no wire across the gap. The PMOS switch's drain meets a's gate line
at the top of the gap and the NMOS switch's drain at the bottom, each through a stub of about
1.2 um, so the node is the two drains, a's gate line and two stubs, the same in every stage. a's
output column feeds b's gate at the bottom of the gap and carries aj to the next stage on a gap
level. The ring's other nodes run on four metal2 levels in the gap, 0.14 um wide.

| level | nets, left to right |
|---|---|
| A | tap (to the port), a1 (taps, stage 1, stage 2), a2 (stage 2 to stage 3) |
| W | tapb (to the port), a3 (stage 3 to the loop gate and stage 1) |
| I | i2 (taps, stage 1, stage 2), i3 (stage 2 to stage 3) |
| V | pd (to the port), i1 (loop gate to stage 1) |

a1 and i2, a2 and i3, and a3 and i1 switch at the same moment in opposite directions, so no pair
lies on neighbouring levels. The loop gate stands between the taps and stage 1, so that i1
reaches stage 1 at once and only a3 runs the length of the stages. run and pdb leave the loop
gate on metal3 towards the left edge, over the levels that the taps use.

mf and mc are 20 fingers of W 20 and L 0.9 on one diffusion, in the order vring, mf, fd, mc,
VDDA, mc, fd, mf, and so on, so follower and cascode alternate finger by finger. The fd columns
meet on a metal2 line across the fingers, the mf gates on a poly bar below (vref) and the mc
gates on a bar above (vrg). mpc and mpg (W 2, L 8) stand in a well on VDDA at the top right,
drawn like the NMOS units. mrr has a well of its own on vrr, and mdg is four fingers of W 10.
pc rises from the NMOS channel to mpc on metal3.

Every diffusion is within 15 um of a tap. The ring's n-well has its tap under the vring rail and
a second one, li only, over the PMOS switch row, tied to vring by the dummies' columns. A p-tap,
li only, runs under the NMOS switch row and another under the native fingers, both tied to the
guard ring. The drains and drops cross these li bars on metal1.

| port | layer, place |
|---|---|
| VDDA | metal1, rail at the top |
| VSSA | metal1, guard ring |
| vref, nbias, pd, tap, tapb | metal2, left edge |
| run, pdb | metal3, left edge |

`signoff run signoff/wts_vco.toml` on commit 3cdaf6b found no DRC error in KLayout's kit deck or
Magic's full rules, and LVS matched 50 devices and 9 ports. The cell measures 52.5 um by 61.1 um
(3,204 um^2) and its extraction holds 332 fF of wiring, most of it between VSSA and vring and on
the bias nets. The row f_ring is described with the vco bench.

| corner | schematic (MHz) | extracted (MHz) |
|---|---|---|
| tt | 230.3 | 139.9 |
| slow_cold | 161.3 | 90.7 |
| fast_hot | 256.9 | 160.3 |

The schematic figures come from `signoff sim signoff/wts_vco.toml vco --schematic`. The drawn
ring runs at 56 to 62 % of its schematic's frequency, about as the first cut did. The wire on
the ring's nodes in that extraction is given below, in fF.

| node | stage 1 | stage 2 | stage 3 |
|---|---|---|---|
| oj | 1.41 | 1.37 | 1.37 |
| aj | 4.70 | 2.55 | 4.55 |
| i(j+1) (i1 for stage 3) | 3.98 | 1.70 | 2.25 |
| hj | 11.3 | 11.9 | 10.6 |
| fj | 6.7 | 7.2 | 5.7 |

The three starved nodes differ by 0.04 fF, which is their coupling to the stage's own aj track.
Dropping the wire capacitors of a group of nodes from the extracted netlist at tt (the vco deck of
that run, rerun by hand) shows what sets the frequency. Without the oj wire the ring runs 14 %
faster (159.9 MHz), without the aj and ij wire 30 % faster (181.9 MHz) and without the hj and fj
wire 10 % faster (154.0 MHz). a1, i2 and a3 are the long ones, because the taps take a1 and i2
and a3 closes the loop.

In `signoff/westhermsense.toml` the layout key of wts_vco makes every core bench simulate this
extraction, with capacitance only. With all five leaves drawn, `signoff sim
signoff/westhermsense.toml transfer --corner tt` on commit 3cdaf6b gave the figures below (23 min
of wall time, 47 min of CPU on two processes).

| figure at tt | extracted core |
|---|---|
| counts at -40, 0, 27, 50, 85, 100, 125 degC | 1223, 1135, 1074, 1020, 937, 901, 841 |
| trim_err_max_c (degC, at -40 degC) | 2.39 |
| lsb_per_c_min (LSB/degC) | 2.2 |
| f_min_mhz, f_max_mhz | 120.12, 174.84 |
| vs_min_v (V) | 0.396 |

The smallest step meets the resolution row's 1 LSB/degC at tt but stays under the 2.5 LSB/degC
that the plan aims at, because the drawn ring runs at about 60 % of its schematic's frequency.
The other corners were not run with this drawing.

### wts_vcoout

![wts_vcoout layout](wts_vcoout_layout.png)

The cell is two halves, mirror images about a vertical axis. The left half holds the devices
that tap drives (mnda, mnqb), the diode mpda with its mirror output mpq, and the keeper and
inverter on qb's side (mkqb, mknqb, mpo, mno). The right half holds their twins on tapb. The four
input NMOS stand in the lower row, one diffusion of two gates in each half with the source on
VSSD in the middle, and both gates of a half join on a poly bar under the row. tap and tapb
therefore reach their gates over the same poly and contact, and leave at the bottom edge on
metal2 at mirrored places. The PMOS row sits above in one VDDD n-well. Each diode shares its
gate bar with its mirror output, and its drain column runs straight down to its input NMOS.
The keepers and the inverters take their gate poly across the gap between the rows, so each
pair of them is one gate line.

q and qb cross the gap on two metal2 buses, 1.6 um apart. Each bus is the lower one in one half
and the upper one in the other, and they change places at the axis, where qb steps up on metal2
and q steps down on metal3. Every device then meets its bus at the same height as its twin
meets the other bus, and the two buses carry the same wire. The extraction shows the halves'
balance: q and qb carry 3.66 and 3.58 fF to VSSD (the 0.07 fF is q's step on metal3), and every
other pair of twin nets (da and db, tap and tapb, vco and qt) carries equal capacitance. vco
leaves on the metal1 stripe of the left inverter. qt is only a load, so it has no port.

| port | layer, place |
|---|---|
| VDDD | metal1, n-tap bar at the top |
| VSSD | metal1, p-tap bar at the bottom |
| tap, tapb | metal2, bottom edge, left and right of the axis |
| vco | metal1, left inverter's output stripe |

`signoff run signoff/wts_vcoout.toml` finds zero DRC errors in KLayout's kit deck and Magic's full
rules, and LVS matches 16 devices and 5 ports. The cell measures 253 um^2 and holds 29.4 fF of
wiring, of which 1.8 fF couples q to qb. The row vco_duty (duty bench, see Benches) gave:

| duty cycle's distance from 0.5 | tt | slow_cold | fast_hot |
|---|---|---|---|
| schematic | 0.039 | 0.060 | 0.033 |
| extracted | 0.048 | 0.077 | 0.039 |
| limit | <= 0.1 | <= 0.1 | <= 0.1 |

The schematic figures come from `signoff sim signoff/wts_vcoout.toml duty --corner CORNER
--schematic`. In both, the worst case is the tap at VDDA, where vco's high phase is the longer
one. The drawn stage moves the duty cycle further from 0.5 by up to 0.017, in the same direction
as the schematic, so the shift comes from the wire on q and qb and not from a difference between
the halves. With the buses 0.8 um apart the coupling was 2.1 fF and the figure at slow_cold
0.078.

### wts_lshift

![wts_lshift layout](wts_lshift_layout.png)

The three shifters stand side by side on a pitch of 10.6 um, pd on the left, then th and vco_en,
all in the same orientation. Each channel is a column. From the bottom it holds the input
inverter (mpi in the VDDD n-well, mni above it), the DCVS input pair on VSSA, and the PMOS row in
the VDDA n-well. The two DCVS loads and mpw share one diffusion of W 0.42 (Y, load, VDDA, load,
X, mpw, VDDA), where X is the latch node that mpw and the output inverter sit on and Y the
other one. The output inverter stands to the right with one gate line across the gap, and its
output stripe carries the port. mpw's gate takes VDDD from the bottom bar on a metal2 line of
its own in each channel. Rails run the full width of the cell: VDDD, VSSD, VSSA and VDDA from
the bottom.

The th and vco_en channels are the same drawing. The pd channel uses the same placement with
three differences that its schematic sets. Its X node is pd_x, which the inverted input pulls
down, so its two input lines cross once on metal3 below the VSSA bar. Its first output inverter
is W 2 / 1 for the power-down load, and a second inverter (mpo2_pd, mno2_pd) stands beside it for
pd_a.

The input NMOS mni run on VSSD, which is a port of its own. A substrate cut (Magic's isosub, GDS
81/53) covers the VSSD row and its tap bar, so that the extraction gives those devices a body
apart from VSSA. In silicon both grounds still meet through the substrate's resistance. The
cut's edge stands 0.2 um from the VDDD n-well and 0.4 um from the VSSA bar.

| port | layer, place |
|---|---|
| VDDA | metal1, n-tap bar at the top |
| VSSA | metal1, p-tap bar under the DCVS row |
| VDDD | metal1, n-tap bar at the bottom |
| VSSD | metal1, p-tap bar inside the substrate cut |
| pd, th, vco_en | metal2, bottom edge |
| pd_a, pdb_a, th_a, run_a | metal1, output stripes in the gap |

`signoff run signoff/wts_lshift.toml` finds zero DRC errors in both decks, and LVS matches 29
devices and 11 ports, with VSSA and VSSD apart. The cell measures 417 um^2 and holds 59.4 fF of
wiring. Each latch node that an output inverter reads (pd_x, thb_x, runb_x) carries about
2.5 fF. The row control_delay (lshift bench, see Benches) gave:

| largest control delay (ns) | tt | slow_cold | fast_hot |
|---|---|---|---|
| schematic | 0.748 | 1.091 | 0.592 |
| extracted | 1.008 | 1.523 | 0.776 |
| limit | <= 5 | <= 5 | <= 5 |

The worst delay is always th's (or vco_en's) falling edge with VDDD at 1.62 V, where the weak
load mpa_th alone lifts thb_x. The drawn cell is about 40 % slower there. Its latch nodes carry
the wire above, and its W 1 drains are 0.46 um^2 against the schematic's 0.29.

In `signoff/westhermsense.toml` the layout keys of wts_vcoout and wts_lshift make every core bench
simulate their extractions too, so every leaf of the core now runs from its layout. The
inter-cell wire loads of wts_core stay. The transfer bench at tt (`signoff sim
signoff/westhermsense.toml transfer --corner tt`) gave the figures below. The first column is the
earlier run with these two leaves from their schematics (wts_vcobias, common centroid), the
second the same run with wts_vcoout drawn and wts_lshift from its schematic.

| figure | both from schematics | wts_vcoout drawn | all five drawn |
|---|---|---|---|
| counts at -40, 0, 27, 50, 85, 100, 125 degC | 523, 480, 454, 431, 397, 383, 357 | 523, 480, 453, 431, 398, 383, 356 | 523, 480, 453, 431, 398, 383, 356 |
| trim_err_max_c (degC, at -40 degC) | 4.33 | 4.33 | 4.33 |
| lsb_per_c_min (LSB/degC) | 0.933 | 0.943 | 0.943 |
| f_min_mhz, f_max_mhz | 101.94, 149.32 | 101.93, 149.22 | 101.93, 149.22 |
| vs_min_v (V) | 0.3856 | 0.3856 | 0.3856 |

The counts move by at most one LSB, and the drawn level shifters change nothing at tt. The rows
trimmed_error and resolution stay missed. The system bench at tt (`signoff sim
signoff/westhermsense.toml system --corner tt`, all five drawn) converted three times to 453,
equal to the waveform's count each time (count_match 0 LSB), with the first result at 5.05 us
and 0.118 mW a conversion. The powerdown bench at fast_hot (`signoff sim
signoff/westhermsense.toml powerdown --corner fast_hot`) gave i_vdda_ua 0.0219 and i_vddd_ua
0.319, where the run for the tap clamps (section "Ring output stage (wts_vcoout)") had given
0.0223 and 0.319.

## Benches

### Core benches (transfer, supply, spread, system, powerdown, startup)

Every core bench drives pd, th and vco_en as the logic does: from VDDD-level sources with 100 ps
edges through 2 kohm, which stands for a standard cell's output impedance. In the system bench the
same 2 kohm sits between the logic's output bridges and the core, in the top-level netlist. The
shared stimulus (benches/stimulus.spice) releases pd at 0.2 us and raises th and vco_en WAKE_CYC
cycles later. The counting window is not driven. The posts take it from the th edge in the
waveform, opening HOLDOFF_CYC cycles after th rises and closing WINDOW_CYC cycles later, as the
logic does. The cycle counts come from rtl/wts_timing.svh through benches/wts_timing.spice.
VCO edges of both kinds are counted at half VDDD on the vco pin, which the output stage drives on
VDDD, because the logic takes the rising and the falling edges.

| bench | what it runs | figures |
|---|---|---|
| transfer | one conversion at -40, 0, 27, 50, 85, 100 and 125 degC | trim_err_max_c, lsb_per_c_min, f_min_mhz, f_max_mhz, vs_min_v |
| supply | trim at 0 and 100 degC with VDDA at 1.8 V, readings at 27 degC at 1.71, 1.80, 1.89 V | c_per_100mv |
| spread | mismatch samples at 27 degC, mismatch-free trim at 0 and 100 degC | reading_c |
| system | whole circuit with the logic in d_cosim: three back-to-back conversions, then power-down | t_valid_us, t_wake_us, p_conv_mw, count_err_lsb, vs_mean_13_mv, g_th_13_mv |
| powerdown | power-down entered in mid-window with the ring running, VDDD at 1.62 V | i_vdda_ua (also i_vddd_ua, i_conv_ua) |
| startup | pd falls with both supplies up, th and vco_en held low | t_settle_us |

In the system bench, en rises at 0.31 us and is held for three conversions. Each rising edge of th
starts one conversion. Its window opens HOLDOFF_CYC cycles after the clock edge that raised th,
and the waveform's own count of vco edges in it is compared with the result bus, read 1 ns before
th falls. t_valid_us runs from the fall of pd to the load of the first result that lies within
1 LSB of the third. p_conv_mw is the mean VDDA power from the fall of pd to the first load. A run
with fewer than three conversions, a missing edge or an unreadable bus fails.

The system bench also shows whether every conversion starts from the same state. For each
conversion k it prints the mean of vs over the window (vs_mean_k_v), vs and g 2 ns before th
rises (vs_th_k_v, g_th_k_v), the length of the track before it (track_k_us, the wake or the
re-track) and the time from the start of that track after which g stays within 1 % of its value
at th rise (g_settle_k_us). vs_mean_13_mv and g_th_13_mv are the differences between the first
conversion and the third. vs is probed as v(xdut.xcore.vs) and g as v(xdut.xcore.g), where ga and
g are joined in wts_core. A waveform without either node fails the post.

The spread bench runs once for each mismatch sample. Each sample simulates its own conversion at
27 degC, and then, in one ngspice process, the two mismatch-free conversions at 0 and 100 degC that
give the nominal trim. Everything is simulated and read in the sample's own folder, and no sample
reads what another sample or run wrote, although the trim points come out the same in every
sample.

The powerdown bench takes the mean VDDA current over the last 2 us of 10 us in power-down. VDDD
is held at 1.62 V against VDDA at the corner's supply, so the level shifters see their weakest
drive.

The startup bench holds pd high for 1 us, then releases it. The settling time runs from the fall
of pd at the core's pin (half VDDD) until pbias, nbias, vref, g and x each stay within 1 % of their
value 10 us after that fall. g and x show that the input loop has settled too. th stays low, so vs
tracks at 1.1-1.5 V, above the amplifier's input range, and the loop settles in its saturated state
(g at VDDA), the state in which every conversion leaves the wake. The nodes are probed at the core
level (v(xdut.pbias), v(xdut.xbias.x) and so on). A run that ends early, a node that never settles
or pd falling more than once fails the post.

| corner | t_settle_us | slowest node |
|---|---|---|
| tt | 0.267 | nbias |
| slow_cold | 0.297 | nbias |
| fast_hot | 0.275 | g |

These come from `signoff sim signoff/westhermsense.toml startup --corner CORNER --schematic` on
the second cut of wts_vcobias with the other leaves on their schematics. The row bias_startup
allows 1 us.

### Crossing runs

The crossings of process, supply, temperature and passives are run once, outside CI, with their
own configuration (benches/crossings.toml), by `make -j2 crossings` and `make -j2
crossings-system`. Their results are kept in the crossing record (westhermsense crossing runs).

### sense

The sense bench drives wts_sense alone with 86.5 fF on vs for the input pair and the wire. pdb
and th come from PWL sources with 100 ps edges through a 2 kohm poly resistor of the kit each, as
a standard cell would drive them.
Every figure is read at a port, so the bench runs on the extracted cell, whose devices are
renumbered and keep no schematic names.

| run | what it gives |
|---|---|
| wake 0.4 us, then hold | vs just before th rises; vs at the close (vs_at_close) |
| 10 us of tracking, then hold | the settled tracked value |
| two copies held by a source at vs, with th and pdb high | stray current and stack current |
| -40, 27 and 125 degC | vs at the close for the kept wiring and for the other wiring |

The stray current is the current that a copy pushes into a source holding its vs at 0 V, where
the stack carries nothing. It holds mp3's off current and the reverse current of the junctions on
vs. At 0 V mp3 sees all of VDDA across it, so the figure is an upper bound. The stack's current
is the current that a second copy draws from a source at the close's vs, plus that stray current.
Both include the simulator's gmin across the junctions (1 pA/V), which sets the floor of about
2 pA at tt.

The other wiring (finding F1) cannot be drawn in the same cell, so the deck types it in as
sense_separate with the schematic's devices. Its figures therefore come from schematic devices.

| figure | meaning | row |
|---|---|---|
| vs_close_min_v | lowest vs at the close over the three temperatures | stack_wiring, vs_close |
| track_err_mv | vs after the wake minus vs after 10 us of tracking | track_settled |
| stray_pct | stray current as a share of the stack's current at the close | stray_share |
| vs_close_separate_min_v | the same for the other wiring | |

### vsload

The vsload bench finds the capacitance on vs in hold (section "Load on vs"). A source at vs with
an AC magnitude of 1 V drives wts_sense (th and pdb at VDDA), wts_vcobias with ga and g joined,
wts_vco on its bias with run low, and the core's 1.5 fF of wire. A second source drives
wts_vcobias and wts_vco alone. At vs = 0.35, 0.45 and 0.55 V an operating point is taken, and the
deck stops with an error if x is more than 5 mV from vs, because the loop would then not be
closed. The capacitance is the imaginary part of each source's current over 2*pi*f.

| figure | meaning | row |
|---|---|---|
| c_vs_ff_vsNNN, c_vs_1meg_ff_vsNNN | whole load at 100 kHz and 1 MHz, vs = NNN mV | |
| c_pair_ff_vsNNN | the converter alone at 100 kHz | |
| c_vs_min_ff | smallest whole load of the six | vs_capacitance (>= 150 fF) |

### vcobias

The vcobias bench drives wts_vcobias alone with vs held at 0.43 V by a source, the value of the
converter record's runs. pd and pdb come through a 2 kohm poly resistor of the kit each. nbias
drives the gates of four nfet_01v8 units (W 2, L 8) with their drains on VDDA, standing in for the
ring's starving devices until the ring is in, and vref carries 20 fF for the rail follower's gate.
ga and g are joined, as in the core. A transient first leaves
power-down at 0.2 us with 100 ps edges and runs to 3 us. The operating point, with the controls
at their running levels, must then lie within 5 mV of where the transient ended, or the deck
stops with an error, because a failed operating point would otherwise go unnoticed. The deck
prints vref_v from the operating point, and every figure is read at a port.

With the second cut, `signoff sim signoff/wts_vcobias.toml vcobias --corner CORNER --schematic`
gives vref_v of 1.2028, 1.2942 and 1.0671 V at tt, slow_cold and fast_hot.

The row vref_rail requires vref_v of at least 1.0 V at every corner. The ring's rail follows
vref, and the ring slows as it falls. A copy of the vcoblock testbench with vref forced by a
source (wts_vco and wts_vcoout on their schematics, the bias cell's own vref on 20 fF, vs at
0.43 V) was run at slow_cold with `signoff sim` on a scratch configuration:

| vref (V) | f (MHz) |
|---|---|
| 0.85 | 17.3 |
| 0.90 | 27.3 |
| 0.95 | 39.9 |
| 1.00 | 54.8 |
| 1.10 | 88.5 |

The 25 MHz floor of the row vco_range_low is reached near 0.9 V. At 1.0 V the ring still runs at
twice that floor, which leaves room for the smaller input current at the low end of vs. The need
was taken at slow_cold, where the thresholds are highest, and the one limit holds for all three
corners.

### stability

The stability bench breaks the converter's input loop between ga and g with every load in place:
the pair's gates, the pass device, R, the compensation branch and its copies, and wts_vco with
wts_vcoout on nbias and vref, the ring held (run low) so that the operating point is static. vs
comes from a source at 0.35, 0.45 and 0.55 V. The probe is a 0 V source from ga to g with a
current source into ga, so the closed loop sets the operating point. Two copies of the loop run in
one AC analysis, one with the voltage injected and one with the current, and the loop gain comes
from Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever loads the
two sides of the break. Every crossing of |T| = 1 is found, with its phase interpolated in log f.
The deck stops with an error if x is more than 5 mV from vs at the operating point, if T is not
positive at 10 Hz, or if |T| never crosses 1.

| figure | meaning |
|---|---|
| phase_margin_deg | smallest margin over the three values of vs and every crossing (row input_loop_margin) |
| ugf_mhz | the crossing's frequency where that margin was found |
| phase_margin_deg_vsNNN, ugf_mhz_vsNNN, dc_gain_db_vsNNN, crossings_vsNNN | the same at vs = NNN mV, with the loop gain at 10 Hz |

`signoff sim signoff/westhermsense.toml stability --corner CORNER --schematic`:

| corner | phase_margin_deg | ugf_mhz | margin at vs 0.35 / 0.45 / 0.55 V (deg) | loop gain at 10 Hz (dB) |
|---|---|---|---|---|
| tt | 71.4 | 10.5 | 71.4 / 72.1 / 72.8 | 55.3 / 56.0 / 56.3 |
| slow_cold | 71.3 | 17.0 | 72.4 / 71.3 / 71.3 | 55.3 / 55.7 / 54.8 |
| fast_hot | 69.3 | 9.3 | 69.3 / 70.9 / 72.0 | 54.1 / 55.0 / 55.6 |

Every run found one crossing. The row input_loop_margin allows 45 degrees.

### vco

The vco bench drives wts_vco alone. nbias (0.8106 V) and vref (1.2027 V) come from ideal sources
at the converter's operating point for vs at 0.43 V, tt and 27 degC. They are the means over
0.3-0.5 us of a copy of the vcoblock deck at tt with v(nbias) and v(vref) saved, wts_vcobias
extracted (commit 8203514). Each tap carries 5 fF for wts_vcoout's input. pd, pdb and run are
released at 10 ns through 2 kohm with 100 ps edges, and the transient runs for 400 ns. f_mhz is
ten periods over the time from the tenth-last to the last rising edge of tap at 0.5 V.

The row f_ring asks 25 to 350 MHz at every corner. The counter takes 20 to 400 MHz, and the
converter keeps the same margin to both ends (rows vco_range_low and vco_range_high). Note that
the bias sources keep their tt values at every corner, so the slow_cold and fast_hot figures show
the ring's own process and supply shift, not the converter's.

### vcoblock

The vcoblock testbench drives wts_vcobias and wts_vco with vs from a source and loads the taps
with wts_vcoout, whose VDDD comes from its own source at the corner's logic supply. The ring is
enabled through 2 kohm at 50 ns. The frequency is the mean of the output's rising edges at half
VDDD over 0.3 to 0.5 us, from a transient with a 50 ps maximum step, the step of the conversion
benches. A 20 ps step over 0.3 to 0.8 us gave the same vco_supply (0.671 %/100 mV at tt) at four
times the run time.

| figure | run | row |
|---|---|---|
| f_mhz_vs0v25 ... f_mhz_vs0v60 | vs at 0.25 to 0.60 V in 50 mV steps | |
| dfdvs_min_mhz_per_v | smallest slope between those points | vcobias_monotonic (>= 0) |
| f_mhz_va1v71, f_mhz_va1v80, f_mhz_va1v89 | vs = 0.43 V, VDDA of both cells moved | |
| f_supply_pct_per_100mv | larger of the two 90 mV steps, per 100 mV | vco_supply (<= 0.6 %/100 mV) |

On the first cut (`signoff sim signoff/westhermsense.toml vcoblock --corner CORNER`, schematics,
commit b5e980c) the rows gave:

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| vcobias_monotonic (MHz/V) | 327.7 | 337.6 | 207.8 |
| vco_supply (%/100 mV) | 0.655 (missed) | 0.855 (missed) | 0.575 |

With the switch in the tap buffers' rail (commit b5e68a1, the same command at tt only) the rows
gave 324.3 MHz/V and 0.671 %/100 mV (missed). The other two corners were not rerun on that commit.

### duty

The duty bench drives wts_vcoout alone, with VDDD at the corner's supply and 10 fF on vco for the
logic's pin and its wire. Complementary taps come from pulse sources at 350 MHz with 100 ps
edges behind 5 kohm, as in the vcoout bench, once with a 1.0 V swing (the ring's lowest rail) and
once with a swing of VDDA. Each run is 28 ns long. The duty cycle is read over the sixth period
of vco at half VDDD. A run stops with an error if vco misses an edge, if its period differs from
the taps' by more than 1 %, or if its swing stops short of 10 % and 90 % of VDDD. duty_err is
the larger distance of the two duty cycles from 0.5.

The row vco_duty asks at most 0.1. The counter's fastest clock is then at least 1.1 ns high and
1.1 ns low.

### lshift

The lshift bench drives wts_lshift alone. th and vco_en rise at 5 ns and fall at 25 ns, from
VDDD-level sources with 100 ps edges behind 2 kohm, and pd stays low. th_a and run_a carry 10 fF
each for the core's wire and gates. The run is made twice, with VDDD at the corner's supply and
at 1.62 V, under the corner's VDDA. Each delay is taken from the input at half VDDD to the output
at half VDDA, and a run stops with an error if th_a does not reach 90 % of VDDA while th is high
or stays above 10 % of VDDA after it falls. delay_max_ns is the largest of the eight delays.

The row control_delay asks at most 5 ns, a tenth of the 50 ns clk cycle, so that the hold and
the ring start within the cycle in which the logic raises th and vco_en.
