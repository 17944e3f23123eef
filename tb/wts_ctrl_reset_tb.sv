// Reset test of wts_ctrl

`timescale 1ps / 1ps
module wts_ctrl_reset_tb;
  import wts_timing_pkg::*;

  localparam int UNKNOWN_PS   = 1_000_000;  // inputs left unknown at the start
  localparam int RESET_CYC    = 4;          // clk cycles with rst_n low
  localparam int IDLE_CYC     = 16;         // clk cycles after the release, en low
  localparam int VCO_HALF_PS  = 1_250;      // 400 MHz ring, the fastest it runs
  localparam int OUTPUT_BITS  = 18;

  logic        clk, rst_n, en, vco;
  logic        pd, th, vco_en, valid, ovf, err;
  logic [11:0] result;

  wts_ctrl dut (.*);

  // Clock and ring, started by the reset phase
  bit clk_on = 1'b0, vco_on = 1'b0;

  initial begin : clock
    wait (clk_on);
    forever begin
      clk = 1'b0;
      #(CLK_PERIOD_PS / 2);
      clk = 1'b1;
      #(CLK_PERIOD_PS / 2);
    end
  end

  initial begin : ring
    wait (vco_on);
    while (vco_on) begin
      vco = 1'b1;
      #(VCO_HALF_PS);
      vco = 1'b0;
      #(VCO_HALF_PS);
    end
  end

  // Output bits with their names
  function automatic logic [OUTPUT_BITS-1:0] output_bits();
    return {pd, th, vco_en, result, valid, ovf, err};
  endfunction

  function automatic string bit_name(int index);
    if (index == 17) return "pd";
    if (index == 16) return "th";
    if (index == 15) return "vco_en";
    if (index >= 3) return $sformatf("result[%0d]", index - 3);
    if (index == 2) return "valid";
    if (index == 1) return "ovf";
    return "err";
  endfunction

  // Count and list the unknown bits
  function automatic int count_unknown(string phase);
    logic [OUTPUT_BITS-1:0] bits;
    int n;
    string names;
    bits  = output_bits();
    n     = 0;
    names = "";
    for (int i = OUTPUT_BITS - 1; i >= 0; i--) begin
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
        n++;
        names = {names, " ", bit_name(i), "=", (bits[i] === 1'bz) ? "z" : "x"};
      end
    end
    if (n == OUTPUT_BITS) names = "";
    $display("reset: %s: %0d of %0d output bits unknown%s", phase, n, OUTPUT_BITS, names);
    return n;
  endfunction

  int unknown;

  initial begin
    // Every input unknown
    clk   = 1'bx;
    rst_n = 1'bx;
    en    = 1'bx;
    vco   = 1'bx;
    #(UNKNOWN_PS);
    void'(count_unknown("inputs unknown"));

    // Reset with clk and the ring toggling, en defined
    rst_n  = 1'b0;
    en     = 1'b0;
    clk_on = 1'b1;
    vco_on = 1'b1;
    $display("reset: rst_n low at %0t ps, clk %0d ps, vco %0d ps, en 0", $time, CLK_PERIOD_PS,
             2 * VCO_HALF_PS);
    repeat (RESET_CYC) @(posedge clk);
    #(CLK_PERIOD_PS / 4);
    void'(count_unknown("in reset"));

    // Release between clk edges, host idle
    rst_n  = 1'b1;
    vco_on = 1'b0;
    $display("reset: rst_n released at %0t ps, en 0, ring left to stop at 0", $time);
    repeat (IDLE_CYC) @(posedge clk);
    #(CLK_PERIOD_PS / 4);
    unknown = count_unknown($sformatf("%0d clk cycles after the release, en low", IDLE_CYC));

    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

  // Stop a hung run without a figure
  initial begin : watchdog
    #(UNKNOWN_PS + (RESET_CYC + IDLE_CYC + 4) * CLK_PERIOD_PS);
    $fatal(1, "reset: the test did not finish");
  end
endmodule
