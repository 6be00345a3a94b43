* ring: tuning table of the oscillator side (pll_bias, pll_vi, pll_ring, pll_buf, with pll_div23 as load)
* Every band 0..15 over the tuning window W = [0.35, 0.80] V. Signoff supplies models, .temp and .param vdd.
* Prints fmin_mhz fmax_mhz overlap_pct, k_b<b>, kmin_lo, kmin_hi, kvco_b<b>_mhzv and ring_mw.
.param code=0 vc=0.575
* supplies: VDDR feeds ring and buffer alone, so its current is their power
VDD  VDD  0 {vdd}
VDDR VDDR 0 {vdd}
* control voltage and band bits (static levels through 1 kOhm)
VC  VCTRL 0 {vc}
VB0 B0S 0 {vdd*(floor(code/1)%2)}
VB1 B1S 0 {vdd*(floor(code/2)%2)}
VB2 B2S 0 {vdd*(floor(code/4)%2)}
VB3 B3S 0 {vdd*(floor(code/8)%2)}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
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
* start kick: ring nodes held apart at the operating point, then released
.ic v(xr.n1)=0 v(xr.n2)=1.1 v(xr.n3)=0
.control
set num_threads=1
option method=trap
let vcs = vector(7)
let vcs[0] = 0.35
let vcs[1] = 0.40
let vcs[2] = 0.55
let vcs[3] = 0.575
let vcs[4] = 0.60
let vcs[5] = 0.75
let vcs[6] = 0.80
let fm = unitvec(16*7)
let im = unitvec(16*7)
let pr = unitvec(16)
let per = 0.7e-9
let b = 0
while b < 16
  let j = 0
  while j < 7
    let v = vcs[j]
    alterparam code = $&b
    alterparam vc = $&v
    reset
    let tstep = per/60
    let tstop = 13*per
    tran $&tstep $&tstop
    meas tran ta when v(xr.n3)=0.55 rise=4
    meas tran tb when v(xr.n3)=0.55 rise=12
    meas tran iv avg i(VIREF) from=ta to=tb
    meas tran ir avg i(VDDR) from=ta to=tb
    let per = (tb-ta)/8
    let idx = b*7+j
    let fm[idx] = 1e-6/per
    let im[idx] = 4*iv
    if j = 6
      let pr[b] = -ir*v(vdd)[0]*1e3
    end
    let j = j + 1
  end
  let per = 1e-6/fm[b*7]*1.05
  let b = b + 1
end
* figures
let fmin = fm[15*7]
let fmax = fm[6]
let ov = 1e9
let klo = 10
let khi = 10
let pbest = 0
let dbest = 1e9
let b = 0
while b < 16
  let f0 = fm[b*7]
  let f1 = fm[b*7+1]
  let f2 = fm[b*7+2]
  let f4 = fm[b*7+4]
  let f5 = fm[b*7+5]
  let f6 = fm[b*7+6]
  let i0 = im[b*7]
  let i1 = im[b*7+1]
  let i5 = im[b*7+5]
  let i6 = im[b*7+6]
  if f0 < fmin
    let fmin = f0
  end
  if f6 > fmax
    let fmax = f6
  end
  let kb = ln(f6/f0)/ln(i6/i0)
  let kl = ln(f1/f0)/ln(i1/i0)
  let kh = ln(f6/f5)/ln(i6/i5)
  let kv = (f4-f2)/0.05
  echo "k_b$&b = $&kb"
  echo "kvco_b$&b""_mhzv = $&kv"
  if kl < klo
    let klo = kl
  end
  if kh < khi
    let khi = kh
  end
  if b < 15
    let o = 100*(fm[(b+1)*7+6]/f0 - 1)
    if o < ov
      let ov = o
    end
  end
  let d = abs(f6 - 800)
  if d < dbest
    let dbest = d
    let pbest = pr[b]
  end
  echo "table b$&b f035 $&f0 f0575 $&fm[b*7+3] f080 $&f6 ivi035 $&i0 ivi080 $&i6 kl $&kl kh $&kh p_mw $&pr[b]"
  let b = b + 1
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&ov"
echo "kmin_lo = $&klo"
echo "kmin_hi = $&khi"
echo "ring_mw = $&pbest"
.endc
.end
