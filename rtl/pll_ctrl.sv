// pll_ctrl: the PLL's logic: register block, start-up sequencer, FB counts and monitor, lock aid, REF watchdog
// (DR-4 to DR-7, RV-7, RV-10, RV-11, RV-17, RV-18).
//
// This comment is the block's specification; the model and the benches rely on it.
//
// Clock domains. REF (50 MHz, 20 ns): the sequencer, the window timing, the lock aid's decisions, every output
// except the FB-domain counters inside. FB (the divided oscillator; <= 200 MHz at N = 10 and the clamped top): the
// aid's FB counter and the free-running FB edge counter. The host's write strobe cfg_we: the register block.
// Crossings: the write is a toggle taken into REF by a two-flop synchroniser; the held register values are copied
// into REF two periods later (a handshake of a held value: the host must not write again within 4 REF periods).
// FB counts cross in Gray code through two flops (pll_cnt); the aid's round toggles cross both ways through two
// flops (pll_fc); the watchdog's REF count crosses to FB in Gray code, its flag back to REF and the sequencer's
// acknowledge to FB through two flops each (pll_wd). rst_n is asynchronous, active low; each domain releases it through its own two-flop synchroniser
// (the write domain is reset by rst_n alone). Every output is a flop of the REF domain (ndiv, band, trim, pre,
// pfd_hold, fcup, fcdn and the status), so none glitches and none is unknown after reset; pfd_hold's flop is on
// REF's falling edge, every other on its rising edge. The one exception is the REF watchdog's override (pll_wd,
// RV-10): `lost`, a flop of the FB domain, is ORed into the outputs that must act when REF stops and the REF
// flops stand still: lock, fcup and fcdn low; lol, mon and pfd_hold high; pre at VMID (10). It falls only after
// the sequencer's LOST state drives the same values from its own flops (pll_wd's handshake), so no output moves
// when it falls. It rises at an FB edge: while REF stands, or, for a stop that ends just as the watchdog counts it,
// up to about 2 FB periods and half a REF period after REF is back (RV-17); an output then takes its forced value
// at that FB-timed instant, and one whose REF flop moves the other way at the same instant may show a pulse as
// short as the skew between its gate's two inputs first. No REF flop reads `lost` but the watchdog's synchroniser
// (lost_ref).
//
// Reset values: N = 16 (ndiv = 5'b10000 = {P, S}, DR-6), band 8, trim 4, aid enabled, no overrides, direct 0;
// the sequencer starts in BIAS (pre = VMID, pfd_hold = 1, aid held), lock = lol = mon = calfail = 0.
//
// The register block: each rising edge of cfg_we loads every cfg_ field. A write restarts acquisition with a fresh
// try count and clears lol and mon (DR-4). With cfg_direct = 1 it goes straight to ACQ (through one HOLD period)
// with band = cfg_band and trim = cfg_trim: no bias wait, preset, search or calibration (from any state, BIAS
// included). With cfg_direct = 0 it goes to PRESET (a write during BIAS lets BIAS finish, then runs with the new
// registers). ndiv follows a write two or three REF periods after the strobe.
//
// Sequencer states (seq_state) and what they drive (pre: 00 free, 01 VLO, 10 VMID, 11 VHI):
//   0 BIAS      after reset: pre = VMID, pfd_hold = 1, aid held, band 8, trim 4, for BIAS_CYC REF periods (50 us:
//               the V-to-I floor's two cascaded RC filters settle within 0.5% after a fast supply ramp, RV-16).
//               Then SEARCH, or with cfg_band_ovr band = cfg_band and CAL_LO, or with both overrides (band, trim
//               from the registers) ACQ.
//   1 PRESET    a retry or a non-direct write: pre = VMID, pfd_hold = 1, aid held, SETTLE_TAP periods; then as BIAS.
//   2 SEARCH    pre = VMID. Binary, MSB first, from band 0: trial band = band | bit; SETTLE_BAND periods, then FB
//               edges over SEARCH_CYC REF periods; the bit stays if count >= SEARCH_CYC. Four steps (~300 periods):
//               band = the slowest band whose VMID frequency is at or above N * f_ref (0 if none is). Then CAL_LO
//               (or ACQ with cfg_trim_ovr, trim = cfg_trim).
//   3 CAL_LO    pre = VLO, SETTLE_TAP periods, FB over CAL_CYC periods = cnt_lo. A searched band (not cfg_band_ovr)
//               whose count at VLO is above CAL_CYC locks below VLO, perhaps below W: band + 1 (up to 15), and after
//               SETTLE_BAND periods the count at VLO again.
//   4 CAL_HI    pre = VHI, SETTLE_TAP periods, FB over CAL_CYC periods = cnt_hi. cnt_hi <= cnt_lo, a count of 0,
//               or a gain under half of what trim 7 serves (26000 (cnt_hi - cnt_lo) < CAL_G_MILLI (cnt_hi + cnt_lo))
//               is a failed try (HOLD); else CAL_TRIM.
//   5 CAL_TRIM  pre = VMID (the loop starts from VMID, where the band was chosen), SETTLE_TAP periods, during
//               which trim = the t in 0..7 minimising |(6 + t)(cnt_hi - cnt_lo) * 1000 - CAL_G_MILLI * (cnt_hi +
//               cnt_lo)| (the first such t) is found; trim takes it on leaving for ACQ.
//   6 ACQ       pre = 00, the lock aid acts with pfd_hold = 1 (RV-3) until it hands over (QUIET quiet rounds, or
//               a round with |d| <= DHAND at its packet's end: see the aid's parameters); then TRACK. With
//               cfg_aid_en = 0: one period, pfd_hold = 0, aid held, then TRACK. The aid stuck one way for 8 rounds
//               (rounds at the packet cap), or ACQ_WINS monitor windows from ACQ entry without lock: a failed try.
//   7 TRACK     pre = 00, pfd_hold = 0, aid held: the PFD alone. Windows of CAL_CYC REF periods (restarted at
//               entry); LOCK_WINS windows in a row with |count - CAL_CYC| <= LOCK_TOL: LOCKED. The windows count on
//               from ACQ's: the ACQ_WINS-th without lock is a failed try.
//   8 LOCKED    lock = 1; pre = 00, pfd_hold = 0, aid held. The monitor: a window with |count - CAL_CYC| >=
//               MON_TOL sets mon and lol and drops lock; a window below MON_TOL clears mon and raises lock again
//               (lol stays: sticky until a write or reset); LOL_WINS bad windows in a row: a failed try.
//   9 HOLD      one period: aid held, pfd_hold = 1, pre unchanged, then ACQ (direct write), PRESET (a write, or a
//               failed try that is not the TRIES-th) or CALFAIL (the TRIES-th failed try).
//  10 CALFAIL   calfail = 1, parked: pre = VMID, pfd_hold = 1, aid held, no windows, until a write or reset.
//  11 LOST      REF was lost (pll_wd flagged it; entered when REF runs again, from any state): pre = VMID,
//               pfd_hold = 1, aid held, lock 0, lol and mon 1, band and trim kept (calfail kept from CALFAIL). When
//               the watchdog lets go: back to BIAS (a loss in BIAS; its timer ran on), CALFAIL (a loss there),
//               ACQ through HOLD with the band and trim kept (a loss in ACQ, TRACK or LOCKED), HOLD as it was (a
//               loss in HOLD: its outcome, a direct write or a failed try, is kept; RV-18), or PRESET (a search or
//               calibration cut short); no bias wait. A write in LOST is kept
//               for the way back (direct: ACQ with its band and trim; else PRESET). FB stopped as well: a window
//               in LOST that counts no FB edge is a failed try and the sequencer goes on as with a stopped FB,
//               under the override, until FB runs again (pll_seq's header).
//
// Retries (RV-7): a failed try is counted in HOLD; HELD_WINS windows in a row in LOCKED with no bad one clear the
// count, so each loss of lock after lock has held starts from 0 and only a loop that cannot hold lock reaches
// CALFAIL.
//
// The REF watchdog (pll_wd, RV-10): a REF toggle counted on FB. REF stopped, high or low: within WD_FB + 3 = 9 FB
// periods of its last falling edge, `lost` forces lock 0, lol = mon = 1, fcup = fcdn = 0, pfd_hold = 1 and
// pre = VMID on the outputs, so VCTRL settles at VMID, inside W, and CLKOUT at the band's VMID frequency; REF back,
// with any phase: the sequencer goes through LOST and relocks (above). A window whose count spans a stopped REF is
// never taken (pll_cnt begins it again, or holds its done back until lost_ref has taken the sequencer to LOST;
// RV-17).
//
// Outputs:
//   fcup, fcdn   lock-aid pump lines (pll_fc): only in ACQ; REF-domain flops.
//   pre[1:0]     the filter preset, as above; changes one period after the aid's hold rises (HOLD) on a retry.
//   pfd_hold     holds the PFD idle: 1 in every state but TRACK, LOCKED and ACQ with the aid off. It changes at
//                the REF falling edge after the state's rising edge (pll_seq), so the PFD is released half a period
//                before its first REF edge and pairs each FB edge with the nearest REF edge at the hand-over.
//   band, trim   as above; ndiv = the register (N = 2P + S).
//   lock         in LOCKED, the last window good (see LOCKED).
//   lol          sticky: a bad window in LOCKED, or a lost REF, since the last write or reset.
//   mon          the monitor: set by a bad window in LOCKED, cleared by a good one and on entering LOCKED; set by
//                any window in any state that counts no FB edge (FB stopped: second review, case 1); set while REF
//                is lost and in LOST (RV-10); cleared by a write.
//   calfail      in CALFAIL.
//   last_count   the FB edges of the last window that ended (any state; 64 or 256 REF periods; 0: FB stopped).
//   seq_state    the state number above.
// FB counts are windows timed in the REF domain alone (pll_cnt), so no state waits on FB: a stopped FB gives
// count 0, flags mon, fails the calibration, makes the aid's rounds end on their time-out (stuck), and the
// sequencer ends in CALFAIL after TRIES tries; it never hangs.

