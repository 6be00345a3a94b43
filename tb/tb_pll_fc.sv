// tb_pll_fc: self-checking test of the lock-aid comparator through pll_ctrl (Icarus and Verilator --binary).
//
// REF is 50 MHz. FB runs at f_ref * (1 + e): e > 0 is FB fast (expect FCDN), e < 0 FB slow (expect FCUP).
// Each case resets pll_ctrl and writes it in direct mode (cfg_direct = 1: straight to ACQ, where the aid acts).
// The test reads the top's pins (FCUP, FCDN, the registers, seq_state) and the comparator's fc_active, stuck,
// round strobe and d. The expected d is (K + 2.5)(T_fb/T_ref - 1) +- 1, capped at PMAX (pll_fc.sv). pll_ctrl runs
// with its default parameters (K = 64, PMAX = 31, DEADBAND = 1, QUIET = 1, DHAND = 30), named here for the
// expectations: a round with 1 < |d| <= 30 pumps its packet and hands over; a capped round (|d| >= 31) is followed
// by another.
// One line a case, then "N passed, M failed"; the run ends with $fatal when a case failed.

`timescale 1ps / 1ps

module tb_pll_fc;

  localparam int  TREF = 20000;         // ps, 50 MHz
  localparam real KEFF = 66.5;          // K + 2.5 (pll_fc.sv header)
  localparam int  QUIET = 1;            // pll_ctrl's default: quiet rounds that hand over
  localparam int  PMAX  = 31;           // pll_ctrl's default: packet cap
  localparam int  DHAND = 30;           // pll_ctrl's default: a round with |d| <= DHAND hands over after its packet
  localparam logic [3:0] S_ACQ = 4'd6;  // seq_state of ACQ (pll_ctrl.sv)

  logic       ref_clk = 1'b0;
  logic       fb_clk  = 1'b0;
  logic       rst_n;
  logic       cfg_we;
  logic [3:0] cfg_band;
  logic [2:0] cfg_trim;
  logic [4:0] cfg_ndiv;
  logic       cfg_band_ovr = 1'b0, cfg_trim_ovr = 1'b0, cfg_aid_en = 1'b1, cfg_direct = 1'b0;
  wire        fcup, fcdn, pfd_hold, lock, lol, mon, calfail;
  wire  [1:0] pre;
  wire  [3:0] band;
  wire  [2:0] trim;
  wire  [4:0] ndiv;
  wire [10:0] last_count;
  wire  [3:0] seq_state;

  pll_ctrl dut (.ref_clk, .fb_clk, .rst_n, .cfg_we, .cfg_ndiv, .cfg_band, .cfg_band_ovr, .cfg_trim, .cfg_trim_ovr,
                .cfg_aid_en, .cfg_direct, .fcup, .fcdn, .pre, .pfd_hold, .band, .trim, .ndiv, .lock, .lol, .mon,
                .calfail, .last_count, .seq_state);

  wire fc_active = dut.u_fc.fc_active;
  wire stuck     = dut.u_fc.stuck;
  wire acq       = (seq_state == S_ACQ);
  // every output in one vector: its XOR is x when a bit is x or z (Icarus 13 misreads $isunknown of a concatenation)
  wire [38:0] outs = {fcup, fcdn, pre, pfd_hold, band, trim, ndiv, lock, lol, mon, calfail, last_count, seq_state};

  // ---- clocks ---------------------------------------------------------------------------------------------------
  logic ref_on = 1'b0;
  logic fb_on  = 1'b0;
  int   fb_half = TREF / 2;             // ps

  always begin
    #(TREF / 2);
    if (ref_on) ref_clk = ~ref_clk;
  end
  always begin
    if (fb_on) begin
      #(fb_half);
      fb_clk = ~fb_clk;
    end else begin
      #1000;
    end
  end

  // ---- observation at the REF falling edge (away from the flops' updates) ----------------------------------------
  int n_rounds, up_cyc, dn_cyc, last_d;
  int r_up[$], r_dn[$], r_d[$];
  bit r_stuck[$];                      // stuck as it stands after each round

  always @(negedge ref_clk) begin
    if (fcup) up_cyc++;
    if (fcdn) dn_cyc++;
    if (dut.u_fc.round_end) begin
      last_d = int'(dut.u_fc.round_d);
      r_up.push_back(up_cyc);
      r_dn.push_back(dn_cyc);
      r_d.push_back(last_d);
      r_stuck.push_back(stuck);
      up_cyc = 0;
      dn_cyc = 0;
      n_rounds++;
    end
  end

  // ---- the PFD's release: pfd_hold falls half a REF period after a rising edge (at the falling edge) --------------
  time t_rise, t_release;
  int  rel_bad = 0, rel_n = 0;
  always @(posedge ref_clk) t_rise = $time;
  always @(negedge pfd_hold) if ($time > 0) begin     // (Verilator's --x-initial-edge gives one at time 0)
    t_release = $time;
    rel_n++;
    if (ref_clk !== 1'b0 || t_release - t_rise != TREF / 2) begin rel_bad++; $display("# release at %0t, last REF rise %0t", t_release, t_rise); end
  end

  // ---- bookkeeping ---------------------------------------------------------------------------------------------
  int passed = 0, failed = 0;
  real mean_slow[3], mean_fast[3];

  task automatic verdict(input bit ok, input string line);
    if (ok) passed++; else failed++;
    $display("%s  %s", ok ? "PASS" : "FAIL", line);
  endtask

  task automatic clear_log();
    r_up.delete(); r_dn.delete(); r_d.delete(); r_stuck.delete();
    n_rounds = 0; up_cyc = 0; dn_cyc = 0;
  endtask

  // A direct write (band, trim, N): pll_ctrl goes straight to ACQ, where the aid acts; the log starts there.
  task automatic write_direct(input logic [3:0] b, input logic [2:0] t, input logic [4:0] n);
    int i;
    @(negedge ref_clk);
    cfg_band = b; cfg_trim = t; cfg_ndiv = n; cfg_direct = 1'b1; cfg_aid_en = 1'b1;
    cfg_we = 1'b1;
    @(negedge ref_clk);
    cfg_we = 1'b0;
    for (i = 0; i < 4 && !acq; i++) @(negedge ref_clk);   // the toggle crosses in two flops, then HOLD
    while (!acq) @(negedge ref_clk);
    clear_log();
  endtask

  // Reset with REF running and FB at f_ref (1 + e) (or stopped), release, and a direct write into ACQ.
  task automatic start(input real e, input bit fb_runs);
    rst_n  = 1'b0;
    fb_on  = 1'b0;
    fb_clk = 1'b0;
    fb_half = int'($floor(TREF / 2.0 / (1.0 + e) + 0.5));
    repeat (4) @(posedge ref_clk);
    #3700;                                // FB starts off REF's edges
    fb_on = fb_runs;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    write_direct(4'd8, 3'd4, 5'b10000);
  endtask

  // Rounds of the aid until n are logged or the sequencer leaves ACQ (hand-over, or a retry on `stuck`).
  task automatic wait_rounds(input int n, input int max_ref);
    int i;
    for (i = 0; i < max_ref && n_rounds < n && acq; i++) @(negedge ref_clk);
    #1;                                   // let the observer log a round that ended at this same edge
  endtask

  function automatic int expect_d(input real e);
    real x;
    x = KEFF * (1.0 / (1.0 + e) - 1.0);
    if (x > PMAX) x = PMAX;
    if (x < -PMAX) x = -PMAX;
    return int'($floor(x + 0.5));
  endfunction

  // One error: rounds pump only in the right direction, each packet |d| long, d within 1 of its expectation; the
  // first round with |d| <= DHAND is the last: the aid hands over at its packet's end (the sequencer leaves ACQ).
  task automatic freq_case(input real e, input int slot);
    int  i, wrong, bad_len, bad_d, packets, total, dexp, dmin, dmax;
    bit  ok;
    real mean;
    string dl;
    start(e, 1'b1);
    wait_rounds(6, 6 * 200);
    dexp = expect_d(e);
    wrong = 0; bad_len = 0; bad_d = 0; packets = 0; total = 0; dmin = 99; dmax = -99;
    for (i = 0; i < r_d.size(); i++) begin
      if (e < 0.0 ? r_dn[i] != 0 : r_up[i] != 0) wrong++;
      if (r_up[i] + r_dn[i] != ((r_d[i] > 1 || r_d[i] < -1) ? (r_d[i] < 0 ? -r_d[i] : r_d[i]) : 0)) bad_len++;
      if (r_d[i] > dexp + 1 || r_d[i] < dexp - 1) bad_d++;
      if (r_up[i] + r_dn[i] > 0) packets++;
      total += r_up[i] + r_dn[i];
      if (r_d[i] < dmin) dmin = r_d[i];
      if (r_d[i] > dmax) dmax = r_d[i];
    end
    mean = (r_d.size() > 0) ? real'(total) / r_d.size() : 0.0;
    if (e < 0.0) mean_slow[slot] = mean; else mean_fast[slot] = mean;
    ok = (r_d.size() == 1) && wrong == 0 && bad_len == 0 && bad_d == 0 && packets == 1 && !acq && !fcup && !fcdn;
    $sformat(dl, "FB %5.1f%%: %0d rounds, d in [%0d, %0d] (expect %0d +-1), %0d packets on %s, %.2f REF periods of pump a round, then hand-over (left ACQ = %0d)",
             100.0 * e, r_d.size(), dmin, dmax, dexp, packets, e < 0.0 ? "FCUP" : "FCDN", mean, !acq);
    verdict(ok, dl);
  endtask

  // Small errors: quiet rounds, no pumping, the comparator hands over after QUIET (the sequencer leaves ACQ).
  task automatic quiet_case(input real e);
    int  i, pumped;
    bit  ok;
    string dl;
    start(e, 1'b1);
    wait_rounds(5, 5 * 200);
    pumped = 0;
    for (i = 0; i < r_d.size(); i++) pumped += r_up[i] + r_dn[i];
    ok = (pumped == 0) && !acq && r_d.size() == QUIET;
    $sformat(dl, "FB %5.1f%%: %0d rounds, first d = %0d, %0d REF periods pumped, left ACQ = %0d (hand-over after %0d quiet rounds)",
             100.0 * e, r_d.size(), r_d.size() > 0 ? r_d[0] : 99, pumped, !acq, QUIET);
    verdict(ok, dl);
  endtask

  initial begin
    int    i, n_val;
    bit    ok, xfree;
    string dl;

    // ---- reset: no unknown output, reset values (ndiv decodes to N = 16), BIAS holds the aid ------------------
    // (reset asserted after time 0: an edge that every flop's process is already waiting for)
    rst_n = 1'b1; cfg_we = 1'b0; cfg_band = 4'd0; cfg_trim = 3'd0; cfg_ndiv = 5'd0;
    #100 rst_n = 1'b0;
    #1000;
    xfree = ((^outs) !== 1'bx);             // no clock yet
    ref_on = 1'b1;
    fb_half = TREF / 2;
    #3700 fb_on = 1'b1;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    ok = 1'b1;
    for (i = 0; i < 200; i++) begin
      @(negedge ref_clk);
      if ((^{outs, fc_active, stuck}) === 1'bx) xfree = 1'b0;
      if (i < 90 && (fcup || fcdn)) ok = 1'b0;                       // the aid is held in BIAS
      if (i == 50) begin
        n_val = 2 * ndiv[4:1] + ndiv[0];
        ok = ok && n_val == 16 && band == 4'd8 && trim == 3'd4 && pre == 2'b10 && pfd_hold && seq_state == 4'd0;
        $sformat(dl, "reset: ndiv = %b (N = %0d), band = %0d, trim = %0d, pre = %b, pfd_hold = %0d, state %0d (BIAS), aid quiet",
                 ndiv, n_val, band, trim, pre, pfd_hold, seq_state);
      end
    end
    ok = ok && xfree;
    dl = {dl, $sformatf(", outputs known = %0d", xfree)};
    verdict(ok, dl);

    // ---- exact frequency: the subtracted latency leaves d = 0 -----------------------------------------------
    start(0.0, 1'b1);
    wait_rounds(5, 5 * 200);
    ok = r_d.size() == QUIET && !acq;
    for (i = 0; i < r_d.size(); i++) if (r_d[i] != 0) ok = 1'b0;
    $sformat(dl, "FB   0.0%%: %0d rounds, first d = %0d (latency equalised and subtracted), hand-over", r_d.size(),
             r_d.size() > 0 ? r_d[0] : 99);
    verdict(ok, dl);

    // ---- small errors: quiet, hand-over --------------------------------------------------------------------
    quiet_case(+0.005);
    quiet_case(-0.005);

    // ---- re-arm by a write, then a second hand-over ----------------------------------------------------------
    write_direct(4'd5, 3'd6, 5'b01010);                          // N = 10; back in ACQ, the aid re-armed
    ok = fc_active && band == 4'd5 && trim == 3'd6 && ndiv == 5'b01010;
    wait_rounds(5, 5 * 200);
    ok = ok && !acq && r_d.size() == QUIET;
    $sformat(dl, "re-arm on write: registers band %0d trim %0d ndiv %b, %0d more quiet rounds, left ACQ = %0d",
             band, trim, ndiv, r_d.size(), !acq);
    verdict(ok, dl);

    // ---- errors that pump ----------------------------------------------------------------------------------
    freq_case(-0.03, 0);
    freq_case(+0.03, 0);
    freq_case(-0.10, 1);
    freq_case(+0.10, 1);
    freq_case(-0.30, 2);
    freq_case(+0.30, 2);
    ok = mean_slow[0] < mean_slow[1] && mean_slow[1] < mean_slow[2]
      && mean_fast[0] < mean_fast[1] && mean_fast[1] < mean_fast[2];
    $sformat(dl, "pump a round grows with the error: FB slow %.2f < %.2f < %.2f, FB fast %.2f < %.2f < %.2f REF periods",
             mean_slow[0], mean_slow[1], mean_slow[2], mean_fast[0], mean_fast[1], mean_fast[2]);
    verdict(ok, dl);

    // ---- FB near half speed: FB rounds end about when the time-out does; no stale FB count may act -------
    begin : slow_tout
      real ev[3];
      int  j, bad;
      ev[0] = -0.48; ev[1] = -0.50; ev[2] = -0.52;
      bad = 0;
      for (j = 0; j < 3; j++) begin
        start(ev[j], 1'b1);
        wait_rounds(8, 8 * 200);
        for (i = 0; i < r_d.size(); i++) if (r_d[i] != PMAX || r_up[i] != PMAX || r_dn[i] != 0) bad++;
        if (r_d.size() < 8) bad++;
      end
      $sformat(dl, "FB -48, -50, -52%%: 8 capped rounds each (no hand-over), %0d not a full-scale FCUP round (FB counts of abandoned rounds ignored)", bad);
      verdict(bad == 0, dl);
    end

    // ---- stopped FB: rounds end on the time-out, full-scale FCUP, stuck after 8: the sequencer retries ---------
    start(0.0, 1'b0);
    begin : stopped
      int  k, stuck_at, full;
      stuck_at = -1;
      for (k = 0; k < 12 * 200 && n_rounds < 10 && acq; k++) @(negedge ref_clk);
      repeat (4) @(negedge ref_clk);
      full = 0;
      for (i = 0; i < r_d.size(); i++) begin
        if (r_d[i] == PMAX && r_up[i] == PMAX && r_dn[i] == 0) full++;
        if (r_stuck[i] && stuck_at < 0) stuck_at = i + 1;
      end
      ok = r_d.size() == 8 && full == r_d.size() && stuck_at == 8 && !acq && pre == 2'b10 && !fcup && !fcdn;
      $sformat(dl, "FB stopped: %0d rounds ended on the time-out, %0d of them full-scale FCUP (PMAX = 31 REF periods), stuck raised after round %0d, then a retry (state %0d, pre %b)",
               r_d.size(), full, stuck_at, seq_state, pre);
      verdict(ok, dl);
    end

    // ---- every release of the PFD (each hand-over above) at a REF falling edge --------------------------------
    $sformat(dl, "PFD released %0d times (hand-overs), %0d of them not at a REF falling edge (half a period after the rising edge)",
             rel_n, rel_bad);
    verdict(rel_n >= 8 && rel_bad == 0, dl);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "pll_fc test failed");
    $finish;
  end

endmodule
