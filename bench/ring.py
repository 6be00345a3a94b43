"""Bench `ring` of signoff/pll.toml: the oscillator side's coverage, 800 MHz lock point and supply push, on both
views of the drawn ring (RV-14), every frequency from a settled window (RV-15).

The circuit is bench/ring.sp; this script writes its control as ngspice decks of points (band, VCTRL, supply,
temperature) and runs four decks at a time. Each point sets ring.sp's sources by alter on the one circuit and starts
its run from the operating point, which every deck finds from the first view's at 0.35 V (.nodeset: op_deck(), run
first) in place of ngspice's gmin stepping.

python3 bench/ring.py         (CI: what the rows read) each view, the slower (pre_layout=1, as $SIGNOFF_NETLIST
                              gives it) and the faster (pre_layout=0), runs every band at 0.35 and 0.80 V (range_low,
                              range_high, band_overlap), the bands that can hold the lock point at 0.40 and 0.75 V
                              (lock_candidates()) and the push at its own lock point (vdd_push; the faster view its
                              ends alone, the slower also its own supply: duty); the rows read the worse view; the
                              lock point, its Kvco, the push's sensitivity and the ring's power are the slower
                              view's.
python3 bench/ring.py table   (make ring-table, outside CI: bench ring_table of bench/full.toml) as above, and the
                              slower view's whole table (every band at 0.35, 0.40, 0.75 and 0.80 V: Kvco and k of
                              each band) and the drift at its lock point over the four ends (the other temperature
                              end simulated in the same run, RV-9); docs/ring_table.py reads these runs.
"""
import concurrent.futures as cf
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pllbench as pb
import settle
import views

ROOT = Path(__file__).resolve().parent.parent
RING_SP = ROOT / "bench/ring.sp"
DUT = "pll_ring"
OTHERS = ("pll_bias", "pll_vi", "pll_buf", "pll_div23")   # ring.sp's other instances, schematics from spice/
VCS = (0.35, 0.40, 0.75, 0.80)          # W's ends twice: k near each end, Kvco over 0.40..0.75 V
W_LO, W_HI = 0.35, 0.80
F_LOCK = 800.0                          # MHz, the lock point's frequency
VDD_LO, VDD_HI = 1.14, 1.26             # the supply push's span (RV-6)
TEMP_ENDS = (-40.0, 125.0)              # the drift's temperature ends (RV-9)
I_VI = 48 / 13                          # I_vi / IREF_CP: pll_vi's XMCP is 13/12 of one of MPD's eight units at 2 I_vi
V_RISE = 0.55                           # PH's threshold
STEPS = 50                              # time steps a period, at least: against 55, 5-period windows read within
                                        # 0.015% (mean -0.003%) and settle alike (slower view, fast -40 C, 32
                                        # points, 2026-12-25)
U_EST = 1.04                            # a period estimate's uncertainty: the step is for a period this much shorter;
                                        # the table's estimates read 0.975-1.07 of the period found (640 points, every
                                        # corner and temperature end, both views, ring bench, 2026-12-25): 50.7 steps
                                        # a period at fewest
CAND_TOL = 0.01                         # a band's 0.40 and 0.75 V frequencies against the line through its 0.35
                                        # and 0.80 V points: within 0.12% at every corner and temperature end on
                                        # both views (2026-12-25); 1% decides which bands can hold the lock point
RETRY_RISES = 15                        # a point not settled runs again this many rises longer, once
READ_END, TAIL = 0.5, 0.55              # a point is read up to its last rise before nw + READ_END estimated
                                        # periods, and its run ends 0.05 of a period (2.5 steps) after, so that
                                        # meas reads that rise from the samples past it: the rises that a run of
                                        # nw + 1.5 read up to its last rise but one, 0.95 of a period a point
                                        # shorter (every figure of the ring bench the same at a tail of 0.6, tt
                                        # -40 C, both views, 2026-12-25)
DUTY_TAIL = 1.5                         # the duty's point: CLKOUT's last cycles read from a run of nw + 1.5
WORKERS = 4                             # ngspice runs at once, one thread each: the four decks of the slower view's
                                        # table, or the faster view's two and two of the slower's, side by side
# period ratios from one VCTRL point to the next within a band (extracted ring, slower view, tt -40 C), for an
# estimate where the band above is not in the same deck; and from one band to the next
R_V = {(0.35, 0.40): 0.971, (0.40, 0.75): 0.835, (0.75, 0.80): 0.977, (0.35, 0.80): 0.793}
R_BAND = 1.08
PROBE_STEP, PROBE_STOP = 30e-12, 20e-9  # a deck's first point: its period counted over 20 ns (>= 4 periods at 250 MHz)
# ring.sp's sources that a point sets by alter, (name, its node): VCTRL, the supplies and the band lines; a reset
# builds the circuit again, 0.17 s of CPU a point (hand decks on the extracted ring, tt -40 C, 2026-12-25)
SOURCES = (("VC", "VCTRL"), ("VDD", "VDD"), ("VDDR", "VDDR"), *((f"VB{i}", f"B{i}S") for i in range(4)))


def rises_wanted(band, temp):
    """Rises a point's run holds. From bench/ring.sp's one-node kick the last 11 rises read settled within 0.05%
    (settle.py) from rise 13 / 12 / 14 / 13 in bands 0 / 3 / 7 / 15 at -40 C and from rise 17 / 16 / 15 / 14 at
    125 C (extracted ring, slower view, tt, VCTRL 0.80 V; 0.35 V alike; 2026-12-24). This gives 21, 17, 16 and 16 at
    -40 C and 24, 19, 18 and 17 at 125 C. Over every band at 0.35 and 0.80 V (slower view, 2026-12-25) these rises
    read settle figures of 0.040% at worst at fast -40 C (0.054% a rise fewer), 0.016% at slow -40 C, 0.027% at fast
    125 C and 0.015% at slow 125 C; a point not settled runs again longer."""
    return math.ceil((15 + 6 / (1 + band)) * (1 + 0.0006 * (temp + 40)))


