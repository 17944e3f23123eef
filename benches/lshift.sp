lshift bench: wts_lshift alone
.param vdd = 1.8
.param vddd = 1.8
.param vin = 1.8
.param tedge = 100p
.param rdrive = 2k
.csparam vdda = {vdd}
.csparam vddd = {vddd}
VA vdda 0 {vdd}
VD vddd 0 {vin}

* controls as the logic drives them: 100 ps edges behind 2 kohm, th and vco_en high from 5 to 25 ns
Vpd pd_drive 0 0
Vth th_drive 0 pwl(0 0 5n 0 {5n + tedge} {vin} 25n {vin} {25n + tedge} 0)
Vven vco_en_drive 0 pwl(0 0 5n 0 {5n + tedge} {vin} 25n {vin} {25n + tedge} 0)
Rpd pd_drive pd {rdrive}
Rth th_drive th {rdrive}
Rven vco_en_drive vco_en {rdrive}
xdut vdda 0 vddd 0 pd th vco_en pd_a pdb_a th_a run_a wts_lshift

* wire and gates on th_a and run_a in the core
Cth th_a 0 10f
Crun run_a 0 10f

.control
set num_threads=1
let delay_max = 0
let half_a = $&vdda/2

* VDDD at the corner's supply, then at its low end under the same VDDA
foreach level $&vddd 1.62
  alterparam vin = $level
  reset
  save v(th) v(th_a) v(vco_en) v(run_a)
  tran 10p 40n 0 20p
  let half_d = $level/2
  meas tran th_up when v(th)=$&half_d rise=1
  meas tran th_dn when v(th)=$&half_d fall=1
  meas tran tha_up when v(th_a)=$&half_a rise=1
  meas tran tha_dn when v(th_a)=$&half_a fall=1
  meas tran en_up when v(vco_en)=$&half_d rise=1
  meas tran en_dn when v(vco_en)=$&half_d fall=1
  meas tran run_up when v(run_a)=$&half_a rise=1
  meas tran run_dn when v(run_a)=$&half_a fall=1
  meas tran tha_high min v(th_a) from=20n to=25n
  meas tran tha_low max v(th_a) from=35n to=40n
  if tha_high < 0.9*$&vdda
    echo "lshift: th_a stays below 90 % of VDDA with VDDD at $level V"
    quit 1
  end
  if tha_low > 0.1*$&vdda
    echo "lshift: th_a stays above 10 % of VDDA with VDDD at $level V"
    quit 1
  end
  let d1 = (tha_up - th_up)*1e9
  let d2 = (tha_dn - th_dn)*1e9
  let d3 = (run_up - en_up)*1e9
  let d4 = (run_dn - en_dn)*1e9
  echo "VDDD $level V: th to th_a $&d1 / $&d2 ns, vco_en to run_a $&d3 / $&d4 ns"
  foreach d $&d1 $&d2 $&d3 $&d4
    if $d > delay_max
      let delay_max = $d
    end
  end
  destroy all
end
echo "delay_max_ns = $&delay_max"
.endc
.end
