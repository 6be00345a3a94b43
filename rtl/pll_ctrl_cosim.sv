// pll_ctrl_cosim: pll_ctrl with one input and one output vector, for ngspice's d_cosim (Verilator's generated
// model lists ports in its own order; a single vector a direction keeps the bit order fixed).
//
// d_cosim takes the bits of a vector most significant first: the first node of the instance's input list is
// din[15], the first of its output list is dout[17].
//
//   din[15]    ref (REF clock)         dout[17]    fcup
//   din[14]    fb  (FB clock)          dout[16]    fcdn
//   din[13]    rst_n                   dout[15:14] pre[1:0]   (PRE1, PRE0)
//   din[12]    cfg_we                  dout[13:10] band[3:0]  (B3 .. B0)
//   din[11:8]  cfg_band[3:0]           dout[9:7]   trim[2:0]  (TRIM2 .. TRIM0)
//   din[7:5]   cfg_trim[2:0]           dout[6:2]   ndiv[4:0]  (NDIV4 .. NDIV0)
//   din[4:0]   cfg_ndiv[4:0]           dout[1]     fc_active
//                                      dout[0]     stuck

module pll_ctrl_cosim (
  input  logic [15:0] din,
  output logic [17:0] dout
);

  pll_ctrl u_ctrl (
    .ref_clk   (din[15]),
    .fb_clk    (din[14]),
    .rst_n     (din[13]),
    .cfg_we    (din[12]),
    .cfg_band  (din[11:8]),
    .cfg_trim  (din[7:5]),
    .cfg_ndiv  (din[4:0]),
    .fcup      (dout[17]),
    .fcdn      (dout[16]),
    .pre       (dout[15:14]),
    .band      (dout[13:10]),
    .trim      (dout[9:7]),
    .ndiv      (dout[6:2]),
    .fc_active (dout[1]),
    .stuck     (dout[0])
  );

endmodule
