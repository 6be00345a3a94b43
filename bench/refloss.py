"""Bench `refloss`: the transistor PLL in lock at N = 16 (800 MHz) when REF stops (the REF watchdog, RV-10).

Starts as the locked bench does: the lock band and the VCTRL of 800 MHz found on the oscillator path at the corner
(refined to 0.02%), the whole deck started there (VC = VCTRL) with the logic in direct mode, the lock band and trim
4 written and the lock aid disabled, FB lagging REF by 0.5 ns at the first comparison (one probe of FB's edges);
the logic's boot burst runs it on to LOCKED (core_deck's lock_boot), so `lock`, and with it the PFD's pulse limit
(LIM), is high when REF stops, as in a loop that has held lock; the bench fails if it is not.
REF runs three cycles and then stops; FB runs on. Two runs in parallel, a folder each: REF stuck low after its
third cycle's falling edge (`low`), and REF stuck high after the rising edge that follows it (`high`).

The stop is REF's last falling edge, t_stop (at the core's REF pin, after the kit buffer). Printed, per run and the
worse of the two:
  flag_fb_periods   FB periods (interpolated on FB's rising edges) from t_stop to the later of HOLD and PRE1 rising
                    at the core's pins with PRE0 low (the watchdog's bound: 9; rtl/pll_wd.sv);
  dn_pulse_max_ns, dn_on_ns   the PFD's DN output (at the pump's input) from t_stop to the flag (to the record's end
                    if no flag): its longest pulse and its pulses' summed width, at VDD/2 (the pulse limit bounds
                    the first; without it DN stays on until the flag);
  over the ten whole FB periods after the stop (FB's first rising edge after t_stop to the eleventh):
    vctrl_min_mv, vctrl_max_mv   VCTRL's samples (ripple included);
    vctrl_final_mv               VCTRL's mean over the last 1.25 ns (about one ring period) of those ten periods;
    vctrl_move_mv                the largest |VCTRL - VCTRL at the stop| (its mean over 1.25 ns around t_stop);
    clkout_min_mhz, clkout_max_mhz, clkout_dev_pct   CLKOUT's mean frequency over each FB period (its own rising
                    edges inside the period) and the deviation of largest magnitude from 800 MHz;
  over the run (REF's first clock edge to the record's end, about 17 FB periods after the stop at tt):
    vctrl_run_min_mv, vctrl_run_max_mv, clkout_margin_lo_mhz, clkout_margin_hi_mhz (CLKOUT's lowest frequency less
    the band's at W_LO, the band's at W_HI less CLKOUT's highest: both >= 0 when CLKOUT stays inside the band's
    range over W);
  band_f_lo_mhz, band_f_mid_mhz, band_f_hi_mhz: the lock band on the oscillator path at 0.35, 0.575 (the VMID
  tap's design value) and 0.80 V, from the lock-point search of this same command, each read from a window settled
  within 0.05% (pllbench.settled_point); lock_settle_max_pct, the largest settle figure of the search's readings.
  CLKOUT's frequency per FB period is no settled reading: its change over time after the stop is the subject;
  vctrl_end_mv, vc_end_mv: VCTRL's and VC's (C1's) means over the record's last 1.25 ns, toward the VMID preset.
A table (comment lines) gives each whole FB period after the stop: CLKOUT's frequency, VCTRL and VC at its end.
Transistors (the drawn pump and ring extracted, the other blocks schematics); logic as the RTL of pll_ctrl in d_cosim (with pll_wd), through the kit's buffer cells.
"""
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import pllbench as pb
import pllmeas as pm

N = 16
TRIM = 4
PHASE_ERR = 0.5e-9          # FB lagging at the first comparison, as the locked bench's plus run
REF_CYCLES = 3              # REF clock cycles before it stops
FB_PERIODS = 10             # whole FB periods after the stop that the figures cover
EXTRA = 9                   # nominal FB periods simulated past those: VCTRL and VC on their way to the VMID
                            # preset (at tt, 4 left VC 19 mV short of VMID's design value; 324 s a bench)
RING_WINDOW = 1.25e-9       # about one CLKOUT period at 800 MHz: VCTRL's means over it drop the ring's ripple
F_TARGET = N * pb.F_REF


# ---- measurements (pure functions of the record; tests/test_refloss.py) ------------------------------------------

