// pll_cnt: FB edge counts in windows timed by REF (band search, gain calibration, lock detect and monitor; RV-17).
//
// FB domain: a free-running 12-bit binary counter of FB rising edges, registered in Gray code, so that one bit
// changes a FB edge. REF domain: a two-flop synchroniser samples the Gray word (a sample taken while one bit moves
// resolves to the count before or after that edge: either is a valid count) and converts it to binary. A window
// is started by `start` (one REF period) and ends exactly W REF periods later, W = SHORT_CYC or LONG_CYC by `long`:
// count = (sample at the end) - (sample at the start), modulo 2^12, saturated to 11 bits. The REF domain alone
// begins and ends every window, so a stopped FB gives count = 0 and no window waits on FB (second review, case 1).
// The synchroniser's two-period delay is the same at both ends and cancels; the count is the FB edges in the window
// +-1 (the quantisation of both ends). 12 bits hold 4 FB edges a REF period over 256 REF periods with margin
// (FB <= 200 MHz at N = 10 and the clamped top).
//
// A stopped REF (RV-17): a window's W REF periods then stretch over the stop, and its count holds the stop's FB
// edges. The step between two consecutive samples (modulo 16) shows it: a step of 6 or more begins the window again
// from the later sample (no done), and a step of 4 or 5 holds the window's done back HOLD_CYC periods, so that the
// watchdog's flag, if the stop raises it, takes the sequencer to LOST (through pll_wd's synchroniser, lost_ref)
// before the count could be read. With each Gray crossing's bits arriving within 2.8 ns of one another (data paths
// within 2.5 ns: pll_ctrl.sdc; the trees' skews and the aperture) and FB at most 3.9 f_ref (T_fb >= 5.13 ns):
//   - a running REF steps by at most 5: six FB edges span 25.6 ns, more than 20 + 2.8 ns. No window is begun
//     again while REF runs, so each ends within W + HOLD_CYC periods.
//   - a stop the watchdog can flag has a falling-edge gap G > 6 T_fb - 2.8 ns (its samples e1 and e7 read the
//     same count: pll_wd), and the rising edges around it the same gap (the stop stretches one REF period whole);
//     the step over it counts the FB edges of at least G - 2.8 ns: at least 4 (4.9 T_fb at the top), so every such
//     window is begun again or held.
//   - a step of 16 or more reads modulo 16: then G > 15 T_fb - 2.8 ns, and the flag (FB edge 9 after REF's last
//     falling edge, within 9 T_fb + 2.8 ns of it) was up 6 T_fb - T_ref/2 - 5.6 ns >= 15 ns before R1, REF's
//     first rising edge after the stop: lost_ref's flops take it at R1 and the next, the sequencer enters LOST at
//     the third and restarts the window, whose done the sequencer could read at the fourth at the earliest.
//   - held: the flag rises within 2 T_fb + 2.8 ns of REF's first falling edge after the stop (FB edge 9, two after
//     the sample e7 that missed it), itself at most T_ref/2 after R1; lost_ref's first flop takes it at most
//     T_ref + 2.6 ns later, and the sequencer enters LOST two edges on: before R1 + 3.5 T_ref + 2 T_fb + 5.4 ns.
//     The window's last edge is at R1 + 2 T_ref or later, and the held done is read HOLD_CYC + 1 edges after it,
//     when lost_ref has taken the sequencer to LOST (or, at that very edge, masks the done: pll_seq) as long as
//     HOLD_CYC >= 0.5 + (2 T_fb + 5.4 ns)/T_ref: 32 covers FB down to 3.2 MHz, below which the watchdog itself
//     cannot tell a running REF from a stopped one (pll_wd).
// A stop that steps by 5 or less and raises no flag (at FB = f_ref, a REF period stretched to 5 or less) is taken
// as a count, held or not: the loop's reference has then skipped edges, and the window's error is real.
//
// `done` is one REF period at a window's end (or its hold-off's end); `count`, latched at the window's last edge, is
// valid from done on until the next window's last edge. A start during a window restarts it.
//
// Parameter ranges: SHORT_CYC, LONG_CYC >= 2; HOLD_CYC <= 2^($clog2(max(SHORT_CYC, LONG_CYC)) + 1).

