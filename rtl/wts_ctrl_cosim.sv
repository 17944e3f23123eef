// d_cosim wrapper of wts_ctrl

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

  // Send pd inverted, because d_cosim starts every output at 0 and the core must start powered down.
  assign dout = {~pd, th, vco_en, valid, ovf, err, result};
endmodule
