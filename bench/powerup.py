"""Bench `powerup`: start-up on a settled bias (RV-16). The supply ramps from 0 to the corner's VDD in 1 us from
t = 0; at the end of the sequencer's bias wait (BIAS_CYC REF periods from t = 0, the earliest the logic's timer can
start) the V-to-I's current and the ring's frequency are compared with their settled values.

The circuit is the sequencer's BIAS state: pll_bias, pll_vi, pll_lf with its preset at VMID (pre = 10; the logic's
PRE lines follow the supply as its flops' outputs do), the ring in the band the sequencer presets (8) with pll_buf,
100 fF on CLKOUT and pll_div23 on CKD, as bench/ring.sp loads them; IB_CP into a PMOS diode and IREF_CP through a
0 V meter into an NMOS diode, as ring.sp's. The current read is IREF_CP (I_vi / 3.69), a copy of the VBP diode MPD,
of which the ring's source is the 1:1 copy. The wait's length is read at run time from rtl/pll_ctrl.sv (BIAS_CYC's
default, which pll_ctrl passes to pll_seq), the REF period from pllbench.F_REF.

Four runs a point, because a ring oscillating over tens of microseconds at 55 steps a period is far too slow:
  A  pll_bias, pll_vi and pll_lf over the ramp, the wait and 40 us more (gear, steps of at most 20 ns), the ring's
     gate load on VBP given by its source (the drawn device, copied from the netlist) with its drain held at
     0.625 VDD (0.75 V at 1.2 V, inside the rail's running range); the settled values are the same circuit's
     operating point at the corner's supply (op before the transient). It gives the current against time, its
     error at the wait's end, and the values of the slow nodes there.
  B  the whole (bias, V-to-I, filter, ring, buffer, divider) for about 32 ring periods at the corner's supply, with
     the slow nodes held by sources at run A's wait-end values: VH (R_F C_F, tau ~3 us), VBNFF (R_NF C_NF, ~3 us)
     and VC (C1 32 pF behind pll_lf's R and gates, ~0.5 us), the nodes whose time constants are far longer than the
     window; every other node takes its value in the operating point. The ring is started as ring.sp starts it,
     and its frequency read from bench/settle.py's settled window.
  C  the same from the settled operating point (nothing held).
  D  as B, at the time the current first comes within 3% (in A), for the ring's exponent to its current.
Why the split holds: after the ramp the supply is still and only those three nodes move slowly; every other node
follows them within nanoseconds, and they reach the ring only through VBP (a diode node that the V-to-I's mirrors
set), so the ring at the wait's end runs as a ring whose slow nodes stand at their wait-end values. They are held,
not started by .ic: released, they move on by window / tau of their remaining error, and at slow -40 C with the
16 us wait that moved the ring by 0.055% from one 5-period window to the next, which the settled window (0.05%)
reads as a ring not settled. The check: IREF_CP at B's operating point must equal A's current at the wait's end
(split_check_pct, within 0.05%), C's A's settled current and D's A's current at D's time; a slow node left out
would show there. The ring's time within 0.5% is taken from the current's record through the exponent
k = ln(f_D / f_C) / ln(I_D / I_C) (the ring follows its current quasi-statically once the supply is up);
ring_err_pred_pct is that mapping's figure at the wait's end, printed beside the one run B measures.

Prints the wait (bias_cyc, wait_us), the current's trace in 2 us steps (lines `ivi_trace t_us err_pct`), ivi_settled_ua
and ivi_wait_ua (I_vi = 3.6923 IREF_CP), ivi_err_pct, ivi_within_us, the slow nodes' offsets at the wait's end
(vh_err_mv, vbnff_err_mv), f_settled_mhz and f_wait_mhz with their settle figures (settle_settled_pct,
settle_wait_pct), f_near_mhz and settle_near_pct (run D), ring_near_us (D's time), ring_err_pct, ring_k,
ring_err_pred_pct, ring_within_us, settle_err_pct (the worse of |ivi_err_pct| and |ring_err_pct|), split_check_pct,
run_a_s, run_ring_s and run_s. Exits non-zero on a missing variable, a failed run, an unread or garbled value, a ring
not settled in a run twice as long, a record that does not end within 0.5%, or a failed split check.
"""
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

