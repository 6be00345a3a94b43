"""Bench `search`: one band-search step on transistors (DR-8, RV-5), the drawn pump extracted.

The search holds the filter at the VMID tap (PRE = 10) and the PFD idle (PRE and HOLD) while it counts FB edges
of a trial band over 64 REF cycles. Here the trial band runs 25% fast (FB from a 62.5 MHz source through a kit
buffer; the review's trial codes are 5-25% off) and the lock aid's lines pulse as if the aid were not held:
FCUP high for 16 REF periods (its largest packet), low for 16, over the whole step (the pll_fcpump backstop must
block them). Real taps (pll_bias), pll_lf, the pump and its PFD, the V-to-I on VCTRL (the same fixture as the pump
bench). The step starts from the preset's operating point and runs 64 REF cycles (1.28 us).
Prints search_step_mv = |V(VCTRL) - V(VMID)| at the end of the step, its largest value over the step, and VC's.
"""
import sys

import numpy as np

import pllbench as pb
import pllmeas as pm
import pumpchar as pc

CYCLES = 64
FB_RATIO = 1.25


def deck(e):
    vdd = e["vdd"]
    t0 = 5e-9
    t_stop = t0 + CYCLES * pc.T_REF
    ref = [t0 + k * pc.T_REF for k in range(CYCLES)]
    fb = [t0 + k * pc.T_REF / FB_RATIO for k in range(int(CYCLES * FB_RATIO))]
    packet = 16 * pc.T_REF
    fcup = f"pulse(0 {vdd} {t0:.4g} 50p 50p {packet - 50e-12:.6g} {2 * packet:.6g})"
    lines = ["* one band-search step: PRE = VMID, PFD held, trial band 25% fast, FCUP pulsing"]
    lines += pc.fixture(e, ref=pc._pwl(ref, vdd, 7e-9), fb=pc._pwl(fb, vdd, 5e-9), trim=4, vctrl_node="vctrl",
                        lf_vctrl="vf", pre=(0, 1), hold=1, fc=(fcup, 0))
    lines += [".control", "set num_threads=1", "option method=trap",
              f"tran 20p {t_stop:.6g} 0 {pc.TMAX}"] + pc.END + [
              "wrdata search.txt v(vf) v(vmid) v(vc) v(fcup) v(up) v(dn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def main():
    e = pb.env()
    text, t_stop = deck(e)
    log, secs = pb.run(text, "search", e["dir"], minutes=15)
    pc.check_end(log, t_stop, "search")
    t, v = pm.read_wrdata(e["dir"] / "search.txt", 6)
    vf, vmid, vc, fcup, up, dn = v
    if fcup.max() < 0.9 * e["vdd"]:
        raise pb.SimError("FCUP never pulsed: the step tests nothing")
    err = np.abs(vf - vmid)
    print(f"vmid_mv = {vmid[-1] * 1e3:.1f}")
    print(f"search_step_mv = {err[-1] * 1e3:.4g}")
    print(f"search_step_max_mv = {err.max() * 1e3:.4g}")
    print(f"search_vc_mv = {abs(vc[-1] - vmid[-1]) * 1e3:.4g}")
    print(f"pfd_pulse_max_v = {max(up.max(), dn.max()):.3f}")
    print(f"search_s = {secs:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError, FileNotFoundError) as exc:
        print(f"search bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
