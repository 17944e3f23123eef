// westhermsense: level synchroniser, SYNC_STAGES flops in series on the destination clock.
// Used for en into clk, the window gate into the vco domain, and the counter's gate (the stop
// acknowledge) back into clk. Only single-bit levels cross here; the 12-bit count crosses as
// quasi-static data under the stop handshake (see wts_ctrl.sv).
// Every flop resets to 0 (asynchronous, active low), so a zero-initialised model starts reset.
module wts_sync (
    input  logic clk,    // destination clock
    input  logic rst_n,  // asynchronous clear, active low
    input  logic d,      // level from another clock domain (or an input pin)
    output logic q       // d after SYNC_STAGES destination edges
);
  import wts_timing_pkg::*;

  logic [SYNC_STAGES-1:0] stage;  // stage[0] may go metastable; later stages resolve it

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stage <= '0;
    else        stage <= {stage[SYNC_STAGES-2:0], d};
  end

  assign q = stage[SYNC_STAGES-1];
endmodule
