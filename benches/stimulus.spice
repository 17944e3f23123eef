* Core bench stimulus
.param t0 = 0.2u
.param tedge = 100p
.param rdrive = 2k
.param tth = {t0 + wake_cyc*tclk}
.param tclose = {tth + (holdoff_cyc + window_cyc)*tclk}
* End 1 ns after the close. The posts count to th's crossing plus the window, which lags tclose
* by th's edge (64 ps), and the ring's edges after that only cost time.
.param tstop = {tclose + 1n}
.csparam tstop = {tstop}

* controls as the logic drives them: 100 ps edges behind a standard cell's output impedance
Vpd pd_drive 0 pwl(0 {vddd} {t0} {vddd} {t0 + tedge} 0)
Vth th_drive 0 pwl(0 0 {tth} 0 {tth + tedge} {vddd})
Vven vco_en_drive 0 pwl(0 0 {tth} 0 {tth + tedge} {vddd})
Rpd pd_drive pd {rdrive}
Rth th_drive th {rdrive}
Rven vco_en_drive vco_en {rdrive}
