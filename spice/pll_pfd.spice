* pll_pfd: tri-state phase-frequency detector with delay cells (after the reference's III.B).
* Two dynamic resettable flip-flops with D = 1 catch the rising edges of REF (UP) and FB (DN). Each has a
* precharge node A (charged while its clock is low, unless RST) and an output node B = not(A and clock).
* RST = (UP and DN) or PRE or HOLD, taken from the B nodes (NOR) through a delay inverter and a NAND with not PRE:
* the loop keeps both outputs high for a reset pulse of 160-310 ps at every corner (pump bench, the pump drawn: 161,
* 220, 306 ps at fast, tt, slow), so a small phase error still gives full pulses (no dead zone). PRE = 1 holds A low
* and blocks its precharge.
* Outputs: B -> inverter -> U; UPN = inverter(U); UP = transmission gate(U), the TG's delay matching the
* inverter's so that UP and UPN cross within 20 ps. The same for DN and DNN.
.subckt pll_pfd REF FB PRE HOLD UP UPN DN DNN VDD VSS
* UP flip-flop, clocked by REF
XMPUA1 XAU REF VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ precharge while the clock is low
XMPUA2 AU RST XAU VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ no precharge during reset or PRE (no fight with MN_A)
XMNUA AU RST VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                   $ reset pulls A low: 3 um for a short reset loop (pulse 160-310 ps over corners)
XMPUB BU AU VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                    $ B high after reset: 3 um, part of the reset loop
XMNUB1 BU REF XBU VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ the clock edge pulls B low: stacked pair, 2x minimum
XMNUB2 XBU AU VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ enabled by the precharged A
XMPUI1 UB BU VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                   $ UB = UP: drives the inverter and the TG; 6 um (3 before the pump was drawn) for its inputs' 6-7 fF of wire each
XMNUI1 UB BU VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ inverter
XMPUI2 UPN UB VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u                  $ UPN: drives the level converters in pll_cp, 2x the TG so UP and UPN cross within 15 ps (tt)
XMNUI2 UPN UB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ inverter
XMNUT UP VDD UB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ UP: TG always on, sized so its delay equals the inverter's
XMPUT UP VSS UB VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ TG, PMOS side
* DN flip-flop, clocked by FB
XMPDA1 XAD FB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ precharge while the clock is low
XMPDA2 AD RST XAD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ no precharge during reset or PRE (no fight with MN_A)
XMNDA AD RST VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                   $ reset pulls A low: 3 um for a short reset loop (pulse 160-310 ps over corners)
XMPDB BD AD VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                    $ B high after reset: 3 um, part of the reset loop
XMNDB1 BD FB XBD VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ the clock edge pulls B low: stacked pair, 2x minimum
XMNDB2 XBD AD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ enabled by the precharged A
XMPDI1 DB BD VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                   $ DB = DN: drives the inverter and the TG; 6 um as UB
XMNDI1 DB BD VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ inverter
XMPDI2 DNN DB VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u                  $ DNN: drives the level converters in pll_cp, 2x the TG so UP and UPN cross within 15 ps (tt)
XMNDI2 DNN DB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ inverter
XMNDT DN VDD DB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ DN: TG always on, sized so its delay equals the inverter's
XMPDT DN VSS DB VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ TG, PMOS side
* reset: RST = not(YN and PREN) = (UP and DN) or PRE, with YN = not Y, Y = nor(BU, BD) = UP and DN;
* the inverter YN is the reset path's delay cell
XMPY1 XY BU VDD VDD sg13_lv_pmos w=2.75u l=0.13u as=0.935p ad=0.935p ps=6.18u pd=6.18u               $ NOR2 (BU, BD) = UP and DN: series PMOS 2.75 um sets the reset start
XMPY2 Y BD XY VDD sg13_lv_pmos w=2.75u l=0.13u as=0.935p ad=0.935p ps=6.18u pd=6.18u                 $ NOR2
XMNY1 Y BU VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                     $ NOR2
XMNY2 Y BD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                     $ NOR2
XMPYI ZD Y VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                     $ delay cell: inverter, its size sets the reset pulse width
XMNYI ZD Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u                   $ delay cell
XMPP XPH PRE VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ NOR2 (PRE, HOLD) = PREN: series PMOS twice as wide
XMPH PREN HOLD XPH VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ NOR2: HOLD is the logic's own hold of the PFD while the lock aid acts (RV-3)
XMNP PREN PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ NOR2
XMNH PREN HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ NOR2
XMPR1 RST ZD VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                   $ NAND2 (ZD, PREN): drives the four reset gates
XMPR2 RST PREN VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ NAND2
XMNR1 RST ZD XR VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ NAND2
XMNR2 XR PREN VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ NAND2
* wire load (estimate)
Cw_RST RST VSS 2f                                                                                    $ 15 um
Cw_UP UP VSS 3f                                                                                      $ 25 um
Cw_UPN UPN VSS 3f                                                                                    $ 25 um
Cw_DN DN VSS 3f                                                                                      $ 25 um
Cw_DNN DNN VSS 3f                                                                                    $ 25 um
.ends pll_pfd
