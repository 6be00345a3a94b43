"""Tests of the model bench's arithmetic (bench/modelchar.py, bench/model.py): known answers, both orders where a
worst is picked, and garbled or missing input, which must fail."""

import math
import re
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

def _reading(f, pct=0.0, spc=60.0, runs=1):
    """The numbers pllbench.settled_point echoes after a row's own words (runs nr spc r0 p1 .. p10) for a ring at f
    over its last 5 periods and f / (1 + pct/100) over the 5 before them."""
    per = [1 / (f / (1 + pct / 100))] * 5 + [1 / f] * 5
    return " ".join(f"{x:.7e}" for x in (runs, 31, spc, 20e-9, *per))


def _osc_log(bands, vs, f, spc=60.0, pct=lambda b, v: 0.0):
    return "\n".join(f"osc {b} {v:.5f} {_reading(f(b, v), pct(b, v), spc)}" for b in bands for v in vs) + "\n"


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
    with pytest.raises(mc.ModelCharError):                   # the old row (a period, steps): no settled reading
        mc.parse_osc("".join(f"osc 0 {v:.5f} {1 / f(0, v):.6e} 60.0\n" for v in vs), [0], vs)


def test_parse_osc_reads_the_settled_window_and_refuses_an_unsettled_point():
    vs = [0.3, 0.5, 0.8]
    f = lambda b, v: 7e8 * (1 + v)                       # noqa: E731
    # the windows 0.03% apart (faster last at 0.3 V, slower at 0.8 V): the last window's frequency, both figures
    pct = lambda b, v: {0.3: 0.03, 0.5: 0.0, 0.8: -0.04}[v]          # noqa: E731
    seen = []
    out = mc.parse_osc(_osc_log([4], vs, f, pct=pct), [4], vs, settle_out=seen)
    assert out[4] == pytest.approx([f(4, v) for v in vs], rel=1e-6)
    assert seen == pytest.approx([0.03, 0.0, -0.04], abs=1e-4)
    # a point still settling after its rerun (rises 16..21 of the extracted ring at tt: 0.14% above the 5 before)
    for p in (0.14, -0.06):
        bad = _osc_log([4], vs, f, pct=lambda b, v, p=p: p if v == 0.5 else 0.0)
        with pytest.raises(mc.ModelCharError, match="not settled"):
            mc.parse_osc(bad, [4], vs)
    # edges not read (the deck's sentinels: too few rises) fail
    sentinel = _osc_log([4], vs, f).replace(" 3.1000000e+01 ", " 9.0000000e+00 ", 1)
    with pytest.raises(mc.ModelCharError, match="rises"):
        mc.parse_osc(sentinel, [4], vs)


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



def test_write_params_partial_table(tmp_path):
    """The loop bench's table: some bands only, written with osc_partial 1; a full table may leave none out."""
    p = mc.read_params((CASES / "model_params_tt.txt").read_text())
    part = dict(p, osc_band={b: p["osc_band"][b] for b in (1, 2, 4, 8)})
    with pytest.raises(mc.ModelCharError):
        mc.write_params(tmp_path / "full.txt", part)                  # not declared partial
    out = tmp_path / "part.txt"
    mc.write_params(out, part, partial=True)
    text = out.read_text()
    assert "osc_partial 1" in text and "osc_band 3 " not in text
    q = mc.read_params(text)
    assert sorted(q["osc_band"]) == [1, 2, 4, 8]
    assert q["osc_band"][4] == pytest.approx(p["osc_band"][4], rel=1e-8)
    with pytest.raises(mc.ModelCharError):
        mc.read_params(text.replace("osc_partial 1", "osc_partial 0"))
    with pytest.raises(mc.ModelCharError):
        mc.read_params(text.replace("osc_partial 1", "osc_partial yes"))
    with pytest.raises(mc.ModelCharError):
        mc.write_params(tmp_path / "none.txt", dict(p, osc_band={}), partial=True)


def test_loop_bands_follow_the_search():
    """The search's four trials at VMID, the band kept and the next slower one: a known answer, a target on a band's
    own frequency (kept: at or above), and a missing trial, which must fail."""
    f_mid = {b: 900e6 * 0.93 ** b for b in range(16)}           # 900, 837, 778, 724, ... MHz
    assert mb.loop_bands(f_mid, 800e6) == [1, 2, 4, 8]            # 8, 4, 2 fail; 1 kept; then 2
    assert mb.loop_bands(f_mid, 700e6) == [2, 3, 4, 8]            # 8, 4 fail; 2 kept (778), 3 (724) kept; then 4
    assert mb.loop_bands(f_mid, f_mid[3]) == [2, 3, 4, 8]          # band 3 exactly at the target is kept
    assert mb.loop_bands(f_mid, 2e9) == [0, 1, 2, 4, 8]          # nothing reaches: band 0, and band 1 next
    assert mb.loop_bands(f_mid, 100e6) == [8, 12, 14, 15]         # every trial passes: 8, 12, 14, 15 kept, the last
    with pytest.raises(mc.ModelCharError):
        mb.loop_bands({b: f for b, f in f_mid.items() if b != 4}, 800e6)


