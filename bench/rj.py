"""Random jitter of the locked PLL at N = 16 and at the worst N, estimated (bench `model`, rows random_jitter and
its stretch).

An estimate of the model from the blocks' transistor netlists at this corner (the drawn pump and ring extracted),
never the jitter of a noiseless transient: the ring's impulse sensitivity function (ISF) from charge kicks in one
transient, the noise sources from ngspice `.noise` (default sparse solver, not KLU) at the cycle's bias points, each
source's phase noise shaped by the loop's linear transfer (model/linear.h) and integrated over 10 kHz..25 MHz.

Steps 1-4 run at two lock points of the corner: N = 16's, then the worst N's (below).
1. ISF (transient, transistors). The oscillator path of the model's characterisation (modelchar.osc_path: bias, V-to-I,
   ring, buffer into 100 fF, prescaler as load) at N's lock point of the corner (the band and VCTRL of the model's
   `# N = <N> linear:` line: the cold start's band; the ring sets its own rail VR there), VCTRL held. A short run
   gives the period T; then the same deck without kicks and, side by side with it, ISF_KICK_DECKS copies that share
   the kicks: ISF_NODE_KICKS kicks of DQ (a 10 ps current pulse, under 1% of q_max) into ring node N1 at phases
   (j + 1/2)/ISF_NODE_KICKS of the cycle, then ISF_RAIL_KICKS into the ring's rail VR, in each deck each KICK_CYCLES
   cycles after the last (a kick's phase settles within 0.5% in 6 cycles: the rail, 2 pF, takes its charge back
   through the ring). A kick's phase shift is the change of N1's
   rising crossings (at VR/2, cubic interpolation) against the unkicked run, from the crossings before it to those
   before the next kick: dphi = -2 pi dt / T. Gamma(x) = dphi q_max / dq, q_max = I_ring / (3 f): the charge each node
   takes from VR a cycle (f = I_ring / (3 C_node VR)). Printed: isf_rms, isf_dc, against the rough 1/sqrt(2 * 3) of a
   three-stage ring (isf_hand_rms). That rule assumes a stiff supply; this ring is current-fed, and charge put on a
   node while its PMOS conducts lands on the rail, whose charge sets the frequency: there Gamma_N1 is about the rail's
   own Gamma_VR (isf_rail_dc), (2 pi / 3) dln f / dln I_ring by charge counting. The rail's kicks give dphi/dq of VR,
   whose mean is 2 pi K_I, K_I = df/dI_ring; it is held against Kvco / g_vi of the .noise deck (isf_rail_ratio, 1 when
   the two agree).
2. Sources (.noise; output current through a 0 V meter and a 1 Ohm CCVS, in A/sqrt(Hz)).
   ring:     the ring's inverter devices (XMNI1, XMPI1 copied from pll_ring), gate, drain and rail held at
             NOISE_POINTS points of the unkicked run's cycle (N3, N1, VR): S_n(x, f), S_p(x, f), cyclostationary.
             The NMOS moves charge between N1 and VSS (effective ISF Gamma_N1), the PMOS between VR and N1
             (Gamma_N1 - Gamma_VR: while N1 is high its noise only circulates). The same for each of the three
             stages (the ring is symmetric but for N3's output stage: N1 stands for all three).
   ringsrc, vi, bias: the ring's current. pll_bias, pll_vi (VCTRL held at the lock point, the loads of osc_path) and a
             copy of the ring's source XMS into VR held at its mean in the unkicked run: each device's share of the
             current noise, grouped by instance (XMS: ringsrc; pll_vi and its loads: vi; pll_bias: bias). g_vi =
             dI_ring/dVCTRL from the same deck (onoise / inoise at its lowest frequency).
   pump:     pll_cp (bias and V-to-I feeding it, the cold start's trim) into VCTRL held at the lock point, held on
             (UP and DN both: the reset pulse) and held off. In lock both currents flow for the PFD's reset pulse
             (pfd_reset of the parameter file) a REF cycle, duty d: white noise enters times d, the slow (flicker)
             part times d^2 (the gate's mean squared); the off state's noise times (1 - d), (1 - d)^2. pll_cp's devices
             are the pump; pll_bias and pll_vi's share through it goes to bias and vi.
   filter:   pll_lf free (PRE = 00), VCTRL's open-circuit noise voltage (a noiseless 1 TOhm ties it to the lock
             point): the resistor's thermal and 1/f noise, and the preset gates' leakage noise.
   The lock aid's pump (pll_fcpump) is off in lock, its paths open twice: left out. So are the PFD, the divider,
   the buffer and the reference (an ideal source here).
   Flicker and white parts: for the ring's devices the white part is the PSD at the top of the .noise sweep
   (NOISE_FTOP, flat from 100 MHz there) and the flicker part the rest at the offset; the control-path sources enter
   with their PSD as given at each offset frequency.
3. Phase noise by source (one-sided S_phi, L = S_phi / 2), each high-passed by the closed loop 1 / (1 + G):
     ring:     S_phi = 3 sum_dev [ <g^2 S_w> + <g sqrt(S_fl(f))>^2 ] / (2 pi f)^2, g = dphi/dq (Gamma / q_max) at the
               bias points, <> the mean over the cycle (Hajimiri: Gamma_rms^2 i^2/df / (8 pi^2 f^2 q_max^2) for white
               noise, Gamma_dc for flicker, each with the noise's modulation over the cycle);
     current into the ring: S_phi = K_I^2 S_i / f^2, K_I = Kvco / g_vi (Hz/A);
     voltage at VCTRL (filter): S_phi = Kvco^2 S_v / f^2; pump current: S_v = |Z(f)|^2 S_i into VCTRL.
   G(s) = (Icp / 2 pi) Z(s) 2 pi Kvco / (N s) e^(-s T/2) e^(-s tau) as model/linear.h, with N's line's Icp (trim
   included) and Kvco, R, C1, C2, tau = pfd_delay + div_delay + tune_delay and the tuning path's pole
   1/(1 + s tune_pole) (RV-8) from the parameter file.
4. rj = sqrt(2 integral L df) / (2 pi f_out), f_out = N f_ref, over 10 kHz..25 MHz (each L(f) a power law between
   the .noise frequencies, integrated exactly); the total is the root sum of squares (sources uncorrelated).
   Printed: rj_n16_ps and rj_<source>_ps (ring, ring_white, ring_flicker, ringsrc, vi, bias, pump, filter) at
   N = 16, isf_rms, isf_dc.
5. Every N, scaled: N = 16's sources (the ring's phase noise by (f_N / 800 MHz)^2, K_I and Kvco by N's line's
   Kvco) through that N's loop, a rougher estimate. The worst N other than 16 by this ranking (rj_worstn,
   rj_worstn_scaled_ps) is then simulated at its own lock point (band, VCTRL and rail: steps 1-4, its runs in
   $SIGNOFF_DIR/rj_n<N>/): rj_worstn_own_ps, its sources rj_worstn_<source>_ps, isf_worstn_rms, isf_worstn_dc.
   At slow only (OWN_WORST_CORNERS, the rows' corner): the worst N's runs add 165-190 s to the bench (rj_worstn_s,
   CI run of commit c834f4e); at tt and fast the worst N reads its scaled figure, which stood 3.8% and 0.5% above
   its own in that run (10.65 / 10.26 ps at tt, 9.17 / 9.12 ps at fast).
   The row's figure rj_ps (rule of row_figure): over every N of the sweep, each N's best estimate, the largest:
   its own lock point's figure where simulated (N = 16, the worst N), N = 16's sources scaled for every other N.
   The row is thus never read below the scaled figure of an N that has no simulation of its own behind it, and
   the worst N's own figure replaces its scaled one, larger or smaller. rj_row_n: the N the row reads.
   The L(f) tables by source go to $SIGNOFF_DIR/rj_pn.txt (N = 16; docs/plot.py phase_noise draws it) and
   rj_n<N>/rj_pn.txt (the worst N).

A failed simulation, a missing or garbled figure, or a kick that has not settled raises RjError (the bench then
exits non-zero).
"""
import concurrent.futures as cf
import math
import re
import time
from pathlib import Path

