"""Charge against phase of the PFD and charge pump (transistors), and the arithmetic that reads it.

Product code shared by the pump bench (bench/pump.py) and the model bench, which builds its parameter file from
sweep() (pump_phase, pump_charge, pump_icp, pfd_reset, pfd_delay). Python 3.11 and numpy only.

Every deck here is built on one fixture, the same devices in the same order: pll_bias, pll_vi, the kit buffers that
drive REF, FB and the control lines, pll_pfd, pll_cp, pll_fcpump and pll_lf. With signoff's mismatch header each
instance draws its own sample in order, so every deck of one run sees the same chip. The decks in which no control
line switches (the crossing decks and the ripple) drive those lines with static levels, each left-out buffer's
draws made in its place (fixture's levels), so that they too see that chip.

Conventions: phase p > 0 when REF leads FB (FB's edge later, UP the longer pulse); charge > 0 into VCTRL (the
pump's current through the 0 V meter `vmeter`, from the pump's VCTRL pin into the held or filter node).
"""
import math
import re

import numpy as np

import pllbench as pb

T_REF = 1.0 / pb.F_REF
# -300 .. +300 ps: 25 ps steps within +-100 ps (the crossing, the dead zone, the model's small-signal points), 50 ps
# beyond (the slope's fit over |p| >= 100 ps); 17 REF cycles instead of 25 (CI time, the pump drawn)
PHASES = [k * 25e-12 for k in (-12, -10, -8, -6, -4, -3, -2, -1, 0, 1, 2, 3, 4, 6, 8, 10, 12)]
EDGE = 50e-12                                       # the sources' edges, ahead of the kit buffers
T_HELD = 12e-9                                      # UP (or DN) held on this long for Icp
TMAX = "500p"                                       # largest time step, between the pulses
METHOD = "trap"
GRID = 20e-12                                       # time step forced around each rising edge (charge accuracy)


# ---- the arithmetic (tested in tests/test_pumpchar.py) --------------------------------------------------------

def _table(phases, charges):
    p = np.asarray(phases, dtype=float)
    q = np.asarray(charges, dtype=float)
    if p.ndim != 1 or q.ndim != 1 or p.size != q.size:
        raise ValueError(f"phases ({p.shape}) and charges ({q.shape}) must be 1-D and of one length")
    if p.size < 3:
        raise ValueError(f"{p.size} points: at least 3 needed")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(q))):
        raise ValueError("a phase or charge is not finite")
    if np.any(np.diff(p) <= 0):
        raise ValueError("phases must ascend")
    return p, q


def zero_crossing(phases, charges):
    """The phase (s) at which the net charge crosses zero, by linear interpolation; the crossing nearest zero
    phase if there are several. Raises ValueError if the charge does not change sign within the table."""
    p, q = _table(phases, charges)
    found = []
    for k in range(p.size - 1):
        if q[k] == 0.0:
            found.append(p[k])
        elif q[k] * q[k + 1] < 0:
            found.append(p[k] - q[k] * (p[k + 1] - p[k]) / (q[k + 1] - q[k]))
    if q[-1] == 0.0:
        found.append(p[-1])
    if not found:
        raise ValueError(f"the charge does not cross zero between {p[0] * 1e12:.0f} and {p[-1] * 1e12:.0f} ps")
    return min(found, key=abs)


def fit_slope(phases, charges, inner=100e-12):
    """Slope (A = C/s) of charge against phase over the linear part: least squares on each side, |p| >= inner
    (so that a dead zone near zero pulls neither down nor up), the mean of the two. Needs two points a side."""
    p, q = _table(phases, charges)
    sides = []
    for sel in (p <= -inner, p >= inner):
        if sel.sum() < 2:
            raise ValueError(f"the linear part |p| >= {inner * 1e12:.0f} ps needs two points a side")
        sides.append(np.polyfit(p[sel], q[sel], 1)[0])
    slope = 0.5 * (sides[0] + sides[1])
    if min(sides) <= 0:
        raise ValueError(f"charge falls with phase (slopes {sides[0]:.3g}, {sides[1]:.3g} A): a swapped edge or sign")
    return float(slope)


def dead_zone(phases, charges, slope, frac=0.5):
    """Width (s) of the phase range around the zero crossing over which the local slope (between neighbouring
    points) is below frac of `slope`: the contiguous steps on either side of the crossing's step, that step
    included. 0 when the step that holds the crossing already has frac of the slope."""
    p, q = _table(phases, charges)
    if not slope > 0:
        raise ValueError(f"slope {slope!r} must be positive")
    p0 = zero_crossing(p, q)
    local = np.diff(q) / np.diff(p)
    k0 = int(np.clip(np.searchsorted(p, p0, side="right") - 1, 0, p.size - 2))
    flat = local < frac * slope
    if not flat[k0]:
        return 0.0
    lo = k0
    while lo > 0 and flat[lo - 1]:
        lo -= 1
    hi = k0
    while hi < flat.size - 1 and flat[hi + 1]:
        hi += 1
    return float(p[hi + 1] - p[lo])