def circuit(text):
    """ring.sp's circuit: its lines after the title up to its `.end`. It must hold no control of its own, one .param
    line with code, vc and vdds, an .ic line (the ring's start kick) and the sources that the control sets by alter
    (SOURCES)."""
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise pb.SimError(f"bench/ring.sp holds {len(ends)} .end lines, one needed")
    part = lines[1:ends[0]]
    if any(line.strip().lower().startswith((".control", ".endc")) for line in part):
        raise pb.SimError("bench/ring.sp holds a .control block: its control is the benches'")
    params = [line for line in part if line.strip().lower().startswith(".param")]
    if not any(line.lstrip().lower().startswith(".ic") for line in part):
        raise pb.SimError("bench/ring.sp's circuit has no .ic line (the ring's start kick)")
    if len(params) != 1 or not all(f"{p}=" in params[0].replace(" ", "") for p in ("code", "vc", "vdds")):
        raise pb.SimError(f"bench/ring.sp's circuit needs one .param line with code, vc and vdds: {params}")
    lacking = [f"{n} {a}" for n, a in SOURCES
               if sum(bool(re.match(rf"{n}\s+{a}\s+0\s", line.strip(), re.I)) for line in part) != 1]
    if lacking:
        raise pb.SimError(f"bench/ring.sp's circuit needs one source to ground each of {lacking}")
    return "\n".join(part)


def view_netlists(netlist):
    """[(view, netlist)]: the slower and the faster view of the configuration's pll_ring, extracted, or its one view
    where its MOS lines carry no pre_layout (a schematic); a netlist with pre_layout on some MOS lines only is
    refused."""
    mos, marked = views.count(netlist)
    if marked == 0:
        return [("schematic", netlist)]
    if marked != mos:
        raise pb.SimError(f"{mos - marked} of {mos} MOS lines carry no pre_layout: neither extracted nor schematic")
    return [("slow", views.set_view(netlist, views.SLOW)), ("fast", views.set_view(netlist, views.FAST))]


# ---- decks ----------------------------------------------------------------------------------------------------

@dataclass
class Point:
    """One run of the circuit. est: the period's estimate in s, or a control expression of earlier points' periods
    tp[k] in the same deck, or "probe" (counted in a short run first); fallback where the expression gives none.
    temp: a temperature set after reset (the drift's other end), else None (the header's)."""
    band: int
    vc: float
    vdd: float
    rises: int
    est: object = "probe"
    fallback: float = 1.6e-9
    u: float = U_EST
    temp: float = None
    duty: bool = False


def _count(vec, level, out):
    """Lines that count the rises of vec through level in the last run into out (no meas, so none can fail)."""
    return [f"let vx = {vec}", "let np = length(vx)",
            f"let up = (vx[1,np-1] gt {level}) - (vx[0,np-2] gt {level})",
            f"let {out} = floor(mean(up gt 0.5)*(np-1) + 0.5)"]


def _last():
    """nl: the rises of the last run up to READ_END estimated periods (each counted at its sample past PH's
    threshold), the last of them the last read; after _count's lines for PH."""
    return ["let tv = time", f"let tcut = (nw + {READ_END})*pe",
            "let nl = floor(mean((up gt 0.5)*(tv[1,np-1] le tcut))*(np-1) + 0.5)"]


def _period():
    """pf: the period over the last five whole periods of the last run (rises nl-5..nl), -1 where it holds fewer."""
    return ["let pf = -1", "if nl ge 7", "  let q = nl - 5", f"  meas tran ta when v(ph)={V_RISE} rise=$&q",
            f"  meas tran tb when v(ph)={V_RISE} rise=$&nl", "  let pf = (tb - ta)/5", "end"]


def _run(margin, tail=TAIL):
    return [f"let tstep = pe/({STEPS}*{margin})", f"let tstop = (nw + {tail})*pe", "tran $&tstep $&tstop",
            *_count("v(ph)", V_RISE, "nr"), *_last(), *_period()]


def _sources(p):
    """The alter lines that set ring.sp's sources for point p: VCTRL, both supplies, and the supply on band line b
    where bit b of its code is 1 (0 V elsewhere)."""
    return ([f"alter vc dc = {p.vc:.6f}", f"alter vdd dc = {p.vdd:.6f}", f"alter vddr dc = {p.vdd:.6f}"]
            + [f"alter vb{i} dc = {p.vdd * ((p.band >> i) & 1):.6f}" for i in range(4)])


