"""Characterisation of the PLL's blocks at one corner, for the loop model (bench `model`), and the model's
parameter file.

Decks (each a plain ngspice deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one thread, run by pllbench.run):
- blocks_deck: operating points and an AC point, no transient.
    taps:   pll_bias + pll_lf with PRE = VLO, VMID, VHI; a current of -5, 0, +5 uA forced into VC: the tap
            voltage at 0 uA and the tap's source resistance through the preset gates, dV/dI at VC;
    filter: pll_lf free (PRE = 00), VCTRL held and VC driven, then VC held and VCTRL driven, at 100 kHz:
            R = 1/Re(I through the held side), C1 = Im(Y at VC)/w, C2 = Im(Y at VCTRL)/w;
    pumps:  pll_bias + pll_vi + pll_cp + pll_fcpump with VC and VCTRL held at the measured VMID: IS up and down
            (pll_fcpump into the held VC, its idle current subtracted), and the pump's static UP and DN currents at
            trim 0..7 (the trim gains: (Iup - Idn)(t) / (Iup - Idn)(4), idle subtracted).
- osc_deck: the oscillator path (pll_bias, pll_vi, pll_ring, pll_buf into 100 fF, pll_div23 as load) at each band
  and VCTRL point, in one .control loop: the frequency of the ring's tap PH (CLKOUT's) over the last 5 periods of a
  run, settled within 0.05% against the 5 before them (RV-15, pllbench.settled_point; drift_deck the same).
- the PFD and pump are read with the pump bench's own sweep (bench/pumpchar.py: sweep at VMID, icp_at at W's
  ends and VMID); icp_from_points and icp_against_v turn them into the model's pump_icp; the PFD's pulse limit
  with the pump bench's own deck (pulse_limit at VMID: pfd_limit, the mean of UP's and DN's widths).
- div_deck: pll_div23 + pll_swallow at N = 16 from an 800 MHz clock through two inverters: CK pin to FB delay,
  traced back through CK23 to the CK edge that launched it (launch_delay).

Every echoed figure is parsed strictly: a missing or unparsed value is an error (ModelCharError), never a default.
"""
import math
import re
from pathlib import Path

import numpy as np

import pllbench as pb
import settle

F_REF = 50e6
W_LO, W_HI = 0.35, 0.80           # tuning window W (docs/design.md)
N_BANDS = 16
TAP_I = 5e-6                      # current forced into VC to read a tap's source resistance
PIN_TOL = 10e-12                  # phase at the PFD's pins against the set phase (matched buffers)
AC_F = 100e3                      # frequency of the filter's admittance reads
PMOS_DIODE = "sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u"
REQUIRED_KEYS = ("corner", "vdd", "f_ref", "r_ohm", "c1_f", "c2_f", "taps", "tap_r", "osc_v", "osc_band",
                 "pump_v", "pump_icp", "pump_phase", "pump_charge", "trim_gain", "is_up", "is_dn", "pfd_reset",
                 "pfd_delay", "div_delay", "pfd_limit", "tune_pole", "tune_delay")


class ModelCharError(ValueError):
    """A characterisation figure that is missing, garbled or impossible."""


