* pll_ring: three-stage inverter ring fed from one PMOS current source (a current-fed ring), with a 4-bit binary
* cap_cmim band bank on every stage and an ac-coupled output stage to full VDD swing on PH.
* Supply (RV-6, DR-3): the source MS (gate VBP, the V-to-I's PMOS diode at VDD) feeds the ring's own rail VR; the
* ring settles VR where it draws that current (0.7-0.85 V), so VDD reaches the ring only through the source's output
* conductance. With ideal bias currents the ring moves +0.3..+2.4% over 1.14..1.26 V at the 800 MHz lock point, at
* tt, ss and ff, -40 and 125 C, and with R/C opposite (hand decks, build/h_ring/hand), against -5.0..+6.3% for the
* starved ring it replaces (whose spread was its inverters' own: +-0 at ss -40 C to -11% at ff 125 C with ideal
* starving sources, so better starving sources could not close it).
* Source at L=2u (random_jitter attempts 1-3: its noise was 8.5 ps of the 24 ps estimate at L=0.3u): its output
* conductance no longer adds to the push, now -0.9..-2.1% at tt, slow and fast, -40/125 C (ring bench,
* build/rjf_ring_C), against +1.8..+4.4% with the L=0.3u source (datasheet).
* Frequency by hand: each node is charged once a cycle from VR, so f = I_MS / (VR * sum C_node); crowbar is no term
* (of a stage's charge a cycle, 0.6 of 124 fC at tt -40 C and 1.2 of 156 fC at ff 125 C pass both devices at once,
* build/h_duty/gap). C_node at tt -40 C, band 1: next stage's gates 60, own drains and Cgd (Miller) 44, bit on 23, bits
* off (through their switches) 26, fixed and wire 15 = 168 fF; N3 189. 308 uA / (0.75 V * 525 fF) = 783 MHz against 791
* simulated (the earlier 1.08 GHz took ~127 fF a node). These are the figures of the schematic with estimated loads,
* before the layout.
* Drawn (layout/pll_ring.py; every bench simulates the extraction): the fixed caps (12 fF on N1 and N2, 26 fF on N3)
* and the 3 fF wire estimates are gone, and the drawn wiring stands in their place: 28.7 / 29.3 / 31.8 fF on N1 / N2
* / N3 (Magic's extraction; 0.5-3.1 fF of it to the next node, 3.2 fF to VR). The drawn inverters' drains are shared
* columns (less junction than the estimated as/ad) and the extracted devices drop the pre-layout overlap estimate
* (pre_layout=0): the top band at 0.80 V reads 1181 MHz at tt against the schematic's 1095, the bottom 292 against
* 287 (ring bench runs, 2026-12-24).
* Bank: cap_cmim in series with an NMOS switch to VSS, 22.5/45/90/180 fF (B0 the LSB .. B3 the MSB); code 0 is the
* fastest. The wiring's ~30 fF a node keeps code 0 -> 1 inside a band's tuning range (the fixed caps' old work). VBN
* is not used here (the source alone sets the ring's current; the port stays for pll_core's wiring).
* Output: N3 (0..VR) -> 40 fF cap_cmim -> G, held by 20 kOhm at VM, the trip point of a replica of the output
* inverter -> output inverter on VDD -> PH (0..VDD, inverted N3), so pll_buf's PMOS turns fully off (VR is 0.3-0.5 V
* below VDD). Both of PH's edges are the same event (G crossing the inverter's own trip point on N3's ramp), so PH
* keeps N3's duty (49.4-50.6%): CLKOUT 48.4-50.5% at tt/ss/ff, -40/125 C, 1.14/1.26 V (hand decks, nominal devices,
* build/h_duty), against 42.3-53.3% for the cross-coupled shifter it replaces, whose rising edge went through a VDD
* PMOS and its falling edge through an inverter on VR (86 ps apart at tt -40 C). R*C about 1 ns: settled a few
* cycles after the benches' start (the .ic leaves N3 at 0, its running mean is VR/2), and at fmin (219 MHz, ss
* -40 C) G still swings +-0.36 V about VM, PH 0..VDD.
.subckt pll_ring VBP VBN B0 B1 B2 B3 PH VDD VSS
XMS VR VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=6 m=8 as=11.52p ad=9.12p ps=66.88u pd=50.28u                  ; ring source, 1:1 copy of the VBP diode (pll_vi XMPD, same unit: 8 x six 8u fingers): 2*I_vi (0.27..0.45 mA); L=2u, W*L 768 um^2: 1/50 of the 8u/0.3u m=6 source's flicker at the same gm/ID (~7.4, set by headroom: VR 0.75 V, VDD 1.14 V)
XCVR1 VR VSS cap_cmim w=21.07u l=21.07u                                                               ; 2 pF on the ring rail in three (one over each third of the source array, drawn): a transition's ~80 fC (hand estimate) moves VR about 40 mV
XCVR2 VR VSS cap_cmim w=21.07u l=21.07u                                                               ; 3 x 21.07^2 = 36.5^2 um^2
XCVR3 VR VSS cap_cmim w=21.07u l=21.07u
XMPI1 N1 N3 VR VDD sg13_lv_pmos w=8u l=0.13u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u                  ; inverter from the rail VR (P:N 2.4:1 for mid-rail trip)
XMNI1 N1 N3 VSS VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u                     ; inverter; its width sets VR at the ring's current
XC10 N1 BC10 cap_cmim w=3.83u l=3.83u                    ; 22.5 fF band cap, bit 0 (1.5x the starved ring's: wider range per band)
XMW10 BC10 B0 VSS VSS sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u      ; switch, Ron*C ~15 ps, scaled with the cap
XC11 N1 BC11 cap_cmim w=5.42u l=5.42u                    ; 45 fF band cap, bit 1 (1.5x the starved ring's: wider range per band)
XMW11 BC11 B1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u      ; switch, Ron*C ~15 ps, scaled with the cap
XC12 N1 BC12 cap_cmim w=7.67u l=7.67u                    ; 90 fF band cap, bit 2 (1.5x the starved ring's: wider range per band)
XMW12 BC12 B2 VSS VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u      ; switch, Ron*C ~15 ps, scaled with the cap
XC13 N1 BC13 cap_cmim w=10.84u l=10.84u                    ; 180 fF band cap, bit 3 (1.5x the starved ring's: wider range per band)
XMW13 BC13 B3 VSS VSS sg13_lv_nmos w=9u l=0.13u m=2 as=3.06p ad=3.06p ps=18.68u pd=18.68u      ; switch, Ron*C ~15 ps, scaled with the cap
XMPI2 N2 N1 VR VDD sg13_lv_pmos w=8u l=0.13u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u                  ; inverter from the rail VR (P:N 2.4:1 for mid-rail trip)
XMNI2 N2 N1 VSS VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u                     ; inverter; its width sets VR at the ring's current
XC20 N2 BC20 cap_cmim w=3.83u l=3.83u                    ; 22.5 fF band cap, bit 0 (1.5x the starved ring's: wider range per band)
XMW20 BC20 B0 VSS VSS sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u      ; switch, Ron*C ~15 ps, scaled with the cap
XC21 N2 BC21 cap_cmim w=5.42u l=5.42u                    ; 45 fF band cap, bit 1 (1.5x the starved ring's: wider range per band)
XMW21 BC21 B1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u      ; switch, Ron*C ~15 ps, scaled with the cap
XC22 N2 BC22 cap_cmim w=7.67u l=7.67u                    ; 90 fF band cap, bit 2 (1.5x the starved ring's: wider range per band)
XMW22 BC22 B2 VSS VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u      ; switch, Ron*C ~15 ps, scaled with the cap
XC23 N2 BC23 cap_cmim w=10.84u l=10.84u                    ; 180 fF band cap, bit 3 (1.5x the starved ring's: wider range per band)
XMW23 BC23 B3 VSS VSS sg13_lv_nmos w=9u l=0.13u m=2 as=3.06p ad=3.06p ps=18.68u pd=18.68u      ; switch, Ron*C ~15 ps, scaled with the cap
XMPI3 N3 N2 VR VDD sg13_lv_pmos w=8u l=0.13u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u                  ; inverter from the rail VR (P:N 2.4:1 for mid-rail trip)
XMNI3 N3 N2 VSS VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u                     ; inverter; its width sets VR at the ring's current
XC30 N3 BC30 cap_cmim w=3.83u l=3.83u                    ; 22.5 fF band cap, bit 0 (1.5x the starved ring's: wider range per band)
XMW30 BC30 B0 VSS VSS sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u      ; switch, Ron*C ~15 ps, scaled with the cap
XC31 N3 BC31 cap_cmim w=5.42u l=5.42u                    ; 45 fF band cap, bit 1 (1.5x the starved ring's: wider range per band)
XMW31 BC31 B1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u      ; switch, Ron*C ~15 ps, scaled with the cap
XC32 N3 BC32 cap_cmim w=7.67u l=7.67u                    ; 90 fF band cap, bit 2 (1.5x the starved ring's: wider range per band)
XMW32 BC32 B2 VSS VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u      ; switch, Ron*C ~15 ps, scaled with the cap
XC33 N3 BC33 cap_cmim w=10.84u l=10.84u                    ; 180 fF band cap, bit 3 (1.5x the starved ring's: wider range per band)
XMW33 BC33 B3 VSS VSS sg13_lv_nmos w=9u l=0.13u m=2 as=3.06p ad=3.06p ps=18.68u pd=18.68u      ; switch, Ron*C ~15 ps, scaled with the cap
* output stage (ac-coupled, self-centred)
XCC N3 G cap_cmim w=5.1u l=5.1u                                                                      ; 40 fF coupling: G swings ~0.8 of N3 (~0.6 V pk-pk) about VM
XRB G VM VSS rhigh w=0.5u l=6.8u                                                                      ; ~20 kOhm: R*C ~1 ns, settles within the benches' first cycles, no droop at fmin
XMPR VM VM VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; replica of XMPO/XMNO, input tied to output: VM = their trip point
XMNR VM VM VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO PH G VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; output inverter on VDD, P:N 2:1 as pll_buf's first stage; drives its ~5 fF
XMNO PH G VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pll_ring