import numpy as np

import merge_fingers
import modelchar as mc
import pllbench as pb
import pllmeas as pm

F_LO, F_HI = 10e3, 25e6                 # the row's band
N_RJ = 16                               # 800 MHz
STAGES = 3
DQ = 0.5e-15                            # kick charge (C): about 0.4% of q_max (130 fC at slow)
KICK_W = 10e-12                         # kick pulse width, 1 ps edges
ISF_NODE_KICKS = 24                     # kicks into N1: as many as NOISE_POINTS, at about the bias points' phases
ISF_RAIL_KICKS = 4                      # kicks into VR: its ISF is flat over the cycle (8 kicks: within +-1.2% of
                                        # their mean, the mean of every other one within 0.11%; slow, tt, fast, the
                                        # CI run of commit b6990cd)
KICK_CYCLES = 6                         # cycles from one kick to the next: the offset left after a kick falls about
                                        # 2.4x a cycle (173, 68, 28, 12.5, 5.8 fs after a 1.55 ps shift into N1;
                                        # VR's alike; slow, the CI run of commit 06d071c), so the two crossings read
                                        # before the next kick sit within 0.5% of the settled shift
ISF_KICK_DECKS = 3                      # the kicks shared among this many kicked decks, run side by side with the
                                        # reference deck (which runs as long as the longest): each kick is read
                                        # against the reference alone, so a kick's shift does not depend on the
                                        # deck it is in; the ISF's wall time about 0.45x and its CPU 0.9x of one
                                        # kicked deck of all the kicks (cycles run: 4 x 88 against 2 x 196)
READ_CROSSINGS = 2                      # crossings averaged before each kick
WARM = 20e-9                            # the oscillator settles (VR within 0.1 mV of its mean by 15 ns)
STEPS = 200                             # time steps a ring cycle (jitter)
DQ_MAX_FRAC = 0.01                      # a kick must stay under 1% of q_max
SETTLE_FRAC = 0.03                      # last two readings before the next kick within 3% of the largest shift
NOISE_POINTS = 24                       # bias points over the cycle for the ring's devices
NOISE_SWEEP = "dec 10 1k 1g"            # every .noise sweep
NOISE_FTOP = 1e9                        # the white part of the ring devices' PSD
GRID = 400                              # offset frequencies of the L(f) table
SOURCES = ("ring", "ringsrc", "vi", "bias", "pump", "filter")


class RjError(ValueError):
    """A figure of the jitter estimate that is missing, garbled or impossible."""


# ---- arithmetic (tests/test_rj.py) ------------------------------------------------------------------------------

def power_law_integral(f, s, f_lo, f_hi):
    """Integral of s(f) over [f_lo, f_hi], s a power law between the given points (exact for flat and 1/f^k
    stretches); s > 0, f ascending and covering the band."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise RjError("f and s must be 1-D, of one length, 2 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(s <= 0) or np.any(f <= 0):
        raise RjError("f and s must be finite and positive")
    if np.any(np.diff(f) <= 0):
        raise RjError("f must ascend")
    tol = 1e-9 * (f[-1] - f[0])
    if not (f[0] - tol <= f_lo < f_hi <= f[-1] + tol):
        raise RjError(f"band {f_lo:.4g}..{f_hi:.4g} Hz outside the table's {f[0]:.4g}..{f[-1]:.4g} Hz")
    f_lo, f_hi = max(f_lo, f[0]), min(f_hi, f[-1])
    lf, ls = np.log(f), np.log(s)
    # the band's ends on the table, then every point inside
    pts = np.concatenate(([f_lo], f[(f > f_lo) & (f < f_hi)], [f_hi]))
    vals = np.exp(np.interp(np.log(pts), lf, ls))
    total = 0.0
    for (fa, sa), (fb, sb) in zip(zip(pts, vals), zip(pts[1:], vals[1:])):
        r = fb / fa
        a = math.log(sb / sa) / math.log(r)
        total += sa * fa * (math.log(r) if abs(a + 1) < 1e-9 else (r ** (a + 1) - 1) / (a + 1))
    return total


def jitter_rms(f, l_dbc, f_out, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of a single-sideband phase noise L(f) (dBc/Hz): sqrt(2 integral 10^(L/10) df) / (2 pi f_out)."""
    if not f_out > 0:
        raise RjError(f"f_out must be positive, got {f_out}")
    s = 10 ** (np.asarray(l_dbc, dtype=float) / 10)
    return math.sqrt(2 * power_law_integral(f, s, f_lo, f_hi)) / (2 * math.pi * f_out)


