* d_cosim smoke test of wts_ctrl

.param vdd = 1.8

* --- stimulus (analog, VDDD levels) ---
vclk  clk_a 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vvco  vco_a 0 pulse(0 {vdd} 1.3n 50p 50p 2.45n 5n)
vrst  rst_a 0 pwl(0 0 120n 0 120.1n {vdd})
ven   en_a  0 pwl(0 0 310n 0 310.1n {vdd} 3u {vdd} 3.0001u 0)

* --- analog to digital: ideal threshold at VDDD/2; 10 ps so the bridge adds no delay of note
abridge_in [clk_a rst_a en_a vco_a] [clk rst_n en vco] adc_vddd
.model adc_vddd adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* --- the logic: one input vector, one output vector (bit order in rtl/wts_ctrl_cosim.sv);
* delay 300 ps stands for a flop's clock-to-output in sky130_fd_sc_hd at tt
adut [clk rst_n en vco]
+    [~pd th vco_en valid ovf err r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] wts_logic
.model wts_logic d_cosim(simulation="build/cosim/wts_ctrl_cosim.so" delay=300p)

* --- digital to analog: VDDD swing, 100 ps edges
abridge_out [pd th vco_en valid ovf err r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+    [pd_a th_a vco_en_a valid_a ovf_a err_a
+     r11_a r10_a r9_a r8_a r7_a r6_a r5_a r4_a r3_a r2_a r1_a r0_a] dac_vddd
.model dac_vddd dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.control
set num_threads=1
save en_a pd_a th_a vco_en_a valid_a ovf_a err_a r11_a r10_a r9_a r8_a r7_a r6_a r5_a r4_a r3_a r2_a r1_a r0_a
tran 0.1n 7u
* Values at the last time point (7 us: first conversion loaded, core powered down again).
let last = length(time) - 1
let res = (v(r11_a)[last] gt 0.9)*2048 + (v(r10_a)[last] gt 0.9)*1024 + (v(r9_a)[last] gt 0.9)*512
let res = res + (v(r8_a)[last] gt 0.9)*256 + (v(r7_a)[last] gt 0.9)*128 + (v(r6_a)[last] gt 0.9)*64
let res = res + (v(r5_a)[last] gt 0.9)*32 + (v(r4_a)[last] gt 0.9)*16 + (v(r3_a)[last] gt 0.9)*8
let res = res + (v(r2_a)[last] gt 0.9)*4 + (v(r1_a)[last] gt 0.9)*2 + (v(r0_a)[last] gt 0.9)*1
let valid_end = v(valid_a)[last] gt 0.9
let ovf_end = v(ovf_a)[last] gt 0.9
let err_end = v(err_a)[last] gt 0.9
let pd_end = v(pd_a)[last] gt 0.9
* pd must be 1 from the operating point on: the wrapper sends pd inverted and the A-device
* inverts it back (~pd), so d_cosim's initial ZERO outputs mean pd=1 before the first evaluation.
let pd_t0 = v(pd_a)[0]
meas tran pd_early find v(pd_a) at=50n
meas tran t_en when v(en_a)=0.9 rise=1
meas tran t_pd_fall when v(pd_a)=0.9 fall=1
meas tran t_valid when v(valid_a)=0.9 rise=1
meas tran t_th_fall when v(th_a)=0.9 fall=1
meas tran t_pd_rise when v(pd_a)=0.9 rise=1
let first_result_us = (t_valid - t_en)*1e6
let wake_cycles = (t_th_fall - t_pd_fall)/50n
echo "result = $&res"
echo "expected = 1400"
echo "valid = $&valid_end"
echo "ovf = $&ovf_end"
echo "err = $&err_end"
echo "pd_end = $&pd_end"
echo "pd_early = $&pd_early"
echo "pd_t0 = $&pd_t0"
echo "first_result_us = $&first_result_us"
echo "pd_fall_to_th_fall_cycles = $&wake_cycles"
quit
.endc
.end
