* sense: wts_sense alone (findings F1, F2, F8, F10). Controls at VDDA levels, as wts_lshift gives.
* Run 1, at the corner's temperature: wake 0.4 us, then hold: vs at th rise (F2, F10) and, at the
*   window's close, MP3's off current against the stack's (F8).
* Run 2, same temperature: 10 us of tracking, for the settled tracked value (F2, F10).
* Runs 3-8: vs at the window's close at -40, 27 and 125 degC for the kept wiring (xdut: four in
*   series, gates on vs) and for the other (four separately diode-connected devices, F1).
* The device currents are probed by the schematic's instance names (xmp3, xmn4 of wts_sense):
* this bench reads the schematic until the drawn cell keeps those names.
* benches/sense_post.py reads the waveforms and prints the figures.
.include wts_timing.spice
.param vdd = 1.8
.param t0 = 0.2u
.param tedge = 1n
.param twake = {wake_cyc*tclk}
.param tclose = {t0 + twake + (holdoff_cyc + window_cyc)*tclk}
.param tlong = 10u
.csparam tclose = {tclose}
.csparam tstop = {tclose + 0.05u}
.csparam tstop_long = {t0 + tlong + 0.05u}
VA vdda 0 {vdd}
Vpdb pdb 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd})
Vth th 0 pwl(0 0 {t0 + twake} 0 {t0 + twake + tedge} {vdd})
Vthl thl 0 pwl(0 0 {t0 + tlong} 0 {t0 + tlong + tedge} {vdd})
* the kept wiring
xdut vdda 0 pdb th vs wts_sense
* the same cell tracking for 10 us before it holds
xlong vdda 0 pdb thl vsl wts_sense
* the other wiring, for F1 only: wts_sense's devices with the four stack devices each diode-connected
xsep vdda 0 pdb th vsep sense_separate
* load of the vcobias input gate and the wire on vs (as in wts_core)
Cvs vs 0 3f
Cvsl vsl 0 3f
Cvsep vsep 0 3f
.subckt sense_separate VDDA VSSA pdb th vs
xmn1 va1 pdb VSSA VSSA sky130_fd_pr__nfet_01v8 L=20 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 va1 va1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 it va1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 vs th it VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 vs vs s1 VSSA sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5 s1 s1 s2 VSSA sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6 s2 s2 s3 VSSA sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7 s3 s3 sf VSSA sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8 sf pdb VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.control
save all @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmn4.msky130_fd_pr__nfet_01v8[id]
tran 50p $&tstop 0 1n
write sense_here v(vs) v(th) v(vsep) @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmn4.msky130_fd_pr__nfet_01v8[id]
destroy all
tran 1n $&tstop_long 0 10n
write sense_long v(vsl) v(thl)
destroy all
foreach tc -40 27 125
  option temp = $tc
  tran 1n $&tstop 0 10n
  write sense_t$tc v(vs) v(th) v(vsep)
  destroy all
end
.endc
.end
