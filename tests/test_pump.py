"""Short tests of bench/pump.py (no ngspice needed): the worse of the two views for each row figure, each view's
figures, the two views of a netlist, the runs side by side, and the bench's choice of view for each deck."""
import math
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllbench as pb  # noqa: E402
import pump  # noqa: E402
import pumpchar as pc  # noqa: E402
import views  # noqa: E402

PS = 1e-12


def figs(spe, slope, dz):
    return {"spe_signed_ps": spe, "spe_ps": abs(spe), "slope_pct": slope, "deadzone_ps": dz}


# ---- the worse of the views -----------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_spe_is_the_larger_magnitude_with_its_sign_in_either_order(order):
    a, b = figs(-46.4, 100, 0), figs(31.6, 100, 0)
    row = pump.worse(dict(zip(order, (a, b))))
    assert row["spe_signed_ps"] == -46.4 and row["spe_ps"] == 46.4
    row = pump.worse(dict(zip(order, (b, a))))
    assert row["spe_signed_ps"] == -46.4 and row["spe_ps"] == 46.4
    assert pump.worse(dict(zip(order, (figs(12.0, 100, 0), figs(-6.0, 100, 0)))))["spe_signed_ps"] == 12.0


@pytest.mark.parametrize("low, high, worst", [(95.0, 103.7, 95.0),      # 5 below against 3.7 above
                                              (98.0, 103.7, 103.7),     # 2 below against 3.7 above
                                              (88.0, 112.5, 112.5)])
def test_slope_is_the_one_farther_from_100_in_either_order(low, high, worst):
    for pair in ((low, high), (high, low)):
        row = pump.worse({"slow": figs(1, pair[0], 0), "fast": figs(1, pair[1], 0)})
        assert row["slope_pct"] == worst


def test_deadzone_is_the_larger_in_either_order():
    for pair in ((0.0, 25.0), (25.0, 0.0)):
        assert pump.worse({"slow": figs(1, 100, pair[0]), "fast": figs(1, 100, pair[1])})["deadzone_ps"] == 25.0


def test_each_figure_from_its_own_worse_view():
    row = pump.worse({"slow": figs(40.0, 101.0, 0.0), "fast": figs(-10.0, 94.0, 50.0)})
    assert row == {"spe_signed_ps": 40.0, "spe_ps": 40.0, "slope_pct": 94.0, "deadzone_ps": 50.0}


def test_one_view_is_its_own_row():
    assert pump.worse({pump.ONE: figs(-7.3, 103.5, 0.0)}) == figs(-7.3, 103.5, 0.0)


@pytest.mark.parametrize("key", ["spe_signed_ps", "slope_pct", "deadzone_ps"])
@pytest.mark.parametrize("bad", ["missing", None, math.nan, math.inf, "46.4", True])
def test_worse_refuses_a_missing_or_garbled_figure_of_either_view(key, bad):
    for view in ("slow", "fast"):
        per = {"slow": figs(10, 100, 0), "fast": figs(20, 100, 0)}
        if bad == "missing":
            del per[view][key]
        else:
            per[view][key] = bad
        with pytest.raises(ValueError):
            pump.worse(per)


@pytest.mark.parametrize("per", [{}, {"slow": figs(1, 100, 0), "fast": None}])
def test_worse_refuses_a_missing_view(per):
    with pytest.raises(ValueError):
        pump.worse(per)


# ---- one view's figures ---------------------------------------------------------------------------------------

def test_view_figures_known_answer():
    r = {"zero": -7.31 * PS, "icp": 27.2e-6, "slope": 0.5 * 27.2e-6, "deadzone": 25 * PS}
    f = pump.view_figures(r)
    assert f["spe_signed_ps"] == pytest.approx(-7.31) and f["spe_ps"] == pytest.approx(7.31)
    assert f["slope_pct"] == pytest.approx(50.0)          # half of Icp: neither 100 nor 200
    assert f["deadzone_ps"] == pytest.approx(25.0)