def crossings_cubic(t, v, level):
    """Rising crossings of `level`, each from the cubic through the four samples around it (linear where the cubic
    has no root in the step): within a femtosecond where linear interpolation errs by several."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise RjError("a waveform needs four or more samples, t and v of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise RjError("t must ascend and t, v be finite")
    out = []
    for i in np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]:
        lo = min(max(i - 1, 0), t.size - 4)
        tt, vv = t[lo:lo + 4] - t[i], v[lo:lo + 4] - level
        r = np.roots(np.polyfit(tt, vv, 3))
        r = r[np.abs(r.imag) <= 1e-9 * (t[i + 1] - t[i])].real
        r = r[(r >= 0) & (r <= t[i + 1] - t[i])]
        if r.size:
            out.append(t[i] + r[0])
        else:
            out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def kick_shifts(ref, kicked, kicks, period, n_read=READ_CROSSINGS, guard=0.0):
    """Phase shift of each kick from the rising crossings of the unkicked (ref) and kicked runs (s, from the same
    start). kicks: the kicks' centre times, ascending; guard: half the pulse's width. For kick k: the mean offset
    (kicked - ref) of the n_read crossings before it (before its pulse starts) and of the n_read before the next
    kick's pulse (or the record's end); dphi = -2 pi (after - before) / period. Returns (x, dphi, settle): x the
    kick's phase (rad) after ref's last rising crossing, settle the change of the offset between the last two
    crossings read after it (s)."""
    ref, kicked, kicks = (np.asarray(a, dtype=float) for a in (ref, kicked, kicks))
    if not period > 0:
        raise RjError(f"period must be positive, got {period}")
    n = min(ref.size, kicked.size)
    if n < 2 or abs(ref.size - kicked.size) > 1 or np.any(np.abs(kicked[:n] - ref[:n]) > period / 4):
        raise RjError("the kicked run's crossings do not pair with the reference's (a kick moved an edge by T/4)")
    ref, off = ref[:n], kicked[:n] - ref[:n]
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise RjError("kick times must ascend")
    ends = list(kicks[1:] - guard) + [ref[-1] + period / 2]
    xs, dphis, settles = [], [], []
    for tk, tn in zip(kicks, ends):
        before = off[ref < tk - guard][-n_read:]
        after = off[(ref > tk) & (ref < tn)][-n_read:]
        if before.size < n_read or after.size < n_read or after.size < 2:
            raise RjError(f"kick at {tk * 1e9:.3f} ns: too few crossings around it")
        x = 2 * math.pi * (((tk - ref[ref < tk][-1]) / period) % 1.0)
        xs.append(x)
        dphis.append(-2 * math.pi * (after.mean() - before.mean()) / period)
        settles.append(abs(after[-1] - after[-2]))
    return np.array(xs), np.array(dphis), np.array(settles)


def kick_plan(t_first, period, xs, decks):
    """The kicks (phases xs, fractions of a cycle, in order) shared among `decks` kicked decks, in contiguous runs
    of as near equal size as can be (the first ones one longer): [[(k, centre time)] a deck]. In each deck its i-th
    kick falls KICK_CYCLES (i + 1) cycles after t_first (the pre-run's first rising crossing of N1 after WARM), at
    its phase: t_first + ((i + 1) KICK_CYCLES + x) period. Fewer kicks than decks, or no deck, is an error."""
    n = len(xs)
    if decks < 1 or n < decks or not period > 0:
        raise RjError(f"{n} kicks among {decks} decks at a period of {period}")
    size, extra = divmod(n, decks)
    plan, k = [], 0
    for j in range(decks):
        m = size + (j < extra)
        plan.append([(k + i, t_first + ((i + 1) * KICK_CYCLES + xs[k + i]) * period) for i in range(m)])
        k += m
    return plan


def periodic(x, y, grid):
    """y(x) sampled at phases x (rad, any order, distinct mod 2 pi) interpolated linearly and periodically at grid."""
    x = np.mod(np.asarray(x, dtype=float), 2 * math.pi)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape:
        raise RjError("a periodic table needs two or more points, x and y of one length")
    k = np.argsort(x)
    x, y = x[k], y[k]
    if np.any(np.diff(x) <= 0):
        raise RjError("repeated phase in a periodic table")
    xe = np.concatenate(([x[-1] - 2 * math.pi], x, [x[0] + 2 * math.pi]))
    ye = np.concatenate(([y[-1]], y, [y[0]]))
    return np.interp(np.mod(grid, 2 * math.pi), xe, ye)


def isf_figures(x, dphi, dq, qmax, n_grid=720):
    """(Gamma on a uniform grid, Gamma_rms, Gamma_dc) from the kicks' phase table: Gamma = dphi qmax / dq."""
    if not (dq > 0 and qmax > 0):
        raise RjError(f"dq ({dq}) and qmax ({qmax}) must be positive")
    grid = 2 * math.pi * (np.arange(n_grid) + 0.5) / n_grid
    g = periodic(x, np.asarray(dphi, dtype=float) * qmax / dq, grid)
    return g, float(np.sqrt(np.mean(g ** 2))), float(np.mean(g))


def loop_gain(f, icp, kvco, n, r, c1, c2, t_ref, tau, pole=0.0):
    """G(j 2 pi f) of model/linear.h: (Icp / 2 pi) Z(s) (2 pi Kvco) / (N s) e^(-s (T/2 + tau)) / (1 + s pole),
    Kvco in Hz/V; tau holds every delay (PFD, divider and the tuning path's), pole the tuning path's (RV-8)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return icp * filter_z(f, r, c1, c2) * kvco / (n * s) * np.exp(-s * (0.5 * t_ref + tau)) / (1 + s * pole)


def filter_z(f, r, c1, c2):
    """Z(j 2 pi f) at VCTRL of the R-C1-C2 filter: (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    ct = c1 + c2
    return (1 + s * r * c1) / (s * ct * (1 + s * r * c1 * c2 / ct))


def gated_psd(s, duty, s_white):
    """A current noise switched on for a fraction `duty` of each REF cycle: its white part times duty, the rest
    (the slow, flicker part) times duty^2."""
    if not 0 <= duty <= 1:
        raise RjError(f"duty {duty} outside 0..1")
    s = np.asarray(s, dtype=float)
    return duty * s_white + duty ** 2 * np.maximum(s - s_white, 0.0)


def crossover(icp, kvco, n, r, c1, c2, t_ref, tau, pole=0.0):
    """f_c (Hz) where |G| = 1 (|G| falls with f: bisection on a log scale, as model/linear.cpp)."""
    lo, hi = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(loop_gain(mid, icp, kvco, n, r, c1, c2, t_ref, tau, pole)) > 1:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def white_fm_jitter(s_f, f_c, f_out):
    """By hand: the rms jitter (s) of a free-running white frequency noise s_f (Hz^2/Hz; S_phi = s_f / f^2) under a
    first-order high-pass at f_c, over all offsets: sqrt(s_f pi / (2 f_c)) / (2 pi f_out)."""
    if not (s_f >= 0 and f_c > 0 and f_out > 0):
        raise RjError(f"white FM: s_f {s_f}, f_c {f_c}, f_out {f_out}")
    return math.sqrt(s_f * math.pi / (2 * f_c)) / (2 * math.pi * f_out)


def header_temp(header):
    """The deck's temperature (C) from its one .temp line."""
    m = re.findall(r"^\.temp\s+(\S+)\s*$", header, re.M)
    if len(m) != 1:
        raise RjError(f"the header has {len(m)} .temp lines, one expected")
    return float(m[0])


def ring_sphi(f, g_n, g_p, s_n, s_p, f_noise, stages=STAGES, f_top=NOISE_FTOP):
    """Free-running S_phi (rad^2/Hz, one-sided) of the ring's own devices at offsets f, and its white and flicker
    parts. g_n, g_p: the devices' effective dphi/dq (rad/C) at the bias points; s_n, s_p: their current PSDs
    (A^2/Hz), one row a bias point, one column a frequency of f_noise. White: <g^2 S(f_top)>; flicker:
    <g sqrt(S(f) - S(f_top))>^2 with S interpolated log-log at f."""
    f = np.asarray(f, dtype=float)
    lf = np.log(np.asarray(f_noise, dtype=float))
    k_top = int(np.argmin(np.abs(np.asarray(f_noise) - f_top)))
    white = np.zeros_like(f)
    flick = np.zeros_like(f)
    for g, s in ((np.asarray(g_n), np.asarray(s_n)), (np.asarray(g_p), np.asarray(s_p))):
        if s.ndim != 2 or s.shape[0] != g.size or s.shape[1] != lf.size or np.any(~(s > 0)):
            raise RjError(f"device PSD table {s.shape} for {g.size} points and {lf.size} frequencies")
        sw = s[:, k_top]
        white += np.mean(g ** 2 * sw)
        sf = np.array([np.exp(np.interp(np.log(f), lf, np.log(row))) for row in s])
        flick += np.mean(g[:, None] * np.sqrt(np.maximum(sf - sw[:, None], 0.0)), axis=0) ** 2
    w = (2 * math.pi * f) ** 2
    return stages * (white + flick) / w, stages * white / w, stages * flick / w


# ---- ngspice files -----------------------------------------------------------------------------------------------

def read_raw(text):
    """An ngspice ASCII raw file (one real plot): (names, array points x variables)."""
    lines = text.splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise RjError("raw file: header incomplete") from None
    if any("complex" in l for l in lines[:iv]):
        raise RjError("raw file: a complex plot, a real one expected")
    names = []
    for l in lines[iv + 1:iv + 1 + nvar]:
        parts = l.strip("\n").split("\t")
        if len(parts) < 3:
            raise RjError(f"raw file: unparsed variable line {l!r}")
        names.append(parts[2])
    toks = " ".join(lines[ival + 1:]).split()
    if len(names) != nvar or len(toks) != npts * (nvar + 1):
        raise RjError(f"raw file: {len(toks)} values for {npts} points of {nvar} variables")
    try:
        data = np.array([float(x) for x in toks]).reshape(npts, nvar + 1)[:, 1:]
    except ValueError:
        raise RjError("raw file: unparsed value") from None
    if not np.all(np.isfinite(data)):
        raise RjError("raw file: non-finite value")
    return names, data


def device_psd(names, data, groups, total="onoise_spectrum"):
    """PSD (A^2/Hz) of each group from ngspice's per-generator noise densities: each device's own total (a name no
    other name extends as name + '_'), grouped by its instance's first level (onoise_<letter>.<inst>....):
    groups maps that instance to a group name; an instance in no group is an error. The groups' sum must give
    the deck's total within 1%. Returns ({group: PSD}, frequency)."""
    if "frequency" not in names or total not in names:
        raise RjError(f"noise plot without frequency or {total}")
    col = {n: k for k, n in enumerate(names)}
    gens = [n for n in names if n.startswith("onoise_") and n != total]
    gset = set(gens)
    tops = [n for n in gens if not any(n[:k] in gset for k in range(8, len(n)) if n[k] == "_")]
    out = {}
    for n in tops:
        m = re.match(r"onoise_\w\.([^.]+)\.", n)
        if not m or m.group(1) not in groups:
            raise RjError(f"noise generator {n} in no group")
        g = groups[m.group(1)]
        out[g] = out.get(g, 0.0) + data[:, col[n]] ** 2
    s_tot = data[:, col[total]] ** 2
    s_sum = sum(out.values())
    if np.any(np.abs(s_sum / s_tot - 1) > 0.01):
        raise RjError("the noise generators' sum differs from the total by over 1%")
    return out, data[:, col["frequency"]]


def subckt_device(netlist, cell, name, nodes):
    """The device `name` of subcircuit `cell` with its four nodes checked against `nodes` (d g s b, as written
    there): (model and parameters as text). A changed cell raises: the deck must be rewritten for it.

    An extracted netlist (every device named X and a number) renumbers its devices and lists each drawn finger
    alone: there the fingers whose gate and bulk are nodes[1] and nodes[3] and whose drain and source are nodes[0]
    and nodes[2] (either way round) stand for it, merged as the benches' netlist is (bench/merge_fingers.py: one
    line, m = their number, each junction the fingers' mean), and they must merge into one line (one model, width
    and length), so that the copy draws the drawn device's current and junctions."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise RjError(f"subcircuit {cell} not in the netlist")
    lines = [line.split() for line in body.group(0).splitlines()[1:-1]]
    for w in lines:
        if w and w[0].upper() == name.upper():
            if [x.upper() for x in w[1:5]] != [x.upper() for x in nodes]:
                raise RjError(f"{cell}.{name}: nodes {w[1:5]}, {nodes} expected")
            return " ".join(w[5:])
    if not all(re.fullmatch(r"X\d+", w[0], re.I) for w in lines if w and w[0][:1].upper() in "XM"):
        raise RjError(f"{name} not in {cell}")           # a schematic: its devices have their names
    try:
        merged, _, _ = merge_fingers.merge(body.group(0))
    except merge_fingers.MergeError as exc:
        raise RjError(f"{cell}: {exc}") from exc
    d, g, s_, b = (x.upper() for x in nodes)
    found = [w for w in (line.split() for line in merged.splitlines()) if merge_fingers.is_mos(w)
             and w[2].upper() == g and w[4].upper() == b and sorted((w[1].upper(), w[3].upper())) == sorted((d, s_))]
    if len(found) != 1:
        raise RjError(f"{cell}: {len(found)} merged devices with {name}'s nodes {nodes}, one needed (no finger, or "
                      "fingers of unlike model or size)")
    params = found[0][5:]
    if found[0][1].upper() != d:                         # the merged line's drain is the device's source
        swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
        params = [swap.get(kv.split("=", 1)[0], kv.split("=", 1)[0]) + "=" + kv.split("=", 1)[1] if "=" in kv
                  else kv for kv in params]
    return " ".join(params)


# ---- decks -------------------------------------------------------------------------------------------------------

def _pwl_kicks(times, dq=DQ, width=KICK_W):
    a = dq / (width - 1e-12)
    pts = ["0 0"]
    for tc in times:
        t0 = tc - width / 2
        pts += [f"{t0:.7e} 0", f"{t0 + 1e-12:.7e} {a:.6e}", f"{t0 + width - 1e-12:.7e} {a:.6e}",
                f"{t0 + width:.7e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def isf_deck(e, band, vctrl, period, t_stop, save, kicks=None):
    """The oscillator path at `band`, VCTRL held; kicks = {node: [centre times]} (current into the node)."""
    lines = [f"* ring ISF, band {band}, VCTRL {vctrl:.4f} V, {'kicked' if kicks else 'reference'}",
             e["header"], e["netlist"], f".param code={band} vc={vctrl:.5f}",
             "vdd vdd 0 {vdd}", "vddr vddr 0 {vdd}", "vc vctrl 0 {vc}"] + mc.osc_path()
    for k, (node, times) in enumerate((kicks or {}).items()):
        lines.append(f"ikick{k} 0 {node} {_pwl_kicks(times)}")
    step = period / STEPS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option method=trap reltol=1e-4",
              f"tran {step:.5e} {t_stop:.6e} 0 {step:.5e}",
              f"wrdata {save} v(xr.n1) v(xr.n3) v(xr.vr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_deck(e, points):
    """The ring's inverter devices at bias points [(v_in, v_out, v_rail)], each drain held through its own meter:
    per point one .noise of the NMOS (plot noise{4j+1}) and one of the PMOS (noise{4j+3})."""
    nm = subckt_device(e["netlist"], "pll_ring", "XMNI1", ["N1", "N3", "VSS", "VSS"])
    pmos = subckt_device(e["netlist"], "pll_ring", "XMPI1", ["N1", "N3", "VR", "VDD"])
    v0 = points[0]
    lines = ["* the ring's inverter devices at the cycle's bias points", e["header"], e["netlist"],
             "vdd vdd 0 {vdd}", f"vg g 0 dc {v0[0]:.5f} ac 1", f"vvr vr 0 {v0[2]:.5f}",
             f"vdn dn0 0 {v0[1]:.5f}", f"vdp dp0 0 {v0[1]:.5f}", "vmn dn0 dn 0", "vmp dp0 dp 0",
             f"xmn dn g 0 0 {nm}", f"xmp dp g vr vdd {pmos}", "hn on 0 vmn 1", "hp op 0 vmp 1",
             ".control", "set num_threads=1", "set wr_singlescale"]
    for j, (vi, vo, vr) in enumerate(points):
        lines += [f"alter vg dc={vi:.5f}", f"alter vdn dc={vo:.5f}", f"alter vdp dc={vo:.5f}",
                  f"alter vvr dc={vr:.5f}",
                  f"noise v(on) vg {NOISE_SWEEP}", f"setplot noise{4 * j + 1}",
                  f"wrdata rj_inv_n{j}.txt onoise_spectrum",
                  f"noise v(op) vg {NOISE_SWEEP}", f"setplot noise{4 * j + 3}",
                  f"wrdata rj_inv_p{j}.txt onoise_spectrum"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def control_deck(e, vctrl, vr):
    """pll_bias, pll_vi and osc_path's loads, and a copy of the ring's source XMS into VR held at `vr`: the ring's
    current and its noise (per generator, ASCII raw rj_ctl.raw); VCTRL the input."""
    ms = subckt_device(e["netlist"], "pll_ring", "XMS", ["VR", "VBP", "VDD", "VDD"])
    lines = ["* the ring's current: bias, V-to-I and the ring's source into VR held", e["header"], e["netlist"],
             "vdd vdd 0 {vdd}", f"vctl vctrl 0 dc {vctrl:.5f} ac 1",
             "xbias ib_vi ib_cp vlo vmid vhi vdd 0 pll_bias",
             "xvi vctrl ib_vi vbp vbn iref_cp vdd 0 pll_vi",
             f"xlcp ib_cp ib_cp vdd vdd {mc.PMOS_DIODE}",
             "xlir iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
             f"xms vrm vbp vdd vdd {ms}", "vmr vrm vrh 0", f"vrh vrh 0 {vr:.5f}", "hm nout 0 vmr 1",
             ".control", "set num_threads=1", "op", 'echo "iring $&i(vmr)"',
             f"noise v(nout) vctl {NOISE_SWEEP} 1", "setplot noise1", "set filetype=ascii", "write rj_ctl.raw all",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(e, vctrl, trim):
    """pll_cp fed by pll_bias and pll_vi (VCTRL held), its output into VCTRL held through a meter: .noise with UP
    and DN held on (rj_cp_on.raw), then off (rj_cp_off.raw)."""
    vdd = e["vdd"]
    b = [(trim >> i) & 1 for i in range(3)]
    lines = ["* the pump's output current noise, held on and held off", e["header"], e["netlist"],
             "vdd vdd 0 {vdd}", f"vctl vctrl 0 dc {vctrl:.5f} ac 1",
             "xbias ib_vi ib_cp vlo vmid vhi vdd 0 pll_bias",
             "xvi vctrl ib_vi vbp vbn iref_cp vdd 0 pll_vi", "cvbp vbp vdd 0.2p", "cvbn vbn 0 0.2p",
             f"vup up 0 {vdd}", "vupn upn 0 0", f"vdn dn 0 {vdd}", "vdnn dnn 0 0"]
    lines += [f"vt{i} t{i} 0 {vdd * b[i]}" for i in range(3)]
    lines += ["xcp up upn dn dnn iref_cp ib_cp t0 t1 t2 cpo vdd 0 pll_cp", "vmc cpo vh 0", f"vh vh 0 {vctrl:.5f}",
              "hm nout 0 vmc 1",
              ".control", "set num_threads=1", "set filetype=ascii",
              "op", 'echo "cpon $&i(vmc)"',
              f"noise v(nout) vctl {NOISE_SWEEP} 1", "setplot noise1", "write rj_cp_on.raw all",
              "alter vup dc=0", f"alter vupn dc={vdd}", "alter vdn dc=0", f"alter vdnn dc={vdd}",
              "op", 'echo "cpoff $&i(vmc)"',
              f"noise v(nout) vctl {NOISE_SWEEP} 1", "setplot noise3", "write rj_cp_off.raw all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(e, vctrl):
    """pll_lf free (PRE = 00), taps from pll_bias: VCTRL's open-circuit noise (rj_lf.raw), tied to the lock point
    by a noiseless 1 TOhm."""
    lines = ["* the loop filter's noise at VCTRL, free", e["header"], e["netlist"], "vdd vdd 0 {vdd}",
             "xbias ib_vi ib_cp vlo vmid vhi vdd 0 pll_bias",
             f"xdv ib_vi ib_vi vdd vdd {mc.PMOS_DIODE}", f"xdc ib_cp ib_cp vdd vdd {mc.PMOS_DIODE}",
             "vp0 pre0 0 0", "vp1 pre1 0 0", "xlf vctrl vc vlo vmid vhi pre0 pre1 pre vdd 0 pll_lf", "cpre pre 0 5f",
             f"vl vl 0 dc {vctrl:.5f} ac 1", "rtie vctrl vl 1e12 noisy=0",
             ".control", "set num_threads=1", "set filetype=ascii", "op",
             f"noise v(vctrl) vl {NOISE_SWEEP} 1", "setplot noise1", "write rj_lf.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- the estimate ------------------------------------------------------------------------------------------------

def sweep_lines(out):
    """{N: (band, v_lock, icp, kvco, trim)} from pllmodel sweep's comments (the cold start's band and trim)."""
    lin = re.compile(r"^# N = (\d+) linear: lock point (\S+) V in band (\d+), Icp (\S+) uA, Kvco (\S+) MHz/V", re.M)
    cold = {int(m.group(1)): int(m.group(2))
            for m in re.finditer(r"^# N = (\d+): cold start chose band \d+, trim (\d+)", out, re.M)}
    res = {}
    for m in lin.finditer(out):
        n = int(m.group(1))
        try:
            v, icp, kvco = float(m.group(2)), float(m.group(4)) * 1e-6, float(m.group(5)) * 1e6
        except ValueError:
            raise RjError(f"unparsed linear line for N = {n}") from None
        if n not in cold or not (icp > 0 and kvco > 0 and 0 < v):
            raise RjError(f"N = {n}: no cold-start trim or an impossible linear line")
        res[n] = (int(m.group(3)), v, icp, kvco, cold[n])
    if N_RJ not in res:
        raise RjError(f"the model's sweep has no linear line at N = {N_RJ}")
    return res


def _run(deck, name, folder, minutes, noise=False):
    """One deck; a .noise deck must have run on the default sparse solver (KLU breaks .noise)."""
    log, _ = pb.run(deck, name, folder, minutes=minutes)
    solvers = set(re.findall(r"Using (\S+).* as Direct Linear Solver", log))
    if noise and solvers != {"SPARSE"}:
        raise RjError(f"{name}: .noise ran on {sorted(solvers) or 'an unnamed solver'}, the sparse solver expected")
    return log


def _echo(log, key):
    rows = pb.values(log, key)
    if len(rows) != 1 or len(rows[0]) != 1 or not math.isfinite(rows[0][0]):
        raise RjError(f"{key}: {rows} (one value expected)")
    return rows[0][0]


def _ring_isf(e, band, vctrl, pool, n=N_RJ):
    """The ISF runs at N's lock point (band, VCTRL held): (tables and bias points). Raises RjError on any unpaired or
    unsettled reading."""
    d = e["dir"]
    t_est = 1.0 / (n * pb.F_REF)
    pre_stop = WARM + 14 * t_est
    _run(isf_deck(e, band, vctrl, t_est, pre_stop, "rj_pre.txt"), "rj_pre", d, 5)
    t, (n1, _, vr) = pm.read_wrdata(d / "rj_pre.txt", 3, single_scale=True)
    late = t > WARM
    level = 0.5 * float(np.mean(vr[late]))
    c = crossings_cubic(t, n1, level)
    c = c[c > WARM]
    if c.size < 8:
        raise RjError(f"pre-run: {c.size} rising crossings of N1 after {WARM * 1e9:.0f} ns")
    period = float(np.mean(np.diff(c)))
    t_first = c[0]
    nodes = ["xr.n1"] * ISF_NODE_KICKS + ["xr.vr"] * ISF_RAIL_KICKS
    xs = [(j + 0.5) / ISF_NODE_KICKS for j in range(ISF_NODE_KICKS)] + \
         [(j + 0.5) / ISF_RAIL_KICKS for j in range(ISF_RAIL_KICKS)]
    plan = kick_plan(t_first, period, xs, ISF_KICK_DECKS)
    times = [t for chunk in plan for _, t in chunk]          # kick_plan's runs are contiguous, in kick order
    t_stop = max(chunk[-1][1] for chunk in plan) + (KICK_CYCLES + 0.5) * period
    fr = pool.submit(_run, isf_deck(e, band, vctrl, period, t_stop, "rj_isf_ref.txt"), "rj_isf_ref", d, 10)
    fks = []
    for j, chunk in enumerate(plan):
        kicks = {}
        for k, t in chunk:
            kicks.setdefault(nodes[k], []).append(t)
        fks.append(pool.submit(_run, isf_deck(e, band, vctrl, period, t_stop, f"rj_isf_kick{j}.txt", kicks),
                               f"rj_isf_kick{j}", d, 10))
    fr.result()
    for f in fks:
        f.result()
    tr, (n1r, n3r, vrr) = pm.read_wrdata(d / "rj_isf_ref.txt", 3, single_scale=True)
    level = 0.5 * float(np.mean(vrr[tr > WARM]))
    cr = crossings_cubic(tr, n1r, level)
    per = float(np.mean(np.diff(cr[cr > WARM])))
    x, dphi, settle = (np.zeros(len(xs)) for _ in range(3))
    for j, chunk in enumerate(plan):
        tk, (n1k, _, _) = pm.read_wrdata(d / f"rj_isf_kick{j}.txt", 3, single_scale=True)
        ks = [k for k, _ in chunk]
        x[ks], dphi[ks], settle[ks] = kick_shifts(cr, crossings_cubic(tk, n1k, level), [t for _, t in chunk], per,
                                                  guard=KICK_W / 2)
    big = float(np.max(np.abs(dphi))) * per / (2 * math.pi)
    if np.any(settle > SETTLE_FRAC * big + 2e-15):
        raise RjError(f"a kick's phase had not settled before the next (largest change {np.max(settle) * 1e15:.2f} fs "
                      f"against {big * 1e15:.0f} fs)")
    # bias points: the cycle before the first kick (unkicked run), N1's rising crossing as phase 0
    c0 = cr[cr < min(times) - period][-1]
    tb = c0 + (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS * per
    points = [(float(np.interp(tj, tr, n3r)), float(np.interp(tj, tr, n1r)), float(np.interp(tj, tr, vrr)))
              for tj in tb]
    m = (tr > WARM) & (tr < min(times))
    with open(d / "rj_isf.txt", "w") as fh:
        fh.write(f"# kick node, phase (rad), dphi (rad) for {DQ:.3g} C, settle (fs); period {per:.6e} s\n")
        for k in range(len(times)):
            fh.write(f"{'n1' if k < ISF_NODE_KICKS else 'vr'} {x[k]:.5f} {dphi[k]:.6e} {settle[k] * 1e15:.3f}\n")
    return {"period": per, "x_n1": x[:ISF_NODE_KICKS], "d_n1": dphi[:ISF_NODE_KICKS],
            "x_vr": x[ISF_NODE_KICKS:], "d_vr": dphi[ISF_NODE_KICKS:], "points": points,
            "vr": float(np.mean(vrr[m])), "swing": (float(np.min(n1r[m])), float(np.max(n1r[m]))),
            "settle": float(np.max(settle)), "big": big}


def _wr_psd(path, freqs):
    """A device's PSD (A^2/Hz) from its wrdata file, on the sweep's frequencies."""
    f, (s,) = pm.read_wrdata(path, 1, single_scale=True)
    if f.size != freqs.size or not np.allclose(f, freqs, rtol=1e-6) or np.any(~(s > 0)):
        raise RjError(f"{path}: not the sweep's {freqs.size} frequencies, or a zero density")
    return s ** 2


# The corners where the worst N other than 16 is simulated at its own lock point (RV-13): the random-jitter rows'
OWN_WORST_CORNERS = ("slow",)
# The corners where CI's model bench makes the estimate at all: the random-jitter rows' (the specification sets random
# jitter at the slow corner); bench/model.py's mode model_rj (`make rj-corners`, outside CI) makes it at any corner
RJ_CORNERS = ("slow",)


def estimate(e, params, sweep_out):
    """The estimate at this corner: N = 16 at its own lock point, every N from N = 16's sources scaled, then the
    worst N other than 16 (by that scaled ranking) at its own lock point, its runs in $SIGNOFF_DIR/rj_n<N>/. Prints
    the figures; writes rj_pn.txt (N = 16) and rj_n<N>/rj_pn.txt (the worst N). The row's figure rj_ps is
    row_figure's: each N's best estimate (its own where simulated, else scaled), the largest. Returns
    {name: value}."""
    t0 = time.time()
    lines = sweep_lines(sweep_out)
    band, v_lock, _, _, trim = lines[N_RJ]
    p16 = lock_point(e, params, N_RJ, lines[N_RJ], simulate(e, band, v_lock, trim, N_RJ))
    write_pn(e["dir"], params, p16)
    print("# random jitter, model estimate (not a transient's jitter): ISF from charge kicks in one transient, sources "
          "by .noise at the cycle's bias points, each through the linear loop's transfer, 10 kHz..25 MHz")
    print_point(p16, "")
    print(f"rj_n16_ps = {p16['rj_tot'] * 1e12:.3f}")
    scaled = scaled_figures(params, lines, p16)
    for n, r in scaled.items():
        print(f"# N = {n} (N = {N_RJ}'s sources scaled, that N's loop): rj {r * 1e12:.2f} ps")
    worst = worst_scaled(scaled)
    print(f"rj_worstn = {worst}\nrj_worstn_scaled_ps = {scaled[worst] * 1e12:.3f}")
    if e["corner"] not in OWN_WORST_CORNERS:
        # the rows are judged at slow only: elsewhere the worst N reads its scaled figure (within 4% of its own at
        # tt and 1% at fast, model bench runs of 2026-12-23), and the bench saves the worst N's own runs
        n_row, r_row = row_figure({N_RJ: p16["rj_tot"]}, scaled)
        print(f"# the worst N's own lock point is simulated at {', '.join(OWN_WORST_CORNERS)} only (the rows' corner); "
              f"the row reads N = {n_row} ({'its own lock point' if n_row == N_RJ else 'scaled'})")
        print(f"rj_row_n = {n_row}")
        print(f"rj_ps = {r_row * 1e12:.3f}")
        print(f"rj_s = {time.time() - t0:.0f}")
        return {"rj": p16["rj_tot"], **p16["rj"], "isf_rms": p16["g_rms"], "isf_dc": p16["g_dc"],
                "rj_worstn": worst, "rj_worstn_own": None, "rj_worstn_scaled": scaled[worst],
                "rj_row_n": n_row, "rj_row": r_row}
    # the worst N at its own lock point: its band, VCTRL and rail, the same decks
    t1 = time.time()
    sub = e["dir"] / f"rj_n{worst}"
    sub.mkdir(exist_ok=True)
    ew = dict(e, dir=sub)
    band, v_lock, _, _, trim = lines[worst]
    pw = lock_point(ew, params, worst, lines[worst], simulate(ew, band, v_lock, trim, worst))
    write_pn(sub, params, pw)
    print(f"# the worst N other than {N_RJ} by the scaled ranking, N = {worst}, at its own lock point (runs in "
          f"rj_n{worst}/)")
    print_point(pw, "worstn_")
    print(f"rj_worstn_own_ps = {pw['rj_tot'] * 1e12:.3f}")
    print(f"# N = {worst}: own {pw['rj_tot'] * 1e12:.2f} ps against scaled {scaled[worst] * 1e12:.2f} ps "
          f"({100 * (pw['rj_tot'] / scaled[worst] - 1):+.0f}%)")
    print(f"rj_worstn_s = {time.time() - t1:.0f}")
    # the row: each N's best estimate (its own lock point where simulated, else N = 16's sources scaled), the worst
    n_row, r_row = row_figure({N_RJ: p16["rj_tot"], worst: pw["rj_tot"]}, scaled)
    print(f"# the row reads N = {n_row} ({'its own lock point' if n_row in (N_RJ, worst) else 'scaled'})")
    print(f"rj_row_n = {n_row}")
    print(f"rj_ps = {r_row * 1e12:.3f}")
    print(f"rj_s = {time.time() - t0:.0f}")
    return {"rj": p16["rj_tot"], **p16["rj"], "isf_rms": p16["g_rms"], "isf_dc": p16["g_dc"],
            "rj_worstn": worst, "rj_worstn_own": pw["rj_tot"], "rj_worstn_scaled": scaled[worst],
            "rj_row_n": n_row, "rj_row": r_row}


def simulate(e, band, v_lock, trim, n=N_RJ):
    """Every ngspice run of the estimate at one lock point (band, VCTRL, the cold start's trim; N sets the ISF
    pre-run's first guess of the period), in e['dir']: (ISF tables and bias points, the control deck's log)."""
    d = e["dir"]
    with cf.ThreadPoolExecutor(max_workers=1 + ISF_KICK_DECKS) as pool:    # the ISF's decks side by side
        f_cp = pool.submit(_run, pump_deck(e, v_lock, trim), "rj_cp", d, 5, True)
        f_lf = pool.submit(_run, filter_deck(e, v_lock), "rj_lf", d, 5, True)
        f_cp.result()
        f_lf.result()
        isf = _ring_isf(e, band, v_lock, pool, n)
        f_ctl = pool.submit(_run, control_deck(e, v_lock, isf["vr"]), "rj_ctl", d, 5, True)
        f_inv = pool.submit(_run, inverter_deck(e, isf["points"]), "rj_inv", d, 5, True)
        log_ctl, _ = f_ctl.result(), f_inv.result()
    return {"isf": isf, "log_ctl": log_ctl}


def loop_params(params):
    """The loop's keyword arguments of loop_gain and crossover (all but Icp, Kvco and N) from the parameter file."""
    return dict(r=params["r_ohm"], c1=params["c1_f"], c2=params["c2_f"], t_ref=1 / params["f_ref"],
                tau=params["pfd_delay"] + params["div_delay"] + params["tune_delay"], pole=params["tune_pole"])


def _closed(f, n, icp, kvco, loop):
    """|1 / (1 + G)|^2 of N's loop at offsets f."""
    return np.abs(1 / (1 + loop_gain(f, icp, kvco, n, **loop))) ** 2


def lock_point(e, params, n, line, sim):
    """One N's estimate from its runs' files in e['dir'] (simulate at that N's lock point, line = its sweep line
    (band, v_lock, icp, kvco, trim)): the free-running S_phi by source on the offset grid, the ISF's and the hand
    figures, and the jitter by source through N's own loop. Returns a dict."""
    d = e["dir"]
    band, v_lock, icp, kvco, trim = line
    f_out = n * params["f_ref"]
    isf, log_ctl = sim["isf"], sim["log_ctl"]
    # the ring's current and its noise, grouped
    i_ring = _echo(log_ctl, "iring")
    if not i_ring > 0:
        raise RjError(f"the ring's current {i_ring} A is not positive")
    names, data = read_raw((d / "rj_ctl.raw").read_text())
    ctl, fn = device_psd(names, data, {"xms": "ringsrc", "xvi": "vi", "xlcp": "vi", "xlir": "vi", "xbias": "bias"})
    gain = data[:, names.index("onoise_spectrum")] / data[:, names.index("inoise_spectrum")]
    g_vi = float(gain[0])
    k_i = kvco / g_vi                                            # Hz/A
    # the pump: on and off, gated by the reset pulse
    duty = params["pfd_reset"] * params["f_ref"]
    pump = {}
    for tag, dt in (("on", duty), ("off", 1 - duty)):
        nm, da = read_raw((d / f"rj_cp_{tag}.raw").read_text())
        grp, fcp = device_psd(nm, da, {"xcp": "pump", "xbias": "bias", "xvi": "vi"})
        if not np.allclose(fcp, fn):
            raise RjError("the pump's and the control deck's noise sweeps differ")
        for g, s in grp.items():
            pump[g] = pump.get(g, 0.0) + gated_psd(s, dt, s[-1])
    nm, da = read_raw((d / "rj_lf.raw").read_text())
    lf, flf = device_psd(nm, da, {"xlf": "filter", "xbias": "filter", "xdv": "filter", "xdc": "filter"})
    r_share = sum(da[:, k] ** 2 for k, n_ in enumerate(nm) if re.fullmatch(r"onoise_\w\.xlf\.xr\w*\.\w+", n_))
    # the ring's own devices at the bias points
    s_n = np.array([_wr_psd(d / f"rj_inv_n{j}.txt", fn) for j in range(NOISE_POINTS)])
    s_p = np.array([_wr_psd(d / f"rj_inv_p{j}.txt", fn) for j in range(NOISE_POINTS)])
    xb = 2 * math.pi * (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS
    g1 = periodic(isf["x_n1"], isf["d_n1"] / DQ, xb)
    gvr = periodic(isf["x_vr"], isf["d_vr"] / DQ, xb)
    f_isf = 1.0 / isf["period"]
    qmax = i_ring / (STAGES * f_isf)
    if DQ > DQ_MAX_FRAC * qmax:
        raise RjError(f"kick {DQ * 1e15:.2f} fC over {DQ_MAX_FRAC:.0%} of q_max {qmax * 1e15:.1f} fC")
    _, g_rms, g_dc = isf_figures(isf["x_n1"], isf["d_n1"], DQ, qmax)
    rail_dc = float(np.mean(isf["d_vr"])) * qmax / DQ            # Gamma of the rail VR, mean over the cycle
    rail = float(np.mean(isf["d_vr"])) / DQ / (2 * math.pi * k_i)
    # phase noise by source at offsets f
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), GRID)
    loop = loop_params(params)

    def interp(s):
        return np.exp(np.interp(np.log(f), np.log(fn), np.log(s)))

    ring_tot, ring_w, ring_fl = ring_sphi(f, g1, g1 - gvr, s_n, s_p, fn)
    zsq = np.abs(filter_z(f, loop["r"], loop["c1"], loop["c2"])) ** 2
    zero = np.full(fn.size, 1e-60)

    def ring_current(g):                     # into the ring's rail: K_I
        return k_i ** 2 * interp(ctl.get(g, zero)) / f ** 2

    def pump_current(g):                     # into VCTRL, gated: Z, then Kvco
        return kvco ** 2 * zsq * interp(pump.get(g, zero)) / f ** 2

    free = {"ring": ring_tot,
            "ringsrc": ring_current("ringsrc"),
            "vi": ring_current("vi") + pump_current("vi"),
            "bias": ring_current("bias") + pump_current("bias"),
            "pump": pump_current("pump"),
            "filter": kvco ** 2 * interp(lf["filter"]) / f ** 2}
    parts = {"ring_white": ring_w, "ring_flicker": ring_fl}
    h = _closed(f, n, icp, kvco, loop)
    rj = {s: jitter_rms(f, 10 * np.log10(free[s] * h / 2), f_out) for s in SOURCES}
    for s, v in parts.items():
        rj[s] = jitter_rms(f, 10 * np.log10(v * h / 2), f_out)
    rj_tot = math.sqrt(sum(rj[s] ** 2 for s in SOURCES))
    # hand figures: white FM under a first-order high-pass at f_c for the ring's current (its PSD at f_c) and for
    # the filter's resistor (4 k T R); the ring's white noise with the classical Gamma_rms = 1/sqrt(2 * 3)
    f_c = crossover(icp, kvco, n, **loop)
    s_ctl_fc = sum(float(np.exp(np.interp(math.log(f_c), np.log(fn), np.log(ctl[g])))) for g in ctl)
    kt = 1.380649e-23 * (header_temp(e["header"]) + 273.15)
    k_top = int(np.argmin(np.abs(fn - NOISE_FTOP)))
    sw_mean = float(np.mean(s_n[:, k_top] + s_p[:, k_top]))
    k1m = int(np.argmin(np.abs(f - 1e6)))
    return {"n": n, "line": line, "f_out": f_out, "f": f, "free": free, "parts": parts, "h": h, "rj": rj,
            "rj_tot": rj_tot, "isf": isf, "i_ring": i_ring, "g_vi": g_vi, "k_i": k_i, "duty": duty,
            "f_isf": f_isf, "qmax": qmax, "g_rms": g_rms, "g_dc": g_dc, "rail_dc": rail_dc, "rail": rail,
            "f_c": f_c, "k1m": k1m, "ring_tot": ring_tot,
            "rj_ctl": math.sqrt(rj["ringsrc"] ** 2 + rj["vi"] ** 2 + rj["bias"] ** 2),
            "rj_ctl_hand": white_fm_jitter(k_i ** 2 * s_ctl_fc, f_c, f_out),
            "rj_lf_hand": white_fm_jitter(kvco ** 2 * 4 * kt * params["r_ohm"], f_c, f_out),
            "pn_hand": 10 * math.log10(STAGES / (2 * STAGES) * sw_mean / (8 * math.pi ** 2 * 1e12 * qmax ** 2)),
            "r_share": float(np.mean(r_share / lf["filter"]))}


