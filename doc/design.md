# westhermsense design

## Sensing core

## Converter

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

Note that in power-down the ring does not pull its taps to VSSA. Its rail collapses to about
0.28 to 0.36 V and both taps sit at that level (tt, slow_cold and fast_hot, plain runs of wts_core
with pd high). At fast_hot that level is close to the tap NMOS threshold, and the stage then draws
6.1 uA from VDDD (i_vddd_ua of the powerdown bench at fast_hot, VDDD at 1.62 V). The analog supply current is not
affected, but the stage only draws leakage in power-down when the ring holds its taps at VSSA.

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

## Measurement code

## Layout

## Benches

### Core benches (transfer, supply, spread, system, powerdown, startup)

Every core bench drives pd, th and vco_en as the logic does: from VDDD-level sources with 100 ps
edges through 2 kohm, which stands for a standard cell's output impedance. In the system bench the
same 2 kohm sits between the logic's output bridges and the core, in the top-level netlist. The
shared stimulus (benches/stimulus.spice) releases pd at 0.2 us and raises th and vco_en WAKE_CYC
cycles later. The counting window is not driven. The posts take it from the th edge in the
waveform, opening HOLDOFF_CYC cycles after th rises and closing WINDOW_CYC cycles later, as the
logic does. The cycle counts come from rtl/wts_timing.svh through benches/wts_timing.spice.
VCO rising edges are counted at half VDDD on the vco pin, which the output stage drives on VDDD.

| bench | what it runs | figures |
|---|---|---|
| transfer | one conversion at -40, 0, 27, 50, 85, 100 and 125 degC | trim_err_max_c, lsb_per_c_min, f_min_mhz, f_max_mhz, vs_min_v |
| supply | trim at 0 and 100 degC with VDDA at 1.8 V, readings at 27 degC at 1.71, 1.80, 1.89 V | c_per_100mv |
| spread | mismatch samples at 27 degC, mismatch-free trim at 0 and 100 degC | reading_c |
| system | whole circuit with the logic in d_cosim: three back-to-back conversions, then power-down | t_valid_us, t_wake_us, p_conv_mw, count_err_lsb |
| powerdown | power-down entered in mid-window with the ring running, VDDD at 1.62 V | i_vdda_ua (also i_vddd_ua, i_conv_ua) |
| startup | pd falls with both supplies up, th and vco_en held low | t_settle_us |

In the system bench, en rises at 0.31 us and is held for three conversions. Each rising edge of th
starts one conversion. Its window opens HOLDOFF_CYC cycles after the clock edge that raised th,
and the waveform's own count of vco edges in it is compared with the result bus, read 1 ns before
th falls. t_valid_us runs from the fall of pd to the load of the first result that lies within
1 LSB of the third. p_conv_mw is the mean VDDA power from the fall of pd to the first load. A run
with fewer than three conversions, a missing edge or an unreadable bus fails.

The powerdown bench takes the mean VDDA current over the last 2 us of 10 us in power-down. VDDD
is held at 1.62 V against VDDA at the corner's supply, so the level shifters see their weakest
drive.

The startup bench holds pd high for 1 us, then releases it. The settling time runs from the fall
of pd at the core's pin (half VDDD) until pbias, nbias and vref each stay within 1 % of their value
10 us after that fall. They are probed at the core level (v(xdut.pbias) and so on), since they are
ports of wts_vcobias. A run that ends early, a node that never settles or pd falling more than once
fails the post.

| corner | t_settle_us | slowest node |
|---|---|---|
| tt | 0.105 | pbias |
| slow_cold | 0.242 | pbias |
| fast_hot | 0.113 | nbias |

These come from `signoff sim signoff/westhermsense.toml startup --corner CORNER`. The row
bias_startup allows 1 us.

### Crossing runs

The crossings of process, supply, temperature and passives are run once, outside CI, with their
own configuration (benches/crossings.toml), by `make -j2 crossings` and `make -j2
crossings-system`. Their results are kept in the crossing record (westhermsense crossing runs).

### sense

### vcoblock