def ref_stop(t, ref, half, t_from, cycles, level):
    """REF's last falling edge after t_from, checked against the planned stop: exactly `cycles` falling edges,
    `cycles` rising edges (level 0: stuck low) or cycles + 1 (level 1: stuck high, its last edge the rising one
    after the last falling edge), and REF at `level` over the record's last sample. Returns (t_stop, t_last_edge)."""
    rise = pm.crossings(t, ref, half, "rise")
    fall = pm.crossings(t, ref, half, "fall")
    rise, fall = rise[rise > t_from], fall[fall > t_from]
    if level not in (0, 1):
        raise ValueError(f"level {level!r} is not 0 or 1")
    want_rise = cycles + level
    if fall.size != cycles or rise.size != want_rise:
        raise ValueError(f"REF: {rise.size} rising and {fall.size} falling edges after {t_from:.4g} s, "
                         f"{want_rise} and {cycles} planned")
    if rise[0] > fall[0]:
        raise ValueError("REF's first edge after the start is a falling one: the clock is inverted")
    if (ref[-1] > half) != bool(level):
        raise ValueError(f"REF ends {'high' if ref[-1] > half else 'low'}, planned stuck {'high' if level else 'low'}")
    t_stop = float(fall[-1])
    return t_stop, float(max(t_stop, rise[-1]))


def fb_phase(fb_edges, when):
    """FB periods elapsed at time `when`, counted from FB's first rising edge and interpolated linearly between
    edges (so a period that stretches counts as one)."""
    fb = np.asarray(fb_edges, dtype=float)
    if fb.ndim != 1 or fb.size < 2 or not np.all(np.isfinite(fb)) or np.any(np.diff(fb) <= 0):
        raise ValueError("FB edges: at least 2, finite and strictly increasing, needed")
    if not (math.isfinite(when) and fb[0] <= when <= fb[-1]):
        raise ValueError(f"time {when} s lies outside FB's edges [{fb[0]}, {fb[-1]}]")
    return float(np.interp(when, fb, np.arange(fb.size)))


def line_rise(t, v, half, t_from):
    """The first rising crossing of a logic line after t_from; the line must be low from t_from to it and stay high
    from it to the record's end (no glitch, no fall). Returns the time, or None when it never rises."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= t_from < t[-1]):
        raise ValueError(f"t_from {t_from} s lies outside the record")
    rise = pm.crossings(t, v, half, "rise")
    fall = pm.crossings(t, v, half, "fall")
    if np.interp(t_from, t, v) > half:
        raise ValueError(f"the line is already high at {t_from:.4g} s")
    rise, fall = rise[rise > t_from], fall[fall > t_from]
    if rise.size == 0:
        return None
    if rise.size > 1 or fall.size:
        raise ValueError(f"the line moves {rise.size} times up and {fall.size} down after {t_from:.4g} s: not one rise")
    return float(rise[0])


def flag_fb_periods(fb_edges, t_stop, t_flag):
    """FB periods from REF's stop to the flag (fb_phase's count)."""
    if not t_flag > t_stop:
        raise ValueError(f"the flag at {t_flag} s does not follow the stop at {t_stop} s")
    return fb_phase(fb_edges, t_flag) - fb_phase(fb_edges, t_stop)


def pulse_widths(t, v, half, t0, t1):
    """Widths of a logic line's high pulses inside [t0, t1] (crossings of `half`; a pulse already high at t0 counts
    from t0, one still high at t1 up to t1). Seconds, in order; [] when it stays low."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t and v must be 1-D, of one length and finite")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] is not inside the record [{t[0]}, {t[-1]}]")
    rise = pm.crossings(t, v, half, "rise")
    fall = pm.crossings(t, v, half, "fall")
    edges = sorted([(x, 1) for x in rise if t0 < x < t1] + [(x, -1) for x in fall if t0 < x < t1])
    out, start = [], (t0 if np.interp(t0, t, v) > half else None)
    for x, kind in edges:
        if kind > 0 and start is None:
            start = x
        elif kind < 0 and start is not None:
            out.append(x - start)
            start = None
    if start is not None:
        out.append(t1 - start)
    return out


def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] on a uniform grid of 200 points (interpolated), the window inside the record."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] is not inside the record [{t[0]}, {t[-1]}]")
    return float(np.mean(np.interp(np.linspace(t0, t1, 200), t, v)))


def vctrl_stats(t, vctrl, t_ref, t0, t1, width=RING_WINDOW):
    """VCTRL over [t0, t1]: min and max of its samples (the window's ends interpolated), `final` its mean over the
    window's last `width`, `start` its mean over `width` around t_ref, and `move` the largest |VCTRL - start| of
    the samples. Volts."""
    t, v = pm._waveform(t, vctrl)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] is not inside the record [{t[0]}, {t[-1]}]")
    if t1 - t0 < width:
        raise ValueError(f"window [{t0}, {t1}] is shorter than {width} s")
    inside = (t > t0) & (t < t1)
    w = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    start = window_mean(t, v, t_ref - width / 2, t_ref + width / 2)
    return {"min": float(w.min()), "max": float(w.max()), "final": window_mean(t, v, t1 - width, t1),
            "start": start, "move": float(np.max(np.abs(w - start)))}


