// westhermsense: timing constants of a conversion, the one file read by the RTL and,
// through westhermsense/timing.py, by the ngspice benches.
// Format: one constant a line, `localparam int NAME = VALUE;  // comment`, integers only;
// nothing else but `//` comment lines and blank lines (the Python parser rejects anything else).
// Included once, by rtl/wts_timing_pkg.sv (package wts_timing_pkg); no include guard.
//
// Timeline (clk rising edges; edge 0 is the edge at which pd falls):
//   edge 0                                      pd=0, th=0, vco_en=0: wake (track)
//   edge WAKE_CYC                               th=1 and vco_en=1 together: hold-off, ring runs
//   edge WAKE_CYC+HOLDOFF_CYC                   window opens (clk-domain gate rises)
//   edge WAKE_CYC+HOLDOFF_CYC+WINDOW_CYC        window closes; stop handshake starts
//   edge L (close < L <= close+STOP_TIMEOUT_CYC) result, valid, ovf, err load on the
//                                               synchronised stop acknowledge, or at
//                                               close+STOP_TIMEOUT_CYC with err=1
//   edge L+LOAD_HOLD_CYC                        th and vco_en fall together; with en low
//                                               pd rises at the same edge (power-down)
// Back-to-back (en still high at edge L+LOAD_HOLD_CYC): pd stays 0, th and vco_en rise again
// RETRACK_CYC edges after their fall, and the window opens HOLDOFF_CYC edges after that rise.
// en seen low (after its SYNC_STAGES synchroniser) during those RETRACK_CYC cycles instead ends
// the re-track: pd rises at the next edge and th, vco_en stay 0. A host that drops en on seeing
// valid therefore gets pd=1 at about L+3, without another conversion.
// With a running ring (20 to 400 MHz) the Verilator bench (tb/wts_ctrl_tb.sv) sees L from
// close+3 to close+5 (close+5 only with a 20 MHz ring edge on a clk edge), first result at most
// edge 103; the architecture's budget is close+6 and edge 104.
// pd, th and vco_en are flop outputs that change on clk rising edges only (and at rst_n).
localparam int CLK_PERIOD_PS = 50000;  // clk period, ps (20 MHz); the benches' clock
localparam int WAKE_CYC = 8;  // cycles of wake (pd=0, th=0) before th and vco_en rise
localparam int RETRACK_CYC = 4;  // cycles of re-track (th=0, vco_en=0) between back-to-back conversions
localparam int HOLDOFF_CYC = 20;  // cycles from th and vco_en rise to the window opening
localparam int WINDOW_CYC = 70;  // cycles the counting window is open (3.5 us at 20 MHz)
localparam int STOP_TIMEOUT_CYC = 10;  // cycles after the close to wait for the stop acknowledge
localparam int LOAD_HOLD_CYC = 1;  // cycles from the load edge to the fall of th and vco_en (>= 1)
localparam int SYNC_STAGES = 2;  // flops in each synchroniser (en, window into vco, acknowledge)