def write_pn(folder, params, p):
    """The L(f) table by source of one lock point (p from lock_point) into folder/rj_pn.txt."""
    band, v_lock = p["line"][:2]
    f, free, h = p["f"], p["free"], p["h"]
    with open(folder / "rj_pn.txt", "w") as fh:
        fh.write(f"# phase noise by source, model estimate (ISF + .noise, linear loop), corner {params['corner']}, "
                 f"N = {p['n']}, band {band}, VCTRL {v_lock:.4f} V\n")
        fh.write("# f_hz L_total " + " ".join(f"L_{s}" for s in SOURCES) + " L_ring_free (dBc/Hz)\n")
        tot = sum(free[s] for s in SOURCES) * h
        for k in range(f.size):
            fh.write(f"{f[k]:.6e} {10 * math.log10(tot[k] / 2):.3f} "
                     + " ".join(f"{10 * math.log10(free[s][k] * h[k] / 2):.3f}" for s in SOURCES)
                     + f" {10 * math.log10(p['ring_tot'][k] / 2):.3f}\n")


def print_point(p, w):
    """One lock point's figures; w = '' for N = 16 (the names as before), 'worstn_' for the worst N
    (isf_worstn_rms, rj_worstn_ring_ps, ...)."""
    band, v_lock, icp, kvco, trim = p["line"]
    isf, k1m, free = p["isf"], p["k1m"], p["free"]
    print(f"# N = {p['n']}: band {band}, VCTRL {v_lock:.4f} V, Icp {icp * 1e6:.2f} uA (trim {trim}), Kvco "
          f"{kvco / 1e6:.1f} MHz/V; ISF run at {p['f_isf'] / 1e6:.1f} MHz ({p['f_out'] / 1e6:.0f} MHz the lock "
          f"point's), VR {isf['vr']:.4f} V, N1 {isf['swing'][0]:.3f}..{isf['swing'][1]:.3f} V; I_ring "
          f"{p['i_ring'] * 1e6:.1f} uA, g_vi {p['g_vi'] * 1e6:.1f} uA/V, K_I {p['k_i'] / 1e12:.3f} MHz/uA; pump duty "
          f"{p['duty']:.4f}; kicks settled to {isf['settle'] * 1e15:.2f} fs (largest shift {isf['big'] * 1e15:.0f} fs)")
    print(f"isf_{w}rms = {p['g_rms']:.4f}\nisf_{w}dc = {p['g_dc']:.4f}")
    if not w:
        print(f"isf_hand_rms = {1 / math.sqrt(2 * STAGES):.4f}")
    print(f"qmax_{w}fc = {p['qmax'] * 1e15:.2f}")
    print(f"isf_{w}rail_dc = {p['rail_dc']:.4f}")
    print(f"isf_{w}rail_ratio = {p['rail']:.3f}")
    print(f"# hand figures: white FM through a first-order high-pass at f_c = {p['f_c'] / 1e6:.3f} MHz (N = "
          f"{p['n']}'s crossover), all offsets; the ring's white noise with Gamma_rms = 1/sqrt(2*3), mean white PSD "
          "of its devices")
    print(f"rj_{w}ctl_ps = {p['rj_ctl'] * 1e12:.3f}\nrj_{w}ctl_hand_ps = {p['rj_ctl_hand'] * 1e12:.3f}")
    print(f"rj_{w}filter_hand_ps = {p['rj_lf_hand'] * 1e12:.3f}")
    print(f"pn_{w}ring_white_1mhz_dbc = {10 * math.log10(p['parts']['ring_white'][k1m] / 2):.2f}")
    print(f"pn_{w}ring_white_hand_1mhz_dbc = {p['pn_hand']:.2f}")
    print(f"# free-running at 1 MHz (model estimate): ring devices {10 * math.log10(p['ring_tot'][k1m] / 2):.1f} "
          f"dBc/Hz, all sources {10 * math.log10(sum(free[s][k1m] for s in SOURCES) / 2):.1f} dBc/Hz; the filter's "
          f"resistor carries {100 * p['r_share']:.0f}% of the filter's PSD (mean over the sweep)")
    for s in SOURCES + ("ring_white", "ring_flicker"):
        print(f"rj_{w}{s}_ps = {p['rj'][s] * 1e12:.3f}")


