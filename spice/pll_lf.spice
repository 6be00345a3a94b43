* pll_lf: passive second-order loop filter and its preset.
* R = 14 kOhm from VC to VCTRL, 77% rppd and 23% rsil in series as R_vi (pll_vi, RV-9); C1 = 32 pF cap_cmim on VC (C1's top plate takes the lock aid's IS);
* C2 = 0.8 pF cap_cmim on VCTRL (RV-8: the tuning path's 5-8 ns lag cost 3-4 deg at the crossover; with 1.3 pF the
* model's margin at slow, N = 10, was 55.5 deg; with 0.8 pF 59.9-61.5 deg over N, model bench at slow). cap_cmim is at most 8 pF an instance in the kit (PCell limit, side <= 73 um),
* so C1 is five 6.4 pF tiles of 65.28 um x 65.28 um (1.5 fF/um^2 + 40 aF/um of edge).
* Preset {PRE1,PRE0}: 00 free, 01 VLO, 10 VMID, 11 VHI. A transmission-gate tree picks the tap onto node T
* (PRE0 picks VHI or VMID, PRE1 picks that or VLO); two enable gates tie VC and VCTRL to T while PRE = 1.
* PRE = PRE0 or PRE1 goes to the PFD, which holds the pump off, so VCTRL settles on the tap itself.
.subckt pll_lf VCTRL VC VLO VMID VHI PRE0 PRE1 PRE VDD VSS
XR VC XRM VSS rppd w=1u l=41.72u                                                                    $ R = 14.0 kOhm at 27 C: 10.78 kOhm rppd (TC1 +170 ppm/K) ...
XRS XRM VCTRL VSS rsil w=1u l=460u                                                                   $ ... + 3.22 kOhm rsil (+3100 ppm/K): R rises +844 ppm/K as R_vi, so f_c ~ Icp R Kvco/N holds over temperature (IREF_CP falls with I_vi)
XC1_1 VC VSS cap_cmim w=65.28u l=65.28u                                                              $ C1 tile 1 of 5: 6.40 pF
XC1_2 VC VSS cap_cmim w=65.28u l=65.28u                                                              $ C1 tile 2 of 5: 6.40 pF
XC1_3 VC VSS cap_cmim w=65.28u l=65.28u                                                              $ C1 tile 3 of 5: 6.40 pF
XC1_4 VC VSS cap_cmim w=65.28u l=65.28u                                                              $ C1 tile 4 of 5: 6.40 pF
XC1_5 VC VSS cap_cmim w=65.28u l=65.28u                                                              $ C1 tile 5 of 5: 6.40 pF
XC2 VCTRL VSS cap_cmim w=23.04u l=23.04u                                                             $ C2 = 0.80 pF (C1/C2 = 40): phase margin with the tuning path's lag (RV-8); was 1.30 pF (C1/C2 = 25, DR-2)
* decoder
XMPI0 PRE0N PRE0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ PRE0 inverter
XMNI0 PRE0N PRE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ PRE0 inverter
XMPI1 PRE1N PRE1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ PRE1 inverter
XMNI1 PRE1N PRE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ PRE1 inverter
XMPR0 XR0 PRE0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ NOR2 (PREN): series PMOS twice as wide
XMPR1 PREN PRE1 XR0 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ NOR2
XMNR0 PREN PRE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ NOR2
XMNR1 PREN PRE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ NOR2
XMPO PRE PREN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ PRE out, drives the PFD's reset gates
XMNO PRE PREN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ PRE out
* transmission gates: ~1.5 kOhm each at mid-rail, l = 0.2 um halves the off leakage of l = 0.13 um
XMNGHI T1 PRE0 VHI VSS sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ TG VHI-T1, NMOS side
XMPGHI T1 PRE0N VHI VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u               $ TG VHI-T1, PMOS side
XMNGMI T1 PRE0N VMID VSS sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ TG VMID-T1, NMOS side
XMPGMI T1 PRE0 VMID VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u               $ TG VMID-T1, PMOS side
XMNGL1 T PRE1 T1 VSS sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ TG T1-T, NMOS side
XMPGL1 T PRE1N T1 VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u                 $ TG T1-T, PMOS side
XMNGLO T PRE1N VLO VSS sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ TG VLO-T, NMOS side
XMPGLO T PRE1 VLO VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u                 $ TG VLO-T, PMOS side
XMNGEC VC PRE T VSS sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                     $ TG T-VC, NMOS side
XMPGEC VC PREN T VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u                  $ TG T-VC, PMOS side
XMNGEV VCTRL PRE T VSS sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ TG T-VCTRL, NMOS side
XMPGEV VCTRL PREN T VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u               $ TG T-VCTRL, PMOS side
* wire load (estimate)
Cw_T T VSS 3f                                                                                        $ 25 um
Cw_PRE PRE VSS 5f                                                                                    $ 45 um to the PFD
.ends pll_lf
