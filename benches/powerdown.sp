* powerdown: analog-supply current in power-down (row powerdown_current; finding F7)
* wts_core wakes and converts; in the middle of the window pd rises and th and vco_en fall, as
* when the logic powers the core down, with the ring running. VDDD is held at 1.62 V, its
* lowest, against VDDA at the corner's supply, so the level shifter sees its weakest drive.
* The mean VDDA current is taken over the last 2 us of 10 us in power-down.
.include ../spice/wts_core.spice
.include wts_timing.spice
.param vdd = 1.8
.param t0 = 0.2u
.param tedge = 1n
.param tth = {t0 + wake_cyc*tclk}
.param tpd = {tth + (holdoff_cyc + window_cyc/2)*tclk}
VA vdda 0 {vdd}
VD vddd 0 1.62
Vpd pd 0 pwl(0 1.62 {t0} 1.62 {t0 + tedge} 0 {tpd} 0 {tpd + tedge} 1.62)
Vth th 0 pwl(0 0 {tth} 0 {tth + tedge} 1.62 {tpd} 1.62 {tpd + tedge} 0)
Vven vco_en 0 pwl(0 0 {tth} 0 {tth + tedge} 1.62 {tpd} 1.62 {tpd + tedge} 0)
xdut vdda 0 vddd 0 pd th vco_en vco wts_core
* input load of the logic's VCO pin and its wire
Cvco vco 0 5f
* VDDA current in uA, positive into the core
Bia ia 0 v = -i(VA)*1e6
Ria ia 0 1meg
.tran 0.2n 12.4u 0 0.5n
.meas tran i_vdda_ua avg v(ia) from = 10.4u to = 12.4u
* the current while converting, for comparison (not a row)
.meas tran i_conv_ua avg v(ia) from = {tth + holdoff_cyc*tclk} to = {tpd}
.end