def scaled_figures(params, lines, p16):
    """{N: rj (s)} for every N of the sweep from N = 16's sources scaled: the ring's phase noise by (N / 16)^2, the
    control path's by (Kvco_N / Kvco_16)^2 (K_I and Kvco), each through N's own loop (the N line's Icp and Kvco)."""
    kvco = p16["line"][3]
    f, free = p16["f"], p16["free"]
    loop = loop_params(params)
    out = {}
    for n, (_, _, icp_n, kvco_n, _) in sorted(lines.items()):
        ks = (kvco_n / kvco) ** 2
        fs = (n / N_RJ) ** 2
        sphi = (free["ring"] * fs + ks * sum(free[s] for s in SOURCES if s != "ring")) * _closed(f, n, icp_n, kvco_n,
                                                                                                   loop)
        out[n] = jitter_rms(f, 10 * np.log10(sphi / 2), n * params["f_ref"])
    return out


def _figures(table, what):
    """A {N: rj} table checked: integer N, every figure finite and positive."""
    if not isinstance(table, dict) or not table:
        raise RjError(f"{what}: no figures")
    for n, r in table.items():
        if isinstance(n, bool) or not isinstance(n, int) or n <= 0:
            raise RjError(f"{what}: N = {n!r} is not a division ratio")
        if not (isinstance(r, (int, float)) and math.isfinite(r) and r > 0):
            raise RjError(f"{what}: N = {n}: figure {r!r} is not a positive jitter")
    return table


