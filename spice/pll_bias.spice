* pll_bias: resistor-referenced beta multiplier (rppd) with start-up, two 10 uA NMOS sinks, and the buffered
* taps VLO, VMID, VHI (0.396, 0.479, 0.563 of VDD) from an rppd string, each through a unity-gain 5T OTA.
.subckt pll_bias IB_VI IB_CP VLO VMID VHI VDD VSS
* beta multiplier: MB2 is 4x MB1, RB sets I = n*Vt*ln4/RB ~ 10 uA (weak inversion)
XMB1 NG NG VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; 1x, weak inversion at 10 uA
XMB2 PG NG NS VSS sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 4x: delta-VGS across RB
XRB NS VSS VSS rppd w=1u l=38u                                                              ; sets 10 uA
XMB3 NG PG VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; 1:1 PMOS mirror, L=1u for ro
XMB4 PG PG VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; PMOS diode
* start-up: MS1 (weak, always on) lifts SU while NG is low; MS3 then pulls PG low and the loop starts; MS2
* turns it off once NG is up
XMS1 SU VSS VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; ~1 uA pull-up, long L
XMS2 SU NG VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; pulls SU low when running
XMS3 PG SU NG VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; start-up injection
* outputs: 10 uA sinks
XMO1 IB_VI NG VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 1:1 of MB1
XMO2 IB_CP NG VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 1:1 of MB1
* tap string: 240 kOhm total (5 uA), sections 0.396 / 0.083 / 0.084 / 0.437 of it
XRS1 VDD TH VSS rppd w=1u l=405u                                                         ; 105k
XRS2 TH TM VSS rppd w=1u l=77.8u                                                           ; 20.1k
XRS3 TM TL VSS rppd w=1u l=77u                                                           ; 19.9k
XRS4 TL VSS VSS rppd w=1u l=367u                                                         ; 95k
* three unity-gain followers, 25 uA tails (2.5x MB1): they source or sink the pump's 12..19 uA
XTL5 SL NG VSS VSS sg13_lv_nmos w=2.5u l=1u m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u       ; 25 uA tail (2.5x MB1): sources the pump's 19 uA push
XTL1 DL TL SL VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; + input, weak inversion
XTL2 VLO VLO SL VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u       ; - input tied to the output
XTL3 DL DL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; mirror load
XTL4 VLO DL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; output device
XTM5 SM NG VSS VSS sg13_lv_nmos w=2.5u l=1u m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u       ; 25 uA tail (2.5x MB1): sources the pump's 19 uA push
XTM1 DM TM SM VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; + input, weak inversion
XTM2 VMID VMID SM VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u       ; - input tied to the output
XTM3 DM DM VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; mirror load
XTM4 VMID DM VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; output device
XTH5 SH NG VSS VSS sg13_lv_nmos w=2.5u l=1u m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u       ; 25 uA tail (2.5x MB1): sources the pump's 19 uA push
XTH1 DH TH SH VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; + input, weak inversion
XTH2 VHI VHI SH VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u       ; - input tied to the output
XTH3 DH DH VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; mirror load
XTH4 VHI DH VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; output device
XCCF NG VSS cap_cmim w=8u l=8u                                                               ; 0.1 pF on the mirror gate
.ends
