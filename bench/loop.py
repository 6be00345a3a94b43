"""Bench `loop`: the whole PLL on transistors, from a preset band, settling into lock at N = 16.

1. Characterises the lock band (binary search at VMID, then three VCTRL points across W) on the oscillator path.
2. Runs the whole transistor deck (pll_core with pll_ctrl as d_cosim) from that band, VCTRL at its lock value
   + 20 mV and a 1 ns phase error (REF leading FB), for LOOP_US microseconds.
3. Prints lock_us (FB period within 0.1% and |phase error| <= 100 ps from then on), held_us, spe_ps (mean phase
   error over the last 0.5 us, FB lagging positive) and the run's wall time.
Every figure comes from the schematic (transistors); the logic is the RTL of pll_ctrl.
"""
import sys
import time

import pllbench as pb
import pllmeas as pm

N = 16
TRIM = 4
V_OFFSET = 0.020        # start VCTRL above its lock value
PHASE_ERR = 1e-9        # start with FB lagging REF by this much
LOOP_US = 2.5
# CK-to-FB delay of the divider (bench/div.sp at each corner's own temperature, schematic), for the behavioural
# stand-in of the settling run only.
DIV_DELAY = {"tt": 452e-12, "slow": 631e-12, "fast": 329e-12}


def main():
    behav_mode = "--behav" in sys.argv[1:]
    e = pb.env()
    start = time.time()
    band, v_lock, freqs = pb.lock_point(e, N)
    print(f"lock_band = {band}")
    print(f"v_lock_mv = {v_lock * 1e3:.1f}")
    for v, f in freqs.items():
        print(f"f_band_at_{int(round(v * 1000))}mv_mhz = {f / 1e6:.2f}")
    v0 = v_lock + V_OFFSET
    behav = (freqs, DIV_DELAY[e["corner"]]) if behav_mode else None
    if behav_mode:
        print("# settling run with the behavioural oscillator and divider (bench/behav), fitted at this corner")

    ref_delay = pb.ref_delay_for(e, band=band, n=N, trim=TRIM, v_start=v0, phase=PHASE_ERR, behav=behav)
    deck = pb.core_deck(e, band=band, n=N, trim=TRIM, v_start=v0, ref_delay=ref_delay,
                        t_stop=LOOP_US * 1e-6, save="loop.txt", behav=behav)
    _, wall = pb.run(deck, "loop", e["dir"], minutes=38)
    t, vecs = pm.read_wrdata(e["dir"] / "loop.txt", 8)
    ref, fb, vctrl = vecs[0], vecs[1], vecs[2]
    ref_edges = pm.crossings(t, ref, e["vdd"] / 2, "rise")
    fb_edges = pm.crossings(t, fb, e["vdd"] / 2, "rise")
    t_lock = pm.lock_time(fb_edges, ref_edges, N, pb.F_REF)
    _, pe = pm.phase_error(ref_edges, fb_edges)
    print(f"start_phase_ps = {pe[0] * 1e12:.1f}")
    if t_lock is None:
        # Not locked: lock_us and held_us are left unprinted, so their rows fail as unmeasured.
        print(f"# the loop did not lock within {LOOP_US} us", file=sys.stderr)
        print("locked = 0")
    else:
        print(f"lock_us = {t_lock * 1e6:.3f}")
        print(f"held_us = {(t[-1] - t_lock) * 1e6:.3f}")
    spe = pm.static_phase_error(ref_edges, fb_edges, n_last=25)   # the last 0.5 us
    print(f"spe_ps = {abs(spe) * 1e12:.1f}")
    print(f"spe_signed_ps = {spe * 1e12:.1f}")
    print(f"vctrl_end_mv = {vctrl[-1] * 1e3:.1f}")
    print(f"loop_sim_s = {wall:.0f}")
    print(f"bench_wall_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
