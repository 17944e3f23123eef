vcobias bench: wts_vcobias alone
.param vdd = 1.8
.param t0 = 0.2u
.param tedge = 100p
.param tstop = 3u
.csparam tstop = {tstop}
VA vdda 0 {vdd}

* vs held at the records' value
Vvs vs 0 0.43

* controls at VDDA levels, each through about 2 kohm of the kit's poly; the operating point
* takes the dc levels (running), the transient leaves power-down at t0
.subckt drive in out
xr in out 0 sky130_fd_pr__res_high_po w=0.35 l=2
.ends
Vpd pd_src 0 dc 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0)
Vpdb pdb_src 0 dc {vdd} pwl(0 0 {t0} 0 {t0 + tedge} {vdd})
xd1 pd_src pd drive
xd2 pdb_src pdb drive

xdut vdda 0 pd pdb vs pbias nbias vref g g wts_vcobias

* the ring's load: four starving units (W 2, L 8) on nbias, the rail follower's gate on vref
xs1 vdda nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 vdda nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 vdda nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 vdda nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvref vref 0 20f

.control
set num_threads=1

* start from power-down, so the operating point below is the one the cell reaches
save v(vref)
tran 1n $&tstop 0 10n
let vref_end = v(vref)[length(v(vref)) - 1]
if vref_end < 0.1
  echo "vcobias: vref did not start"
  quit 1
end
set vref_started = "$&vref_end"
destroy all

op
let vref_v = v(vref)
if abs(vref_v - $vref_started) > 0.005
  echo "vcobias: operating point" $&vref_v "V, started at" $vref_started "V"
  quit 1
end
print vref_v
.endc
.end
