// tb_reset: the reset test of pll_ctrl (Icarus, four-state; run by bench/reset.py as the sign-off bench `reset`).
//
// Every input is held at a legal level (clocks low, cfg_we low, cfg_ inputs 0 or 1) from time 0; rst_n starts
// high and is asserted 100 ps in (an edge every flop's process already waits for), so no flop is set by anything
// but the reset itself. Each of pll_ctrl's 13 outputs is then checked for an x or z bit at these times:
//   during reset with the clocks stopped (the first run: before any clock edge); during reset with REF and FB
//   running; after the release, at the REF falling edges 1, 2, 3, 5, 10, 50, 99 (BIAS), 150, 300 (search),
//   1000 and 2000 REF periods on;
// in two runs: FB running at f_ref from before the release, and FB never running (a stopped oscillator: the FB
// domain's reset never releases). During BIAS (periods 1 to 99 of each run) it checks the reset values: ndiv
// decodes to N = 16, band 8, trim 4, pre = VMID (10), pfd_hold = 1, no lock-aid pulse.
//
// Prints one line per output found unknown, then `unknown_outputs = N` (outputs found unknown at any check time,
// 0..13), `reset_value_errors = M` (check times in BIAS with a wrong reset value), and `reset test done`.

`timescale 1ps / 1ps

module tb_reset;

  localparam int TREF = 20000;          // ps
  localparam int NOUT = 13;

  logic ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b1, cfg_we = 1'b0;
  logic [4:0] cfg_ndiv = 5'b01010;      // legal levels, none equal to the reset values
  logic [3:0] cfg_band = 4'd3;
  logic [2:0] cfg_trim = 3'd1;
  logic cfg_band_ovr = 1'b1, cfg_trim_ovr = 1'b1, cfg_aid_en = 1'b0, cfg_direct = 1'b1;

  wire        fcup, fcdn, pfd_hold, lock, lol, mon, calfail;
  wire  [1:0] pre;
  wire  [3:0] band, seq_state;
  wire  [2:0] trim;
  wire  [4:0] ndiv;
  wire [10:0] last_count;

  pll_ctrl dut (.ref_clk, .fb_clk, .rst_n, .cfg_we, .cfg_ndiv, .cfg_band, .cfg_band_ovr, .cfg_trim, .cfg_trim_ovr,
                .cfg_aid_en, .cfg_direct, .fcup, .fcdn, .pre, .pfd_hold, .band, .trim, .ndiv, .lock, .lol, .mon,
                .calfail, .last_count, .seq_state);

  // ---- clocks ---------------------------------------------------------------------------------------------------
  bit ref_on = 1'b0, fb_on = 1'b0;
  always begin
    #(TREF / 2);
    if (ref_on) ref_clk = ~ref_clk;
  end
  always begin
    #(TREF / 2 - 1300);                 // FB at f_ref, off REF's edges (period 20 ns, phase drifting)
    if (fb_on) fb_clk = ~fb_clk;
    #1300;
  end

  // ---- the check --------------------------------------------------------------------------------------------------
  bit    bad[NOUT];                     // output found unknown at some check
  string name[NOUT];
  int    value_errors = 0, checks = 0;

  // x or z anywhere in a vector: its XOR reduction is x (Icarus 13 misreads $isunknown of a concatenation)
  function automatic bit unk(input logic [10:0] v);
    unk = ((^v) === 1'bx);
  endfunction

  task automatic check(input string when);
    logic [10:0] v[NOUT];
    v[0] = fcup;  v[1] = fcdn;  v[2] = pre;  v[3] = pfd_hold;  v[4] = band;  v[5] = trim;  v[6] = ndiv;
    v[7] = lock;  v[8] = lol;  v[9] = mon;  v[10] = calfail;  v[11] = last_count;  v[12] = seq_state;
    // (narrower outputs are zero-filled above; their x and z bits stay)
    checks++;
    for (int i = 0; i < NOUT; i++)
      if (unk(v[i]) && !bad[i]) begin
        bad[i] = 1'b1;
        $display("# unknown: %s at %s (value %b)", name[i], when, v[i]);
      end
  endtask

  task automatic check_bias(input string when);
    int n;
    n = 2 * ndiv[4:1] + ndiv[0];
    if (!(n == 16 && band == 4'd8 && trim == 3'd4 && pre == 2'b10 && pfd_hold === 1'b1 && fcup === 1'b0
          && fcdn === 1'b0 && seq_state == 4'd0)) begin
      value_errors++;
      $display("# wrong reset value at %s: ndiv %b (N = %0d), band %b, trim %b, pre %b, pfd_hold %b, fcup %b, fcdn %b, state %b",
               when, ndiv, n, band, trim, pre, pfd_hold, fcup, fcdn, seq_state);
    end
  endtask

  task automatic run(input bit fb_runs, input string tag);
    int k;
    ref_on = 1'b0; fb_on = 1'b0;
    #100 rst_n = 1'b0;                  // reset asserted, no clock yet
    #1000 check({tag, ", in reset, clocks stopped"});
    ref_on = 1'b1; fb_on = fb_runs;
    repeat (5) @(negedge ref_clk);
    check({tag, ", in reset with the clocks running"});
    rst_n = 1'b1;                       // released at a falling REF edge
    for (k = 1; k <= 2000; k++) begin
      @(negedge ref_clk);
      if (k < 100) check_bias($sformatf("%s, REF period %0d", tag, k));
      if (k == 1 || k == 2 || k == 3 || k == 5 || k == 10 || k == 50 || k == 99 || k == 150 || k == 300
          || k == 1000 || k == 2000)
        check($sformatf("%s, REF period %0d after the release", tag, k));
    end
  endtask

  initial begin
    int n_bad;
    name[0] = "fcup"; name[1] = "fcdn"; name[2] = "pre"; name[3] = "pfd_hold"; name[4] = "band";
    name[5] = "trim"; name[6] = "ndiv"; name[7] = "lock"; name[8] = "lol"; name[9] = "mon"; name[10] = "calfail";
    name[11] = "last_count"; name[12] = "seq_state";
    run(1'b1, "FB running");
    run(1'b0, "FB stopped");
    n_bad = 0;
    for (int i = 0; i < NOUT; i++) if (bad[i]) n_bad++;
    $display("# %0d checks of 13 outputs, two runs (FB running, FB stopped)", checks);
    $display("unknown_outputs = %0d", n_bad);
    $display("reset_value_errors = %0d", value_errors);
    $display("reset test done");
    $finish;
  end

endmodule
