* pll_ring: three-stage current-starved inverter ring with a 4-bit binary cap_cmim band bank on every stage.
* Starving devices at the rails (gates VBP, VBN from pll_vi, 3x its diodes at L = 0.3u: ring current 3*I_vi,
* 0.45..0.6 mA), inverters inside. Bank: cap_cmim in series with an NMOS switch to VSS, 15/30/60/120 fF
* (B0 the LSB .. B3 the MSB); code 0 is the fastest. PH is the third ring node (the buffer's first inverter, ~4 fF).
* A fixed 12 fF on every node keeps code 0 -> 1 (the largest step, 15 fF on the least fixed load) inside a band's
* tuning range: overlap >= 3% at every corner and temperature (ring bench); without it, 0.6% at ss, 125 C.
.subckt pll_ring VBP VBN B0 B1 B2 B3 PH VDD VSS
XMPS1 SP1 VBP VDD VDD sg13_lv_pmos w=8u l=0.3u m=9 as=2.72p ad=2.72p ps=16.68u pd=16.68u             ; 3x the VBP diode: starving source; L=0.3u (2.3x min) for flicker, wide for low Vdsat
XMPI1 N1 PH SP1 VDD sg13_lv_pmos w=8u l=0.13u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; inverter, strong so the starving devices set the speed
XMNI1 N1 PH SN1 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u                   ; inverter, strong so the starving devices set the speed
XMNS1 SN1 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u              ; 3x the VBN diode: starving sink
XC10 N1 BC10 cap_cmim w=3.12u l=3.12u                                                                ; 15 fF band cap, bit 0
XMW10 BC10 B0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u                ; switch, Ron*C ~15 ps, scaled with the cap
XC11 N1 BC11 cap_cmim w=4.41u l=4.41u                                                                ; 30 fF band cap, bit 1
XMW11 BC11 B1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                  ; switch, Ron*C ~15 ps, scaled with the cap
XC12 N1 BC12 cap_cmim w=6.24u l=6.24u                                                                ; 60 fF band cap, bit 2
XMW12 BC12 B2 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                ; switch, Ron*C ~15 ps, scaled with the cap
XC13 N1 BC13 cap_cmim w=8.83u l=8.83u                                                                ; 120 fF band cap, bit 3
XMW13 BC13 B3 VSS VSS sg13_lv_nmos w=6u l=0.13u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u            ; switch, Ron*C ~15 ps, scaled with the cap
XCF1 N1 VSS cap_cmim w=2.8u l=2.8u                                                             ; fixed 12 fF (band overlap at the top codes)
Cw_N1 N1 VSS 3f                                                                                      ; * wire load (estimate), 25 um
XMPS2 SP2 VBP VDD VDD sg13_lv_pmos w=8u l=0.3u m=9 as=2.72p ad=2.72p ps=16.68u pd=16.68u             ; 3x the VBP diode: starving source; L=0.3u (2.3x min) for flicker, wide for low Vdsat
XMPI2 N2 N1 SP2 VDD sg13_lv_pmos w=8u l=0.13u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; inverter, strong so the starving devices set the speed
XMNI2 N2 N1 SN2 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u                   ; inverter, strong so the starving devices set the speed
XMNS2 SN2 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u              ; 3x the VBN diode: starving sink
XC20 N2 BC20 cap_cmim w=3.12u l=3.12u                                                                ; 15 fF band cap, bit 0
XMW20 BC20 B0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u                ; switch, Ron*C ~15 ps, scaled with the cap
XC21 N2 BC21 cap_cmim w=4.41u l=4.41u                                                                ; 30 fF band cap, bit 1
XMW21 BC21 B1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                  ; switch, Ron*C ~15 ps, scaled with the cap
XC22 N2 BC22 cap_cmim w=6.24u l=6.24u                                                                ; 60 fF band cap, bit 2
XMW22 BC22 B2 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                ; switch, Ron*C ~15 ps, scaled with the cap
XC23 N2 BC23 cap_cmim w=8.83u l=8.83u                                                                ; 120 fF band cap, bit 3
XMW23 BC23 B3 VSS VSS sg13_lv_nmos w=6u l=0.13u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u            ; switch, Ron*C ~15 ps, scaled with the cap
XCF2 N2 VSS cap_cmim w=2.8u l=2.8u                                                             ; fixed 12 fF (band overlap at the top codes)
Cw_N2 N2 VSS 3f                                                                                      ; * wire load (estimate), 25 um
XMPS3 SP3 VBP VDD VDD sg13_lv_pmos w=8u l=0.3u m=9 as=2.72p ad=2.72p ps=16.68u pd=16.68u             ; 3x the VBP diode: starving source; L=0.3u (2.3x min) for flicker, wide for low Vdsat
XMPI3 PH N2 SP3 VDD sg13_lv_pmos w=8u l=0.13u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; inverter, strong so the starving devices set the speed
XMNI3 PH N2 SN3 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u                   ; inverter, strong so the starving devices set the speed
XMNS3 SN3 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u              ; 3x the VBN diode: starving sink
XC30 PH BC30 cap_cmim w=3.12u l=3.12u                                                                ; 15 fF band cap, bit 0
XMW30 BC30 B0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u                ; switch, Ron*C ~15 ps, scaled with the cap
XC31 PH BC31 cap_cmim w=4.41u l=4.41u                                                                ; 30 fF band cap, bit 1
XMW31 BC31 B1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                  ; switch, Ron*C ~15 ps, scaled with the cap
XC32 PH BC32 cap_cmim w=6.24u l=6.24u                                                                ; 60 fF band cap, bit 2
XMW32 BC32 B2 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                ; switch, Ron*C ~15 ps, scaled with the cap
XC33 PH BC33 cap_cmim w=8.83u l=8.83u                                                                ; 120 fF band cap, bit 3
XMW33 BC33 B3 VSS VSS sg13_lv_nmos w=6u l=0.13u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u            ; switch, Ron*C ~15 ps, scaled with the cap
XCF3 PH VSS cap_cmim w=2.8u l=2.8u                                                             ; fixed 12 fF (band overlap at the top codes)
Cw_N3 PH VSS 3f                                                                                      ; * wire load (estimate), 25 um
.ends pll_ring
