"""Tests of the random-jitter estimate's arithmetic (bench/rj.py): known answers, and garbled or missing input,
which must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import rj  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 800e6


# ---- the jitter integral ------------------------------------------------------------------------------------------

def test_flat_phase_noise_against_closed_form():
    f = np.logspace(3, 9, 61)
    l_dbc = np.full(f.size, -100.0)
    want = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * F0)
    assert rj.jitter_rms(f, l_dbc, F0) == pytest.approx(want, rel=1e-9)


def test_power_laws_integrate_exactly():
    f = np.logspace(3, 9, 13)                               # coarse: exact only if each stretch is a power law
    a = 1e-4
    assert rj.power_law_integral(f, a / f ** 2, 1e4, 25e6) == pytest.approx(a * (1 / 1e4 - 1 / 25e6), rel=1e-9)
    assert rj.power_law_integral(f, a / f, 1e4, 25e6) == pytest.approx(a * math.log(25e6 / 1e4), rel=1e-9)
    assert rj.power_law_integral(f, a / f ** 3, 1e4, 1e5) == pytest.approx(a / 2 * (1e-8 - 1e-10), rel=1e-9)


def test_jitter_of_white_fm_under_a_first_order_high_pass():
    # S_phi = s_f / (f^2 + f_c^2): sqrt(s_f (atan(f_hi/f_c) - atan(f_lo/f_c)) / f_c) / (2 pi f0); the hand figure's
    # pi / 2 is its limit over all offsets
    s_f, f_c = 1e4, 1.5e6
    f = np.logspace(3, 9, 2001)
    l_dbc = 10 * np.log10(s_f / (f ** 2 + f_c ** 2) / 2)
    band = math.sqrt(s_f * (math.atan(25e6 / f_c) - math.atan(1e4 / f_c)) / f_c) / (2 * math.pi * F0)
    assert rj.jitter_rms(f, l_dbc, F0) == pytest.approx(band, rel=1e-4)
    wide = math.sqrt(s_f * math.pi / (2 * f_c)) / (2 * math.pi * F0)
    assert rj.white_fm_jitter(s_f, f_c, F0) == pytest.approx(wide, rel=1e-12)


@pytest.mark.parametrize("f, s, lo, hi", [
    ([1e3, 1e9], [1.0, 1.0], 1e4, 2e9),                    # band beyond the table
    ([1e3, 1e9], [1.0, 1.0], 1e2, 1e6),
    ([1e9, 1e3], [1.0, 1.0], 1e4, 1e5),                    # descending
    ([1e3, 1e9], [1.0, float("nan")], 1e4, 1e5),
    ([1e3, 1e9], [1.0, 0.0], 1e4, 1e5),                     # a zero density (log of it)
    ([1e3, 1e6, 1e9], [1.0, 1.0], 1e4, 1e5),                # lengths differ
    ([1e3], [1.0], 1e4, 1e5),
])
def test_integral_refuses_bad_tables(f, s, lo, hi):
    with pytest.raises(rj.RjError):
        rj.power_law_integral(f, s, lo, hi)


def test_jitter_refuses_bad_output_frequency():
    with pytest.raises(rj.RjError):
        rj.jitter_rms([1e3, 1e9], [-100, -100], 0.0)


# ---- crossings and the ISF from a phase-shift table ---------------------------------------------------------------

def test_cubic_crossings_of_a_sine():
    t_per = 1.25e-9
    t = np.arange(0, 10 * t_per, t_per / 40) + 3e-12        # 40 samples a cycle, off the crossings
    v = 0.4 + 0.4 * np.sin(2 * math.pi * t / t_per)
    got = rj.crossings_cubic(t, v, 0.4)
    want = np.arange(1, 10) * t_per
    assert got.size == want.size
    assert np.max(np.abs(got - want)) < 1e-4 * t_per / 40     # far inside a step (linear errs by ~1e-3 of one)


def test_cubic_crossings_refuse_garbage():
    with pytest.raises(rj.RjError):
        rj.crossings_cubic([0, 1, 2], [0, 1, 0], 0.5)
    with pytest.raises(rj.RjError):
        rj.crossings_cubic([0, 2, 1, 3], [0, 1, 0, 1], 0.5)


def synthetic_run(gamma, n_kicks, dq, qmax, per=1.25e-9, cycles=8, settle=1.2e-9):
    """Reference crossings every `per`; kicks at phases (j + 1/2)/n; each kick shifts the later crossings by
    -dphi per / 2 pi, approached as 1 - exp(-t/settle) (the rail's settling)."""
    ref = np.arange(400) * per
    kicks, want_x, want_d = [], [], []
    for j in range(n_kicks):
        x = 2 * math.pi * (j + 0.5) / n_kicks
        kicks.append((j + 1) * cycles * per + x / (2 * math.pi) * per)
        want_x.append(x)
        want_d.append(gamma(x) * dq / qmax)
    off = np.zeros(ref.size)
    for tk, d in zip(kicks, want_d):
        later = ref > tk
        off[later] += -d * per / (2 * math.pi) * (1 - np.exp(-(ref[later] - tk) / settle))
    return ref, ref + off, np.array(kicks), np.array(want_x), np.array(want_d), per


def test_isf_read_from_a_synthetic_phase_shift_table():
    def gamma(x):
        return 0.3 + 0.8 * math.cos(x) + 0.2 * math.sin(2 * x)
    dq, qmax = 0.5e-15, 130e-15
    ref, kicked, kicks, want_x, want_d, per = synthetic_run(gamma, 40, dq, qmax, settle=1e-10)
    x, dphi, settle = rj.kick_shifts(ref, kicked, kicks, per)
    assert np.allclose(x, want_x, atol=1e-9)
    assert np.allclose(dphi, want_d, rtol=1e-6)
    assert np.max(settle) < 1e-9 * per
    _, g_rms, g_dc = rj.isf_figures(x, dphi, dq, qmax)
    assert g_dc == pytest.approx(0.3, abs=2e-3)              # linear interpolation of 40 points
    assert g_rms == pytest.approx(math.sqrt(0.3 ** 2 + 0.8 ** 2 / 2 + 0.2 ** 2 / 2), rel=3e-3)


def test_unsettled_kicks_show_in_settle():
    dq, qmax = 0.5e-15, 130e-15
    ref, kicked, kicks, _, want_d, per = synthetic_run(lambda x: 1.0, 10, dq, qmax, settle=5e-9)
    _, dphi, settle = rj.kick_shifts(ref, kicked, kicks, per)
    big = max(abs(d) for d in want_d) * per / (2 * math.pi)
    assert np.max(settle) > rj.SETTLE_FRAC * big             # the bench refuses this run


def test_kick_shifts_refuse_unpaired_or_garbled():
    ref = np.arange(100) * 1e-9
    with pytest.raises(rj.RjError):
        rj.kick_shifts(ref, ref[:90], [20e-9], 1e-9)         # crossings missing from the kicked run
    with pytest.raises(rj.RjError):
        rj.kick_shifts(ref, ref + 0.4e-9, [20e-9], 1e-9)     # moved by more than T/4: not the same edges
    with pytest.raises(rj.RjError):
        rj.kick_shifts(ref, ref, [30e-9, 20e-9], 1e-9)       # kicks out of order
    with pytest.raises(rj.RjError):
        rj.kick_shifts(ref, ref, [0.5e-9], 1e-9)             # no crossings before the kick
    with pytest.raises(rj.RjError):
        rj.isf_figures([0.1, 0.2], [1e-3, 1e-3], 0.0, 1e-13)


def test_periodic_interpolation_wraps():
    x = [0.5, 2.0, 4.0]
    y = [1.0, 3.0, 2.0]
    # between 4.0 and 0.5 + 2 pi the line runs from 2.0 to 1.0
    mid = (4.0 + 0.5 + 2 * math.pi) / 2
    assert rj.periodic(x, y, [mid])[0] == pytest.approx(1.5)
    assert rj.periodic(x, y, [mid - 2 * math.pi])[0] == pytest.approx(1.5)
    with pytest.raises(rj.RjError):
        rj.periodic([0.5, 0.5 + 2 * math.pi], [1, 2], [0.0])   # the same phase twice


# ---- the loop's transfers -----------------------------------------------------------------------------------------

HAND_LOOP = dict(icp=25e-6, kvco=394e6, n=16, r=14e3, c1=32e-12, c2=1.3e-12, t_ref=20e-9, tau=0.6e-9)


def test_loop_gain_matches_the_models_hand_worked_loop():
    # model/test_model.cpp: f_c = 1.3484 MHz, PM = 61.67 deg
    fc = rj.crossover(**HAND_LOOP)
    assert fc == pytest.approx(1.3484e6, rel=2e-3)
    pm = 180 + math.degrees(np.angle(rj.loop_gain(fc, **HAND_LOOP)))
    assert pm == pytest.approx(61.67, rel=2e-3)


def test_loop_gain_with_the_tuning_path_matches_the_hand_worked_pole():
    # model/test_model.cpp: a 5 ns pole and 2 ns more delay move f_c to 1.34729 MHz (|G| -0.0896% there, falling as
    # f^-1.0864) and take atan(w 5 ns) + w 2 ns = 2.4236 + 0.9700 deg off the margin: 58.276 deg
    loop = dict(HAND_LOOP, tau=HAND_LOOP["tau"] + 2e-9, pole=5e-9)
    fc = rj.crossover(**loop)
    assert fc == pytest.approx(1.34729e6, rel=2e-4)
    pm = 180 + math.degrees(np.angle(rj.loop_gain(fc, **loop)))
    assert pm == pytest.approx(58.276, abs=0.01)
    # the pole alone, either way round: its own phase at f_c, and none when it is zero
    g = rj.loop_gain(fc, **dict(HAND_LOOP, pole=5e-9)) / rj.loop_gain(fc, **HAND_LOOP)
    assert math.degrees(np.angle(g)) == pytest.approx(-math.degrees(math.atan(2 * math.pi * fc * 5e-9)), rel=1e-9)
    assert abs(g) == pytest.approx(1 / math.hypot(1, 2 * math.pi * fc * 5e-9), rel=1e-9)
    assert rj.loop_gain(fc, **dict(HAND_LOOP, pole=0.0)) == rj.loop_gain(fc, **HAND_LOOP)


def test_loop_params_carry_the_tuning_path():
    params = dict(r_ohm=14e3, c1_f=32e-12, c2_f=1.3e-12, f_ref=50e6, pfd_delay=0.3e-9, div_delay=0.3e-9,
                  tune_pole=5e-9, tune_delay=2e-9)
    lp = rj.loop_params(params)
    assert lp["pole"] == 5e-9 and lp["tau"] == pytest.approx(2.6e-9)
    with pytest.raises(KeyError):
        rj.loop_params({k: v for k, v in params.items() if k != "tune_pole"})


def test_closed_loop_high_passes_the_oscillator_and_low_passes_the_pump():
    f = np.array([1e3, 1e4, 100e6, 1e9])
    g = rj.loop_gain(f, **HAND_LOOP)
    hp = np.abs(1 / (1 + g))
    # far below f_c the loop holds the ring's phase, 40 dB/decade (two integrators); far above it lets it through
    assert hp[0] < 1e-4 and hp[1] / hp[0] == pytest.approx(100, rel=0.02)
    assert hp[3] == pytest.approx(1, abs=1e-3)
    # the pump's current into the filter reaches the output phase as G/(1+G) (times 2 pi N / Icp): flat below f_c
    lp = np.abs(g / (1 + g))
    assert lp[0] == pytest.approx(1, abs=1e-3) and lp[3] < 1e-3
    z = rj.filter_z(1e3, HAND_LOOP["r"], HAND_LOOP["c1"], HAND_LOOP["c2"])
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 1e3 * 33.3e-12), rel=1e-3)   # the capacitors below the zero


