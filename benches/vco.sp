vco bench: wts_vco alone
* nbias and vref at the converter's tt operating point for vs 0.43 V
* read as 0.3-0.5 us means from the vcoblock deck at tt, vs 0.43 V, wts_vcobias extracted (commit 8203514)
.param vdd = 1.8
.param vnbias = 0.8106
.param vref = 1.2027
.param t0 = 10n
.param tedge = 100p
.param tstop = 400n
.csparam tstop = {tstop}
VA vdda 0 {vdd}
Vnb nbias 0 {vnbias}
Vrf vref 0 {vref}

* controls at VDDA levels, each through about 2 kohm of the kit's poly
.subckt drive in out
xr in out 0 sky130_fd_pr__res_high_po w=0.35 l=2
.ends
Vpd pd_src 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0)
Vpdb pdb_src 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd})
Vrun run_src 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd})
xd1 pd_src pd drive
xd2 pdb_src pdb drive
xd3 run_src run drive

xdut vdda 0 run pd pdb nbias vref tap tapb wts_vco

* wts_vcoout's inputs
Ctap tap 0 5f
Ctapb tapb 0 5f

.control
set num_threads=1
save v(tap) v(tapb)
tran 20p $&tstop 0 50p

* last rising edge of tap, then ten edges back
meas tran tn when v(tap)=0.5 rise=last
if tn < 100n
  echo "vco: no ring at the end of the run"
  quit 1
end
let tk = tn
let k = 0
while k < 10
  let tto = tk - 10p
  meas tran tb when v(tap)=0.5 rise=last to=$&tto
  if tb >= tk
    echo "vco: fewer than ten rising edges"
    quit 1
  end
  let tk = tb
  let k = k + 1
end
let f_mhz = 10 / (tn - tk) / 1e6
echo "f_mhz = $&f_mhz"
.endc
.end
