"""Tests of the model bench's arithmetic (bench/modelchar.py, bench/model.py): known answers, both orders where a
worst is picked, and garbled or missing input, which must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model as mb  # noqa: E402
import modelchar as mc  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- echoed rows --------------------------------------------------------------------------------------------------

def test_echoed_rows_and_garbage():
    log = "junk\ntaps 0.48 0.58 0.67\nnote\n"
    assert mc.one(log, "taps", 3) == (0.48, 0.58, 0.67)
    with pytest.raises(mc.ModelCharError):
        mc.one("taps 0.48 0.58\n", "taps", 3)              # a value missing (a failed meas echoes nothing)
    with pytest.raises(mc.ModelCharError):
        mc.one("taps 0.48 x 0.67\n", "taps", 3)
    with pytest.raises(mc.ModelCharError):
        mc.one("", "taps", 3)
    with pytest.raises(mc.ModelCharError):
        mc.one("taps 1 2 3\ntaps 1 2 3\n", "taps", 3)


# ---- taps, filter, trims ------------------------------------------------------------------------------------------

def test_tap_resistance_known_and_bad():
    r = 6000.0
    v0 = 0.575
    assert mc.tap_resistance(v0 - r * 5e-6, v0, v0 + r * 5e-6) == pytest.approx(r)
    with pytest.raises(mc.ModelCharError):                  # swapped: VC falls as current goes in
        mc.tap_resistance(v0 + r * 5e-6, v0, v0 - r * 5e-6)
    with pytest.raises(mc.ModelCharError):                  # not linear over the span
        mc.tap_resistance(v0 - 1000 * 5e-6, v0, v0 + 9000 * 5e-6)


def test_filter_rc_known_answer_and_signs():
    w = 2 * math.pi * mc.AC_F
    r, c1, c2 = 14e3, 32e-12, 1.3e-12
    acy = (1 / r, w * c1, 1 / r, 0.0, 1 / r, w * c2, 1 / r, 0.0)
    got = mc.filter_rc(acy)
    assert got == pytest.approx((r, c1, c2), rel=1e-9)
    # C1 and C2 are told apart by which side is driven: swapping the reads swaps them
    acy_sw = (1 / r, w * c2, 1 / r, 0.0, 1 / r, w * c1, 1 / r, 0.0)
    assert mc.filter_rc(acy_sw)[1:] == pytest.approx((c2, c1), rel=1e-9)
    with pytest.raises(mc.ModelCharError):                  # a drive turned round
        mc.filter_rc((-1 / r, -w * c1, -1 / r, 0.0, 1 / r, w * c2, 1 / r, 0.0))
    with pytest.raises(mc.ModelCharError):                  # the two reads of R disagree
        mc.filter_rc((1 / r, w * c1, 1 / r, 0.0, 1 / r, w * c2, 1 / (2 * r), 0.0))
    with pytest.raises(mc.ModelCharError):
        mc.filter_rc(acy[:7])


def test_trim_gains_known_and_bad():
    icp = 25e-6
    rows = [(t, icp * (6 + t) / 10, -icp * (6 + t) / 10) for t in range(8)]
    g = mc.trim_gains(rows)
    assert g == pytest.approx([(6 + t) / 10 for t in range(8)])
    assert mc.trim_gains(list(reversed(rows))) == pytest.approx(g)          # order of the rows does not matter
    with pytest.raises(mc.ModelCharError):
        mc.trim_gains(rows[:7])
    with pytest.raises(mc.ModelCharError):                                   # DN current of the wrong sign
        mc.trim_gains([(t, a, -b) for t, a, b in rows])
    with pytest.raises(mc.ModelCharError):                                   # not rising with the code
        mc.trim_gains([(7 - t, a, b) for t, a, b in rows])


# ---- oscillator ---------------------------------------------------------------------------------------------------

def _osc_log(bands, vs, f, spc=60.0):
    return "\n".join(f"osc {b} {v:.5f} {1 / f(b, v):.6e} {spc}" for b in bands for v in vs) + "\n"


def test_parse_osc_known_and_bad():
    vs = [0.3, 0.5, 0.8]
    f = lambda b, v: (1e9 - 5e7 * b) * (1 + v)          # noqa: E731
    out = mc.parse_osc(_osc_log([0, 2], vs, f), [0, 2], vs)
    assert out[2] == pytest.approx([f(2, v) for v in vs], rel=1e-6)
    log = _osc_log([0], vs, f)
    with pytest.raises(mc.ModelCharError):                   # a band missing
        mc.parse_osc(log, [0, 2], vs)
    with pytest.raises(mc.ModelCharError):                   # too few steps a cycle
        mc.parse_osc(_osc_log([0], vs, f, spc=20), [0], vs)
    with pytest.raises(mc.ModelCharError):                   # falls with VCTRL
        mc.parse_osc(_osc_log([0], vs, lambda b, v: 1e9 * (2 - v)), [0], vs)
    with pytest.raises(mc.ModelCharError):                   # repeated point
        mc.parse_osc(log + log, [0], vs)


# ---- pump and PFD -------------------------------------------------------------------------------------------------

def test_icp_slope_known_and_sign():
    icp = 25e-6
    pts = [(p, icp * p + 1e-16) for p in (-150e-12, -50e-12, 0.0, 50e-12, 150e-12)]
    assert mc.icp_from_points(pts, 150e-12) == pytest.approx(icp, rel=1e-9)
    assert mc.icp_from_points(pts, 50e-12) == pytest.approx(icp, rel=1e-9)
    with pytest.raises(mc.ModelCharError):                   # swapped edge: charge falls with phase
        mc.icp_from_points([(p, -q) for p, q in pts], 150e-12)
    with pytest.raises(mc.ModelCharError):                   # one side only
        mc.icp_from_points([(p, q) for p, q in pts if p >= 0], 150e-12)


def test_icp_against_v_scales_by_held_currents():
    held = {0.35: (20e-6, 22e-6), 0.55: (25e-6, 25e-6), 0.8: (30e-6, 28e-6)}
    # known answer: 24 uA at VMID, (42 / 50) and (58 / 50) of it at the ends
    assert mc.icp_against_v(24e-6, held, [0.35, 0.8], 0.55) == pytest.approx([20.16e-6, 27.84e-6], rel=1e-9)
    # the ends in the other order come back in that order
    assert mc.icp_against_v(24e-6, held, [0.8, 0.35], 0.55) == pytest.approx([27.84e-6, 20.16e-6], rel=1e-9)
    with pytest.raises(mc.ModelCharError):                   # a point not measured
        mc.icp_against_v(24e-6, held, [0.35, 0.9], 0.55)
    with pytest.raises(mc.ModelCharError):                   # VMID not measured
        mc.icp_against_v(24e-6, {0.35: (2e-5, 2e-5)}, [0.35], 0.55)
    with pytest.raises(mc.ModelCharError):                   # a held current of the wrong sign
        mc.icp_against_v(24e-6, {**held, 0.8: (30e-6, -28e-6)}, [0.35, 0.8], 0.55)
    with pytest.raises(mc.ModelCharError):                   # a negative gain at VMID
        mc.icp_against_v(-24e-6, held, [0.35, 0.8], 0.55)


# ---- divider ------------------------------------------------------------------------------------------------------

def test_launch_delay_known_answer():
    tin = 1.25e-9
    ck = 0.3e-9 + tin * np.arange(70)
    ck23 = ck[::2] + 0.1e-9                                  # a CK23 edge 100 ps after every other CK edge
    fb = ck23[np.arange(4, 32, 8)] + 0.35e-9                 # FB 350 ps after every 8th CK23 edge: N = 16
    assert mc.launch_delay(ck, ck23, fb, 16, 800e6) == pytest.approx(0.45e-9, rel=1e-9)
    with pytest.raises(mc.ModelCharError):                   # the counter does not count 16
        mc.launch_delay(ck, ck23, fb, 12, 800e6)
    with pytest.raises(mc.ModelCharError):
        mc.launch_delay(ck, ck23, fb[:2], 16, 800e6)


# ---- parameter file -----------------------------------------------------------------------------------------------

def test_read_params_accepts_the_models_test_input():
    p = mc.read_params((CASES / "model_params_tt.txt").read_text())
    assert p["corner"] == "tt" and p["c1_f"] == pytest.approx(32e-12)
    assert len(p["osc_band"]) == 16 and len(p["osc_band"][15]) == len(p["osc_v"])
    assert p["trim_gain"][4] == 1


@pytest.mark.parametrize("name", ["garbled", "missing", "repeated", "short"])
def test_read_params_rejects_bad_files(name):
    with pytest.raises(mc.ModelCharError):
        mc.read_params((CASES / f"model_params_{name}.txt").read_text())


def test_read_params_unknown_key():
    text = (CASES / "model_params_tt.txt").read_text() + "kvco 1e9\n"
    with pytest.raises(mc.ModelCharError):
        mc.read_params(text)


def test_write_params_round_trip(tmp_path):
    p = mc.read_params((CASES / "model_params_tt.txt").read_text())
    out = tmp_path / "p.txt"
    mc.write_params(out, p)
    q = mc.read_params(out.read_text())
    for k in mc.REQUIRED_KEYS:
        if k == "osc_band":
            for b in range(16):
                assert q[k][b] == pytest.approx(p[k][b], rel=1e-8)
        elif k == "corner":
            assert q[k] == p[k]
        else:
            assert q[k] == pytest.approx(p[k], rel=1e-8)
    bad = dict(p, osc_v=list(reversed(p["osc_v"])))
    with pytest.raises(mc.ModelCharError):
        mc.write_params(tmp_path / "bad.txt", bad)
    bad = dict(p, r_ohm=float("nan"))
    with pytest.raises(mc.ModelCharError):
        mc.write_params(tmp_path / "bad.txt", bad)


# ---- the model's output -------------------------------------------------------------------------------------------

def test_model_figures_and_garbage():
    figs = mc.model_figures("# N = 16\nlock_us = 2.5\n\nbw_mhz = 1.42\n")
    assert figs == [("lock_us", 2.5), ("bw_mhz", 1.42)]
    for bad in ("lock_us = x\n", "lock_us 2.5\n", "pm_deg = nan\n"):
        with pytest.raises(mc.ModelCharError):
            mc.model_figures(bad)


def test_sweep_starts_and_aid_tap():
    out = (CASES / "model_sweep_n16.txt").read_text()
    band, trim, starts = mb.sweep_starts(out, 16)
    assert (band, trim) == (4, 6)
    assert starts == {"VLO": (1, 0), "VMID": (0, 0), "VHI": (0, 1)}
    with pytest.raises(mc.ModelCharError):
        mb.sweep_starts(out, 15)                             # no lines for that N
    vs = [0.3, 0.5, 0.7, 1.2]
    p = {"osc_v": vs, "osc_band": {4: [700e6, 780e6, 860e6, 900e6]}, "taps": [0.45, 0.55, 0.65], "f_ref": 50e6}
    # on a tie of packets the tap further from 800 MHz wins: VLO is 740 MHz (7.5%), VHI 840 MHz (5%)
    assert mb.aid_tap(p, 4, 16, {"VLO": (1, 0), "VHI": (0, 1)}) == "VLO"
    assert mb.aid_tap(p, 4, 16, {"VLO": (0, 0), "VHI": (0, 2)}) == "VHI"
    assert mb.aid_tap(p, 4, 16, {"VLO": (3, 0), "VHI": (0, 2)}) == "VLO"


def test_lock_band_point_and_hand_bandwidth():
    vs = [0.3, 0.5, 0.7]
    bands = {b: [f * (1.1 ** -b) for f in (900e6, 1000e6, 1100e6)] for b in range(16)}
    p = {"osc_v": vs, "osc_band": bands, "taps": [0.45, 0.55, 0.65], "f_ref": 50e6,
         "pump_icp": [20e-6, 25e-6, 30e-6], "trim_gain": [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3],
         "r_ohm": 14e3, "c1_f": 32e-12, "c2_f": 1.3e-12}
    band, v, kvco = mb.lock_band_point(p, 16)
    # the search keeps a bit while the band still runs at >= 800 MHz at VMID (0.55 V): band 2 (847 MHz); band 2 runs
    # 806 MHz at VLO (0.45 V), above the target, so the next slower band is taken (band 3, 770 MHz at VMID)
    f_mid = [np.interp(0.55, vs, bands[b]) for b in range(16)]
    assert f_mid[2] >= 800e6 > f_mid[3] and np.interp(0.45, vs, bands[2]) > 800e6
    assert band == 3 and 0.55 < v < 0.7
    # with VLO at 0.35 V band 2 runs 764 MHz there: it holds the target below VMID and stays
    band_b, v_b, _ = mb.lock_band_point(dict(p, taps=[0.35, 0.55, 0.65]), 16)
    assert band_b == 2 and 0.35 < v_b < 0.55
    assert np.interp(v, vs, bands[band]) == pytest.approx(800e6, rel=1e-9)
    assert kvco == pytest.approx((bands[band][2] - bands[band][1]) / 0.2, rel=1e-9) or \
        kvco == pytest.approx((bands[band][1] - bands[band][0]) / 0.2, rel=1e-9)
    fc, pm_deg = mb.hand_loop(p, 16, 400e6)
    # |L| = 1 at f_c, and with the zero well below and the pole well above, f_c and PM are the textbook ones
    c1, c2, r, icp = 32e-12, 1.3e-12, 14e3, 25e-6
    s = 2j * math.pi * fc
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    assert abs(icp * 400e6 * z / (s * 16)) == pytest.approx(1, rel=1e-6)
    p_far = dict(p, c2_f=1e-15, r_ohm=1e6, pump_icp=[1e-6, 1e-6, 1e-6])
    fc2, pm2 = mb.hand_loop(p_far, 16, 400e6)
    assert fc2 == pytest.approx(1e-6 * 1e6 * 400e6 / (2 * math.pi * 16), rel=0.01)
    assert pm2 > 80
    # the trim scales Icp: a higher trim, a higher f_c
    assert mb.hand_loop(p, 16, 400e6, trim=7)[0] > fc
    with pytest.raises(mc.ModelCharError):
        mb.hand_loop(dict(p, pump_icp=[0.0, 0.0, 0.0]), 16, 400e6)


# ---- the model against the transistors ----------------------------------------------------------------------------

def test_step_error_known_and_both_orders():
    tr = [None, 1e-9, 0.5e-9, 0.2e-9, 0.1e-9, 0.05e-9, 0.0]
    m = [None, 1e-9, 0.4e-9, 0.2e-9, 0.15e-9, 0.05e-9, 0.0]
    # from cycle 1: largest difference 0.1 ns at cycle 2, largest transistor error 1 ns: 10%
    assert mb.step_error_pct(m, tr, 1) == pytest.approx(10.0)
    assert mb.step_error_pct(tr, m, 1) == pytest.approx(10.0)          # symmetric difference, same scale here
    # from cycle 2: difference 0.1 ns at cycle 2 against the largest there, 0.5 ns: 20%
    assert mb.step_error_pct(m, tr, 2) == pytest.approx(20.0)
    with pytest.raises(mc.ModelCharError):
        mb.step_error_pct(m, tr, 4)                                     # fewer than five cycles to compare
    with pytest.raises(mc.ModelCharError):
        mb.step_error_pct([0.0] * 8, [0.0] * 8, 0)                      # nothing to compare against


def test_trace_lock_known_answer():
    t = np.arange(40) * 20e-9
    pe = np.where(np.arange(40) < 12, 1e-9 * 0.7 ** np.arange(40), 50e-12)
    tr = np.column_stack([t, pe, np.zeros(40), np.zeros(40), np.zeros(40), np.zeros(40)])
    # |pe| <= 100 ps from cycle 7 (0.7^7 = 82 ps) on, but the phase moves by more than 0.1% of a REF period
    # (20 ps) in a cycle up to the step from cycle 11 (20 ps) to 12 (50 ps): lock at 12
    assert mb.trace_lock(tr) == 12
    tr[20, 1] = np.nan                                                  # a slipped cycle: lock after it
    assert mb.trace_lock(tr) == 21
    tr[-1, 1] = 200e-12                                                 # lost at the end: no lock
    assert mb.trace_lock(tr) is None


def test_read_trace_nan_phase_and_garbage(tmp_path):
    good = "# header\n0 1e-9 0.6 0.6 0 0\n2e-8 nan 0.6 0.6 1 0\n4e-8 5e-10 0.6 0.6 0 0\n"
    f = tmp_path / "t.txt"
    f.write_text(good)
    a = mb.read_trace(f)
    assert a.shape == (3, 6) and np.isnan(a[1, 1]) and a[2, 1] == 5e-10
    for bad in (good.replace("0.6 0.6 1 0", "nan 0.6 1 0"), good.replace("5e-10 0.6", "5e-10"),
                good.replace("4e-8", "1e-8"), good.replace("5e-10", "x")):
        f.write_text(bad)
        with pytest.raises(mc.ModelCharError):
            mb.read_trace(f)


def test_per_cycle_pairs_within_half_period():
    ref = np.array([0.0, 20e-9, 40e-9, 60e-9])
    fb = np.array([1e-9, 19.5e-9, 52e-9])
    got = mb.per_cycle(ref, fb)
    assert got[0] == pytest.approx(1e-9) and got[1] == pytest.approx(-0.5e-9)
    assert got[2] is None                                               # 12 ns away: no pair
    assert got[3] == pytest.approx(-8e-9)


# ---- drift margin -------------------------------------------------------------------------------------------------

def _drift_params():
    bands = {b: [f * 1.1 ** -b for f in (700e6, 800e6, 900e6)] for b in range(16)}
    return {"osc_v": [0.35, 0.55, 0.8], "osc_band": bands, "taps": [0.45, 0.55, 0.65], "f_ref": 50e6}


def test_drift_margin_known_answers_either_order():
    p = _drift_params()
    # no drift: band 0 holds 800 MHz at VMID, 700..900 MHz over W: 12.5% either way
    m, *_ = mc.drift_margin(p, {(27, 1.2): [1.0, 1.0, 1.0]}, 16)
    assert m == pytest.approx(12.5, rel=1e-9)
    # cold end 10% slow, hot end 10% fast: calibrated hot the logic picks band 1 (880/1.1 = 800 MHz at VMID); run
    # cold, band 1 tops out at 900/1.1 * 0.9 = 736 MHz at W's high end: -7.95%
    cold, hot = (-40, 1.14), (125, 1.26)
    ratios = {cold: [0.9, 0.9, 0.9], hot: [1.1, 1.1, 1.1]}
    want = (100 * (900e6 / 1.1 * 0.9 / 800e6 - 1), hot, cold, 1)
    got = mc.drift_margin(p, ratios, 16)
    assert got[0] == pytest.approx(want[0], rel=1e-9) and got[1:] == want[1:]
    got_rev = mc.drift_margin(p, dict(reversed(list(ratios.items()))), 16)
    assert got_rev[0] == pytest.approx(want[0], rel=1e-9) and got_rev[1:] == want[1:]


def test_parse_drift_rows_and_refusals():
    vs = [0.35, 0.55, 0.8]
    log = "".join(f"drift -40 {vdd} {v:.5f} {1 / (7e8 + 1e8 * v + 1e7 * (vdd > 1.2)):.6e} 55.0\n"
                  for vdd in (1.14, 1.26) for v in vs)
    t = mc.parse_drift(log, -40, vs)
    assert t[(-40, 1.14)] == pytest.approx([7.35e8, 7.55e8, 7.8e8], rel=1e-6)
    assert t[(-40, 1.26)] == pytest.approx([7.45e8, 7.65e8, 7.9e8], rel=1e-6)
    with pytest.raises(mc.ModelCharError):                   # a point missing
        mc.parse_drift("".join(log.splitlines(True)[:-1]), -40, vs)
    with pytest.raises(mc.ModelCharError):                   # rows of the other temperature
        mc.parse_drift(log, 125, vs)
    with pytest.raises(mc.ModelCharError):                   # too few steps a cycle
        mc.parse_drift(log.replace(" 55.0\n", " 30.0\n"), -40, vs)
    with pytest.raises(mc.ModelCharError):                   # a failed meas (empty field)
        mc.parse_drift(log.replace(" 55.0\n", "\n", 1), -40, vs)


def test_drift_deck_sets_the_temperature_and_needs_one_temp_line():
    e = {"header": "* tt\n.temp 27\n.param vdd=1.2\n", "netlist": ""}
    deck = mc.drift_deck(e, 4, [0.35, 0.55, 0.8], -40)
    assert "\n.temp -40\n" in deck and ".temp 27" not in deck
    assert deck.count("alterparam vdd = 1.14") == 3 and deck.count("alterparam vdd = 1.26") == 3
    with pytest.raises(mc.ModelCharError):
        mc.drift_deck({"header": "* tt\n.param vdd=1.2\n", "netlist": ""}, 4, [0.35], -40)


def test_logic_band_search_then_vlo_step():
    # bands 10% apart: band b runs 1000 / 1.1^b MHz at VMID (0.55 V) and 0.95 of that at VLO (0.45 V)
    def freq(band, v):
        return 1000e6 * 1.1 ** -band * (0.95 if v == 0.45 else 1.0)
    # 800 MHz: the search keeps band 2 (826 MHz at VMID); at VLO it runs 785 MHz, below the target: band 2 stays
    assert mc.logic_band(freq, 0.45, 0.55, 800e6) == 2
    # 780 MHz: band 2 runs 785 MHz at VLO, above the target: the next slower band, 3
    assert mc.logic_band(freq, 0.45, 0.55, 780e6) == 3
    # a target above every band: band 0, and no step
    assert mc.logic_band(freq, 0.45, 0.55, 2e9) == 0


def test_first_clear_cycle_skips_the_pfd_wrap():
    t_ref = 20e-9
    # the CI record at slow: -9.955 ns at the hand-over (45 ps from the wrap), then +9.132 ns: starts at the second
    assert mb.first_clear_cycle([-9.955e-9, 9.132e-9, 7.8e-9], 0, t_ref) == 1
    assert mb.first_clear_cycle([9.955e-9, -9.132e-9, 7.8e-9], 0, t_ref) == 1      # the other sign, same answer
    assert mb.first_clear_cycle([-9.0e-9, 9.6e-9], 0, t_ref) == 0                   # 1 ns from the wrap: clear
    assert mb.first_clear_cycle([None, -9.7e-9, 3e-9], 0, t_ref) == 2               # no edge, then 0.3 ns: skipped
    assert mb.first_clear_cycle([1e-9, 2e-9, 9.9e-9, 4e-9], 2, t_ref) == 3         # from k_from on only
    assert mb.first_clear_cycle([9.9e-9, -9.8e-9], 0, t_ref) is None                # none clear
    assert mb.first_clear_cycle([], 0, t_ref) is None
