* The cells of the bench
* wts_sense, extracted by Magic
.subckt wts_sense VDDA VSSA pdb th vs
.ends
* wts_vco
.subckt wts_vco VDDA VSSA run pd pdb nbias vref tap tapb
.ends