def echoed(log, key, width):
    """Rows 'key a b c ...' echoed by a deck, each of exactly `width` numbers; an unparsed row is an error."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            if len(words) != width + 1:
                raise ModelCharError(f"{key}: {len(words) - 1} values where {width} expected: {line!r}")
            try:
                row = tuple(float(w) for w in words[1:])
            except ValueError:
                raise ModelCharError(f"{key}: unparsed row {line!r}") from None
            if not all(math.isfinite(x) for x in row):
                raise ModelCharError(f"{key}: non-finite value in {line!r}")
            rows.append(row)
    return rows


def one(log, key, width):
    rows = echoed(log, key, width)
    if len(rows) != 1:
        raise ModelCharError(f"{key}: {len(rows)} rows, one expected")
    return rows[0]


def _bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


# ---- blocks deck ------------------------------------------------------------------------------------------------

def blocks_deck(e, part=None):
    """Taps, their resistance, R, C1, C2, IS and the trim currents (see the module's docstring). part "taps": the
    operating point, the taps' sweeps and the filter's AC point alone (what the other decks wait for: 6 of the 21
    CPU-seconds, slow); part "trims": the lock aid's and the trims' operating points alone, the rest; None: both.
    parse_blocks reads the two parts' logs joined as one."""
    if part not in (None, "taps", "trims"):
        raise ModelCharError(f"blocks deck part {part!r}: taps, trims or None")
    vdd = e["vdd"]
    lines = ["* model characterisation: taps, filter, lock-aid pump, pump trim currents", e["header"], e["netlist"],
             "vdd vdd 0 {vdd}"]
    # taps: one bias and one filter for each preset (01 VLO, 10 VMID, 11 VHI), current forced into VC
    for k, (p1, p0) in enumerate(((0, 1), (1, 0), (1, 1)), start=1):
        lines += [f"xb{k} ibvi{k} ibcp{k} vlo{k} vmid{k} vhi{k} vdd 0 pll_bias",
                  f"xdv{k} ibvi{k} ibvi{k} vdd vdd {PMOS_DIODE}",
                  f"xdc{k} ibcp{k} ibcp{k} vdd vdd {PMOS_DIODE}",
                  f"vp0_{k} pre0_{k} 0 {vdd * p0}", f"vp1_{k} pre1_{k} 0 {vdd * p1}",
                  f"xlf{k} vctrl{k} vc{k} vlo{k} vmid{k} vhi{k} pre0_{k} pre1_{k} pre{k} vdd 0 pll_lf",
                  f"cpre{k} pre{k} 0 5f",
                  f"it{k} 0 vc{k} dc 0"]
    # the filter, free: A drives VC (VCTRL held), B drives VCTRL (VC held); taps from bias 2
    lines += ["vq0 q0 0 0",
              "xlfa vctrla vca vlo2 vmid2 vhi2 q0 q0 prea vdd 0 pll_lf", "cprea prea 0 5f",
              "eva vas 0 vmid2 0 1", "vaa vca vas dc 0 ac 1", "ehca vhca 0 vmid2 0 1", "vha vctrla vhca 0",
              "xlfb vctrlb vcb vlo2 vmid2 vhi2 q0 q0 preb vdd 0 pll_lf", "cpreb preb 0 5f",
              "evb vbs 0 vmid2 0 1", "vab vctrlb vbs dc 0 ac 1", "ehcb vhcb 0 vmid2 0 1", "vhb vcb vhcb 0"]
    # pumps at VMID: VC and VCTRL held at bias 5's VMID through meters (i > 0: current the pump puts in)
    lines += ["xb5 ibvi5 ibcp5 vlo5 vmid5 vhi5 vdd 0 pll_bias",
              "xvi5 vctrl5 ibvi5 vbp5 vbn5 iref5 vdd 0 pll_vi",
              "cvbp5 vbp5 vdd 60f", "cvbn5 vbn5 0 60f",
              "xcp5 up5 upn5 dn5 dnn5 iref5 ibcp5 t0_5 t1_5 t2_5 vctrl5 vdd 0 pll_cp",
              "xfc5 fcup5 fcdn5 0 iref5 vc5 vdd 0 pll_fcpump",
              "eh5 hold5 0 vmid5 0 1", "vmcp vctrl5 hold5 0", "vmfc vc5 hold5 0",
              "vup5 up5 0 0", f"vupn5 upn5 0 {vdd}", "vdn5 dn5 0 0", f"vdnn5 dnn5 0 {vdd}",
              "vfu5 fcup5 0 0", "vfd5 fcdn5 0 0",
              "vt0 t0_5 0 0", "vt1 t1_5 0 0", f"vt2 t2_5 0 {vdd}"]
    taps = ["op",
           'echo "taps $&v(vlo2) $&v(vmid2) $&v(vhi2)"',
           'echo "tapv $&v(vc1) $&v(vc2) $&v(vc3)"',
           "let ifc0 = i(vmfc)", "let icp0 = i(vmcp)",
           'echo "idle $&ifc0 $&icp0"']
    for k in (1, 2, 3):
        taps += [f"dc it{k} -{TAP_I:.3g} {TAP_I:.3g} {TAP_I:.3g}",
                 f"let dv = v(vc{k})", "let d0 = dv[0]", "let d1 = dv[1]", "let d2 = dv[2]",
                 f'echo "tapdc {k} $&d0 $&d1 $&d2"']
    taps += [f"ac lin 1 {AC_F:.6g} {AC_F:.6g}",
             "let y1 = real(-i(vaa))", "let y2 = imag(-i(vaa))", "let y3 = real(i(vha))", "let y4 = imag(i(vha))",
             "let y5 = real(-i(vab))", "let y6 = imag(-i(vab))", "let y7 = real(i(vhb))", "let y8 = imag(i(vhb))",
             'echo "acy $&y1 $&y2 $&y3 $&y4 $&y5 $&y6 $&y7 $&y8"']
    trims = [f"alter vfu5 dc={vdd}", "op", 'echo "isup $&i(vmfc)"', "alter vfu5 dc=0",
             f"alter vfd5 dc={vdd}", "op", 'echo "isdn $&i(vmfc)"', "alter vfd5 dc=0"]
    for t in range(8):
        b = _bits(t, 3)
        trims += [f"alter vt{i} dc={vdd * b[i]}" for i in range(3)]
        # each op is a plot of its own: echo its current at once
        trims += [f"alter vup5 dc={vdd}", "alter vupn5 dc=0", "op", f'echo "trimup {t} $&i(vmcp)"',
                  "alter vup5 dc=0", f"alter vupn5 dc={vdd}",
                  f"alter vdn5 dc={vdd}", "alter vdnn5 dc=0", "op", f'echo "trimdn {t} $&i(vmcp)"',
                  "alter vdn5 dc=0", f"alter vdnn5 dc={vdd}"]
    ctl = [".control", "set num_threads=1"] + (taps if part != "trims" else []) + (trims if part != "taps" else [])
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"


def tap_resistance(v_minus, v_zero, v_plus, di=TAP_I):
    """Source resistance of a tap: the slope of VC against the current forced into it (-di, 0, +di)."""
    if not di > 0:
        raise ModelCharError(f"forced current must be positive, got {di}")
    r = (v_plus - v_minus) / (2 * di)
    if not r > 0:
        raise ModelCharError(f"tap resistance {r:.4g} Ohm is not positive (VC {v_minus}, {v_zero}, {v_plus} V)")
    # a tap that is not linear over +-di (a gate near its edge) is no source resistance
    r_lo, r_hi = (v_zero - v_minus) / di, (v_plus - v_zero) / di
    if abs(r_hi - r_lo) > 0.2 * r:
        raise ModelCharError(f"tap not linear over +-{di:.2g} A: {r_lo:.4g} and {r_hi:.4g} Ohm")
    return r


def filter_rc(acy, f=AC_F):
    """R, C1, C2 from the AC reads: acy = (Re, Im) of Y at VC (VCTRL held), of the current through the held
    VCTRL, of Y at VCTRL (VC held), of the current through the held VC (1 V drive).

    R = 1/Re(current through the held side), the mean of both reads (which must agree within 2%); C1 = Im(Y_VC)/w,
    C2 = Im(Y_VCTRL)/w."""
    if len(acy) != 8:
        raise ModelCharError(f"{len(acy)} AC values, 8 expected")
    ya_re, ya_im, ia_re, _, yb_re, yb_im, ib_re, _ = acy
    w = 2 * math.pi * f
    if not (ia_re > 0 and ib_re > 0):
        raise ModelCharError(f"current through R not positive: {ia_re}, {ib_re}")
    ra, rb = 1 / ia_re, 1 / ib_re
    if abs(ra - rb) > 0.02 * max(ra, rb):
        raise ModelCharError(f"R read from VC ({ra:.5g}) and from VCTRL ({rb:.5g}) disagree")
    c1, c2 = ya_im / w, yb_im / w
    if not (c1 > 0 and c2 > 0):
        raise ModelCharError(f"capacitance not positive: C1 {c1}, C2 {c2}")
    return 0.5 * (ra + rb), c1, c2


def trim_gains(rows):
    """Pump gain at trim 0..7 relative to trim 4 from rows (t, Iup, Idn), the metered currents into VCTRL
    (Iup > 0, Idn < 0, idle already subtracted): gain = (Iup - Idn)(t) / (Iup - Idn)(4)."""
    by = {}
    for t, iu, idn in rows:
        if t != int(t) or not 0 <= t <= 7 or int(t) in by:
            raise ModelCharError(f"trim row {t} unexpected or repeated")
        if not (iu > 0 and idn < 0):
            raise ModelCharError(f"trim {int(t)}: UP current {iu} or DN current {idn} of the wrong sign")
        by[int(t)] = iu - idn
    if sorted(by) != list(range(8)):
        raise ModelCharError(f"trims {sorted(by)}, 0..7 expected")
    g = [by[t] / by[4] for t in range(8)]
    if any(b <= a for a, b in zip(g, g[1:])):
        raise ModelCharError(f"trim gains not rising: {g}")
    return g


def parse_blocks(log):
    taps = one(log, "taps", 3)
    tapv = one(log, "tapv", 3)
    ifc0, icp0 = one(log, "idle", 2)
    rs = {}
    for k, vm, v0, vp in echoed(log, "tapdc", 4):
        rs[int(k)] = tap_resistance(vm, v0, vp)
    if sorted(rs) != [1, 2, 3]:
        raise ModelCharError(f"tap sweeps {sorted(rs)}, three expected")
    # the preset must land VC on its tap (no load but the filter): within 2 mV
    for name, a, b in zip(("VLO", "VMID", "VHI"), taps, tapv):
        if abs(a - b) > 2e-3:
            raise ModelCharError(f"{name}: VC {b:.4f} V under preset, tap {a:.4f} V")
    if not taps[0] < taps[1] < taps[2]:
        raise ModelCharError(f"taps not ascending: {taps}")
    r, c1, c2 = filter_rc(one(log, "acy", 8))
    is_up = one(log, "isup", 1)[0] - ifc0
    is_dn = -(one(log, "isdn", 1)[0] - ifc0)
    if not (is_up > 0 and is_dn > 0):
        raise ModelCharError(f"lock-aid currents of the wrong sign: up {is_up}, down {is_dn}")
    ups, dns = echoed(log, "trimup", 2), echoed(log, "trimdn", 2)
    if len(ups) != 8 or len(dns) != 8 or [r[0] for r in ups] != [r[0] for r in dns]:
        raise ModelCharError(f"trim rows: {len(ups)} UP and {len(dns)} DN, 8 each in the same order expected")
    trims = [(t, iu - icp0, idn - icp0) for (t, iu), (_, idn) in zip(ups, dns)]
    gains = trim_gains(trims)
    return {"taps": list(taps), "tap_r": max(rs.values()), "tap_rs": [rs[k] for k in (1, 2, 3)],
            "r_ohm": r, "c1_f": c1, "c2_f": c2, "is_up": is_up, "is_dn": is_dn, "trim_gain": gains,
            "icp_dc_trim4": 0.5 * (trims[4][1] - trims[4][2])}


# ---- oscillator deck ---------------------------------------------------------------------------------------------

def osc_path():
    """The oscillator path of osc_deck and drift_deck: band bits from the parameter `code` (at VDD), pll_bias,
    pll_vi at VCTRL = source vc, pll_ring on its own supply vddr, pll_buf into 100 fF, pll_div23 as its load, the
    pump's IREF_CP and IB_CP diodes as the V-to-I's and bias's loads, and the ring's start kick."""
    lines = []
    for i in range(4):
        lines += [f"vb{i} b{i}s 0 {{vdd*(floor(code/{2 ** i})%2)}}", f"rb{i} b{i}s b{i} 1k"]
    return lines + ["xbias ib_vi ib_cp vlo vmid vhi vdd 0 pll_bias",
                    "xvi vctrl ib_vi vbp vbn iref_cp vdd 0 pll_vi",
                    "xr vbp vbn b0 b1 b2 b3 ph vddr 0 pll_ring",
                    "xbuf ph clkout ckd vddr 0 pll_buf",
                    "xdiv ckd mc ck23 vdd 0 pll_div23", "vmc mc 0 0",
                    "cl clkout 0 100f",
                    f"xlcp ib_cp ib_cp vdd vdd {PMOS_DIODE}",
                    "xlir iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
                    ".ic v(xr.n1)=0 v(xr.n2)=1.1 v(ph)=0"]


# The table's decks start the ring from one node held low, as pllbench.char_deck does (RING_KICK), and read each
# point's frequency from a settled window (RV-15, pllbench.settled_point: the last 2 x 5 periods of PH's rises, the
# last 5 within settle.BOUND_PCT of the 5 before them, else run again twice as long, else the point fails). osc_path's
# own start also holds N2 at 1.1 V, above the rail: the operating point then lifts VR to 0.92 V (0.73 V running;
# slow, band 0, 0.35 V), and VR's fall through XMS's Cgd leaves VBP 2.5 mV low, recovering with a 5 ns time
# constant; from it 5-period windows passed 0.05% only from 20-25 ns at slow (band 0, 0.25-1.14 V). From N1 alone
# they pass from 6-8 ns in band 0 (0.025% from 9-12 ns) and from the third period in band 15 (0.025% from the
# fourth; slow and fast, hand decks of 2026-12-24): a point runs max(OSC_SETTLE, OSC_START periods) and then the two
# windows and a period (the last edge may fall up to a period before the run's end).
OSC_SETTLE = 14e-9
OSC_START = 4
OSC_KICK = ".ic v(xr.n1)=0"
OSC_STEPS = 60                    # time steps a period (the step is per/60 of the period expected)


def table_path():
    """osc_path with its start replaced by OSC_KICK (the table's and the drift decks' start, see above)."""
    path = osc_path()
    body = [ln for ln in path if not ln.startswith(".ic")]
    if len(body) != len(path) - 1:
        raise ModelCharError("osc_path changed: the table's start must be rewritten for it")
    return body + [OSC_KICK]


def _osc_point(echo):
    """Control lines for one point of the table's decks, its code, VCTRL and VDD already set: a run of
    max(OSC_SETTLE, OSC_START periods) and 11 periods of `per` (the period expected, at least), read by
    pllbench.settled_point; then per = the period read."""
    n = 2 * settle.WIDTH
    return ["reset", f"let tstep = per/{OSC_STEPS}",
            f"let tstop = {n + 1}*per + {OSC_SETTLE:.3g}", f"if {OSC_START}*per gt {OSC_SETTLE:.3g}",
            f"  let tstop = {n + 1 + OSC_START}*per", "end",
            *pb.settled_point("tran $&tstep $&tstop", echo, "tstep"),
            f"if nr ge {n + 1}", f"  let per = (sr{n} - sr{settle.WIDTH})/{settle.WIDTH}", "end"]


def osc_deck(e, bands, vs, per0, band_ratio=1.4):
    """PH's frequency (the ring's tap, which CLKOUT follows) of each band at each VCTRL point (ascending), one
    transient a point (_osc_point); per0 is an estimate of the first point's period. Each band's first point runs
    band_ratio x slower than the last band's first (slowest) point, the first band's band_ratio x per0 (an estimate
    short of the period costs a rerun: model.py's 1.15^k ns read 1.52 ns for slow band 3's 2.11 ns at 0.25 V);
    then each point (faster) from the last measured period. Echoes 'osc b v runs nr spc r0 p1 .. p10'
    (pllbench.settled_point)."""
    if list(vs) != sorted(vs):
        raise ModelCharError("osc points must be ascending")
    lines = ["* model characterisation: oscillator path, the ring's frequency against band and VCTRL",
             e["header"], e["netlist"], f".param code={bands[0]} vc={vs[0]}",
             "vdd vdd 0 {vdd}", "vddr vddr 0 {vdd}", "vc vctrl 0 {vc}"]
    lines += table_path() + [".control", "set num_threads=1", "option method=trap",
                             "* vectors that outlive the runs live in the const plot, so they are made first",
                             f"let pfirst = {per0:.4g}", "let per = 0", "let tstep = 0",
                             "let tstop = 0"]
    ctl = []
    for b in bands:
        ctl.append(f"let per = {band_ratio}*pfirst")
        for j, v in enumerate(vs):
            ctl += [f"alterparam code = {b}", f"alterparam vc = {v:.5f}", *_osc_point(f"osc {b} {v:.5f}")]
            if j == 0:
                ctl.append("let pfirst = per")
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"


def _reading(nums, what, steps=40):
    """pllbench.settled_reading of a row's numbers, with at least `steps` time steps a period; every failure a
    ModelCharError naming the point."""
    try:
        r = pb.settled_reading(nums)
    except ValueError as exc:
        raise ModelCharError(f"{what}: {exc}") from None
    if r["spc"] < steps:
        raise ModelCharError(f"{what}: {r['spc']:.1f} steps a cycle, {steps} needed")
    return r


def parse_osc(log, bands, vs, settle_out=None):
    """{band: [f at each v]} from the 'osc b v runs nr spc r0 p1 .. p10' rows; every point must be there once,
    settled (pllbench.settled_reading) with at least 40 steps a cycle, and each band's frequency must rise with
    VCTRL up to the clamp. settle_out: a list to which each point's settle figure (%) is appended."""
    rows = echoed(log, "osc", 2 + 4 + 2 * settle.WIDTH)
    table = {}
    for b, v, *nums in rows:
        key = (int(b), round(v, 5))
        if key in table:
            raise ModelCharError(f"osc point {key} repeated")
        table[key] = _reading(nums, f"osc point band {key[0]}, {key[1]} V")
    out = {}
    for b in bands:
        fs = []
        for v in vs:
            key = (b, round(v, 5))
            if key not in table:
                raise ModelCharError(f"osc point band {b}, {v} V missing")
            fs.append(table[key]["f"])
            if settle_out is not None:
                settle_out.append(table[key]["settle_pct"])
        if any(f1 < f0 * 0.999 for f0, f1 in zip(fs, fs[1:])):
            raise ModelCharError(f"band {b}: frequency falls with VCTRL: {fs}")
        out[b] = fs
    return out


# ---- drift of the oscillator over temperature and supply (drift_margin_pct) -------------------------------------

DRIFT_TEMPS = (-40, 125)               # the specification's temperature ends
DRIFT_VDDS = (1.14, 1.26)              # and its supply ends


def drift_deck(e, band, vs, temp, per0=1.25e-9):
    """The oscillator path of osc_deck at one band, at each VCTRL in vs and each supply end, at temperature `temp`
    (the header's .temp line replaced: the corner's process, R and C models stay): PH's frequency as in osc_deck,
    echoed as 'drift temp vdd v runs nr spc r0 p1 .. p10'."""
    header, n = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp}", e["header"], flags=re.M)
    if n != 1:
        raise ModelCharError(f"the header has {n} .temp lines, one expected")
    lines = [f"* oscillator drift: band {band} at {temp} C, VDD {DRIFT_VDDS}", header, e["netlist"],
             f".param code={band} vc={vs[0]}", "vdd vdd 0 {vdd}", "vddr vddr 0 {vdd}", "vc vctrl 0 {vc}"]
    lines += table_path() + [".control", "set num_threads=1", "option method=trap",
                             "* vectors that outlive the runs live in the const plot, so they are made first",
                             f"let per = {per0:.4g}", "let tstep = 0", "let tstop = 0"]
    for vdd in DRIFT_VDDS:
        for v in vs:
            lines += [f"alterparam vdd = {vdd}", f"alterparam vc = {v:.5f}",
                      *_osc_point(f"drift {temp} {vdd} {v:.5f}")]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def parse_drift(log, temp, vs, settle_out=None):
    """{(temp, vdd): [f at each v in vs]} from a drift deck's rows; every point once, settled, 40 steps a cycle or
    more. settle_out as parse_osc's."""
    rows = echoed(log, "drift", 3 + 4 + 2 * settle.WIDTH)
    out = {}
    for t, vdd, v, *nums in rows:
        if round(t) != temp:
            raise ModelCharError(f"drift row at {t} C in the {temp} C deck")
        r = _reading(nums, f"drift point {t:g} C, {vdd} V, {v} V")
        out.setdefault((temp, round(vdd, 3)), {})[round(v, 5)] = r
    table = {}
    for vdd in DRIFT_VDDS:
        pts = out.get((temp, round(vdd, 3)), {})
        if sorted(pts) != sorted(round(v, 5) for v in vs) or len(rows) != len(DRIFT_VDDS) * len(vs):
            raise ModelCharError(f"drift at {temp} C, {vdd} V: points {sorted(pts)} for {list(vs)}")
        table[(temp, vdd)] = [pts[round(v, 5)]["f"] for v in vs]
        if settle_out is not None:
            settle_out += [pts[round(v, 5)]["settle_pct"] for v in vs]
    return table


