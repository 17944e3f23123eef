* Reads the generated timing include (wts_timing.spice beside this deck) and
* prints each parameter as a node voltage.
.include wts_timing.spice
Vclk clk_period_ps 0 {clk_period_ps}
Vwake wake_cyc 0 {wake_cyc}
Vretrack retrack_cyc 0 {retrack_cyc}
Vholdoff holdoff_cyc 0 {holdoff_cyc}
Vwindow window_cyc 0 {window_cyc}
Vtimeout stop_timeout_cyc 0 {stop_timeout_cyc}
Vtclk tclk_ns 0 {tclk*1e9}
.control
set num_threads=1
op
print v(clk_period_ps) v(wake_cyc) v(retrack_cyc) v(holdoff_cyc) v(window_cyc) v(stop_timeout_cyc) v(tclk_ns)
.endc
.end
