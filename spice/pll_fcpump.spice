* pll_fcpump: the lock aid's current switch. FCUP = 1 sources IS into VC (C1's top plate), FCDN = 1 sinks IS.
* IS = IREF_CP * 37.5/43 = 1.5 Icp (37.5 uA at tt, VMID), mirrored from the IREF_CP diode inside pll_cp (w = 4 um,
* l = 1 um). 1.5 Icp makes one round of the lock aid correct about 0.77 of the frequency error at K = 64
* (66.5 REF periods x 20 ns x IS x Kvco / (C1 f), Kvco = 394 MHz/V, C1 = 32 pF, f = 800 MHz): quick, and short of
* the overshoot that a gain near 2 would bring.
* Each path is off twice when idle: the sink's switch sits under its mirror (off, it also cuts the mirror off),
* and the source's mirror is parked off (PD at VDD) behind its open switch.
.subckt pll_fcpump FCUP FCDN PRE IREF_CP VC VDD VSS
* Backstop (RV-5): the lines are gated with the filter's preset, so no packet reaches VC while PRE = 1, whatever
* the logic does: UPG = FCUP and not PRE = NOR(FCUPN, PRE), DNG = FCDN and not PRE = NOR(FCDNN, PRE).
* sink: FCDN
XMNS VC IREF_CP XS VSS sg13_lv_nmos w=3.567u l=1u as=1.213p ad=1.213p ps=7.814u pd=7.814u          $ IS copy of the 4u/1u diode: 4 x 37.5/43 = 3.49 um, +2.3% for W offset and the switch drop (pump bench, tt)
XMNSW XS DNG VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                $ sink switch under the mirror: 15 mV drop on; off, XS floats up and cuts MNS off too
* source: FCUP turns on the feed of a PMOS 1:1 mirror
XMNF XF IREF_CP VSS VSS sg13_lv_nmos w=3.649u l=1u as=1.241p ad=1.241p ps=7.978u pd=7.978u         $ IS copy feeding the PMOS diode: 3.49 um +4.6%, W offset and the PMOS mirror at VMID (pump bench, tt)
XMNFW PD UPG XF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ feed switch: the mirror is idle (no current) while FCUP = 0
XMPD PD PD VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u                       $ PMOS diode, 1.9 uA/sq: Vsd,sat ~0.14 V, VC up to 0.8 V at 1.14 V
XMPPU PD UPG VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ parks PD at VDD while FCUP = 0: MPO and MPSW both off (Vsg = 0)
XMPO YP PD VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u                       $ PMOS output, same as the diode
XMPSW VC UPGN YP VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ source switch: 30 mV drop at 37.5 uA; MPO off in series keeps leakage low
XMPI FCUPN FCUP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ FCUP inverter
XMNI FCUPN FCUP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ FCUP inverter
XMPG1 XG1 FCUPN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ NOR2 (FCUPN, PRE) = UPG: series PMOS twice as wide
XMPG2 UPG PRE XG1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ NOR2
XMNG1 UPG FCUPN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ NOR2
XMNG2 UPG PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ NOR2
XMPGI UPGN UPG VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ UPG inverter: the source switch's gate
XMNGI UPGN UPG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ UPG inverter
XMPDI FCDNN FCDN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ FCDN inverter
XMNDI FCDNN FCDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ FCDN inverter
XMPH1 XH1 FCDNN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ NOR2 (FCDNN, PRE) = DNG: drives the 6 um sink switch
XMPH2 DNG PRE XH1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ NOR2
XMNH1 DNG FCDNN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ NOR2
XMNH2 DNG PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ NOR2
* wire load (estimate)
Cw_VC VC VSS 3f                                                                                      $ 25 um of route to C1
.ends pll_fcpump
