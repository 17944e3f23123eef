* westhermsense top level
.subckt westhermsense VDDA VSSA VDDD VSSD clk rst_n en valid ovf err
+ r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 pd th vco_en vco
xcore VDDA VSSA VDDD VSSD pd th vco_en vco wts_core

* logic in d_cosim; model wts_logic comes from the bench
abridge_in [clk rst_n en] [clk_d rst_n_d en_d] wts_adc_vddd
abridge_vco [vco] [vco_d] wts_adc_vddd
adut [clk_d rst_n_d en_d vco_d]
+    [~pd_d th_d vco_en_d valid_d ovf_d err_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+    wts_logic
abridge_ctl [pd_d th_d vco_en_d] [pd_cell th_cell vco_en_cell] wts_dac_vddd
abridge_out [valid_d ovf_d err_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+    [valid ovf err r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] wts_dac_vddd

* output impedance of the logic's driving cells
rcell_pd pd_cell pd 2k
rcell_th th_cell th 2k
rcell_vco_en vco_en_cell vco_en 2k
.ends westhermsense

* thresholds at half VDDD; 10 ps keeps the bridges out of the timing
.model wts_adc_vddd adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model wts_dac_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