def tone(t, v, f, t0, cycles):
    """Amplitude (peak) of the component of v at frequency f over `cycles` whole periods from t0, fitted by least
    squares together with a straight line (the open loop's drift). t must cover the window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 8:
        raise ValueError("t and v must be 1-D, of one length, with at least 8 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("t must ascend and t, v be finite")
    if not (f > 0 and cycles >= 1 and int(cycles) == cycles):
        raise ValueError("f must be positive and cycles a whole number >= 1")
    t1 = t0 + cycles / f
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    n = int(cycles) * 512
    ts = t0 + (np.arange(n) + 0.5) * (t1 - t0) / n
    vs = np.interp(ts, t, v)
    ph = 2 * math.pi * f * (ts - t0)
    x = (ts - t0) / (t1 - t0)
    basis = np.column_stack([np.ones(n), x, np.cos(ph), np.sin(ph)])   # the drift and the tone, fitted together
    coef, *_ = np.linalg.lstsq(basis, vs, rcond=None)
    c, s = coef[2], coef[3]
    return float(math.hypot(c, s))


def spur_dbc(kvco, a1, f_ref):
    """Reference spur (dBc) of a ripple of amplitude a1 (V, peak) at f_ref on a VCO of gain kvco (Hz/V):
    narrow-band FM, one sideband = beta/2 with beta = kvco a1 / f_ref."""
    if not (kvco > 0 and a1 > 0 and f_ref > 0):
        raise ValueError(f"kvco {kvco!r}, a1 {a1!r} and f_ref {f_ref!r} must be positive")
    return 20 * math.log10(kvco * a1 / (2 * f_ref))


# ---- decks ---------------------------------------------------------------------------------------------------

def _pwl(edges, vdd, high_for=T_REF / 2):
    """A PWL clock: a rising edge at each time in `edges` (EDGE long), falling high_for later."""
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t, 0.0), (t + EDGE, vdd), (t + high_for, vdd), (t + high_for + EDGE, 0.0)]
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if b < a:
            raise ValueError("clock edges overlap")
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def _bits(trim):
    if not 0 <= trim <= 7:
        raise ValueError(f"trim {trim} outside 0..7")
    return [(trim >> i) & 1 for i in range(3)]


# The control lines (HOLD, TRIM0-2, PRE0/1, FCUP, FCDN, LIM) reach the blocks through kit buffers, as the logic drives
# them; a deck in which they never switch (the crossing decks and the ripple) gives them a static level through
# LINE_R and a wire's LINE_C instead (as bench/ring.sp its band bits): 36 of the fixture's 243 MOS devices fewer to
# evaluate at every Newton step, the same DC level on gates that draw no DC current. A mismatch header draws every
# MOS instance's sample in deck order, and ngspice draws each agauss() on the kit's MOS lines of every .if branch:
# 24 a MOS device, BUF1_DRAWS = 96 a sg13g2_buf_1 (a resistor of agauss() value read after one instance, and after
# 0-96 draws of its own, tt mismatch header, ngspice 45, 2026-12-25). Each buffer left out is therefore replaced by a
# subcircuit that draws as many values and simulates nothing, so that every block after it draws the same sample:
# the pump's operating point in a crossing deck so built agreed with the buffered deck's to 1e-12 V (tt sample 1).
# Against the buffered decks (`signoff sim` runs of 2026-12-25): the pump bench's crossings within 0.0003 ps at tt
# (samples 1 and 2) and 0.022 ps at slow (sample 1; its +25 ps charge 0.7 aC apart), the ripple's A1 within 0.005%;
# the cp bench's crossings within 0.015 ps (tt, both temperatures and views); a crossing deck 5-23% and the ripple
# 11-18% less CPU (tt and slow, samples 1 and 2, each deck rerun three times beside the buffered one's).
LEVEL_LINES = (("hold", "holds"), ("t0", "t0s"), ("t1", "t1s"), ("t2", "t2s"), ("p0", "p0s"), ("p1", "p1s"),
               ("fcu", "fcus"), ("fcd", "fcds"), ("lim", "lims"))
LINE_R = "1k"                                       # a static line's source impedance (a driver's, as ring.sp)
LINE_C = "10f"                                      # and its wire
BUF1_DRAWS = 96                                     # mismatch draws of one sg13g2_buf_1 (4 MOS x 24)
_MOS_LIB = re.compile(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(mos_\w+)\s*$", re.I | re.M)


def buffer_draws(header):
    """Mismatch draws a sg13g2_buf_1 makes under `header`: BUF1_DRAWS where its low-voltage MOS section is a
    *_mismatch one, 0 where it is a plain corner (mos_tt, mos_ss, ...) or where the header names no kit (a test's);
    any other section (statistical, or two sections) is refused, as its draws are not known here."""
    sections = _MOS_LIB.findall(header)
    if not sections:
        return 0
    if len(sections) > 1:
        raise ValueError(f"the header loads {len(sections)} MOS sections: {sections}")
    name = sections[0].lower()
    if name.endswith("_mismatch"):
        return BUF1_DRAWS
    if re.fullmatch(r"mos_(tt|ss|ff|sf|fs)", name):
        return 0
    raise ValueError(f"MOS section {sections[0]}: its mismatch draws are not known")


def draws_subckt(n):
    """A subcircuit buf_draws that draws n values (its parameters' agauss(), at each instance) and simulates a
    1 TOhm resistor alone; its instance line is draws_instance's."""
    params = " ".join(f"a{k}=0" for k in range(n))
    return [f".subckt buf_draws n {params}", "rdraws n 0 1e12", ".ends buf_draws"]


def draws_instance(name, n):
    return f"{name} {name}_n buf_draws " + " ".join(f"a{k}='agauss(0,1,1)'" for k in range(n))


def fixture(e, *, ref, fb, trim, vctrl_node, lf_vctrl, pre=(0, 0), hold=0, fc=(0, 0), fc_vc="vc", lim=0,
            levels=False):
    """The shared fixture: same instances, same order, in every deck. REF and FB are PWL sources (50 ps edges)
    through sg13g2_buf_1 cells (a buf_2 on FB once stalled ngspice at an FB edge); HOLD, TRIM and PRE from
    sg13g2_buf_1 cells on DC levels (0 or 1), the lock aid's lines too, or on a source given as text (`fc`); the
    PFD's LIM (its pulse limit, the logic's lock) the same way, 0 or 1 or a source as text (`lim`).
    levels: the nine control lines are static levels through LINE_R and LINE_C, each buffer's mismatch draws made
    in its place (LEVEL_LINES); every one of them must then be 0 or 1, not a source.
    The pump's VCTRL pin is `vctrl_node`, pll_lf's is `lf_vctrl`; the 0 V meter joins them. pll_fcpump's VC pin
    is `fc_vc` (pll_lf's VC unless a deck meters it)."""
    vdd = e["vdd"]
    t = _bits(trim)
    if levels and not all(x in (0, 1) and not isinstance(x, bool) for x in (hold, *pre, *fc, lim)):
        raise ValueError(f"static levels need 0 or 1 on every control line: hold {hold!r}, pre {pre!r}, "
                         f"fc {fc!r}, lim {lim!r}")
    if levels:
        draws = buffer_draws(e["header"])
        drivers = (draws_subckt(draws) if draws else []) + ["* the control lines: static levels (LEVEL_LINES)"]
        for name, src in LEVEL_LINES:
            node = {"t0": "trim0", "t1": "trim1", "t2": "trim2", "p0": "pre0", "p1": "pre1", "fcu": "fcup",
                    "fcd": "fcdn"}.get(name, name)
            if draws:
                drivers.append(draws_instance(f"x{name}buf", draws))
            drivers += [f"r{name}buf {src} {node} {LINE_R}", f"c{name}buf {node} 0 {LINE_C}"]
    else:
        drivers = ["xholdbuf hold holds vddd 0 sg13g2_buf_1",
                   "xt0buf trim0 t0s vddd 0 sg13g2_buf_1",
                   "xt1buf trim1 t1s vddd 0 sg13g2_buf_1",
                   "xt2buf trim2 t2s vddd 0 sg13g2_buf_1",
                   "xp0buf pre0 p0s vddd 0 sg13g2_buf_1",
                   "xp1buf pre1 p1s vddd 0 sg13g2_buf_1",
                   "xfcubuf fcup fcus vddd 0 sg13g2_buf_1",
                   "xfcdbuf fcdn fcds vddd 0 sg13g2_buf_1",
                   "xlimbuf lim lims vddd 0 sg13g2_buf_1"]
    lines = [e["header"], e["netlist"], f".include {pb.STDCELLS}",
             "vdd vdd 0 {vdd}", "vddd vddd 0 {vdd}",
             f"vrefs refs 0 {ref}", f"vfbs fbs 0 {fb}",
             f"vholds holds 0 {vdd * hold}",
             f"vt0s t0s 0 {vdd * t[0]}", f"vt1s t1s 0 {vdd * t[1]}", f"vt2s t2s 0 {vdd * t[2]}",
             f"vp0s p0s 0 {vdd * pre[0]}", f"vp1s p1s 0 {vdd * pre[1]}",
             f"vfcus fcus 0 {fc[0] if isinstance(fc[0], str) else vdd * fc[0]}",
             f"vfcds fcds 0 {fc[1] if isinstance(fc[1], str) else vdd * fc[1]}",
             f"vlims lims 0 {lim if isinstance(lim, str) else vdd * lim}",
             "xbias ib_vi ib_cp vlo vmid vhi vdd 0 pll_bias",
             f"xvi {lf_vctrl} ib_vi vbp vbn iref_cp vdd 0 pll_vi",
             "xrefbuf ref refs vddd 0 sg13g2_buf_1",
             "xfbbuf fb fbs vddd 0 sg13g2_buf_1",
             *drivers,
             "xpfd ref fb pre hold lim up upn dn dnn vdd 0 pll_pfd",
             f"xcp up upn dn dnn iref_cp ib_cp trim0 trim1 trim2 {vctrl_node} vdd 0 pll_cp",
             f"xfc fcup fcdn pre iref_cp {fc_vc} vdd 0 pll_fcpump",
             f"xlf {lf_vctrl} vc vlo vmid vhi pre0 pre1 pre vdd 0 pll_lf",
             f"vmeter {vctrl_node} {lf_vctrl} 0",
             "* wire loads between blocks (estimates, as in pll_core)",
             "cw_ref ref 0 4f", "cw_fb fb 0 5f", "cw_up up 0 2f", "cw_upn upn 0 2f", "cw_dn dn 0 2f",
             "cw_dnn dnn 0 2f", "cw_iref iref_cp 0 5f", "cw_vc vc 0 3f", f"cw_vctrl {lf_vctrl} 0 8f",
             "* ring's starving gates as the V-to-I's load (ring bench: about 0.2 pF each)",
             "cvbp vbp vdd 0.2p", "cvbn vbn 0 0.2p",
             "* the PFD starts idle (both flops reset: A precharged, B high)",
             f".ic v(xpfd.au)={vdd} v(xpfd.ad)={vdd} v(xpfd.bu)={vdd} v(xpfd.bd)={vdd}"]
    return lines


def sweep_plan(phases=None, held=True, warm=2):
    """Edge times of the sweep deck: `warm` warm-up cycles at zero phase, one cycle a phase (PHASES unless
    `phases`), then, with held, UP held and DN held. Returns (ref_edges, fb_edges, windows, t_up, t_dn, t_stop);
    windows[k] = (from, to) of phase k; without held, t_up and t_dn are None and the run stops 5 ns after the last
    phase's cycle."""
    phases = PHASES if phases is None else phases
    ref, fb, windows = [], [], []
    for k in range(warm):
        ref.append(5e-9 + k * T_REF)
        fb.append(5e-9 + k * T_REF)
    t0 = 5e-9 + warm * T_REF
    for k, p in enumerate(phases):
        tk = t0 + k * T_REF
        ref.append(tk)
        fb.append(tk + p)
        windows.append((tk - 5e-9, tk + 15e-9))
    if not held:
        return sorted(ref), sorted(fb), windows, None, None, t0 + len(phases) * T_REF + 5e-9
    t_up = t0 + len(phases) * T_REF
    ref.append(t_up)                         # UP held: no FB edge for T_HELD
    fb.append(t_up + T_HELD)
    t_dn = t_up + 2 * T_REF
    fb.append(t_dn)                          # DN held: no REF edge for T_HELD
    ref.append(t_dn + T_HELD)
    t_stop = t_dn + T_REF + 5e-9
    return sorted(ref), sorted(fb), windows, t_up, t_dn, t_stop


END = ['let tend = time[length(time) - 1]', 'echo "tend $&tend"']


def check_end(log, t_stop, name):
    """A transient that stopped early leaves meas values over the missing part at 0: refuse it."""
    rows = pb.values(log, "tend")
    if not rows or any(len(r) != 1 or r[0] < t_stop * (1 - 1e-6) for r in rows):
        raise pb.SimError(f"{name}: a transient ended before {t_stop:.4g} s ({rows})")


def run_robust(make, name, folder, minutes=10):
    """Run a deck made by make(tstep); ngspice 45 sometimes stalls ('Timestep too small') when a time point lands
    a hair before a source's breakpoint, so a run that stalls is made again once on another step grid. Any other
    failure, or a second stall, is an error."""
    try:
        return pb.run(make("20p"), name, folder, minutes)
    except pb.SimError as exc:
        if "Timestep too small" not in str(exc):
            raise
    return pb.run(make("13p"), name, folder, minutes)


def grid_source(edges, before=0.1e-9, after=0.8e-9):
    """A source on its own node (through 1 kOhm to ground, no part of the circuit) whose PWL points every GRID
    from `before` each edge to `after` it are breakpoints: ngspice then steps at most GRID there, and up to TMAX
    in the quiet parts of the REF period. The charge of the short pulses needs the fine steps; the rest does not."""
    spans = []
    for t in sorted(edges):
        a, b = t - before, t + after
        if spans and a <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], b)
        else:
            spans.append([a, b])
    pts = []
    for a, b in spans:
        n = int(round((b - a) / GRID))
        pts += [a + k * GRID for k in range(n + 1)]
    body = " ".join(f"{t:.6g} {0.001 * (k % 2):g}" for k, t in enumerate(pts))
    return [f"vgrid grid 0 pwl(0 0 {body})", "rgrid grid 0 1k"]