import pllbench as pb
import pllmeas as pm
import settle

ROOT = Path(__file__).resolve().parent.parent
PLL_CTRL = ROOT / "rtl/pll_ctrl.sv"
DUT = "pll_ring"
OTHERS = ("pll_bias", "pll_vi", "pll_lf", "pll_buf", "pll_div23")
T_RAMP = 1e-6                    # VDD 0 -> corner's supply
BAND = 8                         # the band the sequencer presets in BIAS (rtl/pll_seq.sv, reset values)
BOUND_PCT = 0.5                  # "within": |error| <= this, in %
NEAR_PCT = 3.0                   # run D's point: the current first within this of settled
A_AFTER = 40e-6                  # run A goes on this long after the wait, so that each record ends settled
A_TMAX = 20e-9                   # run A's largest step
TAIL_S = 5e-6                    # a record must stay within BOUND_PCT at least this long to its end
VR_FRAC = 0.625                  # run A: the ring source's drain held at this fraction of VDD
SLOW = ("xvi.vh", "xvi.vbnff", "vc")   # held at run A's values in runs B and D
F_GUESS = 450e6                  # run C's first period guess (band 8 at VMID)
STEPS = 55                       # time steps a ring period, at least
PERIODS = 32                     # ring periods a run (settle.py: about 28 normally pass)
SPLIT_PCT = 0.05                 # split check: |I at B's operating point / I_A(wait) - 1| in %
I_SCALE = 48 / 13                # I_vi / IREF_CP (pll_vi: XMCP is 13/12 of one of MPD's eight units at 2 I_vi)
V_RISE = 0.55                    # PH's threshold (ring.sp's)


# ---- the arithmetic (tests/test_powerup.py) ------------------------------------------------------------------------

def _strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def bias_cyc(source):
    """BIAS_CYC's default in pll_ctrl's source text, which must pass it on to pll_seq (`.BIAS_CYC (BIAS_CYC)`).
    Raises ValueError where it is missing, given twice, not a plain decimal number, below 1, or not passed on."""
    text = _strip_comments(source)
    found = re.findall(r"\bparameter\s+(?:int\s+)?BIAS_CYC\s*=\s*([^,)\s]+)\s*[,)]", text)
    if len(found) != 1:
        raise ValueError(f"BIAS_CYC's default found {len(found)} times in pll_ctrl, once needed")
    if not re.fullmatch(r"\d[\d_]*", found[0]):
        raise ValueError(f"BIAS_CYC = {found[0]!r}: a plain decimal number of REF periods needed")
    n = int(found[0].replace("_", ""))
    if n < 1:
        raise ValueError(f"BIAS_CYC = {n}: at least 1")
    if not re.search(r"\.BIAS_CYC\s*\(\s*BIAS_CYC\s*\)", text):
        raise ValueError("pll_ctrl does not pass its BIAS_CYC to pll_seq")
    return n


def _record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("a record needs 1-D time and value arrays of one length, at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("a record holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("a record's time goes backwards")
    return t, y


def value_at(t, y, t0):
    """y at t0 by linear interpolation; t0 must lie inside the record."""
    t, y = _record(t, y)
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"{t0:.4g} s is outside the record ({t[0]:.4g} .. {t[-1]:.4g} s)")
    return float(np.interp(t0, t, y))


def err_pct(x, ref):
    """100 (x / ref - 1); ref must be finite and not 0, and x of its sign."""
    if not (math.isfinite(x) and math.isfinite(ref)) or ref == 0 or x / ref <= 0:
        raise ValueError(f"error of {x!r} against {ref!r}: finite values of one sign needed")
    return 100.0 * (x / ref - 1.0)


def worse(a, b):
    """The larger magnitude of two errors (%)."""
    if not (math.isfinite(a) and math.isfinite(b)):
        raise ValueError(f"errors {a!r}, {b!r}: finite values needed")
    return max(abs(a), abs(b))