def test_gated_pump_noise():
    s = np.array([4e-22, 2e-22, 1e-22])                    # white 1e-22 and a flicker part above it
    g = rj.gated_psd(s, 0.01, 1e-22)
    assert np.allclose(g, [1e-24 + 1e-4 * 3e-22, 1e-24 + 1e-4 * 1e-22, 1e-24])
    with pytest.raises(rj.RjError):
        rj.gated_psd(s, 1.5, 1e-22)


def test_ring_phase_noise_from_flat_isf_and_one_over_f_noise():
    fn = np.logspace(3, 9, 61)
    a, b = 1e-18, 1e-22                                     # S = a/f + b at every bias point
    s = np.tile(a / fn + b, (4, 1))
    g = np.full(4, 2e13)                                    # dphi/dq (rad/C)
    f = np.array([1e4, 1e6])
    tot, white, flick = rj.ring_sphi(f, g, g, s, s, fn, stages=3)
    w = (2 * math.pi * f) ** 2
    # both devices: white 2 g^2 b (top of the sweep: b + a/1e9), flicker 2 g^2 a/f; times three stages
    assert np.allclose(white, 3 * 2 * g[0] ** 2 * (b + a / 1e9) / w, rtol=1e-9)
    assert np.allclose(flick, 3 * 2 * g[0] ** 2 * (a / f - a / 1e9) / w, rtol=1e-6)
    assert np.allclose(tot, white + flick)
    with pytest.raises(rj.RjError):
        rj.ring_sphi(f, g, g, s[:3], s, fn)                  # a bias point missing


