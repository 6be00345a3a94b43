"""Short tests of bench/settle.py: a known settling ramp that the window must reject, a settled record that it
must accept, the edges read at the right times, and garbled records refused."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import settle  # noqa: E402


def ramp_rises(f_end, excess0, ratio_per_period, n):
    """Rising edges of a ring whose frequency starts excess0 (fraction) high and settles to f_end by the factor
    ratio_per_period each period."""
    t, out = 0.0, []
    for k in range(n):
        out.append(t)
        t += 1.0 / (f_end * (1 + excess0 * ratio_per_period ** k))
    return np.array(out)


def test_a_settling_ramp_is_rejected():
    # 1 GHz, 16% high at the start, settling by 0.85 a period (the extracted ring's tail): after 18 periods the
    # last two windows still differ by about 0.1%
    r = ramp_rises(1e9, 0.16, 0.85, 19)
    with pytest.raises(settle.NotSettled):
        settle.settled(r)


def test_a_settled_record_is_accepted_and_read_right():
    r = ramp_rises(1e9, 0.16, 0.85, 61)
    f, pct = settle.settled(r)
    assert f == pytest.approx(1e9, rel=2e-4)
    assert abs(pct) < settle.BOUND_PCT and pct < 0          # the frequency falls as it settles


def test_a_constant_ring_reads_its_frequency_exactly():
    r = np.arange(21) * 2.5e-9                               # 400 MHz
    f, pct = settle.settled(r)
    assert f == pytest.approx(400e6, rel=1e-12) and pct == pytest.approx(0, abs=1e-9)
    # a factor of 2 in the window would read 200 or 800 MHz
    f5, _ = settle.settled(r, width=5)
    assert f5 == pytest.approx(400e6, rel=1e-12)


def test_a_rising_frequency_gives_a_positive_settle_figure():
    # a ring that speeds up (its rail still charging): the sign of settle_pct says which way
    r = ramp_rises(1e9, -0.001, 0.999, 11)
    with pytest.raises(settle.NotSettled, match=r"\+"):
        settle.settled(r, bound_pct=1e-4)
    _, pct = settle.settled(r, bound_pct=1.0)
    assert pct > 0


def test_the_bound_is_what_is_asked():
    r = ramp_rises(1e9, 0.16, 0.85, 25)
    _, pct = settle.settled(r, bound_pct=10)
    with pytest.raises(settle.NotSettled):
        settle.settled(r, bound_pct=abs(pct) * 0.99)
    assert settle.settled(r, bound_pct=abs(pct) * 1.01)[1] == pct


@pytest.mark.parametrize("rises", [[], [1e-9] * 11, list(np.arange(10) * 1e-9),      # too few, repeated, short
                                   [*np.arange(10) * 1e-9, float("nan")],
                                   list(np.arange(11)[::-1] * 1e-9)])                 # descending
def test_a_garbled_record_fails(rises):
    with pytest.raises(ValueError):
        settle.settled(rises)


def test_rises_are_read_on_the_rising_edge_only():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.6 + 0.5 * np.sin(2 * math.pi * 1e9 * t - 0.3)      # rises through 0.6 at 0.3/(2 pi) + k ns
    r = settle.rises(t, v, 0.6)
    want = (0.3 / (2 * math.pi) + np.arange(10)) * 1e-9
    assert r.size == 10 and np.allclose(r, want, atol=2e-13)
    r_fall = settle.rises(t, 1.2 - v, 0.6)                    # the inverse signal rises half a period later
    assert r_fall.size == 10 and np.allclose(r_fall, want + 0.5e-9, atol=2e-13)


@pytest.mark.parametrize("t,v", [([0, 1], [0]), ([0, 0, 1], [0, 1, 0]), ([0, 1, float("inf")], [0, 1, 0])])
def test_rises_refuse_a_garbled_wave(t, v):
    with pytest.raises(ValueError):
        settle.rises(t, v, 0.5)