@pytest.mark.parametrize("key, bad", [("zero", None), ("icp", 0.0), ("icp", -27e-6), ("slope", math.nan),
                                      ("deadzone", None)])
def test_view_figures_refuse_a_missing_or_garbled_value(key, bad):
    r = {"zero": 5 * PS, "icp": 27e-6, "slope": 27e-6, "deadzone": 0.0}
    r[key] = bad
    with pytest.raises(ValueError):
        pump.view_figures(r)
    del r[key]
    with pytest.raises(ValueError):
        pump.view_figures(r)


# ---- the two views of a netlist -------------------------------------------------------------------------------

EXTRACTED = """* cells: the pump and the ring extracted (slower view), a schematic beside them
.subckt pll_cp UP DN VCTRL VDD VSS
X0 VCTRL UP VDD VDD sg13_lv_pmos w=4u l=0.5u pre_layout=1 m=4
X1 VCTRL DN VSS VSS sg13_lv_nmos w=2u l=0.5u pre_layout=1
X2 VCTRL VSS cap_cmim l=25.8u w=25.8u
Cw0 UP DN 1.3e-15
.ends
.subckt pll_ring VBP VDD VSS
X0 VDD VBP vr VDD sg13_lv_pmos w=8u l=2u pre_layout=1 m=16
.ends
.subckt pll_vi A VDD VSS
XM1 A A VSS VSS sg13_lv_nmos w=1u l=1u
.ends
"""


def _blank(text):
    return [re.sub(r"pre_layout=[01]", "pre_layout=?", line) for line in text.splitlines()]


def test_two_views_hold_the_same_lines_in_the_same_order():
    nets = pump.view_netlists(EXTRACTED)
    assert list(nets) == ["slow", "fast"]                 # the slower first: the lock point's view
    assert nets["slow"] == EXTRACTED
    assert _blank(nets["fast"]) == _blank(EXTRACTED)
    assert views.count(nets["fast"]) == (4, 3) and "pre_layout=1" not in nets["fast"]
    assert "XM1 A A VSS VSS sg13_lv_nmos w=1u l=1u" in nets["fast"].splitlines()


def test_a_faster_netlist_gives_the_slower_view_too():
    fast = views.set_view(EXTRACTED, views.FAST)
    nets = pump.view_netlists(fast)
    assert nets["slow"] == EXTRACTED and nets["fast"] == fast


def test_a_schematic_has_one_view():
    text = (ROOT / "spice/pll_cp.spice").read_text()
    assert pump.view_netlists(text) == {pump.ONE: text}


def test_a_pre_layout_other_than_0_or_1_fails():
    with pytest.raises(ValueError):
        pump.view_netlists(EXTRACTED.replace("pre_layout=1 m=4", "pre_layout=2 m=4"))


# ---- side by side ---------------------------------------------------------------------------------------------

def test_side_by_side_runs_two_at_once_and_keeps_the_order():
    running, most, lock = [0], [0], threading.Lock()

    def job(k, secs):
        def run():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(secs)
            with lock:
                running[0] -= 1
            return k
        return run

    assert pump.side_by_side([job(0, 0.2), job(1, 0.05), job(2, 0.05), job(3, 0.01)]) == [0, 1, 2, 3]
    assert most[0] == 2


def test_side_by_side_raises_a_failure_and_starts_no_more():
    started = []

    def ok(k):
        return lambda: (started.append(k), time.sleep(0.1), k)[2]

    def bad():
        raise pb.SimError("sweep_fast_4: ngspice failed")

    with pytest.raises(pb.SimError):
        pump.side_by_side([ok(0), bad, ok(2), ok(3), ok(4)])
    assert 4 not in started


# ---- the bench with its runs replaced: which view each deck takes ---------------------------------------------

