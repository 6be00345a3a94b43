"""Bench `pump`: the PFD and charge pump at the lock point, with mismatch (transistors: the drawn pump and ring extracted).

At the corner of $SIGNOFF_HEADER (one mismatch sample when signoff runs it with samples), in $SIGNOFF_DIR:
1. the lock point at N = 16 (pllbench.lock_point: band search and VCTRL on the oscillator path, with the coarser
   time step COARSE_TMAX: frequencies 0.04-0.10% low, the lock point about 1 mV high, against which the pump's
   figures do not move; a band's VMID point taken from the search's run of it where the search read that band)
   and the ring's gain Kvco there: the slope at the lock point of the parabola through the lock band's three
   points over W (within 0.5% of a two-point run at +-20 mV: tt, 339.4 against 341.0 MHz/V);
2. the charge-against-phase sweep at that VCTRL (pumpchar.sweep) in both views of the drawn cells (RV-14,
   bench/views.py): the slower (pre_layout=1, as signoff/pll.toml's netlist gives it) and the faster (pre_layout=0,
   as Magic writes it), two ngspice runs side by side. Each view's spe, spe_signed, slope and dead zone are printed
   with its name (spe_slow_ps, spe_fast_ps, ...); the rows read the worse: spe_ps the larger magnitude (spe_signed_ps
   its sign, REF leading positive), slope_pct the one farther from 100% of Icp, deadzone_ps the larger. The views
   differ only in pre_layout on the same lines, so a mismatch sample draws the same chip in both. A netlist with no
   pre_layout (a schematic) has one view (views = 1);
3. on the slower view: Iup and Idn held on at VCTRL = 0.35, 0.575 and 0.80 V (mismatch_pct, the largest
   |Iup - Idn| / Icp over W), the sweep's icp_ua, idn_ua, pfd_reset_ps and pfd_delay_ps;
4. the lock aid's pump currents IS into and out of VC held at VMID (is_up_ua, is_dn_ua), and on the slower view
   the PFD's pulse limit T_LIM (RV-10, pumpchar.pulse_limit): UP held, then DN held, with LIM high at the lock
   point, each output's width at VDD/2 (tlim_up_ns, tlim_dn_ns);
5. the ripple on VCTRL in lock: PFD, pump and pll_lf free, REF and FB at the slower view's zero crossing for 8 REF
   cycles; its component at f_ref over the last 4 (a straight drift taken out) gives
   spur_dbc = 20 log10(Kvco A1 / (2 f_ref)) (narrow-band FM).
A mismatch sample (signoff's samples of rows spe_pump and ref_spur, the only rows that take samples) runs what
those two rows read and nothing else: 1., the crossing in both views (pumpchar.zero_sweep: the full sweep's 25 ps
steps over -25..+50 ps, and over the rest of +-100 ps on the crossing's side only where it lies outside them, so the
crossing reads as the full sweep's), and 5.; it prints the spe, lock and spur lines (zero_decks_<view>: 1, or 2 where
the second deck ran) and no slope, dead zone, held currents, IS or T_LIM (the nominal run's rows). A sample's
crossing outside +-100 ps fails the run, as it would fail the row. A sample's band search reads each trial band
shorter first (pllbench.find_lock_band's quick reads, settled all the same; a reading within QUICK_MARGIN of the
target is read again in full, so the band is the full search's), except the last (the lock band or the next one),
read in full to the lock deck's length so that the lock deck takes its VMID point from that run; every deck after
the search's first starts from that run's operating point (pllbench.op_guess), and a lock deck whose W_LO and W_MID
points already decide the next band (pllbench.early_next) leaves its W_HI point out. The crossing decks
and the ripple drive the control lines, which do not switch there, with static levels (pumpchar.fixture's levels).
Prints name = number lines; exits non-zero when a simulation or a measurement fails.
"""
import concurrent.futures as cf
import math
import re
import sys
import time

import pllbench as pb
import pumpchar as pc
import views

N = 16
TRIM = 4
W_POINTS = (pb.W_LO, pb.W_MID, pb.W_HI)
VIEWS = (("slow", views.SLOW), ("fast", views.FAST))      # the slower first: the lock point's and the ripple's view
ONE = "one"                                               # the one view of a netlist with no pre_layout


def mismatch_seed(header):
    """The mismatch sample of signoff's header: its models are the kit's *_mismatch sections and `.option seed=N`
    draws the sample (each instance in deck order). None for a nominal header."""
    if "_mismatch" not in header:
        return None
    m = re.search(r"^\.option\s+seed=(\d+)", header, re.M)
    if not m:
        raise pb.SimError("a mismatch header without a seed")
    return int(m.group(1))


