* pll_pfd: tri-state phase-frequency detector with delay cells (after the reference's III.B), its pulses limited in lock.
.subckt pll_pfd REF FB PRE HOLD LIM UP UPN DN DNN VDD VSS
* Two dynamic resettable flip-flops with D = 1 catch the rising edges of REF (UP) and FB (DN): precharge node A
* (charged while the clock is low, unless RST), B = not(A and clock); B low = the flop set.
* Outputs: U = NOR(B, KILL); UPN = inverter(U); UP = transmission gate(U), the TG's delay matching the inverter's so
* that UP and UPN cross within 20 ps. The same for DN and DNN.
* UP flip-flop, clocked by REF
XMPUA1 XAU REF VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ precharge while the clock is low
XMPUA2 AU RST XAU VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ no precharge during reset or PRE (no fight with MN_A)
XMNUA AU RST VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                   $ reset pulls A low: 3 um for a short reset loop (pulse 160-310 ps over corners)
XMPUB BU AU VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                    $ B high after reset: 3 um, part of the reset loop
XMNUB1 BU REF XBU VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ the clock edge pulls B low: stacked pair, 2x minimum
XMNUB2 XBU AU VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ enabled by the precharged A
XMPUI1 UB BU XUK VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                   $ UB = NOR(BU, KILL) = UP: drives the inverter and the TG; 6 um (3 before the pump was drawn) for its inputs' 6-7 fF of wire each
XMPUK XUK KILL VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u                $ NOR's series device on the supply side, KILL static while pulses are short: 16 um (2.7x XMPUI1) and XMNYI 1 um keep the output reset pulse within 4 ps of the plain inverter's (12 um: 11-25 ps short)
XMNUI1 UB BU VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ NOR2
XMNUK UB KILL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ NOR2: KILL turns UP off (not timing-critical: ends a pulse of ns)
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
XMPDI1 DB BD XDK VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                   $ DB = NOR(BD, KILL) = DN: drives the inverter and the TG; 6 um as UB
XMPDK XDK KILL VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u                $ NOR's series device, as XMPUK
XMNDI1 DB BD VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ NOR2
XMNDK DB KILL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ NOR2: KILL turns DN off
XMPDI2 DNN DB VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u                  $ DNN: drives the level converters in pll_cp, 2x the TG so UP and UPN cross within 15 ps (tt)
XMNDI2 DNN DB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ inverter
XMNDT DN VDD DB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ DN: TG always on, sized so its delay equals the inverter's
XMPDT DN VSS DB VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ TG, PMOS side
* reset: RST = not(ZD and PREN) = (UP and DN) or PRE or HOLD, with ZD = not Y, Y = nor(BU, BD) = UP and DN; the
* inverter ZD is the reset path's delay cell: both outputs high for a reset pulse of 160-310 ps at every corner
* (pump bench, the pump drawn: 161, 220, 306 ps at fast, tt, slow), so a small phase error still gives full pulses
* (no dead zone)
XMPY1 XY BU VDD VDD sg13_lv_pmos w=2.75u l=0.13u as=0.935p ad=0.935p ps=6.18u pd=6.18u               $ NOR2 (BU, BD) = UP and DN: series PMOS 2.75 um sets the reset start
XMPY2 Y BD XY VDD sg13_lv_pmos w=2.75u l=0.13u as=0.935p ad=0.935p ps=6.18u pd=6.18u                 $ NOR2
XMNY1 Y BU VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                     $ NOR2
XMNY2 Y BD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                     $ NOR2
XMPYI ZD Y VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                     $ delay cell: inverter, its size sets the reset pulse width
XMNYI ZD Y VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ delay cell: 1 um (1.5 before the limit) lengthens the loop by the NOR's later output rise
XMPP XPH PRE VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ NOR2 (PRE, HOLD) = PREN: series PMOS twice as wide
XMPH PREN HOLD XPH VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ NOR2: HOLD is the logic's own hold of the PFD while the lock aid acts (RV-3)
XMNP PREN PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ NOR2
XMNH PREN HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ NOR2
XMPR1 RST ZD VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                   $ NAND2 (ZD, PREN): drives the four reset gates
XMPR2 RST PREN VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ NAND2
XMNR1 RST ZD XR VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ NAND2
XMNR2 XR PREN VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ NAND2
* Pulse limit (RV-10). LIM = the logic's lock, high only in LOCKED. A flop set for T_LIM raises KILL, which turns its
* output off and leaves the flop set: an edge with no partner (REF stopped in lock) gives one pulse of T_LIM instead
* of a pump held on until the logic's flag (9 FB periods); a partner edge later resets both as usual, so the net
* charge saturates at Icp T_LIM with its sign (no flat or reversed range beyond T_LIM). LIM low: CT held empty,
* KILL low, the PFD as without the limit (acquisition, the aid's hand-over, tracking). T_LIM (UP or DN held, LIM
* high, output width at VDD/2; PFD and the drawn pump in its slower view, VCTRL held at 0.6 V, schematic PFD, hand
* runs of 2026-12-24): 4.25-4.47 ns at tt, 5.55-5.87 ns at slow, 3.25-3.58 ns at fast over -40 and 125 C; in the
* whole loop, REF lost in lock (refloss bench, extracted pump and ring): 4.35 / 5.55 / 3.41 ns at tt / slow / fast.
* Its floor: a locked loop's pulses are the reset pulse plus the phase error, 0.16-0.31 ns, and a 2 ns phase step
* in lock gives 2.2-2.3 ns, 1 ns under fast's 3.25 (beyond T_LIM the loop still pulls in, at Icp T_LIM a cycle).
* Its ceiling: REF lost at the lock point, VCTRL falls by about Icp R (1 - exp(-T_LIM / (R C2))) = 27 uA x 14 k x
* 0.32 = 120 mV at tt (slow, 125 C: 24 uA x 16.8 k x 0.33 = 130 mV), then settles 3-4 mV (Icp T_LIM / (C1 + C2))
* low: against lock points of 0.55-0.65 V, 200-300 mV above W's floor (refloss bench, tt: 103 mV, one DN pulse).
* TC = not((BU and BD) or LIMN), its pull-up through RT into CT: with LIM high and a flop set TC rises as
* 1 - exp(-t / (RT CT)) and KILL follows it through two inverters; both flops reset, or LIM low, empty CT.
XMPLI LIMN LIM VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ LIM inverter
XMNLI LIMN LIM VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ LIM inverter
XMPTL XT1 LIMN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ the timer runs only with LIM high; 2 um: with XMPTU about 5 kOhm, an eighth of RT
XMPTU XT2 BU XT1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ UP set starts it: 1 um, with XMNTU about 2 fF more on BU (about 14 fF before)
XMPTD XT2 BD XT1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ DN set starts it
XRT XT2 TC VSS rppd w=0.5u l=75u                                                                     $ RT = 38.7 kOhm (260 ohm/sq, +-10% at the res corners, +170 ppm/K): RT CT = 3.8 ns; KILL at TC = 0.58 VDD, 0.87 RT CT, with 0.9 ns of gates and switches: T_LIM 4.3 ns at tt
XCT TC VSS cap_cmim w=8.1u l=8.1u                                                                    $ CT = 99 fF (+-10% at the cap corners), ten times TC's device load, so RT CT and not the gates sets T_LIM: +21% at slow (wcs), -19% at fast (bcs), a trip ratio and RC that do not move with VDD
XMNTU TC BU XTN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                     $ both flops reset: CT emptied within 1 ns (KILL low 0.7 ns after the reset, tt; the next edge is 20 ns away in lock)
XMNTD XTN BD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ series with XMNTU
XMNTL TC LIMN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ LIM low holds CT empty: KILL low, the limit off
XMPK1 KN TC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                     $ threshold inverter: P/N 2:1, trip at 0.58 VDD, near 1 - 1/e where T_LIM is least sensitive to the trip's spread
XMNK1 KN TC VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ threshold inverter
XMPK2 KILL KN VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ KILL driver: 2 x (16 + 1) um of NOR gates, about 35 fF, in 0.3 ns
XMNK2 KILL KN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ KILL driver
* wire load (estimate)
Cw_RST RST VSS 2f                                                                                    $ 15 um
Cw_UP UP VSS 3f                                                                                      $ 25 um
Cw_UPN UPN VSS 3f                                                                                    $ 25 um
Cw_DN DN VSS 3f                                                                                      $ 25 um
Cw_DNN DNN VSS 3f                                                                                    $ 25 um
.ends pll_pfd
