* pll_core: the PLL's analog core, the ten leaf cells wired as in the architecture's block diagram.
* Decks .include this file; sign-off lists only the leaves (a listed parent would hide its children).
* Ports: supplies, REF in, CLKOUT and FB out, and the control lines that pll_ctrl drives through kit buffers (LIM:
* its lock, the PFD's pulse limit).
.subckt pll_core VDD VSS REF CLKOUT FB B0 B1 B2 B3 NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 TRIM0 TRIM1 TRIM2
+ PRE0 PRE1 HOLD FCUP FCDN VCTRL LIM
xbias IB_VI IB_CP VLO VMID VHI VDD VSS pll_bias
xvi VCTRL IB_VI VBP VBN IREF_CP VDD VSS pll_vi
xring VBP VBN B0 B1 B2 B3 PH VDD VSS pll_ring
xbuf PH CLKOUT CKD VDD VSS pll_buf
xdiv CKD MC CK23 VDD VSS pll_div23
xsw CK23 NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 FB MC VDD VSS pll_swallow
xpfd REF FB PRE HOLD LIM UP UPN DN DNN VDD VSS pll_pfd
xcp UP UPN DN DNN IREF_CP IB_CP TRIM0 TRIM1 TRIM2 VCTRL VDD VSS pll_cp
xfc FCUP FCDN PRE IREF_CP VC VDD VSS pll_fcpump
xlf VCTRL VC VLO VMID VHI PRE0 PRE1 PRE VDD VSS pll_lf
* Estimated wire loads of the nets that run between blocks (0.5 fF + 0.1 fF/um of estimated route).
Cw_vctrl VCTRL VSS 8f   $ wire load (estimate): VCTRL runs ~75 um from the filter to the pump and the V-to-I
Cw_vbp VBP VSS 4f       $ wire load (estimate): ~35 um from the V-to-I to the ring
Cw_vbn VBN VSS 4f       $ wire load (estimate): ~35 um from the V-to-I to the ring
Cw_iref IREF_CP VSS 5f  $ wire load (estimate): ~45 um from the V-to-I to the pumps
Cw_ckd CKD VSS 2f       $ wire load (estimate): ~15 um from the buffer to the prescaler
Cw_fb FB VSS 5f         $ wire load (estimate): ~45 um from the counter to the PFD and the logic
Cw_ref REF VSS 4f       $ wire load (estimate): ~35 um from the input to the PFD
Cw_up UP VSS 2f         $ wire load (estimate): ~15 um, PFD to pump
Cw_upn UPN VSS 2f       $ wire load (estimate): ~15 um, PFD to pump
Cw_dn DN VSS 2f         $ wire load (estimate): ~15 um, PFD to pump
Cw_dnn DNN VSS 2f       $ wire load (estimate): ~15 um, PFD to pump
Cw_vc VC VSS 3f         $ wire load (estimate): ~25 um, filter to lock-aid pump
.ends pll_core