def time_within(t, e, bound_pct=BOUND_PCT, tail_s=TAIL_S):
    """The time from which |e| (an error in %) stays within bound_pct to the record's end: after the last sample
    outside, at the crossing interpolated there (the record's start if no sample is outside). Raises ValueError
    where the record ends outside the bound, or stays within it for less than tail_s before its end."""
    t, e = _record(t, e)
    out = np.nonzero(np.abs(e) > bound_pct)[0]
    if out.size and out[-1] == e.size - 1:
        raise ValueError(f"the record ends {e[-1]:+.3f}% off, outside +-{bound_pct}%: run longer")
    if not out.size:
        t_in = float(t[0])
    else:
        k = out[-1]
        a, b = abs(e[k]), abs(e[k + 1])
        t_in = float(t[k] + (a - bound_pct) / (a - b) * (t[k + 1] - t[k]))
    if t[-1] - t_in < tail_s:
        raise ValueError(f"within +-{bound_pct}% only for the record's last {(t[-1] - t_in) * 1e6:.2f} us, "
                         f"{tail_s * 1e6:.1f} needed to call it settled")
    return t_in


def first_within(t, e, bound_pct):
    """The first time |e| comes within bound_pct (interpolated), the record's start if it starts within."""
    t, e = _record(t, e)
    inside = np.nonzero(np.abs(e) <= bound_pct)[0]
    if not inside.size:
        raise ValueError(f"the record never comes within +-{bound_pct}%")
    k = inside[0]
    if k == 0:
        return float(t[0])
    a, b = abs(e[k - 1]), abs(e[k])
    return float(t[k - 1] + (a - bound_pct) / (a - b) * (t[k] - t[k - 1]))


def exponent(i_near, i_set, f_near, f_set):
    """k = ln(f_near / f_set) / ln(i_near / i_set), the ring's frequency against its current; the currents must be
    at least 0.5% apart, and k positive (the ring runs faster on more current) and below 3."""
    vals = (i_near, i_set, f_near, f_set)
    if not all(math.isfinite(v) and v > 0 for v in vals):
        raise ValueError(f"exponent from {vals}: positive finite values needed")
    li = math.log(i_near / i_set)
    if abs(li) < math.log(1.005):
        raise ValueError(f"currents {i_near:.6g} and {i_set:.6g} A are too near to give the exponent")
    k = math.log(f_near / f_set) / li
    if not 0 < k < 3:
        raise ValueError(f"the ring's exponent to its current is {k:.3f}: 0 < k < 3 expected (a swapped run?)")
    return k


def ring_err(i_err, k):
    """The ring's error (%) that a current error i_err (%, array or number) gives with exponent k; no current (an
    error of -100% or below, as in the ramp's first microseconds) stops the ring: -100%."""
    ratio = np.maximum(1.0 + np.asarray(i_err, dtype=float) / 100.0, 0.0)
    return 100.0 * (np.power(ratio, k) - 1.0)


def ring_rises(t, v, level=V_RISE):
    """PH's rising edges from a wrdata record; repeated time points (breakpoints) are dropped."""
    t, v = _record(t, v)
    keep = np.concatenate([np.diff(t) > 0, [True]])
    return settle.rises(t[keep], v[keep], level)


# ---- the decks ------------------------------------------------------------------------------------------------

def _core(vdd_src, pre1_src):
    """The BIAS state's analog blocks and the current's meter, with the supply and PRE1 sources given."""
    return [f"vdd vdd 0 {vdd_src}",
            f"vpre1 pre1 0 {pre1_src}",
            "vpre0 pre0 0 0",
            "xbias ib_vi ib_cp vlo vmid vhi vdd 0 pll_bias",
            "xvi vctrl ib_vi vbp vbn iref_cp vdd 0 pll_vi",
            "xlf vctrl vc vlo vmid vhi pre0 pre1 pre vdd 0 pll_lf",
            "* loads of bench/ring.sp: IB_CP into a PMOS diode, IREF_CP through a 0 V meter into an NMOS diode",
            "xlcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
            "viref iref_cp ird 0",
            "xlir ird ird 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
            "* PRE's load (the PFD's reset gates)",
            "cpre pre 0 5f",
            ".option rshunt=1e12"]


A_VECS = ["i(viref)", "v(xvi.vh)", "v(xvi.vbnff)", "v(vc)", "v(vdd)", "v(vmid)", "v(vctrl)"]


