"""Benches `model` and `loop`: the PLL's loop model from its blocks at one corner, then the corner's transistor loop.

python3 bench/model.py model
  1. Characterises every block at this corner in this command (bench/modelchar.py; transistors, the drawn pump and ring extracted): the
     oscillator path's frequency of every band at VMID, then of the bands the logic's searches visit (table_bands:
     every N's four trials, the band kept and the next, on the table and on it scaled +-6% for the drift's ends; a
     band asked for later is run then, BandTable) at the osc_v points (0.25 V, W's ends, the three taps as
     measured, 0.95 V and VDD: the clamp), each from a window settled within 0.05% (RV-15, modelchar's osc_deck:
     osc_settle_max_pct, the largest settle figure of the table; drift_settle_max_pct the drift decks'); the PFD
     and pump's net charge per REF cycle against phase at VMID, trim 4, by the pump bench's own sweep
     (bench/pumpchar.py), its slope over +-150 ps, scaled to W's ends by the held currents there (pump_icp); the
     PFD's reset pulse and delay (REF edge to the pump's current at half) from that sweep; the PFD's pulse limit
     (RV-10: UP held, then DN held, with LIM high at VMID, each output's width at VDD/2, by the pump bench's own
     pumpchar.pulse_limit: tlim_up_ns, tlim_dn_ns, and pfd_limit_ns, the mean of the two, which the model takes);
     the trim gains (static pump currents at trim 0..7); IS up and down (pll_fcpump into VC held at VMID); the
     divider's CK-to-FB delay at 800 MHz, N = 16; R, C1, C2 on pll_lf (AC); the taps and their source resistance
     through the preset gates; the tuning path from VCTRL to the ring's frequency at N = 16's lock point
     (modelchar's tune_deck, RV-8: a VCTRL step on two copies of the oscillator path and an .ac of the V-to-I into
     the held rail), fitted as a pole and delay that the model's linear loop, its event loop and the settling
     run's oscillator take (tune_* figures).
  2. Writes the parameter file ($SIGNOFF_DIR/pll_params.txt) and runs `build/model/pllmodel PARAMS sweep`, then
     `pllmodel PARAMS cold 16 cold_trace.txt`: the cold start at N = 16 as a trace (docs/plot.py cold draws it).
  3. Prints the model's figures (lock_us for each N and start, lock_noaid_us, coldstart_us, bw_mhz and pm_deg at
     every N and lock point: figures of the model) and the characterisation's own (transistor figures),
     with a hand calculation of the bandwidth at N = 16 beside the model's.
  4. The drift over temperature and supply (drift_figures, RV-9): N = 16's lock band at W's ends and VMID at the
     four ends (-40 / 125 C x 1.14 / 1.26 V) as ratios to this corner's table, drift_margin_pct at every N, then
     one ramp at N = 16 and one at the worst N (`pllmodel PARAMS ramp`: a cold start on the table moved to end A,
     the table moved along the measured drift to end B over RAMP_S, lock held with no search and VCTRL inside W):
     ramp_* figures, and bw_mhz and pm_deg at the far end with end A's band and trim (figures of the model).
  5. At the slow corner, the random-jitter rows' (rj.RJ_CORNERS; at every corner with `python3 bench/model.py
     model_rj`, bench/full.toml's model_rj, `make rj-corners`, outside CI): the random jitter estimate (bench/rj.py:
     the ring's ISF from charge kicks, the sources by .noise, each
     through the linear loop with the tuning path): N = 16 at its own lock point, every other N scaled from its
     sources, then at slow the worst scaled N other than 16 at its own lock point (RV-13; about 2 + 2.5 minutes): rj_ps (the
     largest of each N's best estimate: its own where simulated, else scaled), rj_n16_ps, rj_worstn_own_ps beside
     rj_worstn_scaled_ps, rj_<source>_ps, isf_rms, isf_dc, and rj_pn.txt (L(f) by source). Not in the loop
     bench's run.
  A failed simulation, a missing figure or a start of the lock sweep that does not lock exits non-zero.

python3 bench/model.py loop
  The model bench (above) on the bands that N = 16's search visits (loop_bands; DR-10: the loop characterises what
  its start uses), its sweep at N = 16 alone, and no drift or jitter; then the corner's loop on transistors in the two-run form's settling run: pll_core_behav
  (bench/behav: oscillator and dividers behavioural, fitted to this command's oscillator table of the band and its
  measured divider delay; bias, V-to-I, PFD, pumps and filter transistors), the logic as the RTL of pll_ctrl in
  d_cosim. Started from a product preset: N = 16, the band and trim of the model's cold start at N = 16, VC = VCTRL
  at the tap (VLO or VHI) the aid must act from (the start of the two from which the model pumped more packets; on
  a tie, the one further from 800 MHz), FB lagging 1 ns, direct mode, aid enabled. The run lasts 1.3 x the model's
  lock time from that start + 2.5 us, within 5.5..11 us. Prints
    fcup_pulses, fcdn_pulses   the aid's packets in the record; handover_us: the PFD's hold released for good;
    lock_us, held_us           pllmeas.lock_time on the record (transistors, settling run);
    spe_ps, spe_signed_ps      pllmeas.settled_phase_error over the last 25 FB edges, printed only when settled,
                               with its slope, VCTRL's drift and the span beside it (RV-2);
    step_error_pct             the model's agreement: the model's trace from the same start (pllmodel trace) and
                               the transistor record, each as the phase error (FB edge minus REF edge) of REF cycle
                               k counted from the common first REF edge; over the cycles from the transistor run's
                               hand-over (its HOLD's last fall) to the record's end, the largest |model -
                               transistors| relative to the largest |transistors| phase error, in %;
    model_lock_us              the model's lock time from the same start;
    model_reduction_pct        the model from the locked bench's start (lock band at VMID's search, VCTRL of 800
                               MHz in the model's table, trim 4, +-0.5 ns, ten REF cycles, aid off), read as
                               pllmeas.two_run_reduction reads the locked bench's two runs.

python3 bench/model.py full
  As `loop`, from the same start, but the run is the whole transistor deck (pll_core: every block transistors, the
  logic in d_cosim), 1.3 x the model's lock time + 1.5 us within 4..7 us; the same figures, with loop_form = full.
  About 9 minutes a microsecond (38-43 minutes for 4.3-5.2 us, three corners side by side, 2026-12-23), so outside
  CI: bench `loop_full` of bench/full.toml, `make loop-full`.
"""
import concurrent.futures as cf
import math
import operator
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelchar as mc  # noqa: E402
import pllbench as pb  # noqa: E402
import pllmeas as pm  # noqa: E402
import pumpchar as pc  # noqa: E402
import rj  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLLMODEL = ROOT / "build/model/pllmodel"
ICP_SPAN = 150e-12                      # the pump gain: the slope of charge against phase over +-150 ps
# the sweep's phases (ps) that the model's pump table takes: every 25 ps within +-50 ps (the reset pulse's bend),
# wider steps out to +-300 ps, so that the end segments span 100 ps. The model extends the table past +-300 ps
# along its end segment, and a 25 ps end segment carries the points' scatter into it: at tt the settling run's
# 2.7 ns excursion after the hand-over read 7.6% against the transistors with every point, 3.8% with these
# (one record of the loop bench, the model rerun on each table).
MODEL_PHASES_PS = (-300, -200, -150, -100, -50, -25, 0, 25, 50, 100, 150, 200, 300)
N_RANGE = range(10, 17)
MODEL_MINUTES = 5
OSC_DECKS = 4                           # the oscillator table's decks, run side by side (characterise)


