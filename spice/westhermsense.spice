* westherm sense: the macro's top level (hand-written SPICE): wts_core and the control logic's ports.
* The logic (rtl/, wts_ctrl) is not in this file: a whole-circuit bench co-simulates it through
* d_cosim (XSPICE, Verilator) as the A-device below, whose model `wts_logic` the bench defines with
* the path of the library that `make cosim` builds. The bridges turn VDDD-level analog nodes into
* the logic's digital inputs and its outputs back into VDDD-level nodes.
* Port order: VDDA VSSA VDDD VSSD clk rst_n en valid ovf err r11 ... r0 (result, MSB first), and
* the core's control nets pd th vco_en vco brought out for probing.
.subckt westhermsense VDDA VSSA VDDD VSSD clk rst_n en valid ovf err
+ r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 pd th vco_en vco
xcore VDDA VSSA VDDD VSSD pd th vco_en vco wts_core
abridge_in [clk rst_n en] [clk_d rst_n_d en_d] wts_adc_vddd
abridge_vco [vco] [vco_d] wts_adc_vddd
adut [clk_d rst_n_d en_d vco_d]
+    [~pd_d th_d vco_en_d valid_d ovf_d err_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+    wts_logic
abridge_out [pd_d th_d vco_en_d valid_d ovf_d err_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+    [pd th vco_en valid ovf err r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] wts_dac_vddd
.ends westhermsense
* Bridges: thresholds at half the supply, 10 ps so that they add no delay of note; the logic's own
* clock-to-output delay is the d_cosim model's (set by the bench); outputs with 100 ps edges.
.model wts_adc_vddd adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model wts_dac_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
