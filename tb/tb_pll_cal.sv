// tb_pll_cal: self-checking test of pll_seq's serial gain calibration (RV-11) against the one-cycle formula
// (Icarus and Verilator --binary).
//
// pll_seq runs alone with cfg_band_ovr = 1 and cfg_trim_ovr = 0, so each try goes PRESET -> CAL_LO -> CAL_HI ->
// CAL_TRIM (no search, and no band step in CAL_LO). The bench is the FB window counter: after each cnt_start in
// CAL_LO (CAL_HI) it answers with one cnt_done carrying the chosen cnt_lo (cnt_hi); at every other period
// cnt_count holds a pseudo-random word, so a count read at the wrong period shows. Each pair is one write (a fresh
// try count) and one try; its outcome is the trim with which the sequencer leaves CAL_TRIM for ACQ, or a failed
// try (HOLD with hold_fail), compared with the reference below, computed here from the formula the one-cycle
// arithmetic used (pll_ctrl.sv, states 4 and 5):
//   a failed try if cnt_hi <= cnt_lo, cnt_lo == 0 or 26000 (cnt_hi - cnt_lo) < G (cnt_hi + cnt_lo);
//   else trim = the first t in 0..7 minimising |(6 + t)(cnt_hi - cnt_lo) 1000 - G (cnt_hi + cnt_lo)|,
// with G = CAL_G_MILLI. Each pair also checks that the band stays at cfg_band, that the counts were taken at the
// taps (pre VLO in CAL_LO, VHI in CAL_HI) and that a trim comes after exactly SETTLE_TAP periods of CAL_TRIM.
//
// First the reference itself, on seven pairs worked by hand for G = 455. Then four values of G, one pll_seq each
// (its clock runs only while its turn lasts), one after the other: 455 (the design), 16383 (the largest the sums
// allow), 1, and 2000 (exact ties at every one of the seven midpoints). Cases for each G:
//   ties    every pair (cnt_lo, cnt_hi) in 1..2047 on a midpoint, (13 + 2t) 1000 D = 2 G S for t in 0..6 (the first
//           t must win), and every pair on the gain check's edge, 26000 D = G S (not a failure); but for G = 2000
//           (639 midpoints: time) each with its four neighbours (cnt_lo +- 1, cnt_hi +- 1). The number of midpoints
//           found is checked against a count made apart from this bench (a Python loop over the same conditions):
//           28 for G = 455, 639 for 2000, and none for 16383 (a midpoint needs D > S) or 1 (it needs S > 6500 D);
//   boundaries  for each of the 7 midpoints and the gain check's edge (X D against 2 G S, X = (13 + 2t) 1000 or
//           52000), up to 40 values of D spread from 1 to the largest that keeps cnt_hi in range, the two pairs
//           nearest it, one each side (S of D's parity: the largest with 2 G S <= X D, and the next);
//   edges   counts 0, 1, 2, 1023, 1024, 2046, 2047 against each other, and hi = lo + 1 for lo in 1..128 and a few
//           up to 2046;
//   random  pseudo-random pairs (3000 for G = 455, 500 for 16383 and 1, 1000 for 2000) from a fixed seed a G (a
//           32-bit LCG, the same in both simulators): a fifth uniform over 0..2047 each, two fifths with D/S spread
//           from half the gain check's edge (G / 52000) to 1.5 times the midpoint of trims 0 and 1 (12 G / 52000, at
//           most 1), two fifths within about a count of a midpoint.
// One line a case (pairs checked, mismatches, outcomes seen), then "N passed, M failed"; a failed case exits with
// $fatal at the end.

