// Result register

module wts_result (
    input  logic        clk,
    input  logic        rst_n,       // asynchronous reset, active low
    input  logic        en,          // host level, unsynchronised: only gates valid
    input  logic        pd,          // sequencer's registered pd
    input  logic        release_pd,  // this edge leaves power-down
    input  logic        load,        // load the count at this edge
    input  logic        load_err,    // with load: no stop acknowledge
    input  logic [11:0] count,       // from the vco domain, static when load=1 and load_err=0
    output logic [11:0] result,
    output logic        valid,
    output logic        ovf,
    output logic        err
);
  logic valid_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result  <= '0;
      ovf     <= 1'b0;
      err     <= 1'b0;
      valid_q <= 1'b0;
    end else if (load) begin
      result  <= count;
      ovf     <= &count;   // the counter saturates at 4095
      err     <= load_err;
      valid_q <= 1'b1;
    end else if (release_pd) begin
      valid_q <= 1'b0;
    end
  end

  assign valid = valid_q & ~(en & pd);
endmodule
