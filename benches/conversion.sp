* conversion: one conversion at the corner
.include ../spice/wts_core.spice
.param vdd = 1.8
.param vddd = 1.8
.include wts_timing.spice
.include stimulus.spice
VA vdda 0 {vdd}
VD vddd 0 {vddd}
xdut vdda 0 vddd 0 pd th vco_en vco wts_core

* logic's vco pin and its wire
Cvco vco 0 5f

.control
save v(vco) v(th) v(xdut.vs) v(vddd)
tran 50p $&tstop 0 50p
write conversion v(vco) v(th) v(xdut.vs) v(vddd)
.endc
.end
