* supply: trim at 1.8 V, read at three supplies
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

* trim points at 1.8 V
alter va dc = 1.8
foreach tc 0 100
  option temp = $tc
  tran 50p $&tstop 0 50p
  write supply_t$tc v(vco) v(th) v(xdut.vs) v(vddd)
  destroy all
end

* readings at 27 degC
option temp = 27
foreach v 1.71 1.80 1.89
  alter va dc = $v
  tran 50p $&tstop 0 50p
  write supply_v$v v(vco) v(th) v(xdut.vs) v(vddd)
  destroy all
end
.endc
.end
