* startup: bias network from power-down
.include ../spice/wts_core.spice
.param vdd = 1.8
.param vddd = 1.8
.param t0 = 1u
.param tedge = 100p
.param rdrive = 2k
.param tend = {t0 + 10.5u}
.csparam tend = {tend}
VA vdda 0 {vdd}
VD vddd 0 {vddd}

* both supplies up, pd falls once; tracking, ring held
Vpd pd_drive 0 pwl(0 {vddd} {t0} {vddd} {t0 + tedge} 0)
Rpd pd_drive pd {rdrive}
Rth th 0 {rdrive}
Rven vco_en 0 {rdrive}
xdut vdda 0 vddd 0 pd th vco_en vco wts_core
Cvco vco 0 5f

.control
save v(pd) v(vddd) v(xdut.pbias) v(xdut.nbias) v(xdut.vref) v(xdut.g) v(xdut.xbias.x)
tran 0.5n $&tend 0 0.5n
write startup v(pd) v(vddd) v(xdut.pbias) v(xdut.nbias) v(xdut.vref) v(xdut.g) v(xdut.xbias.x)
.endc
.end
