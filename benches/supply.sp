* supply: supply sensitivity after trim (row supply_sensitivity). wts_core trimmed at 0 and
* 100 degC with VDDA at 1.8 V, then read at 27 degC with VDDA at 1.71, 1.80 and 1.89 V; VDDD stays
* at the corner's. benches/supply_post.py prints the larger reading change per 100 mV.
.include ../spice/wts_core.spice
.param vdd = 1.8
.param vddd = 1.8
.include wts_timing.spice
.include stimulus.spice
VA vdda 0 {vdd}
VD vddd 0 {vddd}
xdut vdda 0 vddd 0 pd th vco_en vco wts_core
* input load of the logic's VCO pin and its wire
Cvco vco 0 5f
.control
save v(vco) v(th) v(xdut.vs) v(vddd)
alter va dc = 1.8
foreach tc 0 100
  option temp = $tc
  tran 50p $&tstop 0 50p
  write supply_t$tc v(vco) v(th) v(xdut.vs) v(vddd)
  destroy all
end
option temp = 27
foreach v 1.71 1.80 1.89
  alter va dc = $v
  tran 50p $&tstop 0 50p
  write supply_v$v v(vco) v(th) v(xdut.vs) v(vddd)
  destroy all
end
.endc
.end