def deck_a(e, netlist, ring_src, t_stop):
    """Run A: the ramp, the wait and after, without the ring (its source as VBP's load); op first (settled)."""
    vdd = e["vdd"]
    ramp = f"dc {vdd} pwl(0 0 {T_RAMP:.4g} {vdd})"
    lines = ["* powerup run A: VDD ramp, bias wait, V-to-I (the ring's source as VBP's load)", e["header"], netlist]
    lines += _core(ramp, ramp)
    lines += ["* the ring's gate load on VBP: its source (the drawn device), drain held inside the rail's range",
              f"xms vrs vbp vdd vdd {ring_src}",
              f"evr vrs 0 vdd 0 {VR_FRAC}"]
    # gear: trap rang by 0.04% from sample to sample on the settled tail at 50 ns steps (a stiff node)
    ctl = [".control", "set num_threads=1", "option method=gear",
           "op",
           "let iop = i(viref)",
           'echo "settled_iref $&iop"',
           *[f"let s{k} = v({n})" for k, n in enumerate(SLOW)],
           'echo "settled_slow ' + " ".join(f"$&s{k}" for k in range(len(SLOW))) + '"',
           f"tran 20n {t_stop:.6g} 0 {A_TMAX:.4g}",
           "let tend = time[length(time) - 1]",
           'echo "tend $&tend"',
           "wrdata powerup_a.txt " + " ".join(A_VECS),
           ".endc"]
    return "\n".join(lines + ctl + [".end"]) + "\n"


def deck_ring(e, netlist, name, hold, per, periods):
    """Runs B, C, D: the whole at the corner's supply for `periods` periods of `per`, >= STEPS steps a period; the
    slow nodes held at `hold` ({node: V}; None for C); the ring kicked as ring.sp kicks it."""
    vdd = e["vdd"]
    b = pb.bits(BAND, 4)
    lines = [f"* powerup run {name}: the ring in band {BAND} at the VMID preset", e["header"], netlist]
    lines += _core(f"{vdd}", f"{vdd}")
    lines += ["xr vbp vbn b0 b1 b2 b3 ph vdd 0 pll_ring",
              "xbuf ph clkout ckd vdd 0 pll_buf",
              "cl clkout 0 100f",
              "xdiv ckd mc ck23 vdd 0 pll_div23",
              "vmc mc 0 0"]
    for i, v in enumerate(b):
        lines.append(f"vb{i} b{i}s 0 {vdd * v}\nrb{i} b{i}s b{i} 1k\ncb{i} b{i} 0 10f")
    if hold:
        lines.append("* the slow nodes held at run A's values (sources, not .ic: see the docstring)")
        lines += [f"vhold{k} {n} 0 {hold[n]:.9g}" for k, n in enumerate(SLOW)]
    lines.append(".ic v(xr.n1)=0 v(xr.n2)=1.1 v(ph)=0")              # ring.sp's start kick
    tstep = per / STEPS
    tstop = periods * per
    ctl = [".control", "set num_threads=1", "option method=trap",
           f"tran {tstep:.6g} {tstop:.6g}",
           "let i0 = i(viref)[0]",
           'echo "start_iref $&i0"',
           *[f"let s{k} = v({n})[0]" for k, n in enumerate(SLOW)],
           'echo "start_slow ' + " ".join(f"$&s{k}" for k in range(len(SLOW))) + '"',
           "let tend = time[length(time) - 1]",
           'echo "tend $&tend"',
           f'echo "step_s {tstep:.6g}"',
           f"wrdata powerup_{name}.txt v(ph)",
           ".endc"]
    return "\n".join(lines + ctl + [".end"]) + "\n", tstop


# ---- the runs ---------------------------------------------------------------------------------------------------

def _one(log, key, n):
    rows = pb.values(log, key)
    if len(rows) != 1 or len(rows[0]) != n or not all(math.isfinite(x) for x in rows[0]):
        raise pb.SimError(f"{key}: {rows} read, one line of {n} finite numbers needed")
    return rows[0]


def _ended(log, t_stop, name):
    (tend,) = _one(log, "tend", 1)
    if tend < t_stop * (1 - 1e-6):
        raise pb.SimError(f"run {name} ended at {tend:.4g} s, before {t_stop:.4g} s")