def _block(k, p, reset=False):
    """The control lines of point k: its sources, its run, once more where the estimate was off, and its echoed
    measures. reset: the circuit built again first (a deck whose points set their own temperature)."""
    out = [f"* point {k}: band {p.band}, VCTRL {p.vc:.6g} V, VDD {p.vdd:.6g} V"
           + (f", {p.temp:g} C" if p.temp is not None else "")]
    if reset:
        out += ["reset", "option method=trap"] + ([f"option temp={p.temp:g}"] if p.temp is not None else [])
    out += _sources(p)
    if p.est == "probe":
        out += [f"tran {PROBE_STEP:.4g} {PROBE_STOP:.4g}", *_count("v(ph)", V_RISE, "nr"), "let pe = -1",
                "if nr ge 4", "  let q = nr - 1", f"  meas tran ta when v(ph)={V_RISE} rise=2",
                f"  meas tran tb when v(ph)={V_RISE} rise=$&q", "  let pe = (tb - ta)/(nr - 3)", "end"]
    else:
        out.append(f"let pe = {p.est:.6e}" if isinstance(p.est, float) else f"let pe = {p.est}")
    # an estimate from an earlier point left unmeasured (its tp -1) takes the fallback
    refs = [] if p.est == "probe" or isinstance(p.est, float) else re.findall(r"tp\[\d+\]", p.est)
    # the duty's point keeps a tail of 1.5 periods: CLKOUT's last cycles are read from a run that long
    tail = DUTY_TAIL if p.duty else TAIL
    out += ["if " + " or ".join(f"{x} le 0" for x in ["pe", *refs]), f"  let pe = {p.fallback:.6e}", "end",
            f"let nw = {p.rises}", *_run(p.u, tail),
            f"* the estimate was off (too few rises, or under {STEPS} steps a period): once more at the period found",
            "if nl lt nw - 3 or pf le 0 or pf lt tstep*" + str(STEPS),
            "  if pf gt 0", "    let pe = pf", "  else", "    if nr ge 2", "      let pe = tstop/(nr + 1)",
            "    else", "      let pe = 4*pe", "    end", "  end",
            *("  " + line for line in _run(1.02, tail)), "end",
            f"let tp[{k}] = pf",
            "* the last 11 rises up to nl, each sentinel first"]
    names = [f"x{i}" for i in range(11)]
    out += [f"let {n} = -1" for n in names] + ["let iv = -1", "let ir = 1", "if nl ge 12"]
    for i, n in enumerate(names):
        out += [f"  let q = nl - {10 - i}", f"  meas tran {n} when v(ph)={V_RISE} rise=$&q"] if i < 10 else \
            [f"  meas tran {n} when v(ph)={V_RISE} rise=$&nl"]
    out += ["  meas tran iv avg i(VIREF) from=$&x5 to=$&x10", "  meas tran ir avg i(VDDR) from=$&x5 to=$&x10", "end"]
    out += [f"let p{i} = x{i} - x{i - 1}" for i in range(1, 11)]
    out += ["let vs = v(vdd)[0]", "let tn = v(tempn)[0]", "let itc = -i(VTC)[0]", "let vcs = v(vctrl)[0]",
            "let bsum = v(b0s)[0] + 2*v(b1s)[0] + 4*v(b2s)[0] + 8*v(b3s)[0]",
            f'echo "ring_pt {k} $&nl $&tstep $&pf $&vs $&tn $&itc"', f'echo "ring_src {k} $&vcs $&bsum"',
            f'echo "ring_rises {k} $&x0 ' + " ".join(f"$&p{i}" for i in range(1, 11)) + '"',
            f'echo "ring_amps {k} $&iv $&ir"']
    if p.duty:
        vh = p.vdd / 2
        out += ["* CLKOUT's duty at VDD/2: its high time over its last four whole cycles but one, against their span",
                *_count("v(clkout)", f"{vh:.6g}", "nc"), "let tc0 = -1", "let tc4 = -1", "let hsum = -1",
                "if nc ge 7", "  let hsum = 0", "  let q = nc - 5",
                f"  meas tran tc0 when v(clkout)={vh:.6g} rise=$&q", "  let q = nc - 1",
                f"  meas tran tc4 when v(clkout)={vh:.6g} rise=$&q"]
        for c in range(4):
            out += [f"  let q = nc - {5 - c}", f"  meas tran tr when v(clkout)={vh:.6g} rise=$&q",
                    f"  meas tran tf when v(clkout)={vh:.6g} fall=1 td=$&tr", "  let hsum = hsum + tf - tr"]
        out += ["end", f'echo "ring_duty {k} $&tc0 $&tc4 $&hsum"']
    return out


def control(points):
    """The control block: every point's block in turn; the vectors that outlive a run are made before the first.
    The points set their sources by alter on the one circuit; where a point sets its own temperature (the drift's),
    every point builds the circuit again first (reset)."""
    reset = any(p.temp is not None for p in points)
    out = [".control", "set num_threads=1",
           "* made here, in the const plot, so that they outlive each run's plot",
           f"let tp = vector({len(points)})", "let pe = 0", "let nw = 0", "let nr = 0", "let nl = 0", "let pf = 0",
           "let tstep = 0", "let tstop = 0", "let tcut = 0"] + ([] if reset else ["option method=trap"])
    for k, p in enumerate(points):
        out += _block(k, p, reset)
    return "\n".join(out + [".endc"])


def _nodeset_lines(nodesets):
    """.nodeset lines of {node: V}, none for None."""
    if not nodesets:
        return []
    return ["* ---- the operating point's starting guess: the first view's operating point at this corner (op_deck)",
            *(f".nodeset v({n})={v:.6g}" for n, v in sorted(nodesets.items()))]


def deck(title, header, netlist, points, ring_sp=None, nodesets=None):
    """A whole deck: a title, signoff's header, the netlist (one view), ring.sp's circuit, the operating point's
    starting guesses where given ({node: V}) and the points' control."""
    text = Path(ring_sp or RING_SP).read_text()
    return "\n".join([f"* {title}", header, netlist, "* ---- bench/ring.sp's circuit, as in that file",
                      circuit(text), *_nodeset_lines(nodesets), "* ---- the points' control (bench/ring.py)",
                      control(points), ".end"]) + "\n"


# ---- the operating point's starting guess ---------------------------------------------------------------------

def op_deck(title, header, netlist, vc, vdd, ring_sp=None):
    """A deck whose one short run prints the transient's operating point (ring.sp's kick held) in band 0 at VCTRL
    vc and supply vdd: read_op() reads it, and the view's other decks take it as their .nodeset. From its own start
    ngspice's Newton iteration fails and dynamic gmin stepping takes 0.2 s of CPU a point at 0.80 V and 0.9 s at
    0.35 V; from the 0.35 V point's it converges in about 120 iterations, 0.07-0.13 s, at 0.35, 0.40, 0.75 and
    0.80 V and at 1.14 and 1.26 V, VBP within 4 uV of gmin stepping's (hand decks on the extracted ring, slower
    view, tt -40 C, 2026-12-25). Where it does not (the ring bench's runs at every corner
    and temperature end, 2026-12-25: the push's 1.14 V point at fast -40 C alone), gmin stepping follows as
    before."""
    text = Path(ring_sp or RING_SP).read_text()
    ctl = [".control", "set num_threads=1", "option method=trap", *_sources(Point(0, vc, vdd, 0)),
           "tran 1e-12 1e-12", ".endc"]
    return "\n".join([f"* {title}", header, netlist, "* ---- bench/ring.sp's circuit, as in that file",
                      circuit(text), "* ---- its operating point (bench/ring.py)", *ctl, ".end"]) + "\n"