def logic_band(freq, vlo, vmid, target):
    """The band the logic picks for `target` (pll_seq): a binary search at VMID, MSB first, that keeps a bit while
    the trial band still runs at least at the target, then the next slower band if that one runs above the target
    at VLO (the calibration's count at VLO). freq(band, v) gives a band's frequency at VCTRL = v."""
    band = 0
    for bit in (3, 2, 1, 0):
        if freq(band | (1 << bit), vmid) >= target:
            band |= 1 << bit
    if band < 15 and freq(band, vlo) > target:
        band += 1
    return band


def drift_margin(params, ratios, n, distinct=False):
    """Fine range left (% of frequency) after calibrating at one end A and running at another B, worst over every
    pair of the four ends (with distinct, only pairs of two different ends: the ramp's): (margin, A, B, band), or
    None when there is no such pair. ratios[end] = f_end(v) / f_corner(v) at v = W_LO, VMID, W_HI of the
    band measured (linear between, flat outside), applied to every band. At A the logic picks its band from the
    scaled table (search at VMID, the next slower band if it runs above the target at VLO); at B that band must
    still reach the target inside W: margin = min(f_B(W_HI)/target - 1, 1 - f_B(W_LO)/target), negative when the
    target lies outside the band's W at B."""
    vs = np.asarray(params["osc_v"], dtype=float)
    vlo, vmid = params["taps"][0], params["taps"][1]
    pts = [W_LO, vmid, W_HI]
    target = n * params["f_ref"]

    def f_at(end, band, v):
        r = np.interp(v, pts, ratios[end])
        return float(np.interp(v, vs, params["osc_band"][band])) * float(r)

    worst = None
    for a in ratios:
        band = logic_band(lambda bd, v: f_at(a, bd, v), vlo, vmid, target)
        for b in ratios:
            if distinct and b == a:
                continue
            m = 100 * min(f_at(b, band, W_HI) / target - 1, 1 - f_at(b, band, W_LO) / target)
            if worst is None or m < worst[0]:
                worst = (m, a, b, band)
    return worst


