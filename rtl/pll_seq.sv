// pll_seq: the start-up sequencer, retries and lock monitor of the PLL (REF domain; DR-4, RV-3, RV-5, RV-7, RV-10,
// RV-11, RV-17, RV-18).
//
// The states (seq_state) and what each drives are listed at the top of pll_ctrl.sv. The sequencer's outputs are
// flops, set from the next state at the same REF edge as the state (no decoding after the flop): PRE, the PFD
// hold, the aid's hold, band and trim change only on REF edges.
//
// The PFD hold alone is set at the rising edge (hold_nx) and passed on at the falling edge that follows
// (pfd_hold), so the PFD is released half a REF period before its first REF edge: its first comparison then pairs
// each FB edge with the nearest REF edge. Released at the rising edge itself, the PFD would miss that REF edge, and
// an FB edge lagging it by a little would read as FB leading by almost a period: a DN pulse of nearly 20 ns, the
// wrong way, at every hand-over with FB lagging (the model: up to 0.6 us more to lock from a tap).
//
// FB is counted by pll_cnt in windows the REF domain times: the sequencer raises cnt_start for one period and takes
// the window's count at cnt_done. A done seen in the period in which cnt_start is high belongs to an abandoned
// window (pll_cnt restarts at that edge) and is ignored.
//
// The register snapshot (cfg_*) is held in the REF domain by pll_ctrl and is stable when `wr` (one period, a write
// has crossed) is high.
//
// Retries (RV-7): `tries` counts failed tries since the last write or reset, and lock that has held for HELD_WINS
// monitor windows in a row with no bad one clears it. HELD_WINS = 8 is 41 us: longer than any relock (a retry's
// search and calibration take 25-40 us, so a loop that cannot hold lock fails again before its count clears and
// still ends in CALFAIL after TRIES tries), and far shorter than the milliseconds to hours between the losses of
// lock a die's temperature drift brings (RV-9), each of which then starts from a count of 0.
//
// A lost REF (RV-10, RV-17): pll_wd flags it from the FB domain (its `lost` overrides the outputs in pll_ctrl at
// once); lost_ref is that flag through two flops of this domain, and nothing here reads `lost` itself. From any
// state the sequencer then goes to LOST, which drives what the override drives (pre = VMID, PFD and aid held,
// lock 0, lol and mon 1), keeps band and trim, and raises lost_ack one period on; the watchdog releases its flag
// and, when lost_ref falls, the sequencer goes back: to BIAS if the loss came in BIAS (its timer ran on), to
// CALFAIL if it came there, through HOLD straight to ACQ with the band and trim it held if they were in use (ACQ,
// TRACK, LOCKED), to HOLD as it was (a loss in HOLD: HOLD's outcome, a direct write or a failed try, is kept
// across LOST, RV-18), and otherwise (a search or calibration cut short) to PRESET; no bias wait. A write during
// LOST is kept for the way back.
//   A window whose count spans a stopped REF is never taken: pll_cnt begins it again, or holds its done back until
// lost_ref has taken the sequencer to LOST (pll_cnt's header: the margins), and a done at the edge that enters
// LOST is dropped (outside LOST, but for a dead FB, below). A stop too short to flag is pll_cnt's alone (its window
// begun again, or taken as a count).
//   FB stopped as well: the watchdog, on FB, cannot let go. LOST runs monitor windows; one that counts no FB edge
// marks FB dead (fb_dead) and is a failed try, and the sequencer goes on as with a stopped FB (retries, CALFAIL)
// under the override, which stays until FB runs again: the first window that then counts FB clears fb_dead, the
// sequencer goes back to LOST, and the watchdog lets go. It never hangs.
//
// The gain calibration's arithmetic is serial (RV-11): one 28-bit adder stepped over CAL_TRIM's tap-settling wait
// (see the calibration below) in place of the one-cycle 27-bit constant products, for the same trim.
//
// Parameter ranges (the counters' widths): BIAS_CYC, SETTLE_TAP, SETTLE_BAND >= 1 (the settle timer's width follows
// the longest of them: 12 bits for BIAS_CYC = 2500); SEARCH_CYC <= 2047 and
// CAL_CYC <= 1023 (11-bit counts, 4 FB edges a REF period at most); LOCK_WINS, LOL_WINS 1..4; ACQ_WINS 1..16;
// TRIES 1..4; HELD_WINS 1..15; CAL_G_MILLI < 2^14; SETTLE_TAP >= 45 (the serial calibration's 44 steps).