OP_FIXED = re.compile(r"^(vctrl|vdd|vddr|b[0-3]s?)$")     # nodes that the sources set: the band lines vary by point


def read_op(log):
    """{node: V} of the one operating point that ngspice printed in a log (pllbench.op_table), without the nodes
    that the points' sources set (OP_FIXED)."""
    return pb.op_table(log, OP_FIXED.match)


# ---- reading a deck's log -------------------------------------------------------------------------------------

@dataclass
class Result:
    """A point's figures: f (MHz) and settle_pct from its settled window, I_vi (A), the ring's supply current
    (A, drawn: positive), the supply (V) and temperature (C) it ran at, its time steps a period; duty_pct or None."""
    f: float
    settle_pct: float
    i_vi: float
    i_ring: float
    vdd: float
    temp: float
    steps: float
    duty_pct: float = None


class Unsettled(pb.SimError):
    """A point whose record gives no settled window: too short, too coarse, or still moving."""

    def __init__(self, msg, period):
        super().__init__(msg)
        self.period = period


def _rows(log, key, want, width):
    """{point: its numbers} of the log's `key k a b ..` lines: one line of `width` finite numbers for each point of
    `want` (a count: points 0..want-1; or a list) and none for another."""
    want = list(range(want)) if isinstance(want, int) else list(want)
    rows = pb.values(log, key)
    got = sorted(int(r[0]) if r and float(r[0]).is_integer() else -1 for r in rows)
    if got != want or any(len(r) != width + 1 or not all(math.isfinite(x) for x in r) for r in rows):
        raise pb.SimError(f"{key}: lines for points {got} of {sorted({len(r) - 1 for r in rows})} numbers, "
                          f"one of {width} finite numbers for each of points {want} needed")
    return {int(r[0]): r[1:] for r in rows}


def read(log, points, temp):
    """[Result or Unsettled] for each point of a deck's log; a missing or garbled line, a supply or temperature
    other than asked, or a failed known answer (RTC's current at the temperature) raises SimError. temp: the run's
    own temperature (points with temp None)."""
    n = len(points)
    pts, rises, amps = _rows(log, "ring_pt", n, 6), _rows(log, "ring_rises", n, 11), _rows(log, "ring_amps", n, 2)
    src = _rows(log, "ring_src", n, 2)
    duty = _rows(log, "ring_duty", [k for k, p in enumerate(points) if p.duty], 3)
    out = []
    for k, p in enumerate(points):
        nr, tstep, pf, vdd, tn, itc = pts[k]
        want_t = temp if p.temp is None else p.temp
        want_i = 1e-3 / (1 + 1e-3 * (want_t - 27))
        if abs(vdd - p.vdd) > 1e-6 or abs(tn - want_t) > 0.01 or abs(itc / want_i - 1) > 1e-4:
            raise pb.SimError(f"point {k}: ran at {vdd:g} V, temper {tn:g} C, RTC {itc:.6g} A; asked {p.vdd:g} V, "
                              f"{want_t:g} C ({want_i:.6g} A)")
        vc, bsum = src[k]
        if abs(vc - p.vc) > 1e-6 or abs(bsum - p.band * p.vdd) > 1e-5:
            raise pb.SimError(f"point {k}: ran at VCTRL {vc:g} V, band lines {bsum:g} V (1, 2, 4, 8 times B0..B3); "
                              f"asked {p.vc:g} V, band {p.band} ({p.band * p.vdd:g} V)")
        x0, *per = rises[k]
        try:
            if x0 <= 0 or min(per) <= 0 or tstep <= 0:
                raise Unsettled(f"point {k}: {nr:g} rises, none measured", pf if pf > 0 else None)
            r = [x0]
            for d in per:
                r.append(r[-1] + d)
            try:
                f, pct = settle.settled(r, settle.WIDTH, settle.BOUND_PCT)
            except settle.NotSettled as exc:
                raise Unsettled(f"point {k}: {exc}", 1 / f_last(r)) from None
            steps = 1 / f / tstep
            if steps < 0.99 * STEPS:
                raise Unsettled(f"point {k}: {steps:.1f} steps a period, {STEPS} needed", 1 / f)
        except Unsettled as exc:
            out.append(exc)
            continue
        iv, ir = amps[k]
        if iv <= 0 or ir >= 0:
            raise pb.SimError(f"point {k}: currents unmeasured: I(VIREF) {iv:g} A, I(VDDR) {ir:g} A")
        d = None
        if p.duty:
            tc0, tc4, hsum = duty[k]
            if not (0 < tc0 < tc4) or not (0 < hsum < tc4 - tc0):
                raise pb.SimError(f"point {k}: CLKOUT's duty unmeasured: {tc0:g} {tc4:g} {hsum:g}")
            d = 100 * hsum / (tc4 - tc0)
        out.append(Result(f / 1e6, pct, I_VI * iv, -ir, vdd, tn, steps, d))
    return out


def f_last(r):
    """The frequency (Hz) over the last WIDTH periods of rising edges r."""
    w = settle.WIDTH
    return w / (r[-1] - r[-1 - w])


def run_points(e, view, netlist, points, name, temp, runner=None, nodesets=None):
    """The points' Results from one deck, each settled: the unsettled ones run again once, RETRY_RISES longer at the
    period found, in a deck of their own; one still unsettled raises SimError. Returns (results, reruns).
    nodesets: the operating point's starting guess ({node: V}, read_op()) or None."""
    runner = runner or pb.run
    title = f"ring: {name}, {view} view"
    log, _ = runner(deck(title, e["header"], netlist, points, nodesets=nodesets), name, e["dir"], 20)
    res = read(log, points, temp)
    again = [k for k, r in enumerate(res) if isinstance(r, Unsettled)]
    if again:
        redo = []
        for k in again:
            p = points[k]
            period = res[k].period or 4 * (p.est if isinstance(p.est, float) else p.fallback)
            redo.append(Point(p.band, p.vc, p.vdd, p.rises + RETRY_RISES, est=float(period), fallback=float(period),
                              u=1.02, temp=p.temp, duty=p.duty))
        log, _ = runner(deck(title + ", run again longer", e["header"], netlist, redo, nodesets=nodesets),
                        name + "_again", e["dir"], 20)
        for k, r in zip(again, read(log, redo, temp)):
            if isinstance(r, Unsettled):
                raise pb.SimError(f"{name} ({view} view), band {points[k].band}, VCTRL {points[k].vc:g} V, run "
                                  f"again {redo[0].rises - points[k].rises} rises longer: {r}")
            res[k] = r
    return res, len(again)


