* pll_core_behav: pll_core with the oscillator and the dividers behavioural, for the specification's two-run form
* (the settling run) and for closing the loop before the transistor ring and dividers are swapped in.
* Ring, buffer, prescaler and swallow counter become an XSPICE d_osc (frequency against VCTRL) and d_fdiv
* (divide by N), whose FB leaves through a dac bridge; the deck that includes this file defines their models,
* fitted at the same corner to the oscillator-path characterisation (the band's VCTRL points), to the tuning path's
* measured lag and to the divider's measured delay.
* Bias, V-to-I, PFD, pumps and loop filter stay transistors. B0..B3 and NDIV0..4 are taken for the fit, unused here.
.subckt pll_core_behav VDD VSS REF CLKOUT FB B0 B1 B2 B3 NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 TRIM0 TRIM1 TRIM2
+ PRE0 PRE1 HOLD FCUP FCDN VCTRL LIM
xbias IB_VI IB_CP VLO VMID VHI VDD VSS pll_bias
xvi VCTRL IB_VI VBP VBN IREF_CP VDD VSS pll_vi
* The tuning path's lag (RV-8): the ring follows VCTRL through the V-to-I, VBP's gate load and its rail; here one
* pole of tune_tau (the deck's .param: the model bench's fitted pole + delay of the path at this corner), as the
* event model's oscillator. The buffer keeps the RC off VCTRL.
elag VLAGI VSS VCTRL VSS 1
rlag VLAGI VOSC 1k
clag VOSC VSS {max(tune_tau, 1e-18)/1e3}
aosc VOSC ckd_d behav_osc
adiv ckd_d fb_d behav_div
adac [fb_d] [fbb] behav_dac
* CLKOUT is not driven: an 800 MHz analog edge pair every 1.25 ns holds ngspice to short steps throughout
* (2.4 times the run time in a 0.6 us trial), and the settling run reads REF, FB, VCTRL and VC only.
rclkout CLKOUT VSS 10k
xfbbuf FB fbb VDD VSS sg13g2_buf_2
xpfd REF FB PRE HOLD LIM UP UPN DN DNN VDD VSS pll_pfd
xcp UP UPN DN DNN IREF_CP IB_CP TRIM0 TRIM1 TRIM2 VCTRL VDD VSS pll_cp
xfc FCUP FCDN PRE IREF_CP VC VDD VSS pll_fcpump
xlf VCTRL VC VLO VMID VHI PRE0 PRE1 PRE VDD VSS pll_lf
* The ring's source XMS loads VBP as in pll_core (ring_src_load, from the deck: XMS as the netlist has it, its drain
* held in the rail's range); VBN is unused by the ring. Wires as in pll_core.
xvbpl VBP VDD VSS ring_src_load
Cw_vbp VBP VSS 4f       $ wire load (estimate), as in pll_core
Cw_vbn VBN VSS 4f       $ wire load (estimate), as in pll_core
Cw_vctrl VCTRL VSS 8f   $ wire load (estimate), as in pll_core
Cw_fb FB VSS 5f         $ wire load (estimate), as in pll_core
Cw_vc VC VSS 3f         $ wire load (estimate), as in pll_core
.ends pll_core_behav
