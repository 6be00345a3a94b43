"""Short tests of bench/refloss.py's measurements (no ngspice needed): synthetic records with known edges, and
core_deck's REF stop (bench/pllbench.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllbench as pb  # noqa: E402
import refloss as rl  # noqa: E402

VDD = 1.2
HALF = VDD / 2


def square(t, t_edges_up, t_edges_down):
    """A 0/VDD line with 10 ps ramps, rising at t_edges_up and falling at t_edges_down (sorted, alternating)."""
    v = np.zeros_like(t)
    for a in t_edges_up:
        v += VDD * np.clip((t - a) / 10e-12 + 0.5, 0, 1)
    for a in t_edges_down:
        v -= VDD * np.clip((t - a) / 10e-12 + 0.5, 0, 1)
    return v


T = np.arange(0, 200e-9, 5e-12)


def ref_record(cycles, level, t0=20e-9, period=20e-9):
    """REF: `cycles` clock cycles from t0 (rising at t0 + k period, falling half a period later), then stuck low, or
    high after one more rising edge."""
    up = [t0 + k * period for k in range(cycles + level)]
    down = [t0 + (k + 0.5) * period for k in range(cycles)]
    return square(T, up, down), up, down


@pytest.mark.parametrize("level", [0, 1])
def test_ref_stop_finds_the_third_cycles_falling_edge(level):
    ref, up, down = ref_record(3, level)
    t_stop, t_last = rl.ref_stop(T, ref, HALF, 10e-9, 3, level)
    assert t_stop == pytest.approx(down[-1], abs=1e-12)          # 70 ns, not the rising edge at 60 or 80 ns
    assert t_stop == pytest.approx(70e-9, abs=1e-12)
    assert t_last == pytest.approx(80e-9 if level else 70e-9, abs=1e-12)


def test_ref_stop_refuses_a_ref_that_does_not_stop_as_planned():
    ref, _, _ = ref_record(4, 0)                       # a fourth cycle: not stopped after the third
    with pytest.raises(ValueError):
        rl.ref_stop(T, ref, HALF, 10e-9, 3, 0)
    ref, _, _ = ref_record(3, 1)                       # stuck high where low was planned
    with pytest.raises(ValueError):
        rl.ref_stop(T, ref, HALF, 10e-9, 3, 0)
    ref, _, _ = ref_record(3, 0)
    with pytest.raises(ValueError):                    # inverted: its first edge a falling one
        rl.ref_stop(T, VDD - ref, HALF, 10e-9, 3, 1)
    with pytest.raises(ValueError):                    # a flat line
        rl.ref_stop(T, np.zeros_like(T), HALF, 10e-9, 3, 0)
    with pytest.raises(ValueError):                    # garbled: NaN in the record
        bad = ref.copy()
        bad[100] = np.nan
        rl.ref_stop(T, bad, HALF, 10e-9, 3, 0)


def test_fb_phase_and_flag_periods_count_fb_periods():
    fb = 5e-9 + 20e-9 * np.arange(12)                  # FB rising every 20 ns from 5 ns
    assert rl.fb_phase(fb, 5e-9) == pytest.approx(0)
    assert rl.fb_phase(fb, 40e-9) == pytest.approx(1.75)
    # stop at 15 ns (half a period after an FB edge), flag at 185.2 ns (0.01 period after the tenth edge): 8.51
    assert rl.flag_fb_periods(fb, 15e-9, 185.2e-9) == pytest.approx(8.51, abs=1e-9)
    # FB at half the rate: the same times are half as many periods (a factor of 2 shows)
    assert rl.flag_fb_periods(5e-9 + 40e-9 * np.arange(10), 15e-9, 185.2e-9) == pytest.approx(4.255, abs=1e-9)
    # a stretched period counts as one: edges at 0, 20, 60 ns; 10 -> 40 ns is 0.5 + 0.5 periods
    assert rl.flag_fb_periods([0, 20e-9, 60e-9], 10e-9, 40e-9) == pytest.approx(1.0)
    with pytest.raises(ValueError):                    # the flag before the stop (swapped arguments)
        rl.flag_fb_periods(fb, 185.2e-9, 15e-9)
    with pytest.raises(ValueError):                    # past the record's FB edges
        rl.fb_phase(fb, 300e-9)
    with pytest.raises(ValueError):
        rl.fb_phase([5e-9], 5e-9)
    with pytest.raises(ValueError):
        rl.fb_phase(fb[::-1], 40e-9)


def test_line_rise_finds_the_one_rise_after_the_stop():
    hold = square(T, [120e-9], [])
    assert rl.line_rise(T, hold, HALF, 70e-9) == pytest.approx(120e-9, abs=1e-12)
    assert rl.line_rise(T, np.zeros_like(T), HALF, 70e-9) is None          # never rises: no flag
    with pytest.raises(ValueError):                    # a glitch: up and down again
        rl.line_rise(T, square(T, [120e-9], [121e-9]), HALF, 70e-9)
    with pytest.raises(ValueError):                    # already high at the stop
        rl.line_rise(T, square(T, [50e-9], []), HALF, 70e-9)
    with pytest.raises(ValueError):
        rl.line_rise(T, hold, HALF, 300e-9)


def test_vctrl_stats_on_a_known_ramp():
    # 600 mV until 100 ns, then falling 1 mV/ns: over [90, 150] ns min 550, max 600, move 50 mV from the stop
    v = np.where(T < 100e-9, 0.6, 0.6 - 1e6 * (T - 100e-9))
    s = rl.vctrl_stats(T, v, 90e-9, 90e-9, 150e-9)
    assert s["start"] == pytest.approx(0.6, abs=1e-9)
    assert s["min"] == pytest.approx(0.55, abs=1e-9)
    assert s["max"] == pytest.approx(0.6, abs=1e-9)
    assert s["move"] == pytest.approx(0.05, abs=1e-9)
    assert s["final"] == pytest.approx(0.55 + 0.5 * 1.25e-3, abs=1e-7)  # the mean over the last 1.25 ns
    # a rising move shows with its size, not its sign
    s2 = rl.vctrl_stats(T, 1.2 - v, 90e-9, 90e-9, 150e-9)
    assert s2["move"] == pytest.approx(0.05, abs=1e-9) and s2["max"] == pytest.approx(0.65, abs=1e-9)
    with pytest.raises(ValueError):
        rl.vctrl_stats(T, v, 90e-9, 150e-9, 90e-9)     # inverted window
    with pytest.raises(ValueError):
        rl.vctrl_stats(T, v, 90e-9, 90e-9, 300e-9)     # past the record
    with pytest.raises(ValueError):
        rl.vctrl_stats(T, v[:-5], 90e-9, 90e-9, 150e-9)


def test_clkout_per_fb_reads_the_clock_s_own_edges():
    clk = 1.25e-9 * np.arange(80)                      # 800 MHz, to 98.75 ns
    fb = 20e-9 * np.arange(5)                          # 16 CLKOUT periods an FB period
    f = rl.clkout_per_fb(clk, fb)
    assert f.shape == (4,)
    assert f == pytest.approx(800e6, rel=1e-9)
    # CLKOUT at 750 MHz in the third FB period alone
    clk2 = np.concatenate([1.25e-9 * np.arange(32), 40e-9 + np.arange(15) / 750e6,
                           60e-9 + 1.25e-9 * np.arange(32)])
    f2 = rl.clkout_per_fb(clk2, fb)
    assert f2[2] == pytest.approx(750e6, rel=1e-9) and f2[1] == pytest.approx(800e6, rel=1e-9)
    assert rl.worst_dev_pct(f2, 800e6) == pytest.approx(-6.25, abs=1e-6)
    with pytest.raises(ValueError):                    # a clock record that ends before FB's
        rl.clkout_per_fb(clk[clk < 50e-9], fb)
    with pytest.raises(ValueError):                    # a period with one CLKOUT edge
        rl.clkout_per_fb(np.array([0, 10e-9, 25e-9, 45e-9, 65e-9, 85e-9]), fb)
    with pytest.raises(ValueError):
        rl.clkout_per_fb(clk, fb[::-1])


def test_band_margins_sign_and_order():
    assert rl.band_margins(760e6, 810e6, 700e6, 900e6) == pytest.approx((60e6, 90e6))
    lo, hi = rl.band_margins(650e6, 810e6, 700e6, 900e6)
    assert lo == pytest.approx(-50e6) and hi > 0       # below the band's floor: negative
    with pytest.raises(ValueError):
        rl.band_margins(760e6, 810e6, 900e6, 700e6)    # the band's ends swapped
    with pytest.raises(ValueError):
        rl.band_margins(float("nan"), 810e6, 700e6, 900e6)


def test_core_deck_stops_ref_only_when_asked(tmp_path, monkeypatch):
    fake = tmp_path / "pll_ctrl_cosim.so"     # the deck names the cosim model; no build is needed to write it
    fake.write_bytes(b"")
    monkeypatch.setattr(pb, "COSIM", fake)
    e = {"header": "* h", "netlist": "* n", "vdd": VDD, "dir": tmp_path}
    kw = dict(n=16, band=2, trim=4, v_vc=0.67, v_vctrl=0.67, ref_delay=63e-9, t_stop=400e-9, save="x.txt",
              aid=False, direct=True, t_sw=55e-9)
    brefs = lambda deck: [ln for ln in deck.splitlines() if ln.startswith("bref ")]  # noqa: E731
    assert brefs(pb.core_deck(e, **kw)) == ["bref refs 0 v = time < 5.5e-08 ? v(fb) : v(refc)"]
    # low: in the third cycle's low part (falling edge at 113 ns); high: in the fourth cycle's high part
    assert brefs(pb.core_deck(e, ref_stop=(118e-9, 0), **kw)) == \
        ["bref refs 0 v = time < 5.5e-08 ? v(fb) : time < 1.18e-07 ? v(refc) : 0"]
    assert brefs(pb.core_deck(e, ref_stop=(128e-9, 1), **kw)) == \
        ["bref refs 0 v = time < 5.5e-08 ? v(fb) : time < 1.28e-07 ? v(refc) : 1.2"]
    for bad in [(128e-9, 0), (118e-9, 1), (113.5e-9, 0), (50e-9, 0), (118e-9, 2), (118e-9, True), "x"]:
        with pytest.raises(pb.SimError):
            pb.core_deck(e, ref_stop=bad, **kw)


def test_pulse_widths_of_a_limited_and_a_held_dn():
    # one DN pulse of 4.3 ns after the stop (the limit), and the old case: DN held from 75 ns to the flag at 160 ns
    dn = square(T, [75e-9], [79.3e-9])
    assert rl.pulse_widths(T, dn, HALF, 70e-9, 160e-9) == pytest.approx([4.3e-9], abs=2e-12)
    held = square(T, [75e-9], [])
    assert rl.pulse_widths(T, held, HALF, 70e-9, 160e-9) == pytest.approx([85e-9], abs=2e-12)
    # a reset pulse at the stop's own edge and one already high at the window's start count, each with its width
    two = square(T, [69.9e-9, 95e-9], [70.2e-9, 99e-9])
    assert rl.pulse_widths(T, two, HALF, 70e-9, 160e-9) == pytest.approx([0.2e-9, 4e-9], abs=2e-12)
    assert rl.pulse_widths(T, np.zeros_like(T), HALF, 70e-9, 160e-9) == []
    with pytest.raises(ValueError):                    # the window outside the record, or inverted
        rl.pulse_widths(T, dn, HALF, 70e-9, 300e-9)
    with pytest.raises(ValueError):
        rl.pulse_widths(T, dn, HALF, 160e-9, 70e-9)
    with pytest.raises(ValueError):                    # garbled
        bad = dn.copy()
        bad[10] = np.nan
        rl.pulse_widths(T, bad, HALF, 70e-9, 160e-9)
