# Converter record

The converter is wts_vcobias and wts_vco, loaded by the output stage wts_vcoout. Its design is
described in the design notes (westhermsense design, section "Converter"). This record holds the
first cut's measurements that you can repeat with make, the changes proposed after them, and the
second cut of wts_vcobias (last section).

Each table is printed by a make target that runs outside CI. The targets write their decks and
waveforms under build/records/ and run two ngspice processes at a time. Every figure of the first
cut was made on the schematics (nothing was drawn at those commits) at the commit named with its
table.

## First cut

### Spread contributors by device group

Ten seeds (1 to 10) of the core converting at tt, 27 degC, each run once with every matching
constant on and once a group with only that group's constant kept (the others set to zero by
`.param` lines after the kit's header, so the draws stay the same). The input device gets its own
line: mismatch off, a DC source of one sigma (from its matching constant and the model's size
factors) in series with its gate. Counts are read as the spread testbench reads them. The slope
comes from the same core at 0 and 100 degC with mismatch off, and the input-referred column
divides each count sigma by the input line's count change per mV.

Made by `make records-contributors` at commit bed4756:

| group | count sigma (LSB) | sigma (%) | sigma (degC) | input-referred (mV) | mean shift (LSB) |
|---|---|---|---|---|---|
| all groups | 29.96 | 3.98 | 14.76 | 21.35 | +11.3 |
| nfet_01v8 | 26.37 | 3.51 | 12.99 | 18.80 | +1.8 |
| native (nfet_03v3_nvt) | 12.66 | 1.68 | 6.24 | 9.02 | +7.6 |
| pfet_01v8_lvt | 6.72 | 0.89 | 3.31 | 4.79 | +3.0 |
| pfet_01v8 | 0.99 | 0.13 | 0.49 | 0.71 | -0.9 |
| res_high_po | 3.09 | 0.41 | 1.52 | 2.20 | -0.3 |
| Xmi1 alone, one sigma (10.69 mV) | 15.00 | 1.99 | 7.39 | 10.69 | |

The nominal counts were 808, 752 and 605 at 0, 27 and 100 degC, a slope of -2.03 LSB/degC
(-0.27 %/degC). One sigma at the input moved the count by -15 LSB, so 1 mV at vs is 1.40 LSB or
0.69 degC. The root-sum-square of the groups is 30.19 LSB (14.87 degC) against 29.96 LSB for all
groups together, so the parts add up to the whole.

The nfet_01v8 group dominates. It holds the ring's minimum-length switches, the nbias diode and
its copies, the cascode and the stack. The stack's share is small: vs at the window's close moved
by about 1 mV in the nfet_01v8 runs against about 30 LSB of count. The native input comes second
and the lvt mirrors and starving devices third.

The same target was run again on the schematics of commit 59fc127, with the changes that the
design failures record lists since bed4756 (the lvt mirrors of wts_vcobias among them). It also writes the
table that the model reads (benches/records/contributors.csv), whose relative sigmas the model
adds in squares for its mismatch spread.

| group | count sigma (LSB) | sigma (%) | sigma (degC) | input-referred (mV) | mean shift (LSB) |
|---|---|---|---|---|---|
| all groups | 36.92 | 4.90 | 18.46 | 26.32 | -4.3 |
| nfet_01v8 | 24.03 | 3.19 | 12.02 | 17.13 | -4.1 |
| nfet_01v8_lvt | 0.00 | 0.00 | 0.00 | 0.00 | +0.0 |
| native (nfet_03v3_nvt) | 16.69 | 2.22 | 8.35 | 11.90 | -5.2 |
| pfet_01v8_lvt | 16.15 | 2.14 | 8.08 | 11.51 | +6.2 |
| pfet_01v8 | 0.84 | 0.11 | 0.42 | 0.60 | +0.4 |
| res_high_po | 3.69 | 0.49 | 1.84 | 2.63 | -1.4 |
| Xmi1 alone, one sigma (10.69 mV) | 15.00 | 1.99 | 7.50 | 10.69 | |

The nominal counts were 808, 753 and 608 at 0, 27 and 100 degC (-2.00 LSB/degC). The
root-sum-square of the groups is 33.64 LSB (16.82 degC) against 36.92 LSB for all groups
together. The pfet_01v8_lvt group has grown from 0.89 % to 2.14 %, and it is now as large as the
native input. It holds the ring's starving PMOS (W 4, L 1) and their reference mpb as well as
the mirror row of wts_vcobias. The record does not separate the two. No nfet_01v8_lvt device is
left in the core.


### Temperature coefficient at fixed vs

wts_vcobias and wts_vco, loaded by wts_vcoout, run with vs held at 0.43 V by a source, at each
corner's process and supply, over the seven temperatures of the transfer testbench. The
frequency is the mean of the output's rising edges over 0.3-0.8 us. The bend is the largest
departure from the straight line through 0 and 100 degC, in % of the frequency at 27 degC.

Made by `make records-converter-tc` at commit bed4756:

| corner | -40 degC (MHz) | 0 degC | 27 degC | 50 degC | 85 degC | 100 degC | 125 degC | TC 0-100 (%/K) | TC -40-27 (%/K) | TC 27-125 (%/K) | bend (% of f) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 197.16 | 194.34 | 190.43 | 185.67 | 175.84 | 170.71 | 161.09 | -0.124 | -0.053 | -0.157 | -3.49 |
| slow_cold | 149.14 | 151.01 | 150.89 | 149.82 | 146.07 | 143.53 | 138.05 | -0.050 | +0.017 | -0.087 | -3.22 |
| fast_hot | 245.88 | 234.14 | 224.10 | 214.55 | 198.41 | 191.01 | 178.27 | -0.192 | -0.145 | -0.209 | -2.46 |

