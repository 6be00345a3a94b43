"""Bench `ring` of signoff/ring.toml: the top of the drawn ring's range, on its extracted netlist.

Run by signoff once per corner and temperature (row ring_top_drawn: -40 and 125 C), in the project's root, with
$SIGNOFF_NETLIST holding pll_ring alone (its extracted netlist). The circuit is the ring bench's, bench/ring.sp: its
lines after the title up to `.control` (its .param and .ic lines too), read from that file at each run so that the
two benches cannot drift apart. pll_bias, pll_vi, pll_buf and pll_div23 are added as schematics from spice/
(pllbench.assemble); pll_ring comes from $SIGNOFF_NETLIST alone.

One point: band 0 (code 0, the fastest) at VCTRL = 0.80 V, the ring's current from the V-to-I. Trap, 23 periods at
>= 55 steps a period from a guess of 1/1.2 GHz; a run that holds fewer than the 16 rises measured is made again 2.5x
as long, and a run whose period is shorter than the one its step was set for (the longer window, or a ring above
1.2 GHz) once more at the period found, as ring.sp does. The rises are counted before they are measured, so a meas
never fails (pllbench.run takes ngspice's error line of a failed one for a failed run). PH's rises through 0.55 V
number 11, 16 and 21: fmax from rises 16..21 (5 periods), the settling check from rises 11..16 against them,
settle_pct = 100 (f_16_21 / f_11_16 - 1); the figure is printed only within +-0.5 %. (The extracted ring's rail
settles more slowly than the schematic's: at tt its rises 11..16 read 0.2-0.5% above rises 36..41, and 6..11 against
11..16 moved 0.6-1.1%; rises 16..21 read within 0.2% of 36..41.) Prints ring_ma (i(VDDR), ring and buffer, averaged
over rises 16..21), settle_pct, steps_per_period, fmax_mhz and run_s; exits non-zero when a
variable is missing, a simulation fails, a value is not read, a meas is left at its sentinel or the ring has not
settled.
"""
import math
import sys
import time
from pathlib import Path

import pllbench as pb

ROOT = Path(__file__).resolve().parent.parent
RING_SP = ROOT / "bench/ring.sp"
DUT = "pll_ring"
OTHERS = ("pll_bias", "pll_vi", "pll_buf", "pll_div23")    # the rest of ring.sp's instances
CODE, VCTRL = 0, 0.80                                       # the fastest band at the top of the window W
F_GUESS = 1.2e9                                             # the first run's period guess (Hz)
STEPS = 55                                                  # time steps a period, at least
PERIODS = 23                                                # run length in periods
RISES = (11, 16, 21)                                        # PH's rises measured: 11..16 settling, 16..21 the figure
SETTLE_PCT = 0.5                                            # |f_16_21 / f_11_16 - 1| allowed, in %
V_RISE = 0.55                                               # ring.sp's threshold on PH


def circuit(text):
    """ring.sp's circuit part: the lines after its title line up to, not including, its one `.control` line."""
    lines = text.splitlines()
    ctl = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(ctl) != 1:
        raise pb.SimError(f"bench/ring.sp holds {len(ctl)} .control lines, one needed")
    part = lines[1:ctl[0]]
    params = [line for line in part if line.strip().lower().startswith(".param")]
    if not any(line.lstrip().lower().startswith(".ic") for line in part):
        raise pb.SimError("bench/ring.sp's circuit has no .ic line (the ring's start kick)")
    if len(params) != 1 or not all(f"{p}=" in params[0].replace(" ", "") for p in ("code", "vc")):
        raise pb.SimError(f"bench/ring.sp's circuit needs one .param line with code and vc: {params}")
    return "\n".join(part)


def _count():
    """Control lines that count PH's rises through V_RISE in the last run into nr (no meas, so none can fail)."""
    return ["let vph = v(ph)",
            "let np = length(vph)",
            f"let up = (vph[1,np-1] gt {V_RISE}) - (vph[0,np-2] gt {V_RISE})",
            "let nr = floor(mean(up gt 0.5)*(np-1) + 0.5)"]


def _tran():
    return [f"let tstep = per/{STEPS}", f"let tstop = {PERIODS}*per", "tran $&tstep $&tstop", *_count()]