def test_band_table_characterises_a_missing_band(tmp_path, monkeypatch):
    """A band asked of the table that it left out is run (band_curves, here a stand-in that records the call) and
    written to the parameter file; a band outside 0..15 is no band."""
    calls = []

    def curves(e, pool, bands, osc_v, vmid, f_mid, seen):
        calls.append(list(bands))
        return {b: [f_mid[b] * v / vmid for v in osc_v] for b in bands}

    monkeypatch.setattr(mb, "band_curves", curves)
    p = mc.read_params((CASES / "model_params_tt.txt").read_text())
    vs = p["osc_v"]
    vmid = vs[len(vs) // 2]
    f_mid = {b: 800e6 - 20e6 * b for b in range(16)}
    table = mb.BandTable({b: p["osc_band"][b] for b in (1, 2)}, ({}, vs, vmid, f_mid, []))
    params = dict(p, osc_band=table)
    path = tmp_path / "p.txt"
    mc.write_params(path, params, partial=True)
    table.path, table.params = path, params
    assert table[1] == p["osc_band"][1] and calls == []
    assert table[7][vs.index(vmid)] == pytest.approx(660e6)          # run, then read
    assert calls == [[7]]
    assert sorted(mc.read_params(path.read_text())["osc_band"]) == [1, 2, 7]
    assert table[7][0] == pytest.approx(660e6 * vs[0] / vmid) and calls == [[7]]   # not run twice
    with pytest.raises(KeyError):
        table[16]
    with pytest.raises(KeyError):
        table[-1]

def test_band_table_reads_vmid_first_for_a_band_the_search_left_out(monkeypatch):
    """The loop bench's table knows VMID only of its search's bands: a band asked later without one is read at VMID
    first (mid_read, from the nearest band read), then its curve runs from it; a VMID reading that fails to parse
    fails the table."""
    vs = [0.25, 0.4, 0.58, 0.7]
    vmid = 0.58
    f_mid = {b: 900e6 * 0.93 ** b for b in (2, 3, 4, 8)}
    truth = 900e6 * 0.93 ** 0
    reads, calls = [], []
    monkeypatch.setattr(mc, "osc_deck", lambda e, bands, v, per0, band_ratio: (bands, v, per0))
    monkeypatch.setattr(mb.pb, "run", lambda deck, name, folder, minutes: (deck, 0.0))

    def parse(log, bands, v, settle_out=None):
        reads.append(log)
        return {bands[0]: [truth]}

    def curves(e, pool, bands, osc_v, vm, fm, seen):
        calls.append((list(bands), fm[bands[0]]))
        return {b: [fm[b] * x / vm for x in osc_v] for b in bands}

    monkeypatch.setattr(mc, "parse_osc", parse)
    monkeypatch.setattr(mb, "band_curves", curves)
    table = mb.BandTable({b: [f] * 4 for b, f in f_mid.items()}, ({"dir": Path("/nonexistent")}, vs, vmid, f_mid, []))
    assert table[0][vs.index(vmid)] == pytest.approx(truth)
    assert len(reads) == 1 and reads[0][0] == [0] and reads[0][1] == [vmid]
    assert reads[0][2] == pytest.approx(mb.MID_LONG * mb.MID_BAND_RATIO ** -2 / f_mid[2])   # from band 2
    assert calls == [([0], truth)] and f_mid[0] == truth
    table[0]
    assert len(reads) == 1                                               # not read twice

    def garbled(log, bands, v, settle_out=None):
        raise mc.ModelCharError("osc point band 9, 0.58 V missing")

    monkeypatch.setattr(mc, "parse_osc", garbled)
    with pytest.raises(mc.ModelCharError, match="missing"):
        table[9]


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


def test_run_us_known_answers():
    # the settling run: 1.3 x the model's lock time + 2.5 us (fast's 1.92 us: 4.996 us; tt's 2.66 us: 5.958 us),
    # 4.5 us at least and 11 us at most
    assert mb.run_us(1.92) == pytest.approx(4.996)
    assert mb.run_us(2.66) == pytest.approx(5.958)
    assert mb.run_us(0.5) == pytest.approx(4.5)
    assert mb.run_us(8.0) == pytest.approx(11.0)
    # the whole transistor deck: + 1.5 us, within 4-7 us
    assert mb.run_us(1.92, full=True) == pytest.approx(4.0)              # 3.996, below the floor
    assert mb.run_us(2.66, full=True) == pytest.approx(4.958)
    assert mb.run_us(5.0, full=True) == pytest.approx(7.0)
    for bad in (0.0, -1.0, float("nan"), float("inf"), None, "2.0"):
        with pytest.raises(mb.pb.SimError):
            mb.run_us(bad)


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


def test_drift_margin_distinct_pairs_for_the_ramp():
    p = _drift_params()
    # two ends alike: every pair leaves 12.5%; the first worst is an end with itself, the ramp's the other end
    same = {(-40, 1.14): [1.0, 1.0, 1.0], (125, 1.14): [1.0, 1.0, 1.0]}
    assert mc.drift_margin(p, same, 16)[1:3] == ((-40, 1.14), (-40, 1.14))
    got = mc.drift_margin(p, same, 16, distinct=True)
    assert got[0] == pytest.approx(12.5, rel=1e-9) and got[1:3] == ((-40, 1.14), (125, 1.14))
    rev = mc.drift_margin(p, dict(reversed(list(same.items()))), 16, distinct=True)
    assert rev[1:3] == ((125, 1.14), (-40, 1.14))
    assert mc.drift_margin(p, {(27, 1.2): [1.0, 1.0, 1.0]}, 16, distinct=True) is None   # one end: no ramp


def test_parse_drift_rows_and_refusals():
    vs = [0.35, 0.55, 0.8]
    log = "".join(f"drift -40 {vdd} {v:.5f} {_reading(7e8 + 1e8 * v + 1e7 * (vdd > 1.2), spc=55.0)}\n"
                  for vdd in (1.14, 1.26) for v in vs)
    seen = []
    t = mc.parse_drift(log, -40, vs, settle_out=seen)
    assert t[(-40, 1.14)] == pytest.approx([7.35e8, 7.55e8, 7.8e8], rel=1e-6)
    assert t[(-40, 1.26)] == pytest.approx([7.45e8, 7.65e8, 7.9e8], rel=1e-6)
    assert len(seen) == 6 and max(map(abs, seen)) < 1e-4
    with pytest.raises(mc.ModelCharError):                   # a point missing
        mc.parse_drift("".join(log.splitlines(True)[:-1]), -40, vs)
    with pytest.raises(mc.ModelCharError):                   # rows of the other temperature
        mc.parse_drift(log, 125, vs)
    with pytest.raises(mc.ModelCharError):                   # too few steps a cycle
        mc.parse_drift(log.replace(" 5.5000000e+01 ", " 3.0000000e+01 "), -40, vs)
    with pytest.raises(mc.ModelCharError):                   # a value missing (an empty field)
        mc.parse_drift(log.replace(" 5.5000000e+01 ", " ", 1), -40, vs)
    unsettled = log.replace(f"drift -40 1.26 0.55000 {_reading(7.65e8, spc=55.0)}",
                            f"drift -40 1.26 0.55000 {_reading(7.65e8, pct=0.2, spc=55.0)}")
    assert unsettled != log
    with pytest.raises(mc.ModelCharError, match="not settled"):
        mc.parse_drift(unsettled, -40, vs)


def test_osc_deck_starts_from_n1_and_sizes_each_run_by_the_period():
    e = {"header": "* tt\n.temp 27\n.param vdd=1.2\n", "netlist": ""}
    deck = mc.osc_deck(e, [0, 4], [0.3, 0.5, 0.8], 1.0e-9, band_ratio=1.5)
    # the ring's start: N1 held low only (osc_path's N2 at 1.1 V lifts the rail); one .ic line
    assert re.findall(r"(?m)^\.ic .*$", deck) == [".ic v(xr.n1)=0"]
    ctl = deck[deck.index(".control"):]
    # the first band's first point runs 1.5 x per0; each band's first point 1.5 x the last band's first period
    assert "let pfirst = 1e-09\n" in ctl and ctl.count("let per = 1.5*pfirst\n") == 2
    assert ctl.count("let pfirst = per\n") == 2
    # each point: max(14 ns, 4 periods) and 11 periods, read on PH's last 11 rises, rerun twice as long
    assert ctl.count("let tstop = 11*per + 1.4e-08\nif 4*per gt 1.4e-08\n  let tstop = 15*per\nend\n") == 6
    assert ctl.count("meas tran sr") == 6 * 2 * 11 and ctl.count("  let tstop = 2*tstop\n") == 6
    assert 'echo "osc 4 0.80000 $&runs $&nr $&spc $&sr0 $&sp1 ' in ctl and "v(clkout)=" not in ctl
    with pytest.raises(mc.ModelCharError):
        mc.osc_deck(e, [0], [0.5, 0.3], 1e-9)


def test_table_path_refuses_a_changed_osc_path(monkeypatch):
    monkeypatch.setattr(mc, "osc_path", lambda: ["xr a b pll_ring", ".ic v(xr.n1)=0", ".ic v(ph)=0"])
    with pytest.raises(mc.ModelCharError):
        mc.table_path()


def test_drift_deck_sets_the_temperature_and_needs_one_temp_line():
    e = {"header": "* tt\n.temp 27\n.param vdd=1.2\n", "netlist": ""}
    deck = mc.drift_deck(e, 4, [0.35, 0.55, 0.8], -40)
    assert "\n.temp -40\n" in deck and ".temp 27" not in deck
    assert deck.count("alterparam vdd = 1.14") == 3 and deck.count("alterparam vdd = 1.26") == 3
    with pytest.raises(mc.ModelCharError):
        mc.drift_deck({"header": "* tt\n.param vdd=1.2\n", "netlist": ""}, 4, [0.35], -40)


# ---- the drift ramp (RV-9): pllmodel ramp's arguments and figures, and drift_figures' choice of ends ----------------

RAMP_HELD = """# ramp at N = 16: cold start ...
ramp_band = 4
ramp_trim = 3
# ramp: end A to end B ...
ramp_vctrl_min_v = 0.4937
ramp_vctrl_max_v = 0.5852
# ramp far end (linear): ...
ramp_vctrl_v = 0.4937
bw_mhz = 1.2920
pm_deg = 61.61
ramp_lock_kept = 1
ramp_in_w = 1
ramp_held = 1
"""

RAMP_LOST = """ramp_band = 4
ramp_trim = 3
# ramp: NOT HELD: the logic left lock at 217.34 us
ramp_vctrl_min_v = 0.5852
ramp_vctrl_max_v = 1.2000
# ramp: band 4 does not reach 800 MHz at end B anywhere on the table (470..789 MHz): no lock point
ramp_lock_kept = 0
ramp_in_w = 0
ramp_held = 0
"""


def test_ramp_args_order_and_refusals():
    args = mc.ramp_args(16, [0.35, 0.575, 0.8], [1.1, 1.05, 1.0], [0.9, 0.92, 0.94], 150e-6)
    assert args[:3] == ["ramp", "16", "0.00015"]
    assert [float(x) for x in args[3:]] == [0.35, 0.575, 0.8, 1.1, 1.05, 1.0, 0.9, 0.92, 0.94]   # A's, then B's
    with pytest.raises(mc.ModelCharError):
        mc.ramp_args(16, [0.35, 0.8], [1, 1], [1, 1])
    with pytest.raises(mc.ModelCharError):
        mc.ramp_args(9, [0.35, 0.575, 0.8], [1, 1, 1], [1, 1, 1])
    with pytest.raises(mc.ModelCharError):
        mc.ramp_args(16, [0.35, 0.575, 0.8], [1, 1, float("nan")], [1, 1, 1])


def test_parse_ramp_held_and_lost():
    r = mc.parse_ramp(RAMP_HELD)
    assert r["ramp_held"] == 1 and r["ramp_band"] == 4 and r["ramp_vctrl_v"] == pytest.approx(0.4937)
    assert r["bw_mhz"] == pytest.approx(1.292) and r["pm_deg"] == pytest.approx(61.61)
    r = mc.parse_ramp(RAMP_LOST)
    assert r["ramp_held"] == 0 and r["ramp_lock_kept"] == 0 and "bw_mhz" not in r


@pytest.mark.parametrize("bad", [
    RAMP_HELD.replace("ramp_held = 1\n", ""),                                # a key missing
    RAMP_HELD.replace("bw_mhz = 1.2920\n", "bw_mhz = 1.29x0\n"),            # a garbled value
    RAMP_HELD.replace("pm_deg = 61.61\n", ""),                               # held without its far end
    RAMP_HELD.replace("ramp_in_w = 1\n", "ramp_in_w = 0\n"),                # held outside W
    RAMP_HELD.replace("ramp_held = 1\n", "ramp_held = 2\n"),                # a flag not 0 or 1
    RAMP_HELD.replace("ramp_trim = 3\n", "ramp_trim = 3.5\n"),              # trim not whole
    RAMP_LOST + "bw_mhz = 1.3\n",                                            # a far-end figure when not held
    RAMP_LOST + RAMP_LOST,                                                   # two ramps in one output
    RAMP_LOST.replace("ramp_held = 0\n", "ramp held 0\n"),                  # an unparsed line
])
def test_parse_ramp_refuses(bad):
    with pytest.raises(mc.ModelCharError):
        mc.parse_ramp(bad)


def test_drift_figures_ramps_from_the_worst_pair(monkeypatch, capsys, tmp_path):
    """The ramp runs from drift_margin's A to its B (not the reverse), at the worst N and at N = 16, and a ramp that
    is not held prints ramp_held = 0, a plain message and no bw_mhz figure. Cold 7% slow, hot 8% fast on bands 10%
    apart (no band sits exactly on a target): the worst N is 14 (-8.00%), calibrated cold and run hot; N = 16
    (-4.89%) is calibrated hot and run cold, so both orders of the ends are taken."""
    p = _drift_params()
    scale = {-40: 0.93, 125: 1.08}

    def fake_run(deck, name, folder, minutes):
        t = int(name.replace("mc_drift", ""))
        band = int(re.search(r"band (\d+)", deck).group(1))
        rows = []
        for vdd in mc.DRIFT_VDDS:
            for v in (0.35, 0.55, 0.8):
                f = float(np.interp(v, p["osc_v"], p["osc_band"][band])) * scale[t]
                rows.append(f"drift {t} {vdd} {v:.5f} {_reading(f)}")
        return "\n".join(rows) + "\n", None

    calls = []

    def fake_model(e, path, args, minutes=5):
        calls.append(args)
        return RAMP_LOST

    monkeypatch.setattr(mb.pb, "run", fake_run)
    monkeypatch.setattr(mb, "run_model", fake_model)
    e = {"header": "* t\n.temp 27\n.param vdd=1.2\n", "netlist": "", "dir": tmp_path}
    with mb.cf.ThreadPoolExecutor(max_workers=2) as pool:
        mb.drift_figures(e, p, mb.start_drift(e, p, pool))
    out = capsys.readouterr().out
    assert [a[1] for a in calls] == ["14", "16"]
    assert [float(x) for x in calls[0][3:]] == pytest.approx([0.35, 0.55, 0.8] + [0.93] * 3 + [1.08] * 3)
    assert [float(x) for x in calls[1][3:]] == pytest.approx([0.35, 0.55, 0.8] + [1.08] * 3 + [0.93] * 3)
    assert "drift_margin_pct = -8.00" in out and "drift_margin_pct = -4.89" in out
    assert out.count("ramp_held = 0") == 2 and "NOT HELD" in out
    assert not re.search(r"(?m)^bw_mhz = ", out)


def test_drift_figures_held_ramp_adds_the_far_end_to_the_rows(monkeypatch, capsys, tmp_path):
    p = _drift_params()
    monkeypatch.setattr(mb.pb, "run", lambda deck, name, folder, minutes: ("".join(
        f"drift {name[8:]} {vdd} {v:.5f} {_reading(float(np.interp(v, p['osc_v'], p['osc_band'][0])))}\n"
        for vdd in mc.DRIFT_VDDS for v in (0.35, 0.55, 0.8)), None))
    monkeypatch.setattr(mb, "run_model", lambda e, path, args, minutes=5: RAMP_HELD)
    e = {"header": "* t\n.temp 27\n", "netlist": "", "dir": tmp_path}
    with mb.cf.ThreadPoolExecutor(max_workers=2) as pool:
        mb.drift_figures(e, p, mb.start_drift(e, p, pool))
    out = capsys.readouterr().out
    assert re.search(r"(?m)^bw_mhz = 1.292$", out) and re.search(r"(?m)^pm_deg = 61.61$", out)
    assert "ramp_held = 1" in out and "NOT HELD" not in out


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


# ---- the tuning path (RV-8): its lag from two copies' edges, the rail, the fit ---------------------------------------

def _edges(phase, t_end, dt=1e-12):
    """Rising edges (s) where a phase (cycles, rising) passes each whole count, on a fine grid."""
    t = np.arange(0, t_end, dt)
    ph = phase(t)
    k = np.arange(math.ceil(ph[0]), math.floor(ph[-1]) + 1)
    return np.interp(k, ph, t)


def _pair(tau, df, f0=800e6, drift=0.0, t_step=mc.TUNE_STEP, t_end=mc.TUNE_STOP):
    """Edges of a held copy at f0 and of a copy that steps by df at t_step behind a pole of tau; both share a slow
    drift (cycles/s^2)."""
    base = lambda t: f0 * t + drift * t * t + 0.3  # noqa: E731

    def stepped(t):
        u = np.maximum(t - t_step, 0.0)
        return base(t) + df * (u - tau * (1 - np.exp(-u / tau)))
    return _edges(base, t_end), _edges(stepped, t_end)


@pytest.mark.parametrize("df", [16e6, -16e6])
def test_tuning_lag_reads_a_known_pole_either_way(df):
    ref, step = _pair(6e-9, df)
    tau_g, f0, f1 = mc.tuning_lag(ref, step, mc.TUNE_STEP)
    assert tau_g == pytest.approx(6e-9, rel=0.01)            # not 3 or 12 ns, not negative for a step down
    assert f0 == pytest.approx(800e6, rel=1e-6) and f1 - f0 == pytest.approx(df, rel=0.01)


def test_tuning_lag_takes_out_a_drift_that_both_copies_share():
    # a drift of 1 MHz/us over the run: read on one copy alone it would bias the lag by ns
    ref, step = _pair(6e-9, 16e6, drift=0.5e12 * 1)
    assert mc.tuning_lag(ref, step, mc.TUNE_STEP)[0] == pytest.approx(6e-9, rel=0.01)


def test_tuning_lag_refuses_bad_edges():
    ref, step = _pair(6e-9, 16e6)
    with pytest.raises(mc.ModelCharError):
        mc.tuning_lag(ref + 5e-12, step, mc.TUNE_STEP)          # not the same start
    with pytest.raises(mc.ModelCharError):
        mc.tuning_lag(ref, step[step < 110e-9], mc.TUNE_STEP)   # too few edges late after the step
    r0, s0 = _pair(6e-9, 0.8e6)
    with pytest.raises(mc.ModelCharError):
        mc.tuning_lag(r0, s0, mc.TUNE_STEP)                     # a step of 0.1%: too small to read
    with pytest.raises(mc.ModelCharError):
        mc.tuning_lag(ref[::-1], step, mc.TUNE_STEP)            # not rising


def test_tune_ops_reads_the_ring_and_the_source_conductance():
    # XMS 312.7 uA at (0.538 V, 0.7545 V), 316.0 uA at (0.558 V, 0.7560 V): g_ring = 3.3 uA / 1.5 mV = 2.2 mS;
    # 5 mV more on the rail at 0.538 V takes 0.125 uA off XMS: g_ds = 25 uS
    rows = [(0.538, 0.7545, 312.7e-6), (0.558, 0.7560, 316.0e-6), (0.538, 0.7595, 312.575e-6)]
    i0, i1, g_ring, g_ds = mc.tune_ops(rows, 0.538, 0.558)
    assert g_ring == pytest.approx(2.2e-3, rel=1e-6) and g_ds == pytest.approx(25e-6, rel=1e-6)
    with pytest.raises(mc.ModelCharError):
        mc.tune_ops(rows[::-1], 0.538, 0.558)                   # rows out of order
    with pytest.raises(mc.ModelCharError):
        mc.tune_ops(rows[:2], 0.538, 0.558)                     # a row missing
    with pytest.raises(mc.ModelCharError):
        mc.tune_ops([rows[0], (0.558, 0.7560, 310e-6), rows[2]], 0.538, 0.558)   # current falls with VCTRL


def _ac_rows(g, poles, f=None):
    f = np.logspace(5, 8, 31) if f is None else f
    h = g * np.prod([1 / (1 + 2j * math.pi * f * p) for p in poles], axis=0)
    return [(x, y.real, y.imag) for x, y in zip(f, h)]


def test_fit_pole_delay_recovers_a_known_pole_and_delay():
    f = np.logspace(5, math.log10(4e6), 30)
    w = 2 * math.pi * f
    tp, td = mc.fit_pole_delay(f, -np.arctan(w * 5e-9) - w * 2e-9)
    assert tp == pytest.approx(5e-9, rel=0.02) and td == pytest.approx(2e-9, rel=0.05)
    tp, td = mc.fit_pole_delay(f, -w * 7e-9)                    # a pure delay: no pole
    assert tp < 0.1e-9 and td == pytest.approx(7e-9, rel=0.02)
    with pytest.raises(mc.ModelCharError):
        mc.fit_pole_delay(f[f > 5e6], np.zeros(0))


def test_tuning_path_splits_the_lag_between_the_v_to_i_and_the_rail():
    # the V-to-I a pole of 6 ns (.ac), the whole path 8 ns (step): the rail 2 ns; with g_ring 2.2 mS and g_ds
    # 25 uS, C_rail = 2.225 mS x 2 ns = 4.45 pF; the fitted pole and delay carry 8 ns between them
    ref, step = _pair(8e-9, 16e6)
    rows = [(0.538, 0.7545, 312.7e-6), (0.558, 0.7560, 316.0e-6), (0.538, 0.7595, 312.575e-6)]
    tp = mc.tuning_path(ref, step, mc.TUNE_STEP, rows, _ac_rows(168e-6, [6e-9]), 0.538, 0.558)
    assert tp["tau_vi"] == pytest.approx(6e-9, rel=0.01) and tp["tau_rail"] == pytest.approx(2e-9, rel=0.05)
    assert tp["c_rail"] == pytest.approx(4.45e-12, rel=0.05) and tp["g_vi"] == pytest.approx(168e-6, rel=1e-4)
    assert tp["tau_p"] + tp["tau_d"] == pytest.approx(8e-9, rel=0.05)     # a least-squares fit to 4 MHz: 7.7 ns
    ph, fit = mc.check_fit(tp, 1.8e6)
    w = 2 * math.pi * 1.8e6
    assert ph == pytest.approx(-math.degrees(math.atan(w * 6e-9) + math.atan(w * 2e-9)), abs=0.05)
    assert fit == pytest.approx(ph, abs=0.1)
    # the step holding less lag than the V-to-I alone: the two reads disagree
    with pytest.raises(mc.ModelCharError):
        mc.tuning_path(*_pair(4e-9, 16e6), mc.TUNE_STEP, rows, _ac_rows(168e-6, [6e-9]), 0.538, 0.558)


def test_check_fit_refuses_a_fit_off_at_the_crossover():
    f = np.logspace(5, 8, 31)
    tp = {"f": f, "phase": -np.arctan(2 * math.pi * f * 8e-9), "tau_p": 0.0, "tau_d": 4e-9}
    with pytest.raises(mc.ModelCharError):
        mc.check_fit(tp, 1.8e6)                                  # 4 ns of delay for an 8 ns pole: 2.6 deg off
    with pytest.raises(mc.ModelCharError):
        mc.check_fit(dict(tp, tau_d=8e-9), 200e6)                # outside the .ac's range


def test_path_transfer_refuses_garbled_rows():
    rows = _ac_rows(168e-6, [6e-9])
    assert mc.path_transfer(rows)[1][0].real == pytest.approx(168e-6, rel=1e-3)
    with pytest.raises(mc.ModelCharError):
        mc.path_transfer(rows[:5])                               # too few
    with pytest.raises(mc.ModelCharError):
        mc.path_transfer([(f, -a, -b) for f, a, b in rows])      # a negative gain: a swapped meter
    with pytest.raises(mc.ModelCharError):
        mc.path_transfer(rows[::-1])                             # not ascending


def test_tune_deck_runs_two_copies_with_their_own_band_lines():
    e = {"vdd": 1.2, "header": "* tt\n", "netlist": "* cells\n"}
    deck = mc.tune_deck(e, 2, 0.5, "sg13_lv_pmos w=48u l=2u", 1.25e-9)
    sub = deck[deck.index(".subckt tunepath"):deck.index(".ends tunepath")]
    assert all(f"vb{i} " in sub and f"rb{i} " in sub for i in range(4))   # band lines in each copy, not shared
    assert "xa vca_t clka vdd vddr tunepath" in deck and "xs vcs_t clks vdd vddr tunepath" in deck
    assert "v(xa.xr.n1)=0" in deck and "v(xs.xr.n1)=0" in deck
    assert "vts vcs_t 0 pwl(0 0.490000" in deck and "0.510000)" in deck   # +-TUNE_DV/2 about the lock point
    assert "vta vca_t 0 dc 0.490000" in deck and "xms2 vrm vbp2 vdd vdd sg13_lv_pmos w=48u l=2u" in deck
    with pytest.raises(mc.ModelCharError):
        mc.tune_deck(e, 2, 0.5, "x", 5e-9)                       # a period too long for the windows


def test_params_carry_the_pulse_limit_and_refuse_a_missing_or_bad_one(tmp_path):
    """pfd_limit (RV-10): one time in s, required, positive and under a REF period, written and read back."""
    text = (CASES / "model_params_tt.txt").read_text()
    p = mc.read_params(text)
    assert p["pfd_limit"] == pytest.approx(4.3e-9, rel=1e-12)
    out = tmp_path / "p.txt"
    mc.write_params(out, dict(p, pfd_limit=5.61e-9))
    assert "\npfd_limit 5.61e-09\n" in out.read_text()
    assert mc.read_params(out.read_text())["pfd_limit"] == pytest.approx(5.61e-9, rel=1e-9)
    for bad in ("", "pfd_limit 4.3n\n", "pfd_limit 0\n", "pfd_limit -4.3e-9\n", "pfd_limit 4.3e-9 5e-9\n",
                "pfd_limit 25e-9\n", "pfd_limit 4.3e-9\npfd_limit 4.3e-9\n"):
        with pytest.raises(mc.ModelCharError):
            mc.read_params(text.replace("pfd_limit 4.3e-9\n", bad))
    for bad in (0.0, -4.3e-9, 20e-9, float("nan"), None):
        with pytest.raises(mc.ModelCharError):
            mc.write_params(tmp_path / "bad.txt", dict(p, pfd_limit=bad))
    with pytest.raises(KeyError):
        mc.write_params(tmp_path / "bad.txt", {k: v for k, v in p.items() if k != "pfd_limit"})


def test_params_carry_the_tuning_path_and_refuse_a_negative_one(tmp_path):
    p = mc.read_params((CASES / "model_params_tt.txt").read_text())
    assert p["tune_pole"] == pytest.approx(7.3e-9) and p["tune_delay"] == 0
    text = (CASES / "model_params_tt.txt").read_text()
    with pytest.raises(mc.ModelCharError):
        mc.read_params(text.replace("tune_delay 0\n", "tune_delay -1e-9\n"))
    with pytest.raises(mc.ModelCharError):
        mc.read_params(text.replace("tune_delay 0\n", ""))


def test_pfd_phases_follows_the_pfd_past_half_a_period():
    t_ref = 20e-9
    # the CI run of commit 67ea345 at slow: the record wraps, the PFD pumps UP (VC rising) all the way
    pe = [9.905e-9, -9.164e-9, -9.320e-9, -9.988e-9, 9.231e-9, 8.447e-9]
    up = [0.2, 0.07, 0.02, 0.001, -0.007, -0.007]
    got = mb.pfd_phases(pe, 0, t_ref, up)
    assert [round(x * 1e12) for x in got] == [9905, 10836, 10680, 10012, 9231, 8447]
    assert mb.first_clear_cycle(got, 0, t_ref) == 4
    # the mirror image (FB leading, DN): the same answer with the signs swapped
    got = mb.pfd_phases([-x for x in pe], 0, t_ref, [-m for m in up])
    assert [round(x * 1e12) for x in got] == [-9905, -10836, -10680, -10012, -9231, -8447]
    # the first value takes the PFD's sign: recorded -9.955 ns with VC rising is +10.045 ns
    got = mb.pfd_phases([-9.955e-9, 9.132e-9, 7.8e-9], 0, t_ref, [0.1, -0.01, -0.01])
    assert [round(x * 1e12) for x in got] == [10045, 9132, 7800]
    # VC falling: recorded -9.955 ns stays, and the record's +9.132 ns is then -10.868 ns
    got = mb.pfd_phases([-9.955e-9, 9.132e-9], 0, t_ref, [-0.1, -0.01])
    assert [round(x * 1e12) for x in got] == [-9955, -10868]


def test_pfd_phases_keeps_gaps_and_earlier_cycles():
    t_ref = 20e-9
    got = mb.pfd_phases([5e-9, -9.9e-9, None, 9.8e-9, 9.0e-9], 1, t_ref, [0, 0.1, 0, 0, 0])
    assert got[0] == 5e-9                                  # before k_from: as recorded
    assert round(got[1] * 1e12) == 10100 and got[2] is None
    assert round(got[3] * 1e12) == 9800 and round(got[4] * 1e12) == 9000
    assert mb.pfd_phases([], 0, t_ref, []) == []
    assert [round(x * 1e12) for x in mb.pfd_phases([3e-9, 2e-9], 0, t_ref, [])] == [3000, 2000]   # no moves: as recorded


def test_pfd_phases_refuses_a_bad_period():
    for bad in (0.0, -20e-9, float("nan")):
        with pytest.raises(mc.ModelCharError):
            mb.pfd_phases([1e-9], 0, bad, [0.1])


def test_search_mid_reads_the_search_s_bands_one_at_a_time(monkeypatch):
    """The loop bench's search at VMID: the trials in the logic's order (8, 4, 2, 1 for 800 MHz on a table falling 7% a
    band), then the bands loop_bands adds; each read once; the first from MID_FIRST_PER, each later one from the
    nearest band read (MID_LONG x MID_BAND_RATIO a band); a reading that fails to parse fails the search."""
    f_mid = {b: 900e6 * 0.93 ** b for b in range(16)}
    reads = []
    monkeypatch.setattr(mc, "osc_deck", lambda e, bands, vs, per0, band_ratio: (bands, per0, band_ratio))
    monkeypatch.setattr(mb.pb, "run", lambda deck, name, folder, minutes: (deck, 0.0))

    def parse(log, bands, vs, settle_out=None):
        (band,), per0, ratio = log
        assert bands == [band] and ratio == 1.0
        reads.append((band, per0))
        settle_out.append(0.01)
        return {band: [f_mid[band]]}

    monkeypatch.setattr(mc, "parse_osc", parse)
    seen = []
    got = mb.search_mid({"dir": Path("/nonexistent")}, 0.58, 800e6, seen)
    assert [b for b, _ in reads] == [8, 4, 2, 1]
    assert sorted(got) == mb.loop_bands(f_mid, 800e6) == [1, 2, 4, 8]
    assert got[2] == f_mid[2] and len(seen) == 4
    assert reads[0][1] == mb.MID_FIRST_PER
    assert reads[1][1] == pytest.approx(mb.MID_LONG * mb.MID_BAND_RATIO ** -4 / f_mid[8])    # band 4 from band 8
    assert reads[3][1] == pytest.approx(mb.MID_LONG * mb.MID_BAND_RATIO ** -1 / f_mid[2])    # band 1 from band 2
    reads.clear()
    mb.search_mid({"dir": Path("/nonexistent")}, 0.58, 2e9, [])                # nothing reaches 2 GHz: band 0, then 1
    assert [b for b, _ in reads] == [8, 4, 2, 1, 0]

    def garbled(log, bands, vs, settle_out=None):
        raise mc.ModelCharError("osc point band 8, 0.58 V missing")

    monkeypatch.setattr(mc, "parse_osc", garbled)
    with pytest.raises(mc.ModelCharError, match="missing"):
        mb.search_mid({"dir": Path("/nonexistent")}, 0.58, 800e6, [])


def test_blocks_deck_parts_hold_the_whole_deck_s_reads():
    """The blocks deck in two parts: the taps part holds the operating point, the tap sweeps and the AC point and no
    trim; the trims part the lock aid's and the trims' operating points and no tap; both hold the same circuit; an
    unknown part fails."""
    e = {"header": "* t\n.param vdd=1.2\n", "netlist": "", "vdd": 1.2}
    whole, taps, trims = mc.blocks_deck(e), mc.blocks_deck(e, "taps"), mc.blocks_deck(e, "trims")
    ctl = lambda deck: deck.split(".control\n", 1)[1]
    circuit = lambda deck: deck.split(".control\n", 1)[0]
    assert circuit(taps) == circuit(trims) == circuit(whole)
    assert 'echo "taps' in ctl(taps) and "tapdc 3" in ctl(taps) and "ac lin" in ctl(taps)
    assert "trimup" not in ctl(taps) and "isup" not in ctl(taps)
    assert "trimup 7" in ctl(trims) and "isdn" in ctl(trims) and "tapdc" not in ctl(trims) and "ac lin" not in ctl(trims)
    body = lambda deck: [ln for ln in ctl(deck).splitlines() if ln not in ("set num_threads=1", ".endc", ".end")]
    assert body(taps) + body(trims) == body(whole)
    with pytest.raises(mc.ModelCharError):
        mc.blocks_deck(e, "filter")