def fake_sweep(zeros, calls):
    """pumpchar.sweep replaced: the crossing of the view the deck's netlist holds (by its pre_layout)."""
    def sweep(e, vctrl, trim=4, tag="sweep"):
        net = e["netlist"]
        view = "slow" if "pre_layout=1" in net else "fast" if "pre_layout=0" in net else pump.ONE
        calls.append((tag, view, net))
        z, slope, dz = zeros[view]
        return {"vctrl": vctrl, "trim": trim, "zero": z, "icp": 27e-6, "idn": 27.1e-6, "slope": slope * 27e-6,
                "deadzone": dz, "pfd_reset": 218e-12, "pfd_delay": 278e-12, "seconds": 1.0}
    return sweep


@pytest.fixture
def bench(tmp_path, monkeypatch):
    def setup(netlist, zeros):
        (tmp_path / "header.spice").write_text("* header\n")
        (tmp_path / "cells.spice").write_text(netlist)
        for key, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                           ("DIR", tmp_path), ("VDD", "1.2"), ("CORNER", "tt")):
            monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
        calls = []

        def lock_point(e, n, tmax=None, settle_out=None, quick_search=False):
            calls.append(("lock", e["netlist"]))
            calls.append(("quick", quick_search))
            settle_out.append(0.01)
            return 1, 0.6, {0.35: 6.8e8, 0.575: 7.9e8, 0.8: 8.8e8}

        monkeypatch.setattr(pb, "lock_point", lock_point)
        monkeypatch.setattr(pc, "sweep", fake_sweep(zeros, calls))
        monkeypatch.setattr(pc, "ripple", lambda e, v, phase, trim=4, cycles=8: (
            calls.append(("ripple", phase, e["netlist"], cycles)), (60e-6, 1e3))[1])
        monkeypatch.setattr(pc, "icp_at", lambda e, vs, trims=(4,): (
            calls.append(("icp", e["netlist"])), {(4, v): (27e-6, 27.1e-6) for v in vs})[1])
        monkeypatch.setattr(pc, "fc_currents", lambda e, vc: (calls.append(("fc", e["netlist"])), (38e-6, 38e-6))[1])
        monkeypatch.setattr(pc, "pulse_limit", lambda e, v, tag="tlim": (
            calls.append(("tlim", v, e["netlist"])), (4.31e-9, 4.36e-9))[1])
        return calls
    return setup


def printed(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.strip().splitlines())}


@pytest.mark.parametrize("slow, fast", [((-46.4 * PS, 1.037, 0.0), (31.6 * PS, 0.95, 25 * PS)),
                                        ((31.6 * PS, 0.95, 25 * PS), (-46.4 * PS, 1.037, 0.0))])
def test_main_prints_both_views_and_the_worse(bench, capsys, slow, fast):
    calls = bench(EXTRACTED, {"slow": slow, "fast": fast})
    pump.main()
    f = printed(capsys.readouterr().out)
    assert f["views"] == 2
    assert f["spe_ps"] == 46.4 and f["spe_signed_ps"] == -46.4
    assert f["slope_pct"] == 95.0 and f["deadzone_ps"] == 25.0
    assert f["spe_slow_ps"] == pytest.approx(abs(slow[0]) / PS) and f["spe_fast_ps"] == pytest.approx(abs(fast[0]) / PS)
    assert f["spe_signed_fast_ps"] == pytest.approx(fast[0] / PS)
    assert f["slope_slow_pct"] == pytest.approx(100 * slow[1]) and f["slope_fast_pct"] == pytest.approx(100 * fast[1])
    assert f["deadzone_fast_ps"] == pytest.approx(fast[2] / PS)
    for key in ("lock_band", "v_lock_mv", "kvco_mhz_per_v", "icp_ua", "idn_ua", "pfd_reset_ps", "pfd_delay_ps",
                "iup_ua_at_575mv", "mismatch_pct", "is_up_ua", "is_dn_ua", "ripple_a1_uv", "spur_dbc", "sweep_s"):
        assert key in f                                   # every figure of the one-view bench is still printed
    sweeps = {tag: (view, net) for tag, view, net in (c for c in calls if len(c) == 3 and c[0].startswith("sweep"))}
    assert set(sweeps) == {"sweep_slow", "sweep_fast"}
    assert sweeps["sweep_slow"][0] == "slow" and sweeps["sweep_fast"][0] == "fast"
    assert _blank(sweeps["sweep_slow"][1]) == _blank(sweeps["sweep_fast"][1])   # one chip: the same lines
    rip = [c for c in calls if c[0] == "ripple"]
    assert len(rip) == 1 and rip[0][1] == slow[0] and rip[0][2] == EXTRACTED   # at the slower view's crossing
    assert rip[0][3] == 8                                 # the nominal run's ripple: its 8 cycles
    for name in ("lock", "icp", "fc"):
        assert [c[-1] for c in calls if c[0] == name] == [EXTRACTED]           # on the slower view
    # the PFD's pulse limit: once, on the slower view at the lock point, UP's and DN's widths in ns
    assert [c[1:] for c in calls if c[0] == "tlim"] == [(0.6, EXTRACTED)]
    assert f["tlim_up_ns"] == 4.31 and f["tlim_dn_ns"] == 4.36


