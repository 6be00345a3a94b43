"""Decks and ngspice runs shared by the loop and locked benches, and the netlists of the command benches that
simulate one block from the configuration around schematics of the others (cp, ring_top).

A command bench of signoff starts in the project's root with SIGNOFF_HEADER (models, .temp, .param vdd),
SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (its run folder) and SIGNOFF_VDD set, and with ngspice's start-up
file (OSDI models, one thread) found through SPICE_USERINIT_DIR. Everything here runs inside that folder.

Characterisation runs the oscillator path (bias, V-to-I, ring, buffer, prescaler as load) alone; the loop decks run
pll_core whole, with the logic as a d_cosim model of pll_ctrl reaching the core through the kit's buffer cells.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import settle

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "build/cosim/pll_ctrl_cosim.so"

F_REF = 50e6
W_LO, W_MID, W_HI = 0.35, 0.575, 0.80     # tuning window W and its middle (docs/design.md)
# char_deck's largest time step where a frequency 0.1% low does no harm: 35 ps read band 0 at tt 0.04, 0.06 and 0.10%
# low at 0.35, 0.575 and 0.80 V against 20 ps; the period's numerical scatter keeps 5-period windows within 0.02% of
# each other (fast, band 0, 0.80 V), which at 40 ps reached 0.055% and at 50 ps (0.17% low) 0.165%: past the bound
COARSE_TMAX = "35p"
# The behavioural decks' largest time step (core_deck with behav). d_osc is called at the analog time points and
# schedules each edge from a call at least 3/4 of a half period after the edge before; a step longer than the quarter
# left misses the edge and delays it. 125 ps is that quarter at 1 GHz; the settling runs' oscillator stayed at or
# below 0.87 GHz (VCTRL 0.46-0.84 V at tt, slow and fast, 2026-12-25). The settling run at fast (2026-12-25): 68
# against 78 thousand time points at 100 ps (ngspice's default there, the print step), lock, hand-over and spe the
# same, FB's phase within 3 ps cycle by cycle; 500 ps moved the start phase 75 ps and the lock 0.26 us
BEHAV_TMAX = "125p"
RING_KICK = "n1"                           # a ring node held low in the operating point, so the ring starts at once
REF_BUF_DELAY = 40e-12                     # the kit's sg13g2_buf_2 from REF's source to the PFD (approximate)

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|Too (few|many) parameters for subcircuit|IC on non-existent node|"
                    r"file was not read successfully", re.M)


class SimError(RuntimeError):
    """An ngspice run that failed; a bench that meets one exits non-zero."""


def env():
    """The signoff variables this bench needs; a missing one is an error, never a default."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def run(deck, name, folder, minutes=30):
    """Run one deck with ngspice in batch mode; returns its log, raises SimError on any error line or exit code."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    start = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: ngspice timed out after {minutes} minutes") from exc
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = [m.group(0) for m in _ERROR.finditer(log)]
    if done.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice failed (exit {done.returncode}): {bad[:3]}; see {log_path}")
    return log, time.time() - start


def values(log, key):
    """Lines 'key a b c' that a deck echoed, as tuples of floats."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                rows.append(tuple(float(w) for w in words[1:]))
            except ValueError as exc:
                raise SimError(f"unparsed line: {line!r}") from exc
    return rows


_SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.I | re.M)
_INCLUDE = re.compile(r"""^[ \t]*\.inc\w*[ \t]+['"]?([^'"\s]+)""", re.I | re.M)


def subckts(text, depth=0):
    """Names (lower case) of the subcircuits that a netlist defines, in order, through its .include files too."""
    if depth > 8:
        raise SimError("netlist: .include nested deeper than 8")
    names = []
    for m in re.finditer(f"{_SUBCKT.pattern}|{_INCLUDE.pattern}", text, re.I | re.M):
        if m.group(1):
            names.append(m.group(1).lower())
        else:
            path = Path(m.group(2))
            if not path.is_file():
                raise SimError(f"netlist: included file {path} is missing")
            names += subckts(path.read_text(), depth + 1)
    return names


def assemble(netlist, dut, others, spice_dir=ROOT / "spice"):
    """A command bench's netlist: the configuration's one ($SIGNOFF_NETLIST), which must define the device under
    test `dut` once, and after it the schematic spice_dir/{cell}.spice of each of `others` that it lacks. None of
    those files may define the dut (only the configuration's is simulated), each must define its cell, and no
    subcircuit may be defined twice."""
    dut = dut.lower()
    own = subckts(netlist)
    if own.count(dut) != 1:
        raise SimError(f"$SIGNOFF_NETLIST defines {dut} {own.count(dut)} times, once needed")
    parts = [netlist]
    for cell in others:
        if cell in own:
            continue
        path = Path(spice_dir) / f"{cell}.spice"
        text = path.read_text()
        names = subckts(text)
        if dut in names or cell not in names:
            raise SimError(f"{path} defines {names}: {cell} and never {dut} needed")
        parts.append(f"* {cell}: schematic, added by the bench around {dut}\n{text}")
        own += names
    dup = sorted({n for n in own if own.count(n) > 1})
    if dup:
        raise SimError(f"subcircuits defined twice: {dup}")
    return "\n".join(parts)


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


# ---- characterisation of the oscillator path -------------------------------------------------------------------
#
# A frequency is read from the last 2 settle.WIDTH + 1 rising edges of a run and taken only where the last WIDTH
# periods agree with the WIDTH before them within settle.BOUND_PCT (bench/settle.py, RV-15). The edges are PH's, the
# ring's tap: it swings rail to rail and its edges are slow enough to read to 0.1 ps at 60 steps a period, where
# CLKOUT's sharp edges read 5-7 ps off from one period to the next (numerical: slow, band 15, 60 steps a period; the
# same records at 200 steps agree within 0.3 ps), which alone moved 5-period windows by 0.05%. The prescaler on the
# buffer's CKD output moves alternate periods by about 0.3 ps (divide by 2), under 0.01% of a window.
PH_RISE = 0.55                            # V: PH's rising threshold (bench/ring.sp's)
RERUN_SHARE = 0.9                         # a deck runs a point again, twice as long, whose settle figure passes
                                          # this share of the bound (so that the echo's rounding cannot leave a
                                          # failing point unrerun), or that holds too few rises to read


def _settled_reads(width, bound, node, level):
    """Control lines after a tran: count `node`'s rises through `level` (vectors, no meas, so that none can fail),
    then, when there are 2 width + 1 or more, meas the last 2 width + 1 into sr0 .. sr<2 width> and set sbad when
    their settle figure passes RERUN_SHARE of the bound; sentinels -1 where they are not read."""
    n = 2 * width
    lines = [f"let vsr = v({node})", "let nsr = length(vsr)",
             f"let usr = (vsr[1,nsr-1] gt {level}) - (vsr[0,nsr-2] gt {level})",
             "let nr = floor(mean(usr gt 0.5)*(nsr-1) + 0.5)"]
    lines += [f"let sr{k} = -1" for k in range(n + 1)]
    lines += ["let sbad = 1", f"if nr ge {n + 1}"]
    for k in range(n + 1):
        lines += [f"  let kr = nr - {n - k}" if k < n else "  let kr = nr",
                  f"  meas tran sr{k} when v({node})={level} rise=$&kr"]
    lines += [f"  let spct = 100*((sr{width} - sr0)/(sr{n} - sr{width}) - 1)",
              f"  let sbad = abs(spct) gt {RERUN_SHARE * bound:.6g}", "end"]
    return lines


