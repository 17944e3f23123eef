// Ring edge chain

module wts_edge_chain (
    input  logic        ring,   // counted on its rising edges
    input  logic        run,    // 0: clear (asynchronous), from a clk-domain flop
    input  logic        win,    // window gate from a clk-domain flop
    output logic        gate,   // window seen in the ring's domain
    output logic [11:0] count   // counted edges, saturating at 2049
);

  logic        lsb;
  logic        lsb_n;
  logic [10:0] hi;
  logic        sat;

  // Window into the ring's domain
  wts_sync u_win_sync (.clk(ring), .rst_n(run), .d(win), .q(gate));

  // Saturate at 2049
  // The other chain then holds at least 2048, so the sum has reached 4095. A single upper bit
  // keeps the decode short, and lsb masks it at the first edge after hi moves.
  assign sat = lsb & hi[10];

  // Toggle stage
  always_ff @(posedge ring or negedge run) begin
    if (!run)             lsb <= 1'b0;
    else if (gate & ~sat) lsb <= ~lsb;
  end

  // Half-rate clock
  // The inverter is kept as a cell of its own, so that the half-rate clock can be defined on its
  // output. The clock tree builder fails on a generated clock at the toggle stage's own output.
  wts_clkinv u_hi_clk (.a(lsb), .y(lsb_n));

  // Half-rate counter
  // hi settles between two falls of lsb, so it has two ring periods for its carry.
  always_ff @(posedge lsb_n or negedge run) begin
    if (!run) hi <= '0;
    else      hi <= hi + 11'd1;
  end

  assign count = {hi, lsb};
endmodule

// Kept clock inverter

// Yosys folds an inverter ahead of a clock pin into the flop's edge, whatever the net's keep
// attribute, so the inverter is a module of its own that synthesis does not flatten. It belongs to
// the chain and stays in its file.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module wts_clkinv (
    input  logic a,
    output logic y
);
  assign y = ~a;
endmodule
/* verilator lint_on DECLFILENAME */