# ---- the points of each deck ----------------------------------------------------------------------------------

def table_points(bands, vcs, vdd, temp):
    """The table's points, band by band, each VCTRL in turn; each point's period estimated from the points before
    it in the deck: the band above's ratio where that band is in the deck, else R_V or R_BAND."""
    idx = {}
    out = []
    for b in bands:
        for j, v in enumerate(vcs):
            k = len(out)
            if not out:
                est = "probe"
            elif j == 0:
                prev = idx.get((b - 1, v))
                if prev is None:
                    est = f"tp[{k - len(vcs)}]"
                elif (b - 2, v) in idx:
                    est = f"tp[{prev}]*tp[{prev}]/tp[{idx[b - 2, v]}]"
                else:
                    est = f"tp[{prev}]*{R_BAND}"
            else:
                last = idx[b, vcs[j - 1]]
                if (b - 1, v) in idx and (b - 1, vcs[j - 1]) in idx:
                    est = f"tp[{last}]*tp[{idx[b - 1, v]}]/tp[{idx[b - 1, vcs[j - 1]]}]"
                else:
                    est = f"tp[{last}]*{R_V[vcs[j - 1], v]}"
            idx[b, v] = k
            out.append(Point(b, v, vdd, rises_wanted(b, temp), est=est))
    return out


def lock_point(f040, f075):
    """(band, VCTRL) of the 800 MHz lock point: of the bands whose 0.40 and 0.75 V points straddle 800 MHz, the one
    nearest their middle (the first of equals), VCTRL by linear interpolation between them. f040, f075: {band: MHz}."""
    best = None
    for b in sorted(f040):
        f1, f3 = f040[b], f075[b]
        if f1 <= F_LOCK <= f3 and f3 > f1:
            d = abs(F_LOCK - (f1 + f3) / 2)
            if best is None or d < best[0]:
                best = (d, b)
    if best is None:
        raise pb.SimError(f"no band holds {F_LOCK:g} MHz between 0.40 and 0.75 V")
    b = best[1]
    return b, 0.40 + 0.35 * (F_LOCK - f040[b]) / (f075[b] - f040[b])


def candidates(f035, f080):
    """The bands whose 0.35..0.80 V span holds 800 MHz: the only ones whose 0.40..0.75 V span can (the frequency
    rises with VCTRL in every band, checked here)."""
    flat = [b for b in f035 if not f080[b] > f035[b]]
    if flat:
        raise pb.SimError(f"bands {flat}: the frequency does not rise from 0.35 to 0.80 V")
    return [b for b in sorted(f035) if f035[b] <= F_LOCK <= f080[b]]


def interp_f(b, v, f035, f080):
    """A band's frequency (MHz) at VCTRL v, linear between its 0.35 and 0.80 V points."""
    return f035[b] + (f080[b] - f035[b]) * (v - W_LO) / (W_HI - W_LO)


def interp_period(b, v, f035, f080):
    """A period estimate (s) at VCTRL v in band b, linear in frequency between its 0.35 and 0.80 V points."""
    return 1e-6 / interp_f(b, v, f035, f080)


def lock_candidates(f035, f080, tol=CAND_TOL):
    """Of candidates(), the bands that can be lock_point()'s where each band's 0.40 and 0.75 V frequencies lie within
    tol of interp_f(): those that may straddle 800 MHz and whose middle may lie no farther from it than the farthest
    that a band sure to straddle can have (every such band where none is sure)."""
    est = {b: (interp_f(b, 0.40, f035, f080), interp_f(b, 0.75, f035, f080)) for b in candidates(f035, f080)}
    could = [b for b, (lo, hi) in est.items() if lo * (1 - tol) <= F_LOCK <= hi * (1 + tol)]
    dist = {b: abs(F_LOCK - (lo + hi) / 2) for b, (lo, hi) in est.items()}
    spread = {b: tol * (lo + hi) / 2 for b, (lo, hi) in est.items()}
    sure = [dist[b] + spread[b] for b, (lo, hi) in est.items() if lo * (1 + tol) <= F_LOCK <= hi * (1 - tol)]
    bound = min(sure, default=math.inf)
    return [b for b in could if dist[b] - spread[b] <= bound]


def push_points(lb, vlock, vnom, temp, nominal=True):
    """The push's points at the lock point: VDD 1.14 and 1.26 V and, with nominal, the corner's own (CLKOUT's duty
    read there), one point where the corner's own is one of the ends (slow, fast), in rising supply."""
    est = 1e-6 / F_LOCK
    vdds = sorted({VDD_LO, VDD_HI} | ({round(vnom, 9)} if nominal else set()))
    return [Point(lb, vlock, v, rises_wanted(lb, temp), est=est, fallback=est, u=1.04,
                  duty=nominal and abs(v - vnom) < 1e-9) for v in vdds]


def push_results(points, res, vnom):
    """[Result at VDD 1.14 V, at the corner's own (None where not run), at 1.26 V] of push_points()' points."""
    def at(v):
        return next((r for p, r in zip(points, res) if abs(p.vdd - v) < 1e-9), None)
    out = [at(VDD_LO), at(vnom), at(VDD_HI)]
    if out[0] is None or out[2] is None:
        raise pb.SimError(f"the push's points {[p.vdd for p in points]} hold no {VDD_LO:g} or {VDD_HI:g} V point")
    return out


