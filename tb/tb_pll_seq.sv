// tb_pll_seq: self-checking test of pll_ctrl's sequencer, counts and monitor (Icarus and Verilator --binary).
//
// The FB source is behavioural, a stand-in for the analog loop that the sequencer's decisions need and no more:
//   pre != 00 (a tap):   f_FB = f_band(band) * (1 + slope * (V_tap - VMID)) / N, V_tap - VMID = -0.1, 0, +0.1 V;
//   pre == 00, PFD held (the aid acts):    f_FB = f_ref * (1 + e_acq);
//   pre == 00, PFD free (the loop tracks): f_FB = f_ref * (1 + e_lock);
// and fb_stop stops it. f_band is a made-up table of VMID frequencies, 1500 to 600 MHz, falling with the band
// code, with at least 2.5% between each band and N * f_ref at the N used here. The calibration sees
// (cnt_hi - cnt_lo)/(cnt_hi + cnt_lo) = 0.1 V * slope, so the trim expected is the t minimising
// |(6 + t) * 100 * slope - 455| (pll_ctrl.sv: CAL_TRIM, CAL_G_MILLI = 455): slope 0.56875/V gives trim 2 and 0.7583
// gives 0 (each at its trim's centre, 4.55/(6 + t)); 0.355 gives 7 (trim 7 below 0.364/V).
// One line a case, then "N passed, M failed"; a failed case exits with $fatal at the end.

