// Conversion timing constants

localparam int CLK_PERIOD_PS = 50000;  // clk period, ps (20 MHz); the benches' clock
localparam int WAKE_CYC = 8;  // cycles of wake (pd=0, th=0) before th and vco_en rise
localparam int RETRACK_CYC = 4;  // cycles of re-track (th=0, vco_en=0) between back-to-back conversions
localparam int HOLDOFF_CYC = 20;  // cycles from th and vco_en rise to the window opening
localparam int WINDOW_CYC = 70;  // cycles the counting window is open (3.5 us at 20 MHz)
localparam int STOP_TIMEOUT_CYC = 10;  // cycles after the close to wait for the stop acknowledge
localparam int LOAD_HOLD_CYC = 1;  // cycles from the load edge to the fall of th and vco_en (>= 1)
localparam int SYNC_STAGES = 2;  // flops in each synchroniser (en, window into vco, acknowledge)