def settled_point(tran, echo, step, width=settle.WIDTH, bound=settle.BOUND_PCT, node="ph", level=PH_RISE):
    """Control lines that read one point's settled frequency. `tran` is the point's tran command, which takes its
    stop time from the vector tstop (set before these lines, in the const plot: a rerun doubles it); `echo` the
    row's first words; `step` the run's time step (an expression). After the run the last 2 width + 1 rises of
    `node` are read; a point that holds too few or whose settle figure passes RERUN_SHARE of the bound is run again
    twice as long. Echoes '<echo> runs nr spc r0 p1 .. p<2 width>': runs 1 or 2, nr the rises counted, spc the
    time steps a period (the last window), r0 the first edge read (s) and p1.. the periods after it (6 digits
    each: the edges' times to a femtosecond or so), sentinels where not read; settled_reading reads it."""
    n = 2 * width
    lines = [tran, *_settled_reads(width, bound, node, level), "let runs = 1",
             "if sbad gt 0", "  let tstop = 2*tstop", f"  {tran}",
             *("  " + ln for ln in _settled_reads(width, bound, node, level)), "  let runs = 2", "end"]
    lines += [f"let sp{k} = sr{k} - sr{k - 1}" for k in range(1, n + 1)]
    lines += [f"let spc = (sr{n} - sr{width})/{width}/({step})",
              f'echo "{echo} $&runs $&nr $&spc $&sr0 ' + " ".join(f"$&sp{k}" for k in range(1, n + 1)) + '"']
    return lines


def settled_reading(nums, width=settle.WIDTH, bound=settle.BOUND_PCT):
    """The reading of a settled_point row from its numbers after the echo's own words (runs, nr, spc, r0, p1 ..
    p<2 width>): a dict of f (Hz, the last width periods), settle_pct (bench/settle.py), runs and spc. Raises
    settle.NotSettled where the record has not settled within the bound, ValueError where the row is garbled or
    the edges were not read (too few rises, sentinels)."""
    n = 2 * width
    if len(nums) != n + 4 or not all(math.isfinite(x) for x in nums):
        raise ValueError(f"{len(nums)} numbers where {n + 4} expected, or one not finite: {nums}")
    runs, nr, spc, r0, *per = nums
    if runs not in (1, 2):
        raise ValueError(f"runs {runs}: 1 or 2 expected")
    if nr < n + 1 or not r0 > 0 or not min(per) > 0:
        raise ValueError(f"{nr:g} rises counted, {n + 1} needed: the edges were not read (r0 {r0}, periods {per})")
    rises = r0 + np.concatenate(([0.0], np.cumsum(per)))
    f, pct = settle.settled(rises, width, bound)
    return {"f": f, "settle_pct": pct, "runs": int(runs), "spc": spc}


# A point's record (band_freqs with records): every rise of PH in the point's last run, so that a later deck can
# take the reading that a run of the same point to an earlier stop would give. The transient from the operating point
# does not depend on its stop time (the same first and largest steps; DC sources alone), so a run to t holds the
# same rises up to t as the longer run: band 1 at 0.575 V read by the search to 42 ns and by the lock deck to 29.4 ns
# gave the same periods to the echo's six digits, and the lock decks that took their VMID point from the search's
# record read v_lock and Kvco as before to 1e-15 (pump bench, tt nominal and samples 1 and 2, `signoff sim` runs of
# 2026-12-25).

def _record_lines(band, v):
    """Control lines after a point's settled_point: each rise of PH in its last run counted by settled_point (nr),
    echoed as 'frec <band> <v> k dt' (k from 1, dt the rise's time for k = 1 and the period since the rise before
    it after), then 'frecend <band> <v> nr tend' with the run's end."""
    return ["let kz = 1", "let rzp = 0",
            "while kz le nr",
            f"  meas tran rz when v(ph)={PH_RISE} rise=$&kz",
            "  let dz = rz - rzp",
            f'  echo "frec {band} {v} $&kz $&dz"',
            "  let rzp = rz", "  let kz = kz + 1", "end",
            "let tend = time[length(time) - 1]",
            f'echo "frecend {band} {v} $&nr $&tend"']


class Record:
    """A point's rises (s, ascending) over a run that ended at t_end: band, VCTRL v, rises, t_end."""

    def __init__(self, band, v, rises, t_end):
        r = np.asarray(rises, dtype=float)
        if r.ndim != 1 or r.size < 1 or not np.all(np.isfinite(r)) or not r[0] > 0 or np.any(np.diff(r) <= 0):
            raise ValueError(f"band {band} at {v} V: rises {rises!r} are not positive and ascending")
        if not (math.isfinite(t_end) and t_end >= r[-1]):
            raise ValueError(f"band {band} at {v} V: the run's end {t_end!r} lies before its last rise")
        self.band, self.v, self.rises, self.t_end = band, v, r, float(t_end)


def parse_record(log, band, v):
    """The Record of a point from its 'frec <band> <v> k dt' rows and its 'frecend <band> <v> nr tend' row
    (_record_lines). Rows missing, out of order, not as many as counted, or a period not positive: ValueError."""
    def mine(key):
        return [r[2:] for r in values(log, key) if len(r) >= 2 and r[0] == band and abs(r[1] - v) < 1e-9]
    rows, ends = mine("frec"), mine("frecend")
    if len(ends) != 1 or len(ends[0]) != 2:
        raise ValueError(f"band {band} at {v} V: {len(ends)} record end rows, one of two numbers needed")
    nr, t_end = ends[0]
    if any(len(r) != 2 for r in rows) or [r[0] for r in rows] != [float(k) for k in range(1, len(rows) + 1)]:
        raise ValueError(f"band {band} at {v} V: record rows out of order or garbled")
    if len(rows) != nr or nr < 1:
        raise ValueError(f"band {band} at {v} V: {len(rows)} record rows for {nr:g} rises counted")
    dts = np.array([r[1] for r in rows])
    if not np.all(dts > 0):
        raise ValueError(f"band {band} at {v} V: a rise or period not positive in its record")
    return Record(band, v, np.cumsum(dts), t_end)


def record_window(rec, t_stop, width=settle.WIDTH, bound=settle.BOUND_PCT):
    """The reading that a run of rec's point stopped at t_stop would give (settled_point: the last 2 width + 1
    rises up to t_stop), or None where that run would have run again (fewer rises, or the settle figure past
    RERUN_SHARE of the bound) or where the record ends before t_stop. A dict of f, settle_pct and n, the count of
    rises up to t_stop."""
    if not (isinstance(rec, Record) and math.isfinite(t_stop) and t_stop > 0):
        raise ValueError(f"record {rec!r} or stop {t_stop!r} not usable")
    n = int(np.searchsorted(rec.rises, t_stop, side="right"))
    if t_stop > rec.t_end or n < 2 * width + 1:
        return None
    r = rec.rises[n - 2 * width - 1:n]
    t0, t1, t2 = r[0], r[width], r[-1]
    pct = 100.0 * ((t1 - t0) / (t2 - t1) - 1.0)
    if abs(pct) > RERUN_SHARE * bound:
        return None
    f, pct = settle.settled(r, width, bound)
    return {"f": f, "settle_pct": pct, "n": n}


CHAR_SETTLE = 12e-9    # char_deck: the start before its two windows. From one ring node held low (RING_KICK) the
                       # ring settles quickly: 5-period windows agree within 0.05% from 4-6 ns and 0.025% from 9-10 ns
                       # on (band 0, 0.35-0.80 V, tt, 20 ps steps; slow at 50 ps: 8-9 and 9-14 ns); the lock point's
                       # readings at 35 ps read 0.018% at most at tt, slow and fast (2026-12-24)
CHAR_PER0 = 2.5e-9     # char_deck's first period guess where none is given: 400 MHz, below every band it reads


# char_deck's operating point from a guess (nodesets): a sample's band search reads band 8 first, and every later deck
# of its lock point starts ngspice's Newton iteration from that run's operating point (.nodeset) in place of dynamic
# gmin stepping, which took 0.5 s of CPU a point (fast sample 7, band 8 at 0.575 V, a deck alone, 2026-12-25)
OP_SET = re.compile(r"^(vdd|vctrl|b[0-3]s?)$")          # the nodes that char_deck's sources set


