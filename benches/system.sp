* system: whole circuit with the logic in d_cosim
.include ../spice/wts_core.spice
.include ../spice/westhermsense.spice
.param vdd = 1.8
.param vddd = 1.8

* logic from make cosim; 300 ps stands for a sky130_fd_sc_hd flop's clock-to-output at tt
.model wts_logic d_cosim(simulation="$ROOT/build/cosim/wts_ctrl_cosim.so" delay=300p)
VA vdda 0 {vdd}
VD vddd 0 {vddd}

* 20 MHz clock, reset release, en held for three conversions
Vclk clk 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
Vrst rst_n 0 pwl(0 0 120n 0 120.1n {vddd})
Ven en 0 pwl(0 0 310n 0 310.1n {vddd} 12u {vddd} 12.0001u 0)
xdut vdda 0 vddd 0 clk rst_n en valid ovf err r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 pd th vco_en vco
+ westhermsense

* VDDA current in uA, into the core
Bia ia 0 v = -i(VA)*1e6
Ria ia 0 1meg

.control
save v(clk) v(en) v(pd) v(th) v(vco) v(vdda) v(ia) v(valid) v(err) v(ovf) v(xdut.xcore.vs)
+ v(xdut.xcore.g) v(xdut.xcore.xbias.x)
+ v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
* End after the third load and pd's return: th falls at 15.35 us with a running ring and at
* 15.70 us at the latest after a stop timeout, and the ring is stopped from then on.
tran 50p 15.9u 0 50p
write system v(clk) v(en) v(pd) v(th) v(vco) v(vdda) v(ia) v(valid) v(err) v(ovf) v(xdut.xcore.vs)
+ v(xdut.xcore.g) v(xdut.xcore.xbias.x)
+ v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
.endc
.end
