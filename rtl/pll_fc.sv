// pll_fc: lock-aid frequency comparator, two cross-coupled counters (Liu and Shi, section III.C; DR-7).
//
// A round: the REF domain toggles `go`. Each counter (one on REF, one on FB) takes `go` through its own two-flop
// synchroniser, restarts synchronously from zero and counts K edges of its clock; at its terminal count it toggles
// its `done` line, which comes back into the REF domain through a second two-flop synchroniser. The REF domain
// notes the REF period in which each terminal count is seen (n_r, n_f) and forms
//
//     d = n_f - n_r + LAT            (in REF periods; d > 0: FB slow)
//
// Both paths have the same synchroniser structure. A flop sampling a toggle of its own clock sees it one whole
// period later; one sampling the other clock's toggle sees it after a fraction of a period, half on average. So
// the REF path (two own-clock crossings) is longer by LAT = 1 REF period on average, and that is subtracted:
// d = 0 when FB = REF, and d = (K + 2.5)(T_fb/T_ref - 1) +- 1 otherwise (one count is 1/(K + 2.5) of frequency).
// At |d| <= DEADBAND the round is quiet and pumps nothing. Otherwise the winner's line pumps a packet of
// min(|d|, PMAX) REF periods: FCUP when FB is slow (REF counter first), FCDN when FB is fast. The packet starts as
// soon as |d| > DEADBAND is certain, grows by one period for each period the loser is late, and ends one period
// after the loser is seen: the charge per round is proportional to the error, as in the paper, and is delivered
// while the loser is still counting. The loser's terminal count ends the round and restarts both counters.
//
// A round whose FB terminal count has not come within 2K REF periods of its `go` ends on that time-out as a
// full-scale FB-slow round (d = +PMAX), so a stopped FB still ends rounds (second review, case 1).
//
// Hand-over (fc_active falls; RV-3): after QUIET quiet rounds in a row, or at the end of the packet of a round
// with DEADBAND < |d| <= DHAND. With IS about 2 Icp one packet corrects about the whole error (gain ~1 a round at
// K = 64 on the model's design point), so a round whose packet is not capped leaves a small residual, which the
// PFD pulls in faster than a confirming quiet round (K REF periods more with the PFD idle) would take
// (model/explore.sh). DHAND = DEADBAND restores the hand-over on quiet rounds alone. stuck_cnt counts consecutive
// non-quiet rounds of one direction (saturating at 8; a quiet round clears it); `stuck` is raised at 8 for the
// sequencer: with DHAND = PMAX - 1 only rounds at the cap (|d| >= PMAX, a time-out, a stopped FB) can follow one
// another.
//
// hold (REF domain, from the sequencer): while it is 1 the comparator runs no rounds and pumps nothing (FCUP and
// FCDN low from the first REF edge that sees it), and it is re-armed: fc_active = 1, counts cleared. The REF edge
// after hold falls starts the first round. The sequencer holds the aid outside its acquisition state (RV-3, RV-5).
//
// FB done events carry no round number: one from an abandoned round (a time-out, or a hold, while FB was still
// counting) is told apart by the FB domain's acknowledge (its copy of `go`, taken at its restart), which must
// already show the current round, through its own synchroniser and one flop more, before an FB event counts.
//
// FCUP and FCDN are flops of the REF domain (no decoding after the flop): they change only on REF edges.
// Resets are asynchronous assert, synchronous release, supplied per domain by the top (pll_ctrl).

