* Timing constants of the conversion, generated from rtl/wts_timing.svh by
*   python3 -m westhermsense.timing --spice rtl/wts_timing.svh
* Do not edit by hand: change the RTL file and run the command again.
.param clk_period_ps = 50000
.param wake_cyc = 8
.param retrack_cyc = 4
.param holdoff_cyc = 20
.param window_cyc = 70
.param stop_timeout_cyc = 10
.param load_hold_cyc = 1
.param sync_stages = 2
.param tclk = 5e-8