# The ramp of RV-9 (pllmodel's mode ramp): the loop calibrated by a cold start on the table moved to end A, then the
# table moved along the measured drift to end B over RAMP_S of model time (a die warms over milliseconds or more;
# 150 us is over 200 loop time constants at a 1-2 MHz bandwidth), and held there, with no search.
RAMP_S = 150e-6
RAMP_KEYS = ("ramp_band", "ramp_trim", "ramp_vctrl_min_v", "ramp_vctrl_max_v", "ramp_lock_kept", "ramp_in_w",
             "ramp_held")


def ramp_args(n, vs, ratio_a, ratio_b, t_ramp=RAMP_S):
    """pllmodel's arguments for the ramp at N = n: vs = (W_LO, VMID, W_HI), the drift points, and each end's ratios
    to the corner's table there."""
    if not (len(vs) == len(ratio_a) == len(ratio_b) == 3):
        raise ModelCharError("the ramp needs three points and three ratios at each end")
    if not 10 <= n <= 16 or not t_ramp > 0:
        raise ModelCharError(f"ramp at N = {n} over {t_ramp} s")
    return ["ramp", str(n), f"{t_ramp:.6g}", *(_num(x) for x in (*vs, *ratio_a, *ratio_b))]


def parse_ramp(text):
    """The figures of one pllmodel ramp (model_figures, strict): every RAMP_KEYS once, the flags 0 or 1, band 0..15
    and trim 0..7 whole; held = lock kept and inside W; when held, bw_mhz, pm_deg and ramp_vctrl_v once each (the
    far end's linear analysis), and when not held no bw_mhz or pm_deg figure (the model prints them as comments).
    Returns {name: value}."""
    figs = model_figures(text)
    names = [k for k, _ in figs]
    out = dict(figs)
    for k in RAMP_KEYS:
        if names.count(k) != 1:
            raise ModelCharError(f"ramp: {k} printed {names.count(k)} times, once expected")
    for k in ("ramp_lock_kept", "ramp_in_w", "ramp_held"):
        if out[k] not in (0, 1):
            raise ModelCharError(f"ramp: {k} = {out[k]}, 0 or 1 expected")
    if out["ramp_band"] not in range(N_BANDS) or out["ramp_trim"] not in range(8):
        raise ModelCharError(f"ramp: band {out['ramp_band']}, trim {out['ramp_trim']}")
    if out["ramp_held"] and not (out["ramp_lock_kept"] and out["ramp_in_w"]):
        raise ModelCharError("ramp: held, but lock not kept or VCTRL outside W")
    far = ("bw_mhz", "pm_deg", "ramp_vctrl_v") if out["ramp_held"] else ("bw_mhz", "pm_deg")
    for k in far:
        want = 1 if out["ramp_held"] else 0
        if names.count(k) != want:
            raise ModelCharError(f"ramp: {k} printed {names.count(k)} times, {want} expected (held {out['ramp_held']:g})")
    return out


# ---- the pump's gain against VCTRL -------------------------------------------------------------------------------