def test_main_on_a_schematic_runs_one_view(bench, capsys):
    text = (ROOT / "spice/pll_cp.spice").read_text()
    calls = bench(text, {pump.ONE: (-7.3 * PS, 1.035, 0.0)})
    pump.main()
    f = printed(capsys.readouterr().out)
    assert f["views"] == 1 and f["spe_ps"] == 7.3 and f["slope_pct"] == 103.5
    assert not any(k.endswith(("_slow_ps", "_fast_ps")) for k in f)
    assert [c[0] for c in calls if c[0].startswith("sweep")] == ["sweep"]
    assert f["tlim_up_ns"] == 4.31 and [c[0] for c in calls].count("tlim") == 1


def test_a_mismatch_sample_runs_no_pulse_limit(bench, capsys, tmp_path, monkeypatch):
    calls = bench(EXTRACTED, {})
    (tmp_path / "header.spice").write_text(".lib /x/cornerMOSlv.lib mos_tt_mismatch\n.option seed=3\n")
    monkeypatch.setattr(pc, "zero_sweep", lambda e, v, trim=4, tag="zero": {"zero": 5 * PS, "seconds": 1.0, "decks": 1})
    pump.main()
    f = printed(capsys.readouterr().out)
    assert f["mismatch_seed"] == 3 and "tlim_up_ns" not in f and "tlim_dn_ns" not in f
    assert not any(c[0] == "tlim" for c in calls)
    assert [c[3] for c in calls if c[0] == "ripple"] == [8] and "spur_dbc" in f   # the nominal run's ripple
    assert [c[1] for c in calls if c[0] == "quick"] == [True]   # a sample's search: quick reads


def test_the_nominal_run_searches_as_before(bench, capsys):
    calls = bench(EXTRACTED, {"slow": (5 * PS, 1.0, 0.0), "fast": (5 * PS, 1.0, 0.0)})
    pump.main()
    assert [c[1] for c in calls if c[0] == "quick"] == [False]


def test_main_fails_when_a_view_fails(bench, monkeypatch):
    bench(EXTRACTED, {"slow": (5 * PS, 1.0, 0.0), "fast": (5 * PS, 1.0, 0.0)})
    good = pc.sweep

    def sweep(e, vctrl, trim=4, tag="sweep"):
        if tag == "sweep_fast":
            raise pb.SimError("sweep_fast_4: ngspice failed")
        return good(e, vctrl, trim, tag)
    monkeypatch.setattr(pc, "sweep", sweep)
    with pytest.raises(pb.SimError):
        pump.main()


def test_the_bench_exits_non_zero_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "bench/pump.py")], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_" in done.stderr
