"""The settled window of a ring's frequency read from a transient (RV-15).

A ring started from its operating point (its rail held still, then released) runs fast for a few dozen periods:
its rail VR starts high and the source's Cgd kicks VBP, which recovers over several nanoseconds (extracted ring,
tt, band 0 at 0.80 V: 5-period windows ending at rises 16, 21, 26 and 31 read 0.23, 0.09, 0.04 and 0.02% above
rises 81..86). A frequency is therefore read from the last WIDTH periods of a run, and taken only where the
window before it (the WIDTH periods just ahead) gives the same frequency within BOUND_PCT: settle_pct =
100 (f_last / f_before - 1) is printed beside the figure. Settling of that kind shrinks by a roughly fixed ratio a
window (0.4-0.5 here), so the figure's own error is about settle_pct or less.

Python 3.11 and numpy only; tested in tests/test_settle.py.
"""
import math

import numpy as np

WIDTH = 5            # periods a window
BOUND_PCT = 0.05     # |f_last / f_before - 1| allowed, in %


class NotSettled(ValueError):
    """The record's last two windows differ by more than the bound: run longer."""


def rises(t, v, level):
    """Times at which v rises through `level`, by linear interpolation between samples. t must ascend."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D, of one length, with at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must ascend")
    below = v[:-1] < level
    k = np.nonzero(below & (v[1:] >= level))[0]
    frac = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def settled(rise_times, width=WIDTH, bound_pct=BOUND_PCT):
    """(f, settle_pct) from the last 2 width + 1 rising edges of a record: f over the last `width` periods (Hz),
    settle_pct = 100 (f / f_before - 1) against the `width` periods before them. Raises NotSettled where
    |settle_pct| > bound_pct, ValueError on a record too short, not ascending or not finite."""
    r = np.asarray(rise_times, dtype=float)
    if not (isinstance(width, int) and width >= 1 and bound_pct > 0):
        raise ValueError(f"width {width!r} must be a whole number >= 1 and bound_pct {bound_pct!r} positive")
    if r.ndim != 1 or r.size < 2 * width + 1:
        raise ValueError(f"{r.size} rising edges: at least {2 * width + 1} needed for two windows of {width}")
    if not np.all(np.isfinite(r)) or np.any(np.diff(r) <= 0):
        raise ValueError("rising edges must be finite and ascend")
    t0, t1, t2 = r[-1 - 2 * width], r[-1 - width], r[-1]
    f_before = width / (t1 - t0)
    f = width / (t2 - t1)
    pct = 100.0 * (f / f_before - 1.0)
    if not math.isfinite(pct):
        raise ValueError("the windows' frequencies are not finite")
    if abs(pct) > bound_pct:
        raise NotSettled(f"not settled: the last {width} periods {f / 1e6:.3f} MHz against {f_before / 1e6:.3f} "
                         f"MHz before them ({pct:+.3f}%, bound {bound_pct}%)")
    return float(f), float(pct)
