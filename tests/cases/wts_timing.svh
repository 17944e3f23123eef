// Timing constants of a conversion: a test case of the file format that
// rtl/wts_timing.svh follows (the numbers are those of architecture.md).

localparam int CLK_PERIOD_PS = 50_000;  // chip clock, 20 MHz
localparam int WAKE_CYC = 8;            // wake: pd=0, th=0 (track)
localparam int RETRACK_CYC = 4;         // back-to-back re-track
localparam int HOLDOFF_CYC = 20;        // hold-off: th=1, ring starts
localparam int WINDOW_CYC = 70;         // window: counter enabled
  localparam int STOP_TIMEOUT_CYC=10;   // stop acknowledge timeout, loads with err
localparam int LOAD_CYC = 6;