def op_table(log, skip, first=False):
    """{node: V} of the operating point that ngspice printed in a log ("Initial Transient Solution"), without branch
    currents, the devices' own nodes (names with #) and the nodes for which skip(name) is true: the one printed, or
    with first the first of those printed. None printed (or more than one where one is asked), a garbled or
    non-finite line, or a table without VBP and PH raises SimError."""
    parts = log.split("Initial Transient Solution")
    if len(parts) < 2 or (len(parts) > 2 and not first):
        raise SimError(f"{len(parts) - 1} operating points printed, {'one at least' if first else 'one'} needed")
    lines = parts[1].splitlines()
    head = next((k for k, line in enumerate(lines) if line.split() == ["Node", "Voltage"]), None)
    if head is None:
        raise SimError("the operating point's table has no head")
    out = {}
    for line in lines[head + 2:]:
        words = line.split()
        if not words:
            break
        try:
            v = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            v = math.nan
        if not math.isfinite(v):
            raise SimError(f"garbled operating-point line: {line!r}")
        if "#" not in words[0] and not skip(words[0]):
            out[words[0]] = v
    if not {"vbp", "ph"} <= set(out):
        raise SimError(f"the operating point lacks VBP or PH: {sorted(out)[:8]}")
    return out


def op_guess(log):
    """{node: V}: the first operating point that a char_deck run printed (op_table), without the nodes that the
    deck's sources set (OP_SET) and the ring's kick node (its .ic)."""
    return op_table(log, lambda name: OP_SET.match(name) or name == f"xring.{RING_KICK}", first=True)


def _early_lines(band, target, k):
    """Control lines after W_LO's and W_MID's points (periods pt0, pt1; the VLO tap vl0): eskip 1 where early_next
    holds, by a hair more (1e-4 of the target: the deck's unrounded edges against the echo's six digits), else 0;
    echoed as 'fearly <band> <eskip>'."""
    h = W_MID - W_LO
    return ["let fe0 = 1/pt0", "let fe1 = 1/pt1", f"let sv = (vl0 - {W_LO})/{h:.6g}", "let eskip = 0",
            "if sv gt 0", "  if sv lt 1", "    if fe1 gt fe0",
            f"      let elow = fe0 + sv*(fe1 - fe0) - sv*(1 - sv)/2*{k:.6g}*(fe1 - fe0)",
            f"      let eskip = elow gt {target * (1 + 1e-4):.9g}", "    end", "  end", "end",
            f'echo "fearly {band} $&eskip"']