`timescale 1ps / 1ps

module tb_pll_cal;

  localparam int TREF       = 20000;  // ps
  localparam int SETTLE_TAP = 45;     // the least pll_seq allows (the serial arithmetic's 44 steps)
  localparam int NG         = 4;      // values of G
  localparam logic [3:0] S_CAL_LO = 4'd3, S_CAL_HI = 4'd4, S_CAL_TRIM = 4'd5, S_ACQ = 4'd6, S_HOLD = 4'd9;
  localparam logic [3:0] BAND = 4'd5; // cfg_band: must hold through every calibration (no band step)

  // each G's figures: CAL_G_MILLI, midpoints in range (the count made apart from this bench), random pairs,
  // neighbours of each tie, the LCG's seed
  function automatic int g_of(input int i);
    case (i) 0: g_of = 455; 1: g_of = 16383; 2: g_of = 1; default: g_of = 2000; endcase
  endfunction
  function automatic int nties_of(input int i);
    case (i) 0: nties_of = 28; 1: nties_of = 0; 2: nties_of = 0; default: nties_of = 639; endcase
  endfunction
  function automatic int nrand_of(input int i);
    case (i) 0: nrand_of = 3000; 1: nrand_of = 500; 2: nrand_of = 500; default: nrand_of = 1000; endcase
  endfunction

  // ---- the four pll_seq, one clocked at a time (gi) -------------------------------------------------------------
  logic        clk = 1'b0, rst_n = 1'b1, wr = 1'b0;
  logic        cnt_done = 1'b0;
  logic [10:0] cnt_count = '0;
  int          gi = 0;                // the pll_seq under test
  wire         start_a[NG], hf_a[NG];
  wire  [1:0]  pre_a[NG];
  wire  [3:0]  band_a[NG], state_a[NG];
  wire  [2:0]  trim_a[NG];

  for (genvar g = 0; g < NG; g++) begin : inst
    localparam int GV = (g == 0) ? 455 : (g == 1) ? 16383 : (g == 2) ? 1 : 2000;   // g_of(g)
    wire        on = (gi == g);       // gi changes only while clk is low: no clock glitch
    wire        clk_l = clk & on, wr_l = wr & on, done_l = cnt_done & on;
    wire        cnt_start, cnt_long, lost_ack, fc_hold, pfd_hold, lock, lol, mon, calfail;
    wire  [1:0] pre;
    wire  [3:0] band, seq_state;
    wire  [2:0] trim;
    wire [10:0] last_count;
    pll_seq #(.BIAS_CYC(2), .SETTLE_TAP(SETTLE_TAP), .SETTLE_BAND(1), .CAL_G_MILLI(GV)) dut (
      .ref_clk (clk_l), .rst_ref_n (rst_n), .wr (wr_l), .cfg_band (BAND), .cfg_band_ovr (1'b1), .cfg_trim (3'd3),
      .cfg_trim_ovr (1'b0), .cfg_aid_en (1'b1), .cfg_direct (1'b0), .cnt_start, .cnt_long, .cnt_done (done_l),
      .cnt_count, .lost_ref (1'b0), .lost_ack, .fc_hold, .fc_active (1'b0), .fc_stuck (1'b0), .pre,
      .pfd_hold, .band, .trim, .lock, .lol, .mon, .calfail, .last_count, .seq_state);
    assign start_a[g] = cnt_start;
    assign hf_a[g]    = dut.hold_fail;
    assign pre_a[g]   = pre;
    assign band_a[g]  = band;
    assign state_a[g] = seq_state;
    assign trim_a[g]  = trim;
  end

  wire        cnt_start = start_a[gi];
  wire        hold_fail = hf_a[gi];
  wire  [1:0] pre       = pre_a[gi];
  wire  [3:0] band      = band_a[gi];
  wire  [3:0] seq_state = state_a[gi];
  wire  [2:0] trim      = trim_a[gi];
  int         G;                      // CAL_G_MILLI of the pll_seq under test

  always begin
    #(TREF / 2);
    clk = ~clk;
  end

  // ---- the pseudo-random sources: x <- 1664525 x + 1013904223 (mod 2^32), one for the pairs, one for the noise ----
  int unsigned lcg, lcg_n = 32'd1000;
  function automatic int unsigned rnd(input int unsigned n);   // 0 .. n - 1
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    rnd = (lcg >> 8) % n;
  endfunction
  function automatic logic [10:0] noise();
    lcg_n = lcg_n * 32'd1664525 + 32'd1013904223;
    noise = lcg_n[26:16];
  endfunction

  // ---- the bench's window counter: one done a period after each cnt_start in CAL_LO or CAL_HI --------------------
  int          v_lo, v_hi;            // the pair under test
  bit          armed = 1'b0;
  logic [3:0]  armed_state;
  int          tap_bad = 0;           // counts taken at the wrong tap
  always @(negedge clk) begin
    cnt_done  = 1'b0;
    cnt_count = noise();              // noise outside the done period
    if (armed) begin
      cnt_done  = 1'b1;
      cnt_count = 11'(armed_state == S_CAL_LO ? v_lo : v_hi);
      armed     = 1'b0;
    end
    if (cnt_start && (seq_state == S_CAL_LO || seq_state == S_CAL_HI)) begin
      armed       = 1'b1;
      armed_state = seq_state;
      if (pre != (seq_state == S_CAL_LO ? 2'b01 : 2'b11)) tap_bad++;
    end
  end

  // ---- the reference: the one-cycle formula ------------------------------------------------------------------------
  function automatic int ref_trim(input int lo, input int hi);   // -1: a failed try
    longint d, s, e, best;
    if (hi <= lo || lo == 0) return -1;
    d = hi - lo;
    s = hi + lo;
    if (26000 * d < longint'(G) * s) return -1;
    ref_trim = 0;
    best = -1;
    for (int t = 0; t < 8; t++) begin
      e = (6 + t) * d * 1000 - longint'(G) * s;
      if (e < 0) e = -e;
      if (best < 0 || e < best) begin best = e; ref_trim = t; end
    end
  endfunction

  // ---- one pair: a write, one try, its outcome --------------------------------------------------------------------
  int n_pairs, n_bad, n_out[9];       // pairs, mismatches, outcomes seen (0..7 trims, 8 failed tries)
  int n_shown = 0;
  task automatic run_pair(input int lo, input int hi);
    int  got, want, i, trim_cyc;
    bit  saw_hi, band_ok;
    want = ref_trim(lo, hi);
    v_lo = lo;
    v_hi = hi;
    @(negedge clk) wr = 1'b1;
    @(negedge clk) wr = 1'b0;
    got = -2;                         // no outcome yet
    saw_hi = 1'b0;
    band_ok = 1'b1;
    trim_cyc = 0;
    for (i = 0; i < 400 && got == -2; i++) begin
      @(negedge clk);
      if (band != BAND) band_ok = 1'b0;
      if (seq_state == S_CAL_HI) saw_hi = 1'b1;
      if (seq_state == S_CAL_TRIM) trim_cyc++;
      if (saw_hi && seq_state == S_ACQ)                      got = int'(trim);
      else if (saw_hi && seq_state == S_HOLD && hold_fail)     got = -1;
    end
    n_pairs++;
    n_out[got < 0 ? 8 : got]++;
    if (got != want || !band_ok || (got >= 0 && trim_cyc != SETTLE_TAP)) begin
      n_bad++;
      if (n_shown < 10) begin
        n_shown++;
        $display("#   G = %0d: cnt_lo %0d cnt_hi %0d: got %0d, expect %0d (-1 a failed try, -2 no outcome in 400 periods), CAL_TRIM %0d periods, band held %0d",
                 G, lo, hi, got, want, trim_cyc, band_ok);
      end
    end
  endtask

  // a pair and its four neighbours (counts kept in 0..2047)
  task automatic run_with_neighbours(input int lo, input int hi, input bit neigh);
    run_pair(lo, hi);
    if (!neigh) return;
    if (lo > 0)    run_pair(lo - 1, hi);
    if (lo < 2047) run_pair(lo + 1, hi);
    if (hi > 0)    run_pair(lo, hi - 1);
    if (hi < 2047) run_pair(lo, hi + 1);
  endtask

  function automatic string outcomes();
    outcomes = $sformatf("failed %0d, trims 0..7:", n_out[8]);
    for (int t = 0; t < 8; t++) outcomes = {outcomes, $sformatf(" %0d", n_out[t])};
  endfunction

  task automatic case_start();
    n_pairs = 0; n_bad = 0; tap_bad = 0;
    foreach (n_out[i]) n_out[i] = 0;
  endtask

  int passed = 0, failed = 0;
  task automatic verdict(input bit ok, input string line);
    if (ok) passed++; else failed++;
    $display("%s  %s", ok ? "PASS" : "FAIL", line);
  endtask

  // a run that hangs fails (the whole test is about 30 ms of simulated time)
  initial begin
    #200000000000;
    $display("FAIL  the test did not end within 200 ms of simulated time");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "pll_seq calibration test failed");
  end

  initial begin
    int lo, hi, d, s, t, n_ties, n_edge, k, u, x, dmax, n_reach, n_miss, n0, nrand;
    longint num;
    real r_lo, r_hi;
    int cnts[7];
    string dl, nb;
    bit started, neigh;
    #100 rst_n = 1'b0;                // an edge for every pll_seq's asynchronous reset, clocked or not
    repeat (3) @(negedge clk);
    rst_n = 1'b1;                     // every pll_seq in BIAS; each runs when its clock does
    // the reference itself on known answers, G = 455: the target 455 S / (1000 D) against 6 + t
    G = 455;
    begin : known
      int ok_n;
      ok_n = 0;
      if (ref_trim(93, 107) == 0)     ok_n++;   // D 14, S 200: 6.5, the tie of 0 and 1: the first, 0
      if (ref_trim(287, 313) == 4)    ok_n++;   // D 26, S 600: 10.5, the tie of 4 and 5: 4
      if (ref_trim(100, 110) == 4)    ok_n++;   // D 10, S 210: 9.56
      if (ref_trim(393, 407) == 7)    ok_n++;   // D 14, S 800: 26, on the gain check's edge (26000 D = 455 S)
      if (ref_trim(394, 407) == -1)   ok_n++;   // D 13, S 801: 28.0, past the edge: a failed try
      if (ref_trim(2047, 2047) == -1) ok_n++;   // D 0: a failed try
      if (ref_trim(1, 2) == 0)        ok_n++;   // D 1, S 3: 1.4
      verdict(ok_n == 7, $sformatf("the reference formula on 7 pairs worked by hand (G = 455: two ties, the gain check's edge each side, D = 0): %0d of 7 right", ok_n));
    end

    for (gi = 0; gi < NG; gi++) begin
      G     = g_of(gi);
      nrand = nrand_of(gi);
      neigh = (G != 2000);
      lcg   = 32'(gi + 1);
      started = 1'b0;
      for (int i = 0; i < 20 && !started; i++) begin @(negedge clk); started = (seq_state == S_CAL_LO); end
      if (!started) verdict(1'b0, $sformatf("G = %0d: no CAL_LO within 20 periods of its clock's start (state %0d)", G, seq_state));

      // ---- ties: every midpoint in range, and the gain check's edge, each with its neighbours -----------------------
      case_start();
      n_ties = 0;
      n_edge = 0;
      for (d = 1; d <= 2046; d++) begin
        for (t = 0; t < 7; t++) begin
          num = longint'(13 + 2 * t) * 1000 * d;          // = 2 G S on the midpoint between t and t + 1
          if (num % (2 * G) == 0) begin
            s = int'(num / (2 * G));
            if ((s - d) % 2 == 0 && (s - d) / 2 >= 1 && (s + d) / 2 <= 2047) begin
              n_ties++;
              run_with_neighbours((s - d) / 2, (s + d) / 2, neigh);
            end
          end
        end
        num = 26000 * longint'(d);                        // = G S on the gain check's edge
        if (num % G == 0) begin
          s = int'(num / G);
          if ((s - d) % 2 == 0 && (s - d) / 2 >= 1 && (s + d) / 2 <= 2047) begin
            n_edge++;
            run_with_neighbours((s - d) / 2, (s + d) / 2, neigh);
          end
        end
      end
      nb = neigh ? ", each with its 4 neighbours" : "";
      $sformat(dl, "G = %0d, ties: %0d midpoints (expect %0d) and %0d gain-check edges%s: %0d pairs, %0d mismatches, %0d counts off their tap; %s",
               G, n_ties, nties_of(gi), n_edge, nb, n_pairs, n_bad, tap_bad, outcomes());
      verdict(n_ties == nties_of(gi) && n_bad == 0 && tap_bad == 0, dl);

      // ---- boundaries: the nearest S each side of each midpoint and of the gain check's edge, for up to 40 D each ---
      case_start();
      n_reach = 0;
      n_miss = 0;
      for (t = 0; t < 8; t++) begin
        n0 = n_pairs;
        x = (t < 7) ? (13 + 2 * t) * 1000 : 52000;       // the boundary: X D against 2 G S
        dmax = int'(longint'(4094) * 2 * G / (x + 2 * G)); // the largest D with hi = (S + D) / 2 in range
        if (dmax > 2046) dmax = 2046;
        if (x > 2 * G && dmax >= 1) n_reach++;            // in range: cnt_lo >= 1 (S > D) and a D >= 1
        for (k = 0; k < 40 && k < dmax; k++) begin
          d = (dmax <= 40) ? k + 1 : 1 + int'(longint'(dmax - 1) * k / 39);
          s = int'(longint'(x) * d / (2 * G));            // the largest S with 2 G S <= X D ...
          if ((s - d) % 2 != 0) s--;                      // ... of D's parity
          for (u = 0; u < 2; u++) begin                   // and the next one above, with 2 G S > X D
            if (s >= d && (s - d) / 2 >= 1 && (s + d) / 2 <= 2047) run_pair((s - d) / 2, (s + d) / 2);
            s += 2;
          end
        end
        if (x > 2 * G && dmax >= 1 && n_pairs == n0) n_miss++;   // a boundary in range with no pair run
      end
      $sformat(dl, "G = %0d, boundaries (the nearest S each side, up to 40 D spread to the range's end; in range: %0d of the 8, 7 midpoints and the gain check's edge): %0d pairs, %0d mismatches, %0d counts off their tap; %s",
               G, n_reach, n_pairs, n_bad, tap_bad, outcomes());
      verdict(n_miss == 0 && n_bad == 0 && tap_bad == 0, dl);

      // ---- edges: the counts' ends against each other, and hi = lo + 1 ----------------------------------------------
      case_start();
      cnts[0] = 0; cnts[1] = 1; cnts[2] = 2; cnts[3] = 1023; cnts[4] = 1024; cnts[5] = 2046; cnts[6] = 2047;
      foreach (cnts[i]) foreach (cnts[j]) run_pair(cnts[i], cnts[j]);
      for (lo = 1; lo <= 128; lo++) run_pair(lo, lo + 1);
      for (lo = 256; lo <= 2046; lo += 255) run_pair(lo, lo + 1);
      run_pair(2046, 2047);
      $sformat(dl, "G = %0d, edges (counts 0, 1, 2, 1023, 1024, 2046, 2047 each way; hi = lo + 1): %0d pairs, %0d mismatches, %0d counts off their tap; %s",
               G, n_pairs, n_bad, tap_bad, outcomes());
      verdict(n_pairs > 0 && n_bad == 0 && tap_bad == 0, dl);

      // ---- random pairs ---------------------------------------------------------------------------------------------
      case_start();
      for (int i = 0; i < nrand; i++) begin
        u = int'(rnd(5));
        if (u == 0) begin                                 // uniform: mostly hi <= lo or far from any boundary
          lo = int'(rnd(2048));
          hi = int'(rnd(2048));
        end else begin
          s = 2 + int'(rnd(4093));                        // S in 2..4094
          if (u <= 2) begin                               // D/S from half the gain check's edge to 1.5 times the
            r_lo = G / 52000.0;                           // midpoint of trims 0 and 1 (at most 1)
            r_hi = 12.0 * G / 52000.0;
            if (r_hi > 1.0) r_hi = 1.0;
            d = int'(s * (r_lo + (r_hi - r_lo) * rnd(1000000) / 1.0e6));
          end else begin                                  // within a count of the midpoint of trims t and t + 1
            t = int'(rnd(7));
            d = int'(2.0 * G * s / ((13 + 2 * t) * 1000.0)) + int'(rnd(3)) - 1;
          end
          if (d > s) d = s;
          if (d < 0) d = 0;
          if ((s - d) % 2 != 0) s = (s < 4094) ? s + 1 : s - 1;   // S and D of one parity
          lo = (s - d) / 2;
          hi = (s + d) / 2;
          if (hi > 2047) begin lo -= hi - 2047; hi = 2047; end
          if (lo < 0) lo = 0;
        end
        run_pair(lo, hi);
      end
      $sformat(dl, "G = %0d, random (seed %0d): %0d pairs, %0d mismatches, %0d counts off their tap; %s",
               G, gi + 1, n_pairs, n_bad, tap_bad, outcomes());
      verdict(n_pairs == nrand && n_bad == 0 && tap_bad == 0, dl);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "pll_seq calibration test failed");
    $finish;
  end

endmodule