# ---- ngspice's files and the sweep's lines ------------------------------------------------------------------------

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xa.m1.nmos\tvoltage-density
\t3\tonoise_n.xa.m1.nmos_flicker\tvoltage-density
\t4\tonoise_n.xb.r1\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t1.0
\t3.0
\t2.0
\t4.0
\t5.0
 1\t1.0e6
\t1.0
\t0.6
\t0.0
\t0.8
\t1.0
"""


def test_raw_file_and_grouping():
    names, data = rj.read_raw(RAW)
    assert names[2] == "onoise_n.xa.m1.nmos" and data.shape == (2, 6)
    psd, f = rj.device_psd(names, data, {"xa": "one", "xb": "two"})
    assert list(f) == [1e3, 1e6]
    assert np.allclose(psd["one"], [9.0, 0.36]) and np.allclose(psd["two"], [16.0, 0.64])   # 3-4-5, components left out
    with pytest.raises(rj.RjError):
        rj.device_psd(names, data, {"xa": "one"})             # a generator in no group
    bad = data.copy()
    bad[0, 5] = 6.0
    with pytest.raises(rj.RjError):
        rj.device_psd(names, bad, {"xa": "one", "xb": "two"})  # the groups do not add up to the total


@pytest.mark.parametrize("cut", [
    lambda s: s.replace("\t1.0e6\n", "\tx\n"),
    lambda s: s.replace("No. Points: 2", "No. Points: 3"),
    lambda s: s.replace("Values:\n", ""),
    lambda s: s.replace("Flags: real", "Flags: complex"),
])
def test_raw_file_refuses_garbage(cut):
    with pytest.raises(rj.RjError):
        rj.read_raw(cut(RAW))


def test_subckt_device():
    net = ".subckt pll_ring VBP VBN\nXMS VR VBP VDD VDD sg13_lv_pmos w=8u l=0.3u m=6\n.ends\n"
    assert rj.subckt_device(net, "pll_ring", "XMS", ["VR", "VBP", "VDD", "VDD"]) == "sg13_lv_pmos w=8u l=0.3u m=6"
    with pytest.raises(rj.RjError):
        rj.subckt_device(net, "pll_ring", "XMS", ["VR", "VBN", "VDD", "VDD"])   # the cell changed
    with pytest.raises(rj.RjError):
        rj.subckt_device(net, "pll_ring", "XMQ", ["VR", "VBP", "VDD", "VDD"])
    with pytest.raises(rj.RjError):
        rj.subckt_device(net, "pll_vi", "XMS", ["VR", "VBP", "VDD", "VDD"])


EXTRACTED = """* pll_ring, extracted by Magic
.subckt pll_ring VBP VBN B0 B1 B2 B3 PH VDD VSS
X0 VDD VDD VDD VDD sg13_lv_pmos ad=1.52p pd=8.38u as=64.1p ps=0.81m w=8u l=2u pre_layout=0
X1 vr VBP VDD VDD sg13_lv_pmos ad=1.6p pd=8u as=1.2p ps=6u w=8u l=2u pre_layout=0
X2 VDD VBP vr VDD sg13_lv_pmos ad=2.0p pd=10u as=1.2p ps=6u w=8u l=2u pre_layout=0
X3 n1 n3 VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 VSS n3 n1 VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X5 n2 n1 VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
Cw0 n1 VSS 3e-14
.ends
"""


def test_subckt_device_extracted():
    """Fingers of an extracted netlist, found by their nodes (drain and source either way round): m = their
    number, junctions their mean; the dummy (every node VDD) and another stage's finger are not taken."""
    ms = rj.subckt_device(EXTRACTED, "pll_ring", "XMS", ["VR", "VBP", "VDD", "VDD"]).split()
    assert ms[0] == "sg13_lv_pmos" and {"w=8u", "l=2u", "m=2", "pre_layout=0"} <= set(ms)
    # the junctions at the asked drain (vr): X1's ad 1.6p and X2's as 1.2p; at the source (VDD): 1.2p and 2.0p
    assert {"ad=1.4e-12", "as=1.6e-12", "pd=7e-06", "ps=8e-06"} <= set(ms)
    nm = rj.subckt_device(EXTRACTED, "pll_ring", "XMNI1", ["N1", "N3", "VSS", "VSS"]).split()
    assert nm[0] == "sg13_lv_nmos" and {"w=5u", "l=0.13u", "m=2"} <= set(nm)
    with pytest.raises(rj.RjError):                                        # no such nodes
        rj.subckt_device(EXTRACTED, "pll_ring", "XMPI1", ["N1", "N3", "VR", "VDD"])
    with pytest.raises(rj.RjError):                                        # fingers of two lengths
        rj.subckt_device(EXTRACTED.replace("w=8u l=2u pre_layout=0\nX2", "w=8u l=1u pre_layout=0\nX2"),
                         "pll_ring", "XMS", ["VR", "VBP", "VDD", "VDD"])
    with pytest.raises(rj.RjError):                                        # a garbled size
        rj.subckt_device(EXTRACTED.replace("ad=2.0p", "ad=2.0q"), "pll_ring", "XMS", ["VR", "VBP", "VDD", "VDD"])


