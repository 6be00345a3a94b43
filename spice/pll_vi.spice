* pll_vi: V-to-I converter of the ring oscillator: I_vi = VCTRL/R_vi + I_fl, mirrored to the ring at 2 I_vi.
* Signal loop: OTA A forces X = VCTRL across R_vi (10 kOhm), so MFA sources VCTRL/R_vi (35..80 uA over W).
* Floor loop: OTA B forces Y = VH across R_fl and R_X from VDD takes its share, so MFB sources
*   I_fl = VH/R_fl - (VDD - VH)/R_X (~100 uA at tt). VH is the VGS of the diode MDR at a copy of the bias block's
*   10 uA, RC-filtered (R_F C_F, ~50 kHz, <= f_c/20): nearly free of VDD, rising 12-30 mV from -40 to 125 C, and
*   following the NMOS threshold (against the ring's own process spread).
* R_vi and R_fl are 77% rppd and 23% rsil in series (+844 ppm/K): I_vi falls about 10% from -40 to 125 C against
*   the ring's rising k/VR, so the frequency at fixed VCTRL holds over temperature (RV-9); R_X sets the floor's VDD
*   slope against the ring's own supply push (RV-6).
* Copies (MCA, MCB, each 2x) sum 2 I_vi at VBP: MCA through the diode MND (VBN) and MN2, MCB through its own diode
*   MNDF and MN2F behind the RC R_NF C_NF (~50 kHz: the floor is dc, its noise above the pole kept from the ring).
*   MPD is VBP's diode; the ring's source is a 1:1 copy of it; MCP sources I_vi/3.69 (IREF_CP).
* Clamp (DR-5): MLA/MLC, in series with MFA/MCA, are 1.18x MFB/MCB on the floor's gate: above VCTRL ~0.85..0.95 V
*   X stops following VCTRL, and I_vi at VCTRL = VDD is at most 1.12x I_vi at 0.80 V at every corner.
* Noise: the ring's current noise is the relative noise of every device between VCTRL and the ring, so the mirror
*   chain is long-L at 2 I_vi and OTA B runs at 8x current. The floor's RC filters take 3 us each to settle after
*   power-up: the sequencer's bias wait (BIAS_CYC, 50 us) is sized from the powerup bench (RV-16).
* History of these choices (the push, the drift, the jitter attempts): docs/failures.md, docs/attempts/.
.subckt pll_vi VCTRL IB_VI VBP VBN IREF_CP VDD VSS
* bias: IB_VI (10 uA sink from pll_bias) -> PMOS diode -> NMOS diode for the OTA tails
XMPB IB_VI IB_VI VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 10 uA diode, L=1u for matching
XMP7 NBT IB_VI VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 1:1 copy, 10 uA
XMN6 NBT NBT VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; tail reference diode
* OTA A (signal): NMOS pair in weak inversion (VGS ~0.25 V) so the tail keeps headroom at VCTRL = 0.35 V
XM5A TA NBT VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; 10 uA tail
XM1A DA X TA VSS sg13_lv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; feedback input, gm/ID ~25
XM2A GA VCTRL TA VSS sg13_lv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u      ; VCTRL input (gate only: no load on the filter)
XM3A DA DA VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u             ; mirror load, weak inversion: low VSG keeps M1A saturated up to VCTRL = 0.8 V at 1.14 V, 125 C
XM4A GA DA VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u             ; mirror load, output node GA
XMLA SA NGB VDD VDD sg13_lv_pmos w=8u l=2u m=26 as=2.72p ad=2.72p ps=16.68u pd=16.68u                      ; clamp: 26/22 = 1.18 x MFB (floor gate, same unit), triode inside W
XMFA X GA SA VDD sg13_lv_pmos w=10u l=0.3u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; sources VCTRL/R_vi (35..84 uA)
XRVI X XRVIM VSS rppd w=1u l=29.8u                                                          ; R_vi = 10 kOhm at 27 C: 7.7 kOhm rppd (TC1 +170 ppm/K) ...
XRVIS XRVIM VSS VSS rsil w=1u l=328.6u                                                      ; ... + 2.3 kOhm rsil (TC1 +3100 ppm/K): 23% rsil gives R_vi +844 ppm/K (RV-9, below)
XCCA GA VDD cap_cmim w=11.4u l=11.4u                                                        ; 0.2 pF: OTA A dominant pole
* floor reference: VGS of MDR at 10 uA (a copy of IB_VI), then the RC filter into OTA B
XMP8 VR IB_VI VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; 10 uA copy of the bias current
XMDR VR VR VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u               ; VH ~0.42 V at tt (0.39 ff..0.46 ss): moderate inversion, near its zero-TC point
XRF VR VH VSS rppd w=0.5u l=1150u                                                           ; R_F ~600 kOhm (2300 sq)
XCF VH VSS cap_cmim w=59.5u l=59.5u                                                         ; C_F 5.3 pF: pole 50 kHz (tau 3.2 us; with R_NF C_NF after it, within 0.5% 19-41 us after power-up: powerup bench)
* OTA B (floor): the cell at Y = VH, at 8x current and longer devices (its input noise enters as v/R_fl)
XM5B TB NBT VSS VSS sg13_lv_nmos w=2u l=1u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; 80 uA tail (8x XMN6): gm of the pair 8x, its white noise 1/8 (OTA B's input noise enters as v/R_fl)
XM1B DB Y TB VSS sg13_lv_nmos w=10u l=1u m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u                     ; weak inversion (gm/ID ~19), W*L 160 um^2: flicker 1/16 of the 10u/0.5u m=2 pair
XM2B NGB VH TB VSS sg13_lv_nmos w=10u l=1u m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u                    ; as XM1B
XM3B DB DB VDD VDD sg13_lv_pmos w=4u l=2u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u                       ; mirror load, gm/ID ~7.5 (gm3/gm1 0.4): its noise at the input small; VSG near MFB's so DB ~ NGB (offset ~7 mV at ss)
XM4B NGB DB VDD VDD sg13_lv_pmos w=4u l=2u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u                      ; mirror load, output node NGB
XMFB Y NGB VDD VDD sg13_lv_pmos w=8u l=2u m=22 as=2.72p ad=2.72p ps=16.68u pd=16.68u                       ; sources I_fl (~100 uA at tt); L=2u, W*L 352 um^2: flicker 1/12 of the 10u/0.5u m=6 (gm/ID ~8.4 kept: MLA's triode drop)
XRFL Y XRFLM VSS rppd w=1u l=8.79u                                                           ; R_fl ~2.95 kOhm at 27 C, the same 77/23 mix as R_vi (same TC) ...
XRFLS XRFLM VSS VSS rsil w=1u l=96.9u                                                       ; ... 2.29 kOhm rppd + 0.68 kOhm rsil: I_fl ~100 uA at tt
XRX VDD Y VSS rppd w=1u l=85.1u                                                             ; R_X ~22 kOhm: the floor's supply slope, set with the ring's own push (RV-6, RV-9): push -0.34..+0.75% over 1.14..1.26 V
XCCB NGB VDD cap_cmim w=11.4u l=11.4u                                                       ; 0.2 pF: OTA B dominant pole
* copies and outputs
XMLC SC NGB VDD VDD sg13_lv_pmos w=8u l=2u m=52 as=2.72p ad=2.72p ps=16.68u pd=16.68u                      ; clamp copy of MLA, 2x (MCA carries 2x MFA's current)
XMCA VBN GA SC VDD sg13_lv_pmos w=10u l=0.3u m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u                   ; 2x MFA: the copies run at 2*I_vi, so each copy's relative noise (white gm/I^2, flicker 1/(W*L)) is half
XMCB VBNF NGB VDD VDD sg13_lv_pmos w=8u l=2u m=44 as=2.72p ad=2.72p ps=16.68u pd=16.68u                    ; 2x MFB (same reason), into its own diode MNDF: the floor is dc, so its copy is filtered (below)
XMND VBN VBN VSS VSS sg13_lv_nmos w=10u l=3u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u                    ; VBN diode, the signal copy only (2*VCTRL/R_vi, 70..170 uA): 35..85 uA a device; L=3u, W*L 60 um^2
XMN2 VBP VBN VSS VSS sg13_lv_nmos w=10u l=3u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u                    ; 1:1, the signal part of 2*I_vi into the PMOS diode (0.17 V to saturation at ss, 125 C, the lock point)
* the floor's copy (random-jitter stretch): MCB, OTA B, R_fl, MFB and MNDF are dc, so the gate of its last mirror MN2F
* sits behind R_NF C_NF (pole ~50 kHz at tt, tau ~3 us: settled inside the bias block's 50 us wait, RV-16). Their noise above
* the pole no longer reaches VBP; below it the loop takes the oscillator's noise out. Not on NGB (tried: Cgd of the
* swinging drains SA/SC and VBN into a filtered NGB made a doublet in the tuning path; docs/failures.md).
XMNDF VBNF VBNF VSS VSS sg13_lv_nmos w=10u l=3u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u                  ; floor diode, 2*I_fl (~200 uA at tt): 100 uA a device, MCB's headroom
XRNF VBNF VBNFF VSS rhigh w=0.5u l=110u                                                       ; R_NF ~300 kOhm (220 sq of rhigh); carries only MN2F's gate leakage, so VBNFF = VBNF at dc
XMCNF VSS VBNFF VSS VSS sg13_lv_nmos w=10u l=10u m=10                                          ; C_NF ~10 pF NMOS gate in inversion (VBNFF ~0.6 V), 1000 um^2: denser than cap_cmim
XMN2F VBP VBNFF VSS VSS sg13_lv_nmos w=10u l=3u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u                  ; 1:1 of MNDF, the floor part of 2*I_vi into VBP; its Cgd from VBP (~6 fF) against 10 pF: no path back
XMPD VBP VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=6 m=8 as=11.52p ad=9.12p ps=66.88u pd=50.28u                    ; VBP diode, 2*I_vi: the ring's source is 1:1; L=2u, W*L 768 um^2, gm/ID ~7.4 (the source's headroom); unit of six 8u fingers (one 48u finger wants 0.13 V more VSG in PSP and left MN2 in triode)
XMCP IREF_CP VBP VDD VDD sg13_lv_pmos w=52u l=2u ng=6 as=12.48p ad=9.88p ps=70.88u pd=53.28u                    ; 13/12 of one unit of MPD's eight: I_vi/3.69 to the pump's diode (the gain calibration's CAL_G_MILLI = 455 with it keeps f_c)
* decoupling of the ring's bias gate (Cgd kicks of the ring's source on VBP); VBN has none: the ring leaves its VBN port
* unused, and 0.6 pF there with MND at the signal's current alone made the tuning path's lag 9.2 ns at slow (8.0 without)
XCDP VDD VBP cap_cmim w=20u l=20u                                                           ; 0.6 pF
.ends
