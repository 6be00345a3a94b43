"""Bench `loop`: the PLL from a preset band, settling into lock at N = 16 (800 MHz).

1. Characterises the lock band (binary search at VMID, then three VCTRL points across W) on the oscillator path
   (transistors: bias, V-to-I, ring, buffer, prescaler load).
2. Runs the loop from that band, VCTRL at its lock value + 20 mV and a 1 ns phase error (REF leading FB), for
   LOOP_US microseconds, with the logic as the RTL of pll_ctrl in d_cosim, through the kit's buffer cells.
3. Prints lock_us (FB period within 0.1% and |phase error| <= 100 ps from then on), held_us, spe_ps (mean phase
   error over the last 0.5 us, magnitude) and the run's wall time.

The whole transistor deck takes about an hour a corner here (3.5 us in 62 minutes at tt; ~380 PSP devices at
~10 us a device and Newton iteration), over the specification's 30 minutes. So, as the specification allows, two runs
serve in its place: this bench's settling run, with the oscillator and the dividers behavioural (bench/behav,
fitted at the same corner to the oscillator path's three points and the divider's delay) and everything else
transistors; and bench `locked`, ten REF cycles of the whole transistor PLL started in lock. LOOP_FORM=full runs
the whole transistor deck instead (make loop-full), whose result is recorded in the datasheet.
"""
import os
import sys
import time

import numpy as np

import pllbench as pb
import pllmeas as pm

N = 16
TRIM = 4
V_OFFSET = 0.020        # start VCTRL above its lock value
PHASE_ERR = 1e-9        # start with FB lagging REF by this much
LOOP_US = 3.5
# CK-to-FB delay of the divider (bench/div.sp at each corner's own temperature, schematic), for the behavioural
# stand-in of the settling run only.
DIV_DELAY = {"tt": 452e-12, "slow": 631e-12, "fast": 329e-12}


def main():
    behav_mode = os.environ.get("LOOP_FORM", "two-run") != "full"
    e = pb.env()
    start = time.time()
    band, v_lock, freqs = pb.lock_point(e, N)
    print(f"lock_band = {band}")
    print(f"v_lock_mv = {v_lock * 1e3:.1f}")
    for v, f in freqs.items():
        print(f"f_band_at_{int(round(v * 1000))}mv_mhz = {f / 1e6:.2f}")
    v0 = v_lock + V_OFFSET
    behav = (freqs, DIV_DELAY[e["corner"]]) if behav_mode else None
    print(f"# {'settling run: behavioural oscillator and dividers (bench/behav), fitted at this corner' if behav_mode else 'whole transistor deck'}")
    print(f"osc_behavioural = {int(behav_mode)}")

    # the logic in direct mode with the lock band and TRIM written (the host's quick start from a known band)
    cfg = dict(n=N, band=band, trim=TRIM, v_vc=v0, v_vctrl=v0, aid=True, direct=True, behav=behav)
    t_sw, ref_delay = pb.start_timing(e, phase=PHASE_ERR, **cfg)
    print(f"start_ns = {ref_delay * 1e9:.2f}")
    deck = pb.core_deck(e, ref_delay=ref_delay, t_stop=ref_delay + LOOP_US * 1e-6, save="loop.txt", t_sw=t_sw,
                        **cfg)
    _, wall = pb.run(deck, "loop", e["dir"], minutes=25 if behav_mode else 85)
    t, vecs = pm.read_wrdata(e["dir"] / "loop.txt", 8)
    ref, fb, vctrl = vecs[0], vecs[1], vecs[2]
    # The run starts at the clock's first edge: earlier REF edges are the pre-roll's copies of FB.
    ref_edges = pm.crossings(t, ref, e["vdd"] / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_sw]
    fb_edges = pm.crossings(t, fb, e["vdd"] / 2, "rise")
    fb_edges = fb_edges[fb_edges > t_sw]
    t_lock = pm.lock_time(fb_edges, ref_edges, N, pb.F_REF)
    t_pe, pe = pm.phase_error(ref_edges, fb_edges)
    print(f"start_phase_ps = {pe[0] * 1e12:.1f}")
    if t_lock is None:
        # Not locked: lock_us and held_us are left unprinted, so their rows fail as unmeasured.
        print(f"# the loop did not lock within {LOOP_US} us", file=sys.stderr)
        print("locked = 0")
    else:
        print(f"lock_us = {(t_lock - ref_edges[0]) * 1e6:.3f}")
        print(f"held_us = {(t[-1] - t_lock) * 1e6:.3f}")
    # The lock trace for the datasheet's plot: VCTRL and the phase error at each paired FB edge.
    v_at = [vctrl[min(int(i), len(vctrl) - 1)] for i in np.searchsorted(t, t_pe)]
    with open(e["dir"] / "lock_trace.txt", "w") as out:
        for tk, vk, pk in zip(t_pe, v_at, pe):
            out.write(f"{tk:.6e} {vk:.6e} {tk:.6e} {pk * 1e12:.3f}\n")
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
