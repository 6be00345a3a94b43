"""Tests of bench/pllmeas.py on synthetic signals with known answers, and on small wrdata files in tests/cases/."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllmeas  # noqa: E402

CASES = ROOT / "tests" / "cases"
T_REF = 20e-9                                          # 50 MHz reference


# ---------------------------------------------------------------------------------------------------------------
# reader

def test_read_wrdata_pairs_and_sign():
    t, (va, vb, iv) = pllmeas.read_wrdata(CASES / "wrdata_ok.txt", 3)
    assert t.tolist() == [0.0, 1.2e-12, 2.4e-12, 4.8e-12]
    assert va[3] == pytest.approx(4.8e-3, rel=1e-12)
    assert vb[1] == pytest.approx(1.43827407e-06, rel=1e-12)
    assert iv[2] == pytest.approx(-2.39568690e-06, rel=1e-12)      # a source that supplies shows i < 0


def test_read_wrdata_header_and_single_scale():
    t, vecs = pllmeas.read_wrdata(CASES / "wrdata_named.txt", 2)
    assert len(vecs) == 2 and t.size == 3 and vecs[0][2] == pytest.approx(2.4e-3)
    t, vecs = pllmeas.read_wrdata(CASES / "wrdata_single.txt", 2, single_scale=True)
    assert len(vecs) == 2 and vecs[1][1] == pytest.approx(1.43827407e-06)


@pytest.mark.parametrize("name, nvec, match", [
    ("wrdata_ragged.txt", 2, "ragged"),
    ("wrdata_garbled.txt", 2, "non-numeric"),
    ("wrdata_scale.txt", 2, "scale column"),
    ("wrdata_gap.txt", 2, "blank line"),
    ("wrdata_empty.txt", 1, "no data"),
    ("wrdata_ok.txt", 4, "columns"),                   # 6 columns hold 3 vectors, not 4
    ("wrdata_single.txt", 2, "columns"),               # 3 columns read as pairs hold 1 vector, not 2
    ("wrdata_single.txt", 1, "even count"),            # 3 columns are no whole scale, value pairs
])
def test_read_wrdata_refuses(name, nvec, match):
    with pytest.raises(ValueError, match=match):
        pllmeas.read_wrdata(CASES / name, nvec)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        pllmeas.read_wrdata(CASES / "no_such_file.txt", 1)


# ---------------------------------------------------------------------------------------------------------------
# edges and frequency: a 50 MHz square wave, 100 ps rise and 200 ps fall (0 to 1.2 V), sampled at its corners

def square_wave(cycles=10, t_rise=100e-12, t_fall=200e-12, start=1e-9, high=10e-9):
    t, v = [0.0], [0.0]
    for k in range(cycles):
        t0 = start + k * T_REF
        for tt, vv in ((t0, 0.0), (t0 + t_rise, 1.2), (t0 + t_rise + 3e-9, 1.2), (t0 + high, 1.2),
                       (t0 + high + t_fall, 0.0), (t0 + high + t_fall + 4e-9, 0.0)):
            t.append(tt)
            v.append(vv)
    return np.array(t), np.array(v)


def test_crossings_rise_and_fall():
    t, v = square_wave()
    k = np.arange(10)
    rise = pllmeas.crossings(t, v, 0.6, "rise")
    fall = pllmeas.crossings(t, v, 0.6, "fall")
    np.testing.assert_allclose(rise, 1e-9 + 50e-12 + k * T_REF, rtol=0, atol=1e-16)
    np.testing.assert_allclose(fall, 11e-9 + 100e-12 + k * T_REF, rtol=0, atol=1e-16)
    # at 25 % the rising edge is crossed early in its ramp and the falling one late in its ramp
    np.testing.assert_allclose(pllmeas.crossings(t, v, 0.3, "rise"), 1e-9 + 25e-12 + k * T_REF, atol=1e-16)
    np.testing.assert_allclose(pllmeas.crossings(t, v, 0.3, "fall"), 11e-9 + 150e-12 + k * T_REF, atol=1e-16)


def test_crossings_none_is_empty_and_bad_edge_raises():
    t, v = square_wave()
    assert pllmeas.crossings(t, v, 2.0, "rise").size == 0
    with pytest.raises(ValueError, match="edge"):
        pllmeas.crossings(t, v, 0.6, "rising")


def test_periods_and_frequency():
    t, v = square_wave()
    rise = pllmeas.crossings(t, v, 0.6, "rise")
    np.testing.assert_allclose(pllmeas.periods(rise), T_REF, rtol=1e-9)
    assert pllmeas.frequency(rise, 0.0, 1e-6) == pytest.approx(50e6, rel=1e-9)
    # a window holding 4 edges: 3 periods
    assert pllmeas.frequency(rise, 20e-9, 85e-9) == pytest.approx(50e6, rel=1e-9)
    with pytest.raises(ValueError):
        pllmeas.frequency(rise, 20e-9, 30e-9)          # one edge in the window
    with pytest.raises(ValueError):
        pllmeas.frequency(rise, 30e-9, 20e-9)          # inverted window


# ---------------------------------------------------------------------------------------------------------------
# phase error

REF = np.arange(150) * T_REF + 5e-9                    # 150 REF edges, 5 ns to 2.985 us


def test_phase_error_sign():
    t_fb, err = pllmeas.phase_error(REF, REF + 37e-12)         # FB lags REF by 37 ps
    np.testing.assert_allclose(err, 37e-12, rtol=0, atol=1e-18)
    assert t_fb.size == REF.size
    _, err = pllmeas.phase_error(REF, REF - 37e-12)            # FB leads
    np.testing.assert_allclose(err, -37e-12, rtol=0, atol=1e-18)


def test_phase_error_pairs_nearest_and_drops_unpaired():
    _, err = pllmeas.phase_error(REF, REF[:10] + 12e-9)        # 12 ns late is nearer the next REF edge
    np.testing.assert_allclose(err, -8e-9, rtol=0, atol=1e-18)
    fb = np.concatenate((REF[:5] + 37e-12, [REF[-1] + 15e-9]))  # the last one lies beyond the REF record
    t_fb, err = pllmeas.phase_error(REF, fb)
    assert t_fb.size == 5 and np.allclose(err, 37e-12, atol=1e-18)


def test_static_phase_error_last_stretch():
    fb = REF.copy()
    fb[:130] += 500e-12
    fb[130:] += 37e-12
    assert pllmeas.static_phase_error(REF, fb, 20) == pytest.approx(37e-12, rel=1e-6)
    assert pllmeas.static_phase_error(REF, fb, 30) == pytest.approx((10 * 500e-12 + 20 * 37e-12) / 30, rel=1e-6)
    with pytest.raises(ValueError):
        pllmeas.static_phase_error(REF, fb[:10], 20)


# settled static phase error (RV-2): the last 25 FB edges (0.5 us), slope <= 2 ps/us, VCTRL drift <= 2 mV/us

def vctrl_record(rate, v0=0.55, ripple=3e-3):
    """VCTRL over the REF record: a ramp of `rate` V/s plus a pump-like ripple once a REF cycle, sampled unevenly."""
    t = np.sort(np.concatenate((np.linspace(0, 3.2e-6, 4001), REF + 0.2e-9, REF + 0.4e-9)))
    phase = (t - 5e-9) % T_REF
    return t, v0 + rate * t + ripple * np.exp(-phase / 1e-9)


@pytest.mark.parametrize("spe", [37e-12, -37e-12])
def test_settled_phase_error_settled_ramp_keeps_its_sign(spe):
    # 1 ps/us of phase creep and 1 mV/us of VCTRL drift: settled; spe is the signed mean of the last 25 edges
    fb = REF + spe + 1e-6 * (REF - REF[-1])                       # 1e-6 s/s = 1 ps/us, ending at spe
    t, v = vctrl_record(1e3)
    r = pllmeas.settled_phase_error(REF, fb, t, v)
    assert r["settled"] and r["n"] == 25
    assert r["slope"] == pytest.approx(1e-6, rel=1e-3)
    assert r["drift"] == pytest.approx(1e3, rel=0.01)              # the ripple drops out
    assert r["span"] == pytest.approx(24 * T_REF, rel=1e-9)
    assert r["spe"] == pytest.approx(spe - 12 * T_REF * 1e-6, rel=1e-6)   # the mean lies mid-record
    assert np.sign(r["spe"]) == np.sign(spe)


@pytest.mark.parametrize("creep, rate", [(3e-6, 0.0), (-3e-6, 0.0), (0.0, 3e3), (0.0, -3e3)])
def test_settled_phase_error_unsettled_says_so(creep, rate):
    # a phase still creeping 3 ps/us, or VCTRL still drifting 3 mV/us (either sign): no spe
    fb = REF + 37e-12 + creep * (REF - REF[-1])
    t, v = vctrl_record(rate)
    r = pllmeas.settled_phase_error(REF, fb, t, v)
    assert r["settled"] is False and r["spe"] is None
    if creep:
        assert r["slope"] == pytest.approx(creep, rel=1e-3)
    else:
        assert r["drift"] == pytest.approx(rate, rel=0.05)


def test_settled_phase_error_bounds_are_the_stated_ones():
    # 1.9 ps/us passes and 2.1 ps/us fails at the default bound; a tighter bound fails 1.9
    t, v = vctrl_record(0.0)
    ok = pllmeas.settled_phase_error(REF, REF + 1.9e-6 * (REF - REF[-1]), t, v)
    bad = pllmeas.settled_phase_error(REF, REF + 2.1e-6 * (REF - REF[-1]), t, v)
    assert ok["settled"] and not bad["settled"]
    assert not pllmeas.settled_phase_error(REF, REF + 1.9e-6 * (REF - REF[-1]), t, v, max_slope=1e-6)["settled"]


def test_settled_phase_error_refuses():
    t, v = vctrl_record(0.0)
    with pytest.raises(ValueError, match="needed"):
        pllmeas.settled_phase_error(REF[:30], REF[:20] + 37e-12, t, v)       # 20 edges for 25
    with pytest.raises(ValueError, match="cover"):
        pllmeas.settled_phase_error(REF, REF + 37e-12, t[t < 2e-6], v[t < 2e-6])
    with pytest.raises(ValueError):
        pllmeas.settled_phase_error(REF, REF + 37e-12, t, v[:-1])
    with pytest.raises(ValueError):
        pllmeas.settled_phase_error(REF, REF + 37e-12, t, v, n_last=2)


# ---------------------------------------------------------------------------------------------------------------
# locked bench, two runs (RV-4): drift cancels in the difference

def two_runs(reduction=0.4, drift_per_cycle=4e-12, cycles=10):
    k = np.arange(cycles)
    loop = 0.5e-9 * (1 - reduction) ** (k / (cycles - 1))          # the loop's part, down by `reduction`
    drift = drift_per_cycle * k
    return loop + drift, -loop + drift


def test_two_run_reduction_cancels_drift_in_both_signs():
    for d in (4e-12, -4e-12):
        plus, minus = two_runs(0.4, d)
        r = pllmeas.two_run_reduction(plus, minus, 10)
        assert r["reduction_pct"] == pytest.approx(40.0, rel=1e-9)
        np.testing.assert_allclose(r["drift"], d * np.arange(10), atol=1e-18)
        assert r["sign_plus"] and r["sign_minus"]
    # one run alone would read 40% +- the drift: 500 ps to 300 + 36 ps is 32.8%, not 40%
    plus, _ = two_runs(0.4, 4e-12)
    assert 100 * (1 - plus[-1] / plus[0]) == pytest.approx(32.8, abs=0.01)


def test_two_run_reduction_wrong_sign_and_growth():
    plus, minus = two_runs(-0.3, 0.0)                               # the error grows: wrong sign
    r = pllmeas.two_run_reduction(plus, minus, 10)
    assert r["reduction_pct"] == pytest.approx(-30.0, rel=1e-9)
    assert not r["sign_plus"] and not r["sign_minus"]
    plus, minus = two_runs(0.05, 40e-12)                            # a drift larger than the correction
    r = pllmeas.two_run_reduction(plus, minus, 10)
    assert r["sign_plus"] is False and r["sign_minus"] is True
    assert r["reduction_pct"] == pytest.approx(5.0, rel=1e-9)


def test_two_run_reduction_refuses():
    plus, minus = two_runs()
    with pytest.raises(ValueError, match="needed"):
        pllmeas.two_run_reduction(plus[:9], minus, 10)
    with pytest.raises(ValueError, match="plus and minus"):
        pllmeas.two_run_reduction(minus, plus, 10)                  # swapped runs
    with pytest.raises(ValueError, match="non-finite"):
        pllmeas.two_run_reduction(np.append(plus[:9], np.nan), minus, 10)


# ---------------------------------------------------------------------------------------------------------------
# lock: FB settles at edge 60 (1.205000037 us)

def settling_fb(k_lock=60):
    k = np.arange(REF.size)
    return REF + 37e-12 + np.where(k < k_lock, 0.2e-9 * (k_lock - k), 0.0)   # 1% fast and far off before


def test_lock_time_known():
    fb = settling_fb()
    assert pllmeas.lock_time(fb, REF, 12, 50e6) == pytest.approx(REF[60] + 37e-12, abs=1e-15)
    assert pllmeas.held_time(fb, REF, 12, 50e6, 3.0e-6) == pytest.approx(3.0e-6 - REF[60] - 37e-12, abs=1e-15)


def test_lock_time_takes_the_later_of_a_phase_and_a_period_fault():
    fb = settling_fb()
    fb[100] += 150e-12                                 # phase 187 ps at edge 100: periods 99-100, 100-101 bad
    fb2 = fb.copy()
    fb2[80] += 150e-12
    assert pllmeas.lock_time(fb, REF, 12, 50e6) == pytest.approx(fb[101], abs=1e-15)
    assert pllmeas.lock_time(fb2, REF, 12, 50e6) == pytest.approx(fb[101], abs=1e-15)
    # a period fault alone (phase within 100 ps): edges 90.. shifted by 60 ps, so period 89-90 is 60 ps long
    fb3 = settling_fb()
    fb3[90:] += 60e-12
    fb4 = fb3.copy()
    fb4[120] += 80e-12                                 # phase 177 ps at edge 120, later than the period fault
    assert pllmeas.lock_time(fb3, REF, 12, 50e6) == pytest.approx(fb3[90], abs=1e-15)
    assert pllmeas.lock_time(fb4, REF, 12, 50e6) == pytest.approx(fb4[121], abs=1e-15)


def test_lock_time_tolerances():
    k = np.arange(REF.size)
    # periods alternate T + 19 ps and T - 19 ps (within 0.1 % = 20 ps), phase 37 or 56 ps: locked from the start
    assert pllmeas.lock_time(REF + 37e-12 + 19e-12 * (k % 2), REF, 12, 50e6) == pytest.approx(REF[0] + 37e-12)
    # 21 ps: never
    assert pllmeas.lock_time(REF + 37e-12 + 21e-12 * (k % 2), REF, 12, 50e6) is None
    # a steady phase of 99 ps locks, 101 ps never does
    assert pllmeas.lock_time(REF + 99e-12, REF, 12, 50e6) == pytest.approx(REF[0] + 99e-12)
    assert pllmeas.lock_time(REF + 101e-12, REF, 12, 50e6) is None
    assert pllmeas.held_time(REF + 101e-12, REF, 12, 50e6, 3e-6) is None


def test_lock_time_never_and_stopped_fb():
    fb_fast = REF[0] + np.arange(150) * T_REF * 0.99
    assert pllmeas.lock_time(fb_fast, REF, 12, 50e6) is None
    fb = settling_fb()
    assert pllmeas.lock_time(fb[:100], REF, 12, 50e6) is None      # FB stops at 2 us, REF runs to 3 us
    # the last REF edge's FB edge may lie past the end of the record
    assert pllmeas.lock_time(fb[:-1], REF, 12, 50e6) == pytest.approx(REF[60] + 37e-12, abs=1e-15)


def test_lock_and_held_refuse_bad_input():
    with pytest.raises(ValueError):
        pllmeas.lock_time([], REF, 12, 50e6)
    with pytest.raises(ValueError):
        pllmeas.lock_time(settling_fb(), [], 12, 50e6)
    with pytest.raises(ValueError):
        pllmeas.lock_time(settling_fb(), REF, 0, 50e6)
    with pytest.raises(ValueError):
        pllmeas.lock_time(settling_fb()[::-1], REF, 12, 50e6)    # not increasing
    with pytest.raises(ValueError):
        pllmeas.held_time(settling_fb(), REF, 12, 50e6, 1e-6)    # t_end before the last edge


# ---------------------------------------------------------------------------------------------------------------
# power

def test_power_known_average():
    # -1 mA steady plus -2 mA pulses of 5 ns (0.1 ns edges) every 20 ns: mean -1.5 mA, 1.8 mW at 1.2 V
    t, i = [0.0], [-1e-3]
    for k in range(5):
        t0 = k * T_REF + 2e-9
        t += [t0, t0 + 0.1e-9, t0 + 5.0e-9, t0 + 5.1e-9]
        i += [-1e-3, -3e-3, -3e-3, -1e-3]
    t.append(5 * T_REF)
    i.append(-1e-3)
    assert pllmeas.power(t, i, 1.2, 0.0, 100e-9) == pytest.approx(1.8e-3, rel=1e-9)
    # a window between samples: interpolated ends (inside the steady -1 mA stretch of cycle 1)
    assert pllmeas.power(t, i, 1.2, 27.3e-9, 39.1e-9) == pytest.approx(1.2e-3, rel=1e-9)


def test_power_counts_returned_charge_as_returned():
    t = [0.0, 10e-9, 10e-9, 20e-9]
    i = [-1e-3, -1e-3, 0.5e-3, 0.5e-3]                 # half the time supplying 1 mA, half taking back 0.5 mA
    assert pllmeas.power(t, i, 1.2, 0.0, 20e-9) == pytest.approx(1.2 * 0.25e-3, rel=1e-9)


def test_power_refuses():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="not negative"):
        pllmeas.power(t, np.full(11, 1e-3), 1.2, 0, 10e-9)        # a source absorbing power
    with pytest.raises(ValueError):
        pllmeas.power(t, np.full(11, -1e-3), 1.2, 0, 20e-9)       # window past the record
    with pytest.raises(ValueError):
        pllmeas.power([], [], 1.2, 0, 1e-9)
    with pytest.raises(ValueError):
        pllmeas.power(t, np.full(10, -1e-3), 1.2, 0, 10e-9)       # lengths differ


# ---------------------------------------------------------------------------------------------------------------
# count

def ring_and_fb(n=12, periods=10, delay=30e-12):
    t_ring = np.arange(n * periods + 1) * (T_REF / n) + 1e-9
    return t_ring, t_ring[::n] + delay                 # FB rises a divider delay after every n-th ring edge,
                                                       # the last one after the ring record's last edge


def test_count_error_exact_and_scaled():
    ring, fb = ring_and_fb()
    assert pllmeas.count_error(ring, fb, 12, 0, 1e-6) == 0
    assert pllmeas.count_error(ring, fb, 6, 0, 1e-6) == 6      # twice the edges a factor of 2 would hide


def test_count_error_worst_in_both_orders():
    ring, fb = ring_and_fb()
    missing_early = np.delete(ring, 20)                # period 1 holds 11 edges
    extra_late = np.sort(np.concatenate((ring, ring[100:102] + 0.3e-9)))     # period 8 holds 14
    both = np.sort(np.concatenate((np.delete(ring, 20), ring[100:102] + 0.3e-9)))
    assert pllmeas.count_error(missing_early, fb, 12, 0, 1e-6) == -1
    assert pllmeas.count_error(extra_late, fb, 12, 0, 1e-6) == 2
    assert pllmeas.count_error(both, fb, 12, 0, 1e-6) == 2
    both_rev = np.sort(np.concatenate((np.delete(ring, 100), ring[20:22] + 0.3e-9)))  # +2 early, -1 late
    assert pllmeas.count_error(both_rev, fb, 12, 0, 1e-6) == 2
    tie = np.sort(np.concatenate((np.delete(ring, 20), ring[100:101] + 0.3e-9)))     # -1 first, +1 later
    assert pllmeas.count_error(tie, fb, 12, 0, 1e-6) == -1
    tie_rev = np.sort(np.concatenate((np.delete(ring, 100), ring[20:21] + 0.3e-9)))  # +1 first, -1 later
    assert pllmeas.count_error(tie_rev, fb, 12, 0, 1e-6) == 1


def test_count_error_window_and_refusals():
    ring, fb = ring_and_fb()
    bad = np.delete(ring, 20)                          # period 1 is short, between fb[1] and fb[2]
    assert pllmeas.count_error(bad, fb, 12, fb[2], 1e-6) == 0
    with pytest.raises(ValueError):
        pllmeas.count_error(ring, fb, 12, fb[3] + 1e-12, fb[4] - 1e-12)   # no whole FB period
    with pytest.raises(ValueError):
        pllmeas.count_error([], fb, 12, 0, 1e-6)
    assert pllmeas.count_error(ring[:50], fb, 12, 0, 1e-6) == -12          # the ring stops in period 4
    with pytest.raises(ValueError):
        pllmeas.count_error(ring[13:], fb, 12, 0, 1e-6)                    # ring record starts too late


# ---------------------------------------------------------------------------------------------------------------
# empty and garbled arrays

@pytest.mark.parametrize("call", [
    lambda: pllmeas.crossings([], [], 0.6, "rise"),
    lambda: pllmeas.crossings([0.0, 1.0], [0.0], 0.6, "rise"),
    lambda: pllmeas.crossings([0.0, 1.0, np.nan], [0.0, 1.0, 0.0], 0.6, "rise"),
    lambda: pllmeas.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.6, "rise"),
    lambda: pllmeas.periods([]),
    lambda: pllmeas.periods([1e-9]),
    lambda: pllmeas.frequency([], 0, 1e-6),
    lambda: pllmeas.phase_error([], REF),
    lambda: pllmeas.phase_error(REF, []),
    lambda: pllmeas.static_phase_error([], []),
    lambda: pllmeas.held_time([], [], 12, 50e6, 1e-6),
])
def test_empty_or_garbled_arrays_raise(call):
    with pytest.raises(ValueError):
        call()
