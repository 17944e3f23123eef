* wts_core: the sensing core of westhermsense (level above the leaves; hand-written SPICE).
* Ports (architecture, 'Block diagram'): VDDA VSSA VDDD VSSD pd th vco_en vco
*   pd, th, vco_en at VDDD levels from the control logic; vco at VDDA swing back to it.
* The leaves are xschem schematics (xschem/), netlisted into build/xschem/ by `make netlist`.
* Wire-load capacitors are first-cut estimates for a core about 40 um x 60 um (about 0.1 fF/um
* of metal 1-2 plus the far ends' vias); each comes out once the core is drawn and extracted.
.subckt wts_core VDDA VSSA VDDD VSSD pd th vco_en vco
* control from VDDD to VDDA; pd wins when VDDD is low (F7)
xlshift VDDA VSSA VDDD VSSD pd th vco_en pd_a pdb_a th_a run_a wts_lshift
* sampled sub-threshold stack: vs is touched only by MP3, the stack and the vcobias input (rule 1)
xsense VDDA VSSA pdb_a th_a vs wts_sense
* vs to ring biases and the ring's rail reference
xbias VDDA VSSA pd_a pdb_a vs pbias nbias vref wts_vcobias
* current-starved ring on a rail that VDDA does not move
xvco VDDA VSSA run_a pdb_a nbias vref tap tapb wts_vco
* ring taps to VDDD swing
xvcoout VDDD VSSD tap tapb vco wts_vcoout
* wire loads (estimates)
* vs: short, shielded run from the stack to the vcobias input gate, about 15 um
cw_vs vs VSSA 1.5f
* bias lines from wts_vcobias to wts_vco, about 40 um each
cw_nbias nbias VSSA 4f
cw_vref vref VSSA 4f
* control lines from the level shifter across the core, about 60 um each
cw_pd pd_a VSSA 6f
cw_pdb pdb_a VSSA 6f
cw_th th_a VSSA 6f
cw_run run_a VSSA 6f
* ring output to the macro's edge, about 40 um
cw_vco vco VSSA 4f
.ends wts_core