def view_netlists(netlist):
    """{view: netlist}: the slower and the faster view of a netlist with extracted cells (bench/views.py sets
    pre_layout on their MOS lines and changes nothing else, so both hold the same instances in the same order), or
    {ONE: netlist} where no MOS line carries pre_layout (a schematic). A pre_layout other than 0 or 1 fails."""
    if views.count(netlist)[1] == 0:
        return {ONE: netlist}
    return {name: views.set_view(netlist, value) for name, value in VIEWS}


def side_by_side(jobs, workers=2):
    """Run the callables `jobs` on `workers` threads (each one ngspice run at a time), started in order; their
    results in order. A failure cancels the jobs not yet started as soon as it happens, and is raised once the
    running ones end."""
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        cf.wait(futures, return_when=cf.FIRST_EXCEPTION)
        if any(f.done() and f.exception() is not None for f in futures):
            for f in futures:
                f.cancel()
        return [f.result() for f in futures]


def _number(x, name):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"{name} = {x!r}: a finite number needed")
    return float(x)


def view_figures(r):
    """A sweep's figures (pumpchar.sweep's dict) in the printed units: spe_signed_ps, spe_ps, slope_pct (of its own
    Icp), deadzone_ps."""
    zero = _number(r.get("zero"), "zero crossing") * 1e12
    icp = _number(r.get("icp"), "Icp")
    if not icp > 0:
        raise ValueError(f"Icp {icp!r}: positive needed")
    return {"spe_signed_ps": zero, "spe_ps": abs(zero),
            "slope_pct": 100 * _number(r.get("slope"), "slope") / icp,
            "deadzone_ps": _number(r.get("deadzone"), "dead zone") * 1e12}


def worse(per_view):
    """The rows' figures from {view: view_figures}: spe_ps the larger magnitude and spe_signed_ps its sign,
    slope_pct the one farther from 100, deadzone_ps the larger. Every view must give every figure."""
    if not per_view:
        raise ValueError("no view's figures")
    figs = []
    for view, f in per_view.items():
        figs.append({k: _number(f.get(k) if isinstance(f, dict) else None, f"{k} of view {view}")
                     for k in ("spe_signed_ps", "slope_pct", "deadzone_ps")})
    spe = max((f["spe_signed_ps"] for f in figs), key=abs)
    return {"spe_signed_ps": spe, "spe_ps": abs(spe),
            "slope_pct": max((f["slope_pct"] for f in figs), key=lambda s: abs(s - 100)),
            "deadzone_ps": max(f["deadzone_ps"] for f in figs)}


