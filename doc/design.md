# westhermsense design

## Sensing core

## Converter

The converter turns the sampled voltage vs into a ring frequency. It is two leaf cells,
wts_vcobias and wts_vco, and its tap outputs reach the logic through wts_vcoout on VDDD.

In wts_vcobias a native input device (nfet_03v3_nvt, W 1, L 0.9) reads vs with source
degeneration (res_high_po_0p35, L 2) and feeds the diode-connected compensation branch mpd
(pfet_01v8_lvt, W 32, L 4) at pbias through a cascode (nfet_01v8, W 4, L 0.5) whose gate sits on
vref. The NBias up-converter mpu (W 16, L 4) copies half the input current into the nbias diode
mnu (nfet_01v8, W 2, L 1). A third mirror mpr (W 8, L 4) feeds a pfet_01v8 diode to VSSA, whose
source is vref, the ring's rail reference. mst1 and mst2 start the loop from power-down.

In wts_vco a native follower (W 28, L 0.9) sets the ring rail vring one Vgs below vref, so VDDA
does not set the swing. The ring has a NAND3 gated stage (run, pdb, feedback), unstarved, and four
starved stages. The NMOS starving devices mirror nbias, and the PMOS ones mirror the pr diode mpb,
which mnb feeds from nbias. Two small inverters on vring buffer the taps n1 and n2 to tap and tapb.

| port | cell | meaning |
|---|---|---|
| vs | wts_vcobias | sampled voltage, read by the input gate only |
| pd, pdb | both | power-down at VDDA level, from wts_lshift |
| pbias | wts_vcobias | diode node of the compensation branch |
| nbias | wts_vcobias to wts_vco | gate of the ring's NMOS starving devices |
| vref | wts_vcobias to wts_vco | gate of the rail follower |
| run | wts_vco | ring enable at VDDA level (vco_en AND NOT pd) |
| tap, tapb | wts_vco to wts_vcoout | buffered ring taps at the rail's swing |

In power-down mpo pulls pbias to VDDA, mno and mro hold nbias and vref at VSSA, and the gated
stage holds the ring in a fixed state, so no node floats.

The measured contributors of the first cut (mismatch, own temperature coefficient, supply shift)
are kept in the converter record (section "First cut"), together with the change that is
proposed for the next cut.

## Output stage and level shifters

## Logic

## Measurement code

## Layout

## Benches

### Core benches (transfer, supply, spread, system, powerdown, startup)

### sense

### vcoblock

The vcoblock testbench drives wts_vcobias and wts_vco with vs from a source and loads the taps
with wts_vcoout, whose VDDD comes from its own source at the corner's logic supply. The ring is
enabled through 2 kohm at 50 ns. The frequency is the mean of the output's rising edges at half
VDDD over 0.3 to 0.8 us.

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
