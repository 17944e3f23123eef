// westhermsense: conversion sequencer (clk domain, 20 MHz).
// States and the edges they start at (edge 0 = pd falls; see wts_timing.svh):
//   PD     pd=1, th=0, vco_en=0, counter cleared            until en_s is seen high
//   WAKE   pd=0, th=0 (track), vco_en=0, counter cleared     WAKE_CYC cycles
//   TRACK  as WAKE, between back-to-back conversions         RETRACK_CYC cycles, or until
//                                                            en_s is seen low: then PD
//   HOLD   th=1, vco_en=1, counter released, window shut     HOLDOFF_CYC cycles
//   WIN    window open                                       WINDOW_CYC cycles
//   STOP   window shut; wait for the acknowledge to fall     up to STOP_TIMEOUT_CYC cycles
//   END    result loaded; th and vco_en still high           LOAD_HOLD_CYC cycles
// Stop handshake (rule 5, F4): `ack` is the counter's gate synchronised back into clk. It must
// have been seen high in this conversion (ack_seen) and then low: the counter is frozen, and
// `load` pulses so the result register takes the count at that edge. No acknowledge within
// STOP_TIMEOUT_CYC cycles (ring stalled before or inside the window) loads anyway with err.
// en decides at two points: at the end of END (en_s high: re-track, low: power down) and at
// every re-track cycle (en_s low: power down). A host that drops en when it sees valid is seen
// low by the sequencer SYNC_STAGES edges later, inside the re-track, so no extra conversion
// runs; a conversion, once th has risen, always runs to its load.
// Outputs are flops set from the next state, so pd, th and vco_en change on clk rising edges
// only. Every flop resets to 0 and pd is stored inverted (pd_n_q): a zero-initialised model (the
// d_cosim library at t=0) starts in the reset state with pd=1.
module wts_seq (
    input  logic clk,
    input  logic rst_n,     // asynchronous reset, active low
    input  logic en_s,      // en after its synchroniser
    input  logic ack,       // counter gate synchronised into clk (1: counting)
    output logic pd,        // power-down to the core
    output logic th,        // 0 track, 1 hold
    output logic vco_en,    // ring runs
    output logic win,       // counting window, to the counter's synchroniser
    output logic cnt_run,   // 0 clears the counter asynchronously
    output logic release_pd,// one-cycle: this edge leaves power-down (clears stored valid)
    output logic load,      // one-cycle: the result register loads at this edge
    output logic load_err   // with load: no acknowledge (timeout)
);
  import wts_timing_pkg::*;

  typedef enum logic [2:0] {
    S_PD    = 3'd0,  // 0 is the reset state
    S_WAKE  = 3'd1,
    S_TRACK = 3'd2,
    S_HOLD  = 3'd3,
    S_WIN   = 3'd4,
    S_STOP  = 3'd5,
    S_END   = 3'd6
  } state_t;

  // Cycle timer width: enough for the longest timed state.
  localparam int CYC_MAX = (WINDOW_CYC > HOLDOFF_CYC ? WINDOW_CYC : HOLDOFF_CYC) > WAKE_CYC ?
                           (WINDOW_CYC > HOLDOFF_CYC ? WINDOW_CYC : HOLDOFF_CYC) : WAKE_CYC;
  localparam int CW = $clog2(CYC_MAX + STOP_TIMEOUT_CYC + RETRACK_CYC + LOAD_HOLD_CYC + 1);

  state_t          st, nxt;
  logic [CW-1:0]   cyc;       // cycles spent in st, 0 at the entry edge
  logic            pd_n_q;    // pd stored inverted so that reset (0) means pd=1
  logic            th_q, vco_en_q, win_q, run_q;
  logic            ack_seen;  // ack was high in this conversion
  logic            ack_ok, timeout;

  // Decode the timed states' last cycle: a state entered at edge E with N cycles is left at
  // edge E+N, when cyc (counted since E) is N-1.
  assign ack_ok   = ack_seen & ~ack;
  assign timeout  = (cyc == CW'(STOP_TIMEOUT_CYC - 1));
  assign load     = (st == S_STOP) & (ack_ok | timeout);
  assign load_err = ~ack_ok;
  assign release_pd = (st == S_PD) & en_s;

  always_comb begin
    nxt = st;
    unique case (st)
      S_PD:    if (en_s)                             nxt = S_WAKE;
      S_WAKE:  if (cyc == CW'(WAKE_CYC - 1))         nxt = S_HOLD;
      S_TRACK: if (!en_s)                            nxt = S_PD;
               else if (cyc == CW'(RETRACK_CYC - 1)) nxt = S_HOLD;
      S_HOLD:  if (cyc == CW'(HOLDOFF_CYC - 1))      nxt = S_WIN;
      S_WIN:   if (cyc == CW'(WINDOW_CYC - 1))       nxt = S_STOP;
      S_STOP:  if (load)                             nxt = S_END;
      S_END:   if (cyc == CW'(LOAD_HOLD_CYC - 1))    nxt = en_s ? S_TRACK : S_PD;
      default:                                       nxt = S_PD;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st       <= S_PD;
      cyc      <= '0;
      pd_n_q   <= 1'b0;
      th_q     <= 1'b0;
      vco_en_q <= 1'b0;
      win_q    <= 1'b0;
      run_q    <= 1'b0;
      ack_seen <= 1'b0;
    end else begin
      st       <= nxt;
      cyc      <= (nxt != st || st == S_PD) ? '0 : cyc + CW'(1);
      pd_n_q   <= (nxt != S_PD);
      th_q     <= (nxt == S_HOLD) | (nxt == S_WIN) | (nxt == S_STOP) | (nxt == S_END);
      vco_en_q <= (nxt == S_HOLD) | (nxt == S_WIN) | (nxt == S_STOP) | (nxt == S_END);
      win_q    <= (nxt == S_WIN);
      // The counter is released with vco_en and cleared again when vco_en falls, after the load.
      run_q    <= (nxt == S_HOLD) | (nxt == S_WIN) | (nxt == S_STOP) | (nxt == S_END);
      if (st == S_HOLD) ack_seen <= 1'b0;
      else if (ack)     ack_seen <= 1'b1;
    end
  end

  assign pd      = ~pd_n_q;
  assign th      = th_q;
  assign vco_en  = vco_en_q;
  assign win     = win_q;
  assign cnt_run = run_q;
endmodule
