* pll_vi: V-to-I converter of the ring oscillator.
* I_vi = (VCTRL + 0.96*VDD)/R_vi, R_vi = 10 kOhm rppd (design.md). Two loops:
*  - signal: OTA A forces X = VCTRL across R_vi (MFA sources VCTRL/R_vi);
*  - floor:  OTA B forces Y = VDD/2 (rppd divider) across R_fl (rppd, R_vi's width; MFB sources ~0.96*VDD/R_vi),
*    so the floor tracks R_vi (same rppd width) and scales with VDD (DR-3).
* Copies of both (MCA, MCB) sum in the NMOS diode MND (VBN); MN2/MPD give VBP; MCP sources I_vi/4 (IREF_CP).
* Clamp (DR-5): MLA/MLC, in series with MFA/MCA, are 1.17x MFB on the floor's gate: in triode below the clamp,
* they limit the signal part near VCTRL = 0.85..0.95 V (dc sweep, tt/ss/ff); above it X stops following VCTRL.
* Ring: its starving devices are 3x MND (NMOS) and 3x MPD (PMOS), same L: ring current 3*I_vi.
.subckt pll_vi VCTRL IB_VI VBP VBN IREF_CP VDD VSS
* bias: IB_VI (10 uA sink from pll_bias) -> PMOS diode -> NMOS diode for the OTA tails
XMPB IB_VI IB_VI VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 10 uA diode, L=1u for matching
XMP7 NBT IB_VI VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 1:1 copy, 10 uA
XMN6 NBT NBT VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; tail reference diode
* OTA A (signal): NMOS pair in weak inversion (VGS ~0.25 V) so the tail keeps headroom at VCTRL = 0.35 V
XM5A TA NBT VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; 10 uA tail
XM1A DA X TA VSS sg13_lv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; feedback input, gm/ID ~25
XM2A GA VCTRL TA VSS sg13_lv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u      ; VCTRL input (gate only: no load on the filter)
XM3A DA DA VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u               ; mirror load
XM4A GA DA VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u               ; mirror load, output node GA
XMLA SA NGB VDD VDD sg13_lv_pmos w=10u l=0.5u m=7 as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; clamp: 1.17 x MFB (floor gate), triode inside W
XMFA X GA SA VDD sg13_lv_pmos w=10u l=0.3u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; sources VCTRL/R_vi (35..84 uA)
XRVI X VSS VSS rppd w=1u l=38.7u                                                            ; R_vi = 10 kOhm
XCCA GA VDD cap_cmim w=11.4u l=11.4u                                                        ; 0.2 pF: OTA A dominant pole
* OTA B (floor): same cell at Y = VDD/2
XRD1 VDD VH VSS rppd w=1u l=155u                                                            ; divider 40k+40k, 15 uA
XRD2 VH VSS VSS rppd w=1u l=155u
XM5B TB NBT VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1B DB Y TB VSS sg13_lv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2B NGB VH TB VSS sg13_lv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3B DB DB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4B NGB DB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFB Y NGB VDD VDD sg13_lv_pmos w=10u l=0.5u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; sources 0.96*VDD/R_vi (115 uA)
XRFL Y VSS VSS rppd w=1u l=23.0u                                                           ; R_fl = 0.594 R_vi, same width (0.521 ideal; lengthened to cancel the copies' VDS error, dc sweep)
XCCB NGB VDD cap_cmim w=11.4u l=11.4u                                                       ; 0.2 pF: OTA B dominant pole
* copies and outputs
XMLC SC NGB VDD VDD sg13_lv_pmos w=10u l=0.5u m=7 as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; clamp copy of MLA
XMCA VBN GA SC VDD sg13_lv_pmos w=10u l=0.3u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; copy of MFA
XMCB VBN NGB VDD VDD sg13_lv_pmos w=10u l=0.5u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u      ; copy of MFB
XMND VBN VBN VSS VSS sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; VBN diode, I_vi (ring NMOS is 3x)
XMN2 VBP VBN VSS VSS sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; 1:1, I_vi into the PMOS diode
XMPD VBP VBP VDD VDD sg13_lv_pmos w=8u l=0.3u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; VBP diode, I_vi (ring PMOS is 3x)
XMCP IREF_CP VBP VDD VDD sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u     ; I_vi/4 to the pump's diode
* decoupling of the ring's bias gates (Cgd kicks of the starving devices)
XCDN VBN VSS cap_cmim w=20u l=20u                                                           ; 0.6 pF
XCDP VDD VBP cap_cmim w=20u l=20u                                                           ; 0.6 pF
.ends
