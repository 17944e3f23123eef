// westhermsense: VCO edge counter (the vco clock domain).
// A toggle stage at f_vco followed by a synchronous 11-bit counter at half rate (review F6):
// lsb toggles on every counted vco rising edge; hi counts the falls of lsb, so
// count = {hi, lsb} = number of counted vco rising edges. hi has two vco periods (5 ns at
// 400 MHz) to settle its carry instead of one.
// Gate: the clk-domain window `win` passes a SYNC_STAGES synchroniser into the vco domain, so
// opening and closing are delayed by the same number of vco edges and the count equals the vco
// rising edges between the clk edges that open and close the window, within +-1 (rule 5, F4).
// (A ring that stops inside the window makes no edges after the close to make up for the
// opening delay: its count is SYNC_STAGES short, and the timeout sets err.)
// `gate` leaves this block as the stop acknowledge: 0 after the close means lsb has made its last
// toggle; hi settles within ns, long before the two-flop acknowledge synchroniser in clk passes it.
// Clear: run=0 clears every flop here asynchronously, so it works while the ring is stopped.
// The sequencer holds run=0 from the fall of vco_en to its next rise and releases it at that rise,
// HOLDOFF_CYC cycles before the window: gate is 0 then, so no flop here changes at the release.
// Saturation: the toggle stops at count 4095 (lsb=1 and hi all ones); ovf is decoded from the
// loaded count in the result register.
module wts_counter (
    input  logic        vco,    // ring output, 20 to 400 MHz, runs only while vco_en=1
    input  logic        run,    // 0: clear (asynchronous), from a clk-domain flop
    input  logic        win,    // window gate from a clk-domain flop
    output logic        gate,   // window seen in the vco domain; stop acknowledge source
    output logic [11:0] count   // counted vco rising edges, saturating at 4095
);

  logic        lsb;  // toggle stage at f_vco
  logic [10:0] hi;   // synchronous counter clocked by the falls of lsb (half rate)
  logic        sat;  // count is 4095: stop toggling

  wts_sync u_win_sync (.clk(vco), .rst_n(run), .d(win), .q(gate));

  // sat is stable whenever lsb=1 (hi only changes on the fall of lsb), so the toggle's D input
  // has a full vco period through one AND and one XOR.
  assign sat = lsb & (&hi);

  always_ff @(posedge vco or negedge run) begin
    if (!run)             lsb <= 1'b0;
    else if (gate & ~sat) lsb <= ~lsb;
  end

  always_ff @(negedge lsb or negedge run) begin
    if (!run) hi <= '0;
    else      hi <= hi + 11'd1;
  end

  assign count = {hi, lsb};
endmodule
