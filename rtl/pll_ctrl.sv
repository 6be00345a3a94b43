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
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  // host register port: each rising edge of cfg_we loads every field (a write; DR-4: a write restarts acquisition)
  input  logic        cfg_we,
  input  logic [4:0]  cfg_ndiv,      // {P[3:0], S}, N = 2P + S (DR-6)
  input  logic [3:0]  cfg_band,      // band used when cfg_band_ovr = 1
  input  logic        cfg_band_ovr,  // 1: band from cfg_band, no band search
  input  logic [2:0]  cfg_trim,      // pump trim used when cfg_trim_ovr = 1
  input  logic        cfg_trim_ovr,  // 1: trim from cfg_trim, no gain calibration
  input  logic        cfg_aid_en,    // 1: the lock aid acts before the PFD; 0: the PFD alone
  input  logic        cfg_direct,    // 1: acquire at once from the filter as it is (no bias wait, preset, search
                                     //    or calibration): re-acquisition with a known band and trim
  // to the analog core (through buffers)
  output logic        fcup,          // lock-aid pump: IS into VC
  output logic        fcdn,          // lock-aid pump: IS out of VC
  output logic [1:0]  pre,           // {PRE1, PRE0}: 00 free, 01 VLO, 10 VMID, 11 VHI
  output logic        pfd_hold,      // holds the PFD idle while the aid acts (RV-3), apart from the preset
  output logic [3:0]  band,          // B3..B0, 0 is the fastest band
  output logic [2:0]  trim,          // pump trim, Icp = 25 uA * (6 + trim)/10
  output logic [4:0]  ndiv,          // {P[3:0], S}
  // status, for the host
  output logic        lock,          // two windows of 256 REF cycles with |count - 256| <= 1
  output logic        lol,           // loss of lock: a window with |count - 256| >= 3 after lock (sticky)
  output logic        mon,           // frequency monitor: a window with |count - 256| >= 3 (2% is 5.1 counts)
  output logic        calfail,       // three tries failed; the loop is parked
  output logic [10:0] last_count,    // FB edges in the last 256-REF-cycle window (0 when FB stopped)
  output logic [3:0]  seq_state      // the sequencer's state (see the state list below)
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

  // SKELETON (to be replaced by the sequencer and monitor): PRE free, no hold, no status.
  assign pre = 2'b00;
  assign pfd_hold = 1'b0;
  assign lock = 1'b0;
  assign lol = 1'b0;
  assign mon = 1'b0;
  assign calfail = 1'b0;
  assign last_count = '0;
  assign seq_state = '0;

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
    /* verilator lint_off PINCONNECTEMPTY */
    .fc_active (),
    .stuck     (),
    .stuck_cnt (),                    // observed by the test; the sequencer to come will read it
    .round_end (),
    .round_d   ()
    /* verilator lint_on PINCONNECTEMPTY */
  );

endmodule