def characterise(e, loop_n=None):
    """Every block at this corner; returns (params for the model, extra figures). With loop_n (the loop bench),
    the oscillator table holds only the bands that the logic's search for loop_n visits (loop_bands)."""
    t0 = time.time()
    vdd = e["vdd"]
    # at most four ngspice runs at once: the four decks of the oscillator table side by side (signoff's fault check
    # runs a fault's corners two at a time, so the table's wall time counts twice there; CI of commit c834f4e: the
    # mirror_ratio fault's model runs took 19 minutes of the 55)
    with cf.ThreadPoolExecutor(max_workers=4) as pool:
        f_div = pool.submit(pb.run, mc.div_deck(e), "mc_div", e["dir"], 5)
        # the blocks deck in two: the taps (which every deck below waits for) first, the trims beside the rest
        f_trims = pool.submit(pb.run, mc.blocks_deck(e, "trims"), "mc_blocks_trims", e["dir"], 5)
        log_taps, _ = pb.run(mc.blocks_deck(e, "taps"), "mc_blocks_taps", e["dir"], minutes=5)
        taps = list(mc.one(log_taps, "taps", 3))             # parse_blocks checks them below, with the rest
        vlo, vmid, vhi = taps
        osc_v = [0.25, mc.W_LO, vlo, vmid, vhi, mc.W_HI, 0.95, vdd]
        # the oscillator table in two steps. First every band at VMID alone (the four decks of interleaved bands,
        # every fourth band, each from its fastest band, its first period estimated from 0.8 ns x 1.15 a band, the
        # next band of a deck 1.5x slower: at VMID each first estimate lies within 0.92-1.39x its period, 43-65
        # steps a cycle against the 40 parse_osc asks, model bench in the CI run of commit 06d071c), beside the
        # pump bench's sweep at VMID (bench/pumpchar.py), its held currents at W's ends and VMID, and the PFD's
        # pulse limit at VMID (the pump bench's deck, one short transient). Then the whole curves (osc_v) of the
        # bands that the logic's searches visit (table_bands), a deck a band, from VMID's period
        # (the loop bench reads instead only the bands its search visits, one at a time: search_mid)
        f_osc = [] if loop_n is not None else [
            pool.submit(pb.run, mc.osc_deck(e, list(range(k, 16, OSC_DECKS)), [vmid], 0.8e-9 * 1.15 ** k,
                                            band_ratio=1.5), f"mc_osc{k}", e["dir"], 14)
            for k in range(OSC_DECKS)]
        f_sweep = pool.submit(pc.sweep, e, vmid, 4, "mc_pump")
        f_held = pool.submit(pc.icp_at, e, [mc.W_LO, vmid, mc.W_HI], [4], "mc_icp")
        f_lim = pool.submit(pc.pulse_limit, e, vmid, "mc_tlim")
        f_mid, osc_settle = {}, []
        if loop_n is not None:
            f_mid = search_mid(e, vmid, loop_n * pb.F_REF, osc_settle)
        log_div, _ = f_div.result()
        for k, f in enumerate(f_osc):
            f_mid.update({b: fs[0] for b, fs in mc.parse_osc(f.result()[0], list(range(k, 16, OSC_DECKS)), [vmid],
                                                              settle_out=osc_settle).items()})
        bands = loop_bands(f_mid, loop_n * pb.F_REF) if loop_n is not None else table_bands(f_mid)
        osc = BandTable(band_curves(e, pool, bands, osc_v, vmid, f_mid, osc_settle),
                        (e, osc_v, vmid, f_mid, osc_settle))
        # the tuning path at N = 16's lock point (RV-8; modelchar's tune_deck): after the table, queued behind the
        # pump's runs (about 35 s of one ngspice run)
        blk = mc.parse_blocks(log_taps + f_trims.result()[0])
        if blk["taps"] != taps:
            raise mc.ModelCharError(f"the blocks deck's taps {blk['taps']} are not the ones read first, {taps}")
        band_t, v_t, kvco_t = lock_band_point({"osc_v": osc_v, "osc_band": osc, "taps": blk["taps"],
                                               "f_ref": pb.F_REF}, N_LOOP)
        ms = rj.subckt_device(e["netlist"], "pll_ring", "XMS", ["VR", "VBP", "VDD", "VDD"])
        f_tune = pool.submit(pb.run, mc.tune_deck(e, band_t, v_t, ms, 1 / (N_LOOP * pb.F_REF)), "mc_tune",
                             e["dir"], 5)
        sw = f_sweep.result()
        held = {v: iu_id for (_, v), iu_id in f_held.result().items()}
        tlim_up, tlim_dn = f_lim.result()
        log_tune, _ = f_tune.result()
    t_div, vecs = pm.read_wrdata(e["dir"] / "div.txt", 3)
    h = vdd / 2
    div_delay = mc.launch_delay(pm.crossings(t_div, vecs[0], h, "rise"), pm.crossings(t_div, vecs[1], h, "rise"),
                                pm.crossings(t_div, vecs[2], h, "rise"), 16, 800e6)
    curve = [(ph, q) for ph, q in zip(sw["phases"], sw["charges"]) if round(ph * 1e12) in MODEL_PHASES_PS]
    if len(curve) != len(MODEL_PHASES_PS):
        raise mc.ModelCharError(f"the pump sweep lacks some of the model's phases {MODEL_PHASES_PS} ps")
    icp_mid = mc.icp_from_points(curve, ICP_SPAN)
    icp_lo, icp_hi = mc.icp_against_v(icp_mid, held, [mc.W_LO, mc.W_HI], vmid)
    icp_small = mc.icp_from_points(curve, 25e-12)
    pfd_reset, pfd_delay = sw["pfd_reset"], sw["pfd_delay"]
    t_tune, vt = pm.read_wrdata(e["dir"] / "tune_step.txt", 2)
    tp = mc.tuning_path(pm.crossings(t_tune, vt[0], h, "rise"), pm.crossings(t_tune, vt[1], h, "rise"),
                        mc.TUNE_STEP, mc.echoed(log_tune, "tuneop", 3), mc.echoed(log_tune, "tuneac", 3),
                        v_t - mc.TUNE_DV / 2, v_t + mc.TUNE_DV / 2)
    # the fit against the path's phase at N = 16's crossover (trim 4), the loop's delays and the fitted path in it
    icp_t = float(np.interp(v_t, [mc.W_LO, vmid, mc.W_HI], [icp_lo, icp_mid, icp_hi]))
    fc_t = rj.crossover(icp_t, kvco_t, N_LOOP, blk["r_ohm"], blk["c1_f"], blk["c2_f"], 1 / pb.F_REF,
                        pfd_delay + div_delay + tp["tau_d"], pole=tp["tau_p"])
    tp.update(band=band_t, vctrl=v_t, fc=fc_t, **dict(zip(("phase_fc", "fit_fc"), mc.check_fit(tp, fc_t))))
    params = {"corner": e["corner"], "vdd": vdd, "f_ref": pb.F_REF, "r_ohm": blk["r_ohm"], "c1_f": blk["c1_f"],
              "c2_f": blk["c2_f"], "taps": blk["taps"], "tap_r": blk["tap_r"], "osc_v": osc_v, "osc_band": osc,
              "pump_v": [mc.W_LO, vmid, mc.W_HI], "pump_icp": [icp_lo, icp_mid, icp_hi],
              "pump_phase": [p for p, _ in curve], "pump_charge": [q for _, q in curve],
              "trim_gain": blk["trim_gain"], "is_up": blk["is_up"], "is_dn": blk["is_dn"],
              "pfd_reset": pfd_reset, "pfd_delay": pfd_delay, "div_delay": div_delay,
              "pfd_limit": 0.5 * (tlim_up + tlim_dn),
              "tune_pole": tp["tau_p"], "tune_delay": tp["tau_d"]}
    extra = {"icp_small": icp_small, "icp_dc": blk["icp_dc_trim4"], "tap_rs": blk["tap_rs"], "tune": tp,
             "tlim_up": tlim_up, "tlim_dn": tlim_dn,
             "osc_seen": osc_settle, "char_s": time.time() - t0}
    return params, extra


