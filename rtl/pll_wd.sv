// pll_wd: the REF watchdog (RV-10, RV-17). It runs on FB, which keeps running when REF stops, and flags a lost REF.
//
// REF side: a 4-bit counter of REF falling edges kept in Gray code (rg, flops; stepped through its binary value),
// so a sample taken while it moves sees either the old or the new word. In lock FB's rising edges sit on REF's rising edges, half a period
// from rg's changes, so each FB edge samples a settled word.
//
// FB side: rg through two flops (rs0, rs1) and one more (rs2) to see it move, as pll_cnt takes its Gray word.
// q counts FB edges since rg last moved; WD_FB FB edges in a row with rg still set `lost`:
//
//   With REF running and FB faster than REF, rg holds for one REF period, which holds at most ceil(f_fb / f_ref)
//   FB edges, plus one that resolves late at a change: at FB's top (195 MHz at N = 10 and the clamped VCTRL,
//   3.9 f_ref: pll_ctrl.sdc) 5 equal samples in a row, 4 comparisons with no move. WD_FB = 6 leaves two FB edges
//   of margin; a false flag needs FB above 6 f_ref (300 MHz).
//   With FB slower than REF, rg moves by about f_ref / f_fb counts between samples, and reads still only when that
//   is a multiple of 16 at WD_FB samples in a row: FB within a small fraction of f_ref / 16k, 3.1 MHz or less, far
//   under the slowest band's floor. (A single toggle, 1 bit, aliases at f_ref / 2: FB at 25 MHz would read a REF
//   that runs as stopped; the logic bench's scaled tables found it.)
//   With REF stopped (high or low), its last falling edge is rg's last move: the first FB edge after it samples
//   it, the third sees it move, and `lost` rises at the (3 + WD_FB)-th: within 9 FB periods of REF's last falling
//   edge (within 8.5 of a REF stopped high, whose last edge is the rising one after it).
//
// `lost` is a flop of the FB domain. pll_ctrl ORs it into the outputs that must act at once (lock low, lol and mon
// high, FCUP and FCDN low, the PFD held, the filter preset at VMID), since the REF domain's own flops stand still
// without REF. The REF domain takes it through two flops (lost_ref), and no other REF flop reads it: it rises while
// REF stands, or with REF running again when the stop ends just as it is counted (REF's first falling edge after
// the stop just misses the sample at FB edge 7: `lost` rises at edge 9, up to 2 FB periods after that falling
// edge, at a phase nothing ties to REF; RV-17). A window whose count spans the stop is kept from the sequencer by
// pll_cnt until lost_ref has taken it to LOST. In LOST the sequencer drives the same values from its own flops and
// then raises `ack`. `lost` falls only when FB sees both REF moving again and `ack` (through two flops): by then the
// REF domain's flops drive what the override drove, so the outputs do not move when it falls. The sequencer leaves
// LOST when lost_ref falls (pll_seq).
//
// Resets: asynchronous assert, synchronous release, per domain (pll_ctrl). With FB stopped nothing here moves:
// `lost` holds its value (0 from reset), and a stopped FB is the sequencer's own case (a count of 0).

module pll_wd #(
  parameter int WD_FB = 6             // FB edges with REF still that flag it lost (2..14; see above)
) (
  input  logic ref_clk,
  input  logic rst_ref_n,
  input  logic fb_clk,
  input  logic rst_fb_n,
  input  logic ack,                   // REF domain: the sequencer holds the loop for a lost REF (pll_seq, LOST)
  output logic lost,                  // FB domain: REF lost
  output logic lost_ref               // REF domain: `lost` through two flops
);

  // ---- REF domain: the Gray-coded count, and `lost` taken back -----------------------------------------------------
  logic [3:0] rg;                     // the count in Gray code
  logic [1:0] ls;
  wire  [3:0] rb    = {rg[3], rg[3] ^ rg[2], rg[3] ^ rg[2] ^ rg[1], rg[3] ^ rg[2] ^ rg[1] ^ rg[0]};   // binary
  wire  [3:0] rb_nx = rb + 1'b1;
  always_ff @(negedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) rg <= '0;
    else            rg <= rb_nx ^ (rb_nx >> 1);
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) ls <= '0;
    else            ls <= {ls[0], lost};
  assign lost_ref = ls[1];

  // ---- FB domain: the watchdog --------------------------------------------------------------------------------------
  logic [3:0] rs0, rs1, rs2;          // rg: synchroniser (rs0, rs1) and the previous sample (rs2)
  logic [1:0] as;                     // ack: synchroniser
  logic [3:0] q;                      // FB edges since rg last moved (saturating at WD_FB)
  wire        moved = (rs2 != rs1);

  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      rs0  <= '0;
      rs1  <= '0;
      rs2  <= '0;
      as   <= '0;
      q    <= '0;
      lost <= 1'b0;
    end else begin
      rs0 <= rg;
      rs1 <= rs0;
      rs2 <= rs1;
      as <= {as[0], ack};
      if (moved) begin
        q <= '0;
        if (as[1]) lost <= 1'b0;      // REF runs and the sequencer holds the loop: release
      end else if (q != 4'(WD_FB)) begin
        q <= q + 1'b1;
        if (q == 4'(WD_FB - 1)) lost <= 1'b1;
      end
    end
  end

endmodule
