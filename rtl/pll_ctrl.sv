// pll_ctrl: the PLL's logic, first top: the lock-aid comparator (pll_fc) and the register block.
//
// Two clock domains: REF (50 MHz, 20 ns) and FB (the divided oscillator, <= 8 ns period at the clamped top).
// rst_n is active low and asynchronous; each domain releases it through its own two-flop synchroniser.
// The write port is the host's strobe: each rising edge of cfg_we loads band, trim and ndiv (a third clock domain,
// reset by rst_n alone), so a write needs no REF edge; the write toggles a flag that a two-flop synchroniser
// takes into the REF domain, where it re-arms an idle comparator (a new N or band needs a new acquisition, DR-4).
// Reset values: N = 16 (NDIV[4:0] = {P, S} = 5'b10000, DR-6), band 8, trim 4, comparator armed, PRE = 00
// (loop filter free). PRE is held here for the start-up sequencer that is still to come.

module pll_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [3:0] cfg_band,
  input  logic [2:0] cfg_trim,
  input  logic [4:0] cfg_ndiv,
  output logic       fcup,
  output logic       fcdn,
  output logic [1:0] pre,        // {PRE1, PRE0}: 00 free, 01 VLO, 10 VMID, 11 VHI
  output logic [3:0] band,       // B3..B0, 0 is the fastest band
  output logic [2:0] trim,       // pump trim, Icp = 25 uA * (6 + trim)/10
  output logic [4:0] ndiv,       // {P[3:0], S}, N = 2P + S
  output logic       fc_active,
  output logic       stuck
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
  logic wr_tog;                       // toggles on every write
  always_ff @(posedge cfg_we or negedge rst_n) begin
    if (!rst_n) begin
      wr_tog <= 1'b0;
      band   <= 4'd8;
      trim   <= 3'd4;
      ndiv   <= 5'b10000;             // N = 16
    end else begin
      wr_tog <= ~wr_tog;
      band   <= cfg_band;
      trim   <= cfg_trim;
      ndiv   <= cfg_ndiv;
    end
  end

  // PRE is the start-up sequencer's (still to come): held at 00, the loop filter free.
  assign pre = 2'b00;

  // The write's toggle into the REF domain: two flops, then an edge detector gives one arm pulse.
  logic [2:0] wr_sync;
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) wr_sync <= '0;
    else            wr_sync <= {wr_sync[1:0], wr_tog};
  wire arm = wr_sync[2] ^ wr_sync[1];

  // ---- lock-aid comparator ----------------------------------------------------------------------------------
  pll_fc #(.K(64), .PMAX(16)) u_fc (
    .ref_clk   (ref_clk),
    .rst_ref_n (rst_ref_n),
    .fb_clk    (fb_clk),
    .rst_fb_n  (rst_fb_n),
    .arm       (arm),
    .fcup      (fcup),
    .fcdn      (fcdn),
    .fc_active (fc_active),
    .stuck     (stuck),
    /* verilator lint_off PINCONNECTEMPTY */
    .stuck_cnt (),                    // observed by the test; the sequencer to come will read it
    .round_end (),
    .round_d   ()
    /* verilator lint_on PINCONNECTEMPTY */
  );

endmodule