At every corner the converter's own coefficient is steeper above 27 degC than below, so its curve
at fixed vs is concave and falls below the 0/100 degC line at both ends. At tt its linear part
(-0.124 %/K) is almost half of the count's slope (-0.27 %/K), and its bend of 3.5 % of f would be
about 13 degC of reading on its own. The transfer's trimmed error is much smaller (3.35 degC at tt
in the CI run of 91200c6) because f(vs) is convex and bends the other way, so the two partly
cancel. That cancellation depends on the corner, which is why fast_hot is the worst corner of the
transfer. At slow_cold the converter's coefficient even changes sign below 27 degC.


### Supply shift by block

With vs held at 0.43 V by a source and both cells at 27 degC, the VDDA of wts_vcobias alone, of
wts_vco alone, and of both together was set to 1.71, 1.80 and 1.89 V, at each corner's process
(VDDD at the corner's logic supply). The shift is the larger of the two 90 mV steps, per 100 mV.
It is referred to degC by the count's slope at that process, from the core at 0, 27 and 100 degC
with VDDA at 1.8 V, as the supply testbench trims it.

Made by `make records-converter-supply` at commit bed4756:

| corner | count slope (%/K) | VDDA moved | f at 1.71 / 1.80 / 1.89 V (MHz) | shift (%/100 mV) | shift (degC/100 mV) |
|---|---|---|---|---|---|
| tt | -0.270 | wts_vcobias | 190.04 / 190.43 / 190.77 | +0.223 | 0.82 |
| tt | -0.270 | wts_vco | 189.68 / 190.43 / 191.10 | +0.433 | 1.60 |
| tt | -0.270 | both | 189.30 / 190.43 / 191.45 | +0.655 | 2.42 |
| slow_cold | -0.215 | wts_vcobias | 152.92 / 153.23 / 153.51 | +0.226 | 1.05 |
| slow_cold | -0.215 | wts_vco | 152.43 / 153.23 / 153.95 | +0.575 | 2.68 |
| slow_cold | -0.215 | both | 152.13 / 153.23 / 154.24 | +0.799 | 3.72 |
| fast_hot | -0.324 | wts_vcobias | 221.88 / 222.33 / 222.73 | +0.227 | 0.70 |
| fast_hot | -0.324 | wts_vco | 221.75 / 222.33 / 222.86 | +0.292 | 0.90 |
| fast_hot | -0.324 | both | 221.30 / 222.33 / 223.26 | +0.517 | 1.60 |

The two blocks' shifts add up to the shift of both. wts_vcobias gives about 0.22 %/100 mV at
every process, and wts_vco gives 0.29-0.58 %/100 mV, most at ss. The ring, not the bias, is the
larger part, so the rail follower (a native of L 0.9 with its drain on VDDA) and the ring's own
coupling to VDDA come first. At the budget of 0.7 degC/100 mV for the whole converter, the first
cut is 2.3 to 5.3 times over.

## Proposed change

The records above point at the next cut. This section proposes it for review before it is built,
because it changes the topology of both cells. No figure in it comes from the next cut itself:
the estimates are worked from the first cut's measured sensitivities and the kit's matching
constants, and each is marked as an estimate.

### What the records show

- Mismatch: the converter alone spreads the reading by 14.8 degC (10 seeds, tt), against a
  budget of 3 degC. The nfet_01v8 group (ring switches, nbias diode and copies) gives 13.0 degC,
  the native input 6.2 to 7.4 degC, and the lvt PMOS group 3.3 degC.
- Temperature: at fixed vs the converter's own curve is concave at every corner, with a bend of
  2.5-3.5 % of f about the 0/100 degC line. Its linear part is about half the count's slope at
  tt.
- Supply: the converter moves 0.52-0.80 %/100 mV with VDDA, 1.6-3.7 degC/100 mV at the count's
  slope, against a budget of 0.7. wts_vco is the larger share at tt and slow_cold.

None of these is reached by sizes alone. The input cannot be both well matched and affordable as
a native, the ring's gated stage is unstarved (its drive, with gates at VDDA level, sets part of
the period and moves with VDDA), and a mirror cannot remove a bend that its input carries
(finding G4 of the design review).

### What changes

1. **The input reads vs with a long nfet_01v8 behind a level shift.** A pfet_01v8 source
   follower (W 4, L 4, gate on vs, in its own n-well tied to its source) lifts vs by |Vgs|, and a
   degenerated nfet_01v8 reader (W 2, L 8) converts the shifted voltage into the input current.
   The follower gets a fixed bias of its own that the input current does not feed, because a
   follower biased from the input current is a positive loop, which latched in the first cut's
   trials (design failures, item 3).
   The native input goes. A native cannot meet the input budget at an affordable current: W*L of
   11 um^2 needs W >= 12.2 at its longest L of 0.9, which at the first cut's current density is
   about 195 uA (350 uW), and at a lower density the native nears weak inversion, where its own
   Vgs cancels most of the signal (design failures, item 2).
2. **Every current-setting device is long, and each current passes fewer mirrors.** The nbias
   diode and its copies become nfet_01v8 W 4, L 8. The PMOS starving devices are fed from a
   pfet_01v8 diode on vring through one copy from pbias, in place of the two-step chain through
   mnb and the lvt diode mpb. The compensation-branch mirrors become pfet_01v8 (lvt only where
   slow_cold headroom demands it, checked on the transfer testbench), all as separate instances.
3. **The ring's delay is set by its starving currents.** The gated NAND3 stage gets its own
   starving pair like the four other stages, and the switches grow to NMOS W 1, L 0.5 and lvt
   PMOS W 2, L 0.5, so that the NMOS threshold sigma falls from 24 to about 7 mV. Larger switches would
   match better, but their gate capacitance is paid with ring current (see the power estimate).