module pll_ctrl #(
  // The lock aid (pll_fc), chosen with the model (RV-3; model/explore.sh): a K = 64 round measures the error, its
  // packet of min(|d|, PMAX) REF periods of IS (2 Icp: about one error's worth a round) corrects it, and the aid
  // hands over at that packet's end; a capped round (|d| >= PMAX, an error above about 45%) is followed by another,
  // and a quiet round (|d| <= DEADBAND) hands over without a packet. K = 64 and DEADBAND = 1: no packet at 0.5%,
  // a packet of the right sign at 3% (DR-7).
  parameter int K           = 64,     // lock aid: counter length (REF periods a round, about)
  parameter int PMAX        = 31,     // lock aid: packet cap, REF periods (1..31)
  parameter int DEADBAND    = 1,      // lock aid: |d| <= DEADBAND pumps nothing
  parameter int QUIET       = 1,      // lock aid: quiet rounds in a row that hand over
  parameter int DHAND       = PMAX - 1, // lock aid: a round with DEADBAND < |d| <= DHAND hands over after its packet
  parameter int BIAS_CYC    = 2500,   // bias settle after reset, REF periods: 50 us (RV-16; powerup bench, 1 us supply
                                     // ramp, wait from t = 0): the slowest point, slow -40 C, comes within 0.5% at
                                     // 41.1 us (tail tau 6.3 us); 50 us adds 8.9 us (1.4 tau), 0.12% off there, a
                                     // quarter of the 0.5% (docs/failures.md)
  parameter int SEARCH_CYC  = 64,     // band-search window
  parameter int CAL_CYC     = 256,    // calibration and monitor window; lock target count
  parameter int SETTLE_TAP  = 48,     // wait after a tap change (C1 = 32 pF, a few kOhm of gates)
  parameter int SETTLE_BAND = 8,      // wait after a band change at a held VCTRL
  parameter int CAL_G_MILLI = 455,    // trim 4 at tt: (cnt_hi - cnt_lo)/(cnt_hi + cnt_lo) = 0.0455 for the current-fed
                                     // ring (model, N = 10..16); IREF_CP = I_vi/3.69 keeps f_c (was 522 and I_vi/4)
  parameter int LOCK_TOL    = 1,      // lock: |count - CAL_CYC| <= LOCK_TOL
  parameter int LOCK_WINS   = 2,      // ... in this many windows in a row
  parameter int MON_TOL     = 3,      // monitor: |count - CAL_CYC| >= MON_TOL (2% is 5.1 counts)
  parameter int LOL_WINS    = 2,      // bad windows in a row in LOCKED that start a retry
  parameter int ACQ_WINS    = 8,      // windows from ACQ entry without lock that start a retry
  parameter int TRIES       = 3,      // failed tries before CALFAIL
  parameter int HELD_WINS   = 8,      // windows of held lock that clear the try count (41 us; pll_seq, RV-7)
  parameter int WD_FB       = 6       // FB edges with REF still that flag it lost (pll_wd, RV-10)
) (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  // host register port: each rising edge of cfg_we loads every field (a write; DR-4: a write restarts acquisition)
  input  logic        cfg_we,
  input  logic [4:0]  cfg_ndiv,      // {P[3:0], S}, N = 2P + S (DR-6)
  input  logic [3:0]  cfg_band,      // band used when cfg_band_ovr = 1 or cfg_direct = 1
  input  logic        cfg_band_ovr,  // 1: band from cfg_band, no band search
  input  logic [2:0]  cfg_trim,      // pump trim used when cfg_trim_ovr = 1 or cfg_direct = 1
  input  logic        cfg_trim_ovr,  // 1: trim from cfg_trim, no gain calibration
  input  logic        cfg_aid_en,    // 1: the lock aid acts before the PFD; 0: the PFD alone
  input  logic        cfg_direct,    // 1: acquire at once from the filter as it is (no bias wait, preset, search
                                     //    or calibration): re-acquisition with a known band and trim
  // to the analog core (through buffers)
  output logic        fcup,          // lock-aid pump: IS into VC
  output logic        fcdn,          // lock-aid pump: IS out of VC
  output logic [1:0]  pre,           // {PRE1, PRE0}: 00 free, 01 VLO, 10 VMID, 11 VHI
  output logic        pfd_hold,      // holds the PFD idle (while the aid acts, RV-3, and outside the loop states)
  output logic [3:0]  band,          // B3..B0, 0 is the fastest band
  output logic [2:0]  trim,          // pump trim, Icp = 25 uA * (6 + trim)/10
  output logic [4:0]  ndiv,          // {P[3:0], S}
  // status, for the host
  output logic        lock,          // LOCKED and the last window good
  output logic        lol,           // loss of lock: a bad window in LOCKED since the last write (sticky)
  output logic        mon,           // frequency monitor (see above)
  output logic        calfail,       // three tries failed; the loop is parked
  output logic [10:0] last_count,    // FB edges in the last window (0 when FB stopped)
  output logic [3:0]  seq_state      // the sequencer's state (see the state list above)
);

  // ---- reset release, one synchroniser a domain -----------------------------------------------------------------
  logic [1:0] rs_ref, rs_fb;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rs_ref <= '0;
    else        rs_ref <= {rs_ref[0], 1'b1};
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) rs_fb <= '0;
    else        rs_fb <= {rs_fb[0], 1'b1};
  wire rst_ref_n = rs_ref[1];
  wire rst_fb_n  = rs_fb[1];

  // ---- register block (write-strobe domain) ----------------------------------------------------------------------
  logic       wr_tog;                 // toggles on every write
  logic [4:0] r_ndiv;
  logic [3:0] r_band;
  logic [2:0] r_trim;
  logic       r_band_ovr, r_trim_ovr, r_aid_en, r_direct;
  always_ff @(posedge cfg_we or negedge rst_n) begin
    if (!rst_n) begin
      wr_tog     <= 1'b0;
      r_ndiv     <= 5'b10000;         // N = 16
      r_band     <= 4'd8;
      r_trim     <= 3'd4;
      r_band_ovr <= 1'b0;
      r_trim_ovr <= 1'b0;
      r_aid_en   <= 1'b1;
      r_direct   <= 1'b0;
    end else begin
      wr_tog     <= ~wr_tog;
      r_ndiv     <= cfg_ndiv;
      r_band     <= cfg_band;
      r_trim     <= cfg_trim;
      r_band_ovr <= cfg_band_ovr;
      r_trim_ovr <= cfg_trim_ovr;
      r_aid_en   <= cfg_aid_en;
      r_direct   <= cfg_direct;
    end
  end

  // The write's toggle into the REF domain: two flops and an edge detector; the held registers are copied at the
  // detected edge (they have been still for at least a REF period), and the sequencer sees the write one period on.
  logic [2:0] wr_sync;
  logic       wr_seq;
  logic [4:0] s_ndiv;
  logic [3:0] s_band;
  logic [2:0] s_trim;
  logic       s_band_ovr, s_trim_ovr, s_aid_en, s_direct;
  wire        wr_edge = wr_sync[2] ^ wr_sync[1];
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      wr_sync    <= '0;
      wr_seq     <= 1'b0;
      s_ndiv     <= 5'b10000;
      s_band     <= 4'd8;
      s_trim     <= 3'd4;
      s_band_ovr <= 1'b0;
      s_trim_ovr <= 1'b0;
      s_aid_en   <= 1'b1;
      s_direct   <= 1'b0;
    end else begin
      wr_sync <= {wr_sync[1:0], wr_tog};
      wr_seq  <= wr_edge;
      if (wr_edge) begin
        s_ndiv     <= r_ndiv;
        s_band     <= r_band;
        s_trim     <= r_trim;
        s_band_ovr <= r_band_ovr;
        s_trim_ovr <= r_trim_ovr;
        s_aid_en   <= r_aid_en;
        s_direct   <= r_direct;
      end
    end
  end
  assign ndiv = s_ndiv;

  // ---- FB window counter ------------------------------------------------------------------------------------------
  logic        cnt_start, cnt_long, cnt_done;
  logic [10:0] cnt_count;
  pll_cnt #(.SHORT_CYC(SEARCH_CYC), .LONG_CYC(CAL_CYC)) u_cnt (
    .ref_clk   (ref_clk),
    .rst_ref_n (rst_ref_n),
    .fb_clk    (fb_clk),
    .rst_fb_n  (rst_fb_n),
    .start     (cnt_start),
    .long      (cnt_long),
    .done      (cnt_done),
    .count     (cnt_count)
  );

  // ---- lock-aid comparator ----------------------------------------------------------------------------------------
  logic fc_hold, fc_active, fc_stuck;
  logic fcup_q, fcdn_q;               // the aid's lines before the watchdog's override
  pll_fc #(.K(K), .PMAX(PMAX), .DEADBAND(DEADBAND), .QUIET(QUIET), .DHAND(DHAND)) u_fc (
    .ref_clk   (ref_clk),
    .rst_ref_n (rst_ref_n),
    .fb_clk    (fb_clk),
    .rst_fb_n  (rst_fb_n),
    .hold      (fc_hold),
    .fcup      (fcup_q),
    .fcdn      (fcdn_q),
    .fc_active (fc_active),
    .stuck     (fc_stuck),
    /* verilator lint_off PINCONNECTEMPTY */
    .stuck_cnt (),                    // observed by the tests
    .round_end (),
    .round_d   ()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  // ---- REF watchdog ------------------------------------------------------------------------------------------------
  logic lost, lost_ref, lost_ack;
  pll_wd #(.WD_FB(WD_FB)) u_wd (
    .ref_clk   (ref_clk),
    .rst_ref_n (rst_ref_n),
    .fb_clk    (fb_clk),
    .rst_fb_n  (rst_fb_n),
    .ack       (lost_ack),
    .lost      (lost),
    .lost_ref  (lost_ref)
  );

  // ---- sequencer and monitor --------------------------------------------------------------------------------------
  logic       pfd_hold_q, lock_q, lol_q, mon_q;  // before the watchdog's override
  logic [1:0] pre_q;
  pll_seq #(
    .BIAS_CYC (BIAS_CYC), .SEARCH_CYC (SEARCH_CYC), .CAL_CYC (CAL_CYC), .SETTLE_TAP (SETTLE_TAP),
    .SETTLE_BAND (SETTLE_BAND), .CAL_G_MILLI (CAL_G_MILLI), .LOCK_TOL (LOCK_TOL), .LOCK_WINS (LOCK_WINS),
    .MON_TOL (MON_TOL), .LOL_WINS (LOL_WINS), .ACQ_WINS (ACQ_WINS), .TRIES (TRIES), .HELD_WINS (HELD_WINS)
  ) u_seq (
    .ref_clk      (ref_clk),
    .rst_ref_n    (rst_ref_n),
    .wr           (wr_seq),
    .cfg_band     (s_band),
    .cfg_band_ovr (s_band_ovr),
    .cfg_trim     (s_trim),
    .cfg_trim_ovr (s_trim_ovr),
    .cfg_aid_en   (s_aid_en),
    .cfg_direct   (s_direct),
    .cnt_start    (cnt_start),
    .cnt_long     (cnt_long),
    .cnt_done     (cnt_done),
    .cnt_count    (cnt_count),
    .lost_ref     (lost_ref),
    .lost_ack     (lost_ack),
    .fc_hold      (fc_hold),
    .fc_active    (fc_active),
    .fc_stuck     (fc_stuck),
    .pre          (pre_q),
    .pfd_hold     (pfd_hold_q),
    .band         (band),
    .trim         (trim),
    .lock         (lock_q),
    .lol          (lol_q),
    .mon          (mon_q),
    .calfail      (calfail),
    .last_count   (last_count),
    .seq_state    (seq_state)
  );

  // ---- the watchdog's override (see the header): a flop of each domain into one gate an output ------------------
  assign fcup     = fcup_q & ~lost;
  assign fcdn     = fcdn_q & ~lost;
  assign pre      = {pre_q[1] | lost, pre_q[0] & ~lost};    // VMID = 10
  assign pfd_hold = pfd_hold_q | lost;
  assign lock     = lock_q & ~lost;
  assign lol      = lol_q | lost;
  assign mon      = mon_q | lost;

endmodule
