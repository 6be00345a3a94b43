* ring: tuning table of the oscillator side (pll_bias, pll_vi, pll_ring, pll_buf, with pll_div23 as load)
* Every band 0..15 over the tuning window W = [0.35, 0.80] V. Signoff supplies models, .temp and .param vdd.
* Prints fmin_mhz fmax_mhz overlap_pct, k_b<b>, kmin_lo, kmin_hi, kvco_b<b>_mhzv and ring_mw; then the supply
* push at the lock point of 800 MHz (RV-6, DR-3): the band whose 0.40 and 0.75 V points straddle 800 MHz nearest
* their middle, VCTRL by linear interpolation between them, and the frequency there at VDD = 1.14, the corner's
* own and 1.26 V (VCTRL held): vdd_push_pct = 100 (f(1.26)/f(1.14) - 1), vdd_sens_mhz_v over the same span;
* duty_pct, CLKOUT's duty at VDD/2 over 4 cycles of the corner's own run (pll_buf's 45-55%, gates nothing).
* The drift at fixed VCTRL (RV-9), at the same lock point (band and VCTRL): the frequency at the four ends -40 / 125 C
* x 1.14 / 1.26 V, in % of f_lock (this run's own temperature and supply): drift_m40c_114_pct .. drift_125c_126_pct,
* drift_lo_pct and drift_hi_pct (their min and max), drift_span_pct = 100 (f_max / f_min - 1) over the four ends (the
* fine range a calibrated loop needs). The run's own temperature end is the push's runs; the other end is simulated
* here (option temp after reset, which restores the deck's .temp), checked in each of its runs by a known answer:
* RTC's current (1 kOhm, tc1 1e-3/K, on its own 1 V source) against 1 mA / (1 + 1e-3 (T - 27)), and temper. Then
* kvco_lock_mhz_v, the band's slope over 0.40..0.75 V (the points the lock point is interpolated on), and
* vdd_sens_ratio = |vdd_sens_mhz_v| / kvco_lock_mhz_v (RV-9 asks <= 0.2; no row reads it).
* Frequency: trap, >= 55 steps a cycle, period over 5 cycles after 11 (start kick by .ic): the ring's rail VR
* starts high (the operating point holds the ring still) and settles within about 8 cycles; over cycles 3..8
* the frequency read 2.3-2.4% high at slow (band 1, 0.35 and 0.80 V; cycles 11..16 within 0.2% of cycles
* 30..35; docs/failures.md). I_vi = 48/13 * IREF_CP (pll_vi: XMCP is 13/12 of one of MPD's eight units at 2 I_vi)
* (through VIREF). Every meas is checked: each starts from a sentinel that a failed meas would leave in place
* (ngspice keeps a failed meas's old value); any failure is counted and printed, and then no figure is printed.
.param code=0 vc=0.575 vdds={vdd}
* supplies: VDDR feeds ring and buffer alone, so its current is their power
VDD  VDD  0 {vdds}
VDDR VDDR 0 {vdds}
* control voltage and band bits (static levels through 1 kOhm)
VC  VCTRL 0 {vc}
VB0 B0S 0 {vdds*(floor(code/1)%2)}
VB1 B1S 0 {vdds*(floor(code/2)%2)}
VB2 B2S 0 {vdds*(floor(code/4)%2)}
VB3 B3S 0 {vdds*(floor(code/8)%2)}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
* the band lines' wire and driver load (10 fF each): without it a bit line is a bare gate behind 1 kOhm, and the
* band_msb fault's run at slow -40 C stopped twice with 'timestep too small' on B0 (clean-clone CI of commit 6233b4c)
CB0 B0 0 10f
CB1 B1 0 10f
CB2 B2 0 10f
CB3 B3 0 10f
XBIAS IB_VI IB_CP VLO VMID VHI VDD 0 pll_bias
XVI VCTRL IB_VI VBP VBN IREF_CP VDD 0 pll_vi
XR VBP VBN B0 B1 B2 B3 PH VDDR 0 pll_ring
XBUF PH CLKOUT CKD VDDR 0 pll_buf
XDIV CKD MC CK23 VDD 0 pll_div23
VMC MC 0 0
* loads: 100 fF on CLKOUT; IB_CP into a PMOS diode; IREF_CP through a 0 V meter into the pump's NMOS diode
CL CLKOUT 0 100f
XLCP IB_CP IB_CP VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VIREF IREF_CP IRD 0
XLIR IRD IRD 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* temperature check for the drift's other end: isolated from the circuit, on its own source
VTC TCN 0 1
RTC TCN 0 1k tc1=1e-3
BTC TEMPN 0 V=temper
* start kick: ring nodes held apart at the operating point, then released
.ic v(xr.n1)=0 v(xr.n2)=1.1 v(ph)=0
* rshunt: 1 TOhm from every node to ground (1 pA a volt, against the tens of uA the deck reads): the band caps'
* bottom plates behind an off switch float at dc, and with the extracted ring's devices (pre_layout=0) the operating
* point at ss -40 C, VCTRL = 0.75 V failed by gmin and source stepping in 12 of 64 runs (docs/failures.md); as a
* netlist option, so that every reset keeps it (set in .control, it was lost)
.option rshunt=1e12
.control
set num_threads=1
option method=trap
* W points: both ends twice (k near each end, Kvco around VMID from 0.40..0.75 V); 4 x 16 runs
* (slot 2 of each band's five is not simulated: VMID's frequency is read off the band's fit where needed)
let vcs = vector(5)
let vcs[0] = 0.35
let vcs[1] = 0.40
let vcs[2] = 0.575
let vcs[3] = 0.75
let vcs[4] = 0.80
let slot = vector(4)
let slot[0] = 0
let slot[1] = 1
let slot[2] = 3
let slot[3] = 4
let fm = unitvec(16*5)
let im = unitvec(16*5)
let pr = unitvec(16)
let per = 2.0e-9
let bad = 0
* vectors that must outlive the runs live in the const plot, so they are made here, before the first run
let vnom = 0
let lb = -1
let lbest = 1e9
let vlock = 0
let vds = vector(3)
let fp = vector(3)
let vv = 0
let f1 = 0
let f3 = 0
let dm = 0
let duty = 0
let vh = 0
let hsum = 0
let c = 0
let town = 0
let ends = vector(2)
let fe = vector(4)
let te = 0
let k = 0
let kk = 0
let ie = 0
let itc = 0
let want = 0
let tnow = 0
let b = 0
while b lt 16
  let jj = 0
  while jj lt 4
    let j = slot[jj]
    let v = vcs[j]
    alterparam code = $&b
    alterparam vc = $&v
    reset
    let tstep = per/55
    let tstop = 18*per
    tran $&tstep $&tstop
    let ta = -1
    let tb = -1
    let iv = -1
    let ir = 1
    meas tran ta when v(ph)=0.55 rise=11
    meas tran tb when v(ph)=0.55 rise=16
    * a period longer than this run allows (a band step wider than 1.3x the last band's period, as with the MSB
    * cap doubled): again with a window 2.5x as long, then once more at the period found (>= 55 steps a cycle);
    * ta and tb are the bench's may_fail, and a point still unmeasured counts as failed below
    if ta lt 0 or tb lt 0
      echo "window too short: band $&b vctrl $&v, run again"
      let per = 2.5*per
      let tstep = per/55
      let tstop = 18*per
      tran $&tstep $&tstop
      let ta = -1
      let tb = -1
      meas tran ta when v(ph)=0.55 rise=11
      meas tran tb when v(ph)=0.55 rise=16
      if ta gt 0 and tb gt ta
        let per = (tb-ta)/5
        let tstep = per/55
        let tstop = 18*per
        tran $&tstep $&tstop
        let ta = -1
        let tb = -1
        meas tran ta when v(ph)=0.55 rise=11
        meas tran tb when v(ph)=0.55 rise=16
      end
    end
    meas tran iv avg i(VIREF) from=ta to=tb
    meas tran ir avg i(VDDR) from=ta to=tb
    if ta lt 0 or tb lt 0 or iv lt 0 or ir gt 0
      let bad = bad + 1
      echo "meas failed: band $&b vctrl $&v"
    end
    if tb gt ta
      let per = (tb-ta)/5
    end
    let idx = b*5+j
    let fm[idx] = 1e-6/per
    let im[idx] = 3.6923*iv
    if j = 4
      let pr[b] = -ir*v(vdd)[0]*1e3
    end
    let jj = jj + 1
  end
  let per = 1.3e-6/fm[b*5]
  let b = b + 1
end
* the corner's own supply, from the last run (all of the table's runs are at it)
let vnom = v(vdd)[0]
let town = v(tempn)[0]
* the lock point of 800 MHz: the band whose 0.40 and 0.75 V points straddle it nearest their middle
let b = 0
while b lt 16
  let f1 = fm[b*5+1]
  let f3 = fm[b*5+3]
  if f1 le 800 and f3 ge 800
    let dm = abs(800 - (f1+f3)/2)
    if dm lt lbest
      let lbest = dm
      let lb = b
    end
  end
  let b = b + 1
end
if lb lt 0
  let bad = bad + 1
  echo "no band holds 800 MHz between 0.40 and 0.75 V"
  let lb = 0
end
let f1 = fm[lb*5+1]
let f3 = fm[lb*5+3]
let vlock = 0.40 + 0.35*(800 - f1)/(f3 - f1)
* the push: VCTRL held at vlock in band lb, VDD at 1.14 V, the corner's own, 1.26 V
let vds[0] = 1.14
let vds[1] = vnom
let vds[2] = 1.26
let per = 1e-6/800
let jj = 0
while jj lt 3
  let vv = vds[jj]
  alterparam code = $&lb
  alterparam vc = $&vlock
  alterparam vdds = $&vv
  reset
  let tstep = per/55
  let tstop = 18*per
  tran $&tstep $&tstop
  let ta = -1
  let tb = -1
  meas tran ta when v(ph)=0.55 rise=11
  meas tran tb when v(ph)=0.55 rise=16
  if ta lt 0 or tb lt 0
    let bad = bad + 1
    echo "meas failed: push at vdd $&vv"
  end
  if tb gt ta
    let fp[jj] = 5e-6/(tb-ta)
  end
* CLKOUT's duty at VDD/2 on the corner's own supply: high time over its rises 11..14 against their span
  if jj = 1
    let vh = vv/2
    let hsum = 0
    let tc0 = -1
    let tc4 = -1
    meas tran tc0 when v(clkout)=$&vh rise=11
    meas tran tc4 when v(clkout)=$&vh rise=15
    if tc0 lt 0 or tc4 lt 0
      let bad = bad + 1
      echo "meas failed: duty span"
    end
    let c = 11
    while c lt 15
      let tr = -1
      let tf = -1
      meas tran tr when v(clkout)=$&vh rise=$&c
      meas tran tf when v(clkout)=$&vh fall=1 td=$&tr
      if tr lt 0 or tf lt tr
        let bad = bad + 1
        echo "meas failed: duty cycle $&c"
      end
      let hsum = hsum + tf - tr
      let c = c + 1
    end
    let duty = 100*hsum/(tc4 - tc0)
  end
  let jj = jj + 1
end
* the drift at fixed VCTRL (RV-9): band lb at vlock, VDD 1.14 and 1.26 V, at both temperature ends; this run's own
* end is the push's runs, the other end is run here (`reset` restores the deck's .temp, so `option temp` follows
* it). Window 1.67x the push's for a frequency down to 25% low, >= 55 steps a cycle up to 25% high.
let ends[0] = -40
let ends[1] = 125
let per = 1e-6/800
let k = 0
while k lt 2
  let te = ends[k]
  let kk = 0
  while kk lt 2
    let vv = vds[2*kk]
    let ie = 2*k + kk
    if abs(te - town) lt 0.5
      let fe[ie] = fp[2*kk]
    else
      alterparam code = $&lb
      alterparam vc = $&vlock
      alterparam vdds = $&vv
      reset
      option temp=$&te
      let tstep = per/(55*1.25)
      let tstop = 18*per/0.75
      tran $&tstep $&tstop
      let ta = -1
      let tb = -1
      meas tran ta when v(ph)=0.55 rise=11
      meas tran tb when v(ph)=0.55 rise=16
      if ta lt 0 or tb le ta
        let bad = bad + 1
        echo "meas failed: drift at $&te C, vdd $&vv"
      else
        let fe[ie] = 5e-6/(tb-ta)
      end
      let itc = -i(VTC)[0]
      let want = 1e-3/(1 + 1e-3*(te - 27))
      let tnow = v(tempn)[0]
      if abs(itc/want - 1) gt 1e-4 or abs(tnow - te) gt 0.01
        let bad = bad + 1
        echo "temperature not applied: asked $&te C, temper $&tnow C, RTC $&itc A against $&want A"
      end
    end
    let kk = kk + 1
  end
  let k = k + 1
end
let fpl = fp[0]
let fpn = fp[1]
let fph = fp[2]
let push = 100*(fph/fpl - 1)
let sens = (fph - fpl)/0.12
let vlmv = 1000*vlock
echo "push band $&lb vctrl_mv $&vlmv f114 $&fpl fnom $&fpn f126 $&fph"
let fe0 = fe[0]
let fe1 = fe[1]
let fe2 = fe[2]
let fe3 = fe[3]
echo "drift band $&lb vctrl_mv $&vlmv run at $&town C: m40c_114 $&fe0 m40c_126 $&fe1 125c_114 $&fe2 125c_126 $&fe3 MHz"
echo "meas_failures = $&bad"
if bad gt 0
  echo "ERROR: $&bad failed measurements: no figure is printed"
  quit 1
end
* figures
let fmin = fm[15*5]
let fmax = fm[4]
let ov = 1e9
let klo = 10
let khi = 10
let pbest = 0
let dbest = 1e9
let b = 0
while b lt 16
  let f0 = fm[b*5]
  let f1 = fm[b*5+1]
  let f2 = fm[b*5+2]
  let f3 = fm[b*5+3]
  let f4 = fm[b*5+4]
  let i0 = im[b*5]
  let i1 = im[b*5+1]
  let i2 = im[b*5+2]
  let i3 = im[b*5+3]
  let i4 = im[b*5+4]
  let pb = pr[b]
  if f0 lt fmin
    let fmin = f0
  end
  if f4 gt fmax
    let fmax = f4
  end
  let kb = ln(f4/f0)/ln(i4/i0)
  let kl = ln(f1/f0)/ln(i1/i0)
  let kh = ln(f4/f3)/ln(i4/i3)
* Kvco around VMID: the measured slope over 0.40..0.75 V (MHz/V); g_vi over the same span
  let gvi = (i3-i1)/0.35
  let kv = (f3-f1)/0.35
  echo "k_b$&b = $&kb"
  echo kvco_b{$&b}_mhzv = $&kv
  if kl lt klo
    let klo = kl
  end
  if kh lt khi
    let khi = kh
  end
  if b lt 15
    let fn = fm[(b+1)*5+4]
    let o = 100*(fn/f0 - 1)
    if o lt ov
      let ov = o
    end
  end
  let d = abs(f4 - 800)
  if d lt dbest
    let dbest = d
    let pbest = pb
  end
  let gu = gvi*1e6
  let i0u = i0*1e6
  let i4u = i4*1e6
  echo "table b$&b f035 $&f0 f040 $&f1 f075 $&f3 f080 $&f4 ivi035_ua $&i0u ivi080_ua $&i4u kl $&kl kh $&kh gvi_us $&gu p_mw $&pb"
  let b = b + 1
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&ov"
echo "kmin_lo = $&klo"
echo "kmin_hi = $&khi"
echo "ring_mw = $&pbest"
echo "lock_band = $&lb"
echo "lock_vctrl_mv = $&vlmv"
echo "f_lock_mhz = $&fpn"
echo "f_vdd114_mhz = $&fpl"
echo "f_vdd126_mhz = $&fph"
echo "vdd_sens_mhz_v = $&sens"
echo "vdd_push_pct = $&push"
echo "duty_pct = $&duty"
let d0 = 100*(fe[0]/fpn - 1)
let d1 = 100*(fe[1]/fpn - 1)
let d2 = 100*(fe[2]/fpn - 1)
let d3 = 100*(fe[3]/fpn - 1)
let felo = vecmin(fe)
let fehi = vecmax(fe)
let dlo = 100*(felo/fpn - 1)
let dhi = 100*(fehi/fpn - 1)
let dspan = 100*(fehi/felo - 1)
let kvl = (fm[lb*5+3] - fm[lb*5+1])/0.35
let sratio = abs(sens)/kvl
echo "drift_m40c_114_pct = $&d0"
echo "drift_m40c_126_pct = $&d1"
echo "drift_125c_114_pct = $&d2"
echo "drift_125c_126_pct = $&d3"
echo "drift_lo_pct = $&dlo"
echo "drift_hi_pct = $&dhi"
echo "drift_span_pct = $&dspan"
echo "kvco_lock_mhz_v = $&kvl"
echo "vdd_sens_ratio = $&sratio"
.endc
.end