def control():
    """The control block: the one point, its runs, its checked measures and the raw values echoed."""
    na, nb, nc = RISES
    last = max(RISES)
    ctl = [".control",
           "set num_threads=1",
           f"alterparam code = {CODE}",
           f"alterparam vc = {VCTRL:.2f}",
           "reset",
           "* after reset, which reloads the circuit",
           "option method=trap",
           "* vectors that outlive the runs live in the const plot, so they are made before the first run",
           f"let per = {1 / F_GUESS:.6e}",
           "let tstep = 0",
           "let tstop = 0",
           "let nr = 0",
           "let pf = -1",
           "let bad = 0",
           *_tran(),
           f"if nr lt {last}",
           '  echo "window too short: $&nr rises, run again 2.5x as long"',
           "  let per = 2.5*per",
           *("  " + line for line in _tran()),
           "end",
           "* the period found; once more at it where the run's step was set for a longer one (< 55 steps a period)",
           f"if nr ge {last}",
           "  let ta = -1",
           "  let tb = -1",
           f"  meas tran ta when v(ph)={V_RISE} rise={nb}",
           f"  meas tran tb when v(ph)={V_RISE} rise={nc}",
           "  if ta gt 0 and tb gt ta",
           f"    let pf = (tb-ta)/{nc - nb}",
           "  end",
           "end",
           "if pf gt 0 and pf lt per",
           "  let per = pf",
           *("  " + line for line in _tran()),
           "end",
           "* the figure's run: every meas starts from a sentinel (ngspice keeps a failed meas's old value)",
           "let ra = -1",
           "let rb = -1",
           "let rc = -1",
           "let ir = 1",
           f"if nr ge {last}",
           f"  meas tran ra when v(ph)={V_RISE} rise={na}",
           f"  meas tran rb when v(ph)={V_RISE} rise={nb}",
           f"  meas tran rc when v(ph)={V_RISE} rise={nc}",
           "  if rb gt 0 and rc gt rb",
           "    meas tran ir avg i(VDDR) from=rb to=rc",
           "  end",
           "end",
           "if ra le 0 or rb le ra or rc le rb or ir ge 0",
           "  let bad = bad + 1",
           '  echo "meas failed: $&nr rises, ra $&ra rb $&rb rc $&rc ir $&ir"',
           "end",
           'echo "rises $&ra $&rb $&rc"',
           'echo "ring_a $&ir"',
           'echo "step_s $&tstep"',
           'echo "meas_failures = $&bad"',
           "if bad gt 0",
           '  echo "ERROR: $&bad failed measurements: no figure is printed"',
           "  quit 1",
           "end",
           ".endc"]
    return "\n".join(ctl)


def deck(header, netlist, ring_sp=None):
    """The whole deck: a title, signoff's header, the assembled netlist, ring.sp's circuit and this control."""
    text = Path(ring_sp or RING_SP).read_text()
    return "\n".join([f"* ring_top: pll_ring's fastest band (code {CODE}) at VCTRL = {VCTRL:.2f} V, "
                      "circuit from bench/ring.sp",
                      header, netlist,
                      "* ---- bench/ring.sp's circuit, as in that file", circuit(text),
                      "* ---- the control of ring_top", control(), ".end"]) + "\n"


def _one(log, key, n):
    rows = pb.values(log, key)
    if len(rows) != 1 or len(rows[0]) != n or not all(math.isfinite(x) for x in rows[0]):
        raise pb.SimError(f"{key}: {rows} read, one line of {n} finite numbers needed")
    return rows[0]


def figures(log):
    """The bench's figures from the deck's log; a missing, garbled or sentinel value, or a ring not settled
    within SETTLE_PCT, is an error."""
    na, nb, nc = RISES
    ra, rb, rc = _one(log, "rises", 3)
    (ir,) = _one(log, "ring_a", 1)
    (step,) = _one(log, "step_s", 1)
    if not (0 < ra < rb < rc) or ir >= 0 or step <= 0:
        raise pb.SimError(f"unmeasured: rises {ra:.6g} {rb:.6g} {rc:.6g} s, i(VDDR) {ir:.6g} A, step {step:.6g} s")
    f_early = (nb - na) / (rb - ra)
    f_late = (nc - nb) / (rc - rb)
    settle = 100 * (f_late / f_early - 1)
    if abs(settle) > SETTLE_PCT:
        raise pb.SimError(f"ring not settled: settle_pct = {settle:.3f} (rises {na}..{nb} {f_early / 1e6:.2f} MHz, "
                          f"{nb}..{nc} {f_late / 1e6:.2f} MHz), |settle_pct| <= {SETTLE_PCT} needed")
    spp = (rc - rb) / (nc - nb) / step
    if spp < 0.99 * STEPS:
        raise pb.SimError(f"{spp:.1f} time steps a period, {STEPS} needed")
    return {"ring_ma": -ir * 1e3, "settle_pct": settle, "steps_per_period": spp, "fmax_mhz": f_late / 1e6}


def main():
    start = time.time()
    e = pb.env()
    netlist = pb.assemble(e["netlist"], DUT, OTHERS)
    log, _ = pb.run(deck(e["header"], netlist), "ring_top", e["dir"], minutes=9)
    fig = figures(log)
    print(f"ring_ma = {fig['ring_ma']:.4f}")
    print(f"settle_pct = {fig['settle_pct']:.3f}")
    print(f"steps_per_period = {fig['steps_per_period']:.1f}")
    print(f"fmax_mhz = {fig['fmax_mhz']:.2f}")
    print(f"run_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pb.SimError, ValueError, OSError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