`timescale 1ps / 1ps

module tb_pll_seq;

  localparam int  TREF  = 20000;        // ps, 50 MHz
  localparam real FREF  = 50.0e6;
  localparam logic [3:0] S_BIAS = 4'd0, S_PRESET = 4'd1, S_SEARCH = 4'd2, S_CAL_LO = 4'd3, S_CAL_HI = 4'd4,
                         S_CAL_TRIM = 4'd5, S_ACQ = 4'd6, S_TRACK = 4'd7, S_LOCKED = 4'd8, S_HOLD = 4'd9,
                         S_CALFAIL = 4'd10;

  logic       ref_clk = 1'b0;
  logic       fb_clk  = 1'b0;
  logic       rst_n   = 1'b1;
  logic       cfg_we  = 1'b0;
  logic [4:0] cfg_ndiv = 5'b10000;
  logic [3:0] cfg_band = 4'd8;
  logic [2:0] cfg_trim = 3'd4;
  logic       cfg_band_ovr = 1'b0, cfg_trim_ovr = 1'b0, cfg_aid_en = 1'b1, cfg_direct = 1'b0;
  wire        fcup, fcdn, pfd_hold, lock, lol, mon, calfail;
  wire  [1:0] pre;
  wire  [3:0] band, seq_state;
  wire  [2:0] trim;
  wire  [4:0] ndiv;
  wire [10:0] last_count;

  pll_ctrl dut (.ref_clk, .fb_clk, .rst_n, .cfg_we, .cfg_ndiv, .cfg_band, .cfg_band_ovr, .cfg_trim, .cfg_trim_ovr,
                .cfg_aid_en, .cfg_direct, .fcup, .fcdn, .pre, .pfd_hold, .band, .trim, .ndiv, .lock, .lol, .mon,
                .calfail, .last_count, .seq_state);

  // ---- the made-up oscillator and loop ----------------------------------------------------------------------------
  real slope  = 0.56875;                 // relative frequency change a volt of VCTRL
  real e_acq  = 0.001;                  // FB error while the aid acts
  real e_lock = 0.0;                    // FB error while the PFD tracks
  bit  fb_stop = 1'b0;

  function automatic real f_band(input logic [3:0] b);
    case (b)
      4'd0:  f_band = 1500.0e6;  4'd1:  f_band = 1420.0e6;  4'd2:  f_band = 1340.0e6;  4'd3:  f_band = 1260.0e6;
      4'd4:  f_band = 1190.0e6;  4'd5:  f_band = 1120.0e6;  4'd6:  f_band = 1050.0e6;  4'd7:  f_band =  990.0e6;
      4'd8:  f_band =  930.0e6;  4'd9:  f_band =  870.0e6;  4'd10: f_band =  820.0e6;  4'd11: f_band =  770.0e6;
      4'd12: f_band =  725.0e6;  4'd13: f_band =  680.0e6;  4'd14: f_band =  640.0e6;  default: f_band = 600.0e6;
    endcase
  endfunction

  function automatic real f_fb();
    real dv;
    int  n;
    n = 2 * ndiv[4:1] + ndiv[0];
    if (pre != 2'b00) begin
      dv = (pre == 2'b01) ? -0.1 : (pre == 2'b11) ? 0.1 : 0.0;
      f_fb = f_band(band) * (1.0 + slope * dv) / n;
    end else if (pfd_hold) f_fb = FREF * (1.0 + e_acq);
    else                   f_fb = FREF * (1.0 + e_lock);
  endfunction

  always begin
    #(TREF / 2);
    ref_clk = ~ref_clk;
  end
  always begin
    if (fb_stop || !rst_n) #1000;
    else begin
      #(0.5e12 / f_fb());
      fb_clk = ~fb_clk;
    end
  end

  // ---- observation (REF falling edges) ----------------------------------------------------------------------------
  logic [3:0] trail[$];                 // states entered since the last clear
  int         up_cyc, dn_cyc, wins;     // REF periods of FCUP, FCDN; windows ended
  always @(negedge ref_clk) begin
    if (fcup) up_cyc++;
    if (fcdn) dn_cyc++;
    if (dut.u_cnt.done) wins++;
  end
  always @(seq_state) trail.push_back(seq_state);   // at the REF rising edge, ahead of the checks at falling edges

  task automatic clear_obs();
    trail.delete();
    trail.push_back(seq_state);
    up_cyc = 0; dn_cyc = 0; wins = 0;
  endtask

  function automatic bit visited(input logic [3:0] s);
    visited = 1'b0;
    foreach (trail[i]) if (i > 0 && trail[i] == s) visited = 1'b1;   // entered after the clear
  endfunction

  function automatic string trail_str();
    trail_str = "";
    foreach (trail[i]) trail_str = {trail_str, $sformatf("%0d ", trail[i])};
  endfunction

  // Wait for a state (or time out), in REF periods; returns the periods waited or -1.
  task automatic wait_state(input logic [3:0] s, input int max_ref, output int waited);
    int i;
    waited = -1;
    for (i = 0; i < max_ref && waited < 0; i++) begin
      if (seq_state == s) waited = i;
      else @(negedge ref_clk);
    end
  endtask

  // Wait for n window ends.
  task automatic wait_windows(input int n);
    int w0;
    w0 = wins;
    while (wins < w0 + n) @(negedge ref_clk);
  endtask

  task automatic write_cfg(input logic [4:0] n, input logic [3:0] b, input logic bo, input logic [2:0] t,
                           input logic to, input logic aid, input logic direct);
    @(negedge ref_clk);
    cfg_ndiv = n; cfg_band = b; cfg_band_ovr = bo; cfg_trim = t; cfg_trim_ovr = to; cfg_aid_en = aid;
    cfg_direct = direct;
    #3000 cfg_we = 1'b1;                // the strobe off REF's edges
    #5000 cfg_we = 1'b0;
    for (int i = 0; i < 8 && !dut.wr_seq; i++) @(negedge ref_clk);   // until the sequencer sees the write
    clear_obs();                        // the trail starts with the state the write finds
    @(negedge ref_clk);                 // the sequencer has acted on it
    #1;
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    clear_obs();
  endtask

  // ---- bookkeeping ------------------------------------------------------------------------------------------------
  int passed = 0, failed = 0;
  task automatic verdict(input bit ok, input string line);
    if (ok) passed++; else failed++;
    $display("%s  %s", ok ? "PASS" : "FAIL", line);
  endtask

  function automatic int trim_expect(input real s);
    real best, err;
    trim_expect = 0;
    best = 1.0e9;
    for (int t = 0; t < 8; t++) begin
      err = (6 + t) * 100.0 * s - 455.0;
      if (err < 0.0) err = -err;
      if (err < best) begin best = err; trim_expect = t; end
    end
  endfunction

  initial begin
    int    w, i, k;
    bit    ok, quiet;
    string dl;

    // ---- 1. cold start at N = 16: bias, search, calibration, acquisition, lock --------------------------------
    #100 rst_n = 1'b0;
    #5000;
    do_reset();
    begin : cold
      int t_bias, t_lock;
      bit bias_ok;
      bias_ok = 1'b1;
      for (i = 0; i < 795; i++) begin          // BIAS_CYC = 800: held until the V-to-I floor has settled
        @(negedge ref_clk);
        if (seq_state != S_BIAS || pre != 2'b10 || !pfd_hold || fcup || fcdn || band != 4'd8 || trim != 3'd4)
          bias_ok = 1'b0;
      end
      wait_state(S_SEARCH, 200, t_bias);
      wait_state(S_LOCKED, 5000, t_lock);
      ok = bias_ok && t_bias >= 0 && t_lock >= 0 && band == 4'd10 && trim == 3'd2 && trim_expect(slope) == 2
        && lock && !calfail && !lol && pre == 2'b00 && !pfd_hold && trail.size() == 8
        && trail[0] == S_BIAS && trail[1] == S_SEARCH && trail[2] == S_CAL_LO && trail[3] == S_CAL_HI
        && trail[4] == S_CAL_TRIM && trail[5] == S_ACQ && trail[6] == S_TRACK && trail[7] == S_LOCKED;
      $sformat(dl, "cold start N = 16: BIAS %0d periods (pre VMID, PFD and aid held), band %0d (expect 10), trim %0d (expect 2), lock %0d after %0d more periods, states %s",
               795 + t_bias, band, trim, lock, t_lock, trail_str());
      verdict(ok, dl);
    end

    // ---- 2. monitor: a 0.4% error is not flagged, a 2% window is; lol is sticky; two 2% windows retry --------
    begin : monitor
      bit m04, m2, l2, lk2, m_after, lol_after, lk_after, left;
      int c2;
      wait_windows(1);
      e_lock = 0.004;
      wait_windows(1);                    // a window that began before the change
      m04 = 1'b0;
      for (k = 0; k < 3; k++) begin wait_windows(1); #1 if (mon || lol || !lock) m04 = 1'b1; end
      e_lock = 0.02;                      // just after a window's end: the next window is all at 2%
      wait_windows(1);
      #1 m2 = mon; l2 = lol; lk2 = lock; c2 = last_count;
      e_lock = 0.0;
      wait_windows(1);
      #1 m_after = mon; lol_after = lol; lk_after = lock;
      ok = !m04 && m2 && l2 && !lk2 && !m_after && lol_after && lk_after;
      $sformat(dl, "monitor: 0.4%% for 3 windows flagged %0d; 2%% window: mon %0d lol %0d lock %0d (count %0d); back to 0: mon %0d lol %0d (sticky) lock %0d",
               m04, m2, l2, lk2, c2, m_after, lol_after, lk_after);
      verdict(ok, dl);

      // both signs, and the threshold (3 counts, 1.17%): -2%, +1.2%, -1.2% each flagged, each cleared after
      begin : signs
        real es[3];
        int  cs[3];
        bit  fl[3], cl[3];
        es[0] = -0.02; es[1] = 0.012; es[2] = -0.012;
        ok = 1'b1;
        for (k = 0; k < 3; k++) begin
          e_lock = es[k];
          wait_windows(1);
          #1 fl[k] = mon && !lock; cs[k] = last_count;
          e_lock = 0.0;
          wait_windows(1);
          #1 cl[k] = !mon && lock;
          ok = ok && fl[k] && cl[k] && seq_state == S_LOCKED;
        end
        $sformat(dl, "monitor: -2%% flagged %0d (count %0d), +1.2%% flagged %0d (count %0d), -1.2%% flagged %0d (count %0d); cleared after each: %0d %0d %0d",
                 fl[0], cs[0], fl[1], cs[1], fl[2], cs[2], cl[0], cl[1], cl[2]);
        verdict(ok, dl);
      end

      clear_obs();
      e_lock = 0.02;
      wait_state(S_HOLD, 4 * 260, w);
      left = (w >= 0);
      e_lock = 0.0;
      wait_state(S_LOCKED, 5000, k);
      ok = left && k >= 0 && visited(S_PRESET) && visited(S_SEARCH) && !visited(S_BIAS) && lock && band == 4'd10;
      $sformat(dl, "monitor: 2%% held: retry after %0d periods (two bad windows), relocked %0d, band %0d, states %s",
               w, k >= 0, band, trail_str());
      verdict(ok, dl);
    end

    // ---- 3. a write restarts: N = 14 and a new slope: band 12, trim 7 ---------------------------------------
    // The search takes band 12 (725 MHz at VMID); at this slope its count at VLO stays under 256 (725 x (1 -
    // 0.0355) = 699.3 MHz against 700: band 12 stays above 0.345/V) and trim 7 serves it (below 0.364/V).
    slope = 0.355;
    write_cfg(5'b01110, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_PRESET, 10, w);
    wait_state(S_LOCKED, 6000, k);
    ok = w >= 0 && k >= 0 && ndiv == 5'b01110 && band == 4'd12 && trim == 3'd7 && trim_expect(slope) == 7
      && !visited(S_BIAS) && visited(S_SEARCH) && visited(S_CAL_TRIM) && !lol && !mon;
    $sformat(dl, "write N = 14 while locked: restart at PRESET after %0d periods, ndiv %b, band %0d (expect 12), trim %0d (expect 7), lock %0d, lol %0d (cleared), states %s",
             w, ndiv, band, trim, lock, lol, trail_str());
    verdict(ok, dl);

    // ---- 4. trim 0 from other counts, N = 16 ------------------------------------------------------------------
    slope = 0.7583;
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    ok = k >= 0 && band == 4'd10 && trim == 3'd0 && trim_expect(slope) == 0;
    $sformat(dl, "calibration, slope 0.7583/V: band %0d, trim %0d (expect 0), lock %0d", band, trim, lock);
    verdict(ok, dl);
    slope = 0.56875;

    // ---- 5. direct mode: straight to ACQ with the band and trim written --------------------------------------
    write_cfg(5'b10000, 4'd5, 1'b0, 3'd3, 1'b0, 1'b1, 1'b1);
    wait_state(S_ACQ, 12, w);
    ok = w >= 0 && band == 4'd5 && trim == 3'd3 && pre == 2'b00 && pfd_hold;
    wait_state(S_LOCKED, 3000, k);
    ok = ok && k >= 0 && trail.size() == 5 && trail[1] == S_HOLD && trail[2] == S_ACQ && trail[3] == S_TRACK
      && trail[4] == S_LOCKED && band == 4'd5 && trim == 3'd3;
    $sformat(dl, "direct write (band 5, trim 3) while locked: ACQ %0d periods after the strobe's REF edge, then lock; states %s",
             w, trail_str());
    verdict(ok, dl);

    // direct write during BIAS, just after reset: no bias wait (the model's and loop bench's start)
    do_reset();
    repeat (5) @(negedge ref_clk);
    write_cfg(5'b10000, 4'd9, 1'b0, 3'd5, 1'b0, 1'b1, 1'b1);
    wait_state(S_ACQ, 12, w);
    ok = w >= 0 && band == 4'd9 && trim == 3'd5 && pre == 2'b00 && !visited(S_SEARCH);
    wait_state(S_LOCKED, 3000, k);
    ok = ok && k >= 0;
    $sformat(dl, "direct write during BIAS: ACQ after %0d periods, band %0d trim %0d, lock %0d; states %s",
             w, band, trim, lock, trail_str());
    verdict(ok, dl);

    // ---- 6. overrides: band and trim from the registers, no search, no calibration ---------------------------
    write_cfg(5'b10000, 4'd3, 1'b1, 3'd6, 1'b1, 1'b1, 1'b0);
    wait_state(S_LOCKED, 3000, k);
    ok = k >= 0 && band == 4'd3 && trim == 3'd6 && visited(S_PRESET) && !visited(S_SEARCH) && !visited(S_CAL_LO);
    $sformat(dl, "band and trim overrides (3, 6): band %0d trim %0d, lock %0d; states %s", band, trim, lock, trail_str());
    verdict(ok, dl);

    // band override alone: calibration still runs
    write_cfg(5'b10000, 4'd10, 1'b1, 3'd6, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 4000, k);
    ok = k >= 0 && band == 4'd10 && trim == 3'd2 && !visited(S_SEARCH) && visited(S_CAL_TRIM);
    $sformat(dl, "band override alone (10): band %0d, trim %0d (calibrated, expect 2), lock %0d; states %s",
             band, trim, lock, trail_str());
    verdict(ok, dl);

    // ---- 7. aid disabled: the PFD alone, never a packet --------------------------------------------------------
    e_acq = 0.10;                         // the aid would pump if it ran
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b0, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    ok = k >= 0 && up_cyc == 0 && dn_cyc == 0 && visited(S_ACQ);
    $sformat(dl, "aid disabled: lock %0d, FCUP %0d and FCDN %0d REF periods (expect 0)", lock, up_cyc, dn_cyc);
    verdict(ok, dl);

    // ---- 8. aid stuck one way: three tries, then CALFAIL, parked ----------------------------------------------
    // FB twice as fast (d = -33, beyond the packet cap PMAX = 31): capped rounds follow one another, no hand-over
    // (a round that is not capped would hand over after its packet)
    e_acq = 1.0;
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_CALFAIL, 20000, k);
    begin : stuck3
      int n_acq, n_pre;
      n_acq = 0; n_pre = 0;
      foreach (trail[j]) begin
        if (trail[j] == S_ACQ) n_acq++;
        if (trail[j] == S_PRESET) n_pre++;
      end
      ok = k >= 0 && n_acq == 3 && n_pre == 3 && calfail && !lock && dn_cyc > 0 && up_cyc == 0;
      $sformat(dl, "aid stuck (FB 100%% fast in ACQ, capped rounds, no response): CALFAIL after %0d periods, %0d tries, FCDN %0d periods; calfail %0d",
               k, n_acq, dn_cyc, calfail);
      verdict(ok, dl);
    end
    e_acq = 0.001;

    // parked: nothing moves for 50 us
    clear_obs();
    ok = 1'b1;
    for (i = 0; i < 2500; i++) begin
      @(negedge ref_clk);
      if (seq_state != S_CALFAIL || !calfail || pre != 2'b10 || !pfd_hold || fcup || fcdn || lock) ok = 1'b0;
    end
    $sformat(dl, "CALFAIL parked for 2500 periods: pre %b, pfd_hold %0d, no packets, state %0d", pre, pfd_hold, seq_state);
    verdict(ok, dl);

    // ---- 9. failed calibration (gain reversed: cnt_hi < cnt_lo): three tries, CALFAIL, then a write restarts ----
    slope = -0.3;
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_CALFAIL, 20000, k);
    begin : calfail3
      int n_hi;
      n_hi = 0;
      foreach (trail[j]) if (trail[j] == S_CAL_HI) n_hi++;
      ok = k >= 0 && n_hi == 3 && !visited(S_ACQ) && calfail;
      $sformat(dl, "calibration fails (slope -0.3/V: cnt_hi < cnt_lo): CALFAIL after %0d periods, %0d calibrations, no ACQ; states %s",
               k, n_hi, trail_str());
      verdict(ok, dl);
    end
    slope = 0.56875;
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    ok = k >= 0 && !calfail && band == 4'd10 && trim == 3'd2;
    $sformat(dl, "a write after CALFAIL restarts: calfail %0d, band %0d, trim %0d, lock %0d", calfail, band, trim, lock);
    verdict(ok, dl);

    // ---- 10. no lock within 8 windows (the loop settles 0.8% off): retries, CALFAIL -------------------------
    e_lock = 0.008;
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_CALFAIL, 40000, k);
    begin : nolock
      int n_tr;
      n_tr = 0;
      foreach (trail[j]) if (trail[j] == S_TRACK) n_tr++;
      ok = k >= 0 && n_tr == 3 && !visited(S_LOCKED);
      $sformat(dl, "no lock (FB 0.8%% off in TRACK, |count - 256| = 2): CALFAIL after %0d periods, %0d tries, last count %0d",
               k, n_tr, last_count);
      verdict(ok, dl);
    end
    e_lock = 0.0;

    // ---- 11. stopped FB while locked: flagged at once (count 0), retries, CALFAIL, no hang -------------------
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    wait_windows(1);
    fb_stop = 1'b1;
    clear_obs();
    wait_windows(2);
    #1 ok = k >= 0 && mon && lol && !lock && last_count == 11'd0;
    $sformat(dl, "FB stopped while locked: next window count %0d, mon %0d, lol %0d, lock %0d", last_count, mon, lol, lock);
    verdict(ok, dl);
    wait_state(S_CALFAIL, 20000, k);
    ok = k >= 0 && calfail && mon && pre == 2'b10 && pfd_hold && !fcup && !fcdn;
    $sformat(dl, "FB stopped: CALFAIL after %0d more periods (no hang), mon %0d, parked pre %b; states %s",
             k, mon, pre, trail_str());
    verdict(ok, dl);

    // a write with FB still stopped: mon cleared by the write, then set by the search's count of 0 (any state)
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    begin : stopped_search
      bit m_wr;
      #1 m_wr = mon;
      wait_state(S_CAL_LO, 2000, k);
      ok = k >= 0 && !m_wr && mon && last_count == 11'd0 && band == 4'd0;
      $sformat(dl, "FB stopped, write: mon %0d after the write, %0d in CAL_LO after the search (count %0d, band %0d)",
               m_wr, mon, last_count, band);
      verdict(ok, dl);
    end
    fb_stop = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "pll_seq test failed");
    $finish;
  end

endmodule