def drift_points(lb, vlock, temp, ends=TEMP_ENDS):
    """The drift's points at the lock point, VDD 1.14 and 1.26 V, at each temperature end other than the run's own
    (whose points are the push's), set after reset and checked in the run by a known answer (read())."""
    est = 1e-6 / F_LOCK
    return [Point(lb, vlock, v, rises_wanted(lb, te), est=est, fallback=est, u=1.10, temp=te)
            for te in ends if abs(te - temp) >= 0.5 for v in (VDD_LO, VDD_HI)]


# ---- figures --------------------------------------------------------------------------------------------------

def g6(x):
    """A number as ngspice's echo prints it (6 significant digits), for the lines ring.sp printed."""
    return f"{x:.6g}"


def table_figures(res):
    """The slower view's table figures from {(band, VCTRL): Result} of every band at each of VCS: (figures, lines),
    the lines as ring.sp printed them (k_b, kvco_b and table lines, band by band)."""
    bands = sorted({b for b, _ in res})
    fig = {"fmin": math.inf, "fmax": -math.inf, "overlap": math.inf, "kmin_lo": 10.0, "kmin_hi": 10.0}
    lines, dbest = [], math.inf
    for b in bands:
        f0, f1, f3, f4 = (res[b, v].f for v in VCS)
        i0, i1, i3, i4 = (res[b, v].i_vi for v in VCS)
        pb_mw = res[b, W_HI].i_ring * res[b, W_HI].vdd * 1e3
        fig["fmin"] = min(fig["fmin"], f0)
        fig["fmax"] = max(fig["fmax"], f4)
        kb = math.log(f4 / f0) / math.log(i4 / i0)
        kl = math.log(f1 / f0) / math.log(i1 / i0)
        kh = math.log(f4 / f3) / math.log(i4 / i3)
        kv = (f3 - f1) / 0.35
        gvi = (i3 - i1) / 0.35
        fig["kmin_lo"] = min(fig["kmin_lo"], kl)
        fig["kmin_hi"] = min(fig["kmin_hi"], kh)
        if b + 1 in bands:
            fig["overlap"] = min(fig["overlap"], 100 * (res[b + 1, W_HI].f / f0 - 1))
        if abs(f4 - F_LOCK) < dbest:
            dbest, fig["ring_mw"] = abs(f4 - F_LOCK), pb_mw
        fig[f"k_b{b}"], fig[f"kvco_b{b}_mhzv"] = kb, kv
        lines += [f"k_b{b} = {g6(kb)}", f"kvco_b{b}_mhzv = {g6(kv)}",
                  f"table b{b} f035 {g6(f0)} f040 {g6(f1)} f075 {g6(f3)} f080 {g6(f4)} ivi035_ua {g6(i0 * 1e6)} "
                  f"ivi080_ua {g6(i4 * 1e6)} kl {g6(kl)} kh {g6(kh)} gvi_us {g6(gvi * 1e6)} p_mw {g6(pb_mw)}"]
    return fig, lines


def coverage(f035, f080):
    """(fmin, fmax, overlap) from {band: MHz} at 0.35 and 0.80 V: the lowest at 0.35 V, the highest at 0.80 V, the
    smallest 100 (f080 of band b+1 / f035 of band b - 1)."""
    bands = sorted(f035)
    ov = min(100 * (f080[b + 1] / f035[b] - 1) for b in bands if b + 1 in f035)
    return min(f035.values()), max(f080.values()), ov


def push_figures(fp):
    """(push_pct, sens_mhz_v) from the frequencies (MHz) at VDD 1.14, the corner's own and 1.26 V."""
    return 100 * (fp[2] / fp[0] - 1), (fp[2] - fp[0]) / (VDD_HI - VDD_LO)


def drift_figures(fp, far, temp):
    """The drift at fixed VCTRL in % of f_lock (fp[1]): {name: value} at -40 / 125 C x 1.14 / 1.26 V, their min,
    max and span. fp: the push's three frequencies (this run's end); far: {(T, VDD): MHz} of the other end(s)."""
    fe = []
    for te in TEMP_ENDS:
        for kk, v in enumerate((VDD_LO, VDD_HI)):
            fe.append(fp[2 * kk] if abs(te - temp) < 0.5 else far[te, v])
    fn = fp[1]
    out = {f"drift_{n}_pct": 100 * (f / fn - 1)
           for n, f in zip(("m40c_114", "m40c_126", "125c_114", "125c_126"), fe)}
    out.update(drift_lo_pct=100 * (min(fe) / fn - 1), drift_hi_pct=100 * (max(fe) / fn - 1),
               drift_span_pct=100 * (max(fe) / min(fe) - 1))
    return out, fe


# the rows' figures and which of two views is worse for each: (name, pick)
WORSE = (("fmin_mhz", max), ("fmax_mhz", min), ("overlap_pct", min), ("vdd_push_pct", lambda a, b: max(a, b, key=abs)))


def worse(slow, fast):
    """{row figure: the worse of the two views} for each figure of WORSE; slow, fast: {figure: value}."""
    return {name: pick(slow[name], fast[name]) for name, pick in WORSE}


