* vcoblock: wts_vcobias driving wts_vco, with vs from a source (findings F3, F9).
* f against vs from 0.25 to 0.60 V at the corner's supply (F3), then f at vs = 0.43 V with VDDA at
* 1.71, 1.80 and 1.89 V (F9). Controls at VDDA levels, as wts_lshift gives; the ring starts at 50 ns
* and f is the mean over 0.3-0.8 us. benches/vcoblock_post.py prints the figures.
.param vdd = 1.8
VA vdda 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vrun run 0 pwl(0 0 50n 0 51n {vdd})
Vvs vs 0 0.43
xbias vdda 0 pd pdb vs pbias nbias vref wts_vcobias
xvco vdda 0 run pdb nbias vref vco wts_vco
* input load of the logic's VCO pin and its wire
Cvco vco 0 5f
.control
foreach v 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  alter vvs dc = $v
  tran 20p 0.8u 0 20p
  write vcoblock_vs$v v(vco) v(vdda)
  destroy all
end
alter vvs dc = 0.43
foreach s 1.71 1.80 1.89
  alter va dc = $s
  alter vpdb dc = $s
  tran 20p 0.8u 0 20p
  write vcoblock_va$s v(vco) v(vdda)
  destroy all
end
.endc
.end
