// tb_pll_seq: self-checking test of pll_ctrl's sequencer, counts, monitor, retries and REF watchdog, in Icarus and
// in Verilator --binary.
//
// The FB source is behavioural, a stand-in for the analog loop that the sequencer's decisions need and no more:
//   pre != 00 (a tap):   f_FB = f_band(band) * scale * (1 + slope * (V_tap - VMID)) / N, V_tap - VMID = -0.1, 0,
//                        +0.1 V;
//   pre == 00, PFD held (the aid acts):    f_FB = f_ref * (1 + e_acq);
//   pre == 00, PFD free (the loop tracks): f_FB = f_ref * (1 + e_lock);
// and fb_stop stops it. f_band is a made-up table of VMID frequencies, 1500 to 600 MHz, falling with the band
// code, with at least 2.5% between each band and N * f_ref at the N used here; `scale` (1 but in the retry cases)
// moves the whole table, as a die's drift would, so that a new search takes another band. The calibration sees
// (cnt_hi - cnt_lo)/(cnt_hi + cnt_lo) = 0.1 V * slope, so the trim expected is the t minimising
// |(6 + t) * 100 * slope - 455| (pll_ctrl.sv: CAL_TRIM, CAL_G_MILLI = 455): slope 0.56875/V gives trim 2 and 0.7583
// gives 0 (each at its trim's centre, 4.55/(6 + t)); 0.355 gives 7 (trim 7 below 0.364/V).
// Two forced modes set FB whatever the outputs: f_force > 0, FB free-running at f_force; fb_sync > 0, FB slaved to
// REF, a rising edge every fb_sync REF periods at a REF falling edge + fb_off_ps + a jitter of up to +-fb_jit_ps
// (the bench's LCG, the same in both simulators).
// REF can be stopped (ref_stop: at its next edge to the level ref_lvl, stuck high or low) and restarted (ref_stop
// cleared at any time: the next edge comes half a period later, so the phase is whatever the restart's time
// makes it). A monitor counts the rises of the watchdog's flag (pll_wd's `lost`) inside and outside the REF-loss
// cases; outside them it must never rise (the last line). For REF stopped a few FB periods (RV-17) an observer at
// REF's rising edges checks each state transition against the allowed set and each window the sequencer takes
// against the FB edges of the stop (pll_cnt's own count); REF lost in HOLD (RV-18) is timed against the watchdog.
// One line a case, then "N passed, M failed"; a failed case exits with $fatal at the end.