def slope(x, y):
    """Least-squares slope of y against x (at least two distinct x)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or np.ptp(x) == 0:
        raise ModelCharError("a slope needs two or more distinct points")
    xm = x - x.mean()
    return float(np.dot(xm, y - y.mean()) / np.dot(xm, xm))


def icp_from_points(points, span):
    """Pump gain (A = C/s): the slope of charge against phase over the points with |phase| <= span (at least two,
    on both sides of zero; phases as set at the sources, whose matched buffers keep the pins' phase within PIN_TOL). Positive: UP longer (REF
    leading) puts charge in."""
    sel = [(p, q) for p, q in points if abs(p) <= span + PIN_TOL]
    if not (any(p < 0 for p, _ in sel) and any(p > 0 for p, _ in sel)):
        raise ModelCharError(f"no points on both sides of zero within +-{span:.3g} s")
    g = slope([p for p, _ in sel], [q for _, q in sel])
    if not g > 0:
        raise ModelCharError(f"pump gain {g:.4g} A is not positive")
    return g


def icp_against_v(icp_mid, held, vs, v_mid):
    """The pump's gain (A = C/s) at each VCTRL in vs: the slope at v_mid (from the charge-against-phase sweep there)
    scaled by the held currents, icp_mid (Iup + Idn)(v) / (Iup + Idn)(v_mid). held maps each VCTRL (v_mid among
    them) to (Iup, Idn) held on (pumpchar.icp_at); every current must be positive."""
    if not icp_mid > 0:
        raise ModelCharError(f"pump gain {icp_mid!r} A at VMID is not positive")
    keys = {round(v, 5): iu_id for v, iu_id in held.items()}
    out = []
    for v in list(vs) + [v_mid]:
        pair = keys.get(round(v, 5))
        if pair is None:
            raise ModelCharError(f"no held currents at {v} V")
        if not (pair[0] > 0 and pair[1] > 0):
            raise ModelCharError(f"held currents {pair} at {v} V must be positive")
    ref = sum(keys[round(v_mid, 5)])
    return [icp_mid * sum(keys[round(v, 5)]) / ref for v in vs]


# ---- divider deck ------------------------------------------------------------------------------------------------

def div_deck(e, f_in=800e6, n=16):
    vdd = e["vdd"]
    nd = _bits(n, 5)
    tin = 1 / f_in
    lines = ["* model characterisation: divider delay, CK pin to FB at N = 16", e["header"], e["netlist"],
             "vdiv vdiv 0 {vdd}", "vbench vbench 0 {vdd}",
             f"vck ckin 0 pulse(0 {vdd} 0.3n 40p 40p {tin / 2 - 40e-12:.5g} {tin:.5g})",
             "xpd1 ckm ckin vbench vbench sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u",
             "xnd1 ckm ckin 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u",
             "xpd2 ck ckm vbench vbench sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u",
             "xnd2 ck ckm 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u"]
    for i in range(5):
        lines += [f"vn{i} s{i} 0 {vdd * nd[i]}", f"rn{i} s{i} nd{i} 1k"]
    t_stop = 4 * n * tin + 0.6e-9
    lines += ["xpre ck mc ck23 vdiv 0 pll_div23",
              "xsw ck23 nd0 nd1 nd2 nd3 nd4 fb mc vdiv 0 pll_swallow",
              "cfb fb 0 10f",
              ".control", "set num_threads=1",
              f"tran {tin / 40:.4g} {t_stop:.4g} 0 {tin / 40:.4g} uic",
              "wrdata div.txt v(ck) v(ck23) v(fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def launch_delay(ck_edges, ck23_edges, fb_edges, n, f_in):
    """CK-to-FB delay: the last FB edge, the last CK23 edge before it, the last CK edge before that one.

    The FB edges must come every n CK periods (within 1%), so the counter counts what it was set to."""
    ck, c23, fb = (np.asarray(a, dtype=float) for a in (ck_edges, ck23_edges, fb_edges))
    if fb.size < 3:
        raise ModelCharError(f"{fb.size} FB edges, 3 needed")
    per = np.diff(fb[-3:])
    if np.any(np.abs(per * f_in / n - 1) > 0.01):
        raise ModelCharError(f"FB periods {per} are not {n} input periods")
    t_fb = fb[-1]
    c = c23[c23 < t_fb]
    if c.size == 0:
        raise ModelCharError("no CK23 edge before the last FB edge")
    k = ck[ck < c[-1]]
    if k.size == 0:
        raise ModelCharError("no CK edge before the CK23 edge")
    d = t_fb - k[-1]
    if not 0 < d < 2 * n / f_in:
        raise ModelCharError(f"divider delay {d} s out of range")
    return float(d)


# ---- parameter file ----------------------------------------------------------------------------------------------

def _num(x):
    if not (isinstance(x, (int, float, np.floating, np.integer)) and math.isfinite(x)):
        raise ModelCharError(f"not a finite number: {x!r}")
    return f"{float(x):.9g}"


def write_params(path, p, partial=False):
    """Write the model's parameter file (the lead's contract, read by build/model/pllmodel) from dict p. With
    partial, osc_band may hold some of the bands only (the loop bench's table) and the file says osc_partial 1: the
    model stops on a band left out."""
    lines = ["# PLL model parameters, characterised at one corner by bench/model.py (transistors: the drawn pump and ring extracted, the other blocks schematics)"]
    vs = list(p["osc_v"])
    if len(vs) < 3 or vs != sorted(vs) or len(set(vs)) != len(vs):
        raise ModelCharError(f"osc_v must be ascending, 3 or more points: {vs}")
    if partial:
        if not p["osc_band"] or not set(p["osc_band"]) <= set(range(N_BANDS)):
            raise ModelCharError(f"osc_band must hold some of bands 0..15: {sorted(p['osc_band'])}")
    elif sorted(p["osc_band"]) != list(range(N_BANDS)):
        raise ModelCharError("osc_band must hold bands 0..15")
    for k in ("pump_v", "pump_phase"):
        if list(p[k]) != sorted(p[k]):
            raise ModelCharError(f"{k} must be ascending")
    if len(p["pump_v"]) != len(p["pump_icp"]) or len(p["pump_phase"]) != len(p["pump_charge"]):
        raise ModelCharError("pump tables of unequal lengths")
    if len(p["trim_gain"]) != 8 or len(p["taps"]) != 3:
        raise ModelCharError("trim_gain needs 8 values and taps 3")
    if not re.fullmatch(r"[A-Za-z0-9_]+", str(p["corner"])):
        raise ModelCharError(f"corner {p['corner']!r} is not a word")
    lines.append(f"corner {p['corner']}")
    for k in ("vdd", "f_ref", "r_ohm", "c1_f", "c2_f"):
        lines.append(f"{k} {_num(p[k])}")
    lines.append("taps " + " ".join(_num(x) for x in p["taps"]))
    lines.append(f"tap_r {_num(p['tap_r'])}")
    lines.append("osc_v " + " ".join(_num(x) for x in vs))
    if partial:
        lines.append("osc_partial 1")
    for b in sorted(p["osc_band"]):
        fs = p["osc_band"][b]
        if len(fs) != len(vs):
            raise ModelCharError(f"band {b}: {len(fs)} frequencies for {len(vs)} points")
        lines.append(f"osc_band {b} " + " ".join(_num(x) for x in fs))
    for k in ("pump_v", "pump_icp", "pump_phase", "pump_charge", "trim_gain"):
        lines.append(f"{k} " + " ".join(_num(x) for x in p[k]))
    for k in ("is_up", "is_dn", "pfd_reset", "pfd_delay", "div_delay", "pfd_limit", "tune_pole", "tune_delay"):
        lines.append(f"{k} {_num(p[k])}")
    if not (p["tune_pole"] >= 0 and p["tune_delay"] >= 0):
        raise ModelCharError("tune_pole and tune_delay must not be negative")
    if not (p["pfd_limit"] > 0 and p["pfd_limit"] * p["f_ref"] < 1):
        raise ModelCharError(f"pfd_limit {p['pfd_limit']!r} s must be positive and under a REF period")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(text):
    """Read a parameter file as the contract states (the model's reader does the same): '#' starts a comment;
    a key, then numbers; every key required once; an unknown, repeated or missing key or an unparsed number is
    an error. Returns a dict (osc_band as {band: [f...]})."""
    out = {}
    bands = {}
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, *rest = line.split()
        if key == "osc_partial":
            if rest not in (["0"], ["1"]) or "osc_partial" in out:
                raise ModelCharError(f"line {lineno}: osc_partial takes 0 or 1, once")
            out["osc_partial"] = rest[0] == "1"
            continue
        if key not in REQUIRED_KEYS:
            raise ModelCharError(f"line {lineno}: unknown key {key!r}")
        if key == "corner":
            if len(rest) != 1 or "corner" in out:
                raise ModelCharError(f"line {lineno}: corner needs one word, once")
            out["corner"] = rest[0]
            continue
        try:
            nums = [float(w) for w in rest]
        except ValueError:
            raise ModelCharError(f"line {lineno}: unparsed number in {raw!r}") from None
        if not nums or not all(math.isfinite(x) for x in nums):
            raise ModelCharError(f"line {lineno}: no value or a non-finite one in {raw!r}")
        if key == "osc_band":
            b = nums[0]
            if b != int(b) or not 0 <= b < N_BANDS or int(b) in bands:
                raise ModelCharError(f"line {lineno}: band {b} out of range or repeated")
            bands[int(b)] = nums[1:]
            continue
        if key in out:
            raise ModelCharError(f"line {lineno}: key {key} repeated")
        out[key] = nums
    if bands:
        out["osc_band"] = bands
    missing = [k for k in REQUIRED_KEYS if k not in out]
    if missing:
        raise ModelCharError(f"missing keys: {missing}")
    if not out.get("osc_partial") and sorted(bands) != list(range(N_BANDS)):
        raise ModelCharError(f"bands {sorted(bands)}, 0..15 needed")
    scalars = ("vdd", "f_ref", "r_ohm", "c1_f", "c2_f", "tap_r", "is_up", "is_dn", "pfd_reset", "pfd_delay",
               "div_delay", "pfd_limit", "tune_pole", "tune_delay")
    for k in scalars:
        if len(out[k]) != 1:
            raise ModelCharError(f"{k} needs one value, got {len(out[k])}")
        out[k] = out[k][0]
    m = len(out["osc_v"])
    if m < 3 or out["osc_v"] != sorted(out["osc_v"]):
        raise ModelCharError("osc_v must be ascending, 3 or more points")
    if any(len(fs) != m for fs in bands.values()):
        raise ModelCharError("an osc_band line's length differs from osc_v's")
    if len(out["taps"]) != 3 or len(out["trim_gain"]) != 8:
        raise ModelCharError("taps needs 3 values and trim_gain 8")
    if len(out["pump_v"]) != len(out["pump_icp"]) or len(out["pump_phase"]) != len(out["pump_charge"]):
        raise ModelCharError("pump tables of unequal lengths")
    if out["tune_pole"] < 0 or out["tune_delay"] < 0:
        raise ModelCharError("tune_pole and tune_delay must not be negative")
    if not (out["pfd_limit"] > 0 and out["pfd_limit"] * out["f_ref"] < 1):
        raise ModelCharError(f"pfd_limit {out['pfd_limit']!r} s must be positive and under a REF period")
    return out


# ---- the model's output ------------------------------------------------------------------------------------------

_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def model_figures(text):
    """Figures 'name = number' printed by pllmodel, in order, as (name, value); comment lines ('#') and blank
    lines skipped; any other line, or a value that is not a finite number, is an error."""
    figs = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = _FIG.match(s)
        if not m:
            raise ModelCharError(f"pllmodel: unparsed line {line!r}")
        try:
            v = float(m.group(2))
        except ValueError:
            raise ModelCharError(f"pllmodel: unparsed value in {line!r}") from None
        if not math.isfinite(v):
            raise ModelCharError(f"pllmodel: non-finite value in {line!r}")
        figs.append((m.group(1), v))
    return figs


# ---- the tuning path: VCTRL to the ring's frequency (RV-8) -------------------------------------------------------
#
# The oscillator does not follow VCTRL at once: OTA A and the mirrors of pll_vi drive VBP, a diode (XMPD) loaded by
# about 17 pF of gate (XMPD, the ring's source XMS, XMCP), and XMS feeds the ring's rail VR (2 pF, XCVR), which
# settles where the running ring draws XMS's current. The path is measured at the N = 16 lock point in one deck
# (tune_deck), two ways that check each other:
#   step: two copies of the oscillator path of osc_deck (osc_path) at the lock band in one transient, one held at
#         the lock point - TUNE_DV/2, the other stepped to + TUNE_DV/2; from CLKOUT's rising edges of both, the
#         path's low-frequency group delay tau_g, the time by which the stepped ring's phase falls behind an
#         oscillator that jumped at once to its new frequency (tuning_lag). The held copy takes out a slow drift
#         that both share (the path settling from its operating point), which read on one copy alone grew the lag
#         by 0.6 ns for every 40 ns of window (slow, 2026-12-23). It holds every lag of the path: the V-to-I, VBP,
#         VBN and the rail, at their running points.
#   .ac:  pll_bias and pll_vi with XMS (a copy, as bench/rj.py's control deck) into VR held at the ring's running
#         mean (read in the step run, whole periods): the V-to-I's transfer H_vi(f) to the ring's current (the
#         OTA, the mirrors and VBP's gate load), 100 kHz .. 100 MHz. The rail, held here, is a pole of its own:
#         C_rail dVR/dt = I_MS - I_ring(VR), g_rail = g_ring + g_ds(XMS); its time constant is what the step's
#         tau_g holds beyond H_vi's own group delay (tau_rail = tau_g - tau_vi), and g_ring is read as the slope of
#         XMS's current between the two running points (the ring draws XMS's current at its running VR), so that
#         C_rail = g_rail tau_rail is held against its hand figure (tune_rail_pf: XCVR's 2 pF, XMS's drain and the
#         ring's nodes that follow VR, about 2.55 pF; slow, band 1, 0.548 V: 3.45 pF measured, 2026-12-23).
# The path P(s) = H_vi(s)/H_vi(0) / (1 + s tau_rail) goes into the loop as a fitted pole and delay,
# e^(-s tau_d)/(1 + s tau_p), fitted to P's phase up to TUNE_FIT_F (fit_pole_delay); the bench checks the fit
# against P's phase at the loop's crossover. The event model and the settling run's behavioural oscillator follow
# VCTRL through one pole of tau_p + tau_d (the same phase within 0.01 deg at 1.8 MHz for tau_p + tau_d <= 10 ns).
# Measured at N = 16's lock point only (about 35 s of one ngspice run beside the pump's sweep): the other N lock in
# other bands and at other VCTRL, where VBP's pole moves with the ring's current (gm of XMPD ~ I).
TUNE_DV = 20e-3                   # VCTRL step, across the lock point (+-10 mV): about 2% in frequency
TUNE_RAMP = 50e-12                # its edge; the step counts from the ramp's middle
TUNE_SETTLE = 15e-9               # the rail settles within about 10 ns (OSC_SETTLE); edges read from here...
TUNE_STEP = 45e-9                 # ... to the step (24 periods at 800 MHz)
TUNE_TAIL = 60e-9                 # after the step, the lag is read on edges from here (several tau_g: < 1e-3 left)
TUNE_STOP = 140e-9                # ... to the run's end (64 periods; tau_g within 0.02 ns for tails of 30..150 ns
                                  # at slow, band 1, 0.548 V, 2026-12-23; at fast, band 2, 0.544 V, it reads 6.51 to
                                  # 6.91 ns over windows from 75-135 ns on to 110-200 ns, this one the highest: no
                                  # run ending at 110 or 120 ns holds it within 1%, 2026-12-25)
TUNE_DGDS = 5e-3                  # VR moved by this to read XMS's output conductance
TUNE_AC = (1e5, 1e8, 10)          # .ac from, to, points a decade
TUNE_FIT_F = 4e6                  # the fit's top frequency, twice the loop's crossover and more: above it the
                                  # V-to-I's peaking (|H| +7% near 16 MHz at slow) bends the phase a pole and
                                  # delay cannot follow (fitted to 10 MHz: 0.4 deg off at 1.8 MHz, slow)


def tune_deck(e, band, v, ms, per0):
    """The tuning path at band and VCTRL v (see the section's comment); ms: the ring's source XMS's instance text
    (its sizes, as bench/rj.py's subckt_device reads it from the netlist). Two copies of osc_path in one transient
    (the same time steps): xa held at v - TUNE_DV/2, xs stepped from there to v + TUNE_DV/2 at TUNE_STEP. Echoes
    'tunevr VRa VRs' (the rails' running means over whole periods late after the step), 'tuneop VCTRL VR I' rows
    and 'tuneac f Re Im' rows; writes tune_step.txt (CLKOUT of xa, then of xs)."""
    vdd = e["vdd"]
    v0, v1 = v - TUNE_DV / 2, v + TUNE_DV / 2
    ts = TUNE_STEP - TUNE_RAMP / 2
    h = vdd / 2
    k_post = int(0.97 * (TUNE_STOP - TUNE_STEP - TUNE_TAIL) / per0) - 1    # whole periods inside the late window
    if k_post < 8:
        raise ModelCharError(f"period {per0:.4g} s too long for the tuning deck's window")
    path = osc_path()
    ics = [ln for ln in path if ln.startswith(".ic")]
    body = [ln for ln in path if not ln.startswith(".ic")]    # each copy its own band sources: shared band
    if len(ics) != 1 or len(body) != len(path) - 1:             # lines would couple the two rings (pulling)
        raise ModelCharError("osc_path changed: the tuning deck must be rewritten for it")
    ic = " ".join(re.sub(r"v\((\S+?)\)", rf"v(x{c}.\1)", ics[0][4:]) for c in "as")
    lines = [f"* tuning path: band {band}, VCTRL {v0:.5f} V (xa) and {v0:.5f} -> {v1:.5f} V at "
             f"{TUNE_STEP * 1e9:.0f} ns (xs); the V-to-I into a held rail (.ac)", e["header"], e["netlist"],
             f".param code={band}", "vdd vdd 0 {vdd}", "vddr vddr 0 {vdd}"]
    lines += [".subckt tunepath vctrl clkout vdd vddr"] + body + [".ends tunepath",
              "xa vca_t clka vdd vddr tunepath", "xs vcs_t clks vdd vddr tunepath",
              f"vta vca_t 0 dc {v0:.6f}",
              f"vts vcs_t 0 pwl(0 {v0:.6f} {ts:.6g} {v0:.6f} {ts + TUNE_RAMP:.6g} {v1:.6f})", f".ic {ic}"]
    lines += ["* the V-to-I with a copy of the ring's source into VR held (the .ac)",
              f"vca vca 0 dc {v:.6f} ac 1",
              "xbias2 ib_vi2 ib_cp2 vlo2 vmid2 vhi2 vdd 0 pll_bias",
              "xvi2 vca ib_vi2 vbp2 vbn2 iref_cp2 vdd 0 pll_vi",
              f"xlcp2 ib_cp2 ib_cp2 vdd vdd {PMOS_DIODE}",
              "xlir2 iref_cp2 iref_cp2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
              f"xms2 vrm vbp2 vdd vdd {ms}", "vmr vrm vrh 0", "vrh vrh 0 dc 0.75"]
    t_late = TUNE_STEP + TUNE_TAIL
    ctl = [".control", "set num_threads=1", "option method=trap",
           f"tran {per0 / 60:.4g} {TUNE_STOP:.4g}",
           "wrdata tune_step.txt v(clka) v(clks)"]
    for c in "as":
        ctl += [f"meas tran t{c}1 when v(clk{c})={h:.4f} rise=1 from={t_late:.4g}",
                f"meas tran t{c}2 when v(clk{c})={h:.4f} rise={k_post + 1} from={t_late:.4g}",
                f"meas tran vr{c} avg v(x{c}.xr.vr) from=t{c}1 to=t{c}2"]
    ctl += ['echo "tunevr $&vra $&vrs"',
            # the reads as strings: each op below is a plot of its own, where the tran's vectors are not seen
            f"let vrg = vra + {TUNE_DGDS:.4g}", "let vrm = (vra + vrs)/2",
            'set sa = "$&vra"', 'set ss = "$&vrs"', 'set sg = "$&vrg"', 'set sm = "$&vrm"',
            f"alter vca dc = {v0:.6f}", "alter vrh dc = $sa", "op", f'echo "tuneop {v0:.6f} $sa $&i(vmr)"',
            f"alter vca dc = {v1:.6f}", "alter vrh dc = $ss", "op", f'echo "tuneop {v1:.6f} $ss $&i(vmr)"',
            f"alter vca dc = {v0:.6f}", "alter vrh dc = $sg", "op", f'echo "tuneop {v0:.6f} $sg $&i(vmr)"',
            f"alter vca dc = {v:.6f}", "alter vrh dc = $sm",
            f"ac dec {TUNE_AC[2]} {TUNE_AC[0]:.4g} {TUNE_AC[1]:.4g}",
            "let hr = real(i(vmr))", "let hi = imag(i(vmr))", "let fr = real(frequency)",
            "let k = 0", "while k < length(fr)", "let fk = fr[k]", "let ak = hr[k]", "let bk = hi[k]",
            'echo "tuneac $&fk $&ak $&bk"', "let k = k + 1", "end",
            ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def tuning_lag(ref, step, t_step, t_settle=TUNE_SETTLE, t_tail=TUNE_TAIL):
    """(tau_g, f0, f1) from CLKOUT's rising edges (s) of two copies of the path run side by side from the same
    start: `ref` held, `step` stepped at t_step (the ramp's middle). A common slow drift of both (the path still
    settling from its operating point: +0.03% over 300 ns at slow) cancels in their difference.

    Edge k of each copy is the same count (the copies run identically before the step: their first edges after
    t_settle must agree within 1 ps). Late after the step (edges from t_step + t_tail), an oscillator that jumped
    at once by df would lead the reference by df (t - t_step) cycles; the stepped ring leads it by
    df (t - t_step - tau_g), and at its edge k that lead is -(s_k - r_k) f_r(r_k). A line through these leads
    against s_k gives df (slope) and tau_g (intercept): for a path of poles and delays, tau_g is the sum of their
    time constants, -d arg P/d w at low frequency. f0 is the reference's frequency over the late edges, f1 =
    f0 + df. Fewer than eight late edges, a step of under 0.2% in frequency or copies that differ before the step
    are errors."""
    r = np.asarray(ref, dtype=float)
    s = np.asarray(step, dtype=float)
    for name, x in (("ref", r), ("step", s)):
        if x.ndim != 1 or x.size < 3 or np.any(np.diff(x) <= 0):
            raise ModelCharError(f"{name} edges must be a rising sequence of three or more")
    r, s = r[r >= t_settle], s[s >= t_settle]
    if r.size < 3 or s.size < 3 or abs(r[0] - s[0]) > 1e-12:
        raise ModelCharError("the copies' first edges after the settling differ: not the same start")
    n = min(r.size, s.size) - 1
    k = np.arange(1, n)
    late = k[s[k] >= t_step + t_tail]
    if late.size < 8:
        raise ModelCharError(f"{late.size} edges late after the step, 8 needed")
    f_r = 2 / (r[late + 1] - r[late - 1])
    lead = -(s[late] - r[late]) * f_r
    df, b = np.polyfit(s[late], lead, 1)
    f0 = float(np.mean(f_r))
    if not abs(df / f0) >= 2e-3:
        raise ModelCharError(f"the step moved the frequency by {100 * df / f0:.3f}%: too little to read a lag")
    return float(-b / df - t_step), f0, f0 + float(df)


def tune_ops(rows, v0, v1):
    """(I0, I1, g_ring, g_ds) from the 'tuneop VCTRL VR I' rows in the deck's order: XMS's current at (v0, VR0) and
    (v1, VR1), the ring's two running points, and at (v0, VR0 + d). g_ring = (I1 - I0)/(VR1 - VR0), the ring's
    conductance dI/dVR between its two points; g_ds = -(I(VR0 + d) - I0)/d, XMS's output conductance."""
    if len(rows) != 3:
        raise ModelCharError(f"{len(rows)} tuneop rows, 3 expected")
    (va, vra, i0), (vb, vrb, i1), (vc, vrc, ig) = rows
    if abs(va - v0) > 1e-6 or abs(vb - v1) > 1e-6 or abs(vc - v0) > 1e-6:
        raise ModelCharError(f"tuneop rows at VCTRL {va}, {vb}, {vc}, not {v0}, {v1}, {v0}")
    if not (i0 > 0 and i1 > i0):
        raise ModelCharError(f"XMS's current {i0}, {i1} A: not positive or not rising with VCTRL")
    if not (vrb > vra and vrc > vra):
        raise ModelCharError(f"the rail did not rise with the current: VR {vra}, {vrb}, {vrc} V")
    g_ring = (i1 - i0) / (vrb - vra)
    g_ds = -(ig - i0) / (vrc - vra)
    if not (g_ring > 0 and g_ds >= 0):
        raise ModelCharError(f"g_ring {g_ring} S, g_ds {g_ds} S")
    return i0, i1, g_ring, g_ds


def path_transfer(ac_rows):
    """(f, H) from the 'tuneac f Re Im' rows: XMS's current per volt of VCTRL (A/V), frequencies ascending from
    below 1 MHz. H at the lowest frequency must be real and positive within 1 degree (the V-to-I's DC gain)."""
    a = np.asarray(ac_rows, dtype=float)
    if a.ndim != 2 or a.shape[1] != 3 or a.shape[0] < 10:
        raise ModelCharError(f"{len(ac_rows)} tuneac rows of 3, 10 or more needed")
    f, h = a[:, 0], a[:, 1] + 1j * a[:, 2]
    if np.any(np.diff(f) <= 0) or f[0] > 1e6:
        raise ModelCharError("tuneac frequencies must ascend from below 1 MHz")
    if not (h[0].real > 0 and abs(np.angle(h[0], deg=True)) < 1):
        raise ModelCharError(f"the V-to-I's transfer at {f[0]:.3g} Hz is {h[0]}: not a positive gain")
    return f, h


def group_delay_low(f, h):
    """-arg H / w at the lowest frequency (s): the group delay of a lag network well below its poles."""
    return float(-np.angle(h[0]) / (2 * math.pi * f[0]))


def fit_pole_delay(f, phase, f_top=TUNE_FIT_F):
    """(tau_p, tau_d): the pole and delay whose phase -atan(w tau_p) - w tau_d fits `phase` (rad, at f) in least
    squares over f <= f_top (at least three points); tau_d is held at zero or more (a delay cannot lead)."""
    f = np.asarray(f, dtype=float)
    ph = np.asarray(phase, dtype=float)
    sel = f <= f_top
    if sel.sum() < 3:
        raise ModelCharError(f"{int(sel.sum())} points at or below {f_top:.3g} Hz, 3 needed")
    w, y = 2 * math.pi * f[sel], ph[sel]

    def best_delay(tp):
        r = y + np.arctan(w * tp)                    # = -w tau_d
        td = max(0.0, float(-np.dot(w, r) / np.dot(w, w)))
        return td, float(np.sum((r + w * td) ** 2))

    lo, hi = 0.0, 200e-9                             # golden section on tau_p
    g = (math.sqrt(5) - 1) / 2
    x1, x2 = hi - g * (hi - lo), lo + g * (hi - lo)
    s1, s2 = best_delay(x1)[1], best_delay(x2)[1]
    for _ in range(120):
        if s1 <= s2:
            hi, x2, s2 = x2, x1, s1
            x1 = hi - g * (hi - lo)
            s1 = best_delay(x1)[1]
        else:
            lo, x1, s1 = x1, x2, s2
            x2 = lo + g * (hi - lo)
            s2 = best_delay(x2)[1]
    tp = 0.5 * (lo + hi)
    return float(tp), best_delay(tp)[0]


def tuning_path(ref, step, t_step, ops, ac_rows, v0, v1):
    """The tuning path's figures from the deck's reads (see the section's comment): a dict with tau_g (whole path,
    step), tau_vi (the V-to-I's own, .ac), tau_rail = tau_g - tau_vi, g_vi (A/V at DC), the rail's g_ring, g_ds,
    its capacitance c_rail = (g_ring + g_ds) tau_rail, the path's phase table (f, phase in rad, with the rail's
    pole) and the fitted pole and delay (tau_p, tau_d). A rail lag below -0.3 ns (the step holding less lag than
    the V-to-I alone) is an error: the two reads disagree."""
    tau_g, f0, f1 = tuning_lag(ref, step, t_step)
    i0, i1, g_ring, g_ds = tune_ops(ops, v0, v1)
    f, h = path_transfer(ac_rows)
    tau_vi = group_delay_low(f, h)
    tau_rail = tau_g - tau_vi
    if tau_rail < -0.3e-9:
        raise ModelCharError(f"the step's lag {tau_g * 1e9:.2f} ns is below the V-to-I's own {tau_vi * 1e9:.2f} ns")
    tau_rail = max(tau_rail, 0.0)
    phase = np.unwrap(np.angle(h)) - np.arctan(2 * math.pi * f * tau_rail)     # H real at DC: its own phase
    tau_p, tau_d = fit_pole_delay(f, phase)
    return {"tau_g": tau_g, "tau_vi": tau_vi, "tau_rail": tau_rail, "g_vi": float(h[0].real), "f0": f0, "f1": f1,
            "i0": i0, "i1": i1, "g_ring": g_ring, "g_ds": g_ds, "c_rail": (g_ring + g_ds) * tau_rail,
            "f": f, "phase": phase, "tau_p": tau_p, "tau_d": tau_d}


def path_phase_at(tp, fc):
    """The path's phase (deg) at fc by interpolation in log f of tp's table."""
    f, ph = tp["f"], tp["phase"]
    if not f[0] <= fc <= f[-1]:
        raise ModelCharError(f"{fc:.4g} Hz outside the .ac's {f[0]:.3g}..{f[-1]:.3g} Hz")
    return math.degrees(float(np.interp(math.log(fc), np.log(f), ph)))


def fit_phase_deg(tau_p, tau_d, f):
    """The fitted pole and delay's phase (deg) at f."""
    w = 2 * math.pi * f
    return math.degrees(-math.atan(w * tau_p) - w * tau_d)


TUNE_FIT_TOL = 0.5                # deg: the fit's phase against the path's at the loop's crossover


def check_fit(tp, fc, tol=TUNE_FIT_TOL):
    """(the path's phase, the fit's phase) at the crossover fc, in degrees; a fit further off than tol is an
    error (it would carry a wrong phase margin)."""
    ph, fit = path_phase_at(tp, fc), fit_phase_deg(tp["tau_p"], tp["tau_d"], fc)
    if not abs(fit - ph) <= tol:
        raise ModelCharError(f"the tuning path's fit ({tp['tau_p'] * 1e9:.3f} ns pole, {tp['tau_d'] * 1e9:.3f} ns "
                             f"delay) reads {fit:.2f} deg at {fc / 1e6:.3f} MHz, the path {ph:.2f} deg")
    return ph, fit
