sense bench: wts_sense alone
.include wts_timing.spice
.param vdd = 1.8
.param t0 = 0.2u
.param tedge = 100p
.param twake = {wake_cyc*tclk}
.param tclose = {t0 + twake + (holdoff_cyc + window_cyc)*tclk}
.param tlong = 10u
.csparam tclose = {tclose}
.csparam tstop = {tclose + 0.05u}
.csparam tstop_long = {t0 + tlong + 0.05u}
VA vdda 0 {vdd}

* controls at VDDA levels, each through about 2 kohm of the kit's poly
.subckt drive in out
xr in out 0 sky130_fd_pr__res_high_po w=0.35 l=2
.ends
Vpdb pdb_src 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd})
Vth th_src 0 pwl(0 0 {t0 + twake} 0 {t0 + twake + tedge} {vdd})
Vthl thl_src 0 pwl(0 0 {t0 + tlong} 0 {t0 + tlong + tedge} {vdd})
xd1 pdb_src pdb drive
xd2 th_src th drive
xd3 pdb_src pdbl drive
xd4 thl_src thl drive
xd5 pdb_src pdbs drive
xd6 th_src ths drive
xd7 vdda pdbh drive
xd8 vdda thh drive

* the kept wiring, converting
xdut vdda 0 pdb th vs wts_sense
* the same cell tracking for 10 us before it holds
xlong vdda 0 pdbl thl vsl wts_sense
* the other wiring (finding F1): wts_sense's devices, each stack device diode-connected
xsep vdda 0 pdbs ths vsep sense_separate
* held at the close and at 0 V, switch off, for the stray current
xhc vdda 0 pdbh thh vsc wts_sense
xh0 vdda 0 pdbh thh vs0 wts_sense
Vhc vsc 0 0
Vh0 vs0 0 0

* vcobias input pair's gate and the wire on vs, as in wts_core
* The pair's gate loads vs with 81-90 fF in closed loop (AC admittance of wts_vcobias at 0.35-0.55 V,
* three corners), so 85 fF stands for it and 1.5 fF for the wire.
Cvs vs 0 86.5f
Cvsl vsl 0 86.5f
Cvsep vsep 0 86.5f

.subckt sense_separate VDDA VSSA pdb th vs
xmn1 va1 pdb VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 va1 va1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 it va1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2b it va1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2c it va1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2d it va1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 vs th it VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 vs vs s1 VSSA sky130_fd_pr__nfet_01v8 L=8 W=4 nf=2 ad=0.92 as=0.92 pd=4.92 ps=4.92
xmn5 s1 s1 s2 VSSA sky130_fd_pr__nfet_01v8 L=8 W=4 nf=2 ad=0.92 as=0.92 pd=4.92 ps=4.92
xmn6 s2 s2 s3 VSSA sky130_fd_pr__nfet_01v8 L=8 W=4 nf=2 ad=0.92 as=0.92 pd=4.92 ps=4.92
xmn7 s3 s3 sf VSSA sky130_fd_pr__nfet_01v8 L=8 W=4 nf=2 ad=0.92 as=0.92 pd=4.92 ps=4.92
xmn8 sf pdb VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmim vs VSSA sky130_fd_pr__cap_mim_m3_1 W=6.3 L=6.3
.ends

.control
set num_threads=1
save v(vs) v(th) v(vsep)
tran 10p $&tstop 0 1n
write sense_here v(vs) v(th) v(vsep)

* hold a copy at the close's vs, another at 0 V
meas tran vs_at_close find v(vs) at=$&tclose
if vs_at_close < 0.01
  echo "sense: no vs at the close"
  quit 1
end
let vheld = vs_at_close
alter vhc dc = $&vheld
save v(vsc) vhc#branch vh0#branch
op
write sense_hold v(vsc) vhc#branch vh0#branch
destroy all

save v(vsl) v(thl)
tran 1n $&tstop_long 0 10n
write sense_long v(vsl) v(thl)
destroy all

foreach tc -40 27 125
  option temp = $tc
  save v(vs) v(th) v(vsep)
  tran 1n $&tstop 0 10n
  write sense_t$tc v(vs) v(th) v(vsep)
  destroy all
end
.endc
.end