4. **The bend is cancelled in the input branch.** The degeneration becomes two resistors in
   series, res_high_po (TC1 +0.05 %/K in the kit's model) and res_generic_nd (TC1 +0.14 %/K). Their
   share sets the input branch's own coefficient, chosen on the converter_tc record so that the
   whole transfer, not the converter alone, is straight within the curvature budget (the first
   cut shows that f(vs) and the converter's own curve bend in opposite directions). The linear
   part stays as signal. If a resistor's coefficient only tilts the curve, the fallback is a PTAT
   share summed at the pbias diode node.
5. **VDDA reaches the converter through cascodes only.** The up-converter and rail-reference
   mirrors get cascodes, so that their Vds no longer follows VDDA, and the rail follower's drain
   is cascoded by a second native device.

The ports of both cells stay as they are.

### Budget arithmetic (estimates)

The estimates assume a count of about 800 at 27 degC and a slope of 3.5 LSB/degC (0.44 %/K). With
the converter's linear coefficient kept at about -0.12 %/K, vs must supply 0.32 %/K, so the
converter's gain must be about 0.38 %/mV at its input, twice the first cut's 0.19 %/mV. Then 1 mV
at the input is about 0.86 degC.

| contributor | first cut (record) | next cut (estimate) | how |
|---|---|---|---|
| input device | 10.7 mV, 7.4 degC | 1.7 mV (follower 1.46, reader 0.92), 1.5 degC | pfet_01v8 W 4 L 4 and nfet_01v8 W 2 L 8, constants and size factors of the kit |
| current-setting mirrors and diodes | nfet_01v8 and lvt groups, 3.5 % and 0.9 % | about 0.3 % each for five devices, 0.67 % in all, 1.5 degC | nfet_01v8 W 4 L 8 (0.61 mV) and pfet_01v8 W 8 L 8 (0.73 mV) at gm/I of about 5/V |
| ring switches | about 0.6-1.0 % each (review of the first cut) | 0.17-0.30 % each, 0.5 % for five, 1.1 degC | NMOS sigma 24 mV to 7 mV, sensitivity per mV kept |
| converter total | 14.8 degC (10 seeds) | about 2.4 degC | root-sum-square; budget 3 degC |

Power at tt (estimate): sense 30 uW; follower 5 uA, reader and compensation branch 10 uA, the two
copies 5 uA each, rail reference 2.5 uA, and the ring about 24 uA (200 MHz, five stages of about
20 fF, 1.2 V of swing). That is about 62 uA or 110 uW for the converter, inside its 170 uW. With
NMOS switches of W 2, L 1 the ring alone would need about 72 uA and the core would exceed 200 uW.

Slope: at slow_cold the first cut's flattest step was 1.22 LSB/degC and its ring ran at 139-200
MHz. Doubling the gain gives about 2.2 LSB/degC there, still short of 3.5. Counting both edges of
the ring (a second toggle stage on the falling edge) doubles every count at no cost in the
analog blocks and would reach the slope target at every corner. A longer window helps less,
because the first result may only move from 5.05 us towards 5.6 us (about 10 % more counts). The
proposal therefore asks for both edges to be counted. It is a change in the logic, and count_match
and the logic's testbench then follow the new count.

Supply (estimate of what is needed, not of what the change gives): at 0.44 %/K the budget of
0.7 degC/100 mV allows 0.31 %/100 mV for the converter. The first cut has 0.22 %/100 mV from
wts_vcobias and 0.29-0.58 from wts_vco. The cascodes of item 5 must bring the bias share under
0.1, and the starved gated stage of item 3 with a cascoded rail follower must bring the ring's
under 0.2. Both are checked on the converter_supply record before the core is run.

### Risks at the corners

- Headroom at slow_cold (1.62 V, ss, -40 degC): the follower's source sits at vs + |Vgs|, about
  1.1-1.2 V, which leaves about 0.4 V for its bias device. The follower may need an lvt device or
  a smaller current there, and the reader's cascode may not fit. This is the first thing to check,
  on the vcoblock testbench at slow_cold.
- The follower's bias must not follow VDDA, or the level shift carries the supply into the
  reading. A bias that VDDA moves by 1 %/100 mV shifts |Vgs| by Vov/2 times that, 1.5 mV per
  100 mV at a Vov of 0.3 V, or about 1.3 degC/100 mV. The bias must therefore hold within about
  0.2 %/100 mV, or the follower must run near weak inversion, where its own coefficient grows.
- The follower's |Vgs| carries its own temperature coefficient. A PMOS follower biased from the
  input current made the count concave at the cold end in the first cut's trials
  (design failures, item 15). Its bias here is fixed by its own branch, and its curve must be measured before the degeneration's
  share is chosen.
- Start-up: a separate follower bias is one more self-biased branch. The start-up device must
  reach it from power-down at every corner, and the transfer testbench must count edges at every
  corner before the startup row is run.
- Larger switches and long mirrors slow the ring. The frequency must stay within 25-350 MHz over
  the seven temperatures at every corner, which sets the ring current and so the power.
- The stray current into vs stays as it is (the follower's gate replaces the native's), but the
  follower's gate capacitance to its source adds a few fF to vs, which the sense block must
  allow for.


## Next cut

The next cut follows the reviewed proposal as amended: vs is read directly by an nfet_01v8_lvt
(W 20, L 4), the bias mirrors are long lvt devices of 128 to 256 um^2, and every ring stage,
the gated one included, is starved on both sides, with switches at L 0.5. Unless a table says
otherwise, the figures below were made on the schematics at commit 195d747 (the sense cell is its
extraction in the core benches).

This cut is not in the design. It measured worse than the first cut on the trimmed error, the
resolution at slow_cold and the supply sensitivity, so the first cut's schematics stay in use. Its
schematics, the script that typed them out (`xschem/converter_gen.py`) and its vcoblock testbench
(a sweep of 0.40 to 0.60 V, the supply step at vs = 0.48 V) are kept in the project's history at
commits 195d747 and 7aab64c.

### Input device

A chain run of the input device alone (plain ngspice deck, tt, gate on vs = 0.467 V - 0.84 mV/K,
no degeneration) shows why the lvt input behaves differently from the native one of the first
cut. vs lies below the lvt threshold, so the device is in weak inversion at every size, and its
current follows the stack's own current.

| W / L (um) | I at 27 degC (uA) | gm/I at -40 / 27 / 125 degC (/V) | own coefficient at fixed vs (%/K) | net slope (%/K) | degC per mV of offset | sigma Vth (mV) | sigma (degC) |
|---|---|---|---|---|---|---|---|
| 4 / 2 | 0.73 | 23.0 / 20.9 / 18.2 | +1.16 | -0.38 | 5.5 | 1.93 | 10.5 |
| 8 / 8 | 0.64 | 20.6 / 18.8 / 17.2 | +0.99 | -0.40 | 4.7 | 0.68 | 3.2 |
| 20 / 4 (kept) | 2.90 | 21.1 / 19.2 / 17.5 | +1.03 | -0.39 | 4.9 | 0.61 | 3.0 |
| 40 / 4 | 5.83 | 21.1 / 19.2 / 17.5 | +1.03 | -0.39 | 4.9 | 0.43 | 2.1 |

The reader's gm/I is far above the 3.8 /V that the gain needs, but its own coefficient takes back
most of what vs brings, so an offset at the input costs about four times as much as the budget's
1.2 degC/mV assumed. The input-referred budget of 2.5 mV is therefore not the right measure for
this reader: 0.61 mV already costs 3 degC.

### Transfer

`signoff sim signoff/westhermsense.toml transfer --corner CORNER`, trimmed at 0 and 100 degC at
1.8 V, resolution at the corner's own supply:

| corner | counts at -40 / 0 / 27 / 50 / 85 / 100 / 125 degC | vs at the close (V) | f in the window (MHz) | trimmed error (degC) | resolution (LSB/degC) |
|---|---|---|---|---|---|
| tt | 923 / 850 / 810 / 777 / 730 / 711 / 679 | 0.426-0.548 | 194-264 | 12.52 (missed) | 1.27 |
| slow_cold | 674 / 655 / 641 / 628 / 606 / 596 / 579 | 0.445-0.567 | 166-192 | 10.0 (missed) | 0.475 (missed) |
| fast_hot | 1102 / 988 / 926 / 878 / 808 / 780 / 735 | 0.407-0.529 | 210-315 | 11.83 (missed) | 1.80 |

The counts, vs and f are those at the corner's own supply. At every corner the count is convex
in temperature, with its worst reading at -40 degC. The first cut gave 3.35, 3.51 and 6.81 degC
and 2.00, 1.22 and 2.44 LSB/degC, so the next cut is worse on both rows. At slow_cold the count
falls only 0.09 %/K, and a 1:1 up-converter, which keeps the ring further from its drive limit,
left the flattest step where it was (design failures, item 39).

### Supply

`signoff sim signoff/westhermsense.toml supply --corner CORNER`, 27 degC, trimmed at 0 and
100 degC at 1.8 V:

| corner | counts at 1.71 / 1.80 / 1.89 V | supply sensitivity (degC/100 mV) |
|---|---|---|
| tt | 777 / 810 / 833 | 26.4 (missed) |
| slow_cold | 682 / 715 / 739 | 39.0 (missed) |
| fast_hot | 856 / 886 / 909 | 17.5 (missed) |

Two core conversions at tt and 27 degC at 1.71 and 1.89 V (plain decks of the records' kit)
put vs at the close at 0.4934 and 0.4931 V, so the shift is the converter's. The vcoblock
testbench at fixed vs gives the converter alone:

| corner | f at 1.71 / 1.80 / 1.89 V, vs = 0.48 V (MHz) | vco_supply (%/100 mV) | smallest df/dvs (MHz/V) |
|---|---|---|---|
| tt | 131.40 / 132.14 / 132.77 | 0.620 (missed) | 794.2 |
| slow_cold | 35.73 / 35.86 / 35.98 | 0.404 | 254.7 |
| fast_hot | 232.85 / 241.74 / 248.03 | 4.09 (missed) | 419.5 |

At slow_cold the ring runs at only 36 MHz at that vs and moves 0.40 %/100 mV. At tt, where it runs
at 132 MHz, the converter alone moves about as much as the first cut's (0.655 %/100 mV). At
fast_hot the same vs puts the ring at 242 MHz, near its drive limit, and it moves 4.1 %/100 mV. In
the core the count is made mostly early in the window, where the ring is nearer its limit, which is
why the supply rows are so far off.

### Spread

The spread testbench (`signoff sim signoff/westhermsense.toml spread --corner tt --samples 30`)
was not run: it is 90 conversions, about an hour on two processes. In its place six mismatch
samples (seeds 1 to 6) of the core at tt and 27 degC were run as plain decks of the records'
kit, with the sense cell as its schematic, and trimmed with the nominal counts at 0 and 100 degC
(837 and 698, -1.39 LSB/degC). The counts were 805, 797, 786, 784, 791 and 792, a sigma of
7.7 LSB or 5.5 degC. With six samples this is an estimate only (its own sigma is about 30 %),
against 12.4 degC for the first cut's 30 samples and the specification's 5 degC.

### Records not rerun

The three record targets (`make records`) were brought up to the next cut but not run on it:
the contributors table alone is 74 conversions, about 45 minutes on two processes. The group
`nfet_01v8_lvt` now has a line of its own, and converter_tc and converter_supply hold vs at each
corner's own value at the close at 27 degC (0.495, 0.515 and 0.477 V), because the fixed 0.43 V
of the first cut leaves the weak-inversion input nearly off at slow_cold.

## Amendment

This section proposes a change outside the reviewed topology. It is not built. Its review found
that a count proportional to absolute temperature cannot reach 1 LSB/degC under the ring's drive
limit, and that the stack's own offset then costs about 7.5 degC/mV (findings W1-W7 of the review
table), so it is not to be built as written.

### What the next cut shows

Every reader that the reviewed topology allows works in weak inversion, because vs at the close
(0.41 to 0.58 V over the corners and temperatures) lies below the thresholds of nfet_01v8 and
nfet_01v8_lvt. In weak inversion the reader's current is a copy of the stack's discharge current,
about 1/t inside the window and exponential in the two thresholds. Three consequences follow, all
measured above:

- The count is convex in temperature. The input current on the transfer's own vs is about 21 degC
  off the 0/100 degC line at -40 degC, and the ring's compression brings the transfer back only to
  about 12 degC at tt and fast_hot.
- An offset at the input costs about 5 degC/mV, because the reader's own coefficient
  (+1.0 %/K at fixed vs) cancels most of the slope that vs brings.
- Inside one window the current changes about 4.5 times, so the ring must stay linear over that
  range. It does not near its drive limit of about 250 MHz.

Degeneration straightens the current but removes its slope (design failures, item 37), and the
native input that the first cut used draws hundreds of uA before it leaves the region where its
own Vgs cancels the slope.

### Proposed change

Read vs with an nfet_01v8, the stack's own device type, in weak inversion, and make the count
proportional to absolute temperature. Such a reader carries a scaled copy of the stack's
discharge current, C*n*Vt/t, times exp(dVth/(n*Vt)), where dVth is only the threshold difference
between two devices of one type. The count over the window is then close to C*n*(k*T/q)*ln(t2/t1)
times the copy ratio: it rises with temperature by about 1/T (0.33 %/K at 27 degC) and is nearly
straight. The lvt reader of the next cut differs from the stack by the lvt implant, whose
threshold difference enters the exponent and bends the count.

A chain run (input device alone, drain at 0.6 V, gate on the transfer's own vs at the close)
compares the two readers:

| corner | reader | I at -40 / 27 / 125 degC (uA) | slope (%/K) | off the 0/100 degC line at -40 / 27 / 50 / 85 / 125 degC (degC) |
|---|---|---|---|---|
| tt | nfet_01v8_lvt W 20, L 4 | 6.01 / 4.73 / 3.64 | -0.27 | -25.7 / +6.3 / +7.5 / +3.4 / -7.3 |
| tt | nfet_01v8 W 20, L 4 | 0.32 / 0.40 / 0.52 | +0.32 | +4.5 / -1.2 / -1.4 / -0.5 / +0.4 |
| slow_cold process (ss) | nfet_01v8_lvt W 20, L 4 | 5.98 / 4.72 / 3.64 | -0.27 | -25.3 / +6.2 / +7.1 / +3.4 / -7.2 |
| slow_cold process (ss) | nfet_01v8 W 20, L 4 | 0.36 / 0.44 / 0.57 | +0.30 | +4.3 / -1.0 / -0.9 / -0.5 / +0.2 |

The nfet_01v8 reader is about six times straighter. Its offset costs about the same as the lvt
reader's (gm/I near 24 /V over a slope of 0.3 %/K, about 8 degC/mV), so its W*L stays near
80 um^2 (0.37 mV of threshold sigma).

This is outside the reviewed topology, which asked for an nfet_01v8 reader only where it stays out
of weak inversion at slow_cold.

### Risks to review

- The reader's current is small (0.3 to 0.6 uA at W 20, L 4), so the up-converter needs a larger
  ratio or the reader a larger W/L, and a shorter reader than the stack's L 8 adds a threshold
  difference of its own.
- Inside one window the current falls about 4.5 times (1/t), so the ring must stay linear over
  that range. The next cut's ring reaches its drive limit near 250 MHz, which caps the mean
  frequency near 100 MHz and the count near 350 at tt. At 0.3 %/K that is about 1 LSB/degC, so
  the slope target needs the 80-cycle window or a faster ring.
- The -40 degC reading is still 4.3 to 4.5 degC off the line in the chain run, which the ring's
  own curve must not add to.
- The supply shift of the next cut (failure 29) comes from the ring near its drive limit and
  stays until the ring runs well below it.


## Second cut: wts_vcobias

The second cut of wts_vcobias reads vs in closed loop (design notes, section "Converter"). Its
own figures were made on its schematic as committed with this section, with the first cut's ring
where a bench needs a ring. Unless a table says otherwise, they come from `make records-bias`,
which runs wts_vcobias alone with vs from a source, the four nbias units that stand in for the
ring's starving devices, and 20 fF on vref, at each corner's process, passives and supply.

### Design figures

| figure | tt | slow_cold | fast_hot | target |
|---|---|---|---|---|
| I_in at vs = 0.5 V (uA) | 10.05 | 9.11 | 11.08 | 10-20 at tt |
| offset sigma, pair and load, matching constants (mV) | 0.753 | 0.756 | 0.759 | 1.0 |
| load's share of it (mV) | 0.343 | 0.348 | 0.355 | 0.4 |
| R sigma, heads included, 60 samples (%) | 0.062 | | | 0.1 |
| I_nb/I_in sigma, 60 samples (%) | 0.56 | | | 0.25 for every copy to the ring |
| I_nb supply shift at fixed vs (%/100 mV) | +0.037 | +0.033 | +0.033 | 0.08 for the whole converter |
| I_nb/I_in, 0-100 degC (%/K) | +0.0067 | +0.0072 | +0.0065 | |
| vref, 0-100 degC (mV/K) | -1.41 | -1.43 | -1.38 | |
| phase margin, smallest of vs 0.35, 0.45, 0.55 V (deg) | 71.4 | 71.3 | 69.3 | 55 (row: 45) |
| start-up from power-down (us) | 0.267 | 0.297 | 0.275 | 0.4 (row: 1) |
| VDDA current of the cell at vs = 0.5 V (uA) | 30.0 | 27.0 | 33.4 | |
| power-down current of the core (uA) | | | 0.044 | 1 (row: 2) |

The phase margins come from `signoff sim signoff/westhermsense.toml stability --corner CORNER
--schematic`, the start-up from the startup bench and the power-down current from the powerdown
bench, both the same way. The VDDA current is an operating point of the cell alone (scratch deck,
vs at 0.5 V, ga and g joined, no ring load).

The offset, R and supply figures meet their targets. The copy ratio I_nb/I_in misses its share by
a factor of about two. Its sigma is the lvt mirror's, gm/I times the threshold sigma, and pbias
must stay 0.2 V above x at slow_cold, which holds the mirror's gm/I near 9-11 /V. At that gm/I,
0.25 % in all takes several thousand um^2 for each side, tens of pF on pbias, which the start-up
within 0.4 us does not allow (design failures record, item 74).

### Coefficient at fixed vs

The converter's coefficient at fixed input current is the current path's, I_nb/I_in, plus the
ring's at fixed I_nb, which includes the rail and so vref. The current path gives +0.0065 to
+0.0072 %/K, the same at the three corners within 0.0007 %/K, so the ring and any correction share
must bring the rest of +0.04 %/K. vref falls 1.4 mV/K (0.115 %/K of its value) at every corner,
and the ring's rail takes that directly.

| corner | T (degC) | I_in (uA) | I_nb (uA) | I_nb/I_in | vref (V) | x - vs (mV) |
|---|---|---|---|---|---|---|
| tt | -40 | 10.3354 | 10.2168 | 0.98852 | 1.3076 | -0.059 |
| tt | 0 | 10.1747 | 10.0942 | 0.99209 | 1.2548 | +0.048 |
| tt | 27 | 10.0472 | 9.9884 | 0.99415 | 1.2179 | +0.129 |
| tt | 50 | 9.9276 | 9.8842 | 0.99563 | 1.1858 | +0.204 |
| tt | 85 | 9.7280 | 9.7067 | 0.99781 | 1.1358 | +0.332 |
| tt | 100 | 9.6367 | 9.6244 | 0.99872 | 1.1139 | +0.394 |
| tt | 125 | 9.4779 | 9.4806 | 1.00029 | 1.0772 | +0.511 |
| slow_cold | -40 | 9.1081 | 8.9709 | 0.98494 | 1.3066 | -0.407 |
| slow_cold | 0 | 8.9664 | 8.8684 | 0.98907 | 1.2530 | -0.306 |
| slow_cold | 27 | 8.8539 | 8.7771 | 0.99132 | 1.2156 | -0.232 |
| slow_cold | 50 | 8.7483 | 8.6872 | 0.99301 | 1.1831 | -0.163 |
| slow_cold | 85 | 8.5722 | 8.5319 | 0.99530 | 1.1324 | -0.048 |
| slow_cold | 100 | 8.4916 | 8.4593 | 0.99619 | 1.1104 | +0.006 |
| slow_cold | 125 | 8.3514 | 8.3325 | 0.99774 | 1.0732 | +0.103 |
| fast_hot | -40 | 12.0831 | 11.9850 | 0.99188 | 1.3117 | +0.214 |
| fast_hot | 0 | 11.8955 | 11.8354 | 0.99495 | 1.2600 | +0.330 |
| fast_hot | 27 | 11.7467 | 11.7085 | 0.99675 | 1.2239 | +0.419 |
| fast_hot | 50 | 11.6070 | 11.5870 | 0.99828 | 1.1923 | +0.503 |
| fast_hot | 85 | 11.3743 | 11.3791 | 1.00042 | 1.1432 | +0.653 |
| fast_hot | 100 | 11.2679 | 11.2841 | 1.00144 | 1.1217 | +0.730 |
| fast_hot | 125 | 11.0831 | 11.1202 | 1.00335 | 1.0855 | +0.886 |

| corner | I_in, 0-100 degC (%/K) | I_nb/I_in, 0-100 degC (%/K) | its bend (% of 27 degC) | vref, 0-100 degC (mV/K) | vref (%/K) |
|---|---|---|---|---|---|
| tt | -0.0535 | +0.0067 | 0.092 | -1.408 | -0.1156 |
| slow_cold | -0.0536 | +0.0072 | 0.129 | -1.426 | -0.1173 |
| fast_hot | -0.0534 | +0.0065 | 0.047 | -1.383 | -0.1130 |

I_in falls with R's own coefficient. x - vs is the amplifier's systematic offset. It follows the
difference between the load diode's drain and ga (up to about 0.65 V), which the loop gain of about
55 dB divides, and it moves by at most 0.7 mV from -40 to 125 degC, nearly linearly.

### Supply shift at fixed vs

Each corner's process and temperature, VDDA stepped. The shift is the larger of the two 90 mV steps,
per 100 mV.

| corner | I_nb at 1.71 / 1.80 / 1.89 V (uA) | I_nb (%/100 mV) | I_in (%/100 mV) | vref at 1.71 / 1.80 / 1.89 V (V) | vref (mV/100 mV) |
|---|---|---|---|---|---|
| tt | 9.9851 / 9.9884 / 9.9904 | +0.0367 | +0.0254 | 1.21763 / 1.21792 / 1.21816 | +0.322 |
| slow_cold | 8.9739 / 8.9765 / 8.9790 | +0.0327 | +0.0256 | 1.30706 / 1.30738 / 1.30764 | +0.356 |
| fast_hot | 11.1112 / 11.1145 / 11.1174 | +0.0330 | +0.0271 | 1.08479 / 1.08505 / 1.08528 | +0.289 |

Two thirds to four fifths of I_nb's shift is I_in's own: the load copy's drain and the vs-side device's
drain follow VDDA, while ga does not, so the amplifier's offset moves by about 0.12 mV per 100 mV.
The rest is the copy ratio. vref rises 0.29-0.36 mV per 100 mV. If the ring's frequency goes as
I_nb over its rail, the two act in opposite directions, so the whole converter's shift must be
measured with the ring in.

### Input range

I_in against vs/R, where R is the string's own resistance at that point (x over I_in). The
nonlinearity is the offset's change with vs, under 0.006 % of I_in off a straight line at every
corner. Over 0.35-0.55 V the offset changes by 0.35-0.52 mV, a gain error of 0.2-0.25 %.

| corner | vs (V) | I_in (uA) | I_in*R - vs (mV) | off the line through 0.35 and 0.55 V (% of I_in) |
|---|---|---|---|---|
| tt | 0.35 | 7.0400 | +0.437 | +0.0000 |
| tt | 0.40 | 8.0422 | +0.326 | -0.0031 |
| tt | 0.45 | 9.0447 | +0.224 | -0.0033 |
| tt | 0.50 | 10.0472 | +0.129 | -0.0023 |
| tt | 0.55 | 11.0499 | +0.039 | +0.0000 |
| slow_cold | 0.35 | 6.3782 | -0.145 | +0.0000 |
| slow_cold | 0.40 | 7.2881 | -0.236 | -0.0009 |
| slow_cold | 0.45 | 8.1981 | -0.322 | -0.0005 |
| slow_cold | 0.50 | 9.1081 | -0.407 | -0.0001 |
| slow_cold | 0.55 | 10.0181 | -0.496 | +0.0000 |
| fast_hot | 0.35 | 7.7730 | +1.292 | +0.0000 |
| fast_hot | 0.40 | 8.8761 | +1.142 | -0.0050 |
| fast_hot | 0.45 | 9.9794 | +1.008 | -0.0054 |
| fast_hot | 0.50 | 11.0831 | +0.886 | -0.0030 |
| fast_hot | 0.55 | 12.1869 | +0.773 | +0.0000 |

### Offset

Pair and load each count twice, once for each half. The native's matching constant carries no size
factor, and the pair is 160 um^2 a device. The load is weighted by its gm over the pair's at each
corner's operating point.

| corner | pair (mV) | gm_load/gm_in | load (mV) | total (mV) |
|---|---|---|---|---|
| tt | 0.671 | 0.437 | 0.343 | 0.753 |
| slow_cold | 0.671 | 0.443 | 0.348 | 0.756 |
| fast_hot | 0.671 | 0.452 | 0.355 | 0.759 |

| figure | sigma |
|---|---|
| x - vs, every device's mismatch (mV) | 0.744 |
| I_in, resistor mismatch alone (%) | 0.0618 |
| I_in, every device's mismatch (%) | 0.1616 |
| I_nb/I_in (%) | 0.561 |
| vref (mV) | 1.345 |

The samples' offset sigma agrees with the constants' figure. The I_in line holds the offset and R
together (0.744 mV over 0.5 V is 0.149 %).

### Loop after th rises

A scratch copy of the core (every leaf on its schematic, the first cut's ring) was run once at
slow_cold: power-down released at 0.5 us, th and vco_en raised 0.4 us later, a window of 3.5 us
after 1 us of hold-off, then a re-track of 0.2 us and a second th rise. While tracking, vs sits
near 1.13 V, the loop is saturated with g at VDDA (1.61 V), and x is held at 0.74 V by pbias.

| after th rises (us) | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.8 | 1.0 |
|---|---|---|---|---|---|---|---|---|
| vs (V) | 0.813 | 0.736 | 0.698 | 0.673 | 0.657 | 0.644 | 0.626 | 0.613 |
| g (V) | 1.608 | 1.572 | 1.444 | 1.378 | 1.354 | 1.337 | 1.314 | 1.298 |
| x - vs (mV) | -71.2 | +4.8 | +18.9 | +3.2 | +1.4 | +0.77 | +0.31 | +0.07 |

g leaves VDDA 0.14 us after th rises, as vs nears x. x - vs stays under 1 mV from 0.56 us
and within 0.1 mV of its value at the window's opening from 0.92 us. What is left beside the
static offset is a lag of 10-15 ns times the slope of vs, and over the window x - vs averages -0.27 mV (vs from 0.613 to
0.543 V). After the power-down release, g reaches its tracking value within 1 % in 0.15 us. The
state at the second th rise (g 1.603 V, x 0.742 V, pbias 0.750 V, nbias 0.901 V) matches the first
within 6 mV on g and 0.4 mV elsewhere, and x - vs after the two rises differs by at most 0.06 mV
from 0.5 us on, most of it from vs itself, which the short re-track leaves 3.5 mV lower.

The system bench now prints the same comparison for the whole circuit, with the logic in d_cosim
and the extracted sense cell (`signoff sim signoff/westhermsense.toml system --corner CORNER`,
commit fed215c). g stays within 1 % of its value at th rise from 0.145 us after the power-down
release and from 0.087 us after a re-track starts at slow_cold (0.119 and 0.116 us at tt). Its
value at th rise differs between the first and third conversions by 5.7 mV at slow_cold and 22 mV
at tt, and the window means of vs by 0.024 and 0.012 mV (design notes, section "Re-track between
conversions").

At slow_cold the window starts with vs near 0.61 V. A copy of the stability testbench with vs at
0.60, 0.65 and 0.70 V gave a loop gain of 53.0, 48.9 and 38.2 dB there (margins 71.5, 72.1 and
73.9 degrees), so the loop holds over the window at that corner, and its gain falls off above
0.65 V, where ga nears its top.

## Second cut: wts_vco

The ring of the second cut (design notes, section "Converter") has three starved stages whose
starving currents are steered to the node or to a dump, sense inverters, and a rail follower with
a cascoded drain. Its figures here were made on the schematics of wts_vcobias and wts_vco at commit
a503a48, with the records' converter deck (the two cells loaded by wts_vcoout, vs from a source) at
each corner's process and passives.

### Coefficient at fixed vs

From `make records-converter-tc` (vs at the window's close at 27 degC in each corner's transfer):

| corner | vs (V) | f at -40 / 0 / 27 / 50 / 85 / 100 / 125 degC (MHz) | TC 0-100 (%/K) | bend after the 0/100 line (% of f) |
|---|---|---|---|---|
| tt | 0.495 | 274.04 / 258.64 / 248.16 / 239.16 / 225.28 / 219.30 / 209.39 | -0.159 | -0.14 |
| slow_cold | 0.515 | 226.80 / 218.82 / 212.00 / 205.67 / 195.51 / 191.05 / 183.58 | -0.131 | -1.47 |
| fast_hot | 0.477 | 315.36 / 290.71 / 274.31 / 260.77 / 241.37 / 233.65 / 221.75 | -0.208 | +0.86 |

I_in = vs/R falls 0.0535 %/K over 0-100 degC at every corner (section "Second cut: wts_vcobias"),
so the converter's coefficient at fixed current is -0.105, -0.078 and -0.155 %/K at tt, slow_cold
and fast_hot. The plan's line is +0.04 +- 0.01 %/K at every corner, so the line is missed by
0.12-0.19 %/K, and the spread between corners alone is 0.08 %/K. The current path I_nb/I_in gives
+0.007 %/K of it and vring about -0.04 %/K (it falls 0.45 mV/K). The rest is the gate delay, which
is about half of the period at this rail and grows with temperature (design failures record,
item 84).

### Supply shift at fixed vs

From `make records-converter-supply`, VDDA of one block at a time moved over 1.71, 1.80 and 1.89 V
at 27 degC, with the count's slope that the same record measures on the core:

| corner | VDDA moved | f at 1.71 / 1.80 / 1.89 V (MHz) | shift (%/100 mV) | shift (degC/100 mV) | plan |
|---|---|---|---|---|---|
| tt | wts_vcobias | 248.08 / 248.16 / 248.25 | +0.040 | 0.17 | |
| tt | wts_vco | 247.76 / 248.16 / 248.46 | +0.180 | 0.77 | |
| tt | both | 247.67 / 248.16 / 248.54 | +0.220 | 0.94 | 0.08 %/100 mV, 0.5 degC/100 mV |
| slow_cold | wts_vcobias | 213.60 / 213.71 / 213.80 | +0.054 | 0.28 | |
| slow_cold | wts_vco | 213.07 / 213.71 / 214.18 | +0.330 | 1.69 | |
| slow_cold | both | 212.97 / 213.71 / 214.27 | +0.384 | 1.97 | 0.08 %/100 mV, 0.5 degC/100 mV |
| fast_hot | wts_vcobias | 273.64 / 273.73 / 273.82 | +0.038 | 0.13 | |
| fast_hot | wts_vco | 273.38 / 273.73 / 273.98 | +0.143 | 0.50 | |
| fast_hot | both | 273.29 / 273.73 / 274.07 | +0.182 | 0.63 | 0.08 %/100 mV, 0.5 degC/100 mV |

The count's slope on the core is -0.234, -0.195 and -0.288 %/K. wts_vcobias keeps its share
(0.04-0.05 %/100 mV). The ring moves 0.14-0.33 %/100 mV: its rail moves 1.2-1.4 mV per 100 mV of
VDDA through the cascode's bias (mpg has little room at 1.71 V, less at slow_cold) and the
cascode's own drain pull, and the frequency follows about the square of vring. The converter
misses its supply line by a factor of 2-5, but the whole circuit's supply row is met on the
schematic: the supply bench gave 1.08, 1.93 and 0.78 degC/100 mV at tt, slow_cold and fast_hot
(`signoff sim signoff/westhermsense.toml supply --corner CORNER --schematic`, commit 8203514).

### Transfer on the schematic

`signoff sim signoff/westhermsense.toml transfer --corner CORNER --schematic` at commit 8203514:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trimmed error (degC) | 0.85 | 5.63 | 3.23 |
| flattest step (LSB/degC) | 3.96 | 2.35 | 5.00 |
| lowest / highest frequency (MHz) | 193.4 / 289.9 | 160.6 / 224.3 | 226.1 / 361.6 |

The slow_cold figure follows the bend of -1.47 % at -40 degC. A trial netlist of the same ring
without the cascode, with a two-input loop gate, two units a side and no diffusion areas (rail
1.093 V at -40 degC instead of 1.067 V) gave 0.86 degC there, but moved 0.53-0.55 %/100 mV with
VDDA at tt and slow_cold (failures record, items 82 and 83). The drawn figures are in the
design notes, section "wts_vco", and the final figures in the README.

### Spread contributors by device

From `make records-contributors` at commit a503a48 (tt, 27 degC, vs 0.5 V): one sigma of each
device's threshold (or of R's value) at a time, on the schematics, with the kit's matching
constants and size factors. The table by device is benches/records/contributors.csv, a generated
file. The converter's gain at vs is 0.109 %/mV, and degC are taken at 0.16 %/K of the count.

| budget line | groups | df/f (%) | as budgeted | plan | degC | plan (degC) |
|---|---|---|---|---|---|---|
| input pair and load | input pair, input load | 0.082 | 0.75 mV | 1 mV | 0.52 | 0.68 |
| R | R | 0.033 | 0.033 % | 0.1 % | 0.21 | 0.63 |
| copies to the ring | compensation diode, up-converter copy and cascode, nbias units, pr diode and its feed | 0.72 | 0.72 % | 0.25 % | 4.48 | 1.56 |
| ring | starving devices, switches and inverters, rail follower and cascode, rail reference | 3.03 | 3.03 % | 0.25 % | 18.95 | 1.56 |
| total, every device | | 3.12 | | | 19.5 | 2.4 |

Inside the ring line, the switches and inverters give 3.01 % and the starving devices 0.34 %. The
largest single shares are the NMOS switches (n1w-n3w 1.06-1.28 % each, n1d-n3d 0.76-0.93 %) and
the sense inverters' NMOS (a1n-a3n 0.77-0.86 %). These are nfet_01v8_lvt of W 0.42, L 0.15, whose
threshold sigma is about 22 mV. The NMOS switch sets the starving NMOS's drain (f sits one switch
Vgs below vring), and at a rail near 1.05 V that drain is close to the edge of saturation, so the
switch's threshold moves the starving current. In the copies line the pr diode (mpb, 0.60 %) leads,
because pfet_01v8_lvt matches worst of the kit's devices. The input pair, its load and R stay
inside their lines.