def test_sweep_lines():
    lines = rj.sweep_lines((CASES / "model_sweep_n16.txt").read_text())
    band, v, icp, kvco, trim = lines[16]
    assert (band, trim) == (4, 6)
    assert v == pytest.approx(0.5524) and icp == pytest.approx(8.74e-6) and kvco == pytest.approx(397.3e6)
    with pytest.raises(rj.RjError):
        rj.sweep_lines("# N = 16: cold start chose band 4, trim 6; lock\n")       # no linear line
    with pytest.raises(rj.RjError):
        rj.sweep_lines("# N = 16 linear: lock point 0.55 V in band 4, Icp 8.74 uA, Kvco 397.3 MHz/V\n")  # no trim


def test_header_temperature():
    assert rj.header_temp("* slow\n.temp 125\n.param vdd=1.14\n") == 125.0
    with pytest.raises(rj.RjError):
        rj.header_temp("* no temperature\n")


# ---- the row's figure: the worst N, each N's best estimate ----------------------------------------------------------

def test_worst_scaled_picks_the_largest_other_than_16_in_either_order():
    assert rj.worst_scaled({10: 9e-12, 12: 11e-12, 14: 12e-12, 16: 13e-12}) == 14
    assert rj.worst_scaled({10: 9e-12, 12: 12e-12, 14: 11e-12, 16: 13e-12}) == 12
    assert rj.worst_scaled({12: 12e-12, 14: 12e-12, 16: 1e-12}) == 12            # a tie: the lower N


