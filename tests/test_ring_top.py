"""Short tests of bench/ring_top.py (no ngspice, build artifacts or kit needed): one point on each view of the
configuration's pll_ring, the decks side by side, fmax_mhz the smaller of the two in either order, a point not
settled run again and a failed one failing, and a schematic run once."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllbench as pb  # noqa: E402
import ring  # noqa: E402
import ring_top as rt  # noqa: E402

NS = 1e-9
# a stand-in for the extracted ring as signoff/ring.toml gives it (Magic's, pre_layout=0)
EXTRACTED = (".subckt pll_ring VBP VBN B0 B1 B2 B3 PH VDD VSS\n"
             "X0 PH n1 VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0\n"
             "X1 PH n1 VDD VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0\n.ends\n")


def view_of(deck):
    got = set(re.findall(r"^X\S* .*sg13_lv_[np]mos .*pre_layout=([01])", deck, re.M))
    return {"1": "slow", "0": "fast"}[got.pop()] if got else "schematic"


def log(period, early=None, vdd=1.2, temp=-40.0, steps=58.0, ir=-5.1e-4):
    """The deck's echo lines for its one point (band 0 at 0.80 V): five periods of `early`, then five of `period`."""
    early = early or period
    itc = 1e-3 / (1 + 1e-3 * (temp - 27))
    per = [early] * 5 + [period] * 5
    return "\n".join([f"ring_pt 0 30 {period / steps:.6g} {period:.6g} {vdd:.6g} {temp:.6g} {itc:.6g}",
                      f"ring_rises 0 2e-08 " + " ".join(f"{p:.6g}" for p in per),
                      f"ring_amps 0 5e-05 {ir:.6g}", "ring_src 0 0.8 0"])


def runner(periods, decks):
    """ngspice replaced: each view's deck answers with the period of periods[view] (a list: one per run)."""
    def run(deck, name, folder, minutes=30):
        decks.append((name, deck))
        got = periods[view_of(deck)]
        return (got.pop(0) if isinstance(got, list) else log(got)), 1.0
    return run


# ---- the deck -------------------------------------------------------------------------------------------------

def test_the_point_is_band_0_at_0_80_v_from_a_probe():
    p = rt.point(-40.0, 1.2)
    assert (p.band, p.vc, p.vdd, p.est, p.rises) == (0, 0.80, 1.2, "probe", ring.rises_wanted(0, -40.0))
    ctl = ring.control([p]).splitlines()
    assert "reset" not in ctl and not any(line.startswith("alterparam") for line in ctl)
    for own in ("alter vc dc = 0.800000", "alter vdd dc = 1.200000", "alter vddr dc = 1.200000",
                "alter vb0 dc = 0.000000", "alter vb3 dc = 0.000000",
                "option method=trap", "tran 3e-11 2e-08", "let nw = 21", "tran $&tstep $&tstop",
                "  meas tran iv avg i(VIREF) from=$&x5 to=$&x10", "  meas tran ir avg i(VDDR) from=$&x5 to=$&x10"):
        assert own in ctl


# ---- the figures ----------------------------------------------------------------------------------------------

def result(f, settle=-0.02, ir=5e-4):
    return ring.Result(f, settle, 1.5e-4, ir, 1.2, -40.0, 58.0)


@pytest.mark.parametrize("slow,fast", [(976.5, 1182.8), (1182.8, 976.5)])
def test_fmax_is_the_smaller_view_in_either_order(slow, fast):
    f = rt.figures({"slow": result(slow, -0.03, 5e-4), "fast": result(fast, -0.01, 6e-4)})
    assert f["fmax_mhz"] == 976.5 and f["views"] == 2
    assert (f["fmax_slow_mhz"], f["fmax_fast_mhz"]) == (slow, fast)
    assert (f["settle_slow_pct"], f["settle_fast_pct"]) == (-0.03, -0.01)
    assert f["ring_slow_ma"] == pytest.approx(0.5) and f["ring_fast_ma"] == pytest.approx(0.6)


