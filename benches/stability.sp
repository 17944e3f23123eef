* stability: input loop of wts_vcobias, broken between ga and g
.param vdd = 1.8
.param vddd = 1.8
.param rdrive = 2k
VA vdda 0 {vdd}
VD vddd 0 {vddd}
Vvs vs 0 0.45

* controls through the logic's source impedance: running, ring held
Vpd pd_src 0 0
Vpdb pdb_src 0 {vdd}
Vrun run_src 0 0
Rpd pd_src pd {rdrive}
Rpdb pdb_src pdb {rdrive}
Rrun run_src run {rdrive}

* One copy of the loop for each injection. The probe is a 0 V source from ga to g, so the
* closed loop sets the operating point, and a current source into ga.
.subckt loop vdda vddd vs pd pdb run vac=0 iac=0
xbias vdda 0 pd pdb vs pbias nbias vref ga g wts_vcobias
Vinj g ga dc 0 ac {vac}
Iinj 0 ga dc 0 ac {iac}
xvco vdda 0 run pd pdb nbias vref tap tapb wts_vco
xvcoout vddd 0 tap tapb vco wts_vcoout
cw_nbias nbias 0 4f
cw_vref vref 0 4f
Cvco vco 0 5f
.ends
xv vdda vddd vs pd pdb run loop vac=1 iac=0
xi vdda vddd vs pd pdb run loop vac=0 iac=1

.control
set num_threads=1
set pm_min = 1e9
set ugf_at_min = 0

foreach mv 350 450 550
  let vs_v = $mv/1000
  alter vvs dc = $&vs_v
  op
  let err_mv = abs(v(xv.xbias.x) - v(vs))*1e3
  if err_mv > 5
    echo "stability: loop not closed at vs = $mv mV (x - vs = $&err_mv mV)"
    quit 1
  end
  ac dec 50 10 10g

  * Middlebrook's double injection: Tv from the voltage probe, Ti from the current probe
  let tv = -v(xv.ga)/v(xv.g)
  let ib = -i(v.xi.vinj)
  let ti = (1 - ib)/ib
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tdeg = 180/pi*cph(t)
  let f = real(frequency)
  if real(t[0]) <= 0
    echo "stability: loop gain not positive at 10 Hz, vs = $mv mV"
    quit 1
  end
  let dc_db = db(tmag[0])

  * every unity crossing, its frequency and phase interpolated in log f
  let npts = length(f)
  let k = 1
  let n_cross = 0
  let pm_vs = 1e9
  let ugf_vs = 0
  while k < npts
    let m0 = tmag[k-1]
    let m1 = tmag[k]
    if (m0 - 1)*(m1 - 1) < 0
      let s = ln(m0)/(ln(m0) - ln(m1))
      let fc = f[k-1]*exp(s*ln(f[k]/f[k-1]))
      let pc = 180 + tdeg[k-1] + s*(tdeg[k] - tdeg[k-1])
      let n_cross = n_cross + 1
      if pc < pm_vs
        let pm_vs = pc
        let ugf_vs = fc
      end
    end
    let k = k + 1
  end
  if n_cross = 0
    echo "stability: no unity-gain crossing at vs = $mv mV"
    quit 1
  end
  let ugf_vs_mhz = ugf_vs/1e6
  echo "dc_gain_db_vs$mv = $&dc_db"
  echo "phase_margin_deg_vs$mv = $&pm_vs"
  echo "ugf_mhz_vs$mv = $&ugf_vs_mhz"
  echo "crossings_vs$mv = $&n_cross"
  if pm_vs < $pm_min
    set pm_min = "$&pm_vs"
    set ugf_at_min = "$&ugf_vs_mhz"
  end
  destroy all
end

echo "phase_margin_deg = $pm_min"
echo "ugf_mhz = $ugf_at_min"
.endc
.end