def char_deck(e, band, vctrls, t_settle=CHAR_SETTLE, per0=CHAR_PER0, tmax=None, record=False, mid=None,
              nodesets=None, early=None):
    """Frequency of one band at each VCTRL: the ring with its V-to-I, bias, buffer and prescaler load; PH's rises
    read by settled_point over the last 2 settle.WIDTH + 1 of a run of t_settle and 2 WIDTH + 2 periods (per0, a
    guess at or above the first point's period; each next point from the period read). The print step is 20 ps;
    tmax, the largest time step (default: ngspice's, the 20 ps print step); COARSE_TMAX is coarser.
    record: each point's rises are echoed too ('frec <band> <v> k dt' rows, _record_lines).
    mid: a Record of this band at one of vctrls, from a run with the same tmax, not the first point: that point is
    not run where the record holds the reading its run would give (its stop from the period read before it, at
    most RERUN_SHARE of the bound between its windows, as settled_point's first run); the deck echoes
    'fmid <band> <v> ok n tstop' (ok 1: the record's first n rises give the reading and the next point's period;
    ok 0: the point was run as any other).
    nodesets: {node: V} (op_guess), the operating point's starting guess, or None (ngspice's own start).
    early: (target, k) with vctrls W_LO, W_MID, W_HI: W_HI's point is left out where early_next(.., k) holds on the
    first two (_early_lines, echoed 'fearly <band> <skip>'); None: every point run."""
    vdd = e["vdd"]
    b = bits(band, 4)
    n = 2 * settle.WIDTH
    if mid is not None:
        if not isinstance(mid, Record) or mid.band != band or not any(abs(mid.v - v) < 1e-9 for v in vctrls[1:]):
            raise SimError(f"band {band}: a record {mid!r} of another band or point, or of the first point")
    lines = [f"* oscillator path, band {band}", e["header"], e["netlist"],
             "vdd vdd 0 {vdd}", "vctl vctrl 0 0.5",
             "xbias ib_vi ib_cp vlo vmid vhi vdd 0 pll_bias",
             "xvi vctrl ib_vi vbp vbn iref_cp vdd 0 pll_vi",
             "* IREF_CP and IB_CP loaded as in pll_cp (NMOS diode; PMOS diode)",
             "xmd iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
             "xmp ib_cp ib_cp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
             "xring vbp vbn b0 b1 b2 b3 ph vdd 0 pll_ring",
             "xbuf ph clkout ckd vdd 0 pll_buf",
             "cload clkout 0 100f",
             "xdiv ckd 0 ck23 vdd 0 pll_div23",
             f".ic v(xring.{RING_KICK})=0"]
    if nodesets:
        lines += [f".nodeset v({node})={volts:.9g}" for node, volts in sorted(nodesets.items())]
    for i, v in enumerate(b):
        lines.append(f"vb{i} b{i}s 0 {vdd * v}\nrb{i} b{i}s b{i} 1k\ncb{i} b{i} 0 10f")   # the bit line's load (ring.sp)
    step = str(tmax or "20p")
    if not re.fullmatch(r"\d+(\.\d+)?p", step):
        raise SimError(f"tmax {tmax!r}: picoseconds as '35p' expected")
    step_s = float(step[:-1]) * 1e-12                  # the largest step: spc is at least the steps a period
    # rshunt: the band caps' bottom plates behind an off switch float at dc, and at fast sample 1 (-40 C, 1.26 V,
    # VCTRL 0.35 V) every operating-point method failed and the transient op ran past the bench's time-out; 1 TOhm
    # to ground on each node (1 pA a volt, against tens of uA) lets gmin stepping converge (4 s; docs/failures.md)
    ctl = [".control", "set num_threads=1", "option method=trap", "option rshunt=1e12",
           "* vectors that outlive the runs live in the const plot, so they are made before the first run",
           f"let per = {per0:.4g}", "let tstop = 0"]
    if mid is not None:
        ctl += ["compose mrec values " + " ".join(repr(float(t)) for t in mid.rises)]
    tran = "tran 20p $&tstop" + (f" 0 {tmax}" if tmax else "")
    if early is not None:
        if list(vctrls) != [W_LO, W_MID, W_HI]:
            raise SimError(f"band {band}: the early decision reads W's three points in order, not {vctrls}")
        ctl += ["let pt0 = 0", "let pt1 = 0", "let vl0 = 0", "let eskip = 0"]
    for i, v in enumerate(vctrls):
        point = [f"alter vctl dc={v}", f"let tstop = {t_settle:.4g} + {n + 2}*per",
                 *settled_point(tran, f"fchar {band} {v}", f"{step_s:.4g}"),
                 *(_record_lines(band, v) if record else [])]
        per_read = [f"if nr ge {n + 1}", f"  let per = (sr{n} - sr{settle.WIDTH})/{settle.WIDTH}", "end"]
        if mid is not None and abs(mid.v - v) < 1e-9:
            w = settle.WIDTH
            blk = [f"let tstop = {t_settle:.4g} + {n + 2}*per",
                   "let nm = floor(mean(mrec le tstop)*length(mrec) + 0.5)", "let mok = 0",
                   f"if nm ge {n + 1}", f"  if tstop le {float(mid.t_end)!r}",
                   f"    let mpct = 100*((mrec[nm-{w + 1}] - mrec[nm-{n + 1}])/(mrec[nm-1] - mrec[nm-{w + 1}]) - 1)",
                   f"    let mok = abs(mpct) le {RERUN_SHARE * settle.BOUND_PCT:.6g}", "  end", "end",
                   f'echo "fmid {band} {v} $&mok $&nm $&tstop"',
                   "if mok gt 0", f"  let per = (mrec[nm-1] - mrec[nm-{w + 1}])/{w}", "else",
                   *("  " + ln for ln in point + per_read), "end",
                   "let vlotap = v(vlo)[0]", 'echo "vlotap $&vlotap"']
        else:
            blk = [*point, "let vlotap = v(vlo)[0]", 'echo "vlotap $&vlotap"', *per_read]
        if early is None:
            ctl += blk
        elif i < 2:
            ctl += blk + [f"let pt{i} = per"] + (["let vl0 = vlotap"] if i == 0 else [])
        else:
            ctl += _early_lines(band, *early) + ["if eskip lt 0.5", *("  " + ln for ln in blk), "end"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def band_freqs(e, band, vctrls, tag, with_vlo=False, tmax=None, per0=CHAR_PER0, settle_out=None,
               t_settle=CHAR_SETTLE, records=None, mid=None, nodesets=None, op_out=None, early=None):
    """The band's frequency at each VCTRL (oscillator path, settled readings); with_vlo: also the bias block's VLO
    tap (V, at the operating point of the first run). tmax, per0 and t_settle as char_deck's. settle_out: a list to
    which each point's settle figure (%) is appended. records: a dict to which each point's Record is added, keyed
    (band, v). mid: char_deck's, a point's Record read before, whose reading (record_window) the deck takes in
    place of a run where it holds it. nodesets: char_deck's. op_out: a dict that takes the run's operating point
    (op_guess). early: char_deck's; where the deck left W_HI's point out its frequency is None (and no settle
    figure). A point not settled within the bound after its rerun, or not read, fails."""
    log, _ = run(char_deck(e, band, vctrls, t_settle=t_settle, per0=per0, tmax=tmax, record=records is not None,
                           mid=mid, nodesets=nodesets, early=early), f"char_{tag}_b{band}", e["dir"], minutes=5)
    if op_out is not None:
        op_out.update(op_guess(log))
    rows = values(log, "fchar")
    from_record = None
    if mid is not None:
        fm = values(log, "fmid")
        if len(fm) != 1 or len(fm[0]) != 5 or fm[0][0] != band or abs(fm[0][1] - mid.v) > 1e-9 \
                or fm[0][2] not in (0, 1):
            raise SimError(f"band {band}: the record's point {mid.v} V was not decided ({fm})")
        ok, nm, t_stop = fm[0][2:]
        if ok:
            w = record_window(mid, t_stop)
            if w is None or w["n"] != nm:
                raise SimError(f"band {band} at {mid.v} V: the deck read the record's first {nm:g} rises up to "
                               f"{t_stop:.6g} s, here {w and w['n']} (a rounding at the window's edge)")
            from_record = w
    skipped = []
    if early is not None:
        fe = values(log, "fearly")
        if len(fe) != 1 or len(fe[0]) != 2 or fe[0][0] != band or fe[0][1] not in (0, 1):
            raise SimError(f"band {band}: the early decision was not echoed ({fe})")
        skipped = [W_HI] if fe[0][1] else []
    want = [v for v in vctrls if (from_record is None or abs(v - mid.v) > 1e-9) and v not in skipped]
    if len(rows) != len(want):
        raise SimError(f"band {band}: {len(rows)} frequencies for {len(want)} points")
    readings = {}
    for v, row in zip(want, rows):
        if len(row) < 2 or row[0] != band or abs(row[1] - v) > 1e-9:
            raise SimError(f"band {band}: row {row} where band {band} at {v} V expected")
        try:
            readings[v] = settled_reading(row[2:])
            if records is not None:
                records[(band, v)] = parse_record(log, band, v)
        except ValueError as exc:
            raise SimError(f"band {band} at {v} V: {exc}") from exc
    freqs = []
    for v in vctrls:
        if v in skipped:
            freqs.append(None)
            continue
        r = readings.get(v, from_record)
        freqs.append(r["f"])
        if settle_out is not None:
            settle_out.append(r["settle_pct"])
    if not with_vlo:
        return freqs
    taps = values(log, "vlotap")
    if len(taps) != len(vctrls) - len(skipped) or len(taps[0]) != 1 or not 0 < taps[0][0] < e["vdd"]:
        raise SimError(f"band {band}: the VLO tap was not read ({taps})")
    return freqs, taps[0][0]


# find_lock_band's quick reads (quick=True): a trial band below one read before (less cap, so faster) is read from
# QUICK_SETTLE on, its period guessed from the fastest of the trial bands read yet with more cap (at or above its
# own period), and its decision taken where the reading lies QUICK_MARGIN or more from the target, else read again
# in full. A trial band with no slower one read yet (the first, band 8) is read in full: a quick read of band 8 at
# CHAR_PER0 ran too short at slow (seeds 1-3) and ran again twice as long. The ring's 5-period windows agree within
# 0.05% from 4-6 ns (CHAR_SETTLE) and each quick reading passes the same settle bound, so a quick and a full reading
# differ by well under QUICK_MARGIN; the 48 search readings of tt, slow and fast, nominal and seeds 1-3, lay 0.585%
# (tt seed 1, band 1) or more from the target. lock_point has the last trial (bit 0: the lock band or the next
# one) read in full from its own period guess instead, so that the lock deck takes that band's VMID point from it.
QUICK_SETTLE = 6e-9
QUICK_MARGIN = 0.002


def find_lock_band(e, f_target, tmax=None, settle_out=None, quick=False, records=None, last_per0=None, guess=None,
                   last_settle=CHAR_SETTLE):
    """Binary search (MSB first, as the logic's band search) for the band that holds f_target nearest VMID.
    settle_out as band_freqs'. quick: a trial band below one read before is read shorter first (QUICK_SETTLE,
    QUICK_MARGIN), every reading settled all the same; but the last trial (bit 0), given last_per0, is read in full
    from that period guess (lock_point's, so that its record holds the lock deck's window at W_MID: that band is
    always the lock band or the next one); with last_settle other than CHAR_SETTLE (lock_point's LOCK_SETTLE) read
    from that start, and again in full within QUICK_MARGIN of the target as a quick read. records: band_freqs',
    filled with each trial's Record at W_MID.
    guess: a dict, empty, that takes the first trial's operating point (op_guess), from which every later trial
    starts (char_deck's nodesets); None: each run from ngspice's own start."""
    band = 0
    periods = {}                   # quick: trial band -> its period read
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        ops = {} if guess is None else {"nodesets": guess} if guess else {"op_out": guess}
        slower = [p for b, p in periods.items() if b > trial]
        f = None
        per0 = CHAR_PER0
        if quick and bit == 0 and last_per0 is not None:
            per0 = last_per0
            if last_settle != CHAR_SETTLE:
                f = band_freqs(e, trial, [W_MID], "search_last", tmax=tmax, per0=per0, settle_out=settle_out,
                               t_settle=last_settle, records=records, **ops)[0]
                if abs(f / f_target - 1) < QUICK_MARGIN:
                    f = None
        elif quick and slower:
            f = band_freqs(e, trial, [W_MID], "search_quick", tmax=tmax, per0=min(slower), settle_out=settle_out,
                           t_settle=QUICK_SETTLE, records=records, **ops)[0]
            if abs(f / f_target - 1) < QUICK_MARGIN:
                f = None
        if f is None:
            f = band_freqs(e, trial, [W_MID], "search", tmax=tmax, per0=per0, settle_out=settle_out,
                           records=records, **ops)[0]
        periods[trial] = 1 / f
        if f >= f_target:          # still fast enough with more cap: keep the bit
            band = trial
    return band


def quad_fit(xs, ys):
    """The parabola through three points, as a function."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    def f(x):
        return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))
    return f


def quad_slope(xs, ys, x):
    """The slope at x of the parabola through the three points (xs, ys)."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (2 * x - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * x - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * x - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def solve(f, target, lo, hi):
    """Bisection for f(x) = target on [lo, hi], f increasing; fails if target is outside."""
    if not f(lo) <= target <= f(hi):
        raise SimError(f"target {target:.4g} outside [{f(lo):.4g}, {f(hi):.4g}]")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f(mid) < target else (lo, mid)
    return 0.5 * (lo + hi)


# A sample's lock decks (lock_point with quick_search), and the search's last trial read to their length, start
# their two windows after LOCK_SETTLE: long records of the lock bands' three points (tt sample 2, bands 0 and 1; slow
# sample 1, band 0; fast sample 2, band 2; runs of 57-65 ns, 2026-12-25) read at the stops of 8 ns against those of
# CHAR_SETTLE gave frequencies within 0.01%, v_lock within 0.05 mV and Kvco within 0.08%, every settle figure within
# 0.032% (6 ns: 0.036%, too near the rerun's 0.045%)
LOCK_SETTLE = 8e-9
LOCK_PER0 = 1.35      # lock_point's first period guess, over the target's period: the band that holds the target
                      # inside W runs at 0.74 of it or faster at W_LO (0.86-0.89 at tt, band 0 and the next band)


def lock_point(e, n, tmax=None, settle_out=None, quick_search=False):
    """The lock band and the VCTRL that gives n * F_REF there, from three points across W.

    As the logic: the search picks the slowest band still at or above the target at VMID, so the lock point lies at
    or below VMID; where that band runs above the target even at the VLO tap (its lock point below VLO, and below W
    where a band step is wider than the band's range below VMID: seen at the slow corner with mismatch, the band's
    0.35 V end at 814 MHz), the calibration's count at VLO takes the next slower band, whose lock point lies above
    VMID. The frequency at VLO is read from the fit over W. A target outside the final band's W fails.
    Each band's W_MID point is the search's where the search read that band (its Record, band_freqs' mid): the
    reading a run of the lock deck's own would give, taken from the search's longer run of the same point.
    tmax: as char_deck's (COARSE_TMAX where a frequency 0.1% low does no harm). settle_out: a list to which every
    reading's settle figure (%) is appended, the search's too. quick_search: find_lock_band's quick reads, every
    deck after the search's first from that run's operating point (find_lock_band's guess), the lock decks and the
    search's last trial from LOCK_SETTLE, and the next band taken early where W_LO and W_MID decide it
    (early_next)."""
    target = n * F_REF
    per0 = LOCK_PER0 / target
    records = {}
    guess = {} if quick_search else None
    t_settle = LOCK_SETTLE if quick_search else CHAR_SETTLE
    band = find_lock_band(e, target, tmax, settle_out, quick=quick_search, records=records, last_per0=per0,
                          guess=guess, last_settle=t_settle)
    ops = {"nodesets": guess} if guess else {}
    early = (target, EARLY_K) if quick_search and band < 15 else None
    pts = [W_LO, W_MID, W_HI]
    freqs, vlo = band_freqs(e, band, pts, "lock", with_vlo=True, tmax=tmax, per0=per0, settle_out=settle_out,
                            t_settle=t_settle, mid=records.get((band, W_MID)), early=early, **ops)
    if freqs[2] is None and not early_next(freqs[0], freqs[1], vlo, target):
        raise SimError(f"band {band}: W_HI left out, where W_LO and W_MID ({freqs[:2]}) do not decide the next band")
    if freqs[2] is None or next_band(quad_fit(pts, freqs)(vlo), target) and band < 15:
        band += 1
        freqs = band_freqs(e, band, pts, "lock_next", tmax=tmax, per0=per0, settle_out=settle_out,
                           t_settle=t_settle, mid=records.get((band, W_MID)), **ops)
    fit = quad_fit(pts, freqs)
    v_lock = solve(fit, target, W_LO, W_HI)
    return band, v_lock, dict(zip(pts, freqs))


# early_next's allowance for the curve's bend over W: the second difference f(W_HI) - 2 f(W_MID) + f(W_LO) lay
# between -4.9% and -2.1% of f(W_MID) - f(W_LO) in all 89 lock decks of the CI run of commit d72314c (tt, slow and
# fast, nominal and 20 samples each, 2026-12-25); 25% either way is five times the widest
EARLY_K = 0.25


def early_next(f_lo, f_mid, vlo, target, k=EARLY_K):
    """True where next_band would take the next band whatever f(W_HI) is within the allowance: the parabola through
    W's three points at VLO is the chord of W_LO and W_MID at VLO plus s (s - 1) / 2 times the second difference
    (s = (VLO - W_LO) / (W_MID - W_LO), VLO between them), so with |second difference| <= k (f_mid - f_lo) it is
    at least the chord less s (1 - s) / 2 k (f_mid - f_lo); True where that exceeds the target. False where VLO
    lies outside (W_LO, W_MID) or the frequency does not rise from W_LO to W_MID."""
    for x in (f_lo, f_mid, vlo, target, k):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"early_next: {x!r} is not a finite number")
    s = (vlo - W_LO) / (W_MID - W_LO)
    if not (0 < s < 1 and f_mid > f_lo and k >= 0):
        return False
    rise = f_mid - f_lo
    return f_lo + s * rise - s * (1 - s) / 2 * k * rise > target


