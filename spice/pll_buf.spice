* pll_buf: ring tap PH -> CLKOUT (100 fF) through a tapered inverter chain (x1, x3, x8), and CKD, the
* prescaler's clock, from the first stage through its own small inverter (about 5 fF of gate load).
.subckt pll_buf PH CLKOUT CKD VDD VSS
XP1 A1 PH VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; first stage, light load on the ring (~4 fF)
XN1 A1 PH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; P/N 2:1 for a mid-rail trip (duty)
XP2 A2 A1 VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; taper x3
XN2 A2 A1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP3 CLKOUT A2 VDD VDD sg13_lv_pmos w=8u l=0.13u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; x8: 100 fF in < 100 ps
XN3 CLKOUT A2 VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP4 CKD A1 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; CKD driver, 5 fF + wire
XN4 CKD A1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_A1 A1 VSS 1f    ; * wire load (estimate), 5 um
Cw_A2 A2 VSS 1f    ; * wire load (estimate), 5 um
Cw_CKD CKD VSS 2f  ; * wire load (estimate), 15 um
.ends pll_buf
