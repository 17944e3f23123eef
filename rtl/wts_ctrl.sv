// Sensor control logic

module wts_ctrl (
    input  logic        clk,     // 20 MHz chip clock
    input  logic        rst_n,   // asynchronous reset, active low: core powered down
    input  logic        en,      // host level: rising wakes and converts, held repeats
    input  logic        vco,     // ring output, full swing
    output logic        pd,      // to the core: 1 cuts every branch
    output logic        th,      // to the core: 0 track, 1 hold
    output logic        vco_en,  // to the core: ring runs
    output logic [11:0] result,  // count of the last conversion
    output logic        valid,   // result belongs to this power-up
    output logic        ovf,     // counter saturated at 4095
    output logic        err      // no stop acknowledge: ring stalled
);
  logic        en_s, ack, gate, win, cnt_run, release_pd, load, load_err;
  logic [11:0] count_rise, count_fall;

  wts_sync u_en_sync (.clk(clk), .rst_n(rst_n), .d(en), .q(en_s));

  wts_seq u_seq (
      .clk(clk), .rst_n(rst_n), .en_s(en_s), .ack(ack),
      .pd(pd), .th(th), .vco_en(vco_en), .win(win), .cnt_run(cnt_run),
      .release_pd(release_pd), .load(load), .load_err(load_err)
  );

  wts_counter u_cnt (
      .vco(vco), .run(cnt_run), .win(win), .gate(gate),
      .count_rise(count_rise), .count_fall(count_fall)
  );

  wts_sync u_ack_sync (.clk(clk), .rst_n(rst_n), .d(gate), .q(ack));

  wts_result u_res (
      .clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .release_pd(release_pd),
      .load(load), .load_err(load_err),
      .count_rise(count_rise), .count_fall(count_fall),
      .result(result), .valid(valid), .ovf(ovf), .err(err)
  );
endmodule
