// Level synchroniser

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