def suffixed(name, view):
    """fmax_mhz -> fmax_slow_mhz: a view's own figure."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{view}_{unit}"


# ---- the bench ------------------------------------------------------------------------------------------------

def run_jobs(jobs, workers=WORKERS):
    """Run jobs (name, deps, fn) at most `workers` at once; a free worker takes the first job in the list whose
    deps are done; fn(done) gets the finished jobs' results by name. Returns {name: result}; a job's error raises."""
    done, running = {}, {}
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        while len(done) < len(jobs):
            for name, deps, fn in jobs:
                if len(running) < workers and name not in done and name not in running and set(deps) <= set(done):
                    running[name] = pool.submit(fn, dict(done))
            if not running:
                raise pb.SimError(f"jobs wait on jobs never run: {[j[0] for j in jobs if j[0] not in done]}")
            finished, _ = cf.wait(running.values(), return_when=cf.FIRST_COMPLETED)
            for name in [n for n, f in running.items() if f in finished]:
                done[name] = running.pop(name).result()
    return done


def env_run():
    """signoff's variables and the run's own corner: process, supply and temperature (SIGNOFF_PROCESS, _TEMP)."""
    e = pb.env()
    missing = [k for k in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP") if not os.environ.get(k)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    e["process"] = os.environ["SIGNOFF_PROCESS"]
    e["temp"] = float(os.environ["SIGNOFF_TEMP"])
    return e


def measure(e, runner=None, table=False):
    """Every view's points, WORKERS decks at a time. Returns {view: {"table": {(band, VCTRL): Result}, "lock": (band,
    VCTRL), "push": [Result at 1.14 V, the corner's own (None where the faster view ran only the ends), 1.26 V],
    "push_run": the push's Results as run, "far": {(T, VDD): Result}, "reruns": n}}. Each view's table holds every
    band at 0.35 and 0.80 V and, at 0.40 and 0.75 V, the candidates that can hold the lock point; with table, the
    slower (or schematic) view's holds every band at each of VCS, and "far" the drift's points. Every deck starts
    its operating points from the first view's at 0.35 V (op_deck)."""
    vw = [(v, pb.assemble(n, DUT, OTHERS)) for v, n in view_netlists(e["netlist"])]
    vdd, temp = e["vdd"], e["temp"]
    bands = list(range(16))
    chunks = [bands[i:i + 4] for i in range(0, 16, 4)]
    halves = [bands[:8], bands[8:]]
    run = runner or pb.run

    def op(view, netlist):
        log, _ = run(op_deck(f"ring: op, {view} view", e["header"], netlist, W_LO, vdd), "op", e["dir"], 20)
        return read_op(log)

    def job(view, netlist, points, name, done):
        res, reruns = run_points(e, view, netlist, points, name, temp, runner, done["op"])
        return {"points": points, "res": res, "reruns": reruns}

    def table_of(done, names):
        return {(p.band, p.vc): r for n in names for p, r in zip(done[n]["points"], done[n]["res"])}

    def cand(done, netlist, view, names):
        tab = table_of(done, names)
        f035, f080 = ({b: tab[b, v].f for b in bands} for v in (W_LO, W_HI))
        found = candidates(f035, f080)
        if not found:
            raise pb.SimError(f"{view} view: no band holds {F_LOCK:g} MHz between 0.35 and 0.80 V")

        def points(bs):
            return [Point(b, v, vdd, rises_wanted(b, temp), est=interp_period(b, v, f035, f080),
                          fallback=interp_period(b, v, f035, f080), u=1.04) for b in bs for v in (0.40, 0.75)]
        # the bands that can hold the lock point; should a point read off its line by more than CAND_TOL, the
        # other candidates too
        first = lock_candidates(f035, f080)
        out = job(view, netlist, points(first), f"{view}_cand", done)
        off = [p for p, r in zip(out["points"], out["res"])
               if abs(r.f / interp_f(p.band, p.vc, f035, f080) - 1) > CAND_TOL]
        rest = [b for b in found if b not in first]
        if off and rest:
            more = job(view, netlist, points(rest), f"{view}_cand_rest", done)
            out = {k: out[k] + more[k] for k in ("points", "res", "reruns")}
        return out

    def at_lock(done, netlist, view, names, kind):
        """The push's (kind "push") or the drift's points at the lock point that the view's table gives."""
        tab = table_of(done, names)
        lb, vlock = lock_point({b: r.f for (b, v), r in tab.items() if v == 0.40},
                               {b: r.f for (b, v), r in tab.items() if v == 0.75})
        # the faster view's push: its ends alone (vdd_push reads them; the duty and f_lock are the slower view's)
        pts = push_points(lb, vlock, vdd, temp, nominal=view != "fast") if kind == "push" else \
            drift_points(lb, vlock, temp)
        out = job(view, netlist, pts, f"{view}_{kind}", done) if pts else {"points": [], "res": [], "reruns": 0}
        out["lock"] = (lb, vlock)
        if kind == "push":
            out["push"] = push_results(out["points"], out["res"], vdd)
        return out

    # the operating point's guess for both views: the first view's (the two views' operating points differ by 33 uV
    # at most, on the buffer's and the divider's nodes, and each view's runs converge alike from either: extracted
    # ring, tt -40 C, 2026-12-25)
    op_job = "op"
    jobs, tables = [(op_job, [], lambda d, v=vw[0][0], n=vw[0][1]: op(v, n))], {}
    for view, netlist in vw:
        if view == "fast" or not table:
            # every band at W's ends in two decks of eight, then the candidates at 0.40 and 0.75 V, then the push
            ends = [f"{view}_b{h[0]}_{h[-1]}" for h in halves]
            tables[view] = ends + [f"{view}_cand"]
            jobs += [(name, [op_job], lambda d, n=netlist, h=h, v=view, name=name:
                      job(v, n, table_points(h, (W_LO, W_HI), vdd, temp), name, d)) for h, name in zip(halves, ends)]
            jobs += [(f"{view}_cand", ends, lambda d, n=netlist, v=view, ends=ends: cand(d, n, v, ends)),
                     (f"{view}_push", [f"{view}_cand"],
                      lambda d, n=netlist, v=view: at_lock(d, n, v, tables[v], "push"))]
        else:
            tables[view] = [f"{view}_b{c[0]}_{c[-1]}" for c in chunks]
            jobs += [(name, [op_job], lambda d, n=netlist, c=c, v=view, name=name:
                      job(v, n, table_points(c, VCS, vdd, temp), name, d)) for c, name in zip(chunks, tables[view])]
            jobs += [(f"{view}_{kind}", tables[view],
                      lambda d, n=netlist, v=view, kind=kind: at_lock(d, n, v, tables[v], kind))
                     for kind in ("push", "drift")]
    # a free worker takes the first job ready in this order: the operating points, then those that others wait on
    # (the candidates, then the lock point's push and drift), then the tables, the faster view's push last where
    # the whole table runs (beside the slower view's push and drift, which wait on every band)
    rank = {"op": -1, "slow_cand": 0, "schematic_cand": 0, "fast_cand": 0, "slow_push": 1, "slow_drift": 1,
            "schematic_push": 1, "schematic_drift": 1, "fast_push": 9 if table else 1,
            **({"fast_b0_7": 2, "fast_b8_15": 2} if table else {})}
    jobs.sort(key=lambda j: rank.get(j[0], 3))
    done = run_jobs(jobs)

    out = {}
    for view, _ in vw:
        p = done[f"{view}_push"]
        d = done.get(f"{view}_drift", {"points": [], "res": [], "reruns": 0})
        out[view] = {"table": table_of(done, tables[view]), "lock": p["lock"], "push": p["push"],
                     "push_run": p["res"],
                     "far": {(q.temp, q.vdd): r for q, r in zip(d["points"], d["res"])},
                     "reruns": sum(done[n]["reruns"] for n in tables[view]) + p["reruns"] + d["reruns"]}
    return out


def report(e, got, table=False):
    """The bench's printed lines from measure()'s results (table: the slower view's whole table and the drift)."""
    vdd, temp = e["vdd"], e["temp"]
    full = "schematic" if "schematic" in got else "slow"
    g = got[full]
    lb, vlock = g["lock"]
    fp = [r.f for r in g["push"]]
    push, sens = push_figures(fp)
    kvl = (g["table"][lb, 0.75].f - g["table"][lb, 0.40].f) / 0.35
    lines = [f"run at {e['process']}, {vdd:g} V, {temp:g} C",
             f"push band {lb} vctrl_mv {g6(1000 * vlock)} f114 {g6(fp[0])} fnom {g6(fp[1])} f126 {g6(fp[2])}"]
    views_fig = {}
    for view, g_ in got.items():
        f035 = {b: g_["table"][b, W_LO].f for b in range(16)}
        f080 = {b: g_["table"][b, W_HI].f for b in range(16)}
        fmin, fmax, ov = coverage(f035, f080)
        views_fig[view] = {"fmin_mhz": fmin, "fmax_mhz": fmax, "overlap_pct": ov,
                           "vdd_push_pct": push_figures([r.f if r else math.nan for r in g_["push"]])[0]}
        if view != full or not table:
            lines += [f"table_{view} b{b} f035 {g6(f035[b])} f080 {g6(f080[b])}" for b in range(16)]
    if table:
        fig, tlines = table_figures(g["table"])
        drift, fe = drift_figures(fp, {k: r.f for k, r in g["far"].items()}, temp)
        lines += [f"drift band {lb} vctrl_mv {g6(1000 * vlock)} run at {g6(temp)} C: m40c_114 {g6(fe[0])} "
                  f"m40c_126 {g6(fe[1])} 125c_114 {g6(fe[2])} 125c_126 {g6(fe[3])} MHz", *tlines]
    else:
        # the ring and buffer's power in the band whose 0.80 V point is nearest 800 MHz, as table_figures reads it
        b_mw = min(range(16), key=lambda b: abs(g["table"][b, W_HI].f - F_LOCK))
        fig = {"ring_mw": g["table"][b_mw, W_HI].i_ring * g["table"][b_mw, W_HI].vdd * 1e3}
        drift = {}
    lines.append("meas_failures = 0")
    rows = worse(views_fig[full], views_fig["fast"]) if "fast" in got else views_fig[full]
    if "fast" in got:
        fa = got["fast"]
        flb, fvl = fa["lock"]
        lines.append(f"push_fast band {flb} vctrl_mv {g6(1000 * fvl)} f114 {g6(fa['push'][0].f)} "
                     f"f126 {g6(fa['push'][2].f)}")
    duty = g["push"][1].duty_pct
    lines += [f"fmin_mhz = {g6(rows['fmin_mhz'])}", f"fmax_mhz = {g6(rows['fmax_mhz'])}",
              f"overlap_pct = {g6(rows['overlap_pct'])}"]
    if table:
        lines += [f"kmin_lo = {g6(fig['kmin_lo'])}", f"kmin_hi = {g6(fig['kmin_hi'])}"]
    lines += [f"ring_mw = {g6(fig['ring_mw'])}", f"lock_band = {lb}",
              f"lock_vctrl_mv = {g6(1000 * vlock)}", f"f_lock_mhz = {g6(fp[1])}", f"f_vdd114_mhz = {g6(fp[0])}",
              f"f_vdd126_mhz = {g6(fp[2])}", f"vdd_sens_mhz_v = {g6(sens)}",
              f"vdd_push_pct = {g6(rows['vdd_push_pct'])}", f"duty_pct = {g6(duty)}"]
    lines += [f"{k} = {g6(v)}" for k, v in drift.items()]
    lines += [f"kvco_lock_mhz_v = {g6(kvl)}", f"vdd_sens_ratio = {g6(abs(sens) / kvl)}", f"views = {len(got)}",
              f"whole_table = {int(table)}"]
    for view, g_ in got.items():
        res = list(g_["table"].values()) + list(g_["push_run"]) + list(g_["far"].values())
        worst = max((r.settle_pct for r in res), key=abs)
        tag = "" if view == "schematic" else f"_{view}"
        if view != "schematic":
            lines += [f"{suffixed(n, view)} = {g6(views_fig[view][n])}" for n, _ in WORSE]
        if view == "fast":
            lines += [f"lock_band_fast = {got['fast']['lock'][0]}",
                      f"lock_vctrl_fast_mv = {g6(1000 * got['fast']['lock'][1])}"]
        lines += [f"settle{tag}_pct = {g6(worst)}", f"steps{tag}_min = {g6(min(r.steps for r in res))}",
                  f"points{tag} = {len(res)}", f"reruns{tag} = {g_['reruns']}"]
    return lines


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args not in ([], ["table"]):
        raise SystemExit("usage: python3 bench/ring.py [table]")
    table = args == ["table"]
    start = time.time()
    e = env_run()
    got = measure(e, table=table)
    for line in report(e, got, table):
        print(line)
    print(f"run_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError, OSError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