def next_band(f_vlo, target):
    """1 (take the next slower band: more cap) when the band runs above the target at the VLO tap, as the logic's
    calibration decides from its count at VLO; 0 when it does not."""
    return 1 if f_vlo > target else 0


# ---- the whole loop ------------------------------------------------------------------------------------------

# The ring's source XMS as the V-to-I's VBP load in the settling run (bench/behav/pll_core_behav.spice): its drain
# held at VR_LOAD, inside the rail's running range (0.7-0.85 V, pll_ring); its gate load, XMS's Cgs in saturation,
# does not depend on where in that range.
VR_LOAD = 0.75


def behav_models(vdd, fit_points, n, div_delay, tune_tau, ring_src):
    """XSPICE models of the behavioural oscillator and divider: f(VCTRL) through the characterised points (linear
    beyond them), and divide by n with the measured clock-to-FB delay; the tuning path's lag tune_tau (s, >= 0:
    the model bench's fitted pole + delay, RV-8) as .param tune_tau for the behavioural core's RC before d_osc; and
    the subcircuit ring_src_load, the ring's source (ring_src: XMS's model and sizes, as read from the netlist)
    with its drain held at VR_LOAD, which loads VBP as the ring does."""
    if not (isinstance(tune_tau, (int, float)) and math.isfinite(tune_tau) and tune_tau >= 0):
        raise SimError(f"tuning lag {tune_tau!r} s must be a finite number >= 0")
    if not ring_src or not str(ring_src).split()[0].startswith("sg13_"):
        raise SimError(f"the ring's source {ring_src!r} is not a kit device line")
    pts = sorted(fit_points.items())
    (v0, f0), (v1, f1) = pts[0], pts[1]
    (va, fa), (vb, fb) = pts[-2], pts[-1]
    lo = (0.0, f0 - (f1 - f0) / (v1 - v0) * v0)
    hi = (vdd, fb + (fb - fa) / (vb - va) * (vdd - vb))
    pts = [lo] + pts + [hi]
    cntl = " ".join(f"{v:.5g}" for v, _ in pts)
    freq = " ".join(f"{max(f, 1e6):.6g}" for _, f in pts)
    return "\n".join([
        f".model behav_osc d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f".model behav_div d_fdiv(div_factor={n} high_cycles={n // 2} i_count=0 rise_delay={div_delay:.4g} "
        f"fall_delay={div_delay:.4g})",
        f".model behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)",
        f".param tune_tau={tune_tau:.6g}",
        ".subckt ring_src_load vbp vdd vss", f"xms vr vbp vdd vdd {ring_src}", f"vr vr vss {VR_LOAD}",
        ".ends ring_src_load"])


def cfg_bits(*, n, band, trim, aid, direct):
    """The host's configuration, in the order of pll_ctrl_cosim's din[15:0] (MSB first): cfg_ndiv[4:0],
    cfg_band[3:0], cfg_band_ovr, cfg_trim[2:0], cfg_trim_ovr, cfg_aid_en, cfg_direct.

    band or trim None: no override (the logic searches or calibrates; the field is written as its reset value,
    band 8 or trim 4). NDIV[4:0] = {P, S} with P = n >> 1, S = n & 1: n itself (DR-6)."""
    if not (isinstance(n, int) and 10 <= n <= 16):
        raise SimError(f"N = {n!r} is outside 10..16")
    if band is not None and not (isinstance(band, int) and 0 <= band <= 15):
        raise SimError(f"band {band!r} is outside 0..15")
    if trim is not None and not (isinstance(trim, int) and 0 <= trim <= 7):
        raise SimError(f"trim {trim!r} is outside 0..7")
    return (bits(n, 5)[::-1] + bits(8 if band is None else band, 4)[::-1] + [int(band is not None)]
            + bits(4 if trim is None else trim, 3)[::-1] + [int(trim is not None)] + [int(bool(aid)), int(bool(direct))])


# pll_ctrl_cosim's outputs, dout[20:0] MSB first; each but the STATUS lines drives the pll_core pin of its name
# through a kit buffer (the status lines stay in the logic, seen through the DAC bridge: lock is saved)
DOUT = (["fcup", "fcdn", "pre1", "pre0", "hold"] + [f"b{i}" for i in (3, 2, 1, 0)]
        + [f"trim{i}" for i in (2, 1, 0)] + [f"ndiv{i}" for i in (4, 3, 2, 1, 0)] + ["lock", "lol", "mon", "calfail"])
STATUS = ("lock", "lol", "mon", "calfail")
# the logic's start: rst_n falls at 0.1 ns and rises at 0.3 ns, the host writes at 0.5 ns; a burst of fast clock
# edges into the logic's REF and FB inputs alike (BOOT_EDGES at BOOT_PERIOD from 0.7 ns) takes the reset release
# and the write through both domains' synchronisers within a few ns, so the sequencer's own start (bias wait,
# preset) does not pull the filter off its start for several REF periods; equal edges on both inputs give the
# lock aid's race no head start. The PFD and the divider never see this burst (it stands for the host's start-up
# clocking before the run; the run proper starts at t_sw).
BOOT_EDGES = 12
BOOT_PERIOD = 0.25e-9
BOOT_START = 0.7e-9
T_BOOT = BOOT_START + (BOOT_EDGES + 1) * BOOT_PERIOD
T_RST_FALL, T_RST_RISE, T_WE = 0.1e-9, 0.3e-9, 0.5e-9
# d_source reads each row 0.1 ns ahead of its time (D_SOURCE_AHEAD) and stalls for good on a row at that time or
# earlier (ngspice 45: the logic alone took neither reset nor write, 2026-12-25); so every edge but the hand-over
# comes EDGE_LAG after its time above, the middle of a 20 ps edge starting there
D_SOURCE_AHEAD = 1e-10
EDGE_LAG = 10e-12
# The logic's stimulus is digital (an XSPICE d_source reading a vector file), so that the analog solver never steps
# through the burst's edges (the refloss bench at tt, 2026-12-25: a run of 513 ns took 28158 time points against
# 36786 with the burst as an analog source, 285-291 CPU s against 412-420): one column a line, in this order. boot is the burst; run (low until T_BOOT's hand-over)
# selects, for the logic's REF and FB inputs, the burst while low and the buffered REF and FB (through adc bridges)
# once high; rst_n, we and cfg0..cfg15 (cfg_bits' order) enter the logic directly.
STIM = ["boot", "run", "rst_n", "we"] + [f"cfg{i}" for i in range(16)]
# the select: d_lut's output for the input word boot + 2 run + 4 clk (d_lut indexes its table by its inputs, the
# first the least significant bit: a deck of the eight input states, ngspice 45, 2026-12-25): boot | (run & clk).
# Its 1 ps (d_lut's least delay) comes after the adc bridge's 1 ps.
SEL_TABLE = "".join(str((i & 1) | ((i >> 1) & (i >> 2) & 1)) for i in range(8))


def logic_stimulus(cfg, boot_edges, boot_period, t_boot):
    """The d_source vector file of the logic's stimulus (STIM's columns): rst_n low from T_RST_FALL to T_RST_RISE,
    we high from T_WE, cfg the bits of cfg_bits throughout, boot_edges pulses on boot (rising at BOOT_START + k
    boot_period, falling half a period later), each of those edges EDGE_LAG late; run high from t_boot on, which
    must follow the last pulse."""
    if len(cfg) != 16 or any(b not in (0, 1) for b in cfg):
        raise SimError(f"configuration {cfg!r}: 16 bits needed")
    last_fall = BOOT_START + (boot_edges - 0.5) * boot_period + EDGE_LAG
    if not (boot_edges >= 1 and boot_period > 0 and t_boot > last_fall and T_WE < BOOT_START):
        raise SimError(f"boot burst of {boot_edges} edges at {boot_period!r} s does not end before {t_boot!r} s")
    state = {"boot": 0, "run": 0, "rst_n": 1, "we": 0, **{f"cfg{i}": b for i, b in enumerate(cfg)}}
    edges = [(T_RST_FALL, {"rst_n": 0}), (T_RST_RISE, {"rst_n": 1}), (T_WE, {"we": 1})]
    for k in range(boot_edges):
        edges += [(BOOT_START + k * boot_period, {"boot": 1}), (BOOT_START + (k + 0.5) * boot_period, {"boot": 0})]
    events = [(0.0, {})] + [(t + EDGE_LAG, change) for t, change in edges] + [(t_boot, {"run": 1})]
    if not events[1][0] > D_SOURCE_AHEAD:
        raise SimError(f"the stimulus' first edge at {events[1][0]!r} s: d_source needs it after {D_SOURCE_AHEAD} s")
    lines = ["* " + " ".join(["time"] + STIM)]
    for t, change in events:
        state.update(change)
        lines.append(f"{t:.9e} " + " ".join(f"{state[c]}s" for c in STIM))
    return "\n".join(lines) + "\n"


def read_stimulus(text):
    """A logic_stimulus file read back: (times, {column: levels}) as arrays. Raises SimError on a garbled file (a
    row of the wrong width, a level other than 0s or 1s, a time not after the one before, no rows)."""
    times, rows = [], []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != len(STIM) + 1:
            raise SimError(f"stimulus row {line!r}: {len(STIM) + 1} words expected")
        try:
            t = float(words[0])
        except ValueError as exc:
            raise SimError(f"stimulus row {line!r}: no time") from exc
        if not math.isfinite(t) or (times and t <= times[-1]) or t < 0:
            raise SimError(f"stimulus row {line!r}: its time is not after the row before")
        if any(w not in ("0s", "1s") for w in words[1:]):
            raise SimError(f"stimulus row {line!r}: levels 0s or 1s expected")
        times.append(t)
        rows.append([int(w[0]) for w in words[1:]])
    if not times or times[0] != 0:
        raise SimError("stimulus: no row at time 0")
    if len(times) > 1 and not times[1] > D_SOURCE_AHEAD:
        raise SimError(f"stimulus: a row at {times[1]} s, where d_source reads only rows after {D_SOURCE_AHEAD} s")
    levels = np.array(rows)
    return np.array(times), {c: levels[:, i] for i, c in enumerate(STIM)}


def _ring_src(netlist):
    """XMS of pll_ring (model and sizes) from the netlist, for ring_src_load."""
    import rj                                       # noqa: PLC0415 (rj imports this module)
    try:
        return rj.subckt_device(netlist, "pll_ring", "XMS", ["VR", "VBP", "VDD", "VDD"])
    except rj.RjError as exc:
        raise SimError(f"the ring's source: {exc}") from exc


def core_deck(e, *, n, band, trim, v_vc, v_vctrl, ref_delay, t_stop, save, aid=True, direct=True, behav=None,
              t_sw=1.0, ref_stop=None, lock_boot=False):
    """pll_core with pll_ctrl as d_cosim; REF from a 50 MHz source through a kit buffer; CLKOUT into 100 fF.

    The logic is reset and then written once (cfg_ndiv = n; band and trim overridden unless None; aid enable;
    direct mode) before the ring's first cycles; VC and VCTRL start at v_vc and v_vctrl.
    With behav = (fit_points, div_delay, tune_tau) the oscillator and dividers are the fitted behavioural stand-ins
    of bench/behav/pll_core_behav.spice (the specification's two-run form), the oscillator behind the tuning path's
    lag tune_tau (behav_models).
    With ref_stop = (t_hold, level) REF's source stops at t_hold (> t_sw) and stays at level (0: low, 1: high) from
    then on (the refloss bench); t_hold must lie at least 1 ns from the clock's edges, on a part of its period at
    that level, so REF stops without a step. None (the default) leaves the deck as it was.
    With lock_boot the logic's boot burst is long enough (576 edges at 0.06 ns) for a direct write (direct, aid
    off) to reach LOCKED through TRACK's lock windows before the run proper, so the run starts with `lock` high as
    in a loop that has held lock (the refloss bench: REF stopped in LOCKED, RV-10); it must end before t_sw.
    The PFD's LIM (its pulse limit) is the logic's `lock` through a kit buffer, as in the product.
    The logic's stimulus (logic_stimulus) is written beside the deck, in e["dir"], as <save's stem>_logic.vec.

    Saved (wrdata, in this order): v(ref) v(fb) v(vctrl) v(xcore.vc) i(vdd) v(clkout) v(fcup) v(fcdn) v(hold)
    v(pre0) v(pre1) v(lock_a) v(lim) v(xcore.up) v(xcore.dn)."""
    vdd = e["vdd"]
    # the lock boot: pll_ctrl reaches LOCKED after the write's HOLD and ACQ periods and LOCK_WINS = 2 good windows
    # of CAL_CYC = 256 REF periods in TRACK: about 540 boot edges (a cosim run of the logic alone, 2026-12-24);
    # 576 leave 36 to spare, and the refloss bench checks that lock is high when REF stops
    boot_edges, boot_period = (576, 0.06e-9) if lock_boot else (BOOT_EDGES, BOOT_PERIOD)
    t_boot = BOOT_START + (boot_edges + 1) * boot_period
    if lock_boot and not t_boot < t_sw:
        raise SimError(f"the lock boot ends at {t_boot:.4g} s, not before t_sw = {t_sw:.4g} s")
    if not COSIM.exists():
        raise SimError(f"{COSIM} is missing: run 'make cosim' first")
    cfg = cfg_bits(n=n, band=band, trim=trim, aid=aid, direct=direct)
    vec = Path(e["dir"]) / f"{Path(save).stem}_logic.vec"
    vec.write_text(logic_stimulus(cfg, boot_edges, boot_period, t_boot))
    half = 0.5 / F_REF
    bref = f"bref refs 0 v = time < {t_sw:.6g} ? v(fb) : v(refc)"
    if ref_stop is not None:
        # REF stops at t_hold: 1 ns inside the clock's (pulse: 50 ps rise, high for half less 50 ps, 50 ps fall)
        # high or low part of its period, as level asks, so that it stops without a step
        try:
            t_hold, level = ref_stop
        except (TypeError, ValueError) as exc:
            raise SimError(f"ref_stop {ref_stop!r} is not a (time, level) pair") from exc
        if isinstance(level, bool) or level not in (0, 1):
            raise SimError(f"ref_stop's level {level!r} is not 0 or 1")
        ph = (t_hold - ref_delay) % (2 * half) if isinstance(t_hold, (int, float)) else math.nan
        inside = (51e-12 + 1e-9 <= ph <= half - 1e-9) if level else (half + 51e-12 + 1e-9 <= ph <= 2 * half - 1e-9)
        if not (math.isfinite(ph) and t_hold >= max(t_sw, ref_delay) + 1e-9 and inside):
            raise SimError(f"ref_stop at {t_hold!r} s is not 1 ns after t_sw and inside the clock's "
                           f"{'high' if level else 'low'} part: REF would stop with a step")
        bref = f"bref refs 0 v = time < {t_sw:.6g} ? v(fb) : time < {t_hold:.6g} ? v(refc) : {vdd * level:.6g}"
    lines = [f"* whole PLL, N = {n}, band {band}, trim {trim}, aid {int(bool(aid))}, direct {int(bool(direct))}",
             e["header"], e["netlist"],
             f".include {STDCELLS}",
             f".include {ROOT / ('bench/behav/pll_core_behav.spice' if behav else 'spice/pll_core.spice')}",
             behav_models(vdd, behav[0], n, behav[1], behav[2], _ring_src(e["netlist"])) if behav else "",
             "vdd vdd 0 {vdd}", "vddd vddd 0 {vdd}",
             "* REF: a 50 MHz source with 50 ps edges, through a kit buffer (real edges, real source impedance).",
             "* Until t_sw (a time when both are low) the buffer is fed a copy of FB instead, so that the PFD sees",
             "* matched edges (and pumps next to nothing) while the divider comes out of its power-up states; the",
             "* clock's first edge then leads FB's next edge by the start's phase error.",
             f"vrefc refc 0 pulse(0 {vdd} {ref_delay:.6g} 50p 50p {half - 50e-12:.6g} {2 * half:.6g})",
             bref,
             "xrefbuf ref refs vddd 0 sg13g2_buf_2",
             "* the logic: pll_ctrl as a d_cosim model, left through kit buffers. Its stimulus is digital: reset",
             "* (a falling edge at 0.11 ns: its flops start at 0, so reset needs an edge), the host's write strobe",
             "* at 0.51 ns (N, band, trim and the mode), the boot burst, and run, which hands its REF and FB inputs",
             "* from the burst to the buffered REF and FB (through adc bridges)",
             "xfbbuf fbb fb vddd 0 sg13g2_buf_1",
             f"astim [{' '.join(STIM)}] stim",
             f".model stim d_source(input_file=\"{vec}\")",
             "aadc [ref fbb] [ref_q fbb_q] adcb",
             f".model adcb adc_bridge(in_low={vdd * 0.5} in_high={vdd * 0.5} rise_delay=1e-12 fall_delay=1e-12)",
             "aselref [boot run ref_q] refl sel   $ boot | (run & ref_q)",
             "aselfb [boot run fbb_q] fbl sel     $ boot | (run & fbb_q)",
             f".model sel d_lut(table_values=\"{SEL_TABLE}\" rise_delay=1e-12 fall_delay=1e-12)"]
    din = ["refl", "fbl"] + STIM[2:]
    if len(din) != 20 or len(DOUT) != 21:
        raise SimError(f"cosim vectors of {len(din)} and {len(DOUT)} bits, 20 and 21 expected")
    lines += [
        f"actrl [{' '.join(din)}] [{' '.join(d + '_d' for d in DOUT)}] ctrl",
        f".model ctrl d_cosim(simulation=\"{COSIM}\")",
        f"adac [{' '.join(d + '_d' for d in DOUT)}] [{' '.join(d + '_a' for d in DOUT)}] dacb",
        f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)"]
    for d in DOUT:
        if d not in STATUS:
            lines.append(f"x{d}buf {d} {d}_a vddd 0 sg13g2_buf_1")
    lines.append("xlimbuf lim lock_a vddd 0 sg13g2_buf_1   $ LIM: the logic's lock, the PFD's pulse limit")
    lines += [
        "xcore vdd 0 ref clkout fb b0 b1 b2 b3 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 trim0 trim1 trim2 pre0 pre1 hold "
        "fcup fcdn vctrl lim " + ("pll_core_behav" if behav else "pll_core"),
        "cload clkout 0 100f",
        f".ic v(vctrl)={v_vctrl:.5f} v(xcore.vc)={v_vc:.5f}"
        + ("" if behav else f" v(xcore.xring.{RING_KICK})=0"),
        "* the PFD starts idle (both flops reset: A precharged, B high), as after PRE, so it pumps nothing",
        "* before the first edges",
        f".ic v(xcore.xpfd.au)={vdd} v(xcore.xpfd.ad)={vdd} v(xcore.xpfd.bu)={vdd} v(xcore.xpfd.bd)={vdd}",
        # rshunt: 10 GOhm from every node to ground (100 pA at 1 V, far below any current a bench reads: on
        # VCTRL about 0.06 ps of static phase error at Icp = 25 uA). The whole deck's operating point needs source
        # stepping at every corner and failed outright at ss, 1.14 V, -40 C (every node NaN); 1 TOhm brought it
        # back by gmin stepping until the V-to-I's long-L mirrors (random_jitter attempts), then failed there
        # again (transient op past the bench's 10 minutes); with 10 GOhm it converges by gmin stepping in
        # seconds (docs/crossings.md, section 3).
        ".control", "set num_threads=1", "option method=trap", "option rshunt=1e10",
        # 25 ps (>= 50 steps a ring cycle) on transistors; the behavioural oscillator needs no ring steps, but a
        # step ceiling of its own (BEHAV_TMAX)
        f"tran 100p {t_stop:.6g} 0 {BEHAV_TMAX}" if behav else f"tran 25p {t_stop:.6g}",
        f"wrdata {save} v(ref) v(fb) v(vctrl) v(xcore.vc) i(vdd) v(clkout) v(fcup) v(fcdn) v(hold) v(pre0) "
        "v(pre1) v(lock_a) v(lim) v(xcore.up) v(xcore.dn)",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


PROBE_AFTER = 40e-9     # fb_timing: FB's edges from here on are out of the divider's power-up states
PROBE_STOP = 100e-9     # fb_timing's probe, for a start off the lock point (FB's period unknown)
# fb_timing's probe for a start at the lock point (the locked and refloss benches): FB's period there read 20.05 ns
# (the refloss bench's probe, tt, 2026-12-25), so FB's first rise after PROBE_AFTER and the next one come before
# PROBE_AFTER + 2 REF periods and 0.1 ns; 2.1 periods leave FB's period 5% to run long. A probe too short for them
# fails (no settled pair), never reads a wrong one.
PROBE_STOP_LOCKED = PROBE_AFTER + 2.1 / F_REF


def fb_timing(e, probe_stop=PROBE_STOP, **deck):
    """(t_sw, t_fb): a probe to probe_stop with REF copying FB throughout gives FB's edges; t_fb is the first FB
    rising edge after PROBE_AFTER whose predecessor is also there (the divider is out of its power-up states),
    t_sw 12 ns after that predecessor (FB is high for 10 ns at N = 16, divider bench: REF and FB both low there).
    Up to the clock's first edge the probe and a run with the same `deck` (core_deck's configuration) are the
    same circuit from the same start, so a run whose clock's first edge comes at t_fb - phase starts `phase` off.
    The probe's time steps do not depend on its length (ngspice's first and largest steps come from the 25 ps
    step while the probe spans 50 of them): the refloss bench's probe at tt, run to 82 and to 100 ns, took the
    same time points and values up to 81.99 ns and gave the same t_sw and t_fb to the last bit (2026-12-25).
    """
    import pllmeas as pm
    if not probe_stop > PROBE_AFTER:
        raise SimError(f"probe to {probe_stop!r} s: it must run past {PROBE_AFTER:.3g} s")
    probe = core_deck(e, ref_delay=1.0, t_stop=probe_stop, save="probe.txt", t_sw=1.0, **deck)
    run(probe, "probe", e["dir"], minutes=10)
    t, vecs = pm.read_wrdata(e["dir"] / "probe.txt", 8)
    fb = pm.crossings(t, vecs[1], e["vdd"] / 2, "rise")
    late = [k for k in range(len(fb) - 1) if fb[k] >= PROBE_AFTER]
    if not late:
        raise SimError(f"probe: FB edges {fb} give no settled pair after {PROBE_AFTER * 1e9:.0f} ns")
    k = late[0]
    return fb[k] + 12e-9, fb[k + 1]


def ref_delay_for(t_fb, phase):
    """The REF source's delay that puts its first buffered edge `phase` before the FB edge at t_fb (FB lagging
    positive): the source's 50 ps edge to mid-rail and the kit buffer's delay taken off (approximate)."""
    return t_fb - phase - 25e-12 - REF_BUF_DELAY


def start_timing(e, *, phase, **deck):
    """(t_sw, ref_delay): when REF stops copying FB, and when the clock's first edge comes, so that it leads the
    next FB edge by `phase` (FB lagging), after the divider has settled from its power-up states. `deck` holds
    core_deck's configuration (n, band, trim, v_vc, v_vctrl, aid, direct, behav), the same as the run's.

    fb_timing gives FB's edges; a second probe with that timing reads the first phase error, and the delay is
    corrected by the difference (REF's buffer, the B-source's switch).
    """
    import pllmeas as pm
    t_sw, t_fb = fb_timing(e, **deck)
    delay = ref_delay_for(t_fb, phase)
    probe = core_deck(e, ref_delay=delay, t_stop=t_fb + 3e-9, save="probe2.txt", t_sw=t_sw, **deck)
    run(probe, "probe2", e["dir"], minutes=10)
    t, vecs = pm.read_wrdata(e["dir"] / "probe2.txt", 8)
    ref_edges = pm.crossings(t, vecs[0], e["vdd"] / 2, "rise")
    fb_edges = pm.crossings(t, vecs[1], e["vdd"] / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_sw]
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise SimError("probe2: no REF clock edge or no FB edge")
    j = int(abs(fb_edges - ref_edges[0]).argmin())
    measured = fb_edges[j] - ref_edges[0]
    return t_sw, delay - (phase - measured)


def refine_lock(e, band, v, target, tol=2e-4, steps=4, settle_out=None):
    """Secant steps on the oscillator path until the frequency at v is within tol of target; settle_out as
    band_freqs'."""
    dv = 0.01
    kw = {"per0": 1.1 / target, "settle_out": settle_out}          # each run reads near the target
    f0 = band_freqs(e, band, [v], "refine", **kw)[0]
    for _ in range(steps):
        if abs(f0 / target - 1) < tol:
            return v
        f1 = band_freqs(e, band, [v + dv], "refine", **kw)[0]
        slope = (f1 - f0) / dv
        if slope <= 0:
            raise SimError(f"band {band}: frequency does not rise with VCTRL near {v:.3f} V")
        v_new = v + (target - f0) / slope
        dv = v_new - v if abs(v_new - v) > 1e-4 else 1e-3
        v, f0 = v_new, band_freqs(e, band, [v_new], "refine", **kw)[0]
    if abs(f0 / target - 1) >= tol:
        raise SimError(f"band {band}: VCTRL not found within {tol:.0e} of {target / 1e6:.1f} MHz")
    return v
