* div: bench of the divider, pll_div23 + pll_swallow (transistors)
*
* CK comes from a pulse source through two inverters of the kit's smallest standard-cell size (inv_1 widths,
* 0.74/1.12 um): real edges (~50-60 ps at the CK pin, like the ring buffer's CKD) and a real source impedance.
* NDIV comes from sources through 1 kOhm; FB drives 10 fF. The divider has its own supply (vdiv) for the power.
* For each run (from power-up, uic, 40 steps an input period, 20 in the sweep): FB rising edges (interpolated at
* VDD/2) over 3 N input periods from N input periods + 0.3 ns on (from power-up FB's first one or two periods are
* off: a stray rise, or a period up to 2 input periods long or short; those from N input periods on are exact at tt,
* slow and fast, -40 and 125 C): 3 or 4 rises, each period between them read on its own as a count of input periods.
* Prints
*   count_error   largest |round(period) - N| over N = 10..16 at 800 MHz and at 1100 MHz in (a count; a window with
*                 fewer than 3 rises reads N)
*   count_resid   largest |period - round(period)| over the same runs (clean counting reads below 1e-4: the
*                 power-up's tail)
*   fmax_mhz      highest input frequency of the sweep (1600, 2200, 2800 MHz: the row's 2.2 GHz and a step above
*                 it; 2800 reads ">= 2800") at which N = 10 and N = 16 both count right (count exact, residue
*                 < 0.01), every lower step too
*   div_mw        power of both blocks from vdiv at 800 MHz in, N = 16
*   fb_high_ns    FB high time at 800 MHz, N = 16, rise to fall, each interpolated; fb_high_min_ns /
*                 fb_low_min_ns: shortest over N = 10..16
*   ckfb_delay_ps CK pin rising edge to FB rising edge at 800 MHz, N = 16 (through CK23)
* Run by signoff (models, .temp, .param vdd and the cells come from it): signoff sim signoff/pll.toml div --corner tt


.param fin=800e6 b0=0 b1=0 b2=0 b3=0 b4=1

Vdiv vdiv 0 {vdd}
Vbench vbench 0 {vdd}

* clock: ideal pulse, then two inverters of the bench's own
Vck ckin 0 pulse(0 {vdd} 0.3n 40p 40p {0.5/fin-40p} {1/fin})
XPd1 ckm ckin vbench vbench sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNd1 ckm ckin 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XPd2 ck ckm vbench vbench sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNd2 ck ckm 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* NDIV[4:0] through a source resistance
Vn0 s0 0 {vdd*b0}
Rn0 s0 nd0 1k
Vn1 s1 0 {vdd*b1}
Rn1 s1 nd1 1k
Vn2 s2 0 {vdd*b2}
Rn2 s2 nd2 1k
Vn3 s3 0 {vdd*b3}
Rn3 s3 nd3 1k
Vn4 s4 0 {vdd*b4}
Rn4 s4 nd4 1k

Xpre ck mc ck23 vdiv 0 pll_div23
Xsw ck23 nd0 nd1 nd2 nd3 nd4 fb mc vdiv 0 pll_swallow
Cfb fb 0 10f

.control
set num_threads=1
let vd = @vdiv[dc]
let th = vd/2
* time steps an input cycle (the step's upper bound) in the runs of N = 10..16: at 25, div_mw read 2% and
* ckfb_delay_ps 5 ps off (tt -40 C); at 20 in the 1100 MHz runs, count_resid read 1.4e-3 (tt -40 C, 2026-12-25)
let spct = 40
* ... and in the sweep's, which read a count alone: at 20 their residues as at 40 (under 7e-5 at tt, slow and fast,
* 2026-12-25); at 10, 1600 MHz N = 10 read residues of 0.014-0.017 at -40 C (tt, slow, fast): fmax 0
let spcc = 20
* jobs: N = 10..16 at 800 MHz, the same at 1100 MHz, then the fmax sweep (N = 10 and 16 at each step)
compose jf values 800e6 800e6 800e6 800e6 800e6 800e6 800e6 1100e6 1100e6 1100e6 1100e6 1100e6 1100e6 1100e6
compose jn values 10 11 12 13 14 15 16 10 11 12 13 14 15 16
compose sf values 1600e6 2200e6 2800e6
let nchk = length(jf)
let nsw = length(sf)
let njob = nchk + 2*nsw
let cerr = 0
let cres = 0
let fmax = 0
let sweepok = 1
let hmin = 1
let lmin = 1
let pdiv = 0
let dckfb = 0
let hi16 = 0
let k = 0
while k lt njob
  if k lt nchk
    let fv = jf[k]
    let nn = jn[k]
  else
    let ks = floor((k - nchk)/2)
    let fv = sf[ks]
    let nn = 10 + 6*(k - nchk - 2*ks)
  end
  let run = 1
  if k ge nchk
    if sweepok eq 0
      let run = 0
    end
  end
  if run eq 1
    let spc = spct
    if k ge nchk
      let spc = spcc
    end
    let pp = floor(nn/2)
    let v0 = nn - 2*pp
    let v1 = pp - 2*floor(pp/2)
    let v2 = floor(pp/2) - 2*floor(pp/4)
    let v3 = floor(pp/4) - 2*floor(pp/8)
    let v4 = floor(pp/8)
    alterparam fin = $&fv
    alterparam b0 = $&v0
    alterparam b1 = $&v1
    alterparam b2 = $&v2
    alterparam b3 = $&v3
    alterparam b4 = $&v4
    reset
    let tin = 1/fv
    let t0 = nn*tin + 0.3n
    let tstop = t0 + 3*nn*tin + 0.3n
    let tstep = tin/spc
    tran $&tstep $&tstop 0 $&tstep uic
    let n1 = length(time) - 1
    let n2 = n1 - 1
    let tl = time[0,$&n2]
    let tr = time[1,$&n1]
    let dt = tr - tl
    * FB edges in the window, interpolated at VDD/2
    let vf = v(fb)
    let vl = vf[0,$&n2]
    let vr = vf[1,$&n1]
    let r = (vl lt th) & (vr ge th) & (tl ge t0)
    let te = tl + (th - vl)*dt/(vr - vl + 1 - r)
    let rf = (vl ge th) & (vr lt th) & (tl ge t0)
    let tf = tl + (th - vl)*dt/(vr - vl - 1 + rf)
    let cnt = floor(mean(r)*length(r) + 0.5)
    let nm = 0
    let thigh = 0
    let tfirst = 0
    let tlast = 0
    let w = 0*tl
    * counting right, the window (3 N input periods) holds 3 or 4 rises: fewer is a count error
    let err = nn
    let res = 0
    if cnt ge 3
      let tfirst = vecmin(te*r + (1 - r))
      let tlast = vecmax(te*r)
      let nm = (tlast - tfirst)/((cnt - 1)*tin)
      let w = (tl ge tfirst) & (tr le tlast)
      * high time: the falls between the first and last rise less the rises before the last
      let fw = rf*(tf gt tfirst)*(tf lt tlast)
      let rw = r*(te lt tlast)
      let thigh = (mean(tf*fw) - mean(te*rw))*length(r)/(cnt - 1)
      * each period on its own, rise by rise
      let err = 0
      let rr = r*(te gt tfirst)
      let tp = tfirst
      let j = 1
      while j lt cnt
        let tn = vecmin(te*rr + (1 - rr))
        let pj = (tn - tp)/tin
        let rj = floor(pj + 0.5)
        if abs(rj - nn) gt err
          let err = abs(rj - nn)
        end
        if abs(pj - rj) gt res
          let res = abs(pj - rj)
        end
        let rr = rr*(te gt tn)
        let tp = tn
        let j = j + 1
      end
    end
    let tper = nm*tin
    let tlow = tper - thigh
    echo "run: fin_mhz $&fv N $&nn spc $&spc points $&n1 rises $&cnt measured $&nm error $&err resid $&res high_s $&thigh low_s $&tlow"
    if k lt nchk
      if err gt cerr
        let cerr = err
      end
      if res gt cres
        let cres = res
      end
      if fv lt 900e6
        if thigh lt hmin
          let hmin = thigh
        end
        if tlow lt lmin
          let lmin = tlow
        end
        if nn eq 16
          let hi16 = thigh
          * power of both blocks over whole FB periods
          let iv = -i(vdiv)
          let ivl = iv[0,$&n2]
          let pdiv = vd*mean(ivl*dt*w)*length(w)/(tlast - tfirst)
          * delay: the CK pin edge that launched the last FB edge, through CK23
          let vc = v(ck23)
          let cl = vc[0,$&n2]
          let cr = vc[1,$&n1]
          let rc = (cl lt th) & (cr ge th) & (tl lt tlast)
          let tc = tl + (th - cl)*dt/(cr - cl + 1 - rc)
          let t23 = vecmax(tc*rc)
          let vk = v(ck)
          let kl = vk[0,$&n2]
          let kr = vk[1,$&n1]
          let rk = (kl lt th) & (kr ge th) & (tl lt t23)
          let tk = tl + (th - kl)*dt/(kr - kl + 1 - rk)
          let tck = vecmax(tk*rk)
          let dckfb = tlast - tck
          let d23 = t23 - tck
          echo "run: CK to CK23 $&d23 s, CK to FB $&dckfb s"
        end
      end
    else
      if err gt 0
        let sweepok = 0
      end
      if res gt 0.01
        let sweepok = 0
      end
      if nn eq 16
        if sweepok eq 1
          let fmax = fv
        end
      end
    end
  end
  let k = k + 1
end
let fmax_mhz = fmax/1e6
let div_mw = pdiv*1e3
let fb_high_ns = hi16*1e9
let fb_high_min_ns = hmin*1e9
let fb_low_min_ns = lmin*1e9
let ckfb_delay_ps = dckfb*1e12
echo "count_error = $&cerr"
echo "count_resid = $&cres"
echo "fmax_mhz = $&fmax_mhz"
echo "div_mw = $&div_mw"
echo "fb_high_ns = $&fb_high_ns"
echo "fb_high_min_ns = $&fb_high_min_ns"
echo "fb_low_min_ns = $&fb_low_min_ns"
echo "ckfb_delay_ps = $&ckfb_delay_ps"
.endc
.end