def test_row_reads_the_worst_ns_own_figure_larger_or_smaller():
    scaled = {10: 9e-12, 12: 12e-12, 14: 13e-12, 16: 11e-12}
    # the worst N's own figure above its scaled one: the row reads it
    assert rj.row_figure({16: 11.5e-12, 14: 14e-12}, scaled) == (14, 14e-12)
    # below it: the scaled figures of the N not simulated still stand (N = 12's 12 ps), never the own 10 ps alone
    assert rj.row_figure({16: 11.5e-12, 14: 10e-12}, scaled) == (12, 12e-12)
    # N = 16's own figure the largest, in either order of the two own figures
    assert rj.row_figure({16: 15e-12, 14: 10e-12}, scaled) == (16, 15e-12)
    assert rj.row_figure({16: 10e-12, 14: 15e-12}, scaled) == (14, 15e-12)
    # N = 16 reads its own figure, not its scaled one, below or above it
    assert rj.row_figure({16: 20e-12, 14: 1e-12}, {14: 30e-12, 16: 5e-12}) == (16, 20e-12)
    assert rj.row_figure({16: 1e-12, 14: 2e-12}, {14: 30e-12, 16: 40e-12}) == (14, 2e-12)


def test_row_is_never_below_a_scaled_figure_without_its_own_run():
    scaled = {10: 14e-12, 12: 12e-12, 14: 13e-12, 16: 11e-12}
    n, r = rj.row_figure({16: 11e-12, 14: 5e-12}, scaled)
    assert (n, r) == (10, 14e-12)
    assert r >= max(v for k, v in scaled.items() if k not in (14, 16))