def sample_main(e, seed, nets, lead, band, v_lock, kvco, seen, start):
    """A mismatch sample: the crossing in each view and the ripple at the lead view's; spe and spur lines."""
    def lead_view():
        r = pc.zero_sweep(e, v_lock, TRIM, tag="zero" if lead == ONE else f"zero_{lead}")
        return r, pc.ripple(e, v_lock, r["zero"], TRIM)

    others = [lambda v=v: pc.zero_sweep(dict(e, netlist=nets[v]), v_lock, TRIM, tag=f"zero_{v}")
              for v in nets if v != lead]
    (r, (a1, drift)), *rest = side_by_side([lead_view, *others])
    sweeps = dict(zip(nets, [r, *rest]))
    zeros = {v: _number(s["zero"], f"zero crossing of view {v}") * 1e12 for v, s in sweeps.items()}
    spe = max(zeros.values(), key=abs)
    spur = pc.spur_dbc(kvco, a1, pb.F_REF)
    print(f"mismatch_seed = {seed}")
    print(f"views = {len(nets)}")
    print(f"lock_settle_max_pct = {max(map(abs, seen)):.4f}")
    print(f"lock_band = {band}")
    print(f"v_lock_mv = {v_lock * 1e3:.1f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"spe_signed_ps = {spe:.2f}")
    print(f"spe_ps = {abs(spe):.2f}")
    if lead != ONE:
        for v, z in zeros.items():
            print(f"spe_{v}_ps = {abs(z):.2f}")
            print(f"spe_signed_{v}_ps = {z:.2f}")
            print(f"sweep_{v}_s = {sweeps[v]['seconds']:.1f}")
            print(f"zero_decks_{v} = {sweeps[v]['decks']}")
    print(f"ripple_a1_uv = {a1 * 1e6:.3f}")
    print(f"ripple_drift_mv_per_us = {drift * 1e-3:.3f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"sweep_s = {max(s['seconds'] for s in sweeps.values()):.1f}")
    print(f"run_s = {time.time() - start:.1f}")


def main():
    start = time.time()
    e = pb.env()
    seed = mismatch_seed(e["header"])
    nets = view_netlists(e["netlist"])
    lead = next(iter(nets))                               # "slow", or ONE
    e = dict(e, netlist=nets[lead])
    seen = []
    band, v_lock, freqs = pb.lock_point(e, N, tmax=pb.COARSE_TMAX, settle_out=seen, quick_search=seed is not None)
    if not seen:
        raise pb.SimError("the lock point's readings gave no settle figure")
    pts = sorted(freqs)
    kvco = pb.quad_slope(pts, [freqs[v] for v in pts], v_lock)
    if not kvco > 0:
        raise pb.SimError(f"Kvco {kvco:.4g} Hz/V: the frequency does not rise with VCTRL at the lock point")
    if seed is not None:
        return sample_main(e, seed, nets, lead, band, v_lock, kvco, seen, start)

    def lead_view():                                      # the lead view's sweep, then the ripple at its crossing
        r = pc.sweep(e, v_lock, TRIM, tag="sweep" if lead == ONE else f"sweep_{lead}")
        return r, pc.ripple(e, v_lock, r["zero"], TRIM)

    others = [lambda v=v: pc.sweep(dict(e, netlist=nets[v]), v_lock, TRIM, tag=f"sweep_{v}")
              for v in nets if v != lead]
    (r, (a1, drift)), *rest, held, (is_up, is_dn), (tlim_up, tlim_dn) = side_by_side(
        [lead_view, *others, lambda: pc.icp_at(e, W_POINTS, [TRIM]), lambda: pc.fc_currents(e, pb.W_MID),
         lambda: pc.pulse_limit(e, v_lock)])
    sweeps = dict(zip(nets, [r, *rest]))
    per_view = {v: view_figures(s) for v, s in sweeps.items()}
    row = worse(per_view)
    mism = max(abs(iu - idn) / (0.5 * (iu + idn)) for iu, idn in held.values())
    spur = pc.spur_dbc(kvco, a1, pb.F_REF)
    print(f"views = {len(nets)}")
    print(f"lock_settle_max_pct = {max(map(abs, seen)):.4f}")
    print(f"lock_band = {band}")
    print(f"v_lock_mv = {v_lock * 1e3:.1f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_ua = {r['icp'] * 1e6:.3f}")
    print(f"idn_ua = {r['idn'] * 1e6:.3f}")
    print(f"slope_pct = {row['slope_pct']:.1f}")
    print(f"deadzone_ps = {row['deadzone_ps']:.1f}")
    print(f"spe_signed_ps = {row['spe_signed_ps']:.2f}")
    print(f"spe_ps = {row['spe_ps']:.2f}")
    print(f"pfd_reset_ps = {r['pfd_reset'] * 1e12:.1f}")
    print(f"pfd_delay_ps = {r['pfd_delay'] * 1e12:.1f}")
    print(f"tlim_up_ns = {tlim_up * 1e9:.3f}")
    print(f"tlim_dn_ns = {tlim_dn * 1e9:.3f}")
    if lead != ONE:
        for v, s in sweeps.items():
            f = per_view[v]
            print(f"spe_{v}_ps = {f['spe_ps']:.2f}")
            print(f"spe_signed_{v}_ps = {f['spe_signed_ps']:.2f}")
            print(f"slope_{v}_pct = {f['slope_pct']:.1f}")
            print(f"deadzone_{v}_ps = {f['deadzone_ps']:.1f}")
            print(f"icp_{v}_ua = {s['icp'] * 1e6:.3f}")
            print(f"idn_{v}_ua = {s['idn'] * 1e6:.3f}")
            print(f"pfd_reset_{v}_ps = {s['pfd_reset'] * 1e12:.1f}")
            print(f"pfd_delay_{v}_ps = {s['pfd_delay'] * 1e12:.1f}")
            print(f"sweep_{v}_s = {s['seconds']:.1f}")
    for (trim, v), (iu, idn) in sorted(held.items()):
        print(f"iup_ua_at_{int(round(v * 1000))}mv = {iu * 1e6:.3f}")
        print(f"idn_ua_at_{int(round(v * 1000))}mv = {idn * 1e6:.3f}")
    print(f"mismatch_pct = {100 * mism:.2f}")
    print(f"is_up_ua = {is_up * 1e6:.3f}")
    print(f"is_dn_ua = {is_dn * 1e6:.3f}")
    print(f"ripple_a1_uv = {a1 * 1e6:.3f}")
    print(f"ripple_drift_mv_per_us = {drift * 1e-3:.3f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"sweep_s = {max(s['seconds'] for s in sweeps.values()):.1f}")
    print(f"run_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError, FileNotFoundError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
