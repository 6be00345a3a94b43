"""Bench `locked`: the transistor PLL started in lock at N = 16 (800 MHz), ten REF cycles.

Finds the lock band and the VCTRL of 800 MHz on the oscillator path (refined to 0.02%), starts the whole deck
there with FB lagging REF by 0.5 ns, and prints count_error (CLKOUT periods per FB period minus N, largest
magnitude), error_reduction_pct (how much of the 0.5 ns the loop took out by the tenth REF cycle) and power_mw
(the core's supply over the ten cycles, CLKOUT into 100 fF). Schematic (transistors); logic as RTL in d_cosim.
"""
import sys

import pllbench as pb
import pllmeas as pm

N = 16
TRIM = 4
PHASE_ERR = 0.5e-9
CYCLES = 10


def main():
    e = pb.env()
    band, v_lock, _ = pb.lock_point(e, N)
    v_lock = pb.refine_lock(e, band, v_lock, N * pb.F_REF)
    print(f"lock_band = {band}")
    print(f"v_lock_mv = {v_lock * 1e3:.1f}")
    t_sw, ref_delay = pb.start_timing(e, band=band, n=N, trim=TRIM, v_start=v_lock, phase=PHASE_ERR)
    t_stop = ref_delay + (CYCLES + 0.5) / pb.F_REF
    deck = pb.core_deck(e, band=band, n=N, trim=TRIM, v_start=v_lock, ref_delay=ref_delay, t_stop=t_stop,
                        save="locked.txt", t_sw=t_sw)
    pb.run(deck, "locked", e["dir"], minutes=15)
    t, vecs = pm.read_wrdata(e["dir"] / "locked.txt", 8)
    ref, fb, idd, clk = vecs[0], vecs[1], vecs[4], vecs[5]
    half = e["vdd"] / 2
    ref_edges = pm.crossings(t, ref, half, "rise")
    ref_edges = ref_edges[ref_edges > t_sw]          # earlier REF edges are the pre-roll's copies of FB
    fb_edges = pm.crossings(t, fb, half, "rise")
    fb_edges = fb_edges[fb_edges > t_sw]
    clk_edges = pm.crossings(t, clk, half, "rise")
    _, pe = pm.phase_error(ref_edges, fb_edges)
    if len(pe) < CYCLES:
        raise pb.SimError(f"only {len(pe)} paired FB edges in {CYCLES} REF cycles")
    first, last = pe[0], pe[CYCLES - 1]
    print(f"phase_first_ps = {first * 1e12:.1f}")
    print(f"phase_last_ps = {last * 1e12:.1f}")
    print(f"error_reduction_pct = {100 * (abs(first) - abs(last)) / abs(first):.1f}")
    err = pm.count_error(clk_edges, fb_edges, N, fb_edges[0], fb_edges[-1])
    print(f"count_error = {abs(err)}")
    t0, t1 = ref_edges[0], ref_edges[0] + CYCLES / pb.F_REF
    print(f"power_mw = {pm.power(t, idd, e['vdd'], t0, t1) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError) as exc:
        print(f"locked bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