class BandTable(dict):
    """The oscillator table, {band: [f at each osc_v point]}, holding the bands characterised (table_bands, or
    loop_bands in the loop bench). A band asked for that is not there (a search that went another way than the
    table's, on a count at the edge of a decision or on a table scaled to another temperature and supply) is
    characterised there and then (band_curves), added, and the parameter file written again; the model stops on
    such a band (pllmodel: 'band B is not in the oscillator table') and run_model runs it again once it is added."""

    def __init__(self, curves, ctx):
        super().__init__(curves)
        self.ctx = ctx                           # (e, osc_v, vmid, f_mid, settle list), band_curves' arguments
        self.path = None                         # the parameter file and its dict, once written
        self.params = None

    def __missing__(self, band):
        b = operator.index(band)
        if not 0 <= b < mc.N_BANDS:
            raise KeyError(band)
        e, osc_v, vmid, f_mid, seen = self.ctx
        print(f"# band {b} is not in the oscillator table (its bands {sorted(self)}): its curve is run now")
        if b not in f_mid:
            # the loop bench read only its search's bands at VMID (search_mid): this band's VMID point first
            mid_read(e, b, vmid, f_mid, seen)
        with cf.ThreadPoolExecutor(max_workers=1) as pool:
            self.update(band_curves(e, pool, [b], osc_v, vmid, f_mid, seen))
        if self.path is not None:
            mc.write_params(self.path, self.params, partial=True)
        return dict.__getitem__(self, b)


# the table's scale factors at which table_bands runs every N's search: the drift's four ends move the lock band's
# frequency at VMID by -0.01 to +2.50% from the corner's (drift_vmid_pct, the model bench at tt, slow and fast in
# the CI run of commit 06d071c); +-6% holds that twice over
TABLE_SCALES = (0.94, 0.97, 1.0, 1.03, 1.06)


def table_bands(f_mid):
    """The model bench's bands: those of loop_bands for every N (10..16), on the table as measured and scaled by
    TABLE_SCALES (the drift margin's and the ramps' searches run on the table moved to the drift's ends)."""
    out = set()
    for n in N_RANGE:
        for s in TABLE_SCALES:
            out.update(loop_bands({b: f * s for b, f in f_mid.items()}, n * pb.F_REF))
    return sorted(out)


def loop_bands(f_mid, target):
    """The bands of the loop bench's table (DR-10: the loop characterises only what its start visits): the bands
    that the logic's search for `target` (mc.logic_band, run here on each band's frequency at VMID, f_mid[band])
    reads: its four trials at VMID, MSB first, the band kept, which the calibration's count at VLO reads, and the
    next slower one, which that count may take (both outcomes kept: the count at VLO is not read here), ascending.
    The model's cold start runs its search, calibration and acquisition in these bands alone (its reset band, 8, is
    the first trial)."""
    asked = set()

    def freq(band, v):
        asked.add(band)
        if v == "vlo":
            return math.inf                      # the count at VLO: take the next band too
        if band not in f_mid:
            raise mc.ModelCharError(f"band {band}'s frequency at VMID is missing")
        return f_mid[band]

    last = mc.logic_band(freq, "vlo", "vmid", target)
    return sorted(asked | {last})


# The loop bench's reads at VMID (search_mid): the first trial band's period estimate, and the period ratio from one
# band to the next that estimates each later trial's from the last one read. Band 8 at VMID read 1.86 / 2.27 / 2.73
# ns at fast / tt / slow and the ratio a band 1.07-1.13 (the model bench in the CI run of commit b6990cd); an estimate
# 0.9-1.45x the period keeps the reading's 40 steps a cycle (OSC_STEPS 60 a period expected) without a rerun.
MID_FIRST_PER = 2.6e-9
MID_BAND_RATIO = 1.08
MID_LONG = 1.1              # each later estimate this much long: 0.99-1.23x over trials up to four bands apart


def mid_read(e, band, vmid, got, settle_out):
    """Band `band`'s frequency at VMID, read alone (modelchar.osc_deck, one band, one point) unless `got` ({band:
    frequency at VMID}) holds it, and added to `got`: the period estimate MID_FIRST_PER where `got` is empty, else
    from the nearest band read (MID_LONG x MID_BAND_RATIO a band)."""
    if band not in got:
        if got:
            near = min(got, key=lambda b: abs(b - band))
            per0 = MID_LONG * MID_BAND_RATIO ** (band - near) / got[near]
        else:
            per0 = MID_FIRST_PER
        log, _ = pb.run(mc.osc_deck(e, [band], [vmid], per0, band_ratio=1.0), f"mc_mid_b{band}", e["dir"], 5)
        got[band] = mc.parse_osc(log, [band], [vmid], settle_out=settle_out)[band][0]
    return got[band]


def search_mid(e, vmid, target, settle_out):
    """{band: frequency at VMID} of the bands that the logic's search for `target` visits (loop_bands' set: the four
    trials, the band kept and the next slower one), each read alone at VMID (modelchar.osc_deck, one band, one
    point), one after another as the search goes: the loop bench's search in place of the table of every band."""
    got = {}

    def read(band):
        return mid_read(e, band, vmid, got, settle_out)

    def freq(band, v):
        return math.inf if v == "vlo" else read(band)   # the count at VLO: both outcomes kept, as loop_bands

    mc.logic_band(freq, "vlo", "vmid", target)
    for band in loop_bands(got, target):               # the band kept (asked at VLO alone above) and the next
        read(band)
    return got


def band_curves(e, pool, bands, osc_v, vmid, f_mid, settle_out):
    """The table's curves of `bands` over osc_v, one deck a band side by side on `pool`, VMID's point (in osc_v)
    taken from f_mid (the decks of every band at VMID alone, the same deck and reading); each band's first point
    (0.25 V: 1.21-1.32x VMID's period at tt, slow and fast, model bench in the CI run of commit 06d071c) from a
    period estimate 1.4x VMID's, so 51-56 steps a cycle against the 40 parse_osc asks, the rest from the point
    before as in every deck of the table."""
    if vmid not in osc_v:
        raise mc.ModelCharError(f"VMID {vmid} is not a point of osc_v {osc_v}")
    vs = [v for v in osc_v if v != vmid]
    missing = [b for b in bands if b not in f_mid]
    if missing:
        raise mc.ModelCharError(f"bands {missing}: no frequency at VMID to start their curves from")
    jobs = {b: pool.submit(pb.run, mc.osc_deck(e, [b], vs, 1.0 / f_mid[b], band_ratio=1.4), f"mc_osc_b{b}",
                           e["dir"], 5) for b in bands}
    out = {}
    for b, f in jobs.items():
        curve = dict(zip(vs, mc.parse_osc(f.result()[0], [b], vs, settle_out=settle_out)[b]))
        curve[vmid] = f_mid[b]
        fs = [curve[v] for v in osc_v]
        if any(f1 < f0 * 0.999 for f0, f1 in zip(fs, fs[1:])):
            raise mc.ModelCharError(f"band {b}: frequency falls with VCTRL: {fs}")
        out[b] = fs
    return out