def clkout_per_fb(clk_edges, fb_edges):
    """CLKOUT's mean frequency over each FB period [fb[k], fb[k+1]): (m - 1) / (last - first) of its m rising edges
    inside it (its own edges, not N over FB's period). Hz, one a period."""
    clk = pm._edges(clk_edges, "CLKOUT edges", 2)
    fb = pm._edges(fb_edges, "FB edges", 2)
    if clk[0] > fb[0] or clk[-1] < fb[-1]:
        raise ValueError("CLKOUT's record does not cover the FB periods")
    out = []
    for a, b in zip(fb[:-1], fb[1:]):
        e = clk[(clk >= a) & (clk < b)]
        if e.size < 2:
            raise ValueError(f"{e.size} CLKOUT edge in the FB period from {a:.4g} s: no frequency")
        out.append((e.size - 1) / (e[-1] - e[0]))
    return np.array(out)


def band_margins(f_min, f_max, f_lo, f_hi):
    """(f_min - f_lo, f_hi - f_max): CLKOUT's range inside the band's range over W, both >= 0 when inside."""
    vals = (f_min, f_max, f_lo, f_hi)
    if not all(math.isfinite(x) and x > 0 for x in vals):
        raise ValueError(f"frequencies must be positive and finite: {vals}")
    if not (f_lo < f_hi and f_min <= f_max):
        raise ValueError(f"inverted ranges: CLKOUT {f_min}..{f_max}, band {f_lo}..{f_hi}")
    return f_min - f_lo, f_hi - f_max


def worst_dev_pct(freqs, target):
    """The deviation of largest magnitude from target, signed, in %."""
    d = 100 * (np.asarray(freqs, dtype=float) / target - 1)
    if d.size == 0 or not np.all(np.isfinite(d)):
        raise ValueError("no finite frequency")
    return float(d[np.argmax(np.abs(d))])


# ---- the runs -------------------------------------------------------------------------------------------------

