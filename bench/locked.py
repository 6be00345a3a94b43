"""Bench `locked`: the transistor PLL started in lock at N = 16 (800 MHz), ten REF cycles, run twice (RV-4).

Finds the lock band and the VCTRL of 800 MHz on the oscillator path (refined to 0.02%; every reading settled within
0.05%, its largest settle figure printed as lock_settle_max_pct, pllbench.settled_point), starts the whole deck
there (VC = VCTRL) with the logic in direct mode, the lock band and trim 4 written and the lock aid disabled (so
the PFD is live from the write on), once with FB lagging REF by 0.5 ns and once with FB leading by 0.5 ns. One
probe of FB's edges serves both runs (same circuit, same start); the two runs go in parallel, a folder each.

The loop's correction is the half difference of the two runs' phase errors, d_k/2 (a residual frequency error
drifts both runs alike and cancels in d); the drift is the half sum. Prints, per REF cycle, both runs, d and the
drift; each run's sign of correction (its first correction steps VCTRL up in the lagging run and down in the
leading one, and its phase error ends nearer zero than it started); error_reduction_pct = 100 (1 - d_last/d_first), printed only when both signs are
right (else the row fails as unmeasured); count_error (CLKOUT periods per FB period minus N, largest magnitude
over both runs) and power_mw (the core's supply over the ten cycles, CLKOUT into 100 fF; the larger run).
Transistors (the drawn pump and ring extracted, the other blocks schematics); logic as the RTL of pll_ctrl in d_cosim, through the kit's buffer cells.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import pllbench as pb
import pllmeas as pm

N = 16
TRIM = 4
PHASE_ERR = 0.5e-9
CYCLES = 10


def one_run(e, cfg, t_sw, sign):
    """One run from sign * PHASE_ERR (FB lagging positive); returns its measurements."""
    name = "plus" if sign > 0 else "minus"
    sub = dict(e, dir=e["dir"] / name)
    sub["dir"].mkdir(exist_ok=True)
    ref_delay = pb.ref_delay_for(cfg["t_fb"], sign * PHASE_ERR)
    t_stop = ref_delay + (CYCLES + 0.5) / pb.F_REF
    deck = pb.core_deck(sub, ref_delay=ref_delay, t_stop=t_stop, save="locked.txt", t_sw=t_sw,
                        **cfg["deck"])
    _, wall = pb.run(deck, "locked", sub["dir"], minutes=15)
    t, vecs = pm.read_wrdata(sub["dir"] / "locked.txt", 12)
    ref, fb, vctrl, idd, clk = vecs[0], vecs[1], vecs[2], vecs[4], vecs[5]
    hold, pre0, pre1 = vecs[8], vecs[9], vecs[10]
    half = e["vdd"] / 2
    ref_edges = pm.crossings(t, ref, half, "rise")
    ref_edges = ref_edges[ref_edges > t_sw]          # earlier REF edges are the pre-roll's copies of FB
    fb_edges = pm.crossings(t, fb, half, "rise")
    fb_edges = fb_edges[fb_edges > t_sw]
    if ref_edges.size < CYCLES:
        raise pb.SimError(f"{name}: {ref_edges.size} REF edges, {CYCLES} needed")
    t0, t1 = ref_edges[0], ref_edges[0] + CYCLES / pb.F_REF
    # the logic must leave the PFD and the filter alone over the run (direct mode, aid disabled)
    inside = (t >= t_sw) & (t <= t1)
    for line, v in (("HOLD", hold), ("PRE0", pre0), ("PRE1", pre1)):
        if np.any(v[inside] > half):
            raise pb.SimError(f"{name}: the logic raised {line} during the run")
    _, pe = pm.phase_error(ref_edges, fb_edges)
    if pe.size < CYCLES:
        raise pb.SimError(f"{name}: only {pe.size} paired FB edges in {CYCLES} REF cycles")
    clk_edges = pm.crossings(t, clk, half, "rise")
    count = pm.count_error(clk_edges, fb_edges, N, fb_edges[0], fb_edges[-1])
    # The first correction's sign: VCTRL's step across the first comparison (from 0.5 ns before the earlier of
    # the first REF edge and its FB edge to 3 ns after the later, each a mean over one ring period so that the
    # ring's ripple drops out). The pump's charge sits on C2 then (R C2 = 18 ns), so the step is several mV,
    # and no drift has built up yet: UP (VCTRL rises) when FB lags, DN when it leads.
    t_fb0 = t0 + pe[0]
    step = window_mean(t, vctrl, max(t_fb0, t0) + 3e-9) - window_mean(t, vctrl, min(t_fb0, t0) - 0.5e-9)
    # VCTRL's move over the run: its mean over the last REF cycle against its value before the first comparison
    move = window_mean(t, vctrl, t1 - 0.5 / pb.F_REF, 1 / pb.F_REF) - window_mean(t, vctrl, min(t_fb0, t0) - 0.5e-9)
    return {"pe": pe[:CYCLES], "count": count, "step": step, "move": move,
            "power": pm.power(t, idd, e["vdd"], t0, t1), "wall": wall}


def window_mean(t, v, centre, width=1.25e-9):
    """Mean of v over [centre - width/2, centre + width/2], on a uniform grid of 200 points (interpolated)."""
    if centre - width / 2 < t[0] or centre + width / 2 > t[-1]:
        raise pb.SimError(f"window at {centre:.4g} s lies outside the record")
    grid = np.linspace(centre - width / 2, centre + width / 2, 200)
    return float(np.mean(np.interp(grid, t, v)))


def main():
    e = pb.env()
    start = time.time()
    seen = []                                        # each oscillator-path reading's settle figure (RV-15)
    band, v_lock, _ = pb.lock_point(e, N, settle_out=seen)
    v_lock = pb.refine_lock(e, band, v_lock, N * pb.F_REF, settle_out=seen)
    print(f"lock_band = {band}")
    print(f"v_lock_mv = {v_lock * 1e3:.1f}")
    print(f"lock_settle_max_pct = {max(map(abs, seen)):.4f}")
    deck = dict(n=N, band=band, trim=TRIM, v_vc=v_lock, v_vctrl=v_lock, aid=False, direct=True)
    t_sw, t_fb = pb.fb_timing(e, probe_stop=pb.PROBE_STOP_LOCKED, **deck)
    cfg = {"deck": deck, "t_fb": t_fb}
    with ThreadPoolExecutor(max_workers=2) as pool:
        plus, minus = pool.map(lambda s: one_run(e, cfg, t_sw, s), (1, -1))
    r = pm.two_run_reduction(plus["pe"], minus["pe"], CYCLES)
    print("# cycle  plus_ps  minus_ps  diff_ps  drift_ps")
    for k in range(CYCLES):
        print(f"# {k:5d} {plus['pe'][k] * 1e12:8.1f} {minus['pe'][k] * 1e12:9.1f} {r['diff'][k] * 1e12:8.1f} "
              f"{r['drift'][k] * 1e12:9.1f}")
    for k in range(CYCLES):
        print(f"drift_c{k}_ps = {r['drift'][k] * 1e12:.1f}")
    print(f"phase_first_plus_ps = {plus['pe'][0] * 1e12:.1f}")
    print(f"phase_last_plus_ps = {plus['pe'][-1] * 1e12:.1f}")
    print(f"phase_first_minus_ps = {minus['pe'][0] * 1e12:.1f}")
    print(f"phase_last_minus_ps = {minus['pe'][-1] * 1e12:.1f}")
    print(f"first_step_plus_mv = {plus['step'] * 1e3:.2f}")
    print(f"first_step_minus_mv = {minus['step'] * 1e3:.2f}")
    print(f"vctrl_move_plus_mv = {plus['move'] * 1e3:.2f}")
    print(f"vctrl_move_minus_mv = {minus['move'] * 1e3:.2f}")
    print(f"toward_zero_plus = {int(r['sign_plus'])}")
    print(f"toward_zero_minus = {int(r['sign_minus'])}")
    # the sign of correction: the first correction pumps the right way (UP when FB lags, DN when it leads) and
    # each run's phase error ends nearer zero than it started
    sign_plus = r["sign_plus"] and plus["step"] > 0
    sign_minus = r["sign_minus"] and minus["step"] < 0
    print(f"correction_sign_plus = {int(sign_plus)}")
    print(f"correction_sign_minus = {int(sign_minus)}")
    if sign_plus and sign_minus:
        print(f"error_reduction_pct = {r['reduction_pct']:.1f}")
    else:
        print("# a run corrected with the wrong sign: error_reduction_pct is not printed", file=sys.stderr)
    counts = (plus["count"], minus["count"])
    print(f"count_error = {max(abs(c) for c in counts)}")
    print(f"power_plus_mw = {plus['power'] * 1e3:.3f}")
    print(f"power_minus_mw = {minus['power'] * 1e3:.3f}")
    print(f"power_mw = {max(plus['power'], minus['power']) * 1e3:.3f}")
    print(f"run_sim_s = {max(plus['wall'], minus['wall']):.0f}")
    print(f"bench_wall_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError) as exc:
        print(f"locked bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
