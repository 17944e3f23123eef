* powerdown: analog supply current in power-down
.include ../spice/wts_core.spice
.include wts_timing.spice
.param vdd = 1.8
.param vlow = 1.62
.param t0 = 0.2u
.param tedge = 100p
.param rdrive = 2k
.param tth = {t0 + wake_cyc*tclk}
.param tpd = {tth + (holdoff_cyc + window_cyc/2)*tclk}
VA vdda 0 {vdd}
VD vddd 0 {vlow}

* power down in mid-window, ring running, from the lowest VDDD
Vpd pd_drive 0 pwl(0 {vlow} {t0} {vlow} {t0 + tedge} 0 {tpd} 0 {tpd + tedge} {vlow})
Vth th_drive 0 pwl(0 0 {tth} 0 {tth + tedge} {vlow} {tpd} {vlow} {tpd + tedge} 0)
Vven vco_en_drive 0 pwl(0 0 {tth} 0 {tth + tedge} {vlow} {tpd} {vlow} {tpd + tedge} 0)
Rpd pd_drive pd {rdrive}
Rth th_drive th {rdrive}
Rven vco_en_drive vco_en {rdrive}
xdut vdda 0 vddd 0 pd th vco_en vco wts_core
Cvco vco 0 5f

* supply currents in uA, into the core
Bia ia 0 v = -i(VA)*1e6
Ria ia 0 1meg
Bid id 0 v = -i(VD)*1e6
Rid id 0 1meg

.tran 0.2n 12.4u 0 0.5n
.meas tran i_vdda_ua avg v(ia) from = 10.4u to = 12.4u
.meas tran i_vddd_ua avg v(id) from = 10.4u to = 12.4u
.meas tran i_conv_ua avg v(ia) from = {tth + holdoff_cyc*tclk} to = {tpd}
.end