module pll_cnt #(
  parameter int SHORT_CYC = 64,       // REF periods of a short window (band search)
  parameter int LONG_CYC  = 256,      // REF periods of a long window (calibration, lock detect, monitor)
  parameter int HOLD_CYC  = 32        // REF periods a done is held back after a step of 4 or 5 (see above)
) (
  input  logic        ref_clk,
  input  logic        rst_ref_n,      // REF-domain reset, released synchronously to ref_clk
  input  logic        fb_clk,
  input  logic        rst_fb_n,       // FB-domain reset, released synchronously to fb_clk
  input  logic        start,          // REF domain: start a window
  input  logic        long,           // with start: 1 for LONG_CYC, 0 for SHORT_CYC
  output logic        done,           // REF domain: a window ended in this period
  output logic [10:0] count           // FB edges in the last window
);

  localparam int CW = 12;             // FB counter width
  localparam int WW = $clog2(LONG_CYC > SHORT_CYC ? LONG_CYC : SHORT_CYC) + 1;   // window timer width

  // ---- FB domain: binary counter and its Gray register ------------------------------------------------------------
  logic [CW-1:0] bin_fb, gray_fb;
  wire  [CW-1:0] bin_fb_nx = bin_fb + 1'b1;
  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      bin_fb  <= '0;
      gray_fb <= '0;
    end else begin
      bin_fb  <= bin_fb_nx;
      gray_fb <= bin_fb_nx ^ (bin_fb_nx >> 1);
    end
  end

  // ---- REF domain: two-flop synchroniser of the Gray word, Gray to binary -------------------------------------------
  logic [CW-1:0] gs1, gs2;
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gs1 <= '0;
      gs2 <= '0;
    end else begin
      gs1 <= gray_fb;
      gs2 <= gs1;
    end
  end

  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    for (int i = 0; i < CW; i++) gray2bin[i] = ^(g >> i);   // bit i = XOR of the Gray bits i and above
  endfunction
  wire [CW-1:0] bin_rf = gray2bin(gs2);

  // ---- REF domain: the window ----------------------------------------------------------------------------------------
  logic [CW-1:0] base;
  logic [WW-1:0] timer;
  logic          busy;
  logic          lng;                 // the window's length (long), for a restart
  logic          held;                // the window has ended; its done is held back
  logic          near;                // a step of 4 or 5 inside the window
  logic [3:0]    prev;                // the last sample's low bits
  wire  [CW-1:0] diff = bin_rf - base;
  wire  [3:0]    step = bin_rf[3:0] - prev;                  // FB edges between the last two samples, modulo 16
  wire           stood = (step >= 4'd6);                     // REF stood: 6..15
  wire           near_now = (step[3:1] == 3'b010);           // 4 or 5
  wire  [10:0]   sat = diff[CW-1] ? 11'h7FF : diff[10:0];    // >= 2048: saturate

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      base  <= '0;
      timer <= '0;
      busy  <= 1'b0;
      lng   <= 1'b0;
      held  <= 1'b0;
      near  <= 1'b0;
      prev  <= '0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      prev <= bin_rf[3:0];
      done <= 1'b0;
      if (start) begin
        base  <= bin_rf;
        timer <= long ? WW'(LONG_CYC - 1) : WW'(SHORT_CYC - 1);
        lng   <= long;
        busy  <= 1'b1;
        held  <= 1'b0;
        near  <= 1'b0;
      end else if (busy) begin
        if (!held && stood) begin                            // REF stood: the window again, from this sample
          base  <= bin_rf;
          timer <= lng ? WW'(LONG_CYC - 1) : WW'(SHORT_CYC - 1);
          near  <= 1'b0;
        end else if (timer == '0) begin
          if (!held) count <= sat;
          if (!held && (near || near_now)) begin             // held back: lost_ref first, if the stop flags
            held  <= 1'b1;
            timer <= WW'(HOLD_CYC - 1);
          end else begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end else begin
          timer <= timer - 1'b1;
          if (near_now) near <= 1'b1;
        end
      end
    end
  end

endmodule
