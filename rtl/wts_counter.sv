// VCO edge counter

module wts_counter (
    input  logic        vco,         // ring output, up to 400 MHz, runs only while vco_en=1
    input  logic        run,         // 0: clear (asynchronous), from a clk-domain flop
    input  logic        win,         // window gate from a clk-domain flop
    output logic        gate,        // either chain counting; stop acknowledge source
    output logic [11:0] count_rise,  // rising edges of vco in the window
    output logic [11:0] count_fall   // falling edges of vco in the window
);
  logic gate_rise, gate_fall;

  // Rising edges
  wts_edge_chain u_rise (
      .ring(vco), .run(run), .win(win), .gate(gate_rise), .count(count_rise)
  );

  // Falling edges
  // Synthesis folds the inversion into the chain's flops, which then take the falls of vco.
  wts_edge_chain u_fall (
      .ring(~vco), .run(run), .win(win), .gate(gate_fall), .count(count_fall)
  );

  // Acknowledge once both chains have stopped
  // Each gate falls once at the close and neither rises again before the next clear, so the OR
  // falls once, after the later chain has frozen.
  assign gate = gate_rise | gate_fall;
endmodule
