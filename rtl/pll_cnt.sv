// pll_cnt: FB edge counts in windows timed by REF (band search, gain calibration, lock detect and monitor).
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
// `done` is one REF period at a window's end, with `count` valid from then on until the next window's end. A start
// during a window restarts it.

module pll_cnt #(
  parameter int SHORT_CYC = 64,       // REF periods of a short window (band search)
  parameter int LONG_CYC  = 256       // REF periods of a long window (calibration, lock detect, monitor)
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
  wire  [CW-1:0] diff = bin_rf - base;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      base  <= '0;
      timer <= '0;
      busy  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        base  <= bin_rf;
        timer <= long ? WW'(LONG_CYC - 1) : WW'(SHORT_CYC - 1);
        busy  <= 1'b1;
      end else if (busy) begin
        if (timer == '0) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= diff[CW-1] ? 11'h7FF : diff[10:0];     // >= 2048: saturate
        end else begin
          timer <= timer - 1'b1;
        end
      end
    end
  end

endmodule