def sweep_deck(e, vctrl, trim, tstep="20p", phases=None, held=True, warm=2, grid_warm=None):
    """The sweep's deck over `phases` (PHASES unless given) after `warm` cycles at zero phase; with held, the held
    currents and the PFD's timing too. grid_warm: the last so many warm-up cycles get GRID's steps around their
    edges as the measured cycles do (None: every warm-up cycle). Without held no control line switches (LIM on
    throughout): they are static levels (fixture's levels)."""
    vdd = e["vdd"]
    phases = PHASES if phases is None else phases
    ref, fb, windows, t_up, t_dn, t_stop = sweep_plan(phases, held, warm)
    lines = [f"* PFD and pump: net charge against phase, VCTRL held at {vctrl:.4f} V, trim {trim}"]
    # the PFD's pulse limit on over the phases, as in lock (the logic's lock high), and off 5 ns before UP is held:
    # the held currents are the pump's, not a PFD pulse (the limit would end them after about 4 ns)
    if held:
        t_off = t_up - 5e-9
        lim = f"pwl(0 {vdd} {t_off:.6g} {vdd} {t_off + EDGE:.6g} 0)"
    else:
        lim = 1
    lines += fixture(e, ref=_pwl(ref, vdd, 7e-9), fb=_pwl(fb, vdd, 7e-9), trim=trim, vctrl_node="vctrl",
                     lf_vctrl="vh", lim=lim, levels=not held)
    t_grid = 0.0 if grid_warm is None else windows[0][0] - grid_warm * T_REF
    lines += grid_source([t for t in ref + fb if t >= t_grid])
    lines += [f"vhold vh 0 {vctrl:.5f}", ".control", "set num_threads=1", f"option method={METHOD}",
              f"tran {tstep} {t_stop:.6g} 0 {TMAX}"] + END
    half = vdd / 2
    for k, ((a, b), p) in enumerate(zip(windows, phases)):
        lines += [f"meas tran q{k} integ i(vmeter) from={a:.6g} to={b:.6g}",
                  f'echo "qcyc {k} {p:.4g} $&q{k}"']
    if not held:
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    k0 = phases.index(0.0)
    tz = windows[k0][0]
    lines += [f"meas tran iup avg i(vmeter) from={t_up + 7e-9:.6g} to={t_up + 11e-9:.6g}",
              f"meas tran idn avg i(vmeter) from={t_dn + 7e-9:.6g} to={t_dn + 11e-9:.6g}",
              f"meas tran tur when v(up)={half} rise=1 td={tz:.6g}",
              f"meas tran tuf when v(up)={half} fall=1 td={tz:.6g}",
              f"meas tran tdr when v(dn)={half} rise=1 td={tz:.6g}",
              f"meas tran tdf when v(dn)={half} fall=1 td={tz:.6g}",
              f"meas tran trefu when v(ref)={half} rise=1 td={t_up - 1e-9:.6g}",
              "let ihalf = iup / 2",
              f"meas tran tiu when i(vmeter)=$&ihalf rise=1 td={t_up - 1e-9:.6g}",
              'echo "icp $&iup $&idn"',
              'echo "pfdt $&tur $&tuf $&tdr $&tdf $&trefu $&tiu"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sweep(log, phases=None, held=True):
    """(charges, Iup, Idn, PFD times) from a sweep deck's log: one `qcyc k phase q` line a phase, in order, one
    `icp` line (UP held, DN held: the meter's currents) and one `pfdt` line of six times. A missing, repeated,
    garbled or out-of-order line (a failed meas prints an empty field) is an error. `phases`: the deck's phases
    (PHASES unless the log came from a deck with others, such as a recorded one). Without held (a deck of the
    phases alone) the last three are None and no such line may be there."""
    phases = PHASES if phases is None else phases
    rows = pb.values(log, "qcyc")
    if len(rows) != len(phases) or any(len(r) != 3 for r in rows):
        raise pb.SimError(f"sweep: {len(rows)} charge lines for {len(phases)} phases (a failed meas)")
    for k, (kk, p, _) in enumerate(rows):
        if int(kk) != k or abs(p - phases[k]) > 1e-15:
            raise pb.SimError(f"sweep: charge line {k} out of order")
    q = [r[2] for r in rows]
    icp = pb.values(log, "icp")
    if not held:
        if icp or pb.values(log, "pfdt"):
            raise pb.SimError("sweep: held-current lines in a sweep of the phases alone")
        return q, None, None, None
    pfdt = pb.values(log, "pfdt")
    if len(icp) != 1 or len(icp[0]) != 2 or len(pfdt) != 1 or len(pfdt[0]) != 6:
        raise pb.SimError("sweep: the held-current or PFD timing line is missing (a failed meas)")
    iup, idn = icp[0][0], -icp[0][1]
    if not (iup > 0 and idn > 0):
        raise pb.SimError(f"sweep: held currents of the wrong sign (UP {iup:.3g} A, DN {idn:.3g} A)")
    return q, iup, idn, pfdt[0]


def sweep(e, vctrl, trim=4, tag="sweep"):
    """Net charge per REF cycle into VCTRL against phase, PFD and pump with their drivers, VCTRL held at `vctrl`
    through a 0 V meter, IREF_CP and IB_CP from pll_vi and pll_bias at the corner. One deck, one transient."""
    log, secs = run_robust(lambda ts: sweep_deck(e, vctrl, trim, ts), f"{tag}_{trim}", e["dir"])
    check_end(log, sweep_plan()[-1], tag)
    q, iup, idn, (tur, tuf, tdr, tdf, trefu, tiu) = parse_sweep(log)
    reset = 0.5 * ((tuf - tur) + (tdf - tdr))
    delay = tiu - trefu
    if not (0 < reset < 1e-9 and 0 < delay < 2e-9):
        raise pb.SimError(f"sweep: PFD reset {reset:.3g} s or delay {delay:.3g} s out of reason (a swapped edge?)")
    slope = fit_slope(PHASES, q)
    p0 = zero_crossing(PHASES, q)
    return {"vctrl": vctrl, "trim": trim, "phases": list(PHASES), "charges": q,
            "icp": iup, "idn": idn, "slope": slope, "deadzone": dead_zone(PHASES, q, slope),
            "zero": p0, "pfd_reset": reset, "pfd_delay": delay,
            "seconds": secs}


# A mismatch sample's rows read only the zero crossing (spe_pump) and the ripple there (ref_spur). The crossing the
# row allows lies within +-100 ps; it is sought in the full sweep's 25 ps steps, so that it reads as the full sweep's
# (the same points either side of it, in the same cycles from the start): first over ZERO_FIRST, -25..+50 ps (the pump's own offset puts the crossing
# at +1 to +21 ps at the nominal corners, and 59 of the 60 samples of the clean-clone CI run of commit b7db9f3
# crossed there, in both views: -14.9 to +45.5 ps; one crossed at +65.2 ps, slow), then, only where the charge kept
# one sign over it, over the rest of +-100 ps on the side that sign points to (ZERO_BELOW or ZERO_ABOVE). The charge
# rises with phase (the nominal run's slope, fit_slope), so one sign over the first window puts the crossing on one
# side of it; the two decks' points join into one table, read by zero_crossing.
# Each deck first runs ZERO_WARM cycles at zero phase: from the operating point (the pump's switches off) the pump's
# bias settles to its switching average over several cycles (IB_CP 23 mV lower, the mirrors' gates 10-20 mV off;
# slow, nominal, hand deck of 2026-12-25): the net charge at zero phase in the 3rd, 5th, 7th, 9th, 11th and 13th
# cycle lay 0.228, 0.141, 0.070, 0.031, 0.013 and 0.006 fC under its settled value, against 0.0305 fC a ps of
# slope: 7.5, 4.6, 2.3, 1.0, 0.4 and 0.2 ps of crossing. The full sweep reads its crossing in the 11th and 12th
# cycles; nine warm-up cycles put the first window's 0 and 25 ps there too.
# The warm-up's first seven cycles run without GRID's forced steps, the last two and the measured cycles with them:
# a deck 9.3-9.8 against 13.2-13.5 CPU seconds, the crossing 0.06 and 0.19 ps from the deck gridded throughout in
# the pump bench's mismatch samples 1 and 2 at tt, 0.03-0.33 ps in the cp bench at tt (both temperatures and
# views; `signoff sim` runs of 2026-12-25), where the 20 ps grid itself reads 0.3 ps from a 10 ps one (tt, sample 1).
ZERO_WARM = 9
ZERO_WARM_GRID = 2
ZERO_FIRST = [k * 25e-12 for k in (-1, 0, 1, 2)]
ZERO_BELOW = [k * 25e-12 for k in (-4, -3, -2)]
ZERO_ABOVE = [k * 25e-12 for k in (3, 4)]
ZERO_PHASES = ZERO_BELOW + ZERO_FIRST + ZERO_ABOVE


def zero_side(charges):
    """Where a window's crossing lies from its charges (rising with phase): 0 inside it (a sign change, or a zero),
    -1 below it (every charge positive), +1 above it (every charge negative)."""
    q = np.asarray(charges, dtype=float)
    if q.ndim != 1 or q.size < 2 or not np.all(np.isfinite(q)):
        raise ValueError(f"charges {charges!r}: at least two finite values needed")
    if np.all(q > 0):
        return -1
    if np.all(q < 0):
        return 1
    return 0


def _phase_deck(e, vctrl, trim, phases, name):
    log, secs = run_robust(lambda ts: sweep_deck(e, vctrl, trim, ts, phases, held=False, warm=ZERO_WARM,
                                                 grid_warm=ZERO_WARM_GRID), name, e["dir"])
    check_end(log, sweep_plan(phases, held=False, warm=ZERO_WARM)[-1], name)
    return parse_sweep(log, phases, held=False)[0], secs


def zero_sweep(e, vctrl, trim=4, tag="zero"):
    """The net charge over ZERO_FIRST, and over ZERO_BELOW or ZERO_ABOVE where the crossing lies outside it, and the
    zero crossing: {"vctrl", "trim", "phases", "charges", "zero", "seconds", "decks"}. A crossing outside +-100 ps
    (no sign change over the side's phases either) fails."""
    q, secs = _phase_deck(e, vctrl, trim, ZERO_FIRST, f"{tag}_{trim}")
    phases, charges, decks = list(ZERO_FIRST), list(q), 1
    side = zero_side(q)
    if side:
        more = ZERO_BELOW if side < 0 else ZERO_ABOVE
        q2, s2 = _phase_deck(e, vctrl, trim, more, f"{tag}_{'below' if side < 0 else 'above'}_{trim}")
        table = sorted(zip(phases + more, charges + list(q2)))
        phases, charges = [p for p, _ in table], [c for _, c in table]
        secs, decks = secs + s2, 2
    return {"vctrl": vctrl, "trim": trim, "phases": phases, "charges": charges,
            "zero": zero_crossing(phases, charges), "seconds": secs, "decks": decks}


def icp_deck(e, vctrls, trims, tstep="20p"):
    """UP held for T_HELD, then DN held, at each VCTRL and trim: one short transient each."""
    vdd = e["vdd"]
    t_up, t_dn = 5e-9, 25e-9
    ref = _pwl([t_up, t_dn + T_HELD], vdd, 5e-9)
    fb = _pwl([t_up + T_HELD, t_dn], vdd, 5e-9)
    lines = ["* pump currents with UP held and with DN held"]
    lines += fixture(e, ref=ref, fb=fb, trim=4, vctrl_node="vctrl", lf_vctrl="vh", lim=0)   # limit off: held
    lines += ["vhold vh 0 0.5", ".control", "set num_threads=1", "option method=trap"]
    for trim in trims:
        b = _bits(trim)
        lines += [f"alter vt{i}s dc={vdd * b[i]}" for i in range(3)]
        for v in vctrls:
            lines += [f"alter vhold dc={v:.5f}", f"tran {tstep} {t_dn + 14e-9:.6g} 0 {TMAX}"] + END + [
                      f"meas tran iu avg i(vmeter) from={t_up + 7e-9:.6g} to={t_up + 11e-9:.6g}",
                      f"meas tran id avg i(vmeter) from={t_dn + 7e-9:.6g} to={t_dn + 11e-9:.6g}",
                      f'echo "icpat {trim} {v:.5f} $&iu $&id"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def icp_at(e, vctrls, trims=(4,), tag="icp"):
    """{(trim, vctrl): (Iup, Idn)} in A, each held on for 12 ns (pump with its PFD, as in sweep())."""
    log, _ = run_robust(lambda ts: icp_deck(e, vctrls, trims, ts), tag, e["dir"])
    check_end(log, 25e-9 + 14e-9, tag)
    rows = pb.values(log, "icpat")
    if len(rows) != len(vctrls) * len(trims) or any(len(r) != 4 for r in rows):
        raise pb.SimError(f"icp_at: {len(rows)} lines for {len(vctrls) * len(trims)} points (a failed meas)")
    out = {}
    for trim, v, iu, idn in rows:
        if not (iu > 0 and -idn > 0):
            raise pb.SimError(f"icp_at: held currents of the wrong sign at trim {trim:.0f}, {v:.3f} V")
        out[(int(trim), v)] = (iu, -idn)
    return out


def fc_deck(e, vc, tstep="20p"):
    """The lock aid's pump: FCUP held, then FCDN held, VC held at `vc` through a 0 V meter (12 ns each)."""
    vdd = e["vdd"]
    lines = ["* lock aid's pump currents, VC held"]
    lines += fixture(e, ref="0", fb="0", trim=4, vctrl_node="vctrl", lf_vctrl="vh", fc_vc="vcp")
    lines += [f"vhold vh 0 {vc:.5f}", f"vchold vc 0 {vc:.5f}", "vfcm vcp vc 0",
              ".control", "set num_threads=1", f"option method={METHOD}"]
    for name, src in (("isu", "vfcus"), ("isd", "vfcds")):
        lines += [f"alter {src} dc={vdd}", f"tran {tstep} 12n"] + END + [
                  f"meas tran {name} avg i(vfcm) from=6n to=12n", f'echo "fcis {name} $&{name}"',
                  f"alter {src} dc=0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fc_currents(e, vc, tag="fcis"):
    """(IS up, IS down) in A: the lock aid's pump sourcing into VC and sinking from it, VC held at `vc`."""
    log, _ = run_robust(lambda ts: fc_deck(e, vc, ts), tag, e["dir"])
    check_end(log, 12e-9, tag)
    rows = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "fcis":
            try:
                rows[w[1]] = float(w[2])
            except ValueError as exc:
                raise pb.SimError(f"{tag}: unparsed line {line!r} (a failed meas)") from exc
    if set(rows) != {"isu", "isd"}:
        raise pb.SimError(f"{tag}: {sorted(rows)} measured, isu and isd needed")
    isu, isd = rows["isu"], -rows["isd"]
    if not (isu > 0 and isd > 0):
        raise pb.SimError(f"{tag}: lock-aid currents of the wrong sign ({isu:.3g}, {isd:.3g} A)")
    return isu, isd


def ripple_deck(e, vctrl, phase, trim, cycles, tstep="20p"):
    """PFD, pump and loop filter free (no hold), REF and FB `phase` apart, `cycles` REF cycles; no control line
    switches (LIM on throughout): static levels (fixture's levels)."""
    vdd = e["vdd"]
    t0 = 5e-9
    ref = [t0 + k * T_REF for k in range(cycles)]
    fb = [t + phase for t in ref]
    t_stop = t0 + cycles * T_REF
    lines = [f"* ripple on VCTRL: PFD, pump and pll_lf, phase {phase * 1e12:.1f} ps, trim {trim}"]
    lines += fixture(e, ref=_pwl(ref, vdd, 7e-9), fb=_pwl(fb, vdd, 7e-9), trim=trim, vctrl_node="vctrl",
                     lf_vctrl="vf", lim=1, levels=True)       # in lock: the PFD's pulse limit on
    lines += grid_source(ref + fb)
    lines += [f".ic v(vf)={vctrl:.5f} v(vctrl)={vctrl:.5f} v(vc)={vctrl:.5f}",
              ".control", "set num_threads=1", f"option method={METHOD}",
              f"tran {tstep} {t_stop:.6g} 0 {TMAX}"] + END + ["wrdata ripple.txt v(vf)", ".endc", ".end"]
    return "\n".join(lines) + "\n", t0


def ripple(e, vctrl, phase, trim=4, cycles=8, last=4, tag="ripple"):
    """(A1, drift): amplitude (V, peak) of VCTRL's component at f_ref over the last `last` REF cycles, and the
    drift of VCTRL over them (V/s)."""
    import pllmeas as pm
    t0 = ripple_deck(e, vctrl, phase, trim, cycles)[1]
    log, _ = run_robust(lambda ts: ripple_deck(e, vctrl, phase, trim, cycles, ts)[0], tag, e["dir"])
    check_end(log, t0 + cycles * T_REF, tag)
    t, vecs = pm.read_wrdata(e["dir"] / "ripple.txt", 1)
    ta = t0 - 5e-9 + (cycles - last) * T_REF
    a1 = tone(t, vecs[0], pb.F_REF, ta, last)
    sel = (t >= ta) & (t <= ta + last * T_REF)
    drift = float(np.polyfit(t[sel], vecs[0][sel], 1)[0])
    return a1, drift


# ---- the PFD's pulse limit (RV-10) -------------------------------------------------------------------------------

LIM_HELD = 16e-9                                    # UP (then DN) with no partner edge this long, LIM high
LIM_START = 5e-9                                    # REF's edge that starts UP
LIM_GAP = 25e-9                                     # from UP's REF edge to DN's FB edge
LIM_TMAX = "100p"                                   # largest time step: the outputs' edges within a few ps
LIM_RANGE = (1e-9, 15e-9)                           # a width outside is no limit at work (an uncut pulse reads
                                                    # LIM_HELD and more) or a glitch
LIM_RISE = 1e-9                                     # an output's rise within this of its edge (PFD delay 0.1-0.3 ns)


def limit_plan():
    """(ref_edges, fb_edges, t_up, t_dn, t_stop) of the limit's deck: REF's edge at t_up with FB's LIM_HELD later
    (UP held), then FB's edge at t_dn with REF's LIM_HELD later (DN held)."""
    t_up = LIM_START
    t_dn = t_up + LIM_GAP + LIM_HELD
    return [t_up, t_dn + LIM_HELD], [t_up + LIM_HELD, t_dn], t_up, t_dn, t_dn + LIM_HELD + 4e-9


def limit_deck(e, vctrl, tstep="20p"):
    """UP held on (a REF edge, no FB edge for LIM_HELD), then DN held on, with LIM high, VCTRL held at `vctrl`:
    the rise and fall of UP and DN (the PFD's outputs at the pump) at VDD/2, echoed as `tlim tur tuf tdr tdf`."""
    vdd = e["vdd"]
    ref, fb, t_up, t_dn, t_stop = limit_plan()
    half = vdd / 2
    lines = [f"* PFD's pulse limit: UP held, then DN held, LIM high, VCTRL held at {vctrl:.4f} V"]
    lines += fixture(e, ref=_pwl(ref, vdd, 5e-9), fb=_pwl(fb, vdd, 5e-9), trim=4, vctrl_node="vctrl",
                     lf_vctrl="vh", lim=1)
    lines += [f"vhold vh 0 {vctrl:.5f}", ".control", "set num_threads=1", f"option method={METHOD}",
              f"tran {tstep} {t_stop:.6g} 0 {LIM_TMAX}"] + END
    for name, node, t in (("tu", "up", t_up), ("td", "dn", t_dn)):
        lines += [f"meas tran {name}r when v({node})={half} rise=1 td={t - 1e-9:.6g}",
                  f"meas tran {name}f when v({node})={half} fall=1 td={t - 1e-9:.6g}"]
    lines += ['echo "tlim $&tur $&tuf $&tdr $&tdf"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_limit(log):
    """(t_up, t_dn) in s from a limit deck's log: the width of UP's pulse and of DN's (fall minus rise at VDD/2).
    One `tlim` line of four times, each rise within LIM_RISE after its edge and each width within LIM_RANGE; a
    missing, repeated or garbled line (a failed meas prints an empty field) or a width outside fails."""
    rows = pb.values(log, "tlim")
    if len(rows) != 1 or len(rows[0]) != 4:
        raise pb.SimError(f"limit: {len(rows)} tlim lines, {[len(r) for r in rows]} fields: one of four needed "
                          "(a failed meas: no pulse, or one not ended)")
    tur, tuf, tdr, tdf = rows[0]
    _, _, t_up, t_dn, _ = limit_plan()
    out = []
    for name, rise, fall, edge in (("UP", tur, tuf, t_up), ("DN", tdr, tdf, t_dn)):
        if not (edge < rise < edge + LIM_RISE):
            raise pb.SimError(f"limit: {name} rose at {rise:.4g} s, not within {LIM_RISE:.2g} s of its edge at "
                              f"{edge:.4g} s")
        width = fall - rise
        if not (LIM_RANGE[0] < width < LIM_RANGE[1]):
            raise pb.SimError(f"limit: {name} pulse of {width * 1e9:.3f} ns, outside {LIM_RANGE[0] * 1e9:.0f}.."
                              f"{LIM_RANGE[1] * 1e9:.0f} ns (no limit at work, or a glitch)")
        out.append(width)
    return tuple(out)


def pulse_limit(e, vctrl, tag="tlim"):
    """T_LIM: (t_up, t_dn) in s, the widths at VDD/2 of an unmatched UP pulse and of an unmatched DN pulse with
    LIM high, PFD and pump with their drivers, VCTRL held at `vctrl`. One deck, one short transient."""
    log, _ = run_robust(lambda ts: limit_deck(e, vctrl, ts), tag, e["dir"])
    check_end(log, limit_plan()[-1], tag)
    return parse_limit(log)
