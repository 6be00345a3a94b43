"""Bench `pump`: the PFD and charge pump at the lock point, with mismatch (transistors: the drawn pump and ring extracted).

At the corner of $SIGNOFF_HEADER (one mismatch sample when signoff runs it with samples), in $SIGNOFF_DIR:
1. the lock point at N = 16 (pllbench.lock_point: band search and VCTRL on the oscillator path, with the coarser
   time step COARSE_TMAX: frequencies about 0.05% low, the lock point about 1 mV high, against which the pump's
   figures do not move) and the ring's gain Kvco there: the slope at the lock point of the parabola through the
   lock band's three points over W (within 0.5% of a two-point run at +-20 mV: tt, 339.4 against 341.0 MHz/V);
2. the charge-against-phase sweep at that VCTRL (pumpchar.sweep): spe_ps (magnitude of the zero crossing),
   spe_signed_ps (REF leading positive), slope_pct (slope in % of Icp), deadzone_ps, icp_ua, pfd_reset_ps;
3. Iup and Idn held on at VCTRL = 0.35, 0.575 and 0.80 V: mismatch_pct, the largest |Iup - Idn| / Icp over W;
4. the lock aid's pump currents IS into and out of VC held at VMID (is_up_ua, is_dn_ua);
5. the ripple on VCTRL in lock: PFD, pump and pll_lf free, REF and FB at the sweep's zero crossing for 8 REF
   cycles; its component at f_ref over the last 4 (a straight drift taken out) gives
   spur_dbc = 20 log10(Kvco A1 / (2 f_ref)) (narrow-band FM).
Prints name = number lines; exits non-zero when a simulation or a measurement fails.
"""
import re
import sys
import time

import pllbench as pb
import pumpchar as pc

N = 16
TRIM = 4
W_POINTS = (pb.W_LO, pb.W_MID, pb.W_HI)


def mismatch_seed(header):
    """The mismatch sample of signoff's header: its models are the kit's *_mismatch sections and `.option seed=N`
    draws the sample (each instance in deck order). None for a nominal header."""
    if "_mismatch" not in header:
        return None
    m = re.search(r"^\.option\s+seed=(\d+)", header, re.M)
    if not m:
        raise pb.SimError("a mismatch header without a seed")
    return int(m.group(1))


def main():
    start = time.time()
    e = pb.env()
    seed = mismatch_seed(e["header"])
    band, v_lock, freqs = pb.lock_point(e, N, tmax=pb.COARSE_TMAX)
    pts = sorted(freqs)
    kvco = pb.quad_slope(pts, [freqs[v] for v in pts], v_lock)
    if not kvco > 0:
        raise pb.SimError(f"Kvco {kvco:.4g} Hz/V: the frequency does not rise with VCTRL at the lock point")
    r = pc.sweep(e, v_lock, TRIM)
    held = pc.icp_at(e, W_POINTS, [TRIM])
    mism = max(abs(iu - idn) / (0.5 * (iu + idn)) for iu, idn in held.values())
    a1, drift = pc.ripple(e, v_lock, r["zero"], TRIM)
    is_up, is_dn = pc.fc_currents(e, pb.W_MID)
    spur = pc.spur_dbc(kvco, a1, pb.F_REF)
    if seed is not None:
        print(f"mismatch_seed = {seed}")
    print(f"lock_band = {band}")
    print(f"v_lock_mv = {v_lock * 1e3:.1f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_ua = {r['icp'] * 1e6:.3f}")
    print(f"idn_ua = {r['idn'] * 1e6:.3f}")
    print(f"slope_pct = {100 * r['slope'] / r['icp']:.1f}")
    print(f"deadzone_ps = {r['deadzone'] * 1e12:.1f}")
    print(f"spe_signed_ps = {r['zero'] * 1e12:.2f}")
    print(f"spe_ps = {abs(r['zero']) * 1e12:.2f}")
    print(f"pfd_reset_ps = {r['pfd_reset'] * 1e12:.1f}")
    print(f"pfd_delay_ps = {r['pfd_delay'] * 1e12:.1f}")
    for (trim, v), (iu, idn) in sorted(held.items()):
        print(f"iup_ua_at_{int(round(v * 1000))}mv = {iu * 1e6:.3f}")
        print(f"idn_ua_at_{int(round(v * 1000))}mv = {idn * 1e6:.3f}")
    print(f"mismatch_pct = {100 * mism:.2f}")
    print(f"is_up_ua = {is_up * 1e6:.3f}")
    print(f"is_dn_ua = {is_dn * 1e6:.3f}")
    print(f"ripple_a1_uv = {a1 * 1e6:.3f}")
    print(f"ripple_drift_mv_per_us = {drift * 1e-3:.3f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"sweep_s = {r['seconds']:.1f}")
    print(f"run_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError, FileNotFoundError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
