// pll_seq: the start-up sequencer, retries and lock monitor of the PLL (REF domain; DR-4, RV-3, RV-5).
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
// Parameter ranges (the counters' widths): BIAS_CYC, SETTLE_TAP, SETTLE_BAND 1..65535; SEARCH_CYC <= 2047 and
// CAL_CYC <= 1023 (11-bit counts, 4 FB edges a REF period at most); LOCK_WINS, LOL_WINS 1..4; ACQ_WINS 1..16;
// TRIES 1..4; CAL_G_MILLI < 2^14.

module pll_seq #(
  parameter int BIAS_CYC    = 800,    // bias settle after reset, REF periods (16 us: the V-to-I floor filter)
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
  parameter int TRIES       = 3       // failed tries that end in CALFAIL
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

  localparam logic [1:0] PRE_FREE = 2'b00, PRE_VLO = 2'b01, PRE_VMID = 2'b10, PRE_VHI = 2'b11;

  localparam int WTW = 16;            // settle timer width
  localparam int EW  = 27;            // calibration arithmetic width: 26000 * 2047 and CAL_G_MILLI * 4094 < 2^26

  logic [3:0]     state;
  logic           sub;                // 0: settling (timer), 1: waiting for the window's count
  logic [WTW-1:0] timer;
  logic [3:0]     sbit;               // band search: the bit on trial (one-hot)
  logic [10:0]    cnt_lo;
  logic [EW-1:0]  cal_d;              // (cnt_hi - cnt_lo) * 1000
  logic [EW-1:0]  cal_acc;            // (6 + t) * cal_d
  logic [EW-1:0]  cal_tgt;            // CAL_G_MILLI * (cnt_hi + cnt_lo)
  logic [EW-1:0]  cal_best;           // smallest |cal_acc - cal_tgt| so far
  logic [3:0]     cal_t;              // trim on trial, 0..8 (8: done)
  logic [2:0]     cal_bt;             // the best trim so far
  logic [1:0]     tries;              // failed tries since the last write or reset
  logic [3:0]     wins;               // monitor windows since ACQ entry
  logic [1:0]     run;                // good windows in a row (TRACK) or bad windows in a row (LOCKED)
  logic           hold_direct;        // S_HOLD goes to ACQ (a direct write)
  logic           hold_fail;          // S_HOLD counts a failed try
  logic           hold_nx;            // the PFD hold as set at the rising edge; pfd_hold follows at the falling

  // |count - CAL_CYC| of the window just ended
  wire [11:0] c_ext = {1'b0, cnt_count};
  wire [11:0] c_err = (c_ext >= 12'(CAL_CYC)) ? c_ext - 12'(CAL_CYC) : 12'(CAL_CYC) - c_ext;
  wire        w_good = (c_err <= 12'(LOCK_TOL));
  wire        w_bad  = (c_err >= 12'(MON_TOL));
  wire        done   = cnt_done & ~cnt_start;          // a done of the window this sequencer started

  wire [EW-1:0] cal_err = (cal_acc >= cal_tgt) ? cal_acc - cal_tgt : cal_tgt - cal_acc;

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
      cal_d       <= '0;
      cal_acc     <= '0;
      cal_tgt     <= '0;
      cal_best    <= '1;
      cal_t       <= '0;
      cal_bt      <= 3'd4;
      tries       <= '0;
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
            end else if (EW'(cnt_count - cnt_lo) * EW'(26000) < EW'(CAL_G_MILLI) * (EW'(cnt_count) + EW'(cnt_lo))) begin
              // a gain under half of what trim 7 serves ((6 + 7) * 2 = 26): the one-count quantisation alone can give
              // cnt_hi > cnt_lo with no tuning at all; the loop could not reach its bandwidth: a failed try
              fail = 1'b1;
            end else begin
              ns = S_CAL_TRIM;
              cal_d    <= EW'(cnt_count - cnt_lo) * EW'(1000);
              cal_acc  <= EW'(cnt_count - cnt_lo) * EW'(6000);
              cal_tgt  <= EW'(CAL_G_MILLI) * (EW'(cnt_count) + EW'(cnt_lo));
              cal_best <= '1;
              cal_t    <= '0;
              timer    <= WTW'(SETTLE_TAP - 1);             // back to VMID before the release
            end
          end

        S_CAL_TRIM: begin                                   // one trim a period: t = 0..7, the first minimum
          if (cal_t != 4'd8) begin
            if (cal_err < cal_best) begin cal_best <= cal_err; cal_bt <= cal_t[2:0]; end
            cal_acc <= cal_acc + cal_d;
            cal_t   <= cal_t + 1'b1;
          end else if (timer == '0) begin
            trim <= cal_bt;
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
              if (run == 2'(LOL_WINS - 1)) fail = 1'b1;
            end else begin
              if (cnt_count != '0) mon <= 1'b0;
              lock <= 1'b1;
              run  <= '0;
            end
          end

        // ---- one period with the aid held, then the next try (or CALFAIL) or a direct start ------------------------
        S_HOLD: begin
          if (hold_direct) ns = S_ACQ;
          else if (hold_fail && tries == 2'(TRIES - 1)) ns = S_CALFAIL;
          else begin ns = S_PRESET; timer <= WTW'(SETTLE_TAP - 1); end
          if (hold_fail && tries != 2'(TRIES - 1)) tries <= tries + 1'b1;
          hold_direct <= 1'b0;
          hold_fail   <= 1'b0;
        end

        S_CALFAIL: ;                                        // parked until a write or reset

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
        end else if (state != S_BIAS) begin
          hold_direct <= 1'b0;
          ret = 1'b1;
        end
      end
      if (ret) ns = S_HOLD;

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
        end
        if (ns == S_CALFAIL) calfail <= 1'b1;
      end
      if (ns != S_LOCKED)  lock    <= 1'b0;
      if (ns != S_CALFAIL) calfail <= 1'b0;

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