`timescale 1ps / 1ps

module tb_pll_seq;

  localparam int  TREF  = 20000;        // ps, 50 MHz
  localparam real FREF  = 50.0e6;
  localparam logic [3:0] S_BIAS = 4'd0, S_PRESET = 4'd1, S_SEARCH = 4'd2, S_CAL_LO = 4'd3, S_CAL_HI = 4'd4,
                         S_CAL_TRIM = 4'd5, S_ACQ = 4'd6, S_TRACK = 4'd7, S_LOCKED = 4'd8, S_HOLD = 4'd9,
                         S_CALFAIL = 4'd10, S_LOST = 4'd11;
  localparam int  HELD_WINS = 8;        // pll_ctrl's default: windows of held lock that clear the try count
  localparam int  HOLD_PS   = 5000000;  // REF held stopped in the REF-loss cases: 5 us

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
  real scale  = 1.0;                    // the band table's drift
  bit  fb_stop = 1'b0;
  real f_force = 0.0;                   // > 0: FB free-running at this frequency, whatever the outputs
  int  fb_sync = 0;                     // > 0: FB slaved to REF, a rising edge every fb_sync REF periods ...
  int  fb_off_ps = 0, fb_jit_ps = 0;    // ... at a REF falling edge + fb_off_ps +- up to fb_jit_ps

  // the bench's pseudo-random source (FB jitter): x <- 1664525 x + 1013904223 (mod 2^32)
  int unsigned lcg = 32'd12345;
  function automatic int jitter(input int a);   // -a .. a
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    jitter = int'((lcg >> 8) % (2 * a + 1)) - a;
  endfunction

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
    if (f_force > 0.0) f_fb = f_force;
    else if (pre != 2'b00) begin
      dv = (pre == 2'b01) ? -0.1 : (pre == 2'b11) ? 0.1 : 0.0;
      f_fb = f_band(band) * scale * (1.0 + slope * dv) / n;
    end else if (pfd_hold) f_fb = FREF * (1.0 + e_acq);
    else                   f_fb = FREF * (1.0 + e_lock);
  endfunction

  bit   ref_stop = 1'b0;                // 1: REF stops at its next edge to ref_lvl and stays there
  logic ref_lvl  = 1'b0;
  bit   ref_held = 1'b0;                // REF is standing
  always begin
    #(TREF / 2);
    if (ref_stop && ref_clk == ref_lvl) begin
      ref_held = 1'b1;
      wait (!ref_stop);                 // restarted: the next edge half a period on, at the restart's phase
      ref_held = 1'b0;
    end else ref_clk = ~ref_clk;
  end
  always begin
    if (fb_stop || !rst_n) #1000;
    else if (fb_sync > 0) begin : slaved
      longint tb, tr;                   // a REF falling edge; the next rising edge of FB
      @(negedge ref_clk);
      fb_clk = 1'b0;
      tb = longint'($time);
      while (fb_sync > 0 && !fb_stop && rst_n) begin
        tr = tb;
        while (tr <= longint'($time)) begin       // the next slot still ahead (fb_sync or fb_off_ps may have changed)
          tb += fb_sync * TREF;
          tr = tb + fb_off_ps + jitter(fb_jit_ps);
        end
        #(tr - longint'($time)) fb_clk = 1'b1;
        #(fb_sync * TREF / 2) fb_clk = 1'b0;
      end
    end else begin
      #(0.5e12 / f_fb());
      fb_clk = ~fb_clk;
    end
  end

  // ---- observation (REF falling edges) ----------------------------------------------------------------------------
  logic [3:0] trail[$];                 // states entered since the last clear
  int         trail_n[$];               // ... and the REF period (ref_n) of each entry
  int         up_cyc, dn_cyc, wins;     // REF periods of FCUP, FCDN; windows ended
  int         ref_n = 0;                // REF falling edges since time 0
  int         fb_n = 0, fb_at_fall = 0; // FB rising edges since time 0; their count at REF's last falling edge
  time        t_ref_fall = 0;           // REF's last falling edge
  always @(negedge ref_clk) begin
    ref_n++;
    t_ref_fall = $time;
    fb_at_fall = fb_n;
    if (fcup) up_cyc++;
    if (fcdn) dn_cyc++;
    if (dut.u_cnt.done) wins++;
  end
  always @(posedge fb_clk) fb_n++;
  always @(seq_state) begin             // at the REF rising edge, ahead of the checks at falling edges
    trail.push_back(seq_state);
    trail_n.push_back(ref_n);
  end

  task automatic clear_obs();
    trail.delete();
    trail_n.delete();
    trail.push_back(seq_state);
    trail_n.push_back(ref_n);
    up_cyc = 0; dn_cyc = 0; wins = 0;
  endtask

  // The watchdog (RV-10): rises of `lost` inside and outside the REF-loss cases, its longest run of FB edges with
  // REF's count still (q), and any move of an output away from the lost values while `watch` is set.
  bit mon_on = 1'b0, loss_case = 1'b0, watch = 1'b0;
  int lost_in = 0, lost_out = 0, q_max = 0, glitches = 0;
  int lost_want = 10;                   // rises expected in the REF-loss cases (the short stops add theirs)
  always @(posedge dut.u_wd.lost) if (mon_on) begin
    if (loss_case) lost_in++;
    else begin
      lost_out++;
      $display("#   lost rose outside a REF-loss case at %0t ps, state %0d", $time, seq_state);
    end
  end
  always @(posedge fb_clk) if (int'(dut.u_wd.q) > q_max) q_max = int'(dut.u_wd.q);

  // the outputs as the watchdog's override drives them
  function automatic bit lost_outs();
    lost_outs = !lock && lol && mon && !fcup && !fcdn && pfd_hold && pre == 2'b10;
  endfunction
  always @(lock or lol or mon or fcup or fcdn or pfd_hold or pre) if (watch && !lost_outs()) glitches++;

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

  // Wait for n window ends (or time out: 300 REF periods a window).
  task automatic wait_windows(input int n);
    int w0, i;
    w0 = wins;
    for (i = 0; i < 300 * n && wins < w0 + n; i++) @(negedge ref_clk);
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
    mon_on = 1'b1;
  endtask

  // ---- bookkeeping ------------------------------------------------------------------------------------------------
  int passed = 0, failed = 0;
  task automatic verdict(input bit ok, input string line);
    if (ok) passed++; else failed++;
    $display("%s  %s", ok ? "PASS" : "FAIL", line);
  endtask

  // A lost REF (RV-10), from the state the caller has set up: REF stops at its next edge to `lvl`; the FB edges
  // from REF's last falling edge to `lost` with the outputs showing the lost values (lock 0, lol 1, mon 1, fcup 0,
  // fcdn 0, pfd_hold 1, pre 10) must be <= 9 (WD_FB + 3); they must stay so, and the state stand, for HOLD_PS; REF
  // restarts phase_ps after that (an arbitrary phase); the outputs must not leave the lost values until the
  // sequencer has left LOST; the states visited from the stop must read `want`, ending in s_end (LOCKED, or
  // CALFAIL), with band want_b and trim want_t (-1: as before the loss), calfail = want_cf, and one rise of `lost`.
  // need_pump: REF must have stopped with FCUP or FCDN high (in an aid's packet).
  task automatic ref_loss(input string what, input logic lvl, input int phase_ps, input string want,
                          input logic [3:0] s_end, input int want_b, input int want_t, input bit want_cf,
                          input bit need_pump);
    int         n_fb, n_bad, i, k, r_restart, r_back, in0, shift, eb, et;
    bit         shown, pump0, halted, ok;
    logic [3:0] st0, b0;
    logic [2:0] tr0;
    time        t_stop, t_show, t_restart;
    string      dl, pump_s, lvl_s;
    st0 = seq_state; b0 = band; tr0 = trim;
    eb = (want_b < 0) ? int'(band) : want_b;
    et = (want_t < 0) ? int'(trim) : want_t;
    in0 = lost_in;
    loss_case = 1'b1;
    glitches = 0;
    clear_obs();
    ref_lvl = lvl;
    ref_stop = 1'b1;
    t_stop = $time;
    lvl_s = lvl ? "high" : "low";
    // the override: the FB edge (counted from REF's last falling edge) at which `lost` is up and every output
    // shows it; the aid's lines as REF came to a stand (the first FB edge that finds it standing)
    shown = 1'b0;
    halted = 1'b0;
    pump0 = 1'b0;
    pump_s = "";
    n_fb = -1;
    t_show = 0;
    for (i = 0; i < 200 && !shown; i++) begin
      @(posedge fb_clk);
      #1;
      if (ref_held && !halted) begin
        halted = 1'b1;
        pump0 = fcup || fcdn;
        if (need_pump) pump_s = fcup ? " in an FCUP packet" : fcdn ? " in an FCDN packet" : " (no packet)";
      end
      if (ref_held && dut.u_wd.lost && lost_outs()) begin
        shown = 1'b1;
        n_fb = fb_n - fb_at_fall;
        t_show = $time - 1 - t_ref_fall;
        watch = 1'b1;
      end
    end
    // held: the outputs stay, the REF domain stands
    n_bad = 0;
    while ($time < t_stop + HOLD_PS) begin
      @(posedge fb_clk);
      #1;
      if (!lost_outs() || seq_state != st0 || band != b0 || trim != tr0) n_bad++;
    end
    // REF back, at another phase
    #(phase_ps);
    ref_stop = 1'b0;
    t_restart = $time;
    shift = int'((t_restart + TREF / 2 - t_ref_fall) % TREF);
    r_restart = ref_n;
    wait_state(S_LOST, 10, k);
    r_back = -1;
    for (i = 0; i < 20 && seq_state == S_LOST; i++) @(negedge ref_clk);
    if (seq_state != S_LOST) r_back = ref_n - r_restart;
    watch = 1'b0;
    if (k >= 0 && r_back >= 0) wait_state(s_end, 6000, k);
    ok = shown && n_fb >= 1 && n_fb <= 9 && n_bad == 0 && glitches == 0 && k >= 0 && trail_str() == want
      && calfail == want_cf && lock == (s_end == S_LOCKED) && band == 4'(eb) && trim == 3'(et)
      && lost_in - in0 == 1 && !dut.u_wd.lost && !dut.lost_ref && (!need_pump || pump0);
    $sformat(dl, "REF lost in %s, stopped %s%s: lost and its values on the outputs at FB edge %0d after REF's last fall (%0d ps; expect <= 9 edges), held %0d us (%0d samples off, %0d glitches to LOST's exit), restarted %0d ps off the old phase; LOST left %0d REF periods on, state %0d reached %0d periods after the restart; band %0d trim %0d (expect %0d %0d; before the loss %0d %0d), calfail %0d; states %s(expect %s)",
             what, lvl_s, pump_s, n_fb, int'(t_show), HOLD_PS / 1000000, n_bad, glitches, shift, r_back, s_end,
             ref_n - r_restart, band, trim, eb, et, b0, tr0, calfail, trail_str(), want);
    verdict(ok, dl);
    loss_case = 1'b0;
  endtask

  // No false flag: `lost` must not rise while REF runs, for n_ref REF periods with FB as the caller forced it.
  task automatic no_flag(input string what, input int n_ref);
    int  out0, f0, r0;
    bit  ok;
    string dl;
    out0 = lost_out;
    repeat (10) @(negedge ref_clk);                     // FB in its new mode (the generator changes at an edge)
    q_max = 0;
    f0 = fb_n; r0 = ref_n;
    ok = !dut.u_wd.lost;
    repeat (n_ref) begin
      @(negedge ref_clk);
      if (dut.u_wd.lost) ok = 1'b0;
    end
    ok = ok && lost_out == out0;
    $sformat(dl, "no false flag, FB %s: %0d REF periods, FB/REF measured %.4f, lost rose %0d times, the watchdog's q at most %0d (a flag needs 6)",
             what, ref_n - r0, real'(fb_n - f0) / (ref_n - r0), lost_out - out0, q_max);
    verdict(ok, dl);
  endtask

  // ---- REF stopped for a few FB periods (RV-17) and lost in HOLD (RV-18) ------------------------------------------
  // At each REF rising edge: the state's transition against the sequencer's allowed set; the FB edges (the window
  // counter's own count, bin_fb) between the last rising edge before a stop and the first after it (the gap, armed
  // when REF is restarted); each window the sequencer takes (pll_seq's `done`) that counts any of the gap's FB edges
  // (its FB edges are base + 1 .. base + count); and, while r17 is set, rises of the sequencer's own mon flop at an
  // edge that does not enter LOST (a window's verdict).
  logic [11:0] fb_at_rise = '0;          // the FB count at REF's last rising edge
  logic [11:0] g0 = '0, g1 = '0;         // the gap: FB edges g0 + 1 .. g1
  bit          gap_arm = 1'b0, gap_on = 1'b0, r17 = 1'b0;
  int          illegal = 0, spans = 0, mon_odd = 0, taken_lk = 0, held_n = 0;

  function automatic bit legal(input logic [3:0] a, input logic [3:0] b);
    logic [11:0] m;                      // bit s set: state s may follow a
    case (a)
      S_BIAS, S_PRESET: m = 12'b1010_0100_1100;   // SEARCH, CAL_LO, ACQ, HOLD, LOST
      S_SEARCH:         m = 12'b1010_0100_1000;   // CAL_LO, ACQ, HOLD, LOST
      S_CAL_LO:         m = 12'b1010_0001_0000;   // CAL_HI, HOLD, LOST
      S_CAL_HI:         m = 12'b1010_0010_0000;   // CAL_TRIM, HOLD, LOST
      S_CAL_TRIM:       m = 12'b1010_0100_0000;   // ACQ, HOLD, LOST
      S_ACQ:            m = 12'b1010_1000_0000;   // TRACK, HOLD, LOST
      S_TRACK:          m = 12'b1011_0000_0000;   // LOCKED, HOLD, LOST
      S_LOCKED:         m = 12'b1010_0000_0000;   // HOLD, LOST
      S_HOLD:           m = 12'b1100_0100_0010;   // PRESET, ACQ, CALFAIL, LOST
      S_CALFAIL:        m = 12'b1010_0000_0000;   // HOLD, LOST
      S_LOST:           m = 12'b0110_0000_0011;   // BIAS, PRESET, HOLD, CALFAIL
      default:          m = '0;
    endcase
    legal = (a == b) || (b <= 4'd11 && m[b]);
  endfunction

  always @(posedge ref_clk) begin : rise_obs
    logic [3:0]  s0;
    logic [11:0] b, x;
    logic [10:0] c;
    bit          m0, tk;
    s0 = seq_state;
    m0 = dut.u_seq.mon;
    tk = dut.u_seq.done;
    b  = dut.u_cnt.base;
    c  = dut.u_cnt.count;
    if (gap_arm) begin
      g0 = fb_at_rise;
      g1 = dut.u_cnt.bin_fb;
      gap_on = 1'b1;
      gap_arm = 1'b0;
    end
    fb_at_rise = dut.u_cnt.bin_fb;
    if (tk && gap_on) begin
      x = g0 - b;                        // the gap's first FB edge is x + 1 after the window's base
      if ({1'b0, x} < {1'b0, c}) begin
        spans++;
        $display("#   a window that counts the stop's FB edges %0d..%0d was taken at %0t ps: base %0d, count %0d, state %0d",
                 g0 + 1, g1, $time, b, c, s0);
      end
    end
    #1;
    if (!legal(s0, seq_state)) begin
      illegal++;
      $display("#   state %0d -> %0d at %0t ps is not an allowed transition", s0, seq_state, $time);
    end
    if (tk && s0 == S_LOCKED) taken_lk++;
    if (r17 && !m0 && dut.u_seq.mon && seq_state != S_LOST) mon_odd++;
  end
  always @(posedge dut.u_cnt.held) held_n++;

  // In state st, REF stands (at lvl) for q quarters of an FB period from its last edge, stopped where the running window ends k
  // REF rising edges after the last rising edge before the stand (k >= 3: the window counts the stop). Waits for
  // that window first (up to 600 REF periods); `found` is 0 if none came.
  task automatic ref_stand(input logic [3:0] st, input logic lvl, input int q, input int k, output bit found);
    real tfb;
    time t_last, t_c;
    int  i;
    found = 1'b0;
    for (i = 0; i < 600 && !found; i++) begin
      @(negedge ref_clk);
      // the window's last edge is timer + 1 rising edges on (the timer reads 0 in its last period)
      #1 found = seq_state == st && dut.u_cnt.busy && !dut.u_cnt.held && int'(dut.u_cnt.timer) == (lvl ? k : k - 1)
        && !dut.u_cnt.start;
    end
    if (!found) return;
    tfb = 1.0e12 / f_fb();
    ref_lvl = lvl;
    ref_stop = 1'b1;
    if (lvl) @(posedge ref_clk);         // stands high from the next rising edge
    t_last = $time - (lvl ? 0 : 1);
    t_c = t_last + time'(q * tfb / 4.0) - TREF / 2;   // the next edge half a period after the restart
    #(t_c - $time);
    ref_stop = 1'b0;
    gap_arm = 1'b1;
  endtask

  // A stop in LOCKED (RV-17): `want` trail "8 " (no flag: the window begun again, lock kept) or "8 11 9 6 7 8 "
  // (flagged: LOST, then back to ACQ with the band and trim kept). Relocked: a window taken in LOCKED with lock,
  // begun after the return.
  task automatic stop_locked(input logic lvl, input int q, input int k, output bit flagged, output bit ok,
                             output string why);
    int  i, in0, il0, sp0, mo0, tk0;
    bit  found, relocked;
    string tr;
    logic [3:0] b0;
    logic [2:0] t0;
    b0 = band; t0 = trim;
    in0 = lost_in; il0 = illegal; sp0 = spans; mo0 = mon_odd;
    loss_case = 1'b1;
    r17 = 1'b1;
    clear_obs();
    ref_stand(S_LOCKED, lvl, q, k, found);
    repeat (20) @(negedge ref_clk);      // LOST, if the stop flags, is entered by now
    tk0 = taken_lk;
    relocked = 1'b0;
    for (i = 0; i < 3000 && !relocked; i++) begin
      @(negedge ref_clk);
      relocked = seq_state == S_LOCKED && lock && taken_lk > tk0;
    end
    flagged = visited(S_LOST);
    tr = trail_str();
    ok = found && relocked && illegal == il0 && spans == sp0 && mon_odd == mo0 && lost_in - in0 == int'(flagged)
      && (flagged ? tr == "8 11 9 6 7 8 " : tr == "8 ") && band == b0 && trim == t0;
    $sformat(why, "%s %0d.%02d T_fb (k %0d): %s%s%s%s%s%s", lvl ? "high" : "low", q / 4, 25 * (q % 4), k,
             found ? "" : "no window found; ", relocked ? "" : "not relocked; ",
             illegal == il0 ? "" : "illegal transition; ", spans == sp0 ? "" : "a window spanning the stop taken; ",
             mon_odd == mo0 ? "" : "mon from a window's verdict; ", tr);
    gap_on = 1'b0;
    r17 = 1'b0;
    loss_case = 1'b0;
  endtask

  // REF's return timed against the watchdog: REF stands low from its next falling edge (at_fall: from the falling
  // edge just passed) and comes back (a rising edge) d_ps before the 9th FB edge after that falling edge, the edge
  // at which `lost` rises (d_ps < 2 T_fb - T_ref/2); lost_ref then takes the sequencer to LOST at the fourth REF
  // rising edge after the return (RV-18's cases).
  task automatic stand_to_flag(input int d_ps, input bit at_fall);
    time t6, t7;
    ref_lvl = 1'b0;
    ref_stop = 1'b1;
    if (!at_fall) @(negedge ref_clk);
    repeat (6) @(posedge fb_clk);
    t6 = $time;
    @(posedge fb_clk);
    t7 = $time;
    #(2 * (t7 - t6) - d_ps - TREF / 2) ref_stop = 1'b0;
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

  // a run that hangs fails (the whole test is about 2 ms of simulated time)
  initial begin
    #20000000000;
    $display("FAIL  the test did not end within 20 ms of simulated time");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "pll_seq test failed");
  end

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
      for (i = 0; i < dut.BIAS_CYC - 5; i++) begin   // pll_ctrl's BIAS_CYC: held until the V-to-I floor has settled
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
               dut.BIAS_CYC - 5 + t_bias, band, trim, lock, t_lock, trail_str());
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

    // ---- 12. a drifting die (RV-7): four losses of lock, each after lock has held 8 windows, all relock --------
    // Each excursion: FB 2% off in TRACK and LOCKED (e_lock) until the sequencer leaves LOCKED for HOLD, and the
    // band table scaled so that the search takes another band (2.5% or more from N f_ref each side, no band step
    // at VLO): x 0.947 band 9, x 1.07 band 11, x 0.89 band 8, x 1.0 band 10. Then lock holds HELD_WINS windows.
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    ok = k >= 0 && dut.u_seq.tries == 2'd0;
    $sformat(dl, "before the excursions: a write, lock after %0d periods, tries %0d", k, dut.u_seq.tries);
    verdict(ok, dl);
    begin : drift
      real sc[4];
      int  bx[4], t_hold, t_lock, r0, tr_loss, tr7, tr8;
      sc[0] = 0.947; sc[1] = 1.07; sc[2] = 0.89; sc[3] = 1.0;
      bx[0] = 9;     bx[1] = 11;   bx[2] = 8;    bx[3] = 10;
      wait_windows(HELD_WINS);
      for (int x = 0; x < 4; x++) begin
        clear_obs();
        r0 = ref_n;
        scale  = sc[x];
        e_lock = (x % 2 == 0) ? 0.02 : -0.02;
        wait_state(S_HOLD, 4 * 260, t_hold);
        e_lock = 0.0;
        @(negedge ref_clk);                             // HOLD counted the try
        tr_loss = dut.u_seq.tries;
        wait_state(S_LOCKED, 6000, t_lock);
        t_lock = (t_lock >= 0) ? ref_n - r0 : -1;
        wait_windows(HELD_WINS - 1);
        @(negedge ref_clk);
        tr7 = dut.u_seq.tries;
        wait_windows(1);
        @(negedge ref_clk);
        tr8 = dut.u_seq.tries;
        ok = t_hold >= 0 && t_lock >= 0 && band == 4'(bx[x]) && trim == 3'd2 && tr_loss == 1 && tr7 == 1 && tr8 == 0
          && lock && !calfail && !visited(S_BIAS) && visited(S_SEARCH) && seq_state == S_LOCKED;
        $sformat(dl, "RV-7 excursion %0d of 4 (FB %s2%%, band table x %.3f): HOLD after %0d periods, relocked %0d periods (%.1f us) from the excursion's start, band %0d (expect %0d), trim %0d; tries %0d after the loss, %0d after 7 held windows, %0d after 8 (expect 1 1 0); lock %0d calfail %0d; states %s",
                 x + 1, (x % 2 == 0) ? "+" : "-", sc[x], t_hold, t_lock, t_lock * 0.02, band, bx[x], trim, tr_loss, tr7,
                 tr8, lock, calfail, trail_str());
        verdict(ok, dl);
      end
      scale = 1.0;
    end

    // the clear is not unconditional: three losses, each after 7 windows of lock (one short of HELD_WINS): CALFAIL
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    begin : short_hold
      int  tr[3], t_hold, n_lk;
      bit  relocked;
      relocked = (k >= 0);
      clear_obs();
      for (int x = 0; x < 3 && relocked; x++) begin
        wait_windows(HELD_WINS - 1);                    // the 7th window's done: processed at the next rising edge
        e_lock = 0.02;                                  // from here on the windows are bad
        @(negedge ref_clk);
        tr[x] = dut.u_seq.tries;
        wait_state(S_HOLD, 4 * 260, t_hold);
        e_lock = 0.0;
        if (x < 2) begin
          wait_state(S_LOCKED, 6000, k);
          relocked = (k >= 0);
        end
      end
      wait_state(S_CALFAIL, 10, k);
      n_lk = 0;
      foreach (trail[j]) if (trail[j] == S_LOCKED) n_lk++;
      ok = relocked && k >= 0 && calfail && tr[0] == 0 && tr[1] == 1 && tr[2] == 2 && n_lk == 3
        && trail[trail.size() - 1] == S_CALFAIL && trail[trail.size() - 2] == S_HOLD;
      $sformat(dl, "RV-7 counter-case: three losses of lock each after 7 held windows: tries %0d %0d %0d before each (expect 0 1 2), CALFAIL after the third: calfail %0d; states %s",
               tr[0], tr[1], tr[2], calfail, trail_str());
      verdict(ok, dl);
    end

    // ---- 13. a lost REF (RV-10): in CALFAIL, and stuck high and stuck low in LOCKED, ACQ (in a packet), SEARCH and
    // BIAS; then REF and FB lost together
    ref_loss("CALFAIL", 1'b1, 3337, "10 11 10 ", S_CALFAIL, -1, -1, 1'b1, 1'b0);
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    wait_windows(1);
    ref_loss("LOCKED", 1'b1, 14159, "8 11 9 6 7 8 ", S_LOCKED, -1, -1, 1'b0, 1'b0);
    wait_windows(2);
    ref_loss("LOCKED", 1'b0, 7777, "8 11 9 6 7 8 ", S_LOCKED, -1, -1, 1'b0, 1'b0);
    // ACQ: a direct write with the band and trim in use; FB 30% fast (an FCDN packet of about 15 periods), then
    // 30% slow (an FCUP packet of about 28); REF stopped 3 periods into the packet
    begin : in_acq
      logic [3:0] b;
      logic [2:0] tt;
      real        ea[2];
      ea[0] = 0.3; ea[1] = -0.3;
      for (int x = 0; x < 2; x++) begin
        b = band; tt = trim;
        e_acq = ea[x];
        write_cfg(5'b10000, b, 1'b0, tt, 1'b0, 1'b1, 1'b1);
        for (i = 0; i < 400 && !(fcup || fcdn); i++) @(negedge ref_clk);
        repeat (3) @(negedge ref_clk);
        ref_loss("ACQ", x == 0, x == 0 ? 19001 : 1234, "6 11 9 6 7 8 ", S_LOCKED, -1, -1, 1'b0, 1'b1);
      end
      e_acq = 0.001;
    end
    // SEARCH: a write (PRESET, then the search from band 0), REF stopped 100 periods into the search
    for (k = 0; k < 2; k++) begin
      write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
      wait_state(S_SEARCH, 100, w);
      repeat (100) @(negedge ref_clk);
      ref_loss("SEARCH", k == 0, k == 0 ? 11111 : 5555, "2 11 1 2 3 4 5 6 7 8 ", S_LOCKED, 10, 2, 1'b0, 1'b0);
    end
    // BIAS: 300 periods after a reset; back to BIAS, whose timer ran on through LOST
    for (k = 0; k < 2; k++) begin : in_bias
      int r0, n_bias;
      do_reset();
      r0 = ref_n;
      repeat (300) @(negedge ref_clk);
      ref_loss("BIAS", k == 0, k == 0 ? 16180 : 2718, "0 11 0 2 3 4 5 6 7 8 ", S_LOCKED, 10, 2, 1'b0, 1'b0);
      n_bias = -1;
      foreach (trail[j]) if (n_bias < 0 && trail[j] == S_SEARCH) n_bias = trail_n[j] - r0;
      ok = n_bias >= dut.BIAS_CYC - 5 && n_bias <= dut.BIAS_CYC + 10;
      $sformat(dl, "REF lost in BIAS (stopped %s): REF periods from reset to SEARCH, BIAS and LOST together, %0d (expect %0d..%0d: BIAS_CYC = %0d, the timer ran on through LOST)",
               k == 0 ? "high" : "low ", n_bias, dut.BIAS_CYC - 5, dut.BIAS_CYC + 10, dut.BIAS_CYC);
      verdict(ok, dl);
    end

    // REF and FB lost (FB stops after the flag, so it stays): with REF back and FB still stopped the sequencer must
    // not hang in LOST (a window with no FB edge is a failed try, then as a stopped FB: CALFAIL), the override
    // holding the outputs throughout; FB back, it stays parked; a write then relocks and the flag falls
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    begin : ref_and_fb
      int  in0, n_off, t_cf, n_off2, t_lk;
      bit  flagged, parked;
      string tr1;
      in0 = lost_in;
      loss_case = 1'b1;
      clear_obs();
      ref_lvl = 1'b0;
      ref_stop = 1'b1;
      flagged = 1'b0;
      for (i = 0; i < 200 && !flagged; i++) @(posedge fb_clk) flagged = dut.u_wd.lost;
      repeat (3) @(posedge fb_clk);
      fb_stop = 1'b1;
      #2000000;
      #4321 ref_stop = 1'b0;
      n_off = 0;
      t_cf = -1;
      for (i = 0; i < 30000 && t_cf < 0; i++) begin
        @(negedge ref_clk);
        if (!lost_outs()) n_off++;
        if (seq_state == S_CALFAIL) t_cf = i;
      end
      tr1 = trail_str();
      ok = flagged && t_cf >= 0 && n_off == 0 && calfail && dut.u_wd.lost && visited(S_LOST) && !visited(S_BIAS);
      $sformat(dl, "REF and FB lost in LOCKED (FB stopped after the flag), REF back: CALFAIL after %0d REF periods (no hang), outputs off the lost values at %0d REF edges, lost %0d; states %s",
               t_cf, n_off, dut.u_wd.lost, tr1);
      verdict(ok, dl);
      fb_stop = 1'b0;
      n_off2 = 0;
      parked = 1'b1;
      for (i = 0; i < 500; i++) begin
        @(negedge ref_clk);
        if (!lost_outs()) n_off2++;
        if (seq_state != S_CALFAIL) parked = 1'b0;
      end
      write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
      wait_state(S_LOCKED, 8000, t_lk);
      ok = parked && n_off2 == 0 && t_lk >= 0 && lock && !calfail && !dut.u_wd.lost && visited(S_LOST)
        && !visited(S_BIAS) && lost_in - in0 == 1;
      $sformat(dl, "REF and FB lost: FB back, parked for 500 periods %0d (outputs off %0d); a write: lock %0d after %0d periods, calfail %0d, lost %0d, flag rises %0d (expect 1); states %s",
               parked, n_off2, lock, t_lk, calfail, dut.u_wd.lost, lost_in - in0, trail_str());
      verdict(ok, dl);
      loss_case = 1'b0;
    end

    // ---- 14. no false flag while REF runs: FB at the watchdog's hard rates, 2000 REF periods each --------------
    f_force = 195.0e6;                                  // FB's top: N = 10 at the clamped VCTRL, 3.9 f_ref
    no_flag("at 195 MHz (3.9 f_ref)", 2000);
    f_force = 0.0;
    fb_off_ps = TREF / 4; fb_jit_ps = 0;
    fb_sync = 2;                                        // f_ref / 2: a one-bit REF toggle would read as stopped
    no_flag("at 25 MHz (f_ref / 2, rising 5 ns after REF's falling edges)", 2000);
    fb_off_ps = 0; fb_jit_ps = 2;
    fb_sync = 1;                                        // f_ref, rising edges on REF's falling edges (+-2 ps)
    no_flag("at 50 MHz (f_ref, rising within 2 ps of REF's falling edges)", 2000);
    fb_sync = 0; fb_jit_ps = 0;
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    ok = k >= 0 && lock && !calfail;
    $sformat(dl, "after the forced FB: a write relocks: lock %0d after %0d periods, calfail %0d", lock, k, calfail);
    verdict(ok, dl);

    // ---- 15. REF stopped for 6 to 11 FB periods (RV-17) -----------------------------------------------------------
    // In LOCKED, REF standing 6 to 11 FB periods from its last edge (the flag comes from about 6.5 on) in quarter
    // steps of an FB period, stuck high and low, where the running window ends 2 (before the
    // stop's FB edges reach it), 3, 4 or 6 REF rising edges after the last before the stop; every run: each REF
    // edge's transition allowed, no window that counts the stop's FB edges taken, no mon from a window's verdict,
    // band and trim kept, and relocked (a window taken in LOCKED with lock after the return).
    write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
    wait_state(S_LOCKED, 6000, k);
    wait_windows(1);
    begin : stops
      int    ks[4], n, nf, nbad;
      bit    fl, okr;
      string why, miss;
      ks[0] = 2; ks[1] = 3; ks[2] = 4; ks[3] = 6;
      for (int lv = 0; lv < 2; lv++)
        for (int kk = 0; kk < 4; kk++) begin
          n = 0; nf = 0; nbad = 0; miss = "";
          for (int q = 24; q <= 44; q++) begin
            stop_locked(lv != 0, q, ks[kk], fl, okr, why);
            n++;
            if (fl) nf++;
            lost_want += int'(fl);
            if (!okr) begin nbad++; miss = {miss, "\n#     off: ", why}; end
          end
          $sformat(dl, "RV-17 REF stopped %s in LOCKED for 6 to 11 FB periods (quarter steps), the window ending %0d REF rising edges after the last before the stop: %0d runs, %0d flagged (LOST, back to ACQ with the band kept), %0d not (the window begun again, lock kept); %0d runs off%s",
                   lv != 0 ? "high" : "low", ks[kk], n, nf, n - nf, nbad, miss);
          verdict(nbad == 0, dl);
        end
    end

    // a stand of 4 FB periods: no flag, a step of 4 or 5, the window's done held back HOLD_CYC periods and then
    // taken (the observer prints it as a window that counts the stop): its count holds the stand's FB edges, a bad
    // window (mon and lol), and the next clears mon
    begin : short4
      int  h0, c4, i0;
      bit  found, m4, m_next;
      h0 = held_n; i0 = lost_in;
      loss_case = 1'b1;
      clear_obs();
      ref_stand(S_LOCKED, 1'b0, 16, 4, found);
      wait_windows(1);
      @(posedge ref_clk);                               // the sequencer takes the window
      #1 c4 = last_count; m4 = mon && lol && !lock;
      wait_windows(1);
      @(posedge ref_clk);
      #1 m_next = !mon && lock;
      ok = found && held_n - h0 == 1 && c4 >= 259 && c4 <= 261 && m4 && m_next && lost_in == i0
        && trail_str() == "8 ";
      gap_on = 1'b0;
      $sformat(dl, "RV-17 REF stopped low in LOCKED for 4 FB periods (no flag): the window held back %0d time(s) (expect 1, %0d periods), then taken: count %0d (expect 259..261), mon and lol %0d, cleared by the next window %0d; states %s",
               held_n - h0, dut.u_cnt.HOLD_CYC, c4, m4, m_next, trail_str());
      verdict(ok, dl);
      loss_case = 1'b0;
    end

    // a stop in a search window (the first, band 8 on trial) and in a calibration window (CAL_LO), 7 to 11 FB
    // periods in steps of one, the window ending 3 REF rising edges after the last before the stop: each run ends
    // in LOCKED with the band and trim of a clean start (10, 2)
    begin : stops_cal
      int    n, nf, nbad, in0, il0, sp0, k0, k1;
      bit    fl, okr, found;
      string why, miss;
      for (int w = 0; w < 2; w++)
        for (int lv = 0; lv < 2; lv++) begin
          n = 0; nf = 0; nbad = 0; miss = "";
          for (int q = 28; q <= 44; q += 4) begin
            write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
            wait_state(w != 0 ? S_CAL_LO : S_SEARCH, 2000, k0);
            in0 = lost_in; il0 = illegal; sp0 = spans;
            loss_case = 1'b1;
            clear_obs();
            ref_stand(w != 0 ? S_CAL_LO : S_SEARCH, lv != 0, q, 3, found);
            wait_state(S_LOCKED, 6000, k1);
            fl = visited(S_LOST);
            okr = k0 >= 0 && found && k1 >= 0 && lock && band == 4'd10 && trim == 3'd2 && illegal == il0
              && spans == sp0 && lost_in - in0 == int'(fl);
            n++;
            if (fl) nf++;
            lost_want += int'(fl);
            if (!okr) begin
              nbad++;
              $sformat(why, "\n#     off: %s %0d T_fb: found %0d, band %0d trim %0d lock %0d, %0d illegal, %0d spanning; states %s",
                       lv != 0 ? "high" : "low", q / 4, found, band, trim, lock, illegal - il0, spans - sp0, trail_str());
              miss = {miss, why};
            end
            gap_on = 1'b0;
            loss_case = 1'b0;
          end
          $sformat(dl, "RV-17 REF stopped %s in a %s window for 7 to 11 FB periods: %0d runs, %0d flagged, %0d not; %0d runs off (allowed transitions, no window counting the stop taken, LOCKED with band 10 trim 2)%s",
                   lv != 0 ? "high" : "low", w != 0 ? "calibration (CAL_LO)" : "search", n, nf, n - nf, nbad, miss);
          verdict(nbad == 0, dl);
        end
    end

    // ---- 16. REF lost in HOLD (RV-18) ---------------------------------------------------------------------------
    // The sequencer enters HOLD at the third REF rising edge after REF's return and lost_ref takes it to LOST at the
    // fourth (stand_to_flag), REF back 2, 9 and 16 ns before the flag's FB edge. A direct write pending in HOLD
    // (band 7, trim 5, written just before the stop) must go on through LOST to ACQ with that band and trim, not to
    // PRESET; a failed try at the try count's last (the third failed calibration) must end in CALFAIL.
    begin : hold_lost
      int    ds[3], in0, nbad;
      string tr, miss;
      ds[0] = 2000; ds[1] = 9000; ds[2] = 16000;
      nbad = 0; miss = "";
      for (int x = 0; x < 3; x++) begin
        write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
        wait_state(S_LOCKED, 6000, k);
        in0 = lost_in;
        loss_case = 1'b1;
        @(negedge ref_clk);
        cfg_ndiv = 5'b10000; cfg_band = 4'd7; cfg_band_ovr = 1'b0; cfg_trim = 3'd5; cfg_trim_ovr = 1'b0;
        cfg_aid_en = 1'b1; cfg_direct = 1'b1;
        clear_obs();
        #(TREF / 2 - 3000) cfg_we = 1'b1;            // 3 ns before REF's next rising edge, the last before the stop
        @(posedge ref_clk);
        #2000 cfg_we = 1'b0;
        stand_to_flag(ds[x], 1'b0);
        repeat (20) @(negedge ref_clk);              // the write and the loss taken
        wait_state(S_LOCKED, 3000, k);
        tr = trail_str();
        ok = k >= 0 && band == 4'd7 && trim == 3'd5 && tr == "8 9 11 9 6 7 8 " && lost_in - in0 == 1;
        lost_want++;
        if (!ok) begin nbad++; miss = {miss, $sformatf("\n#     off: REF back %0d ps before the flag: band %0d trim %0d lock %0d; states %s", ds[x], band, trim, lock, tr)}; end
        loss_case = 1'b0;
      end
      $sformat(dl, "RV-18 REF lost in HOLD with a direct write pending (band 7, trim 5): 3 runs (REF back 2, 9, 16 ns before the flag), each LOCKED -> HOLD -> LOST -> HOLD -> ACQ -> TRACK -> LOCKED with band 7 trim 5 (expect states 8 9 11 9 6 7 8); %0d runs off%s",
               nbad, miss);
      verdict(nbad == 0, dl);

      nbad = 0; miss = "";
      slope = -0.3;                                   // every calibration fails (cnt_hi < cnt_lo)
      for (int x = 0; x < 3; x++) begin
        bit found;
        write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
        for (i = 0; i < 8000 && !(dut.u_seq.tries == 2'd2 && seq_state == S_CAL_HI); i++) @(negedge ref_clk);
        in0 = lost_in;
        loss_case = 1'b1;
        // the third CAL_HI window ends 2 REF rising edges after the last before the stop: its failed try is taken
        // at the third after the return, as HOLD's try at the last
        found = 1'b0;
        for (i = 0; i < 600 && !found; i++) begin
          @(negedge ref_clk);
          #1 found = seq_state == S_CAL_HI && dut.u_cnt.busy && !dut.u_cnt.held && int'(dut.u_cnt.timer) == 1;
        end
        clear_obs();
        stand_to_flag(ds[x], 1'b1);
        wait_state(S_CALFAIL, 3000, k);
        tr = trail_str();
        ok = found && k >= 0 && calfail && tr == "4 9 11 9 10 " && lost_in - in0 == 1;
        lost_want++;
        if (!ok) begin nbad++; miss = {miss, $sformatf("\n#     off: REF back %0d ps before the flag: found %0d, calfail %0d; states %s", ds[x], found, calfail, tr)}; end
        loss_case = 1'b0;
      end
      slope = 0.56875;
      $sformat(dl, "RV-18 REF lost in HOLD with a failed try at the try count's last (the third failed calibration): 3 runs (REF back 2, 9, 16 ns before the flag), each CAL_HI -> HOLD -> LOST -> HOLD -> CALFAIL (expect states 4 9 11 9 10); %0d runs off%s",
               nbad, miss);
      verdict(nbad == 0, dl);
      write_cfg(5'b10000, 4'd0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0);
      wait_state(S_LOCKED, 6000, k);
      ok = k >= 0 && lock && !calfail && band == 4'd10 && trim == 3'd2;
      $sformat(dl, "after the REF-loss cases: a write relocks: lock %0d after %0d periods, band %0d trim %0d, calfail %0d; allowed transitions over the whole test: %0d off",
               lock, k, band, trim, calfail, illegal);
      verdict(ok && illegal == 0, dl);
    end

    // the watchdog over the whole test
    ok = lost_out == 0 && lost_in == lost_want;
    $sformat(dl, "no false flag over the whole test: lost rose %0d times outside the REF-loss cases (expect 0), %0d times in them (expect %0d: one a loss, one a flagged short stop)",
             lost_out, lost_in, lost_want);
    verdict(ok, dl);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "pll_seq test failed");
    $finish;
  end

endmodule
