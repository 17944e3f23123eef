// westhermsense: wts_ctrl for ngspice's d_cosim through Verilator (ngspice vlnggen).
// vlnggen reorders a module's ports, so this wrapper has exactly one input vector and one
// output vector. d_cosim maps the FIRST node of an A-device bracket to the MOST significant
// bit of the vector (vlnggen's verilator_shim.cpp: bit index msb-i for list position i).
//
//   din[3:0]   list order in the deck:  [ clk rst_n en vco ]
//     din[3] clk     din[2] rst_n     din[1] en     din[0] vco
//
//   dout[17:0] list order in the deck (note the ~ on the first node):
//     [ ~pd th vco_en valid ovf err r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 ]
//     dout[17] pd INVERTED (pd_n)    dout[16] th    dout[15] vco_en    dout[14] valid
//     dout[13] ovf   dout[12] err   dout[11:0] result[11:0] (r11 is the MSB)
//
// Why pd leaves inverted: d_cosim sets every output to ZERO at initialisation, and the library
// reports a bit only when it differs from its last report, which first happens at the first input
// event. Sending pd_n and inverting it in the A-device (~pd) makes pd=1 in the operating point
// and from t=0, so the core starts powered down. Every flop of wts_ctrl also resets to 0 and the
// zero state is the reset state, so the Verilated model (zero-initialised) agrees with that.
module wts_ctrl_cosim (
    input  logic [3:0]  din,
    output logic [17:0] dout
);
  logic        pd, th, vco_en, valid, ovf, err;
  logic [11:0] result;

  wts_ctrl u_ctrl (
      .clk(din[3]), .rst_n(din[2]), .en(din[1]), .vco(din[0]),
      .pd(pd), .th(th), .vco_en(vco_en), .result(result),
      .valid(valid), .ovf(ovf), .err(err)
  );

  assign dout = {~pd, th, vco_en, valid, ovf, err, result};
endmodule