def run_a(e, netlist, ring_src, t_stop):
    log, secs = pb.run(deck_a(e, netlist, ring_src, t_stop), "powerup_a", e["dir"], minutes=8)
    _ended(log, t_stop, "A")
    (iop,) = _one(log, "settled_iref", 1)
    slow_op = dict(zip(SLOW, _one(log, "settled_slow", len(SLOW))))
    t, vecs = pm.read_wrdata(e["dir"] / "powerup_a.txt", len(A_VECS))
    rec = dict(zip(A_VECS, vecs))
    if iop <= 0:
        raise pb.SimError(f"run A: IREF_CP {iop:.4g} A at the operating point: the bias did not start")
    return iop, slow_op, t, rec, secs


def ring_run(e, netlist, name, hold, per, periods=PERIODS):
    """The ring's settled frequency (Hz), its settle figure (%), the current and slow nodes at the start, its
    period (1 / f) and the time spent. A run with too few rising edges, too few steps a period, or fewer periods than
    asked (a period guessed short), is run again at the period found; one not settled is run again twice as long,
    and if it still is not, it fails."""
    secs = 0.0
    longer = False
    for _ in range(5):
        text, tstop = deck_ring(e, netlist, name, hold, per, periods)
        log, s = pb.run(text, f"powerup_{name}", e["dir"], minutes=8)
        secs += s
        _ended(log, tstop, name)
        t, (v,) = pm.read_wrdata(e["dir"] / f"powerup_{name}.txt", 1)
        r = ring_rises(t, v)
        if r.size < 2 * settle.WIDTH + 1:
            per = 2.5 * per if r.size < 3 else (r[-1] - r[0]) / (r.size - 1)   # slower than the step's guess
            continue
        p_found = (r[-1] - r[-1 - settle.WIDTH]) / settle.WIDTH
        if p_found < 0.99 * per:                      # fewer than STEPS steps a period: again at the period found
            per = p_found
            continue
        try:
            f, pct = settle.settled(r)
        except settle.NotSettled:
            if tstop / p_found < 0.95 * periods:      # fewer periods than asked: again at the period found
                per = p_found
                continue
            if longer:
                raise
            longer, periods, per = True, 2 * periods, p_found
            continue
        i0 = _one(log, "start_iref", 1)[0]
        start = dict(zip(SLOW, _one(log, "start_slow", len(SLOW))))
        return f, pct, i0, start, 1.0 / f, secs
    raise pb.SimError(f"run {name}: no settled frequency read in five runs")


def figures(t, iref, iop, t_wait, f_wait, f_set, t_near, f_near):
    """The bench's figures from run A's current record (t, iref; A) against its settled value iop, the wait's end
    t_wait, and the ring's frequencies at the wait's end, settled and at t_near (runs B, C, D)."""
    t, iref = _record(t, iref)
    if not (math.isfinite(iop) and iop > 0):
        raise ValueError(f"settled current {iop!r} A: a positive value needed (the bias did not start)")
    i_err = 100.0 * (iref / iop - 1.0)
    ivi_err = err_pct(value_at(t, iref, t_wait), iop)
    ring_e = err_pct(f_wait, f_set)
    k = exponent(value_at(t, iref, t_near), iop, f_near, f_set)
    return {"ivi_err_pct": ivi_err,
            "ivi_within_us": time_within(t, i_err) * 1e6,
            "ring_err_pct": ring_e,
            "ring_k": k,
            "ring_err_pred_pct": float(ring_err(ivi_err, k)),
            "ring_within_us": time_within(t, ring_err(i_err, k)) * 1e6,
            "settle_err_pct": worse(ivi_err, ring_e)}


def _check_start(label, got, want, held, hold):
    """A ring run's operating point against run A: the current within SPLIT_PCT, each held node at its value."""
    if abs(err_pct(got, want)) > SPLIT_PCT:
        raise pb.SimError(f"run {label}: IREF_CP {got:.6g} A at its operating point against run A's {want:.6g} A "
                          f"({err_pct(got, want):+.3f}%, {SPLIT_PCT}% allowed): a slow node not held")
    for n in (hold or {}):
        if abs(held[n] - hold[n]) > 1e-5:
            raise pb.SimError(f"run {label}: {n} at {held[n]:.6g} V, not held at {hold[n]:.6g} V")


