// Conversion sequencer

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

  // Cycle timer width
  localparam int CYC_MAX = (WINDOW_CYC > HOLDOFF_CYC ? WINDOW_CYC : HOLDOFF_CYC) > WAKE_CYC ?
                           (WINDOW_CYC > HOLDOFF_CYC ? WINDOW_CYC : HOLDOFF_CYC) : WAKE_CYC;
  localparam int CW = $clog2(CYC_MAX + STOP_TIMEOUT_CYC + RETRACK_CYC + LOAD_HOLD_CYC + 1);

  state_t          st, nxt;
  logic [CW-1:0]   cyc;       // cycles spent in st, 0 at the entry edge
  logic            pd_n_q;    // pd stored inverted so that reset (0) means pd=1
  logic            th_q, vco_en_q, win_q, run_q;
  logic            ack_seen;  // ack was high in this conversion
  logic            ack_ok, timeout;

  // Stop handshake and timeout
  assign ack_ok   = ack_seen & ~ack;
  assign timeout  = (cyc == CW'(STOP_TIMEOUT_CYC - 1));
  assign load     = (st == S_STOP) & (ack_ok | timeout);
  assign load_err = ~ack_ok;
  assign release_pd = (st == S_PD) & en_s;

  // Next state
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
      S_END:   if (cyc == CW'(LOAD_HOLD_CYC - 1))    nxt = state_t'(en_s ? S_TRACK : S_PD);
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
