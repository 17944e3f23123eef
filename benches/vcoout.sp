* vcoout: ring output stage on VDDD
.param vdd = 1.8
.param vddd = 1.8
.param vrail = 1.0
.param vlogic = 1.8
.param freq = 350e6
.param vpark = 0
.csparam vdda = {vdd}
VL vlogic 0 {vlogic}

* complementary taps from the ring's side, 100 ps edges, 5 kohm like its tap inverters
Vtp tp 0 pulse(0 {vrail} 1n 100p 100p {0.5/freq - 100p} {1/freq})
Vtn tn 0 pulse({vrail} 0 1n 100p 100p {0.5/freq - 100p} {1/freq})
Rtp tp tap 5k
Rtn tn tapb 5k
xdut vlogic 0 tap tapb vco wts_vcoout
Cvco vco 0 10f

* a second stage parked as in power-down: running taps, then both at vpark from 20 ns
VP vpk 0 {vlogic}
Vpa pa 0 pwl(0 1.0 20n 1.0 20.1n {vpark})
Vpb pb 0 pwl(0 0 20n 0 20.1n {vpark})
Rpa pa ptap 5k
Rpb pb ptapb 5k
xpark vpk 0 ptap ptapb pvco wts_vcoout
Cpvco pvco 0 10f

.control
set num_threads=1
let duty_min = 1
let duty_max = 0
let bad_cases = 0

* run: tap high at 0.7 V (50 MHz), 1.0 V and VDDA (350 MHz), VDDD at both ends
foreach vl 1.62 1.98
  foreach case 1 2 3
    if $case = 1
      alterparam vrail = 0.7
      alterparam freq = 50e6
      let period = 20n
    end
    if $case = 2
      alterparam vrail = 1.0
      alterparam freq = 350e6
      let period = 1/350e6
    end
    if $case = 3
      alterparam vrail = $&vdda
      alterparam freq = 350e6
      let period = 1/350e6
    end
    alterparam vlogic = $vl
    reset
    let tstop = 1n + 24*period
    tran 5p $&tstop 0 10p
    let half = $vl/2
    let r22 = -1
    let f4 = -1
    meas tran r4 when v(vco)=$&half rise=4
    meas tran f4 when v(vco)=$&half fall=4
    meas tran r5 when v(vco)=$&half rise=5
    meas tran r22 when v(vco)=$&half rise=22
    meas tran vlow min v(vco) from=$&r4 to=$&r22
    meas tran vhigh max v(vco) from=$&r4 to=$&r22
    if r22 < 0
      let bad_cases = bad_cases + 1
      let r22 = r4
      let vlow = 0
      let vhigh = $vl
    end
    let f_ratio = (r22 - r4)/(18*period)
    let duty = (f4 - r4)/(r5 - r4)
    if f4 < r4
      let duty = 1 - (r4 - f4)/(r5 - r4)
    end
    echo "vddd $vl case $case: duty $&duty, f ratio $&f_ratio, low $&vlow, high $&vhigh"
    if vlow > 0.1*$vl
      let bad_cases = bad_cases + 1
    end
    if vhigh < 0.9*$vl
      let bad_cases = bad_cases + 1
    end
    if abs(f_ratio - 1) > 0.01
      let bad_cases = bad_cases + 1
    end
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
  end
end

* park: taps at VSSD, then at the level the ring leaves them in power-down
alterparam vlogic = 1.98
alterparam vrail = 0
set i_pd_mid_na = none
foreach vp 0 0.36
  alterparam vpark = $vp
  reset
  tran 50p 200n
  meas tran ipark avg i(VP) from=150n to=200n
  let ipark_na = -ipark*1e9
  echo "park at $vp V: $&ipark_na nA"
  set i_pd_na = "$i_pd_mid_na"
  set i_pd_mid_na = "$&ipark_na"
end

echo "duty_min = $&duty_min"
echo "duty_max = $&duty_max"
echo "bad_cases = $&bad_cases"
echo "i_pd_na = $i_pd_na"
echo "i_pd_mid_na = $i_pd_mid_na"
.endc
.end
