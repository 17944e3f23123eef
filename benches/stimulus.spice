* Shared stimulus of the core benches: one conversion's controls at VDDD levels, timed by the
* logic's constants (wts_timing.spice, generated from rtl/wts_timing.svh; the deck includes it
* first), as the logic drives them:
* pd falls at t0 (edge 0), th and vco_en rise WAKE_CYC cycles later. The window itself is not
* driven here: the posts take it from the th edge in the waveform (window opens HOLDOFF_CYC cycles
* after th rises and stays open WINDOW_CYC cycles), as the logic does.
.param t0 = 0.2u
.param tedge = 1n
.param tth = {t0 + wake_cyc*tclk}
.param tclose = {tth + (holdoff_cyc + window_cyc)*tclk}
.param tstop = {tclose + 0.05u}
.csparam tstop = {tstop}
Vpd pd 0 pwl(0 {vddd} {t0} {vddd} {t0 + tedge} 0)
Vth th 0 pwl(0 0 {tth} 0 {tth + tedge} {vddd})
Vven vco_en 0 pwl(0 0 {tth} 0 {tth + tedge} {vddd})