def main():
    start = time.time()
    e = pb.env()
    n_bias = bias_cyc(PLL_CTRL.read_text())
    t_wait = n_bias / pb.F_REF
    netlist = pb.assemble(e["netlist"], DUT, OTHERS)
    ring_src = pb._ring_src(netlist)
    t_stop = t_wait + A_AFTER

    iop, slow_op, t, rec, s_a = run_a(e, netlist, ring_src, t_stop)
    iref = rec["i(viref)"]
    i_wait = value_at(t, iref, t_wait)
    slow_wait = {n: value_at(t, rec[f"v({n})"], t_wait) for n in SLOW}
    t_near = first_within(t, 100.0 * (iref / iop - 1.0), NEAR_PCT)
    i_near = value_at(t, iref, t_near)
    slow_near = {n: value_at(t, rec[f"v({n})"], t_near) for n in SLOW}

    # C first: its period, stretched as the current falls short (f ~ I^0.7, a little under the ring's exponent so
    # that the step stays under 1/55 of the period), guesses B's and D's
    f_c, pct_c, i0_c, _, per_c, s_c = ring_run(e, netlist, "c", None, 1 / F_GUESS)
    f_b, pct_b, i0_b, st_b, _, s_b = ring_run(e, netlist, "b", slow_wait, per_c * (iop / i_wait) ** 0.7)
    f_d, pct_d, i0_d, st_d, _, s_d = ring_run(e, netlist, "d", slow_near, per_c * (iop / i_near) ** 0.7)
    _check_start("B", i0_b, i_wait, st_b, slow_wait)
    _check_start("C", i0_c, iop, {}, None)
    _check_start("D", i0_d, i_near, st_d, slow_near)

    fig = figures(t, iref, iop, t_wait, f_b, f_c, t_near, f_d)
    print(f"bias_cyc = {n_bias}")
    print(f"wait_us = {t_wait * 1e6:.3f}")
    for tk in np.arange(2e-6, t_stop + 1e-9, 2e-6):
        print(f"ivi_trace {tk * 1e6:.1f} {err_pct(value_at(t, iref, tk), iop):+.3f}")
    print(f"ivi_settled_ua = {iop * I_SCALE * 1e6:.3f}")
    print(f"ivi_wait_ua = {i_wait * I_SCALE * 1e6:.3f}")
    print(f"ivi_err_pct = {fig['ivi_err_pct']:.3f}")
    print(f"ivi_within_us = {fig['ivi_within_us']:.2f}")
    print(f"vh_err_mv = {(slow_wait['xvi.vh'] - slow_op['xvi.vh']) * 1e3:.3f}")
    print(f"vbnff_err_mv = {(slow_wait['xvi.vbnff'] - slow_op['xvi.vbnff']) * 1e3:.3f}")
    print(f"f_settled_mhz = {f_c / 1e6:.3f}")
    print(f"settle_settled_pct = {pct_c:.4f}")
    print(f"f_wait_mhz = {f_b / 1e6:.3f}")
    print(f"settle_wait_pct = {pct_b:.4f}")
    print(f"f_near_mhz = {f_d / 1e6:.3f}")
    print(f"settle_near_pct = {pct_d:.4f}")
    print(f"ring_near_us = {t_near * 1e6:.2f}")
    print(f"ring_err_pct = {fig['ring_err_pct']:.3f}")
    print(f"ring_k = {fig['ring_k']:.3f}")
    print(f"ring_err_pred_pct = {fig['ring_err_pred_pct']:.3f}")
    print(f"ring_within_us = {fig['ring_within_us']:.2f}")
    print(f"settle_err_pct = {fig['settle_err_pct']:.3f}")
    print(f"split_check_pct = {err_pct(i0_b, i_wait):.4f}")
    print(f"run_a_s = {s_a:.1f}")
    print(f"run_ring_s = {s_b + s_c + s_d:.1f}")
    print(f"run_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError, OSError) as exc:
        print(f"powerup bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
