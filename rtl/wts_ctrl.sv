// westhermsense: control logic of the temperature sensor (top of the logic).
// Sequencer (wts_seq), VCO edge counter in the vco domain (wts_counter), result register
// (wts_result), and the synchronisers of the two level inputs into clk.
// Clock domains and what crosses:
//   en (host, asynchronous)  -> clk : wts_sync, SYNC_STAGES flops
//   win (clk flop)           -> vco : wts_sync inside wts_counter
//   gate (vco flop)          -> clk : wts_sync (stop acknowledge)
//   cnt_run (clk flop)       -> vco : asynchronous clear only; released while gate=0
//   count[11:0] (vco flops)  -> clk : sampled by the result register only after the
//                                     acknowledge (quasi-static data), or flagged by err
// No combinational path runs from vco to a clk-domain flop except count into the result
// register under that handshake. Timing constants: wts_timing.svh.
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
  logic [11:0] count;

  wts_sync u_en_sync (.clk(clk), .rst_n(rst_n), .d(en), .q(en_s));

  wts_seq u_seq (
      .clk(clk), .rst_n(rst_n), .en_s(en_s), .ack(ack),
      .pd(pd), .th(th), .vco_en(vco_en), .win(win), .cnt_run(cnt_run),
      .release_pd(release_pd), .load(load), .load_err(load_err)
  );

  wts_counter u_cnt (.vco(vco), .run(cnt_run), .win(win), .gate(gate), .count(count));

  wts_sync u_ack_sync (.clk(clk), .rst_n(rst_n), .d(gate), .q(ack));

  wts_result u_res (
      .clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .release_pd(release_pd),
      .load(load), .load_err(load_err), .count(count),
      .result(result), .valid(valid), .ovf(ovf), .err(err)
  );
endmodule
