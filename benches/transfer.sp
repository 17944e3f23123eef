* transfer: one conversion at seven temperatures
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
foreach tc -40 0 27 50 85 100 125
  option temp = $tc
  tran 50p $&tstop 0 50p
  write transfer_$tc v(vco) v(th) v(xdut.vs) v(vddd)
  destroy all
end
.endc
.end
