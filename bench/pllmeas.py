"""Measurements of the PLL benches, from ngspice `wrdata` text files.

Python 3.11 and numpy only. Times are in seconds, voltages in volts, currents in amperes.

Every function raises ValueError on empty, garbled or too short input, and on a measurement that the data
cannot give; none returns 0 in place of a missing measurement. lock_time and held_time return None when the
loop never locked: that is an answer, not a missing one, and the bench decides how to print it.

Conventions:
- Edges are crossing times of a level, found by linear interpolation between the two samples around it.
- Phase error of an FB rising edge = t_FB - t_REF of the nearest REF rising edge: positive when FB lags REF.
- Supply current as ngspice reports it: i(Vx) is the current into the + terminal of source Vx, through the
  source. A source that supplies power therefore shows a negative current; see power().
"""

import math
from pathlib import Path

import numpy as np


# ---------------------------------------------------------------------------------------------------------------
# ngspice wrdata reader

def read_wrdata(path, nvec, single_scale=False):
    """Read an ngspice `wrdata` file of at least `nvec` vectors.

    ngspice writes, for every vector, its scale and its value: columns t v1 t v2 ... (or t v1 v2 ... with
    `set wr_singlescale`: pass single_scale=True). A first line of names (`set wr_vecnames`) is accepted and
    skipped. Returns (t, [v1, v2, ...]) as float arrays, all vectors of the file (at least nvec).

    Raises FileNotFoundError for a missing file, ValueError for an empty file, a non-numeric or ragged line,
    a blank line between data lines (several plots in one file), too few columns, scale columns that differ,
    or a scale that goes backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    if not isinstance(nvec, int) or nvec < 1:
        raise ValueError(f"nvec must be a positive integer, got {nvec!r}")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    first = 0
    if lines:
        tokens = lines[0].split()
        if tokens and all(not _is_number(tok) for tok in tokens):
            first = 1                                   # wr_vecnames header
    rows = []
    ncol = None
    for lineno, line in enumerate(lines[first:], start=first + 1):
        tokens = line.split()
        if not tokens:
            raise ValueError(f"{path}:{lineno}: blank line inside the data (several plots in one file?)")
        try:
            row = [float(tok) for tok in tokens]
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{lineno}: non-finite value in {line.strip()!r}")
        if ncol is None:
            ncol = len(row)
        elif len(row) != ncol:
            raise ValueError(f"{path}:{lineno}: {len(row)} columns where the file has {ncol} (ragged line)")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data lines")
    data = np.array(rows, dtype=float)
    need = nvec + 1 if single_scale else 2 * nvec
    if ncol < need:
        raise ValueError(f"{path}: {ncol} columns, {need} needed for {nvec} vectors")
    if single_scale:
        t = data[:, 0]
        vecs = [data[:, k] for k in range(1, ncol)]
    else:
        if ncol % 2:
            raise ValueError(f"{path}: {ncol} columns, an even count (scale, value pairs) expected")
        t = data[:, 0]
        for k in range(2, ncol, 2):
            if not np.array_equal(data[:, k], t):
                raise ValueError(f"{path}: scale column {k + 1} differs from column 1")
        vecs = [data[:, k] for k in range(1, ncol, 2)]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: the scale (time) goes backwards")
    return t, vecs


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------------------------------------------
# input checks

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be one-dimensional")
    if t.size < 2:
        raise ValueError(f"a waveform needs at least 2 samples, got {t.size}")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("t goes backwards")
    return t, v


def _edges(e, name, least):
    e = np.asarray(e, dtype=float)
    if e.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if e.size < least:
        raise ValueError(f"{name}: {e.size} edges, at least {least} needed")
    if not np.all(np.isfinite(e)):
        raise ValueError(f"{name} holds a non-finite value")
    if np.any(np.diff(e) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return e


def _window(t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise ValueError(f"empty or inverted window [{t0}, {t1}]")


# ---------------------------------------------------------------------------------------------------------------
# edges, periods, frequency

def crossings(t, v, level, edge):
    """Times at which v crosses `level`, rising ('rise') or falling ('fall'), by linear interpolation.

    A rising crossing lies between samples i and i+1 with v[i] < level <= v[i+1] (falling: v[i] > level >= v[i+1]).
    Returns a possibly empty array: no crossing is an answer here; the functions that need edges raise.
    """
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    if edge == "rise":
        k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        k = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    frac = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def periods(edges):
    """Successive periods between edges (at least 2 edges, strictly increasing)."""
    return np.diff(_edges(edges, "edges", 2))


def frequency(edges, t0, t1):
    """Mean frequency over the whole periods whose edges lie in [t0, t1]: (count - 1) / (last - first)."""
    e = _edges(edges, "edges", 2)
    _window(t0, t1)
    w = e[(e >= t0) & (e <= t1)]
    if w.size < 2:
        raise ValueError(f"{w.size} edges in [{t0}, {t1}], at least 2 needed for a frequency")
    return (w.size - 1) / (w[-1] - w[0])


# ---------------------------------------------------------------------------------------------------------------
# phase and lock

def phase_error(t_ref_edges, t_fb_edges):
    """Phase error of each FB rising edge against the nearest REF rising edge, t_FB - t_REF (FB lags: positive).

    Only FB edges within half a REF period (the median one) of the REF record are paired: outside it, the
    nearest REF edge may lie beyond the record. Returns (t_fb, err), the paired FB edges and their errors in s.
    """
    ref = _edges(t_ref_edges, "REF edges", 2)
    fb = _edges(t_fb_edges, "FB edges", 1)
    half = 0.5 * float(np.median(np.diff(ref)))
    fb = fb[(fb >= ref[0] - half) & (fb <= ref[-1] + half)]
    if fb.size == 0:
        raise ValueError("no FB edge lies within the REF record")
    j = np.searchsorted(ref, fb)                        # ref[j-1] < fb <= ref[j]
    lo = ref[np.clip(j - 1, 0, ref.size - 1)]
    hi = ref[np.clip(j, 0, ref.size - 1)]
    nearest = np.where(np.abs(fb - lo) <= np.abs(hi - fb), lo, hi)
    return fb, fb - nearest


def lock_time(t_fb_edges, t_ref_edges, n, f_ref, tol_freq=1e-3, tol_phase=100e-12):
    """Time of lock: the first FB edge from which on, to the end of the record,

    - every FB period is within tol_freq (relative) of 1/f_ref, i.e. the output's mean frequency over each FB
      period is within tol_freq of n * f_ref,
    - every |phase error| <= tol_phase, and
    - FB edges go on to the end: no REF edge but the last follows the last FB edge by more than tol_phase (a
      stopped FB is no lock; the last REF edge's FB edge may fall after the record ends).

    Between the lock edge and the last FB edge, good periods and phases give every REF edge its FB edge.

    At least one whole FB period must follow the lock edge. n is the division ratio N the bench set (checked,
    and named in no formula: the FB period is the measured quantity). Returns the time in s, or None if the
    record never locks.
    """
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"n must be a positive integer, got {n!r}")
    if not (f_ref > 0 and math.isfinite(f_ref)):
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    if not (0 < tol_freq < 1 and tol_phase > 0):
        raise ValueError(f"tolerances out of range: tol_freq={tol_freq}, tol_phase={tol_phase}")
    ref = _edges(t_ref_edges, "REF edges", 2)
    fb, err = phase_error(ref, t_fb_edges)
    if fb.size < 2:
        raise ValueError(f"{fb.size} FB edge within the REF record, at least 2 needed")
    t_ref = 1.0 / f_ref
    bad_phase = np.nonzero(np.abs(err) > tol_phase)[0]                      # FB edge indices
    bad_period = np.nonzero(np.abs(np.diff(fb) - t_ref) > tol_freq * t_ref)[0]  # period k: edge k to k+1
    # lock edge: after the last bad phase and at or after the end of the last bad period
    k = max(bad_phase[-1] + 1 if bad_phase.size else 0, bad_period[-1] + 1 if bad_period.size else 0)
    if k > fb.size - 2:                                 # no whole FB period after it
        return None
    # FB edges run on to the end: no REF edge but the last may follow the last FB edge (a stopped FB is no lock)
    if np.count_nonzero(ref[:-1] > fb[-1] + tol_phase):
        return None
    t_lock = fb[k]
    return float(t_lock)


def held_time(t_fb_edges, t_ref_edges, n, f_ref, t_end, tol_freq=1e-3, tol_phase=100e-12):
    """Time from lock (lock_time) to t_end, the end of the simulated record; None if never locked."""
    if not math.isfinite(t_end):
        raise ValueError(f"t_end must be finite, got {t_end}")
    last = max(np.max(np.asarray(t_fb_edges, dtype=float), initial=-np.inf),
               np.max(np.asarray(t_ref_edges, dtype=float), initial=-np.inf))
    if t_end < last:
        raise ValueError(f"t_end {t_end} lies before the last edge {last}")
    t_lock = lock_time(t_fb_edges, t_ref_edges, n, f_ref, tol_freq, tol_phase)
    if t_lock is None:
        return None
    return t_end - t_lock


def static_phase_error(t_ref_edges, t_fb_edges, n_last=20):
    """Mean phase error (s, signed, FB lags: positive) over the last n_last paired FB edges."""
    if not isinstance(n_last, (int, np.integer)) or n_last < 1:
        raise ValueError(f"n_last must be a positive integer, got {n_last!r}")
    _, err = phase_error(t_ref_edges, t_fb_edges)
    if err.size < n_last:
        raise ValueError(f"{err.size} paired FB edges, {n_last} needed for the static phase error")
    return float(np.mean(err[-n_last:]))


def _slope(x, y):
    """Least-squares slope of y against x."""
    x = x - x.mean()
    return float(np.dot(x, y - y.mean()) / np.dot(x, x))


def settled_phase_error(t_ref_edges, t_fb_edges, t, vctrl, n_last=25, max_slope=2e-6, max_drift=2e3,
                        grid=200):
    """Static phase error from a settled record only (RV-2).

    The record is the last n_last paired FB edges (phase_error). It is settled when both
      - the least-squares slope of their phase errors against time is within max_slope (s/s; 2e-6 = 2 ps/us), and
      - VCTRL's drift over the same span (first to last of those FB edges), the least-squares slope of VCTRL's
        mean over each FB period (taken on a uniform grid of `grid` points a period, so that the pump's ripple,
        the same each period, drops out and the solver's uneven steps weigh nothing) against the periods'
        middles, is within max_drift (V/s; 2e3 = 2 mV/us).
    Returns a dict: settled (bool), slope (s/s), drift (V/s), span (s), n (edges used), and spe (s, signed, FB
    lagging positive: the mean of those phase errors) when settled, None when not: an unsettled record has no
    static phase error. Raises ValueError on too few edges, a VCTRL record that does not cover the span, or
    garbled input.
    """
    if not isinstance(n_last, (int, np.integer)) or n_last < 3:
        raise ValueError(f"n_last must be an integer >= 3, got {n_last!r}")
    if not (max_slope > 0 and max_drift > 0 and math.isfinite(max_slope) and math.isfinite(max_drift)):
        raise ValueError(f"bounds must be positive: max_slope={max_slope}, max_drift={max_drift}")
    t, vctrl = _waveform(t, vctrl)
    t_fb, err = phase_error(t_ref_edges, t_fb_edges)
    if err.size < n_last:
        raise ValueError(f"{err.size} paired FB edges, {n_last} needed for the settling test")
    t_fb, err = t_fb[-n_last:], err[-n_last:]
    t0, t1 = float(t_fb[0]), float(t_fb[-1])
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"VCTRL record [{t[0]}, {t[-1]}] does not cover the span [{t0}, {t1}]")
    means = [float(np.mean(np.interp(np.linspace(a, b, grid), t, vctrl))) for a, b in zip(t_fb[:-1], t_fb[1:])]
    slope = _slope(t_fb, err)
    drift = _slope(0.5 * (t_fb[:-1] + t_fb[1:]), np.array(means))
    settled = abs(slope) <= max_slope and abs(drift) <= max_drift
    return {"settled": bool(settled), "slope": slope, "drift": drift, "span": t1 - t0, "n": int(n_last),
            "spe": float(np.mean(err)) if settled else None}


def two_run_reduction(err_plus, err_minus, cycles):
    """Error reduction of a loop started in lock from +phi and from -phi (RV-4), over `cycles` REF cycles.

    err_plus, err_minus: the phase errors (s, FB lagging positive) of the two runs at successive REF cycles, the
    first at the start. The loop's part of each is the half difference d_k/2, d_k = err_plus[k] - err_minus[k];
    a common drift (a residual frequency error) is the half sum, and cancels in d. Returns a dict:
      diff, drift (arrays over the cycles), reduction_pct = 100 (1 - d_last/d_first),
      sign_plus, sign_minus: True when that run's own phase error moved towards zero from its start (the plus run
      down, the minus run up): a correction of the right sign.
    Raises ValueError when a run has fewer than `cycles` points (at least 2), or when the runs do not start on
    opposite sides (err_plus[0] > 0 > err_minus[0]).
    """
    if not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"cycles must be an integer >= 2, got {cycles!r}")
    p = np.asarray(err_plus, dtype=float)
    m = np.asarray(err_minus, dtype=float)
    for name, a in (("plus", p), ("minus", m)):
        if a.ndim != 1 or a.size < cycles:
            raise ValueError(f"{name} run: {a.size} phase errors, {cycles} needed")
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name} run holds a non-finite value")
    p, m = p[:cycles], m[:cycles]
    if not p[0] > 0 > m[0]:
        raise ValueError(f"the runs start at {p[0]:.3g} s and {m[0]:.3g} s: not the plus and minus starts")
    diff = p - m
    drift = 0.5 * (p + m)
    return {"diff": diff, "drift": drift, "reduction_pct": float(100 * (1 - diff[-1] / diff[0])),
            "sign_plus": bool(p[-1] < p[0]), "sign_minus": bool(m[-1] > m[0])}


# ---------------------------------------------------------------------------------------------------------------
# power and count

def power(t, i_supply, vdd, t0, t1):
    """Mean power (W) that a supply source of voltage vdd delivers over [t0, t1].

    i_supply is ngspice's i(Vsupply): the current into the source's + terminal, so it is negative while the
    source supplies the circuit. The result is vdd * |mean current| with the mean taken by the trapezoid rule
    over the window (ends interpolated); it equals the time average of vdd*|i| whenever the current does not
    reverse, and counts charge handed back to the supply as returned, not consumed, when it does. A positive
    mean current (a source absorbing power: the wrong source, or a probe turned round) raises ValueError.
    """
    t, i = _waveform(t, i_supply)
    if not (vdd > 0 and math.isfinite(vdd)):
        raise ValueError(f"vdd must be positive, got {vdd}")
    _window(t0, t1)
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] is not inside the record [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    i_mean = float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (t1 - t0))
    if not i_mean < 0:
        raise ValueError(f"mean supply current {i_mean} A is not negative: in ngspice a source that supplies "
                         "power shows a negative current; check the source probed")
    return vdd * -i_mean


def count_error(t_ring_edges, t_fb_edges, n, t0, t1):
    """Ring rising edges per FB period minus n, over the FB periods that lie wholly in [t0, t1].

    A period runs from one FB rising edge (included) to the next (excluded). Returns the worst error, the one
    of largest magnitude (the first of them on a tie), as an int; 0 means every period held exactly n edges.
    """
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"n must be a positive integer, got {n!r}")
    ring = _edges(t_ring_edges, "ring edges", 1)
    fb = _edges(t_fb_edges, "FB edges", 2)
    _window(t0, t1)
    fb = fb[(fb >= t0) & (fb <= t1)]
    if fb.size < 2:
        raise ValueError(f"{fb.size} FB edges in [{t0}, {t1}], at least 2 (one whole period) needed")
    if ring[0] > fb[0]:
        raise ValueError("the ring record starts after the window's first FB edge")
    counts = np.diff(np.searchsorted(ring, fb, side="left"))
    errors = counts - n
    return int(errors[np.argmax(np.abs(errors))])