def one_run(e, cfg, t_sw, level):
    """One run with REF stuck at `level` after its REF_CYCLES-th cycle; returns its measurements."""
    name = "high" if level else "low"
    sub = dict(e, dir=e["dir"] / name)
    sub["dir"].mkdir(exist_ok=True)
    period = 1 / pb.F_REF
    ref_delay = pb.ref_delay_for(cfg["t_fb"], PHASE_ERR)
    # the source's last falling edge at ref_delay + (cycles - 0.5) periods; it stops a quarter period later (low)
    # or three quarters later (high, after the next rising edge), in the middle of that level
    t_fall = ref_delay + (REF_CYCLES - 0.5) * period
    t_hold = t_fall + (0.75 if level else 0.25) * period
    t_end = t_fall + (FB_PERIODS + 1 + EXTRA) * period
    deck = pb.core_deck(sub, ref_delay=ref_delay, t_stop=t_end, save="refloss.txt", t_sw=t_sw,
                        ref_stop=(t_hold, level), **cfg["deck"])
    _, wall = pb.run(deck, "refloss", sub["dir"], minutes=15)
    t, vecs = pm.read_wrdata(sub["dir"] / "refloss.txt", 15)
    ref, fb, vctrl, clk = vecs[0], vecs[1], vecs[2], vecs[5]
    fcup, fcdn, hold, pre0, pre1 = vecs[6], vecs[7], vecs[8], vecs[9], vecs[10]
    half = e["vdd"] / 2
    t_stop, t_last = ref_stop(t, ref, half, t_sw, REF_CYCLES, level)
    fb_edges = pm.crossings(t, fb, half, "rise")
    fb_edges = fb_edges[fb_edges > t_sw]
    after = fb_edges[fb_edges > t_stop]
    if after.size < FB_PERIODS + 1:
        raise pb.SimError(f"{name}: {after.size} FB edges after the stop, {FB_PERIODS + 1} needed")
    ten = after[:FB_PERIODS + 1]                     # ten whole FB periods after the stop
    vc = vecs[3]
    r = {"name": name, "wall": wall, "t_stop": t_stop}
    # the logic leaves the PFD and the filter alone until REF stops, and its aid lines low throughout
    before = (t >= t_sw) & (t <= t_stop)
    for line, v in (("HOLD", hold), ("PRE0", pre0), ("PRE1", pre1)):
        if np.any(v[before] > half):
            raise pb.SimError(f"{name}: the logic raised {line} before REF stopped")
    for line, v in (("FCUP", fcup), ("FCDN", fcdn)):
        if np.any(v[t >= t_sw] > half):
            raise pb.SimError(f"{name}: the logic raised {line} (the aid is disabled)")
    # REF stops in LOCKED: the logic's lock, and the PFD's LIM from it, high from t_sw to the stop
    lock, lim = vecs[11], vecs[12]
    for line, v in (("lock", lock), ("LIM", lim)):
        if np.any(v[before] < half):
            raise pb.SimError(f"{name}: {line} is low before REF stops: the logic is not in LOCKED (the lock boot "
                              "fell short)")
    # the flag: HOLD and PRE1 rising at the core with PRE0 low (the VMID preset)
    t_hold_up, t_pre1_up = line_rise(t, hold, half, t_stop), line_rise(t, pre1, half, t_stop)
    r["flag"] = None
    if t_hold_up is None or t_pre1_up is None:
        r["why"] = f"HOLD {'rose' if t_hold_up else 'never rose'}, PRE1 {'rose' if t_pre1_up else 'never rose'}"
    elif np.any(pre0[t >= t_sw] > half):
        r["why"] = "PRE0 rose: the preset is not VMID"
    else:
        t_flag = max(t_hold_up, t_pre1_up)
        r["flag"] = flag_fb_periods(fb_edges, t_stop, t_flag)
        r["flag_last_edge"] = flag_fb_periods(fb_edges, t_last, t_flag)
        r["t_flag"] = t_flag
    t_dn_end = r["t_flag"] if r["flag"] is not None else float(t[-1])
    r["dn"] = pulse_widths(t, vecs[14], half, t_stop, t_dn_end)
    clk_edges = pm.crossings(t, clk, half, "rise")
    r["v"] = vctrl_stats(t, vctrl, t_stop, t_stop, ten[-1])
    r["f"] = clkout_per_fb(clk_edges, ten)
    # the table: every whole FB period after the stop, CLKOUT's frequency and VCTRL and VC at its end
    r["table"] = [(f, window_mean(t, vctrl, b - RING_WINDOW, b), window_mean(t, vc, b - RING_WINDOW, b))
                  for f, b in zip(clkout_per_fb(clk_edges, after), after[1:])]
    r["count"] = pm.count_error(clk_edges, fb_edges, N, ten[0], ten[-1])
    # the run: REF's first clock edge to the record's end
    t_first = pm.crossings(t, ref, half, "rise")
    t_first = float(t_first[t_first > t_sw][0])
    run_fb = fb_edges[fb_edges >= t_first]
    r["run_v"] = vctrl_stats(t, vctrl, t_stop, t_first, float(t[-1]))
    r["run_f"] = clkout_per_fb(clk_edges, run_fb)
    r["v_end"] = window_mean(t, vctrl, t[-1] - RING_WINDOW, t[-1])
    r["vc_end"] = window_mean(t, vc, t[-1] - RING_WINDOW, t[-1])
    r["fb_after_end"] = fb_phase(fb_edges, float(fb_edges[-1])) - fb_phase(fb_edges, t_stop)
    return r


