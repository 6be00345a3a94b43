* pfd_char.sp: pll_pfd driving pll_cp, REF and FB at zero phase and at +-1 ns, with PRE held for the first
* two REF periods. Prints the reset pulse width, UP/UPN and DN/DNN skew, the REF-to-UP delay, the pump's
* net charge per cycle at zero phase (static phase error = Qnet/Icp) and the charge per cycle at +-1 ns.
* Plain ngspice deck. From the project's root: copy the kit's libs.tech/ngspice/.spiceinit beside you, set
* PDK=ihp-sg13g2 and run `ngspice -b bench/pfd_char.sp`.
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
.include spice/pll_pfd.spice
.include spice/pll_cp.spice
.option seed=1
.param tper=20n tedge=100p

VDD vdd 0 {vdd}
* 50 MHz REF and the FB copies (FB is the divider's rising-edge clock: here 50% duty), each PFD input
* through its own kit buffer, so every input sees the same real source impedance and edge
Vref refs 0 pulse(0 {vdd} 10n {tedge} {tedge} {tper/2-tedge} {tper})
Vfb0 fbs0 0 pulse(0 {vdd} 10n {tedge} {tedge} {tper/2-tedge} {tper})
Vfbl fbsl 0 pulse(0 {vdd} 11n {tedge} {tedge} {tper/2-tedge} {tper})
Vfbe fbse 0 pulse(0 {vdd} 9n {tedge} {tedge} {tper/2-tedge} {tper})
XBR ref refs vdd 0 sg13g2_buf_1
XBRL refl refs vdd 0 sg13g2_buf_1
XBRE refe refs vdd 0 sg13g2_buf_1
XBF0 fb0 fbs0 vdd 0 sg13g2_buf_1
XBFL fbl fbsl vdd 0 sg13g2_buf_1
XBFE fbe fbse vdd 0 sg13g2_buf_1
* PRE = 1 for 0..45 ns (REF edges at 10 and 30 ns are ignored), through a kit buffer
Vpre pres 0 pwl(0 {vdd} 45n {vdd} 45.1n 0)
XBP pre pres vdd 0 sg13g2_buf_1
* pump bias as in pump_char.sp: IREF_CP 43 uA, IB_CP 10 uA sink, TRIM = 4 from kit buffers
Iref0 vdd iref0 43u
Iref1 vdd iref1 43u
Iref2 vdd iref2 43u
Iib0 ib0 0 10u
Iib1 ib1 0 10u
Iib2 ib2 0 10u
Vt2i t2i 0 {vdd}
XBT0 t0 0 vdd 0 sg13g2_buf_1
XBT2 t2 t2i vdd 0 sg13g2_buf_1
* three PFD + pump pairs: zero phase (0), FB late by 1 ns (l: UP wider), FB early by 1 ns (e: DN wider);
* VCTRL held at VMID by sources that measure the pump's current (> 0 into VCTRL)
XP0 ref fb0 pre 0 up0 upn0 dn0 dnn0 vdd 0 pll_pfd
XC0 up0 upn0 dn0 dnn0 iref0 ib0 t0 t0 t2 vc0 vdd 0 pll_cp
Vc0 vc0 0 0.575
XPL refl fbl pre 0 upl upnl dnl dnnl vdd 0 pll_pfd
XCL upl upnl dnl dnnl iref1 ib1 t0 t0 t2 vcl vdd 0 pll_cp
Vcl vcl 0 0.575
XPE refe fbe pre 0 upe upne dne dnne vdd 0 pll_pfd
XCE upe upne dne dnne iref2 ib2 t0 t0 t2 vce vdd 0 pll_cp
Vce vce 0 0.575

.control
set num_threads=1
let vv = @vdd[dc]
let vh = vv / 2
tran 2p 150n
* PRE: no output pulse while PRE = 1 (REF edges at 10 and 30 ns)
meas tran up_pre_max max v(up0) from=1n to=44n
meas tran dn_pre_max max v(dn0) from=1n to=44n
* zero phase, REF edge of the last cycle: REF at 130 ns
meas tran t_ref when v(ref)=$&vh rise=1 td=129n
meas tran t_upr when v(up0)=$&vh rise=1 td=129n
meas tran t_upf when v(up0)=$&vh fall=1 td=129n
meas tran t_upnf when v(upn0)=$&vh fall=1 td=129n
meas tran t_upnr when v(upn0)=$&vh rise=1 td=129n
meas tran t_dnr when v(dn0)=$&vh rise=1 td=129n
meas tran t_dnf when v(dn0)=$&vh fall=1 td=129n
meas tran t_dnnf when v(dnn0)=$&vh fall=1 td=129n
meas tran t_dnnr when v(dnn0)=$&vh rise=1 td=129n
let reset_ps = (t_upf - t_upr) * 1e12
let dn_width_ps = (t_dnf - t_dnr) * 1e12
let skew_up_rise_ps = (t_upnf - t_upr) * 1e12
let skew_up_fall_ps = (t_upnr - t_upf) * 1e12
let skew_dn_rise_ps = (t_dnnf - t_dnr) * 1e12
let skew_dn_fall_ps = (t_dnnr - t_dnf) * 1e12
let ref_to_up_ps = (t_upr - t_ref) * 1e12
echo "up_during_pre_max_V = $&up_pre_max  dn_during_pre_max_V = $&dn_pre_max"
echo "reset_pulse_ps = $&reset_ps (DN: $&dn_width_ps)"
echo "skew_ps UP/UPN rise $&skew_up_rise_ps fall $&skew_up_fall_ps; DN/DNN rise $&skew_dn_rise_ps fall $&skew_dn_fall_ps"
echo "ref_to_up_delay_ps = $&ref_to_up_ps"
* charge per cycle over the last two cycles (110..150 ns) and the two before (70..110 ns)
meas tran q0 integ i(vc0) from=110n to=150n
meas tran q0a integ i(vc0) from=70n to=110n
meas tran ql integ i(vcl) from=110n to=150n
meas tran qe integ i(vce) from=110n to=150n
let qnet_fc = q0 / 2 * 1e15
let qnet_prev_fc = q0a / 2 * 1e15
let ql_fc = ql / 2 * 1e15
let qe_fc = qe / 2 * 1e15
let spe_ps = q0 / 2 / 25u * 1e12
echo "qnet_zero_phase_fC_per_cycle = $&qnet_fc (two cycles before: $&qnet_prev_fc)"
echo "static_phase_error_ps = $&spe_ps (Qnet / 25 uA)"
echo "q_fb_late_1ns_fC = $&ql_fc  q_fb_early_1ns_fC = $&qe_fc (ideal +-25 fC)"
.endc
.end