@pytest.mark.parametrize("own, scaled", [
    ({14: 10e-12}, {14: 12e-12, 16: 11e-12}),                           # N = 16's own figure missing
    ({16: 11e-12, 15: 10e-12}, {14: 12e-12, 16: 11e-12}),               # an own N not in the sweep
    ({16: float("nan"), 14: 10e-12}, {14: 12e-12, 16: 11e-12}),         # garbled
    ({16: 11e-12, 14: -1e-12}, {14: 12e-12, 16: 11e-12}),
    ({16: 11e-12, 14: 0.0}, {14: 12e-12, 16: 11e-12}),
    ({16: 11e-12, 14: "10"}, {14: 12e-12, 16: 11e-12}),
    ({16: 11e-12}, {14: float("inf"), 16: 11e-12}),
    ({16: 11e-12}, {"14": 12e-12, 16: 11e-12}),
    ({16: 11e-12}, {}),
    ({}, {16: 11e-12}),
])
def test_row_refuses_missing_or_garbled_figures(own, scaled):
    with pytest.raises(rj.RjError):
        rj.row_figure(own, scaled)


@pytest.mark.parametrize("scaled", [
    {16: 11e-12},                                                       # no N but 16
    {12: 12e-12, 14: 13e-12},                                           # N = 16 missing
    {12: float("nan"), 14: 13e-12, 16: 11e-12},
    {12: None, 14: 13e-12, 16: 11e-12},
    {},
])
def test_worst_scaled_refuses_missing_or_garbled_rows(scaled):
    with pytest.raises(rj.RjError):
        rj.worst_scaled(scaled)