# The hand figures of the tuning path (RV-8). VBP: the diode XMPD (gm/ID about 7.4 at the ring's current, pll_vi)
# against the gate capacitance on VBP, 2/3 Cox W L of XMPD and XMS (768 um2 each) and XMCP (104 um2) with
# Cox = 3.9 eps0 / 2.24 nm (the kit's toxo) = 15.4 fF/um2, and XCDP's 0.6 pF: 17.4 pF. The rail: XCVR's 2 pF drawn,
# XMS's drain junction (73 um2, 400 um of edge: about 0.1 pF) and its Cgd (384 um of overlap: about 0.1 pF), and
# the ring's nodes that stand at VR when it moves (about two of three, 175 fF each: 0.35 pF): 2.55 pF nominal.
VBP_C_HAND = 17.4e-12
MPD_GM_ID = 7.4
RAIL_C_HAND = 2.55e-12


def print_tuning(tp):
    """The tuning path's figures (transistors, tune_deck) and their hand figures; see modelchar's section."""
    print(f"# tuning path (transistors) at N = {N_LOOP}'s lock point, band {tp['band']}, VCTRL {tp['vctrl']:.4f} V: "
          f"step {mc.TUNE_DV * 1e3:.0f} mV, {tp['f0'] / 1e6:.2f} -> {tp['f1'] / 1e6:.2f} MHz; ring current "
          f"{tp['i0'] * 1e6:.1f} uA")
    print(f"tune_tau_g_ns = {tp['tau_g'] * 1e9:.3f}")
    print(f"tune_tau_vi_ns = {tp['tau_vi'] * 1e9:.3f}")
    print(f"tune_tau_rail_ns = {tp['tau_rail'] * 1e9:.3f}")
    print(f"tune_g_vi_us = {tp['g_vi'] * 1e6:.2f}")
    print(f"tune_g_ring_ms = {tp['g_ring'] * 1e3:.3f}\ntune_g_ds_us = {tp['g_ds'] * 1e6:.2f}")
    print(f"tune_rail_pf = {tp['c_rail'] * 1e12:.2f}")
    print(f"tune_pole_ns = {tp['tau_p'] * 1e9:.3f}\ntune_delay_ns = {tp['tau_d'] * 1e9:.3f}")
    print(f"tune_fc_mhz = {tp['fc'] / 1e6:.3f}")
    print(f"tune_phase_fc_deg = {tp['phase_fc']:.2f}\ntune_fit_fc_deg = {tp['fit_fc']:.2f}")
    hand = VBP_C_HAND / (MPD_GM_ID * tp["i0"])
    print(f"# by hand: VBP's pole {VBP_C_HAND * 1e12:.1f} pF / (gm/ID {MPD_GM_ID} x {tp['i0'] * 1e6:.0f} uA) = "
          f"{hand * 1e9:.2f} ns against the V-to-I's {tp['tau_vi'] * 1e9:.2f} ns (.ac, VBN and OTA A with it); the "
          f"rail's {tp['c_rail'] * 1e12:.2f} pF (g_rail tau_rail) against {RAIL_C_HAND * 1e12:.2f} pF (XCVR, XMS's "
          "drain, the ring's high nodes)")
    print(f"tune_vbp_hand_ns = {hand * 1e9:.3f}")


def start_drift(e, params, pool):
    """drift_figures' two decks (one a temperature end) started on `pool`: (band, points, [(temp, future)])."""
    band, _, _ = lock_band_point(params, 16)
    pts = [mc.W_LO, params["taps"][1], mc.W_HI]
    return band, pts, [(t, pool.submit(pb.run, mc.drift_deck(e, band, pts, t), f"mc_drift{t}", e["dir"], 5))
                       for t in mc.DRIFT_TEMPS]


def drift_figures(e, params, started):
    """drift_margin_pct at every N (model, from a transistor measurement): the N = 16 lock band's frequency at
    W's ends and VMID at both temperature ends and both supply ends (two decks, one a temperature, started by
    start_drift beside the random-jitter runs), as ratios to this corner's table, then modelchar.drift_margin on the table scaled by them. Then the ramp
    (RV-9, pllmodel ramp on this command's parameter file) from drift_margin's worst pair of two different ends
    (A, B; the row's worst pair may be one end with itself, which is no ramp), at N = 16 and at the worst N: a cold start on the table at A, the table moved to B over modelchar.RAMP_S, lock held with no
    search or not; ramp_* figures, and bw_mhz and pm_deg at B's lock point with A's band and trim when held (the
    bandwidth and phase_margin rows read them beside the sweep's). Not held is printed plainly (ramp_held = 0)."""
    band, pts, runs = started
    base = [float(np.interp(v, params["osc_v"], params["osc_band"][band])) for v in pts]
    table, seen = {}, []
    for t, f in runs:
        table.update(mc.parse_drift(f.result()[0], t, pts, settle_out=seen))
    ratios = {end: [f / f0 for f, f0 in zip(fs, base)] for end, fs in table.items()}
    print(f"# drift (transistors): band {band}, f at W_LO, VMID, W_HI against this corner's table, at each end")
    for (t, vdd), r in sorted(ratios.items()):
        tag = f"{'m' if t < 0 else ''}{abs(t)}c_{int(round(vdd * 100))}"
        print(f"drift_vmid_pct_{tag} = {100 * (r[1] - 1):.2f}")
    print(f"drift_settle_max_pct = {max(map(abs, seen)):.4f}")
    print("# drift margin (model): calibrated at end A, run at end B, worst pair; the band the logic picks at A")
    worst = {}
    for n in N_RANGE:
        m, a, b, bd = worst[n] = mc.drift_margin(params, ratios, n)
        print(f"# N = {n}: calibrated at {a[0]} C, {a[1]} V in band {bd}, run at {b[0]} C, {b[1]} V: {m:.2f}%")
        print(f"drift_margin_pct = {m:.2f}")
    n_worst = min(N_RANGE, key=lambda k: worst[k][0])
    for n in sorted({16, n_worst}):
        pair = mc.drift_margin(params, ratios, n, distinct=True)
        if pair is None:
            raise mc.ModelCharError(f"drift: {len(ratios)} ends measured, no pair of two for the ramp")
        m, a, b, bd = pair
        out = run_model(e, e["dir"] / "pll_params.txt", mc.ramp_args(n, pts, ratios[a], ratios[b]))
        (e["dir"] / f"pllmodel_ramp{n}.log").write_text(out)
        r = mc.parse_ramp(out)
        print(f"# drift ramp (model) at N = {n}{' (the worst N)' if n == n_worst else ''}: cold start at "
              f"{a[0]} C, {a[1]} V, then to {b[0]} C, {b[1]} V over {mc.RAMP_S * 1e6:.0f} us (the worst pair of two "
              f"ends: drift margin {m:.2f}%, band {bd})")
        for line in out.splitlines():
            if line.startswith("#"):
                print(line)
        if r["ramp_band"] != bd:
            print(f"# drift ramp at N = {n}: the logic chose band {r['ramp_band']:g} at A, drift_margin's emulation "
                  f"band {bd}")
        for name, v in mc.model_figures(out):
            print(f"{name} = {v:.6g}")
        if not r["ramp_held"]:
            print(f"# drift ramp at N = {n}: NOT HELD: a loop calibrated at {a[0]} C, {a[1]} V loses its band at "
                  f"{b[0]} C, {b[1]} V (lock kept {r['ramp_lock_kept']:g}, VCTRL inside W {r['ramp_in_w']:g})")


def lock_band_point(params, n):
    """The band the logic picks for n * f_ref (a binary search at VMID that keeps a bit while the trial band still
    runs at least at the target; then the next slower band if this one runs above the target at VLO), the VCTRL of
    lock there and Kvco at it, from the osc table."""
    vs = np.array(params["osc_v"])
    target = n * params["f_ref"]
    band = mc.logic_band(lambda bd, v: float(np.interp(v, vs, params["osc_band"][bd])), params["taps"][0],
                         params["taps"][1], target)
    fs = np.array(params["osc_band"][band])
    if not fs[0] <= target <= fs[-1]:
        raise mc.ModelCharError(f"N = {n}: {target / 1e6:.0f} MHz outside band {band}'s range")
    k = int(np.searchsorted(fs, target))
    k = min(max(k, 1), len(fs) - 1)
    kvco = (fs[k] - fs[k - 1]) / (vs[k] - vs[k - 1])
    v_lock = vs[k - 1] + (target - fs[k - 1]) / kvco
    return band, float(v_lock), float(kvco)


