// Result register

module wts_result (
    input  logic        clk,
    input  logic        rst_n,       // asynchronous reset, active low
    input  logic        en,          // host level, unsynchronised: only gates valid
    input  logic        pd,          // sequencer's registered pd
    input  logic        release_pd,  // this edge leaves power-down
    input  logic        load,        // load the count at this edge
    input  logic        load_err,    // with load: no stop acknowledge
    input  logic [11:0] count_rise,  // from the vco domain, static when load=1 and load_err=0
    input  logic [11:0] count_fall,  // the same, from the falling edges
    output logic [11:0] result,
    output logic        valid,
    output logic        ovf,
    output logic        err
);
  logic        valid_q;
  logic [12:0] total;
  logic        full;

  // Both chains summed, saturating at 4095
  assign total = {1'b0, count_rise} + {1'b0, count_fall};
  assign full  = (total > 13'd4095);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result  <= '0;
      ovf     <= 1'b0;
      err     <= 1'b0;
      valid_q <= 1'b0;
    end else if (load) begin
      result  <= full ? 12'd4095 : total[11:0];
      ovf     <= full;
      err     <= load_err;
      valid_q <= 1'b1;
    end else if (release_pd) begin
      valid_q <= 1'b0;
    end
  end

  assign valid = valid_q & ~(en & pd);
endmodule