def main():
    e = pb.env()
    start = time.time()
    seen = []                                        # each oscillator-path reading's settle figure (RV-15)
    band, v_lock, w_freqs = pb.lock_point(e, N, settle_out=seen)
    v_lock = pb.refine_lock(e, band, v_lock, F_TARGET, settle_out=seen)
    f_lo, f_mid, f_hi = (w_freqs[v] for v in (pb.W_LO, pb.W_MID, pb.W_HI))
    print(f"lock_band = {band}")
    print(f"v_lock_mv = {v_lock * 1e3:.1f}")
    print(f"lock_settle_max_pct = {max(map(abs, seen)):.4f}")
    print(f"band_f_lo_mhz = {f_lo / 1e6:.2f}")
    print(f"band_f_mid_mhz = {f_mid / 1e6:.2f}")
    print(f"band_f_hi_mhz = {f_hi / 1e6:.2f}")
    deck = dict(n=N, band=band, trim=TRIM, v_vc=v_lock, v_vctrl=v_lock, aid=False, direct=True, lock_boot=True)
    t_sw, t_fb = pb.fb_timing(e, probe_stop=pb.PROBE_STOP_LOCKED, **deck)
    cfg = {"deck": deck, "t_fb": t_fb}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda lv: one_run(e, cfg, t_sw, lv), (0, 1)))
    for r in runs:
        s = r["name"]
        print(f"# REF stuck {s}: stop at {r['t_stop'] * 1e9:.3f} ns; FB period k after it: CLKOUT MHz, VCTRL and "
              "VC mV at its end (k >= 10: past the ten)")
        for k, (f, v, c) in enumerate(r["table"]):
            print(f"#   {k:2d} {f / 1e6:9.2f} {v * 1e3:8.1f} {c * 1e3:8.1f}")
        if r["flag"] is None:
            print(f"# {s}: no flag ({r['why']}): flag_fb_periods_{s} is not printed", file=sys.stderr)
        else:
            print(f"flag_fb_periods_{s} = {r['flag']:.2f}")
            print(f"flag_fb_periods_last_edge_{s} = {r['flag_last_edge']:.2f}")
        print(f"dn_pulses_{s} = {len(r['dn'])}")
        print(f"dn_pulse_max_{s}_ns = {max(r['dn'], default=0.0) * 1e9:.3f}")
        print(f"dn_on_{s}_ns = {sum(r['dn']) * 1e9:.3f}")
        v, rv = r["v"], r["run_v"]
        print(f"vctrl_stop_{s}_mv = {v['start'] * 1e3:.1f}")
        print(f"vctrl_min_{s}_mv = {v['min'] * 1e3:.1f}")
        print(f"vctrl_max_{s}_mv = {v['max'] * 1e3:.1f}")
        print(f"vctrl_final_{s}_mv = {v['final'] * 1e3:.1f}")
        print(f"vctrl_move_{s}_mv = {v['move'] * 1e3:.1f}")
        print(f"clkout_min_{s}_mhz = {r['f'].min() / 1e6:.2f}")
        print(f"clkout_max_{s}_mhz = {r['f'].max() / 1e6:.2f}")
        print(f"clkout_dev_{s}_pct = {worst_dev_pct(r['f'], F_TARGET):.2f}")
        print(f"count_error_{s} = {r['count']}")
        print(f"vctrl_run_min_{s}_mv = {rv['min'] * 1e3:.1f}")
        print(f"vctrl_run_max_{s}_mv = {rv['max'] * 1e3:.1f}")
        print(f"clkout_run_min_{s}_mhz = {r['run_f'].min() / 1e6:.2f}")
        print(f"clkout_run_max_{s}_mhz = {r['run_f'].max() / 1e6:.2f}")
        print(f"vctrl_end_{s}_mv = {r['v_end'] * 1e3:.1f}")
        print(f"vc_end_{s}_mv = {r['vc_end'] * 1e3:.1f}")
        print(f"fb_periods_simulated_{s} = {r['fb_after_end']:.2f}")
        print(f"run_sim_{s}_s = {r['wall']:.0f}")
    # the worse of the two runs, for the rows
    flags = [r["flag"] for r in runs]
    if all(f is not None for f in flags):
        print(f"flag_fb_periods = {max(flags):.2f}")
    print(f"dn_pulse_max_ns = {max(max(r['dn'], default=0.0) for r in runs) * 1e9:.3f}")
    print(f"dn_on_ns = {max(sum(r['dn']) for r in runs) * 1e9:.3f}")
    print(f"vctrl_min_mv = {min(r['v']['min'] for r in runs) * 1e3:.1f}")
    print(f"vctrl_max_mv = {max(r['v']['max'] for r in runs) * 1e3:.1f}")
    print(f"vctrl_move_mv = {max(r['v']['move'] for r in runs) * 1e3:.1f}")
    f_all = np.concatenate([r["f"] for r in runs])
    print(f"clkout_min_mhz = {f_all.min() / 1e6:.2f}")
    print(f"clkout_max_mhz = {f_all.max() / 1e6:.2f}")
    print(f"clkout_dev_pct = {worst_dev_pct(f_all, F_TARGET):.2f}")
    print(f"vctrl_run_min_mv = {min(r['run_v']['min'] for r in runs) * 1e3:.1f}")
    print(f"vctrl_run_max_mv = {max(r['run_v']['max'] for r in runs) * 1e3:.1f}")
    f_run = np.concatenate([r["run_f"] for r in runs])
    lo, hi = band_margins(f_run.min(), f_run.max(), f_lo, f_hi)
    print(f"clkout_margin_lo_mhz = {lo / 1e6:.2f}")
    print(f"clkout_margin_hi_mhz = {hi / 1e6:.2f}")
    print(f"bench_wall_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError) as exc:
        print(f"refloss bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