def test_a_schematic_has_one_view_and_no_suffix():
    f = rt.figures({"schematic": result(1000.0)})
    assert f["fmax_mhz"] == 1000.0 and f["views"] == 1 and "fmax_slow_mhz" not in f and "settle_pct" in f
    with pytest.raises(pb.SimError):
        rt.figures({})


# ---- the bench's run, with ngspice replaced ------------------------------------------------------------------

def rows(out):
    return dict(line.split(" = ") for line in out.strip().splitlines())


def test_main_runs_both_views_and_prints_the_slower(signoff_env, monkeypatch, capsys):
    decks = []
    monkeypatch.setattr(pb, "run", runner({"slow": 1.024 * NS, "fast": 0.8455 * NS}, decks))
    rt.main()
    got = rows(capsys.readouterr().out)
    assert float(got["fmax_mhz"]) == pytest.approx(1e3 / 1.024, abs=0.01)   # the slower view's, not the faster's
    assert float(got["fmax_slow_mhz"]) == pytest.approx(1e3 / 1.024, abs=0.01)
    assert float(got["fmax_fast_mhz"]) == pytest.approx(1e3 / 0.8455, abs=0.01)
    assert got["views"] == "2" and {"settle_slow_pct", "settle_fast_pct", "ring_slow_ma", "run_s"} <= set(got)
    assert sorted(view_of(d) for _, d in decks) == ["fast", "slow"]
    assert all(d.lower().count(".subckt pll_ring ") == 1 for _, d in decks)
    # the other cells are the schematics, added around the configuration's ring
    assert all(f".subckt {c} " in d.lower() for _, d in decks for c in ring.OTHERS)


def test_a_point_not_settled_runs_again_and_then_fails(signoff_env, monkeypatch, capsys):
    decks = []
    moving = log(1.024 * NS, early=1.024 * NS / 1.001)                       # 0.1% over one window
    monkeypatch.setattr(pb, "run", runner({"slow": [moving, log(1.025 * NS)], "fast": 0.8455 * NS}, decks))
    rt.main()
    assert float(rows(capsys.readouterr().out)["fmax_mhz"]) == pytest.approx(1e3 / 1.025, abs=0.01)
    assert sorted(n for n, _ in decks) == ["ring_top_fast", "ring_top_slow", "ring_top_slow_again"]
    monkeypatch.setattr(pb, "run", runner({"slow": [moving, moving], "fast": 0.8455 * NS}, []))
    with pytest.raises(pb.SimError, match="run again"):
        rt.main()
    assert "fmax_mhz" not in capsys.readouterr().out


def test_a_failed_simulation_or_a_garbled_log_fails(signoff_env, monkeypatch, capsys):
    def failing(deck, name, folder, minutes=30):
        raise pb.SimError(f"{name}: ngspice failed")
    monkeypatch.setattr(pb, "run", failing)
    with pytest.raises(pb.SimError):
        rt.main()
    monkeypatch.setattr(pb, "run", runner({"slow": [log(1.024 * NS).replace("ring_amps", "ringamps")],
                                           "fast": 0.8455 * NS}, []))
    with pytest.raises(pb.SimError):
        rt.main()
    assert "fmax_mhz" not in capsys.readouterr().out


def test_a_schematic_netlist_runs_once(signoff_env, monkeypatch, capsys):
    (signoff_env / "cells.spice").write_text(EXTRACTED.replace(" pre_layout=0", ""))
    decks = []
    monkeypatch.setattr(pb, "run", runner({"schematic": 1.0 * NS}, decks))
    rt.main()
    got = rows(capsys.readouterr().out)
    assert got["views"] == "1" and float(got["fmax_mhz"]) == pytest.approx(1000.0, abs=0.01) and len(decks) == 1


def test_the_bench_exits_non_zero_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "bench/ring_top.py")], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_" in done.stderr
