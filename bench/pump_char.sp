* pump_char.sp: characterisation of pll_cp (Iup and Idn over the tuning window W, trim steps, level-converter
* swing, net charge of equal UP and DN pulses) and pll_fcpump (IS and its off leakage over W).
* Plain ngspice deck. From the project's root: copy the kit's libs.tech/ngspice/.spiceinit beside you, set
* PDK=ihp-sg13g2 and run `ngspice -b bench/pump_char.sp`.
*
* ==== models and corner: edit this block only ====================================================
* tt: mos_tt res_typ cap_typ, 27 C, 1.2 V
* slow: mos_ss res_wcs cap_wcs, 125 C, 1.14 V      fast: mos_ff res_bcs cap_bcs, -40 C, 1.26 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
* ==== end of the corner block =====================================================================
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/pll_cp.spice
.include spice/pll_fcpump.spice
.include spice/pll_lf.spice
.option seed=1

VDD vdd 0 {vdd}
* IREF_CP: 43 uA (I_vi/4 at VMID, tt) into the pump's NMOS diode; IB_CP: the bias block's 10 uA sink
Iref vdd iref 43u
Iib ib 0 10u
* UP/UPN and DN/DNN from kit inverters (held by DC levels for the sweeps, 2 ns pulses with 50 ps edges
* in the transient); TRIM and FC lines from kit buffers
Vupi upi 0 dc 0 pulse(0 {vdd} 10n 50p 50p 2n 20n)
Vdni dni 0 dc 0 pulse(0 {vdd} 10n 50p 50p 2n 20n)
XIU1 upn upi vdd 0 sg13g2_inv_1
XIU2 up upn vdd 0 sg13g2_inv_1
XID1 dnn dni vdd 0 sg13g2_inv_1
XID2 dn dnn vdd 0 sg13g2_inv_1
Vt0i t0i 0 0
Vt1i t1i 0 0
Vt2i t2i 0 {vdd}
XBT0 t0 t0i vdd 0 sg13g2_buf_1
XBT1 t1 t1i vdd 0 sg13g2_buf_1
XBT2 t2 t2i vdd 0 sg13g2_buf_1
Vfui fui 0 0
Vfdi fdi 0 0
XBFU fcup fui vdd 0 sg13g2_buf_1
XBFD fcdn fdi vdd 0 sg13g2_buf_1
* VCTRL and VC held by sources (swept over W); i(Vctl) > 0 when the pump sources into VCTRL
Vctl vctrl 0 0.575
Vvc vc 0 0.575
XCP up upn dn dnn iref ib t0 t1 t2 vctrl vdd 0 pll_cp
XFC fcup fcdn 0 iref vc vdd 0 pll_fcpump
* loop filter 1: preset test. Taps from sources through 1 kOhm (the bias block's buffered taps); VC and VCTRL
* start at 0.30 V (a 1 GOhm hold sets the operating point), PRE1 rises at 10 ns ({PRE1,PRE0} = 10: VMID)
Vtlo tlos 0 0.475
Vtmi tmis 0 0.575
Vthi this 0 0.675
Rtlo tlos tlo 1k
Rtmi tmis tmi 1k
Rthi this thi 1k
Vhold hold 0 0.30
Rh1 hold lvc 1G
Rh2 hold lvctl 1G
Vp0i p0i 0 0
Vp1i p1i 0 dc 0 pwl(0 0 10n 0 10.05n {vdd})
XBP0 p0 p0i vdd 0 sg13g2_buf_1
XBP1 p1 p1i vdd 0 sg13g2_buf_1
XLF lvctl lvc tlo tmi thi p0 p1 lpre vdd 0 pll_lf
Cpre lpre 0 5f
* loop filter 2: VC and VCTRL forced, PRE = 00: R = (V(VC) - V(VCTRL)) / I, and the gates' off leakage
Vlc2 lvc2 0 0.6
Vlv2 lvctl2 0 0.5
XLF2 lvctl2 lvc2 tlo tmi thi 0 0 lpre2 vdd 0 pll_lf

.control
set num_threads=1
let vv = @vdd[dc]
* ---- idle: UP, DN, FCUP, FCDN low; power of pll_cp + pll_fcpump (the 43 uA IREF_CP is pll_vi's)
op
let lcu_mv = (v(xcp.vhp) - v(ib)) * 1000
let lcd_mv = (v(xcp.vcn) - v(xcp.vln)) * 1000
echo "lc_rails_mV: UP side (VHP - VCP) $&lcu_mv, DN side (VCN - VLN) $&lcd_mv"
* ---- Iup over W: UP held on
alter vupi dc = $&vv
dc vctl 0.35 0.80 0.025
let iup = i(vctl)
* ---- Idn over W: DN held on
alter vupi dc = 0
alter vdni dc = $&vv
dc vctl 0.35 0.80 0.025
let idn = -i(vctl)
let iup = dc1.iup
let icp = (iup[9] + idn[9]) / 2
let mis = abs(iup - idn)
let mismatch_pct = 100 * vecmax(mis) / icp
let icp_ua = icp * 1e6
print v(vctrl) iup idn
echo "icp_uA = $&icp_ua"
echo "mismatch_pct = $&mismatch_pct"
let iupmin = vecmin(iup) * 1e6
let iupmax = vecmax(iup) * 1e6
let idnmin = vecmin(idn) * 1e6
let idnmax = vecmax(idn) * 1e6
echo "iup_uA_min_max = $&iupmin $&iupmax"
echo "idn_uA_min_max = $&idnmin $&idnmax"
alter vdni dc = 0
* ---- trim: Iup and Idn at VMID for TRIM = 0..7 (the formula gives (6 + TRIM)/10 of the TRIM = 4 value)
set icp_s = $&icp_ua
alter vctl dc = 0.575
foreach code 0 1 2 3 4 5 6 7
  let x0 = ($code % 2) * vv
  let x1 = (floor($code / 2) % 2) * vv
  let x2 = floor($code / 4) * vv
  alter vt0i dc = $&x0
  alter vt1i dc = $&x1
  alter vt2i dc = $&x2
  alter vupi dc = $&vv
  op
  let tu = i(vctl) * 1e6
  set tu_s = $&tu
  alter vupi dc = 0
  alter vdni dc = $&vv
  op
  let td = -i(vctl) * 1e6
  alter vdni dc = 0
  let ratio = ($tu_s + td) / 2 / ($icp_s * (6 + $code) / 10)
  echo "trim $code: iup_uA = $tu_s idn_uA = $&td ratio_to_formula = $&ratio"
end
alter vt0i dc = 0
alter vt1i dc = 0
alter vt2i dc = $&vv
* ---- FC pump: IS over W, and off leakage over W
alter vfui dc = $&vv
dc vvc 0.35 0.80 0.025
let isu = i(vvc) * 1e6
let a1 = isu[9]
let a2 = vecmin(isu)
let a3 = vecmax(isu)
echo "fc_is_up_uA = $&a1 (over W: $&a2 .. $&a3)"
alter vfui dc = 0
alter vfdi dc = $&vv
dc vvc 0.35 0.80 0.025
let isd = -i(vvc) * 1e6
let a1 = isd[9]
let a2 = vecmin(isd)
let a3 = vecmax(isd)
echo "fc_is_dn_uA = $&a1 (over W: $&a2 .. $&a3)"
alter vfdi dc = 0
dc vvc 0.35 0.80 0.025
let ileak = abs(i(vvc)) * 1e9
let a1 = vecmax(ileak)
echo "fc_off_leak_nA = $&a1"
op
let p_fc = (-i(vdd) - 43u) * vv * 1e6
echo "idle_power_uW (pll_cp + pll_fcpump) = $&p_fc"
let r_k = abs(0.1 / i(vlc2)) / 1000
echo "lf_R_kOhm = $&r_k"
alter vlc2 dc = 0.35
alter vlv2 dc = 0.35
op
let l1 = abs(i(vlc2)) * 1e12
let l2 = abs(i(vlv2)) * 1e12
echo "lf_gate_leak_pA_at_0.35V = VC $&l1, VCTRL $&l2"
alter vlc2 dc = 0.80
alter vlv2 dc = 0.80
op
let l1 = abs(i(vlc2)) * 1e12
let l2 = abs(i(vlv2)) * 1e12
echo "lf_gate_leak_pA_at_0.80V = VC $&l1, VCTRL $&l2"
* ---- preset: VC and VCTRL from 0.30 V to VMID (search step is 64 REF periods = 1.28 us)
tran 1n 1300n
meas tran e06 find v(lvctl) at=600n
meas tran e12 find v(lvctl) at=1280n
meas tran c12 find v(lvc) at=1280n
meas tran m12 find v(tmi) at=1280n
meas tran pre_hi find v(lpre) at=1280n
let d06 = (e06 - 0.575) * 1000
let d12 = (e12 - m12) * 1000
let dc12 = (c12 - m12) * 1000
echo "preset_vctrl_minus_vmid_mV = $&d12 at 1.28 us (VC $&dc12; VCTRL $&d06 at 0.6 us)"
echo "lf_pre_out_V = $&pre_hi"
* ---- transient: equal 2 ns UP and DN pulses every 20 ns, VCTRL at VMID
tran 2p 70n
meas tran phu1_max max v(xcp.phu1) from=25n to=70n
meas tran phu1_min min v(xcp.phu1) from=25n to=70n
meas tran phu2_max max v(xcp.phu2) from=25n to=70n
meas tran phu2_min min v(xcp.phu2) from=25n to=70n
meas tran phd1_max max v(xcp.phd1) from=25n to=70n
meas tran phd1_min min v(xcp.phd1) from=25n to=70n
meas tran phd2_max max v(xcp.phd2) from=25n to=70n
meas tran phd2_min min v(xcp.phd2) from=25n to=70n
meas tran vdmp_max max v(xcp.vdmp) from=25n to=70n
meas tran vdmp_min min v(xcp.vdmp) from=25n to=70n
meas tran qnet integ i(vctl) from=30n to=70n
let sw_u1 = (phu1_max - phu1_min) * 1000
let sw_u2 = (phu2_max - phu2_min) * 1000
let sw_d1 = (phd1_max - phd1_min) * 1000
let sw_d2 = (phd2_max - phd2_min) * 1000
let sws = vector(4)
let sws[0] = sw_u1
let sws[1] = sw_u2
let sws[2] = sw_d1
let sws[3] = sw_d2
let lc_swing_mv = vecmax(sws)
let qnet_fc = qnet / 2 * 1e15
let qrel_pct = 100 * qnet / 2 / ($icp_s * 1e-6 * 2n)
echo "lc_swing_mV = $&lc_swing_mv (peak to peak in transient: PHU1 $&sw_u1, PHU2 $&sw_u2, PHD1 $&sw_d1, PHD2 $&sw_d2)"
echo "vdmp_V = $&vdmp_min .. $&vdmp_max (VCTRL 0.575)"
echo "equal_pulse_qnet_fC_per_cycle = $&qnet_fc ( $&qrel_pct % of Icp x 2 ns)"
.endc
.end