module pll_fc #(
  parameter int K        = 64,        // counter length: one count is about 1/(K + 2.5) of frequency (DR-7)
  parameter int PMAX     = 31,        // packet cap, REF periods (1..31)
  parameter int DEADBAND = 1,         // |d| <= DEADBAND: a quiet round, no packet (0..PMAX-1)
  parameter int QUIET    = 1,         // quiet rounds in a row that hand over to the PFD (1..15)
  parameter int DHAND    = PMAX - 1   // a round with DEADBAND < |d| <= DHAND hands over at its packet's end
                                      // (DEADBAND..PMAX-1; DEADBAND: on quiet rounds alone)
) (
  input  logic              ref_clk,
  input  logic              rst_ref_n,  // REF-domain reset, released synchronously to ref_clk
  input  logic              fb_clk,
  input  logic              rst_fb_n,   // FB-domain reset, released synchronously to fb_clk
  input  logic              hold,       // REF domain: no rounds, no packets; re-armed (see header)
  output logic              fcup,       // pump IS into VC: FB slow
  output logic              fcdn,       // pump IS out of VC: FB fast
  output logic              fc_active,  // armed or running; falls at the hand-over (QUIET quiet rounds)
  output logic              stuck,      // stuck_cnt has reached 8
  output logic [3:0]        stuck_cnt,  // consecutive same-direction rounds, saturating at 8
  output logic              round_end,  // one REF period at each round's end
  output logic signed [5:0] round_d     // the last round's d, clipped to +-PMAX
);

  localparam int CW   = $clog2(K);      // counter width
  localparam int TW   = $clog2(2 * K) + 1;  // REF-period timer width (holds 2K)
  localparam int LAT  = 1;              // residual latency of the REF path, REF periods (see header)
  localparam int TOUT = 2 * K - 1;      // last REF period of a round that may still see the FB terminal count

  // ---- REF domain: the round's `go` toggle -------------------------------------------------------------------
  logic go;

  // ---- FB domain: synchroniser of go, counter, done toggle -----------------------------------------------------
  logic [2:0]    go_fb;               // [0], [1]: synchroniser; [2]: the value restarted with (the acknowledge)
  logic [CW-1:0] cnt_fb;
  logic          run_fb;
  logic          done_fb;             // toggles at the FB terminal count

  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      go_fb   <= '0;
      cnt_fb  <= '0;
      run_fb  <= 1'b0;
      done_fb <= 1'b0;
    end else begin
      go_fb <= {go_fb[1:0], go};
      if (go_fb[2] != go_fb[1]) begin           // new round: synchronous restart (wins over a terminal count)
        cnt_fb <= '0;
        run_fb <= 1'b1;
      end else if (run_fb) begin
        cnt_fb <= cnt_fb + 1'b1;
        if (cnt_fb == CW'(K - 1)) begin         // K-th edge after the restart
          run_fb  <= 1'b0;
          done_fb <= ~done_fb;
        end
      end
    end
  end

  // ---- REF domain: the same counter on REF, through the same synchroniser --------------------------------------
  logic [2:0]    go_rf;
  logic [CW-1:0] cnt_rf;
  logic          run_rf;
  logic          done_rf;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      go_rf   <= '0;
      cnt_rf  <= '0;
      run_rf  <= 1'b0;
      done_rf <= 1'b0;
    end else begin
      go_rf <= {go_rf[1:0], go};
      if (go_rf[2] != go_rf[1]) begin
        cnt_rf <= '0;
        run_rf <= 1'b1;
      end else if (run_rf) begin
        cnt_rf <= cnt_rf + 1'b1;
        if (cnt_rf == CW'(K - 1)) begin
          run_rf  <= 1'b0;
          done_rf <= ~done_rf;
        end
      end
    end
  end

  // ---- REF domain: the terminal counts come back through like synchronisers -----------------------------------
  logic [2:0] fd;                     // FB done: [0], [1] synchroniser, [2] previous (edge detect)
  logic [2:0] rd;                     // REF done, the same structure
  logic [2:0] ak;                     // FB acknowledge: [0], [1] synchroniser, [2] one flop more (ordering margin)

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      fd <= '0;
      rd <= '0;
      ak <= '0;
    end else begin
      fd <= {fd[1:0], done_fb};
      rd <= {rd[1:0], done_rf};
      ak <= {ak[1:0], go_fb[2]};
    end
  end

  // ---- REF domain: the round ------------------------------------------------------------------------------------
  logic          kick;                // start a round in this period (after reset or a hold)
  logic [TW-1:0] tc;                  // REF periods since this round's go
  logic          seen_r, seen_f;      // terminal counts already seen this round
  logic [TW-1:0] n_r, n_f;            // the periods they were seen in
  logic [4:0]    pk;                  // REF periods pumped (decided) this round
  logic [3:0]    quiet_cnt;           // consecutive quiet rounds
  logic          last_up;             // direction of the last non-quiet round

  wire ev_r = rd[2] ^ rd[1];
  wire ev_f = (fd[2] ^ fd[1]) & (ak[2] == go) & (ak[1] == go);   // an FB event of this round only

  wire           kr = seen_r | ev_r;  // REF terminal count known (now or before)
  wire           kf = seen_f | ev_f;
  wire [TW-1:0]  tr = seen_r ? n_r : tc;
  wire [TW-1:0]  tf = seen_f ? n_f : tc;
  wire           tout = fc_active & ~kick & ~hold & ~kf & (tc == TW'(TOUT));

  // d, or while only one terminal count is known, the bound on it that is already certain: the other one comes
  // in the next period at the earliest.
  logic signed [TW+1:0] d;
  always_comb begin
    if (tout)
      d = (TW+2)'(PMAX);                                              // FB slow at full scale
    else if (kr && kf)
      d = $signed({2'b00, tf}) - $signed({2'b00, tr}) + (TW+2)'(LAT);
    else if (kr)
      d = $signed({2'b00, tc}) + (TW+2)'(1) - $signed({2'b00, tr}) + (TW+2)'(LAT);   // d >= this
    else if (kf)
      d = $signed({2'b00, tf}) - $signed({2'b00, tc}) - (TW+2)'(1) + (TW+2)'(LAT);   // d <= this
    else
      d = '0;
  end

  wire [TW+1:0] mag_raw = d[TW+1] ? -d : d;
  wire [4:0]    mag     = (mag_raw > (TW+2)'(PMAX)) ? 5'(PMAX) : mag_raw[4:0];
  wire          quiet   = (mag <= 5'(DEADBAND));                      // |d| <= DEADBAND: no pumping
  wire [4:0]    want    = quiet ? 5'd0 : mag;
  wire          up      = ~d[TW+1];
  wire          pump    = fc_active & ~kick & ~hold & (pk < want);
  wire          known   = (kr & kf) | tout;                           // d is known
  wire          rend    = fc_active & ~kick & ~hold & known & ~pump;  // round over, its packet delivered

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      go        <= 1'b0;
      kick      <= 1'b1;                 // armed at reset: the first round starts at once
      fc_active <= 1'b1;
      tc        <= '0;
      seen_r    <= 1'b0;
      seen_f    <= 1'b0;
      n_r       <= '0;
      n_f       <= '0;
      pk        <= '0;
      fcup      <= 1'b0;
      fcdn      <= 1'b0;
      quiet_cnt <= '0;
      last_up   <= 1'b0;
      stuck_cnt <= '0;
      round_end <= 1'b0;
      round_d   <= '0;
    end else begin
      round_end <= 1'b0;
      fcup      <= pump &  up;
      fcdn      <= pump & ~up;
      if (pump) pk <= pk + 1'b1;
      if (ev_r && !seen_r) begin seen_r <= 1'b1; n_r <= tc; end
      if (ev_f && !seen_f) begin seen_f <= 1'b1; n_f <= tc; end
      if (tc != TW'(TOUT)) tc <= tc + 1'b1;

      if (hold) begin                               // held: no round, re-armed for the release
        kick      <= 1'b1;
        fc_active <= 1'b1;
        seen_r    <= 1'b0;
        seen_f    <= 1'b0;
        pk        <= '0;
        tc        <= '0;
        quiet_cnt <= '0;
        stuck_cnt <= '0;
      end else if (kick) begin                      // start the first round
        kick      <= 1'b0;
        fc_active <= 1'b1;
        go        <= ~go;
        tc        <= '0;
        seen_r    <= 1'b0;
        seen_f    <= 1'b0;
        pk        <= '0;
        quiet_cnt <= '0;
        stuck_cnt <= '0;
      end else if (rend) begin                      // a round ends: note it, start the next or hand over
        round_end <= 1'b1;
        round_d   <= d[TW+1] ? -6'(mag) : 6'(mag);
        seen_r    <= 1'b0;
        seen_f    <= 1'b0;
        pk        <= '0;
        tc        <= '0;
        if (quiet) begin
          stuck_cnt <= '0;
          if (quiet_cnt != 4'd15) quiet_cnt <= quiet_cnt + 1'b1;
        end else begin
          quiet_cnt <= '0;
          last_up   <= up;
          if (stuck_cnt == 4'd0 || up != last_up) stuck_cnt <= 4'd1;
          else if (stuck_cnt != 4'd8)             stuck_cnt <= stuck_cnt + 1'b1;
        end
        if ((quiet && quiet_cnt == 4'(QUIET - 1)) ||             // the QUIET-th quiet round, or
            (!quiet && mag <= 5'(DHAND)))                        // a packet below the cap delivered: hand over
          fc_active <= 1'b0;
        else
          go <= ~go;
      end
    end
  end

  assign stuck = (stuck_cnt == 4'd8);

endmodule
