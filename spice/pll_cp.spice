* pll_cp: differential charge pump with level converters and cascoded mirrors (after the reference's III.A).
* Two symmetric differential pairs steer two equal, always-on tail currents: the UP pair (PMOS) steers the
* UP tail, a cascoded PMOS mirror output, into VCTRL or into VDMP; the DN pair (NMOS) steers the DN tail, a
* cascoded NMOS mirror output, from VCTRL or from VDMP. Each tail has its own cascode, the twin of its reference
* stack's (gate VCP for UP, VCN for DN), so the tail copies its reference whatever the pair does; the pairs are
* small switches (l = 0.13 um, a few fF of gate) that the level converters turn in tens of ps, well inside the
* PFD's 150-300 ps reset pulse (RV-1: the first cut's pairs were the cascodes, 0.1-0.3 pF of gate swung by 0.3 V
* from 0.5-1 um converters, and switched in 1-2 ns). Level converters swing the pair gates between VSS and VHP
* (about 0.75 V) on the UP side, where VSS turns the PMOS switch hard on and VHP just off, and between VLN (about
* 0.25 V) and VDD on the DN side, where VDD turns the NMOS switch hard on and VLN just off: a switch that is hard
* on keeps the tail's node (CU, CD) at VCTRL = VDMP through the swap, so the swap moves no charge.
* VDMP, where the unused branches go, is held at VCTRL by a unity-gain amplifier, so the tails' drains do
* not move when the pairs switch. The tails never stop, so no mirror turns on or off with UP and DN.
* Icp = IREF_CP * (25/43) * (6 + TRIM)/10: a trim bank mirrors the IREF_CP diode (0.6 Icp always, 0.1, 0.2,
* 0.4 Icp switched by TRIM0..2) into the PMOS reference stack PB; UP's tail copies PB, DN's tail copies NT,
* which a PMOS copy of PB feeds.
.subckt pll_cp UP UPN DN DNN IREF_CP IB_CP TRIM0 TRIM1 TRIM2 VCTRL VDD VSS
* reference diode and trim bank
XMNREF IREF_CP IREF_CP VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ IREF_CP diode (fixed: the FC pump mirrors its gate), 10.8 uA/sq
XMNT6 PB IREF_CP VSS VSS sg13_lv_nmos w=1.495u l=1u as=0.5083p ad=0.5083p ps=3.67u pd=3.67u          $ 0.6 Icp always on: 6 x 0.2326 um = 1.396 um, +7% for W offset and CLM (tt)
XMNT1 T0 IREF_CP VSS VSS sg13_lv_nmos w=0.25u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u                $ 0.1 Icp (TRIM0): 0.2326 um, +8% narrow-width correction (tt); 0.25 on the drawn grid
XMNT2 T1 IREF_CP VSS VSS sg13_lv_nmos w=0.53u l=1u as=0.1802p ad=0.1802p ps=1.74u pd=1.74u          $ 0.2 Icp (TRIM1): 0.4651 um, +15% (tt); 0.53 on the drawn grid
XMNT4 T2 IREF_CP VSS VSS sg13_lv_nmos w=1.07u l=1u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u          $ 0.4 Icp (TRIM2): 0.9302 um, +15% (tt); 1.07 on the drawn grid
XMST0 PB TRIM0 T0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ trim switch: < 5 mV drop
XMST1 PB TRIM1 T1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ trim switch
XMST2 PB TRIM2 T2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ trim switch
* PMOS reference stack PB and the UP tail with its own cascode
XMPBC PB IB_CP XPB VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u               $ reference cascode, the same device as MPCU (1.6 uA/sq)
XMPBM XPB PB VDD VDD sg13_lv_pmos w=36u l=1u as=12.24p ad=12.24p ps=72.68u pd=72.68u                 $ reference mirror device: 0.7 uA/sq, Vsd,sat < 0.1 V so the stack fits 0.34 V at 1.14 V
XMPTU SU PB VDD VDD sg13_lv_pmos w=36u l=1u as=12.24p ad=12.24p ps=72.68u pd=72.68u                  $ UP tail: copy of MPBM, always on
XMPCU CU IB_CP SU VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u                $ UP tail's cascode: MPBC's twin, so SU sits at XPB
XMPU1 VCTRL PHU1 CU VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ UP switch to VCTRL: 4 um keeps its drop < 15 mV at VCTRL = 0.8 V (cascode headroom), 5 fF of gate
XMPU2 VDMP PHU2 CU VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ UP switch, unused branch to VDMP
* PMOS copy of PB into the NMOS reference stack NT, and the DN tail with its own cascode
XMPKM XK PB VDD VDD sg13_lv_pmos w=36u l=1u as=12.24p ad=12.24p ps=72.68u pd=72.68u                  $ copy of MPBM
XMPKC NT IB_CP XK VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u                $ copy of MPBC
XMNTC NT VCN XNT VSS sg13_lv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u                 $ reference cascode, the same device as MNCD: l = 1 um for its gain
XMNTM XNT NT VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                      $ reference mirror device: 6 uA/sq, Vgs 0.44 V leaves room for its cascode
XMNTD SD NT VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ DN tail: copy of MNTM, always on
XMNCD CD VCN SD VSS sg13_lv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u                 $ DN tail's cascode: MNTC's twin, so SD sits at XNT
XMND1 VCTRL PHD1 CD VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ DN switch from VCTRL: 2 um keeps its drop < 20 mV at VCTRL = 0.35 V (cascode headroom), 2.5 fF of gate
XMND2 VDMP PHD2 CD VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ DN switch, unused branch from VDMP
* bias: IB_CP's PMOS diode; VCP = IB_CP = VDD - Vsg - 10 uA x 18.6 kOhm; VCN = Vgs + 10 uA x 1.56 kOhm;
* rails VHP = VCP + 0.3 V and VLN = VCN - 0.3 V (10 uA x 30 kOhm). Every branch carries 10 uA.
XMPIB PG PG VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u                     $ IB_CP diode near its zero-TC density (1.7 uA/sq)
XRCP PG IB_CP VSS rppd w=0.5u l=36u                                                                  $ 18.6 kOhm: sets the PMOS mirrors' Vsd ~0.2 V
XMPVH VHP PG VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u                    $ 10 uA into the VHP rail
XRHP VHP IB_CP VSS rppd w=0.5u l=58.2u                                                               $ 30 kOhm: VHP - VCP = 0.30 V
XMNCS IB_CP NG VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u                    $ takes VHP's 10 uA back out of IB_CP
XMPCN VCN PG VDD VDD sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u                   $ 20 uA into VCN: 10 for its diode, 10 for the VLN rail
XRCN VCN NG VSS rppd w=0.5u l=3u                                                                    $ 1.56 kOhm: VCN = Vgs(NG) + 16 mV; SD 0.26 V at 125 C, 0.14 V at -40 C (tt, cp bench deck)
* XRCN: 12.4 kOhm left SD at 0.32 V, so at VCTRL = 0.35 V, 125 C the DN cascode had 33 mV across it and the DN tail fell
* from 24 to 15 uA while it switched (spe -143 ps at fast 125 C); now it keeps 21.5 uA (spe within 40 ps, extracted)
XMNNG NG NG VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u                       $ 10 uA diode, 3.3 uA/sq: Vgs flat within 25 mV over corners
XRLN VCN VLN VSS rppd w=0.5u l=58.2u                                                                 $ 30 kOhm: VCN - VLN = 0.30 V
XMNLS VLN NG VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u                      $ 10 uA sink of the VLN rail
XCVHP VHP VSS cap_cmim w=25.8u l=25.8u                                                               $ 1 pF: holds VHP while the converters switch
XCVCP IB_CP VSS cap_cmim w=25.8u l=25.8u                                                             $ 1 pF: holds VCP while the converters switch
XCVCN VCN VSS cap_cmim w=25.8u l=25.8u                                                               $ 1 pF: holds VCN while the converters switch
XCVLN VLN VSS cap_cmim w=25.8u l=25.8u                                                               $ 1 pF: holds VLN while the converters switch
* level converters: inverters on the pump's inputs, 2 um each (1 um before the pump was drawn left the charge's slope
* near zero phase 40% above Icp once the drawn wiring loaded PHU1/2 and PHD1/2 with 9-10 fF: docs/failures.md).
* UP side, between VHP and VSS: PHU1 = VSS while UP (switch to
* VCTRL on), PHU2 = VSS while UPN. DN side, between VDD and VLN: PHD1 = VDD while DN (input DNN), PHD2 while DNN.
* Each drives 3-5 fF of switch gate in 50-100 ps at the slow corner (pump bench), inside the 290 ps reset pulse.
* The UP side's pull-up is a transmission gate from VHP: the PMOS alone has only VHP of gate drive (0.64 V at ss,
* -40 C, where |Vtp| is highest), and there PHU1 reached VHP/2 1.28 ns after UP fell (static phase error -116 ps);
* the NMOS, gate on the complementary input (drive VDD - PHU1), lifts PHU1 through the switch's turn-off, and the
* PMOS finishes it. Both sit between VHP and PHU1, so the off level stays VHP and no static current flows.
XMPLU1 PHU1 UP VHP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ PHU1 = VHP while UP low: turns the switch off (its Vsg <= 0.1 V at VCTRL = 0.8 V); a 4 um pull-up made the offset worse
XMNLU1 PHU1 UP VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ PHU1 = VSS while UP: the switch hard on, CU stays near VCTRL through the swap (VLN here gave -50 ps at slow)
XMNHU1 VHP UPN PHU1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ PHU1's fast pull-up while UPN high: before the pump was drawn, 1 um put PHU1 at VHP/2 58 ps after UP fell at ss -40 C (1.28 ns without it); 2 um for the drawn pump's wiring (PHU1 9 fF)
XMPLU2 PHU2 UPN VHP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ PHU2 = VHP while UPN low (as MPLU1)
XMNLU2 PHU2 UPN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ PHU2 = VSS while UPN (as MNLU1)
XMNHU2 VHP UP PHU2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ PHU2's fast pull-up while UP high (as MNHU1): same load on UP and UPN, so the PFD's UP/UPN crossing stays matched
XMPLD1 PHD1 DNN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ PHD1 = VDD while DN (DNN low): the switch hard on, CD follows VCTRL above the cascode's knee
XMNLD1 PHD1 DNN VLN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ PHD1 = VLN while DNN
XMPLD2 PHD2 DN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ PHD2 = VDD while DNN (DN low)
XMNLD2 PHD2 DN VLN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ PHD2 = VLN while DN
* VDMP follower: five-transistor amplifier in unity gain, NMOS inputs (work down to VCTRL = 0.35 V)
XMNO1 O1 VCTRL OT VSS sg13_lv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u                  $ input: 0.8 uA/sq, Vgs ~0.33 V, so it works down to VCTRL ~0.4 V
XMNO2 VDMP VDMP OT VSS sg13_lv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u                 $ feedback input
XMPO1 O1 O1 VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3                 $ mirror load, 0.8 uA/sq: low Vsg keeps the input pair saturated up to VCTRL = 0.8 V at 1.14 V (at m=1 VDMP fell 71 mV short there, slow corner)
XMPO2 VDMP O1 VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3                   $ mirror load (as MPO1): sources up to 40 uA into VDMP
XMNOT OT NG VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=4                   $ 40 uA tail: VDMP sources or sinks a whole held-on Icp (<= 37 uA)
XCDMP VDMP VSS cap_cmim w=25.8u l=25.8u                                                              $ 1 pF: a 25 uA, 300 ps mismatch moves VDMP 7.5 mV
.ends pll_cp