def worst_scaled(scaled, exclude=N_RJ):
    """The N (other than `exclude`, simulated on its own already) with the largest scaled figure; on a tie the
    lower N. Every N of the sweep must have its figure, `exclude` among them."""
    _figures(scaled, "scaled figures")
    if exclude not in scaled:
        raise RjError(f"scaled figures: N = {exclude} missing")
    rest = [n for n in sorted(scaled) if n != exclude]
    if not rest:
        raise RjError(f"scaled figures: no N but {exclude}")
    return max(rest, key=lambda n: (scaled[n], -n))


def row_figure(own, scaled):
    """The row's figure: (N, rj) of the largest best estimate over the sweep's N, where an N simulated at its own
    lock point reads that figure (own) and every other N reads N = 16's sources scaled to it (scaled); on a tie the
    lower N. N = 16 must be among the own figures, and every own N in the sweep. So the row is never read below a
    scaled figure without a simulation of that N behind it."""
    _figures(own, "own figures")
    _figures(scaled, "scaled figures")
    if N_RJ not in own:
        raise RjError(f"own figures: N = {N_RJ} missing")
    stray = sorted(set(own) - set(scaled))
    if stray:
        raise RjError(f"own figures at N = {stray}, not in the sweep")
    best = {n: own.get(n, scaled[n]) for n in scaled}
    n = max(sorted(best), key=lambda k: (best[k], -k))
    return n, best[n]