module pll_seq #(
  parameter int BIAS_CYC    = 2500,   // bias settle after reset, REF periods (50 us: the V-to-I floor filters; pll_ctrl)
  parameter int SEARCH_CYC  = 64,     // band-search window, REF periods; keep a band bit if count >= SEARCH_CYC
  parameter int CAL_CYC     = 256,    // calibration and monitor window, REF periods; lock target count = CAL_CYC
  parameter int SETTLE_TAP  = 48,     // wait after a tap (PRE) change: C1 = 32 pF through a few kOhm of gates
  parameter int SETTLE_BAND = 8,      // wait after a band change at a held VCTRL
  parameter int CAL_G_MILLI = 455,    // design (cnt_hi - cnt_lo)/(cnt_hi + cnt_lo) * (6 + trim) * 1000; trim 4 at tt
  parameter int LOCK_TOL    = 1,      // a window with |count - CAL_CYC| <= LOCK_TOL counts toward lock
  parameter int LOCK_WINS   = 2,      // good windows in a row that raise lock
  parameter int MON_TOL     = 3,      // a window with |count - CAL_CYC| >= MON_TOL in LOCKED: mon, lol
  parameter int LOL_WINS    = 2,      // bad windows in a row in LOCKED that start a retry
  parameter int ACQ_WINS    = 8,      // windows from ACQ entry without lock that start a retry
  parameter int TRIES       = 3,      // failed tries that end in CALFAIL
  parameter int HELD_WINS   = 8       // windows in LOCKED in a row with no bad one that clear the try count (RV-7)
) (
  input  logic        ref_clk,
  input  logic        rst_ref_n,
  // register snapshot (REF domain) and the write's pulse
  input  logic        wr,
  input  logic [3:0]  cfg_band,
  input  logic        cfg_band_ovr,
  input  logic [2:0]  cfg_trim,
  input  logic        cfg_trim_ovr,
  input  logic        cfg_aid_en,
  input  logic        cfg_direct,
  // FB window counter
  output logic        cnt_start,
  output logic        cnt_long,
  input  logic        cnt_done,
  input  logic [10:0] cnt_count,
  // REF watchdog (pll_wd)
  input  logic        lost_ref,       // pll_wd's flag through two flops of this domain
  output logic        lost_ack,
  // lock aid
  output logic        fc_hold,
  input  logic        fc_active,
  input  logic        fc_stuck,
  // outputs of pll_ctrl
  output logic [1:0]  pre,
  output logic        pfd_hold,
  output logic [3:0]  band,
  output logic [2:0]  trim,
  output logic        lock,
  output logic        lol,
  output logic        mon,
  output logic        calfail,
  output logic [10:0] last_count,
  output logic [3:0]  seq_state
);

  // ---- states (seq_state encoding) --------------------------------------------------------------------------------
  localparam logic [3:0] S_BIAS     = 4'd0;
  localparam logic [3:0] S_PRESET   = 4'd1;
  localparam logic [3:0] S_SEARCH   = 4'd2;
  localparam logic [3:0] S_CAL_LO   = 4'd3;
  localparam logic [3:0] S_CAL_HI   = 4'd4;
  localparam logic [3:0] S_CAL_TRIM = 4'd5;
  localparam logic [3:0] S_ACQ      = 4'd6;
  localparam logic [3:0] S_TRACK    = 4'd7;
  localparam logic [3:0] S_LOCKED   = 4'd8;
  localparam logic [3:0] S_HOLD     = 4'd9;
  localparam logic [3:0] S_CALFAIL  = 4'd10;
  localparam logic [3:0] S_LOST     = 4'd11;

  // where LOST goes back to (lost_go)
  localparam logic [1:0] L_PRESET = 2'd0, L_HOLD = 2'd1, L_BIAS = 2'd2, L_PARK = 2'd3;

  localparam logic [1:0] PRE_FREE = 2'b00, PRE_VLO = 2'b01, PRE_VMID = 2'b10, PRE_VHI = 2'b11;

  // settle timer width: the longest wait it times (BIAS_CYC = 2500: 12 bits)
  localparam int TLONG = (BIAS_CYC > SETTLE_TAP)
                         ? ((BIAS_CYC > SETTLE_BAND) ? BIAS_CYC : SETTLE_BAND)
                         : ((SETTLE_TAP > SETTLE_BAND) ? SETTLE_TAP : SETTLE_BAND);
  localparam int WTW = $clog2(TLONG);  // the timer is loaded with a wait - 1 <= 2^WTW - 1
  // The calibration's sums, signed: 52000 * 2047 < 2^27 and 2 * CAL_G_MILLI * 4095 < 2^27.
  localparam int EW  = 28;
  localparam logic signed [EW-1:0] G2 = EW'(2 * CAL_G_MILLI);

  logic [3:0]     state;
  logic           sub;                // 0: settling (timer), 1: waiting for the window's count
  logic [WTW-1:0] timer;
  logic [3:0]     sbit;               // band search: the bit on trial (one-hot)
  logic [10:0]    cnt_lo;             // the count at VLO; in CAL_TRIM, D = cnt_hi - cnt_lo
  logic [11:0]    cal_s;              // S = cnt_hi + cnt_lo
  logic signed [EW-1:0] cal_e;        // the pass's sum, formed MSB first (Horner)
  logic [3:0]     cal_i;              // the bit of D and S this step takes
  logic [2:0]     cal_p;              // pass: 0 the gain check, 1..3 the trim's bits, 4 done
  logic [2:0]     cal_m;              // the trim found so far
  logic [1:0]     tries;              // failed tries since the last write or reset, or since lock held (RV-7)
  logic [3:0]     wins;               // monitor windows since ACQ entry; in LOCKED, windows in a row with no bad one
  logic [1:0]     lost_go;            // where LOST goes back to
  logic           fb_dead;            // a window in LOST counted no FB edge; cleared by one that counts
  logic [1:0]     run;                // good windows in a row (TRACK) or bad windows in a row (LOCKED)
  logic           hold_direct;        // S_HOLD goes to ACQ (a direct write)
  logic           hold_fail;          // S_HOLD counts a failed try
  logic           hold_nx;            // the PFD hold as set at the rising edge; pfd_hold follows at the falling

  // |count - CAL_CYC| of the window just ended
  wire [11:0] c_ext = {1'b0, cnt_count};
  wire [11:0] c_err = (c_ext >= 12'(CAL_CYC)) ? c_ext - 12'(CAL_CYC) : 12'(CAL_CYC) - c_ext;
  wire        w_good = (c_err <= 12'(LOCK_TOL));
  wire        w_bad  = (c_err >= 12'(MON_TOL));
  // a done of the window this sequencer started, not at the edge that enters LOST (see the header)
  wire        done   = cnt_done & ~cnt_start & ~(lost_ref & ~fb_dead & (state != S_LOST));
  wire        dead   = (state == S_LOST) & done & (cnt_count == '0);   // FB stopped too: LOST cannot end
  wire        lost_now = lost_ref & ~fb_dead & ~dead;

  // ---- the gain calibration, serial (RV-11) ------------------------------------------------------------------------
  // With D = cnt_hi - cnt_lo and S = cnt_hi + cnt_lo, the trim is the first t in 0..7 that minimises
  // |(6 + t) D 1000 - CAL_G_MILLI S|. (6 + t) D 1000 rises with t, so that t is the number k of t in 1..7 whose
  // midpoint with t - 1 lies below the target: (11 + 2t) 1000 D < 2 CAL_G_MILLI S (a tie keeps the smaller t, as
  // the first minimum does). k >= m exactly when E(m) = (11 + 2m) 1000 D - 2 CAL_G_MILLI S < 0, so k's three bits
  // come from three signs, MSB first (m = 4, then k | 2, then k | 1). A fourth sign, taken first, is the gain
  // check: 52000 D < 2 CAL_G_MILLI S (a gain under half of what trim 7 serves) is a failed try.
  // Each E is summed MSB first over the bits i of D and S: E <- 2 E + C D[i] - 2 CAL_G_MILLI S[i], one step a REF
  // period; D < 2^11, so bit 11 adds only -2 CAL_G_MILLI S[11], which starts each pass. Four passes of 11 steps:
  // 44 periods, inside the 48 of CAL_TRIM's tap settling.
  wire [2:0] cal_try = (cal_p == 3'd1) ? 3'd4 : (cal_p == 3'd2) ? (cal_m | 3'd2) : (cal_m | 3'd1);
  logic signed [EW-1:0] cal_c;        // C: 52000 for the gain check, else (11 + 2 m) 1000
  always_comb
    case (cal_p == 3'd0 ? 3'd0 : cal_try)
      3'd1:    cal_c = EW'(13000);
      3'd2:    cal_c = EW'(15000);
      3'd3:    cal_c = EW'(17000);
      3'd4:    cal_c = EW'(19000);
      3'd5:    cal_c = EW'(21000);
      3'd6:    cal_c = EW'(23000);
      3'd7:    cal_c = EW'(25000);
      default: cal_c = EW'(52000);
    endcase
  wire                  cal_db   = cnt_lo[cal_i[3:0] > 4'd10 ? 4'd0 : cal_i];   // D[i] (i <= 10 when used)
  wire                  cal_sb   = cal_s[cal_i > 4'd11 ? 4'd0 : cal_i];         // S[i]
  wire signed [EW-1:0]  cal_term = cal_db ? (cal_sb ? cal_c - G2 : cal_c) : (cal_sb ? -G2 : '0);
  wire signed [EW-1:0]  cal_nx   = (cal_e <<< 1) + cal_term;                    // the step
  wire signed [EW-1:0]  cal_e0   = cal_s[11] ? -G2 : '0;                        // a pass's start (bit 11)
  wire [11:0]           s_new    = {1'b0, cnt_count} + {1'b0, cnt_lo};          // S, as CAL_HI's window ends

  // what the next state drives
  function automatic logic [1:0] pre_of(input logic [3:0] s, input logic [1:0] cur);
    case (s)
      S_CAL_LO:                   pre_of = PRE_VLO;
      S_CAL_HI:                   pre_of = PRE_VHI;
      S_ACQ, S_TRACK, S_LOCKED:   pre_of = PRE_FREE;
      S_HOLD:                     pre_of = cur;        // one period to hold the aid before the tie closes
      default:                    pre_of = PRE_VMID;   // BIAS, PRESET, SEARCH, CAL_TRIM, CALFAIL
    endcase
  endfunction

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin : seq
    logic [3:0] ns;                   // the next state
    logic [3:0] b1;                   // band search: the trial band with the verdict on its bit
    logic       fail;                 // this try failed
    logic       ret;                  // go to S_HOLD without a failure (a write)
    if (!rst_ref_n) begin
      state       <= S_BIAS;
      sub         <= 1'b0;
      timer       <= WTW'(BIAS_CYC - 1);
      sbit        <= 4'b1000;
      cnt_lo      <= '0;
      cal_s       <= '0;
      cal_e       <= '0;
      cal_i       <= '0;
      cal_p       <= '0;
      cal_m       <= '0;
      tries       <= '0;
      lost_go     <= L_PRESET;
      fb_dead     <= 1'b0;
      lost_ack    <= 1'b0;
      wins        <= '0;
      run         <= '0;
      hold_direct <= 1'b0;
      hold_fail   <= 1'b0;
      cnt_start   <= 1'b0;
      cnt_long    <= 1'b0;
      fc_hold     <= 1'b1;
      pre         <= PRE_VMID;
      hold_nx     <= 1'b1;
      band        <= 4'd8;
      trim        <= 3'd4;
      lock        <= 1'b0;
      lol         <= 1'b0;
      mon         <= 1'b0;
      calfail     <= 1'b0;
      last_count  <= '0;
    end else begin
      ns        = state;
      fail      = 1'b0;
      ret       = 1'b0;
      b1        = band;
      cnt_start <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;

      if (done) begin
        last_count <= cnt_count;
        if (cnt_count == '0) mon <= 1'b1;              // FB stopped: flagged in every state
        else fb_dead <= 1'b0;
      end

      case (state)
        // ---- reset: bias settle at VMID; then search, calibration or (overrides) straight on ------------------
        S_BIAS, S_PRESET:
          if (timer == '0) begin
            if (!cfg_band_ovr) begin
              ns = S_SEARCH;
              band  <= 4'b1000;
              sbit  <= 4'b1000;
              sub   <= 1'b0;
              timer <= WTW'(SETTLE_BAND - 1);
            end else begin
              band <= cfg_band;
              ns = cfg_trim_ovr ? S_ACQ : S_CAL_LO;
              if (!cfg_trim_ovr) begin sub <= 1'b0; timer <= WTW'(SETTLE_TAP - 1); end
              else trim <= cfg_trim;
            end
          end

        // ---- band search: binary, MSB first; keep the bit if FB counted >= SEARCH_CYC in SEARCH_CYC REF periods --
        S_SEARCH:
          if (!sub) begin
            if (timer == '0) begin sub <= 1'b1; cnt_start <= 1'b1; cnt_long <= 1'b0; end
          end else if (done) begin
            b1 = (cnt_count >= 11'(SEARCH_CYC)) ? band : (band & ~sbit);
            if (sbit == 4'b0001) begin
              band <= b1;
              ns = cfg_trim_ovr ? S_ACQ : S_CAL_LO;
              if (!cfg_trim_ovr) begin sub <= 1'b0; timer <= WTW'(SETTLE_TAP - 1); end
              else trim <= cfg_trim;
            end else begin
              band  <= b1 | (sbit >> 1);
              sbit  <= sbit >> 1;
              sub   <= 1'b0;
              timer <= WTW'(SETTLE_BAND - 1);
            end
          end

        // ---- gain calibration: counts at VLO and VHI, then the trim -----------------------------------------------
        S_CAL_LO:
          if (!sub) begin
            if (timer == '0) begin sub <= 1'b1; cnt_start <= 1'b1; cnt_long <= 1'b1; end
          end else if (done) begin
            if (!cfg_band_ovr && band != 4'd15 && cnt_count > 11'(CAL_CYC)) begin
              // the searched band runs above the target even at VLO: its lock point lies below the tap, and below
              // W where a band step is wider than the band's range below VMID. The next slower band (below the
              // target at VMID, by the search) holds it above VMID: take it and count at VLO again.
              band  <= band + 1'b1;
              sub   <= 1'b0;
              timer <= WTW'(SETTLE_BAND - 1);
            end else begin
              cnt_lo <= cnt_count;
              ns = S_CAL_HI;
              sub   <= 1'b0;
              timer <= WTW'(SETTLE_TAP - 1);
            end
          end

        S_CAL_HI:
          if (!sub) begin
            if (timer == '0) begin sub <= 1'b1; cnt_start <= 1'b1; cnt_long <= 1'b1; end
          end else if (done) begin
            if (cnt_count == '0 || cnt_lo == '0 || cnt_count <= cnt_lo) begin
              fail = 1'b1;                                  // a failed calibration is a failed try
            end else begin
              ns = S_CAL_TRIM;
              cnt_lo <= cnt_count - cnt_lo;                 // D
              cal_s  <= s_new;                              // S
              cal_e  <= s_new[11] ? -G2 : '0;               // pass 0's start (S[11])
              cal_i  <= 4'd10;
              cal_p  <= 3'd0;
              cal_m  <= 3'd0;
              timer  <= WTW'(SETTLE_TAP - 1);               // back to VMID before the release
            end
          end

        S_CAL_TRIM: begin                                   // the serial arithmetic above, then ACQ
          if (cal_p != 3'd4) begin
            if (cal_i != 4'd0) begin
              cal_e <= cal_nx;
              cal_i <= cal_i - 1'b1;
            end else begin                                  // a pass's last step: its sign decides
              if (cal_p == 3'd0 && cal_nx < 0) fail = 1'b1;  // gain under half of trim 7's: a failed try
              if (cal_p != 3'd0 && cal_nx < 0) cal_m <= cal_try;
              cal_e <= cal_e0;
              cal_i <= 4'd10;
              cal_p <= cal_p + 1'b1;
            end
          end else if (timer == '0) begin
            trim <= cal_m;
            ns = S_ACQ;
          end
        end

        // ---- acquisition: the aid acts (PFD held) until it hands over; then the PFD tracks -------------------------
        S_ACQ:
          if (!cfg_aid_en || !fc_active) ns = S_TRACK;
          else if (fc_stuck)               fail = 1'b1;      // aid stuck one way for 8 rounds
          else if (done) begin
            if (wins == 4'(ACQ_WINS - 1)) fail = 1'b1;
            else begin wins <= wins + 1'b1; cnt_start <= 1'b1; cnt_long <= 1'b1; end
          end

        S_TRACK:
          if (done) begin
            if (w_good && run == 2'(LOCK_WINS - 1)) ns = S_LOCKED;
            else if (wins == 4'(ACQ_WINS - 1))     fail = 1'b1;
            run  <= w_good ? run + 1'b1 : 2'd0;
            wins <= wins + 1'b1;
            cnt_start <= 1'b1;
            cnt_long  <= 1'b1;
          end

        // ---- locked: the monitor ---------------------------------------------------------------------------------
        S_LOCKED:
          if (done) begin
            cnt_start <= 1'b1;
            cnt_long  <= 1'b1;
            if (w_bad) begin
              mon  <= 1'b1;
              lol  <= 1'b1;
              lock <= 1'b0;
              run  <= run + 1'b1;
              wins <= '0;
              if (run == 2'(LOL_WINS - 1)) fail = 1'b1;
            end else begin
              if (cnt_count != '0) mon <= 1'b0;
              lock <= 1'b1;
              run  <= '0;
              if (wins != 4'(HELD_WINS)) wins <= wins + 1'b1;
              if (wins == 4'(HELD_WINS - 1)) tries <= '0;   // lock has held: a later loss starts a fresh count
            end
          end

        // ---- one period with the aid held, then the next try (or CALFAIL) or a direct start ------------------------
        // (its flags are cleared and its try counted below, once it is left for a state other than LOST: RV-18)
        S_HOLD:
          if (hold_direct) ns = S_ACQ;
          else if (hold_fail && tries == 2'(TRIES - 1)) ns = S_CALFAIL;
          else begin ns = S_PRESET; timer <= WTW'(SETTLE_TAP - 1); end

        S_CALFAIL: ;                                        // parked until a write or reset

        // ---- REF was lost: held, the filter at VMID, until the watchdog lets go -----------------------------------
        S_LOST:
          if (dead) begin                                   // FB stopped too: a failed try, on as a stopped FB
            fb_dead     <= 1'b1;
            hold_direct <= 1'b0;                            // HOLD counts it and goes to PRESET, not ACQ
            fail = 1'b1;
          end else if (!lost_ref) begin
            case (lost_go)
              L_BIAS:  ns = S_BIAS;                         // the bias timer ran on
              L_PARK:  ns = S_CALFAIL;
              L_HOLD:  ns = S_HOLD;                         // hold_direct and hold_fail say where to
              default: begin ns = S_PRESET; timer <= WTW'(SETTLE_TAP - 1); end
            endcase
          end else if (done) begin                          // FB counted: the next window
            cnt_start <= 1'b1;
            cnt_long  <= 1'b1;
          end

        default: fail = 1'b1;
      endcase

      if (fail) begin
        ns = S_HOLD;
        hold_fail <= 1'b1;
      end

      // ---- a write: fresh try count, status cleared; restart (a non-direct write during BIAS lets it finish) ----
      if (wr) begin
        tries   <= '0;
        lol     <= 1'b0;
        mon     <= 1'b0;
        hold_fail <= 1'b0;
        if (cfg_direct) begin
          band <= cfg_band;
          trim <= cfg_trim;
          hold_direct <= 1'b1;
          ret = 1'b1;
          if (state == S_LOST) lost_go <= L_HOLD;
        end else if (state != S_BIAS && !(state == S_LOST && lost_go == L_BIAS)) begin
          hold_direct <= 1'b0;
          ret = 1'b1;
          if (state == S_LOST) lost_go <= L_HOLD;           // HOLD with no flag: PRESET
        end
      end
      if (ret) ns = S_HOLD;

      // ---- a lost REF (pll_wd) wins over all else but reset --------------------------------------------------------
      if (lost_now) begin
        if (state != S_LOST) begin
          // where to go back to: the band and trim in use are kept and relocked from; a search or calibration cut
          // short starts again from PRESET; a HOLD is finished as it was
          cnt_start <= 1'b1;                                // LOST's windows: is FB running?
          cnt_long  <= 1'b1;
          if (state == S_BIAS)         lost_go <= L_BIAS;
          else if (state == S_CALFAIL) lost_go <= L_PARK;
          else if (state == S_HOLD)    lost_go <= L_HOLD;
          else if (state == S_ACQ || state == S_TRACK || state == S_LOCKED) begin
            lost_go     <= L_HOLD;
            hold_direct <= 1'b1;
            hold_fail   <= 1'b0;
          end else                     lost_go <= L_PRESET;
        end
        ns = S_LOST;
        lol <= 1'b1;
        mon <= 1'b1;
      end
      lost_ack <= (state == S_LOST) && (ns == S_LOST);  // one period in LOST: its own flops drive the outputs

      // ---- HOLD done: its outcome taken, unless a write restarts it or REF was lost, when it is kept (RV-18) ----
      if (state == S_HOLD && !ret && ns != S_LOST) begin
        if (hold_fail && tries != 2'(TRIES - 1)) tries <= tries + 1'b1;
        hold_direct <= 1'b0;
        hold_fail   <= 1'b0;
      end

      // ---- entering a state -------------------------------------------------------------------------------------
      if (ns != state) begin
        if (ns == S_ACQ || ns == S_TRACK) begin             // (re)start the monitor windows
          cnt_start <= 1'b1;
          cnt_long  <= 1'b1;
          run       <= '0;
        end
        if (ns == S_ACQ) wins <= '0;
        if (ns == S_LOCKED) begin
          lock <= 1'b1;
          mon  <= 1'b0;
          run  <= '0;
          wins <= '0;                                       // now the windows held (RV-7)
        end
        if (ns == S_CALFAIL) calfail <= 1'b1;
      end
      if (ns != S_LOCKED)  lock    <= 1'b0;
      if (ns != S_CALFAIL && ns != S_LOST) calfail <= 1'b0;  // LOST keeps it (the way back to CALFAIL)

      state    <= ns;
      pre      <= pre_of(ns, pre);
      hold_nx  <= !(ns == S_TRACK || ns == S_LOCKED || (ns == S_ACQ && !cfg_aid_en));
      fc_hold  <= !(ns == S_ACQ && cfg_aid_en);
    end
  end

  always_ff @(negedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) pfd_hold <= 1'b1;
    else            pfd_hold <= hold_nx;

  assign seq_state = state;

endmodule
