* fc_demo: pll_ctrl (RTL, Verilated) as a d_cosim model between kit cells; REF 50 MHz, FB 10 % slow (45 MHz).
* Expect FCUP packets of d = 7 or 8 REF periods (d = (K + 2.5)(T_fb/T_ref - 1) = 7.4, pll_fc.sv), one a round,
* and FCDN never high. Run from build/cosim after `make cosim`:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b ../../bench/cosim/fc_demo.sp
* The start-up file puts the kit's model and standard-cell folders on ngspice's source path.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
.temp 27

vdd vdd 0 {vdd}

* Clocks: sources with 50 ps edges, each through a kit buffer (real source impedance and edges).
vref refs 0 pulse(0 {vdd} 3n 50p 50p 9.95n 20n)
vfb  fbs  0 pulse(0 {vdd} 7n 50p 50p 11.061n 22.222n)
xrefbuf ref refs vdd 0 sg13g2_buf_1
xfbbuf  fb  fbs  vdd 0 sg13g2_buf_1
* rst_n released at 30 ns; the write port idle (cfg_we and cfg_* low); lo is a 0 V node for the idle bits.
vrst rst 0 pwl(0 0 30n 0 30.05n {vdd})
vlo  lo  0 0

* Into the logic: one adc_bridge bit a d_cosim input, threshold VDD/2, 1 ps delays (the default is 1 ns).
* din[15:0] = {ref, fb, rst_n, cfg_we, cfg_band[3:0], cfg_trim[2:0], cfg_ndiv[4:0]}, MSB first.
aadc [ref fb rst lo lo lo lo lo lo lo lo lo lo lo lo lo]
+ [ref_d fb_d rst_d we_d cb3_d cb2_d cb1_d cb0_d ct2_d ct1_d ct0_d cn4_d cn3_d cn2_d cn1_d cn0_d] adcb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* The logic. dout[17:0] = {fcup, fcdn, pre[1:0], band[3:0], trim[2:0], ndiv[4:0], fc_active, stuck}, MSB first.
actrl [ref_d fb_d rst_d we_d cb3_d cb2_d cb1_d cb0_d ct2_d ct1_d ct0_d cn4_d cn3_d cn2_d cn1_d cn0_d]
+ [fcup_d fcdn_d pre1_d pre0_d b3_d b2_d b1_d b0_d t2_d t1_d t0_d n4_d n3_d n2_d n1_d n0_d act_d stk_d] ctrl
.model ctrl d_cosim(simulation="./pll_ctrl_cosim.so")

* Out of the logic: dac_bridge with 20 ps edges, then one kit buffer a bit (the analog blocks see kit cells only).
adac [fcup_d fcdn_d pre1_d pre0_d b3_d b2_d b1_d b0_d t2_d t1_d t0_d n4_d n3_d n2_d n1_d n0_d act_d stk_d]
+ [fcup_a fcdn_a pre1_a pre0_a b3_a b2_a b1_a b0_a t2_a t1_a t0_a n4_a n3_a n2_a n1_a n0_a act_a stk_a] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
xbfcup fcup fcup_a vdd 0 sg13g2_buf_1
xbfcdn fcdn fcdn_a vdd 0 sg13g2_buf_1
xbpre1 pre1 pre1_a vdd 0 sg13g2_buf_1
xbpre0 pre0 pre0_a vdd 0 sg13g2_buf_1
xbb3   b3   b3_a   vdd 0 sg13g2_buf_1
xbb2   b2   b2_a   vdd 0 sg13g2_buf_1
xbb1   b1   b1_a   vdd 0 sg13g2_buf_1
xbb0   b0   b0_a   vdd 0 sg13g2_buf_1
xbt2   t2   t2_a   vdd 0 sg13g2_buf_1
xbt1   t1   t1_a   vdd 0 sg13g2_buf_1
xbt0   t0   t0_a   vdd 0 sg13g2_buf_1
xbn4   n4   n4_a   vdd 0 sg13g2_buf_1
xbn3   n3   n3_a   vdd 0 sg13g2_buf_1
xbn2   n2   n2_a   vdd 0 sg13g2_buf_1
xbn1   n1   n1_a   vdd 0 sg13g2_buf_1
xbn0   n0   n0_a   vdd 0 sg13g2_buf_1
xbact  act  act_a  vdd 0 sg13g2_buf_1
xbstk  stk  stk_a  vdd 0 sg13g2_buf_1
* each buffer drives a like pump or switch input: 2 fF
cfcup fcup 0 2f
cfcdn fcdn 0 2f

.control
set num_threads=1
option method=trap
tran 200p 3.2u
meas tran up1_on  when v(fcup)=0.6 rise=1
meas tran up1_off when v(fcup)=0.6 fall=1
meas tran up2_on  when v(fcup)=0.6 rise=2
meas tran up2_off when v(fcup)=0.6 fall=2
meas tran fcdn_max max v(fcdn)
meas tran n4 find v(n4) at=1u
meas tran b3 find v(b3) at=1u
meas tran t2 find v(t2) at=1u
let pk1 = (up1_off - up1_on) / 20n
let pk2 = (up2_off - up2_on) / 20n
let round = (up2_on - up1_on) / 20n
echo "fc_demo: FCUP packets of $&pk1 and $&pk2 REF periods, $&round REF periods apart; FCDN max $&fcdn_max V"
echo "fc_demo: N = 16 gives NDIV4 = $&n4 V; band 8 gives B3 = $&b3 V; trim 4 gives TRIM2 = $&t2 V"
wrdata fc_demo.txt v(ref) v(fb) v(fcup) v(fcdn) v(act)
.endc
.end