def test_sweep_lines_refuse_a_garbled_line_at_another_n():
    text = (CASES / "model_sweep_n16.txt").read_text()
    good = text + ("# N = 14: cold start chose band 2, trim 5; lock\n"
                   "# N = 14 linear: lock point 0.61 V in band 2, Icp 8.1 uA, Kvco 380.0 MHz/V\n")
    assert rj.sweep_lines(good)[14] == (2, 0.61, pytest.approx(8.1e-6), pytest.approx(380e6), 5)
    with pytest.raises(rj.RjError):
        rj.sweep_lines(good.replace("Kvco 380.0", "Kvco -380.0"))
    with pytest.raises(rj.RjError):
        rj.sweep_lines(good.replace("# N = 14: cold start chose band 2, trim 5; lock\n", ""))   # no trim at N = 14


def test_scaled_figures_move_the_ring_with_n_and_the_control_path_with_kvco():
    # a loop too weak to act (Icp 1e-30 A): 1 / (1 + G) = 1, so each figure is the free S_phi = a / f^2 integrated
    params = dict(r_ohm=14e3, c1_f=32e-12, c2_f=1.3e-12, f_ref=50e6, pfd_delay=0.3e-9, div_delay=0.3e-9,
                  tune_pole=0.0, tune_delay=0.0)
    f = np.logspace(math.log10(rj.F_LO), math.log10(rj.F_HI), 400)
    a = 1e3
    free = {s: np.full(f.size, 1e-40) for s in rj.SOURCES}
    lines = {16: (4, 0.55, 1e-30, 400e6, 4), 8: (9, 0.6, 1e-30, 400e6, 4), 12: (6, 0.6, 1e-30, 800e6, 4)}

    def want(s_a, n):
        return math.sqrt(s_a * (1 / rj.F_LO - 1 / rj.F_HI)) / (2 * math.pi * n * 50e6)

    ring = rj.scaled_figures(params, lines, {"line": lines[16], "f": f, "free": dict(free, ring=a / f ** 2)})
    # the ring's phase noise by (N / 16)^2 at f_out = N f_ref: the same jitter at every N
    for n in (8, 12, 16):
        assert ring[n] == pytest.approx(want(a, 16), rel=1e-3)
    ctl = rj.scaled_figures(params, lines, {"line": lines[16], "f": f, "free": dict(free, vi=a / f ** 2)})
    # the control path by (Kvco_N / Kvco_16)^2, at f_out = N f_ref
    assert ctl[16] == pytest.approx(want(a, 16), rel=1e-3)
    assert ctl[8] == pytest.approx(want(a, 8), rel=1e-3)
    assert ctl[12] == pytest.approx(want(4 * a, 12), rel=1e-3)


def test_kick_plan_shares_the_kicks_among_the_decks_in_order():
    """28 kicks among 3 decks: 10, 9, 9 in order; each deck's i-th kick (i + 1) KICK_CYCLES cycles after t_first at
    its own phase; every kick once; fewer kicks than decks, no deck or no period fails."""
    xs = [(j + 0.5) / 24 for j in range(24)] + [(j + 0.5) / 4 for j in range(4)]
    t0, per = 20e-9, 1.25e-9
    plan = rj.kick_plan(t0, per, xs, 3)
    assert [len(c) for c in plan] == [10, 9, 9]
    assert [k for c in plan for k, _ in c] == list(range(28))
    k, t = plan[1][0]                                         # deck 1's first kick: kick 10, one gap in
    assert k == 10 and t == pytest.approx(t0 + (rj.KICK_CYCLES + xs[10]) * per)
    k, t = plan[2][-1]                                        # deck 2's last: the last rail kick, nine gaps in
    assert k == 27 and t == pytest.approx(t0 + (9 * rj.KICK_CYCLES + xs[27]) * per)
    assert all(b[1] > a[1] for c in plan for a, b in zip(c, c[1:]))
    one = rj.kick_plan(t0, per, xs, 1)                        # one deck: the kicks one after another
    assert one[0][27][1] == pytest.approx(t0 + (28 * rj.KICK_CYCLES + xs[27]) * per)
    for bad in ((xs[:2], 3), (xs, 0)):
        with pytest.raises(rj.RjError):
            rj.kick_plan(t0, per, *bad)
    with pytest.raises(rj.RjError):
        rj.kick_plan(t0, 0.0, xs, 3)