def hand_loop(params, n, kvco, trim=4):
    """(f_c, PM) by hand: the open loop L(s) = Icp Kvco Z(s) / (s N) of a charge pump (mean current Icp theta/2pi)
    into Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2))), with Icp the pump's slope at VMID times the
    trim gain and Kvco at the lock point; f_c where |L| = 1 (bisection on a log scale), PM = 180 + arg L there.
    No sampling delay and no PFD or divider delay: an estimate to hold the model against."""
    icp = params["pump_icp"][1] * params["trim_gain"][trim]
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    cs = c1 * c2 / (c1 + c2)

    def loop(f):
        s = 2j * math.pi * f
        return icp * kvco * (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs)) / (s * n)

    lo, hi = 1e3, 1e9
    if not abs(loop(lo)) > 1 > abs(loop(hi)):
        raise mc.ModelCharError("the open loop does not cross unity between 1 kHz and 1 GHz")
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop(mid)) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    return fc, 180 + math.degrees(np.angle(loop(fc)))


def run_model(e, params_path, args, minutes=MODEL_MINUTES):
    """pllmodel PARAMS ARGS; its output. Where the model stops on a band its table left out and this command's
    table is e["osc_table"] (a BandTable, whose file PARAMS is), the band is characterised and added, and the model
    runs again: at most three bands a call."""
    if not PLLMODEL.is_file():
        raise pb.SimError(f"{PLLMODEL} is missing: run 'make model' first")
    table = e.get("osc_table")
    for added in range(4):
        try:
            done = subprocess.run([str(PLLMODEL), str(params_path), *args], cwd=e["dir"], capture_output=True,
                                  text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired as exc:
            raise pb.SimError(f"pllmodel {' '.join(args)} timed out after {minutes} minutes") from exc
        (e["dir"] / f"pllmodel_{args[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode == 0:
            return done.stdout
        m = MISSING_BAND.search(done.stderr)
        if m is None or table is None or table.path != Path(params_path) or added == 3 or int(m.group(1)) in table:
            break
        table[int(m.group(1))]                   # characterised and written to PARAMS (BandTable.__missing__)
    raise pb.SimError(f"pllmodel {' '.join(args)} failed (exit {done.returncode}): {done.stderr[-500:]}")


def sweep_figures(out, n_range=N_RANGE):
    """The sweep's figures, checked: coldstart_us at each N of n_range, three lock_us at each N unless a start did
    not lock, bw_mhz and pm_deg. Returns (figures, problems)."""
    figs = mc.model_figures(out)
    count = {}
    for name, _ in figs:
        count[name] = count.get(name, 0) + 1
    problems = []
    n_n = len(n_range)
    for name, need in (("coldstart_us", n_n), ("lock_us", 3 * n_n), ("bw_mhz", n_n), ("pm_deg", n_n)):
        if count.get(name, 0) < need:
            problems.append(f"{name}: {count.get(name, 0)} figures, {need} expected")
    not_locked = [line for line in out.splitlines() if line.startswith("# not locked")]
    for line in not_locked:
        if "noaid" not in line and "aid off" not in line:
            problems.append(line)
    return figs, problems


MISSING_BAND = re.compile(r"band (\d+) is not in the oscillator table")


def model_bench(e, figures=True, loop_n=None, rj_every_corner=False):
    """The model bench. With figures=False (the loop bench) the model's own figures print as comments, so that
    no loop row judges a figure of the model (loop.lock_us is the transistor loop's). With loop_n (the loop bench),
    the oscillator table holds only the bands that N = loop_n's start visits, and the sweep runs that N alone. The
    random-jitter estimate runs at rj.RJ_CORNERS, or at any corner with rj_every_corner (mode model_rj)."""
    params, extra = characterise(e, loop_n)
    path = e["dir"] / "pll_params.txt"
    mc.write_params(path, params, partial=True)
    mc.read_params(path.read_text())             # the file reads back as the contract states
    params["osc_band"].path, params["osc_band"].params = path, params
    e["osc_table"] = params["osc_band"]          # run_model adds a band the model stops on
    print(f"# the oscillator table's bands: {' '.join(str(b) for b in sorted(params['osc_band']))} (the bands the "
          + ("logic's searches visit, N = 10..16, on the table and on it scaled by "
             + ", ".join(f"{s:g}" for s in TABLE_SCALES) if loop_n is None else
             f"search for N = {loop_n} visits, the band kept and the next") + ")")
    t0 = time.time()
    out = run_model(e, path, ["sweep"] if loop_n is None else ["sweep", str(loop_n)])
    figs, problems = sweep_figures(out, N_RANGE if loop_n is None else [loop_n])
    print("# figures of the model (build/model/pllmodel sweep), from the characterisation below")
    for line in out.splitlines():
        if line.startswith("#"):
            print(line)
    for name, v in figs:
        print(f"{'' if figures else '# model: '}{name} = {v:.6g}")
    # the cold start at N = 16 as a trace, for its plot (docs/plot.py cold; `make start`): its figure is the sweep's
    cold = run_model(e, path, ["cold", str(N_LOOP), str(e["dir"] / "cold_trace.txt")])
    print(f"# cold-start trace at N = {N_LOOP} in cold_trace.txt (model): "
          + " ".join(ln for ln in cold.splitlines() if ln.startswith("coldstart_us")))
    print(f"model_s = {time.time() - t0:.1f}")
    print("# characterisation at this corner (transistors: the drawn pump and ring extracted, the other blocks schematics)")
    vlo, vmid, vhi = params["taps"]
    print(f"r_kohm = {params['r_ohm'] / 1e3:.4g}")
    print(f"c1_pf = {params['c1_f'] * 1e12:.4g}")
    print(f"c2_pf = {params['c2_f'] * 1e12:.4g}")
    print(f"vlo_v = {vlo:.4f}\nvmid_v = {vmid:.4f}\nvhi_v = {vhi:.4f}")
    print(f"tap_r_kohm = {params['tap_r'] / 1e3:.4g}")
    print(f"icp_ua = {params['pump_icp'][1] * 1e6:.4g}")
    print(f"icp_lo_ua = {params['pump_icp'][0] * 1e6:.4g}\nicp_hi_ua = {params['pump_icp'][2] * 1e6:.4g}")
    print(f"icp_small_ua = {extra['icp_small'] * 1e6:.4g}")
    print(f"icp_dc_ua = {extra['icp_dc'] * 1e6:.4g}")
    print(f"icp_gain_pct = {100 * params['pump_icp'][1] / extra['icp_dc']:.1f}")
    print(f"is_up_ua = {params['is_up'] * 1e6:.4g}\nis_dn_ua = {params['is_dn'] * 1e6:.4g}")
    for t, g in enumerate(params["trim_gain"]):
        print(f"trim_gain_{t} = {g:.4f}")
    print(f"pfd_reset_ps = {params['pfd_reset'] * 1e12:.1f}\npfd_delay_ps = {params['pfd_delay'] * 1e12:.1f}")
    print(f"div_delay_ps = {params['div_delay'] * 1e12:.1f}")
    print(f"tlim_up_ns = {extra['tlim_up'] * 1e9:.3f}\ntlim_dn_ns = {extra['tlim_dn'] * 1e9:.3f}")
    print(f"pfd_limit_ns = {params['pfd_limit'] * 1e9:.3f}")
    print(f"osc_settle_max_pct = {max(map(abs, extra['osc_seen'])):.4f}")
    print_tuning(extra["tune"])
    trims = {int(m.group(1)): int(m.group(2)) for m in
             re.finditer(r"^# N = (\d+): cold start chose band \d+, trim (\d+)", out, re.M)}
    for n in (10, 16) if loop_n is None else (loop_n,):
        band, v_lock, kvco = lock_band_point(params, n)
        trim = trims.get(n, 4)
        bw, pmh = hand_loop(params, n, kvco, trim)
        print(f"# N = {n}: search band {band}, lock at {v_lock:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V (osc table), "
              f"trim {trim} (the cold start's): by hand, no delays")
        print(f"bw_hand_n{n}_mhz = {bw / 1e6:.3f}\npm_hand_n{n}_deg = {pmh:.1f}")
    print(f"char_s = {extra['char_s']:.0f}")
    if figures:
        with cf.ThreadPoolExecutor(max_workers=2) as pool:        # the drift's two decks beside the jitter's runs
            started = start_drift(e, params, pool)
            if rj_every_corner or e["corner"] in rj.RJ_CORNERS:
                rj.estimate(e, params, out)    # random jitter, estimated (bench/rj.py): the model bench only
            else:
                print(f"# random jitter: estimated at {', '.join(rj.RJ_CORNERS)} alone in CI (its rows' corner); "
                      f"at {e['corner']} by `make rj-corners` (bench/full.toml's model_rj)")
            drift_figures(e, params, started)
    if problems:
        for p in problems:
            print(f"model bench: {p}", file=sys.stderr)
        if figures:
            raise pb.SimError("the model's sweep left figures missing")
    return params, path, out


# ---- bench `loop`: the transistor loop from a product preset, and the model beside it ---------------------------

N_LOOP = 16
PHASE_START = 1e-9          # FB lagging REF at the first REF edge
LOOP_US_MIN = 4.5           # settling run: 1.3 x the model's lock time + LOOP_HELD_US, at least this long: fast's
                            # 5.00 us (model lock 1.92 us) held spe within 0.01 ps of a 5.5 us run, slope -0.02
                            # ps/us (2026-12-25); tt's 5.96 and slow's 6.97 us are above it
LOOP_US_MAX = 11.0          # ... but no longer (the run's wall time: about a minute a microsecond)
LOOP_HELD_US = 2.5          # the settling test on the CI run of commit b6990cd (+3.5 us) cut 1.0 / 1.5 / 2.0 us
                            # short: settled at 0.28 / -0.45 / -3.4 ps/us at slow (the last over the test's 2 ps/us),
                            # within 0.8 ps/us at tt and fast, spe within 0.2 ps of the whole record's
FULL_US_MIN = 4.0           # the whole transistor deck (mode full): 1.3 x the model's lock time + FULL_HELD_US,
FULL_US_MAX = 7.0           # within these (about 9 minutes a microsecond: a whole run in 40-65 minutes);
FULL_HELD_US = 1.5          # held_us >= 1 us is then readable, the settling test of spe_ps mostly is not
FULL_MINUTES = 175          # ngspice's time-out for the whole deck (the bench's own minutes in bench/full.toml: 180)
LOCKED_PHASE = 0.5e-9
LOCKED_CYCLES = 10


def sweep_starts(out, n):
    """From the sweep's comments at N = n: the cold start's band and trim, and {tap: (packets up, down)} of the
    aided starts. Raises when a line is missing."""
    band = trim = None
    starts = {}
    cold = re.compile(rf"^# N = {n}: cold start chose band (\d+), trim (\d+)")
    start = re.compile(rf"^# N = {n}, band (\d+), trim (\d+), start (VLO|VMID|VHI) = \S+ V, aid on: "
                       r"packets (\d+) up, (\d+) down")
    for line in out.splitlines():
        m = cold.match(line)
        if m:
            band, trim = int(m.group(1)), int(m.group(2))
        m = start.match(line)
        if m:
            starts[m.group(3)] = (int(m.group(4)), int(m.group(5)))
    if band is None or sorted(starts) != ["VHI", "VLO", "VMID"]:
        raise mc.ModelCharError(f"the sweep's comments at N = {n} lack the cold start or a start: {starts}")
    return band, trim, starts


def aid_tap(params, band, n, starts):
    """VLO or VHI: the tap the aid must act from. The one whose start the model pumped more packets from; on a
    tie, the one whose frequency lies further from n * f_ref (osc table)."""
    vs, fs = params["osc_v"], params["osc_band"][band]
    err = {tap: abs(np.interp(params["taps"][k], vs, fs) / (n * params["f_ref"]) - 1)
           for k, tap in ((0, "VLO"), (2, "VHI"))}
    return max(("VLO", "VHI"), key=lambda tap: (sum(starts[tap]), err[tap]))


def read_trace(path):
    """pllmodel's trace: rows t, phase error, VCTRL, VC, fcup, fcdn (one a REF edge) as an array. The phase error
    is nan at a REF edge with no FB edge near it (a slipped cycle); any other non-finite value is an error."""
    rows = []
    for lineno, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            row = [float(w) for w in line.split()]
        except ValueError:
            raise mc.ModelCharError(f"{path}:{lineno}: unparsed line {line!r}") from None
        if len(row) != 6 or not all(math.isfinite(x) for k, x in enumerate(row) if k != 1) \
                or math.isinf(row[1]):
            raise mc.ModelCharError(f"{path}:{lineno}: {len(row)} values, 6 finite expected (phase may be nan)")
        rows.append(row)
    if len(rows) < 2:
        raise mc.ModelCharError(f"{path}: {len(rows)} rows")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise mc.ModelCharError(f"{path}: time does not ascend")
    return a


def trace_lock(tr, tol_freq=1e-3, tol_phase=100e-12):
    """Index of the REF edge from which on a model trace stays locked (as pllmeas.lock_time: every |phase error|
    <= tol_phase and every FB period within tol_freq of the REF period, i.e. the phase error moves by at most
    tol_freq * T_REF a cycle), or None."""
    pe = tr[:, 1]
    t_ref = np.diff(tr[:, 0])
    bad = np.nonzero(~(np.abs(pe) <= tol_phase))[0]                       # nan (no FB edge) is bad too
    bad_p = np.nonzero(~(np.abs(np.diff(pe)) <= tol_freq * t_ref))[0]
    k = max(bad[-1] + 1 if bad.size else 0, bad_p[-1] + 1 if bad_p.size else 0)
    return None if k > len(pe) - 2 else int(k)


def step_error_pct(pe_model, pe_tr, k0):
    """Agreement of the phase-error responses (the row model_agreement): over REF cycles k >= k0 (after the aid
    hands over) that both records hold, the largest |model - transistors| relative to the largest |transistors|,
    in %. pe_model and pe_tr: phase errors (s, FB lagging positive) indexed by REF cycle from the common start
    (None where a record has no paired edge)."""
    n = min(len(pe_model), len(pe_tr))
    pairs = [(m, t) for m, t in zip(pe_model[k0:n], pe_tr[k0:n]) if m is not None and t is not None]
    if len(pairs) < 5:
        raise mc.ModelCharError(f"{len(pairs)} REF cycles after the hand-over to compare, 5 needed")
    scale = max(abs(t) for _, t in pairs)
    if not scale > 0:
        raise mc.ModelCharError("the transistor loop's phase error is zero throughout: nothing to compare")
    return 100 * max(abs(m - t) for m, t in pairs) / scale


# A phase error this close to half a REF period is the PFD's point of ambiguity: the FB edge falls by the REF
# edge opposite, and which of the two the released PFD meets first is decided by tens of ps (its reset pulse is
# 0.16-0.31 ns; the hold's release path is not in the model). CI run of commit 6305e84, loop bench at slow: the
# aid handed over at -9.955 ns, 45 ps from the wrap; the transistors' PFD pumped UP (a cycle slipped, the record
# read +9.13 ns next), the model's DN, and step_error_pct read 178%; from the next cycle, 3.2% (docs/failures.md).
WRAP_MARGIN = 0.5e-9


def first_clear_cycle(pe, k_from, t_ref, margin=WRAP_MARGIN):
    """The first REF cycle k >= k_from whose phase error (s; None where no FB edge was paired) lies at least
    `margin` inside +-t_ref/2, so that the model, started there, meets the same first edge as the transistors'
    PFD; None if there is none."""
    return next((k for k in range(k_from, len(pe))
                 if pe[k] is not None and abs(pe[k]) <= t_ref / 2 - margin), None)


def pfd_phases(pe, k_from, t_ref, moves):
    """The phase errors from REF cycle k_from on as the PFD sees them (s; None kept): the record's phase error
    pairs each REF edge with the nearest FB edge, so it wraps at +-t_ref/2, but a running tri-state PFD does not:
    past half a period it still pumps the same way (CI run of commit 67ea345, loop bench at slow: the record read
    +9.905 ns, then -9.164 ns, while the transistors' PFD pumped UP, VC rising, and the phase came back +10.7,
    +10.0, +9.2 ns). The value at k_from takes the sign of the PFD's action over that cycle, moves[k] (VC's change
    from REF edge k to k + 1: > 0 UP, FB lagging; < 0 DN; 0 or None: as recorded) when it lies within a period of
    it; each later value is taken within half a period of the one before (a step of more than half a period in one
    REF cycle is a wrap of the record, not a move of the loop). Cycles before k_from come back as recorded."""
    if not (t_ref > 0 and math.isfinite(t_ref)):
        raise mc.ModelCharError(f"REF period {t_ref!r} is not a positive number")
    out = list(pe[:k_from])
    last = None
    for k in range(k_from, len(pe)):
        p = pe[k]
        if p is None:
            out.append(None)
            continue
        if last is None:
            m = moves[k] if k < len(moves) else None
            if m is not None and m > 0 and p < 0:
                p += t_ref
            elif m is not None and m < 0 and p > 0:
                p -= t_ref
        else:
            while p - last > t_ref / 2:
                p -= t_ref
            while p - last < -t_ref / 2:
                p += t_ref
        out.append(p)
        last = p
    return out


def compare_after_handover(e, path, band, trim, t, vc, ref_edges, fb_edges, t_hand):
    """The model's phase-error response against the transistor run's, after the aid hands over (model_agreement).

    The transistor run's phase errors from the hand-over on are read as its PFD sees them (pfd_phases: no wrap at
    +-T/2 once it runs). The model is started from the transistor run's state at its first REF edge k0 after the
    hand-over (the PFD's hold released for good) with a paired FB edge whose phase error is clear of the
    ambiguous +-T/2 (first_clear_cycle): VC = VCTRL = the run's VC there (C1's voltage; VCTRL follows
    within R C2, one REF cycle), FB lagging by the run's phase error there, the same band and trim, aid off; it runs
    to the record's end. The two phase errors are compared REF cycle by REF cycle (step_error_pct). So the
    comparison holds the PFD loop of the model against that of the transistors from the same state, and the aid's
    timing (which the settling run's pre-roll shifts by a few REF cycles: its counters run from the write, before
    the first REF edge) does not enter it. Returns (step_error_pct, k0, VC, phase)."""
    t_ref = 1.0 / pb.F_REF
    k_hand = next((k for k in range(len(ref_edges)) if ref_edges[k] > t_hand), len(ref_edges))
    vc_at = np.interp(ref_edges, t, vc)
    moves = [float(b - a) for a, b in zip(vc_at[:-1], vc_at[1:])]
    pe_tr = pfd_phases(per_cycle(ref_edges, fb_edges), k_hand, t_ref, moves)
    k0 = first_clear_cycle(pe_tr, k_hand, t_ref)
    if k0 is not None and k0 > k_hand:
        print(f"# the comparison starts {k0 - k_hand} REF cycles after the hand-over: phase errors "
              + ", ".join("none" if p is None else f"{p * 1e12:.0f} ps" for p in pe_tr[k_hand:k0])
              + f" (as the PFD sees them) not within +-{(t_ref / 2 - WRAP_MARGIN) * 1e9:.1f} ns")
    if k0 is None:
        raise mc.ModelCharError(f"no REF cycle after the hand-over with a phase error {WRAP_MARGIN * 1e9:.1f} ns "
                                "clear of the PFD's wrap")
    if len(ref_edges) - k0 < 6:
        raise mc.ModelCharError("fewer than six REF cycles with FB edges after the hand-over")
    v_h = float(np.interp(ref_edges[k0], t, vc))
    p_h = pe_tr[k0]
    out = e["dir"] / "model_handover.txt"
    t_stop = ref_edges[-1] - ref_edges[k0] + 0.5 / pb.F_REF
    run_model(e, path, ["trace", str(N_LOOP), str(band), str(trim), f"{v_h:.6f}", f"{p_h:.6g}", f"{t_stop:.6g}",
                        str(out), "0"])
    pe_m = [None if math.isnan(x) else float(x) for x in read_trace(out)[:, 1]]
    # the model starts within +-T/2 of its first edge (first_clear_cycle), so its record unwraps from there
    pe_m = pfd_phases(pe_m, 0, t_ref, [])
    with open(e["dir"] / "compare_trace.txt", "w") as fh:
        fh.write("# REF cycle, model phase error (ps), transistor phase error (ps), from the hand-over\n")
        for j, (a, b) in enumerate(zip(pe_m, pe_tr[k0:])):
            fh.write(f"{k0 + j} {'nan' if a is None else f'{a * 1e12:.3f}'} "
                     f"{'nan' if b is None else f'{b * 1e12:.3f}'}\n")
    return step_error_pct(pe_m, pe_tr[k0:], 0), k0, v_h, p_h


def per_cycle(ref_edges, fb_edges):
    """Phase error of each REF cycle k (the FB edge nearest REF edge k, within half a period), else None."""
    out = []
    half = 0.5 / pb.F_REF
    for r in ref_edges:
        j = int(np.argmin(np.abs(fb_edges - r))) if fb_edges.size else None
        out.append(float(fb_edges[j] - r) if j is not None and abs(fb_edges[j] - r) < half else None)
    return out


def pulses(t, v, level, t0):
    """Rising crossings of `level` after t0."""
    c = pm.crossings(t, v, level, "rise")
    return c[c > t0]


def model_reduction(e, path, band, trim, v_lock):
    """The locked bench's start in the model: in lock, +-0.5 ns, ten REF cycles, aid off; reduction as
    pllmeas.two_run_reduction reads the transistor runs."""
    pes = []
    for sign, tag in ((1, "plus"), (-1, "minus")):
        out = e["dir"] / f"model_locked_{tag}.txt"
        run_model(e, path, ["trace", str(N_LOOP), str(band), str(trim), f"{v_lock:.6f}",
                            f"{sign * LOCKED_PHASE:.4g}", f"{(LOCKED_CYCLES + 0.5) / pb.F_REF:.6g}", str(out), "0"])
        pes.append(read_trace(out)[:, 1])
    return pm.two_run_reduction(pes[0], pes[1], LOCKED_CYCLES)


def run_us(m_lock_us, full=False):
    """The run's length (us) from the model's lock time m_lock_us (us): 1.3 x it + the held time, within the
    form's bounds (the settling run's LOOP_US_*, the whole transistor deck's FULL_US_*)."""
    if not (isinstance(m_lock_us, (int, float)) and math.isfinite(m_lock_us) and m_lock_us > 0):
        raise pb.SimError(f"the model's lock time {m_lock_us!r} us is not a positive number")
    lo, held, hi = (FULL_US_MIN, FULL_HELD_US, FULL_US_MAX) if full else (LOOP_US_MIN, LOOP_HELD_US, LOOP_US_MAX)
    return min(max(lo, 1.3 * m_lock_us + held), hi)


def loop_bench(e, params, path, sweep_out, full=False):
    """The settling run (full False: oscillator and dividers behavioural) or the whole transistor deck (full True,
    every block transistors), from the same start; the same figures from either record."""
    band, trim, starts = sweep_starts(sweep_out, N_LOOP)
    tap = aid_tap(params, band, N_LOOP, starts)
    v0 = params["taps"][{"VLO": 0, "VHI": 2}[tap]]
    print(f"# loop: N = {N_LOOP}, band {band} and trim {trim} of the model's cold start, VC = VCTRL = {tap} "
          f"= {v0:.4f} V, FB lagging {PHASE_START * 1e9:.1f} ns, direct mode, aid enabled")
    print(f"loop_band = {band}\nloop_trim = {trim}\nloop_v0_mv = {v0 * 1e3:.1f}")
    # the model from the same start: its lock time sets the run's length
    tr_path = e["dir"] / "model_trace.txt"
    run_model(e, path, ["trace", str(N_LOOP), str(band), str(trim), f"{v0:.6f}", f"{PHASE_START:.4g}",
                        f"{20e-6:.6g}", str(tr_path), "1"])
    tr = read_trace(tr_path)
    k_lock = trace_lock(tr)
    if k_lock is None:
        raise pb.SimError("the model's trace from the loop's start does not lock within 20 us")
    m_lock_us = (tr[k_lock, 0] + tr[k_lock, 1] - tr[0, 0]) * 1e6
    print(f"model_lock_us = {m_lock_us:.3f}")
    loop_us = run_us(m_lock_us, full)
    if full:
        behav = None
        print("loop_form = full\n# the whole transistor deck: every block transistors (pll_core), the logic in d_cosim")
    else:
        # the settling run: oscillator and dividers behavioural, fitted to this corner's table of the band (VDD,
        # the clamp, left out: d_osc wants distinct points, and behav_models extends the last slope to VDD)
        fit = {v: f for v, f in zip(params["osc_v"][:-1], params["osc_band"][band])}
        behav = (fit, params["div_delay"], params["tune_pole"] + params["tune_delay"])
    print(f"loop_run_us = {loop_us:.2f}")
    cfg = dict(n=N_LOOP, band=band, trim=trim, v_vc=v0, v_vctrl=v0, aid=True, direct=True, behav=behav)
    t_sw, ref_delay = pb.start_timing(e, phase=PHASE_START, **cfg)
    deck = pb.core_deck(e, ref_delay=ref_delay, t_stop=ref_delay + loop_us * 1e-6, save="loop.txt", t_sw=t_sw,
                        **cfg)
    _, wall = pb.run(deck, "loop", e["dir"], minutes=FULL_MINUTES if full else 28)
    t, vecs = pm.read_wrdata(e["dir"] / "loop.txt", 12)
    ref, fb, vctrl, fcup, fcdn, hold = vecs[0], vecs[1], vecs[2], vecs[6], vecs[7], vecs[8]
    h = e["vdd"] / 2
    ref_edges = pulses(t, ref, h, t_sw)
    fb_edges = pulses(t, fb, h, t_sw)
    n_up, n_dn = pulses(t, fcup, h, t_sw).size, pulses(t, fcdn, h, t_sw).size
    print(f"fcup_pulses = {n_up}\nfcdn_pulses = {n_dn}")
    if n_up + n_dn == 0:
        print("# the aid did not act in the transistor run", file=sys.stderr)
    hold_falls = pm.crossings(t, hold, h, "fall")
    hold_falls = hold_falls[hold_falls > t_sw]
    t_hand = None
    if hold_falls.size == 0 or hold[-1] > h:
        # not a failed simulation: the loop did not hand over within the run, so it did not lock either, and
        # lock_us and step_error_pct are left unprinted (their rows fail as unmeasured)
        print(f"# the aid did not hand over within {loop_us} us (the PFD's hold still set)", file=sys.stderr)
    else:
        t_hand = float(hold_falls[-1])
        print(f"handover_us = {(t_hand - ref_edges[0]) * 1e6:.3f}")
    t_pe, pe0 = pm.phase_error(ref_edges, fb_edges)
    print(f"start_phase_ps = {pe0[0] * 1e12:.1f}")
    # the lock trace for the datasheet's plot (make plots): VCTRL and the phase error at each paired FB edge
    v_at = np.interp(t_pe, t, vctrl)
    with open(e["dir"] / "lock_trace.txt", "w") as fh:
        for tk, vk, pk in zip(t_pe, v_at, pe0):
            fh.write(f"{tk:.6e} {vk:.6e} {tk:.6e} {pk * 1e12:.3f}\n")
    t_lock = pm.lock_time(fb_edges, ref_edges, N_LOOP, pb.F_REF)
    if t_lock is None:
        print(f"# the transistor loop did not lock within {loop_us} us", file=sys.stderr)
        print("locked = 0")
    else:
        print(f"lock_us = {(t_lock - ref_edges[0]) * 1e6:.3f}")
        print(f"held_us = {(t[-1] - t_lock) * 1e6:.3f}")
    st = pm.settled_phase_error(ref_edges, fb_edges, t, vctrl)
    print(f"spe_slope_ps_per_us = {st['slope'] * 1e6:.3f}")
    print(f"spe_drift_mv_per_us = {st['drift'] * 1e-3:.3f}")
    print(f"spe_span_us = {st['span'] * 1e6:.3f}")
    if st["settled"]:
        print(f"spe_ps = {abs(st['spe']) * 1e12:.2f}")
        print(f"spe_signed_ps = {st['spe'] * 1e12:.2f}")
    else:
        print("# not settled: spe_ps unprinted (RV-2)", file=sys.stderr)
    # the model against the transistors, REF cycle by REF cycle from the common first REF edge
    if t_hand is not None:
        step, k0, v_h, p_h = compare_after_handover(e, path, band, trim, t, vecs[3], ref_edges, fb_edges, t_hand)
        print(f"# model against transistors from REF cycle {k0} (the first clear one after the hand-over): VC {v_h:.4f} V, "
              f"phase {p_h * 1e12:.0f} ps, aid off")
        print(f"step_error_pct = {step:.1f}")
    # the locked bench's start in the model
    vs = params["osc_v"]
    band_l, v_lock, _ = lock_band_point(params, N_LOOP)
    red = model_reduction(e, path, band_l, 4, v_lock)
    print(f"# model, locked start: band {band_l}, VCTRL {v_lock:.4f} V, trim 4, +-{LOCKED_PHASE * 1e9:.1f} ns, aid off")
    print(f"model_reduction_pct = {red['reduction_pct']:.1f}")
    print(f"loop_sim_s = {wall:.0f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("model", "model_rj", "loop", "full"):
        raise SystemExit("usage: python3 bench/model.py model|model_rj|loop|full")
    e = pb.env()
    e["stdcells"] = pb.STDCELLS
    start = time.time()
    model = mode in ("model", "model_rj")
    params, path, sweep_out = model_bench(e, figures=model, loop_n=None if model else N_LOOP,
                                          rj_every_corner=(mode == "model_rj"))
    if mode in ("loop", "full"):
        loop_bench(e, params, path, sweep_out, full=(mode == "full"))
    print(f"bench_wall_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, mc.ModelCharError, ValueError, FileNotFoundError) as exc:
        print(f"{' '.join(sys.argv[1:]) or 'model'} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
