// Logic bench of wts_ctrl

`timescale 1ps / 1ps
// Allow bench-only constructs
/* verilator lint_off BLKSEQ */
/* verilator lint_off PROCASSINIT */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */
module wts_ctrl_tb;
  import wts_timing_pkg::*;

  localparam int MAX_EDGES = 1 << 20;  // clk edges the bench can record (52 ms of sim)

  // ---- DUT --------------------------------------------------------------------------------
  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic        vco;
  logic        pd, th, vco_en, valid, ovf, err;
  logic [11:0] result;

  wts_ctrl dut (.*);

  always #(CLK_PERIOD_PS / 2) clk = ~clk;

  // ---- ring model ---------------------------------------------------------------------------
  int unsigned vco_hi_ps = 1250, vco_lo_ps = 1250;  // half periods
  int unsigned vco_start_ps = 0;                      // delay from vco_en rise to first edge
  bit          ring_dead = 1'b0;                      // ring never starts
  int          stuck_after = -1;                      // >=0: stop high after this many edges
  bit          free_run = 1'b0;                       // ideal source, ignores vco_en
  logic        vco_ring = 1'b0, vco_free = 1'b0;

  assign vco = free_run ? vco_free : vco_ring;

  initial begin : ring
    int n;
    forever begin
      @(posedge vco_en);
      if (!ring_dead) begin
        #(vco_start_ps);
        n = 0;
        while (vco_en) begin
          vco_ring = 1'b1;
          n++;
          if (stuck_after >= 0 && n >= stuck_after) begin
            wait (!vco_en);
            break;
          end
          #(vco_hi_ps);
          vco_ring = 1'b0;
          #(vco_lo_ps);
        end
        vco_ring = 1'b0;
      end
    end
  end

  initial begin : free_source
    forever begin
      if (!free_run) begin
        @(posedge free_run);
        #(vco_start_ps);
      end
      vco_free = 1'b1;
      #(vco_hi_ps);
      vco_free = 1'b0;
      #(vco_lo_ps);
    end
  end

  // ---- edge bookkeeping ----------------------------------------------------------------------
  int unsigned vco_total = 0;          // vco edges so far, rising and falling
  int unsigned vco_at_edge[MAX_EDGES]; // vco_total at each clk rising edge
  int          ck = 0;                 // index of the last clk rising edge
  time         t_posedge = 0;

  always @(posedge vco or negedge vco) vco_total++;

  always @(posedge clk) begin
    ck++;
    t_posedge = $time;
    if (ck < MAX_EDGES) vco_at_edge[ck] = vco_total;
  end

  // ---- case accounting -------------------------------------------------------------------
  int    failures = 0, cases = 0, checks = 0;
  int    monitor_errors = 0;   // timeline and valid errors seen by the monitors
  int    case_errors;          // checks failed in the current case
  int    case_mon0;
  string case_name = "reset";

  task automatic begin_case(input string name);
    case_name  = name;
    case_errors = 0;
    case_mon0  = monitor_errors;
  endtask

  task automatic end_case();
    cases++;
    if (case_errors != 0 || monitor_errors != case_mon0) begin
      failures++;
      $display("FAIL case %0d: %s (%0d check(s), %0d monitor error(s))", cases, case_name,
               case_errors, monitor_errors - case_mon0);
    end
  endtask

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      case_errors++;
      $display("  check failed [%s] at edge %0d: %s", case_name, ck, what);
    end
  endfunction

  // A stale valid (a review case): the host raises en in power-down and must never see the
  // previous poll's valid with the old result. Counted apart, for the project's row stale_valid.
  int stale_valid_errors = 0;
  function automatic void check_stale(input bit ok, input string what);
    if (!ok) stale_valid_errors++;
    check(ok, what);
  endfunction

  function automatic void mon_error(input string what);
    monitor_errors++;
    $display("  monitor [%s] at edge %0d (t=%0t): %s", case_name, ck, $time, what);
  endfunction

  // ---- conversion monitor ------------------------------------------------------------------
  // Sampled at clk falling edges: register outputs then show the state after edge `ck`, and the
  // sequencer's combinational load shows whether edge ck+1 loads.
  typedef struct {
    int ref_cnt;      // vco edges, both kinds, between the window's clk edges
    int result;
    bit err, ovf, valid;
    int e_pd_fall;    // edge pd fell before this conversion (-1 for back-to-back)
    int e_th;         // edge th and vco_en rose
    int e_close;      // edge the window closes (bench timeline)
    int e_load;       // edge the result loaded
  } conv_t;

  conv_t conv[$];
  conv_t cur;
  bit    prev_pd = 1'b1, prev_th = 1'b0, prev_win = 1'b0;
  int    e_pd_fall = -1, e_th_fall = -1, e_load = -1;
  int    pd_after_load_max = -1;  // edges from the load to pd rise, en dropped on valid
  bit    first_of_poll = 1'b0, load_next = 1'b0;
  int    load_lat_min = 1 << 30, load_lat_max = -1;       // load edge - close edge, ring running
  int    first_result_max = -1;                           // load edge - pd fall edge
  int    count_err_max = 0;                               // max |result - ref| over checked cases

  bit b2b_hold = 1'b0;  // set while en is held between back-to-back loads

  always @(negedge clk) begin
    if (rst_n && b2b_hold && (!valid || pd))
      mon_error($sformatf("back-to-back: valid=%0b pd=%0b between loads", valid, pd));
    if (!rst_n) begin
      prev_pd = pd; prev_th = th; prev_win = dut.u_seq.win;
      load_next = 1'b0;
    end else begin
      // pd
      if (prev_pd && !pd) begin
        e_pd_fall = ck;
        first_of_poll = 1'b1;
        if (th || vco_en) mon_error("th or vco_en high at pd fall");
      end
      if (!prev_pd && pd) begin
        // at the end of the load hold, or inside the re-track that follows it
        if (e_load < 0 || ck < e_load + LOAD_HOLD_CYC ||
            ck > e_load + LOAD_HOLD_CYC + RETRACK_CYC - 1)
          mon_error($sformatf("pd rose at edge %0d, load at %0d", ck, e_load));
        pd_after_load_max = (ck - e_load > pd_after_load_max) ? ck - e_load : pd_after_load_max;
        if (th || vco_en) mon_error("th or vco_en high at pd rise");
      end
      // th and vco_en move together
      if (th != vco_en) mon_error("th and vco_en differ");
      if (!prev_th && th) begin
        cur = '{default: -1, err: 0, ovf: 0, valid: 0};
        cur.e_th = ck;
        if (pd) mon_error("th rose with pd=1");
        if (first_of_poll) begin
          cur.e_pd_fall = e_pd_fall;
          if (ck != e_pd_fall + WAKE_CYC)
            mon_error($sformatf("th rose at edge %0d, pd fell at %0d", ck, e_pd_fall));
        end else if (ck != e_th_fall + RETRACK_CYC) begin
          mon_error($sformatf("th rose at edge %0d, fell at %0d (re-track)", ck, e_th_fall));
        end
        first_of_poll = 1'b0;
        cur.e_close = ck + HOLDOFF_CYC + WINDOW_CYC;
      end
      if (prev_th && !th) begin
        e_th_fall = ck;
        if (e_load < 0 || ck != e_load + LOAD_HOLD_CYC)
          mon_error($sformatf("th fell at edge %0d, load at %0d", ck, e_load));
      end
      // the DUT's window gate against the bench timeline
      if (!prev_win && dut.u_seq.win && ck != cur.e_th + HOLDOFF_CYC)
        mon_error($sformatf("window opened at edge %0d, th rose at %0d", ck, cur.e_th));
      if (prev_win && !dut.u_seq.win && ck != cur.e_close)
        mon_error($sformatf("window closed at edge %0d, expected %0d", ck, cur.e_close));
      // the load happened at edge ck: read the register
      if (load_next) begin
        logic [19:0] eo;
        int ec;
        e_load = ck;
        cur.e_load = ck;
        eo = 20'(cur.e_close - WINDOW_CYC);
        ec = cur.e_close;
        cur.ref_cnt = (ec < MAX_EDGES) ? int'(vco_at_edge[ec] - vco_at_edge[eo]) : -1;
        cur.result = int'(result);
        cur.err = err;
        cur.ovf = ovf;
        cur.valid = valid;
        if (cur.e_pd_fall >= 0 && ck - cur.e_pd_fall > first_result_max && !err)
          first_result_max = ck - cur.e_pd_fall;
        conv.push_back(cur);
      end
      load_next = dut.u_seq.load;
      prev_pd = pd; prev_th = th; prev_win = dut.u_seq.win;
    end
  end

  // Synchroniser latency (white box; zero-delay RTL shows no metastability, so this is what
  // shows the crossings are there): each chain's gate rises on the SYNC_STAGES-th vco edge of
  // its own kind after the clk-domain window rises, and the acknowledge falls on the
  // SYNC_STAGES-th clk edge after the later gate falls. Vco edges at the very time of a clk edge
  // are not judged (race).
  int n_open_rise = -1, n_open_fall = -1, n_ack = -1;
  always @(posedge dut.u_seq.win) begin
    n_open_rise = 0;
    n_open_fall = 0;
  end
  always @(negedge dut.u_seq.win) begin  // a dead ring made no edge in the window
    n_open_rise = -1;
    n_open_fall = -1;
  end
  always @(posedge vco) begin
    if (n_open_rise >= 0 && $time != t_posedge) begin
      n_open_rise++;
      #1;
      if (dut.u_cnt.u_rise.gate != (n_open_rise >= SYNC_STAGES))
        mon_error($sformatf("rising gate=%0b on rising vco edge %0d after the window opened",
                            dut.u_cnt.u_rise.gate, n_open_rise));
      if (n_open_rise >= SYNC_STAGES) n_open_rise = -1;
    end else if (n_open_rise >= 0) begin
      n_open_rise = -1;  // coincident edge: do not judge this opening
    end
  end
  always @(negedge vco) begin
    if (n_open_fall >= 0 && $time != t_posedge) begin
      n_open_fall++;
      #1;
      if (dut.u_cnt.u_fall.gate != (n_open_fall >= SYNC_STAGES))
        mon_error($sformatf("falling gate=%0b on falling vco edge %0d after the window opened",
                            dut.u_cnt.u_fall.gate, n_open_fall));
      if (n_open_fall >= SYNC_STAGES) n_open_fall = -1;
    end else if (n_open_fall >= 0) begin
      n_open_fall = -1;
    end
  end
  // and nothing is counted before a chain's gate rises (each chain uses its synchronised gate)
  always @(posedge dut.u_cnt.u_rise.gate) begin
    #1;
    if (dut.u_cnt.count_rise != 0)
      mon_error($sformatf("rising count %0d as its gate rose", dut.u_cnt.count_rise));
  end
  always @(posedge dut.u_cnt.u_fall.gate) begin
    #1;
    if (dut.u_cnt.count_fall != 0)
      mon_error($sformatf("falling count %0d as its gate rose", dut.u_cnt.count_fall));
  end
  // the acknowledge follows the later chain
  always @(negedge dut.u_cnt.gate) begin
    if (rst_n && dut.u_cnt.run) n_ack = 0;
    if (dut.u_cnt.u_rise.gate || dut.u_cnt.u_fall.gate)
      mon_error("stop acknowledge fell with a chain still counting");
  end
  always @(posedge clk) begin
    if (n_ack >= 0) begin
      n_ack++;
      #1;
      if (dut.ack != (n_ack < SYNC_STAGES))
        mon_error($sformatf("ack=%0b on clk edge %0d after the gate fell", dut.ack, n_ack));
      if (n_ack >= SYNC_STAGES) n_ack = -1;
    end
  end

  // pd, th and vco_en change only at clk rising edges (or while rst_n is low).
  always @(pd or th or vco_en) begin
    if (rst_n && $time != t_posedge && $time != 0)
      mon_error($sformatf("pd/th/vco_en changed off a clk rising edge (t=%0t)", $time));
  end

  // Stale valid: from en rising while pd=1 until the next load, valid must stay 0.
  bit guard = 1'b0;
  always @(posedge en) if (pd) guard = 1'b1;
  always @(posedge clk) if (guard && dut.u_seq.load) guard <= 1'b0;
  initial begin  // sample every 1 ns, off the clk edges, and 1 ps after each change of en
    #500;
    forever begin
      #1000;
      if (guard && valid) begin
        stale_valid_errors++;
        mon_error("valid=1 with a stale result after en rose in power-down");
      end
    end
  end
  always @(en) begin
    #1;
    if (guard && valid) begin
      stale_valid_errors++;
      mon_error("valid=1 1 ps after en rose in power-down");
    end
  end

  // ---- helpers -------------------------------------------------------------------------------
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Drive en `offset_ps` after a clk rising edge (a host driving from the same clock).
  task automatic set_en(input bit v, input int offset_ps = 10000);
    @(posedge clk);
    #(offset_ps);
    en = v;
  endtask

  task automatic set_vco(input int period_ps, input int start_ps = 0, input int duty_pct = 50);
    vco_hi_ps = period_ps * duty_pct / 100;
    vco_lo_ps = period_ps - vco_hi_ps;
    vco_start_ps = start_ps;
  endtask

  // Wait for the next loaded conversion (at most max_cycles), return it; ok=0 on a hang.
  task automatic wait_conv(output conv_t c, output bit ok, input int max_cycles = 300);
    int n0 = conv.size();
    ok = 1'b0;
    for (int i = 0; i < max_cycles && !ok; i++) begin
      @(negedge clk);
      #1;
      if (conv.size() > n0) begin
        c = conv[n0];
        ok = 1'b1;
      end
    end
    if (!ok) check(1'b0, $sformatf("no load within %0d cycles", max_cycles));
  endtask

  // pd back within max_cycles (en dropped after the load: inside the re-track, no new conversion)
  task automatic wait_pd(output bit ok, input int max_cycles = LOAD_HOLD_CYC + RETRACK_CYC + 1);
    ok = 1'b0;
    for (int i = 0; i < max_cycles && !ok; i++) begin
      @(negedge clk);
      if (pd) ok = 1'b1;
    end
    if (!ok) check(1'b0, $sformatf("pd not back within %0d cycles", max_cycles));
  endtask

  // Count, flags and latency of a conversion with a running ring.
  task automatic check_conv(input conv_t c, input string what);
    int want = (c.ref_cnt > 4095) ? 4095 : c.ref_cnt;
    int diff = c.result - want;
    if (diff < 0) diff = -diff;
    if (diff > count_err_max) count_err_max = diff;
    check(c.ref_cnt >= 0, {what, ": no reference count"});
    check(diff <= 1, $sformatf("%s: result %0d, reference %0d", what, c.result, c.ref_cnt));
    check(!c.err, {what, ": err set with a running ring"});
    // Within one count of the limit either flag is right, so long as a set flag saturates.
    check(c.ref_cnt < 4095 ? !c.ovf : c.ref_cnt > 4096 ? c.ovf : 1'b1,
          $sformatf("%s: ovf %0d with reference %0d", what, c.ovf, c.ref_cnt));
    check(!c.ovf || c.result == 4095, $sformatf("%s: ovf with result %0d", what, c.result));
    check(c.valid, {what, ": valid low after the load"});
    check(c.e_load - c.e_close >= 1 && c.e_load - c.e_close <= 6,
          $sformatf("%s: load %0d cycles after the close (budget 6)", what,
                    c.e_load - c.e_close));
    if (c.e_load - c.e_close < load_lat_min) load_lat_min = c.e_load - c.e_close;
    if (c.e_load - c.e_close > load_lat_max) load_lat_max = c.e_load - c.e_close;
  endtask

  // One poll from power-down: raise en, wait for the load, drop en, wait for pd.
  task automatic poll(output conv_t c, output bit ok, input int en_offset_ps = 10000);
    bit okp;
    set_en(1'b1, en_offset_ps);
    wait_conv(c, ok);
    en = 1'b0;
    wait_pd(okp);
    ok = ok & okp;
  endtask

  task automatic recover();  // after a hang: reset so the following cases start clean
    rst_n = 1'b0;
    en = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
  endtask

  // ---- cases --------------------------------------------------------------------------------
  // 20 to 400 MHz: the drawn ring spans about 98 to 224 MHz, with more than 10 % to spare
  int periods_ps[12] = '{50000, 32258, 17544, 10000, 6135, 5618, 5102, 4000, 3448, 3135, 2841,
                         2500};
  int duties_pct[3] = '{50, 30, 70};
  int near_limit_ps[6] = '{1716, 1712, 1710, 1709, 1708, 1704};
  localparam int NPHASE = 16;

  initial begin : main
    conv_t c, c2;
    bit ok, ok2;
    int old_result;

    // Reset values, from t=0 with rst_n low and after the first edges.
    begin_case("reset values");
    #1;
    check(pd === 1'b1 && th === 1'b0 && vco_en === 1'b0, "control outputs at t=0 under reset");
    check(valid === 1'b0 && ovf === 1'b0 && err === 1'b0 && result === 12'd0,
          "result outputs at t=0 under reset");
    cycles(3);
    check(pd && !th && !vco_en && !valid && !ovf && !err && result == 0,
          "outputs after 3 edges under reset");
    #(CLK_PERIOD_PS / 5);
    rst_n = 1'b1;
    cycles(5);
    check(pd && !th && !vco_en, "power-down held after reset with en low");
    end_case();

    // 1. Count against the reference: 12 frequencies, 20 to 400 MHz, 16 start phases each at
    //    50 % duty and 8 each at 30 and 70 %.
    foreach (duties_pct[d]) begin
      foreach (periods_ps[f]) begin
        for (int p = 0; p < NPHASE; p += (d == 0) ? 1 : 2) begin
          begin_case($sformatf("count %0d ps period, duty %0d %%, phase %0d/%0d", periods_ps[f],
                               duties_pct[d], p, NPHASE));
          set_vco(periods_ps[f], periods_ps[f] * p / NPHASE, duties_pct[d]);
          poll(c, ok);
          if (ok) check_conv(c, "count");
          else recover();
          end_case();
        end
      end
    end

    // 2. Free-running source (an ideal pulse, as in the smoke deck): the clear must hold while
    //    the vco runs outside the conversion. 200 MHz, 8 phases.
    free_run = 1'b1;
    for (int p = 0; p < 8; p++) begin
      begin_case($sformatf("free-running 200 MHz, phase %0d/8", p));
      set_vco(5000, 0);
      poll(c, ok, 10000 + p * 5000 / 8);
      if (ok) check_conv(c, "free-running");
      else recover();
      end_case();
    end
    free_run = 1'b0;

    // 3. Stalled ring: never starts. err, result loaded, load exactly at the timeout, no hang;
    //    the next conversion is fine.
    begin_case("stalled ring (never starts)");
    ring_dead = 1'b1;
    poll(c, ok);
    ring_dead = 1'b0;
    if (ok) begin
      check(c.err, "err not set");
      check(c.valid, "valid not set by the timeout load");
      check(c.result == 0, $sformatf("result %0d, ring made no edge", c.result));
      check(c.e_load == c.e_close + STOP_TIMEOUT_CYC,
            $sformatf("timeout load %0d cycles after the close", c.e_load - c.e_close));
    end else recover();
    end_case();
    begin_case("conversion after a stalled ring");
    set_vco(10000, 1234);
    poll(c, ok);
    if (ok) check_conv(c, "after stall");
    else recover();
    end_case();

    // 4. Ring stuck high inside the window (gates stuck at 1 in the vco domain): err, the edges
    //    made are counted (less the SYNC_STAGES edges of each kind of the opening delay), next
    //    conversion fine. Stops high after 300 rising edges at 100 MHz (1 us of hold-off and
    //    2 us into the window).
    begin_case("ring stuck high in the window");
    set_vco(10000, 777);
    stuck_after = 300;
    poll(c, ok);
    stuck_after = -1;
    if (ok) begin
      // Each chain opens SYNC_STAGES edges of its kind late; with no edges after the close to
      // make up for them, a ring that stops inside the window is counted 2*SYNC_STAGES short.
      automatic int diff = c.result - (c.ref_cnt - 2 * SYNC_STAGES);
      check(c.err, "err not set");
      check(c.valid, "valid not set");
      check(diff >= -1 && diff <= 1,
            $sformatf("result %0d, edges in the window %0d minus %0d", c.result, c.ref_cnt,
                      2 * SYNC_STAGES));
      check(c.e_load == c.e_close + STOP_TIMEOUT_CYC,
            $sformatf("timeout load %0d cycles after the close", c.e_load - c.e_close));
    end else recover();
    end_case();
    begin_case("conversion after a stuck ring");
    set_vco(4000, 100);
    poll(c, ok);
    if (ok) check_conv(c, "after stuck");
    else recover();
    end_case();

    // 5. Overflow: 1.25 GHz gives about 8750 edges in the window; result saturates at 4095.
    begin_case("overflow at 1.25 GHz");
    set_vco(800, 130);
    poll(c, ok);
    if (ok) begin
      check(c.ref_cnt > 4096, $sformatf("reference %0d does not overflow", c.ref_cnt));
      check(c.result == 4095, $sformatf("result %0d, not saturated", c.result));
      check(c.ovf, "ovf not set");
      check(!c.err, "err set");
    end else recover();
    end_case();
    begin_case("conversion after an overflow");
    set_vco(3003, 500);
    poll(c, ok);
    if (ok) begin
      check_conv(c, "after overflow");
      check(!c.ovf, "ovf still set");
    end else recover();
    end_case();

    // 5a. Around the limit: about 4080 to 4110 edges, where each chain nears its own
    //     saturation at 2049, four phases each.
    foreach (near_limit_ps[f]) begin
      for (int p = 0; p < 4; p++) begin
        begin_case($sformatf("near the limit, %0d ps period, phase %0d/4", near_limit_ps[f], p));
        set_vco(near_limit_ps[f], near_limit_ps[f] * p / 4 + 37);
        poll(c, ok);
        if (ok) check_conv(c, "near the limit");
        else recover();
        end_case();
      end
    end

    // 6. Back-to-back: en held for four conversions at 250 MHz; pd never rises, valid never
    //    falls, each count within +-1 (timeline checked by the monitor: re-track RETRACK_CYC).
    begin_case("back-to-back, four conversions");
    set_vco(4000, 900);
    set_en(1'b1);
    for (int i = 0; i < 4; i++) begin
      wait_conv(c, ok);
      if (!ok) break;
      check_conv(c, $sformatf("back-to-back %0d", i));
      if (i > 0) check(c.e_pd_fall < 0, "a back-to-back conversion started from power-down");
      b2b_hold = 1'b1;  // from the first load on: valid=1 and pd=0 at every cycle
    end
    b2b_hold = 1'b0;
    en = 1'b0;
    if (ok) wait_pd(ok2);
    else recover();
    end_case();

    // 7. en dropped mid-conversion (window, edge ~40): the conversion finishes, then pd; no
    //    second conversion starts.
    begin_case("en dropped in the window");
    set_vco(6135, 2000);
    set_en(1'b1);
    cycles(45);
    en = 1'b0;
    wait_conv(c, ok);
    if (ok) begin
      check_conv(c, "en dropped");
      wait_pd(ok2);
      cycles(150);
      check(pd && !th && !vco_en, "core woke again with en low");
      check(valid && int'(result) == c.result, "valid or result lost in power-down");
    end else recover();
    end_case();

    // 8. en dropped in the wake (edge ~3 after pd fell): the conversion still runs to the end.
    begin_case("en dropped in the wake");
    set_vco(17544, 3000);
    set_en(1'b1);
    cycles(5);
    en = 1'b0;
    wait_conv(c, ok);
    if (ok) begin
      check_conv(c, "en dropped in wake");
      wait_pd(ok2);
    end else recover();
    end_case();

    // 9. en dropped and raised again inside one conversion: treated as held, so a back-to-back
    //    conversion follows without power-down; then en low ends it.
    begin_case("en dropped and raised within a conversion");
    set_vco(10000, 4321);
    set_en(1'b1);
    cycles(35);
    en = 1'b0;
    cycles(20);
    en = 1'b1;
    wait_conv(c, ok);
    if (ok) begin
      check_conv(c, "en toggled, first");
      wait_conv(c2, ok2);
      if (ok2) begin
        check_conv(c2, "en toggled, second");
        check(c2.e_pd_fall < 0 && c2.e_th == c.e_load + LOAD_HOLD_CYC + RETRACK_CYC,
              "second conversion did not re-track back-to-back");
      end
      en = 1'b0;
      wait_pd(ok2);
    end else recover();
    end_case();

    // 10. Second wake-up after a completed poll: en raised at 8 offsets across the clk period
    //     (0.5 ns to 49.5 ns after an edge); valid must be 0 from en rise to the new load (the
    //     guard monitor), the new result must differ from the old (the vco changed).
    for (int k = 0; k < 8; k++) begin
      automatic int off = 500 + k * (CLK_PERIOD_PS - 1000) / 7;
      begin_case($sformatf("second wake-up, en %0d ps after a clk edge", off));
      set_vco(10000, 300);
      poll(c, ok);
      if (ok) begin
        old_result = c.result;
        check(valid && pd && int'(result) == old_result, "first poll did not leave valid in power-down");
        cycles(7);
        set_vco(2857, 1100);   // 350 MHz: a different count
        set_en(1'b1, off);
        #1;
        check_stale(!valid, "valid high 1 ps after en rose");
        // the host samples at the next edges: valid must stay 0 until the new result
        for (int i = 0; i < 3; i++) begin
          @(posedge clk);
          #(CLK_PERIOD_PS - 1);
          check_stale(!valid || int'(result) != old_result, "host saw valid with the old result");
        end
        wait_conv(c2, ok2);
        en = 1'b0;
        if (ok2) begin
          check_conv(c2, "second wake-up");
          check(c2.result != old_result, "new result equals the old one: case not telling");
          wait_pd(ok2);
        end else recover();
      end else recover();
      end_case();
    end

    // 11. Reset in the middle of a conversion: outputs to their reset values at once, the ring
    //     stops; after release and with en low the core stays down; the next poll is fine.
    begin_case("reset inside a conversion");
    set_vco(5000, 50);
    set_en(1'b1);
    cycles(50);
    #(CLK_PERIOD_PS / 3);
    rst_n = 1'b0;
    #1;
    check(pd && !th && !vco_en && !valid && !ovf && !err && result == 0,
          "outputs not at reset values 1 ps after rst_n fell");
    en = 1'b0;
    cycles(3);
    #(CLK_PERIOD_PS / 4);
    rst_n = 1'b1;
    cycles(40);
    check(pd && !th && !vco_en && !valid, "core woke after reset with en low");
    poll(c, ok);
    if (ok) check_conv(c, "after reset");
    else recover();
    end_case();

    // ---- figures ----
    cycles(5);
    $display("checks = %0d", checks);
    $display("conversions = %0d", conv.size());
    $display("count_error_max_lsb = %0d", count_err_max);
    $display("load_after_close_min_cycles = %0d", load_lat_min);
    $display("load_after_close_max_cycles = %0d", load_lat_max);
    $display("first_result_max_cycles = %0d", first_result_max);
    $display("pd_after_load_max_cycles = %0d", pd_after_load_max);
    $display("monitor_errors = %0d", monitor_errors);
    $display("stale_valid_errors = %0d", stale_valid_errors);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end
endmodule
