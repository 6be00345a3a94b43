* pll_cp: differential charge pump with level converters and cascoded mirrors (after the reference's III.A).
* Two symmetric differential pairs steer two equal, always-on tail currents: the UP pair (PMOS) steers the
* UP tail, a cascoded PMOS mirror output, into VCTRL or into VDMP; the DN pair (NMOS) steers the DN tail, a
* cascoded NMOS mirror output, from VCTRL or from VDMP. Each pair device is its tail's cascode: its on level
* is the cascode bias of the reference stack it copies (VCP for UP, VCN for DN), so the tail sees the same
* Vds as its reference. Level converters swing the pair gates by 0.30 V only (VCP..VHP, VLN..VCN).
* VDMP, where the unused branches go, is held at VCTRL by a unity-gain amplifier, so the tails' drains do
* not move when the pairs switch. The tails never stop, so no mirror turns on or off with UP and DN.
* Icp = IREF_CP * (25/43) * (6 + TRIM)/10: a trim bank mirrors the IREF_CP diode (0.6 Icp always, 0.1, 0.2,
* 0.4 Icp switched by TRIM0..2) into the PMOS reference stack PB; UP's tail copies PB, DN's tail copies NT,
* which a PMOS copy of PB feeds.
.subckt pll_cp UP UPN DN DNN IREF_CP IB_CP TRIM0 TRIM1 TRIM2 VCTRL VDD VSS
* reference diode and trim bank
XMNREF IREF_CP IREF_CP VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ IREF_CP diode (fixed: the FC pump mirrors its gate), 10.8 uA/sq
XMNT6 PB IREF_CP VSS VSS sg13_lv_nmos w=1.495u l=1u as=0.5083p ad=0.5083p ps=3.67u pd=3.67u          $ 0.6 Icp always on: 6 x 0.2326 um = 1.396 um, +7% for W offset and CLM (tt)
XMNT1 T0 IREF_CP VSS VSS sg13_lv_nmos w=0.252u l=1u as=0.08568p ad=0.08568p ps=1.184u pd=1.184u      $ 0.1 Icp (TRIM0): 0.2326 um, +8% narrow-width correction (tt)
XMNT2 T1 IREF_CP VSS VSS sg13_lv_nmos w=0.534u l=1u as=0.1816p ad=0.1816p ps=1.748u pd=1.748u        $ 0.2 Icp (TRIM1): 0.4651 um, +15% (tt)
XMNT4 T2 IREF_CP VSS VSS sg13_lv_nmos w=1.068u l=1u as=0.3631p ad=0.3631p ps=2.816u pd=2.816u        $ 0.4 Icp (TRIM2): 0.9302 um, +15% (tt)
XMST0 PB TRIM0 T0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ trim switch: < 5 mV drop
XMST1 PB TRIM1 T1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ trim switch
XMST2 PB TRIM2 T2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ trim switch
* PMOS reference stack PB and the UP tail (the UP pair devices are its cascodes)
XMPBC PB IB_CP XPB VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u               $ reference cascode, the same device as the UP pair's (1.6 uA/sq)
XMPBM XPB PB VDD VDD sg13_lv_pmos w=36u l=1u as=12.24p ad=12.24p ps=72.68u pd=72.68u                 $ reference mirror device: 0.7 uA/sq, Vsd,sat < 0.1 V so the stack fits 0.34 V at 1.14 V
XMPTU SU PB VDD VDD sg13_lv_pmos w=36u l=1u as=12.24p ad=12.24p ps=72.68u pd=72.68u                  $ UP tail: copy of MPBM, always on
XMPU1 VCTRL PHU1 SU VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u              $ UP pair, to VCTRL: on level VCP makes it MPBC's twin
XMPU2 VDMP PHU2 SU VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u               $ UP pair, unused branch to VDMP
* PMOS copy of PB into the NMOS reference stack NT, and the DN tail (the DN pair devices are its cascodes)
XMPKM XK PB VDD VDD sg13_lv_pmos w=36u l=1u as=12.24p ad=12.24p ps=72.68u pd=72.68u                  $ copy of MPBM
XMPKC NT IB_CP XK VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u                $ copy of MPBC
XMNTC NT VCN XNT VSS sg13_lv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u                 $ reference cascode, the same device as the DN pair's: l = 1 um for its gain
XMNTM XNT NT VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                      $ reference mirror device: 6 uA/sq, Vgs 0.44 V leaves room for its cascode
XMNTD SD NT VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       $ DN tail: copy of MNTM, always on
XMND1 VCTRL PHD1 SD VSS sg13_lv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u              $ DN pair, from VCTRL: on level VCN makes it MNTC's twin
XMND2 VDMP PHD2 SD VSS sg13_lv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u               $ DN pair, unused branch from VDMP
* bias: IB_CP's PMOS diode; VCP = IB_CP = VDD - Vsg - 10 uA x 18.6 kOhm; VCN = Vgs + 10 uA x 12.4 kOhm;
* rails VHP = VCP + 0.3 V and VLN = VCN - 0.3 V (10 uA x 30 kOhm). Every branch carries 10 uA.
XMPIB PG PG VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u                     $ IB_CP diode near its zero-TC density (1.7 uA/sq)
XRCP PG IB_CP VSS rppd w=0.5u l=36u                                                                  $ 18.6 kOhm: sets the PMOS mirrors' Vsd ~0.2 V
XMPVH VHP PG VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u                    $ 10 uA into the VHP rail
XRHP VHP IB_CP VSS rppd w=0.5u l=58.2u                                                               $ 30 kOhm: VHP - VCP = 0.30 V
XMNCS IB_CP NG VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u                    $ takes VHP's 10 uA back out of IB_CP
XMPCN VCN PG VDD VDD sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u                   $ 20 uA into VCN: 10 for its diode, 10 for the VLN rail
XRCN VCN NG VSS rppd w=0.5u l=24u                                                                    $ 12.4 kOhm: sets the NMOS mirrors' Vds ~0.2 V
XMNNG NG NG VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u                       $ 10 uA diode, 3.3 uA/sq: Vgs flat within 25 mV over corners
XRLN VCN VLN VSS rppd w=0.5u l=58.2u                                                                 $ 30 kOhm: VCN - VLN = 0.30 V
XMNLS VLN NG VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u                      $ 10 uA sink of the VLN rail
XCVHP VHP VSS cap_cmim w=25.8u l=25.8u                                                               $ 1 pF: holds VHP while the converters switch
XCVCP IB_CP VSS cap_cmim w=25.8u l=25.8u                                                             $ 1 pF: holds VCP while the converters switch
XCVCN VCN VSS cap_cmim w=25.8u l=25.8u                                                               $ 1 pF: holds VCN while the converters switch
XCVLN VLN VSS cap_cmim w=25.8u l=25.8u                                                               $ 1 pF: holds VLN while the converters switch
* level converters. UP side: inverters between VHP and VCP. DN side: NMOS switches to VCN (gate = the
* input) and to VLN (gate = the complement). The complements' skew sets where the pair gates cross.
XMPLU1 PHU1 UP VHP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ PHU1 = VCP while UP (pair to VCTRL on)
XMNLU1 PHU1 UP IB_CP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ Vgs = VDD - VCP ~0.7 V
XMPLU2 PHU2 UPN VHP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ PHU2 = VCP while UPN
XMNLU2 PHU2 UPN IB_CP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNHD1 VCN DN PHD1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ PHD1 = VCN while DN (pair from VCTRL on)
XMNLD1 PHD1 DNN VLN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ PHD1 = VLN while DNN
XMNHD2 VCN DNN PHD2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ PHD2 = VCN while DNN
XMNLD2 PHD2 DN VLN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* VDMP follower: five-transistor amplifier in unity gain, NMOS inputs (work down to VCTRL = 0.35 V)
XMNO1 O1 VCTRL OT VSS sg13_lv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u                  $ input: 0.8 uA/sq, Vgs ~0.33 V, so it works down to VCTRL ~0.4 V
XMNO2 VDMP VDMP OT VSS sg13_lv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u                 $ feedback input
XMPO1 O1 O1 VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u                     $ mirror load, 2.5 uA/sq
XMPO2 VDMP O1 VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u                   $ mirror load: sources up to 40 uA into VDMP
XMNOT OT NG VSS VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=4                   $ 40 uA tail: VDMP sources or sinks a whole held-on Icp (<= 37 uA)
XCDMP VDMP VSS cap_cmim w=25.8u l=25.8u                                                              $ 1 pF: a 25 uA, 300 ps mismatch moves VDMP 7.5 mV
* wire load (estimate)
Cw_VCTRL VCTRL VSS 5f                                                                                $ 45 um of route
Cw_SU SU VSS 1f                                                                                      $ 5 um
Cw_SD SD VSS 1f                                                                                      $ 5 um
Cw_VDMP VDMP VSS 2f                                                                                  $ 15 um
.ends pll_cp
