duty bench: wts_vcoout alone
.param vdd = 1.8
.param vrail = 1.0
.param freq = 350e6
.csparam vdda = {vdd}
.csparam freq = {freq}
VD vddd 0 {vdd}

* complementary taps at 350 MHz, 100 ps edges behind 5 kohm like the ring's tap inverters
Vtp tp 0 pulse(0 {vrail} 1n 100p 100p {0.5/freq - 100p} {1/freq})
Vtn tn 0 pulse({vrail} 0 1n 100p 100p {0.5/freq - 100p} {1/freq})
Rtp tp tap 5k
Rtn tn tapb 5k
xdut vddd 0 tap tapb vco wts_vcoout
* the logic's vco pin and its wire
Cvco vco 0 10f

.control
set num_threads=1
let duty_err = 0
let half = $&vdda/2

* taps at the ring's lowest rail, then at VDDA
foreach level 1.0 $&vdda
  alterparam vrail = $level
  reset
  save v(vco)
  tran 5p 28n 0 10p
  let f6 = -1
  let r8 = -1
  meas tran r6 when v(vco)=$&half rise=6
  meas tran f6 when v(vco)=$&half fall=6
  meas tran f7 when v(vco)=$&half fall=7
  meas tran r7 when v(vco)=$&half rise=7
  meas tran r8 when v(vco)=$&half rise=8
  meas tran vlow min v(vco) from=$&r6 to=$&r8
  meas tran vhigh max v(vco) from=$&r6 to=$&r8
  if r8 < 0
    echo "duty: vco lost edges with the taps at $level V"
    quit 1
  end
  if vlow > 0.1*$&vdda
    echo "duty: vco stays above 10 % of VDDD with the taps at $level V"
    quit 1
  end
  if vhigh < 0.9*$&vdda
    echo "duty: vco stays below 90 % of VDDD with the taps at $level V"
    quit 1
  end
  if f6 < r6
    let f6 = f7
  end
  let duty = (f6 - r6)/(r7 - r6)
  let period_ratio = (r8 - r6)*$&freq/2
  echo "taps at $level V: duty $&duty, period ratio $&period_ratio"
  if abs(period_ratio - 1) > 0.01
    echo "duty: vco's period is not the taps'"
    quit 1
  end
  if abs(duty - 0.5) > duty_err
    let duty_err = abs(duty - 0.5)
  end
  destroy all
end
echo "duty_err = $&duty_err"
.endc
.end
