* Sensing core

.subckt wts_core VDDA VSSA VDDD VSSD pd th vco_en vco
* Controls to VDDA
xlshift VDDA VSSA VDDD VSSD pd th vco_en pd_a pdb_a th_a run_a wts_lshift
* Sampled stack
xsense VDDA VSSA pdb_a th_a vs wts_sense
* Ring bias from vs
xbias VDDA VSSA pd_a pdb_a vs pbias nbias vref g g wts_vcobias
* Current-starved ring
xvco VDDA VSSA run_a pd_a pdb_a nbias vref tap tapb wts_vco
* Output stage on VDDD
xvcoout VDDD VSSD tap tapb vco wts_vcoout
* Wire loads, estimated until drawn
cw_vs vs VSSA 1.5f
cw_nbias nbias VSSA 4f
cw_vref vref VSSA 4f
cw_pd pd_a VSSA 6f
cw_pdb pdb_a VSSA 6f
cw_th th_a VSSA 6f
cw_run run_a VSSA 6f
cw_vco vco VSSD 4f
.ends wts_core
