* vsload: capacitance on vs in hold
.param vdd = 1.8
.param vddd = 1.8
VA vdda 0 {vdd}

* held and running: th and pdb at VDDA, pd low, ring stopped
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* whole load: sense cell, converter with the ring on its bias, wire
Vall vsa 0 dc 0.45 ac 1
xsense1 vdda 0 pdb pdb vsa wts_sense
xbias1 vdda 0 pd pdb vsa pbias1 nbias1 vref1 g1 g1 wts_vcobias
xvco1 vdda 0 pd pd pdb nbias1 vref1 tap1 tapb1 wts_vco
cw_vs1 vsa 0 1.5f

* converter alone: the input pair's gate
Vcnv vsc 0 dc 0.45 ac 1
xbias2 vdda 0 pd pdb vsc pbias2 nbias2 vref2 g2 g2 wts_vcobias
xvco2 vdda 0 pd pd pdb nbias2 vref2 tap2 tapb2 wts_vco

.control
set num_threads=1
set c_min = 1e9

foreach mv 350 450 550
  let vs_v = $mv/1000
  alter vall dc = $&vs_v
  alter vcnv dc = $&vs_v
  op
  let err_mv = abs(v(xbias1.x) - v(vsa))*1e3
  if err_mv > 5
    echo "vsload: loop not closed at vs = $mv mV (x - vs = $&err_mv mV)"
    quit 1
  end

  * C from the imaginary part of each source's admittance
  ac dec 1 100k 1meg
  let c_all = -imag(vall#branch)/(2*pi*real(frequency))*1e15
  let c_cnv = -imag(vcnv#branch)/(2*pi*real(frequency))*1e15
  let c_100k = c_all[0]
  let c_1meg = c_all[1]
  let c_pair = c_cnv[0]
  if c_100k <= 0 or c_1meg <= 0 or c_pair <= 0
    echo "vsload: no capacitance on vs at vs = $mv mV"
    quit 1
  end
  echo "c_vs_ff_vs$mv = $&c_100k"
  echo "c_vs_1meg_ff_vs$mv = $&c_1meg"
  echo "c_pair_ff_vs$mv = $&c_pair"
  let c_low = c_100k
  if c_1meg < c_low
    let c_low = c_1meg
  end
  if c_low < $c_min
    set c_min = "$&c_low"
  end
  destroy all
end

echo "c_vs_min_ff = $c_min"
.endc
.end
