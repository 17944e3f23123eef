* vcoblock: wts_vcobias and wts_vco at fixed vs, loaded by wts_vcoout
.param vdd = 1.8
.param vddd = 1.8
VA vdda 0 {vdd}
VD vddd 0 {vddd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Rrun run runs 2k
Vrun runs 0 pwl(0 0 50n 0 50.1n {vdd})
Vvs vs 0 0.43
xbias vdda 0 pd pdb vs pbias nbias vref g g wts_vcobias
cw_nbias nbias 0 4f
cw_vref vref 0 4f
xvco vdda 0 run pd pdb nbias vref tap tapb wts_vco
xvcoout vddd 0 tap tapb vco wts_vcoout
Cvco vco 0 5f
.control
save v(vco) v(vddd)

* sweep vs
foreach v 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  alter vvs dc = $v
  tran 50p 0.5u 0 50p
  write vcoblock_vs$v v(vco) v(vddd)
  destroy all
end

* step VDDA at vs = 0.43 V
alter vvs dc = 0.43
foreach s 1.71 1.80 1.89
  alter va dc = $s
  alter vpdb dc = $s
  alter vrun pwl = [ 0 0 50n 0 50.1n $s ]
  tran 50p 0.5u 0 50p
  write vcoblock_va$s v(vco) v(vddd)
  destroy all
end
.endc
.end
