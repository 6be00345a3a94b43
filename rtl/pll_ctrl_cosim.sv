// pll_ctrl_cosim: pll_ctrl with one input and one output vector, for ngspice's d_cosim (Verilator's generated
// model lists ports in its own order; a single vector a direction keeps the bit order fixed).
//
// d_cosim takes the bits of a vector most significant first: the first node of the instance's input list is
// din[19], the first of its output list is dout[20].
//
//   din[19]    ref (REF clock)         dout[20]    fcup
//   din[18]    fb  (FB clock)          dout[19]    fcdn
//   din[17]    rst_n                   dout[18:17] pre[1:0]   (PRE1, PRE0)
//   din[16]    cfg_we                  dout[16]    pfd_hold
//   din[15:11] cfg_ndiv[4:0]           dout[15:12] band[3:0]  (B3 .. B0)
//   din[10:7]  cfg_band[3:0]           dout[11:9]  trim[2:0]  (TRIM2 .. TRIM0)
//   din[6]     cfg_band_ovr            dout[8:4]   ndiv[4:0]  (NDIV4 .. NDIV0)
//   din[5:3]   cfg_trim[2:0]           dout[3]     lock
//   din[2]     cfg_trim_ovr            dout[2]     lol
//   din[1]     cfg_aid_en              dout[1]     mon
//   din[0]     cfg_direct              dout[0]     calfail

module pll_ctrl_cosim (
  input  logic [19:0] din,
  output logic [20:0] dout
);

  pll_ctrl u_ctrl (
    .ref_clk      (din[19]),
    .fb_clk       (din[18]),
    .rst_n        (din[17]),
    .cfg_we       (din[16]),
    .cfg_ndiv     (din[15:11]),
    .cfg_band     (din[10:7]),
    .cfg_band_ovr (din[6]),
    .cfg_trim     (din[5:3]),
    .cfg_trim_ovr (din[2]),
    .cfg_aid_en   (din[1]),
    .cfg_direct   (din[0]),
    .fcup         (dout[20]),
    .fcdn         (dout[19]),
    .pre          (dout[18:17]),
    .pfd_hold     (dout[16]),
    .band         (dout[15:12]),
    .trim         (dout[11:9]),
    .ndiv         (dout[8:4]),
    .lock         (dout[3]),
    .lol          (dout[2]),
    .mon          (dout[1]),
    .calfail      (dout[0]),
    /* verilator lint_off PINCONNECTEMPTY */
    .last_count   (),
    .seq_state    ()
    /* verilator lint_on PINCONNECTEMPTY */
  );

endmodule
