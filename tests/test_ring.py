"""Short tests of bench/ring.py (no ngspice, build artifacts or kit needed): the decks of each view, a point's log
read to a known answer, the table's arithmetic, the lock point, the worse of two views for each row figure in both
orders, and the whole bench on a stand-in for ngspice that answers from a known tuning law."""
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllbench as pb  # noqa: E402
import ring  # noqa: E402

_spec = importlib.util.spec_from_file_location("ring_table", ROOT / "docs" / "ring_table.py")
ring_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ring_table)

NS = 1e-9
# a stand-in for the extracted ring, as Magic writes it (pre_layout=0): pll_ring's ports as in ring.sp's XR line
EXTRACTED = (".subckt pll_ring VBP VBN B0 B1 B2 B3 PH VDD VSS\n"
             "X0 PH n1 VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0\n"
             "X1 PH n1 VDD VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0\n"
             "C0 n1 VSS 1f\n.ends\n")
SCHEMATIC = EXTRACTED.replace(" pre_layout=0", "")


# ---- the circuit and the views --------------------------------------------------------------------------------

def test_the_circuit_is_ring_sp_s_lines_after_its_title_and_holds_no_control():
    text = (ROOT / "bench/ring.sp").read_text()
    part = ring.circuit(text).splitlines()
    for known in ("XR VBP VBN B0 B1 B2 B3 PH VDDR 0 pll_ring", ".param code=0 vc=0.575 vdds={vdd}",
                  ".ic v(xr.n1)=0", "VIREF IREF_CP IRD 0", ".option rshunt=1e12"):
        assert known in part
    assert text.splitlines()[0] not in part and ".end" not in part


@pytest.mark.parametrize("text", ["* t\n.param code=0 vc=0.5 vdds=1\n.ic v(ph)=0\n",                       # no .end
                                  "* t\n.param code=0 vc=0.5 vdds=1\n.ic v(ph)=0\n.control\n.endc\n.end\n",
                                  "* t\n.param code=0 vc=0.5 vdds=1\n.end\n",                              # no .ic
                                  "* t\n.param code=0 vc=0.5\n.ic v(ph)=0\n.end\n",                        # no vdds
                                  "* t\n.param code=0 vc=0.5 vdds=1\n.ic v(ph)=0\n.end\n.end\n"])
def test_the_circuit_refuses_a_file_it_cannot_cut(text):
    with pytest.raises(pb.SimError):
        ring.circuit(text)


@pytest.mark.parametrize("old,new", [("VB2 B2S 0", "* VB2 B2S 0"), ("VC  VCTRL 0", "VC  VCTRLX 0"),
                                     ("VDDR VDDR 0 {vdds}", "VDDR VDDR 0 {vdds}\nVDDR VDDR 0 {vdds}")])
def test_the_circuit_needs_each_source_the_control_sets_once(old, new):
    text = (ROOT / "bench/ring.sp").read_text()
    assert old in text
    with pytest.raises(pb.SimError, match="source"):
        ring.circuit(text.replace(old, new, 1))


def test_an_extracted_ring_gives_both_views_and_a_schematic_one():
    vw = dict(ring.view_netlists(EXTRACTED))
    assert list(vw) == ["slow", "fast"]
    assert vw["slow"].count("pre_layout=1") == 2 and "pre_layout=0" not in vw["slow"]
    assert vw["fast"] == EXTRACTED
    assert dict(ring.view_netlists(EXTRACTED.replace("pre_layout=0", "pre_layout=1")))["fast"] == EXTRACTED
    assert ring.view_netlists(SCHEMATIC) == [("schematic", SCHEMATIC)]
    with pytest.raises(pb.SimError):                                        # pre_layout on one MOS line of two
        ring.view_netlists(EXTRACTED.replace(" pre_layout=0", "", 1))


# ---- the decks ------------------------------------------------------------------------------------------------

def view_of(deck):
    """The view of a deck's MOS lines: slow (pre_layout=1), fast (0), schematic (none); ring.sp's comments aside."""
    got = set(re.findall(r"^X\S* .*sg13_lv_[np]mos .*pre_layout=([01])", deck, re.M))
    assert len(got) <= 1
    return {"1": "slow", "0": "fast"}[got.pop()] if got else "schematic"


def test_a_deck_of_each_view_holds_its_netlist_the_circuit_and_each_point():
    pts = ring.table_points([0, 1], ring.VCS, 1.2, -40.0)
    for view, net in ring.view_netlists(EXTRACTED):
        d = ring.deck(f"test {view}", "* header\n.temp -40\n", net, pts)
        lines = d.splitlines()
        assert lines[0] == f"* test {view}" and lines[-1] == ".end" and lines.count(".end") == 1
        assert view_of(d) == view
        assert d.index("* header") < d.index(".subckt pll_ring") < d.index("XR VBP") < d.index(".control")
        # the points set VCTRL, the supplies and the band lines by alter on the one circuit: no reset
        assert "reset" not in lines and lines.count("set num_threads=1") == 1
        assert not any(ln.startswith("alterparam") for ln in lines) and ".nodeset" not in d
        for p in pts:
            assert f"alter vc dc = {p.vc:.6f}" in lines
        assert lines.count("alter vb0 dc = 1.200000") == 4 and lines.count("alter vb1 dc = 0.000000") == 8
        assert lines.count("alter vdd dc = 1.200000") == 8 and lines.count("alter vddr dc = 1.200000") == 8
        assert "option temp" not in d and lines.count("option method=trap") == 1
    # the first point counts its period in a probe run; the others estimate it from the points before
    ctl = ring.control(pts).splitlines()
    assert "tran 3e-11 2e-08" in ctl and ctl.count("tran 3e-11 2e-08") == 1
    assert "let pe = tp[0]*0.971" in ctl                 # band 0, 0.40 V: from 0.35 V by the nominal ratio
    assert "let pe = tp[0]*1.08" in ctl                  # band 1, 0.35 V: from band 0's by the band ratio
    assert "let pe = tp[4]*tp[1]/tp[0]" in ctl           # band 1, 0.40 V: band 0's ratio
    assert "let nw = 21" in ctl and "let nw = 18" in ctl


def test_a_drift_point_sets_its_temperature_and_a_push_point_reads_the_duty():
    pts = ring.push_points(1, 0.6, 1.2, -40.0) + ring.drift_points(1, 0.6, -40.0)
    assert [(p.vdd, p.temp, p.duty) for p in pts] == [(1.14, None, False), (1.2, None, True), (1.26, None, False),
                                                      (1.14, 125.0, False), (1.26, 125.0, False)]
    ctl = ring.control(pts)
    assert ctl.count("option temp=125") == 2 and ctl.count('echo "ring_duty') == 1
    # a deck whose points set their own temperature builds the circuit again before each, then sets the sources
    blocks = ctl.split("* point ")[1:]
    assert all(b.splitlines()[1:3] == ["reset", "option method=trap"] for b in blocks)
    assert all("alter vc dc = 0.600000" in b.split("tran ")[0] for b in blocks)
    assert "option temp" not in ring.control(pts[:3]) and "reset" not in ring.control(pts[:3])
    assert "meas tran tc0 when v(clkout)=0.6 rise=$&q" in ctl
    assert ring.drift_points(1, 0.6, 27.0) and len(ring.drift_points(1, 0.6, 27.0)) == 4   # neither end its own
    assert ring.drift_points(1, 0.6, 125.0)[0].temp == -40.0


def test_a_deck_takes_the_operating_point_s_guess_and_the_op_deck_prints_one():
    pts = ring.table_points([0, 1], (0.35,), 1.2, -40.0)
    d = ring.deck("t", "* header\n", EXTRACTED, pts, nodesets={"vbp": 0.655456, "xr.vr": 0.707046})
    lines = d.splitlines()
    assert lines.index(".nodeset v(vbp)=0.655456") < lines.index(".control")
    assert ".nodeset v(xr.vr)=0.707046" in lines and d.count(".nodeset") == 2
    op = ring.op_deck("t op", "* header\n", EXTRACTED, 0.35, 1.14).splitlines()
    assert op[0] == "* t op" and op[-1] == ".end" and op.count("tran 1e-12 1e-12") == 1
    for own in ("alter vc dc = 0.350000", "alter vdd dc = 1.140000", "alter vddr dc = 1.140000",
                "alter vb0 dc = 0.000000", "alter vb3 dc = 0.000000", ".ic v(xr.n1)=0"):
        assert own in op
    assert "reset" not in op and ".nodeset" not in "\n".join(op)


# ngspice's print of a transient's operating point, as bench/ring.py's op deck makes it (shortened)
OP_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
vctrl                                     0.35
b0s                                          0
b0                                           0
b3                                           0
vbp                                   0.655456
ph                                     0.61942
xr.vr                                 0.707046
xr.n1                                        0
xbias.xrb.dt                                 0
vdd#branch                         -0.00131297

No. of Data Rows : 3
"""


def test_the_operating_point_is_read_to_a_known_answer():
    got = ring.read_op(OP_LOG)
    # the nodes the sources set (VCTRL, the supplies, the band lines) and branch currents are left out
    assert got == {"vbp": 0.655456, "ph": 0.61942, "xr.vr": 0.707046, "xr.n1": 0.0, "xbias.xrb.dt": 0.0}


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("Initial Transient Solution", "Initial Solution"),           # none printed
    lambda t: t + t[t.index("Initial"):],                                            # two
    lambda t: t.replace("0.655456", "0.65x456"),                                     # a garbled value
    lambda t: t.replace("ph                                     0.61942", "ph 0.61942 V"),
    lambda t: t.replace("vbp                                   0.655456\n", ""),    # no VBP
    lambda t: t.replace("0.655456", "nan"),
    lambda t: t.replace("Node                                   Voltage", "Node"),    # no head
])
def test_a_missing_or_garbled_operating_point_fails(edit):
    with pytest.raises(pb.SimError):
        ring.read_op(edit(OP_LOG))


def test_every_meas_starts_from_a_sentinel_after_its_count():
    ctl = ring.control(ring.table_points([0], ring.VCS, 1.2, -40.0)
                       + ring.push_points(0, 0.6, 1.2, -40.0)).splitlines()
    meas = [k for k, ln in enumerate(ctl) if ln.strip().startswith("meas tran ")]
    assert len(meas) > 50
    for k in meas:
        name = ctl[k].split()[2]
        if name in ("ta", "tb", "tr", "tf"):          # the period's estimate, the duty's pieces: guarded by a count
            guard = max(j for j in range(k) if ctl[j].strip().startswith("if n"))
            assert re.match(r"if n[rlc] ge \d+", ctl[guard].strip())
            continue
        sentinel = max(j for j in range(k) if ctl[j].strip().startswith(f"let {name} = "))
        count = max(j for j in range(k) if ctl[j].strip().startswith(("let nr = floor", "let nc = floor")))
        assert count < sentinel < k


def test_a_run_is_read_up_to_its_last_rise_before_nw_and_a_half_periods():
    """A run holds nw + 0.55 estimated periods (the duty's point nw + 1.5); nl, the last rise read, is the last whose
    count's sample lies before nw + 0.5 periods; the window and the period end at nl."""
    pts = ring.table_points([0], (0.35,), 1.2, -40.0) + ring.push_points(0, 0.6, 1.2, -40.0)
    blocks = ring.control(pts).split("* point ")[1:]
    assert [b.count("let tstop = (nw + 0.55)*pe") for b in blocks] == [2, 2, 0, 2]
    assert [b.count("let tstop = (nw + 1.5)*pe") for b in blocks] == [0, 0, 2, 0] and pts[2].duty
    ctl = ring.control(pts[:1]).splitlines()
    last = ctl.index("let tcut = (nw + 0.5)*pe")
    assert ctl[last - 2].startswith("let nr = floor") and ctl[last - 1] == "let tv = time"
    assert ctl[last + 1] == "let nl = floor(mean((up gt 0.5)*(tv[1,np-1] le tcut))*(np-1) + 0.5)"
    assert "  meas tran tb when v(ph)=0.55 rise=$&nl" in ctl and "  let q = nl - 5" in ctl
    assert "  let q = nl - 10" in ctl and "  meas tran x10 when v(ph)=0.55 rise=$&nl" in ctl and "if nl ge 12" in ctl
    assert "if nl lt nw - 3 or pf le 0 or pf lt tstep*50" in ctl
    assert 'echo "ring_pt 0 $&nl $&tstep $&pf $&vs $&tn $&itc"' in ctl


def test_rises_wanted_follows_band_and_temperature():
    assert [ring.rises_wanted(b, -40) for b in (0, 3, 7, 15)] == [21, 17, 16, 16]
    assert [ring.rises_wanted(b, 125) for b in (0, 3, 7, 15)] == [24, 19, 18, 17]


# ---- a point's log --------------------------------------------------------------------------------------------

def point_lines(k, period=1.25 * NS, early=None, vdd=1.2, temp=-40.0, steps=58.0, iv=40e-6, ir=-6e-4, nr=30,
                duty=None, vc=0.8, band=0):
    """A deck's echo lines for point k: rises of `period` (the five before the last five of `early`); the sources'
    line last (VCTRL and the band lines' sum, 1, 2, 4 and 8 times B0..B3)."""
    early = early or period
    r0 = 20 * NS
    per = [early] * 5 + [period] * 5
    itc = 1e-3 / (1 + 1e-3 * (temp - 27))
    out = [f"ring_pt {k} {nr} {period / steps:.6g} {period:.6g} {vdd:.6g} {temp:.6g} {itc:.6g}",
           f"ring_rises {k} {r0:.6g} " + " ".join(f"{p:.6g}" for p in per),
           f"ring_amps {k} {iv:.6g} {ir:.6g}", f"ring_src {k} {vc:.6g} {band * vdd:.6g}"]
    if duty is not None:
        out.append(f"ring_duty {k} {r0:.6g} {r0 + 4 * period:.6g} {4 * period * duty / 100:.6g}")
    return out


def test_five_periods_of_1_25_ns_read_800_mhz_and_the_currents():
    pts = [ring.Point(0, 0.8, 1.2, 29, duty=True)]
    (r,) = ring.read("\n".join(point_lines(0, duty=50.5)), pts, -40.0)
    assert r.f == pytest.approx(800.0, rel=1e-5)            # not 400 (ten periods) nor 1600
    assert r.settle_pct == pytest.approx(0.0, abs=1e-4)
    assert r.i_vi == pytest.approx(40e-6 * 48 / 13, rel=1e-5) and r.i_ring == pytest.approx(6e-4, rel=1e-5)
    assert r.steps == pytest.approx(58.0, rel=1e-4) and r.duty_pct == pytest.approx(50.5, rel=1e-4)


@pytest.mark.parametrize("ratio", [1.001, 1 / 1.001])
def test_a_window_moving_more_than_the_bound_is_unsettled_either_way(ratio):
    pts = [ring.Point(0, 0.8, 1.2, 29)]
    (r,) = ring.read("\n".join(point_lines(0, early=1.25 * NS * ratio)), pts, -40.0)
    assert isinstance(r, ring.Unsettled) and r.period == pytest.approx(1.25 * NS, rel=1e-5)
    (r,) = ring.read("\n".join(point_lines(0, early=1.25 * NS * 1.0004)), pts, -40.0)   # 0.04%: settled
    assert r.settle_pct == pytest.approx(100 * (1.0004 - 1), abs=2e-3)


def test_too_few_steps_or_no_rises_is_unsettled():
    pts = [ring.Point(0, 0.8, 1.2, 29)]
    (r,) = ring.read("\n".join(point_lines(0, steps=ring.STEPS * 0.98)), pts, -40.0)
    assert isinstance(r, ring.Unsettled) and "steps" in str(r)
    (r,) = ring.read("\n".join(point_lines(0, steps=ring.STEPS * 0.995)), pts, -40.0)    # the step's rounding
    assert not isinstance(r, ring.Unsettled)
    lines = point_lines(0)
    lines[1] = "ring_rises 0 " + " ".join(["-1"] + ["0"] * 10)
    (r,) = ring.read("\n".join(lines), pts, -40.0)
    assert isinstance(r, ring.Unsettled)


@pytest.mark.parametrize("edit", [
    lambda ls: ls[:1] + ls[2:],                                          # a line missing
    lambda ls: ls[:3],                                                   # the sources' line missing
    lambda ls: ls + ls[1:2],                                             # a line twice
    lambda ls: [ls[0], ls[1].replace(" 1.25e-09", " $&p3", 1), *ls[2:]],   # a value echoed unexpanded
    lambda ls: [ls[0], ls[1].rsplit(" ", 1)[0], *ls[2:]],                # a value short
    lambda ls: [ls[0].replace("ring_pt 0", "ring_pt 1"), *ls[1:]],       # another point's
    lambda ls: [ls[0], ls[1], "ring_amps 0 nan -6e-4", ls[3]],
    lambda ls: [ls[0], ls[1], "ring_amps 0 -1 1", ls[3]],                 # currents left at their sentinels
    lambda ls: [*ls[:3], "ring_src 0 0.8"],                              # the band lines' sum short
])
def test_a_missing_or_garbled_value_fails(edit):
    with pytest.raises(pb.SimError):
        ring.read("\n".join(edit(point_lines(0))), [ring.Point(0, 0.8, 1.2, 29)], -40.0)


@pytest.mark.parametrize("kw", [{"vdd": 1.26}, {"temp": 27.0}])
def test_a_point_run_at_another_supply_or_temperature_fails(kw):
    with pytest.raises(pb.SimError, match="asked"):
        ring.read("\n".join(point_lines(0, **kw)), [ring.Point(0, 0.8, 1.2, 29)], -40.0)


@pytest.mark.parametrize("kw", [{"vc": 0.35}, {"band": 1}, {"vc": 0.800002}])
def test_a_point_run_at_another_vctrl_or_band_fails(kw):
    """The sources are set by alter: a point whose VCTRL or band lines read other than asked at t = 0 fails."""
    with pytest.raises(pb.SimError, match="asked"):
        ring.read("\n".join(point_lines(0, **kw)), [ring.Point(0, 0.8, 1.2, 29)], -40.0)
    # band 5 (B0 and B2 at the supply, 1 + 4 times 1.26 V) read as such
    (r,) = ring.read("\n".join(point_lines(0, band=5, vdd=1.26)), [ring.Point(5, 0.8, 1.26, 29)], -40.0)
    assert r.f == pytest.approx(800.0, rel=1e-5)


def test_the_temperature_s_known_answer_is_checked():
    lines = point_lines(0, temp=125.0)
    lines[0] = lines[0].rsplit(" ", 1)[0] + f" {1e-3 / (1 + 1e-3 * (-40 - 27)):.6g}"   # temper 125, RTC at -40 C
    with pytest.raises(pb.SimError, match="RTC"):
        ring.read("\n".join(lines), [ring.Point(0, 0.8, 1.2, 29, temp=125.0)], -40.0)


def test_an_unsettled_point_runs_again_longer_once_then_fails():
    e = {"header": "* h\n", "dir": Path("."), "vdd": 1.2}
    pts = [ring.Point(0, 0.35, 1.2, 29), ring.Point(0, 0.8, 1.2, 29, est="tp[0]*0.793")]
    logs = iter(["\n".join(point_lines(0, vc=0.35) + point_lines(1, early=1.25 * NS * 1.002)),
                 "\n".join(point_lines(0, period=1.26 * NS))])
    decks = []
    runner = lambda deck, name, folder, minutes: (decks.append((name, deck)), (next(logs), 1.0))[1]
    res, reruns = ring.run_points(e, "slow", EXTRACTED, pts, "t", -40.0, runner)
    assert reruns == 1 and [n for n, _ in decks] == ["t", "t_again"]
    assert res[0].f == pytest.approx(800.0, rel=1e-5) and res[1].f == pytest.approx(1e3 / 1.26, rel=1e-5)
    assert "let nw = 44" in decks[1][1] and "let pe = 1.250000e-09" in decks[1][1]   # 15 rises more, its period
    logs = iter(["\n".join(point_lines(0, vc=0.35) + point_lines(1, early=1.25 * NS * 1.002)),
                 "\n".join(point_lines(0, early=1.25 * NS * 1.002))])
    with pytest.raises(pb.SimError, match="run again 15 rises longer"):
        ring.run_points(e, "slow", EXTRACTED, pts, "t", -40.0, runner)


# ---- arithmetic -----------------------------------------------------------------------------------------------

def law(b, v, k=0.8, f0=1000.0):
    """A known tuning law: I_vi linear in VCTRL, f = f0 0.9^b (I_vi / 150 uA)^k."""
    i = 150e-6 * (1 + (v - 0.35) / 0.45 * 0.32)
    return ring.Result(f0 * 0.9 ** b * (i / 150e-6) ** k, -0.01, i, 5e-4 + b * 1e-5, 1.2, -40.0, 58.0)


def test_the_table_s_figures_follow_a_known_tuning_law():
    res = {(b, v): law(b, v) for b in range(16) for v in ring.VCS}
    fig, lines = ring.table_figures(res)
    assert fig["k_b0"] == pytest.approx(0.8, rel=1e-9) and fig["kmin_lo"] == pytest.approx(0.8, rel=1e-9)
    assert fig["fmin"] == pytest.approx(res[15, 0.35].f) and fig["fmax"] == pytest.approx(res[0, 0.80].f)
    # overlap: band b+1 at 0.80 V over band b at 0.35 V, 0.9 * 1.32^0.8 - 1
    assert fig["overlap"] == pytest.approx(100 * (0.9 * 1.32 ** 0.8 - 1), rel=1e-9)
    kv = (res[3, 0.75].f - res[3, 0.40].f) / 0.35
    assert fig["kvco_b3_mhzv"] == pytest.approx(kv)
    near = min(range(16), key=lambda b: abs(res[b, 0.80].f - 800))
    assert fig["ring_mw"] == pytest.approx(res[near, 0.80].i_ring * 1.2e3)
    t0 = next(ln for ln in lines if ln.startswith("table b0 ")).split()
    assert t0[2:10] == ["f035", ring.g6(res[0, 0.35].f), "f040", ring.g6(res[0, 0.40].f), "f075",
                        ring.g6(res[0, 0.75].f), "f080", ring.g6(res[0, 0.80].f)]
    assert lines[:2] == [f"k_b0 = {ring.g6(0.8)}", f"kvco_b0_mhzv = {ring.g6(fig['kvco_b0_mhzv'])}"]


def test_the_lock_point_is_the_straddling_band_nearest_its_middle():
    f040 = {0: 810.0, 1: 700.0, 2: 600.0}
    f075 = {0: 1000.0, 1: 850.0, 2: 790.0}
    assert ring.lock_point(f040, f075) == (1, pytest.approx(0.40 + 0.35 * 100 / 150))
    f040[0] = 790.0                        # band 0 straddles too, its middle (895) farther than band 1's (775)
    assert ring.lock_point(f040, f075)[0] == 1
    f040[0], f075[0] = 700.0, 850.0        # as near as band 1: the first of equals
    assert ring.lock_point(f040, f075)[0] == 0
    with pytest.raises(pb.SimError):
        ring.lock_point({0: 810.0}, {0: 900.0})


def test_lock_candidates_leave_out_the_bands_that_cannot_be_the_lock_point():
    # band 1: 0.40 / 0.75 V on its line 721.1 / 868.9 MHz, sure to straddle, middle 5.1 MHz off 800 (bound 5.1 + 7.9);
    # band 0: 0.40 V at 803.3 may straddle, its middle 85 off; band 2: 0.75 V at 791.1 cannot reach 800 within 1%
    f035, f080 = {0: 780.0, 1: 700.0, 2: 640.0}, {0: 990.0, 1: 890.0, 2: 810.0}
    assert ring.candidates(f035, f080) == [0, 1, 2]
    assert ring.lock_candidates(f035, f080) == [1]
    # band 0 moved so that its middle (810) may be as near as band 1's within the tolerance: both run
    f035[0], f080[0] = 720.0, 900.0
    assert ring.lock_candidates(f035, f080) == [0, 1]
    assert ring.lock_candidates(f035, f080, tol=0.0) == [1]
    # none sure to straddle: every band that may
    f035, f080 = {0: 785.0, 1: 640.0}, {0: 990.0, 1: 812.0}
    assert ring.lock_candidates(f035, f080) == [0, 1]


def test_the_push_runs_each_supply_once_and_the_faster_view_only_its_ends():
    pts = ring.push_points(0, 0.6, 1.14, 125.0)
    assert [(p.vdd, p.duty) for p in pts] == [(1.14, True), (1.26, False)]          # slow: its own is 1.14 V
    res = ["r114", "r126"]
    assert ring.push_results(pts, res, 1.14) == ["r114", "r114", "r126"]
    fast = ring.push_points(0, 0.6, 1.2, -40.0, nominal=False)
    assert [(p.vdd, p.duty) for p in fast] == [(1.14, False), (1.26, False)]
    assert ring.push_results(fast, res, 1.2) == ["r114", None, "r126"]
    with pytest.raises(pb.SimError):
        ring.push_results(fast[:1], res[:1], 1.2)


def test_candidates_hold_800_mhz_and_a_flat_band_fails():
    assert ring.candidates({0: 900, 1: 700, 2: 500}, {0: 1100, 1: 850, 2: 650}) == [1]
    with pytest.raises(pb.SimError):
        ring.candidates({0: 900}, {0: 900})


@pytest.mark.parametrize("slow,fast,want", [
    ({"fmin_mhz": 280, "fmax_mhz": 980, "overlap_pct": 13.4, "vdd_push_pct": 0.37},
     {"fmin_mhz": 291, "fmax_mhz": 1180, "overlap_pct": 11.1, "vdd_push_pct": -0.5},
     {"fmin_mhz": 291, "fmax_mhz": 980, "overlap_pct": 11.1, "vdd_push_pct": -0.5}),
    ({"fmin_mhz": 291, "fmax_mhz": 1180, "overlap_pct": 11.1, "vdd_push_pct": -0.5},
     {"fmin_mhz": 280, "fmax_mhz": 980, "overlap_pct": 13.4, "vdd_push_pct": 0.37},
     {"fmin_mhz": 291, "fmax_mhz": 980, "overlap_pct": 11.1, "vdd_push_pct": -0.5}),
    ({"fmin_mhz": 280, "fmax_mhz": 980, "overlap_pct": 13.4, "vdd_push_pct": 0.6},
     {"fmin_mhz": 270, "fmax_mhz": 990, "overlap_pct": 13.5, "vdd_push_pct": -0.5},
     {"fmin_mhz": 280, "fmax_mhz": 980, "overlap_pct": 13.4, "vdd_push_pct": 0.6}),
])
def test_each_row_figure_is_the_worse_view_in_either_order(slow, fast, want):
    assert ring.worse(slow, fast) == want
    assert ring.worse(fast, slow) == want


def test_the_push_and_drift_arithmetic():
    push, sens = ring.push_figures([798.0, 800.0, 802.0])
    assert push == pytest.approx(100 * (802 / 798 - 1)) and sens == pytest.approx(4 / 0.12)
    d, fe = ring.drift_figures([798.0, 800.0, 802.0], {(125.0, 1.14): 804.0, (125.0, 1.26): 796.0}, -40.0)
    assert fe == [798.0, 802.0, 804.0, 796.0]                           # -40 C: the push's own; 125 C: run
    assert d["drift_m40c_114_pct"] == pytest.approx(-0.25) and d["drift_125c_114_pct"] == pytest.approx(0.5)
    assert d["drift_lo_pct"] == pytest.approx(-0.5) and d["drift_hi_pct"] == pytest.approx(0.5)
    assert d["drift_span_pct"] == pytest.approx(100 * (804 / 796 - 1))
    d, fe = ring.drift_figures([798.0, 800.0, 802.0], {(-40.0, 1.14): 790.0, (-40.0, 1.26): 795.0}, 125.0)
    assert fe == [790.0, 795.0, 798.0, 802.0]
    with pytest.raises(KeyError):                                        # an end neither run nor its own
        ring.drift_figures([798.0, 800.0, 802.0], {}, 27.0)


# ---- the bench on a stand-in for ngspice ----------------------------------------------------------------------

def fake_ngspice(scale):
    """A runner that answers each deck's points from law(): the view read from the deck's netlist (pre_layout=1:
    slow, 0: fast, none: schematic) scales the frequency by scale[view]; the supply pushes it by +2%/V over 1.2 V
    and the temperature by -0.01%/C over -40 C."""
    decks = []

    def run(deck, name, folder, minutes=30):
        decks.append((name, deck))
        view = view_of(deck)
        if name == "op":
            return OP_LOG, 1.0
        out = []
        for m in re.finditer(r"^\* point (\d+): band (\d+), VCTRL (\S+) V, VDD (\S+) V(?:, (\S+) C)?$", deck, re.M):
            k, b, v, vdd = int(m.group(1)), int(m.group(2)), float(m.group(3)), float(m.group(4))
            temp = float(m.group(5)) if m.group(5) else -40.0
            r = law(b, v)
            f = r.f * scale[view] * (1 + 0.02 * (vdd - 1.2)) * (1 - 1e-4 * (temp + 40))
            block = deck.split(f"* point {k}:")[1].split("* point ")[0]
            out += point_lines(k, period=1e-6 / f, vdd=vdd, temp=temp, iv=r.i_vi / ring.I_VI, ir=-r.i_ring,
                               duty=49.5 if "ring_duty" in block else None, vc=v, band=b)
        return "\n".join(out), 1.0
    return run, decks


def figures_of(out):
    return {a: float(b) for a, b in (ln.split(" = ") for ln in out.splitlines() if " = " in ln)}


@pytest.mark.parametrize("scale", [{"slow": 0.85, "fast": 1.0}, {"slow": 1.0, "fast": 0.85}])
def test_the_bench_prints_both_views_and_the_rows_read_the_worse(signoff_env, monkeypatch, capsys, scale):
    run, decks = fake_ngspice(scale)
    monkeypatch.setattr(pb, "run", run)
    ring.main(["table"])
    out = capsys.readouterr().out
    fig = figures_of(out)
    slower = min(scale, key=scale.get)
    # the law: fmin is band 15 at 0.35 V, fmax band 0 at 0.80 V; the worse: the larger fmin, the smaller fmax
    f15 = law(15, 0.35).f
    assert fig["fmin_slow_mhz"] == pytest.approx(f15 * scale["slow"], rel=1e-5)
    assert fig["fmin_fast_mhz"] == pytest.approx(f15 * scale["fast"], rel=1e-5)
    assert fig["fmin_mhz"] == pytest.approx(f15 * max(scale.values()), rel=1e-5)
    assert fig["fmax_mhz"] == pytest.approx(law(0, 0.8).f * min(scale.values()), rel=1e-5)
    assert fig["fmax_mhz"] == fig[f"fmax_{slower}_mhz"]
    assert fig["overlap_pct"] == pytest.approx(100 * (0.9 * 1.32 ** 0.8 - 1), rel=1e-4)
    assert fig["vdd_push_pct"] == pytest.approx(100 * ((1 + 0.02 * 0.06) / (1 - 0.02 * 0.06) - 1), rel=1e-3)
    assert fig["views"] == 2 and fig["meas_failures"] == 0 and fig["duty_pct"] == pytest.approx(49.5, rel=1e-4)
    # the drift at 125 C, -0.01%/C: -1.65% at 1.14 V less the push's share
    assert fig["drift_125c_114_pct"] == pytest.approx(100 * ((1 - 0.0165) * (1 - 0.0012) / 1 - 1), abs=0.01)
    assert {"settle_slow_pct", "settle_fast_pct", "reruns_slow", "reruns_fast", "run_s"} <= set(fig)
    assert out.splitlines()[0] == "run at tt, 1.2 V, -40 C"
    assert sum(ln.startswith("table b") for ln in out.splitlines()) == 16
    assert sum(ln.startswith("table_fast b") for ln in out.splitlines()) == 16
    # Kvco and the lock point are the slower view's: pre_layout=1
    assert fig["kvco_b0_mhzv"] == pytest.approx((law(0, 0.75).f - law(0, 0.40).f) * scale["slow"] / 0.35, rel=1e-4)
    names = sorted(n for n, _ in decks)
    assert names == sorted(["op", "fast_b0_7", "fast_b8_15", "fast_cand", "fast_push", "slow_b0_3",
                            "slow_b4_7", "slow_b8_11", "slow_b12_15", "slow_push", "slow_drift"])
    assert view_of(dict(decks)["op"]) == "slow"                          # the first view's operating point
    # the faster view runs each band at 0.35 and 0.80 V (two decks of eight bands), and only its candidates at
    # 0.40 and 0.75 V; every deck but the op decks starts from the view's operating point
    for name in ("fast_b0_7", "fast_b8_15"):
        deck = dict(decks)[name]
        assert not re.search(r"^reset$", deck, re.M) and len(re.findall(r"^\* point \d+:", deck, re.M)) == 16
        assert "alter vc dc = 0.400000" not in deck
    for name, deck in decks:
        assert (".nodeset v(vbp)=0.655456" in deck) == (name != "op"), name
    # the drift's points set their temperature: that deck builds the circuit again before each
    assert len(re.findall(r"^reset$", dict(decks)["slow_drift"], re.M)) == 2


def test_the_bench_prints_every_figure_the_ring_table_reads(signoff_env, monkeypatch, capsys):
    run, _ = fake_ngspice({"slow": 0.85, "fast": 1.0})
    monkeypatch.setattr(pb, "run", run)
    ring.main(["table"])
    fig = figures_of(capsys.readouterr().out)
    for name, _, _ in ring_table.RING_ROWS:
        assert (f"k_b{int(fig['lock_band'])}" if name == "k_lock" else name) in fig, name


@pytest.mark.parametrize("scale", [{"slow": 0.85, "fast": 1.0}, {"slow": 1.0, "fast": 0.85}])
def test_ci_s_run_reads_what_the_rows_need_from_both_views(signoff_env, monkeypatch, capsys, scale):
    """Without `table`: each view every band at W's ends and its candidates at 0.40 and 0.75 V, and its push; no
    drift, no whole table; the same row figures, the worse view, as the whole run's."""
    run, decks = fake_ngspice(scale)
    monkeypatch.setattr(pb, "run", run)
    ring.main([])
    out = capsys.readouterr().out
    fig = figures_of(out)
    names = sorted(n for n, _ in decks)
    assert names == sorted(["op", "fast_b0_7", "fast_b8_15", "fast_cand", "fast_push",
                            "slow_b0_7", "slow_b8_15", "slow_cand", "slow_push"])
    for name in ("slow_b0_7", "slow_b8_15", "fast_b0_7", "fast_b8_15"):
        deck = dict(decks)[name]
        assert not re.search(r"^reset$", deck, re.M) and len(re.findall(r"^\* point \d+:", deck, re.M)) == 16
        assert "alter vc dc = 0.400000" not in deck and ".nodeset v(vbp)=0.655456" in deck
    f15 = law(15, 0.35).f
    assert fig["fmin_mhz"] == pytest.approx(f15 * max(scale.values()), rel=1e-5)
    assert fig["fmin_slow_mhz"] == pytest.approx(f15 * scale["slow"], rel=1e-5)
    assert fig["fmax_mhz"] == pytest.approx(law(0, 0.8).f * min(scale.values()), rel=1e-5)
    assert fig["overlap_pct"] == pytest.approx(100 * (0.9 * 1.32 ** 0.8 - 1), rel=1e-4)
    assert fig["vdd_push_pct"] == pytest.approx(100 * ((1 + 0.02 * 0.06) / (1 - 0.02 * 0.06) - 1), rel=1e-3)
    assert fig["whole_table"] == 0 and fig["views"] == 2 and fig["duty_pct"] == pytest.approx(49.5, rel=1e-4)
    assert not any(k.startswith(("drift_", "kmin_", "k_b", "kvco_b")) for k in fig)
    assert sum(ln.startswith("table_slow b") for ln in out.splitlines()) == 16
    assert not any(ln.startswith("table b") for ln in out.splitlines())
    # the lock point and its Kvco are the slower view's, from its candidates
    lb = int(fig["lock_band"])
    assert fig["kvco_lock_mhz_v"] == pytest.approx((law(lb, 0.75).f - law(lb, 0.40).f) * scale["slow"] / 0.35,
                                                   rel=1e-4)
    assert fig["points_slow"] < 0.6 * 69


def test_the_candidates_run_only_the_lock_band_unless_one_reads_off_its_line(signoff_env, monkeypatch, capsys):
    run, decks = fake_ngspice({"slow": 1.0, "fast": 1.0})
    monkeypatch.setattr(pb, "run", run)
    ring.main([])
    fig = figures_of(capsys.readouterr().out)
    lb = int(fig["lock_band"])
    cand = dict(decks)["slow_cand"]
    assert re.findall(r"^\* point \d+: band (\d+)", cand, re.M) == [str(lb)] * 2
    assert "slow_cand_rest" not in dict(decks) and "fast_cand_rest" not in dict(decks)
    # the push: the slower view at 1.14, 1.2 and 1.26 V, the faster at its ends alone
    assert [len(re.findall(r"^\* point \d+:", dict(decks)[n], re.M)) for n in ("slow_push", "fast_push")] == [3, 2]

    # the lock band's 0.40 V point 2% off its line: the other candidates run too; the lock band is the same
    good, decks = fake_ngspice({"slow": 1.0, "fast": 1.0})

    def off(deck, name, folder, minutes=30):
        log, t = good(deck, name, folder, minutes)
        if name == "slow_cand":
            log = re.sub(r"^(ring_pt 0 \S+ )(\S+) (\S+)", lambda m: f"{m[1]}{float(m[2]) / 1.02:.6g} "
                         f"{float(m[3]) / 1.02:.6g}", log, flags=re.M)
            log = re.sub(r"^(ring_rises 0 \S+)((?: \S+)+)", lambda m: m[1] + "".join(
                f" {float(x) / 1.02:.6g}" for x in m[2].split()), log, flags=re.M)
        return log, t
    monkeypatch.setattr(pb, "run", off)
    ring.main([])
    fig2 = figures_of(capsys.readouterr().out)
    assert "slow_cand_rest" in dict(decks) and "fast_cand_rest" not in dict(decks)
    assert fig2["lock_band"] == lb


def test_ci_s_run_and_the_whole_table_give_the_same_rows(signoff_env, monkeypatch, capsys):
    got = []
    for args in ([], ["table"]):
        run, _ = fake_ngspice({"slow": 0.85, "fast": 1.0})
        monkeypatch.setattr(pb, "run", run)
        ring.main(args)
        got.append(figures_of(capsys.readouterr().out))
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct", "vdd_push_pct", "lock_band", "lock_vctrl_mv",
                 "kvco_lock_mhz_v", "ring_mw", "duty_pct"):
        assert got[0][name] == pytest.approx(got[1][name], rel=1e-9), name


def test_a_schematic_runs_once_and_says_so(signoff_env, monkeypatch, capsys):
    (signoff_env / "cells.spice").write_text(SCHEMATIC)
    run, decks = fake_ngspice({"schematic": 0.9})
    monkeypatch.setattr(pb, "run", run)
    ring.main([])
    fig = figures_of(capsys.readouterr().out)
    assert fig["views"] == 1 and "settle_pct" in fig and "fmax_slow_mhz" not in fig and "fmax_fast_mhz" not in fig
    assert fig["fmax_mhz"] == pytest.approx(law(0, 0.8).f * 0.9, rel=1e-5)
    assert not any(n.startswith("fast") for n, _ in decks)
    assert sorted(n for n, _ in decks) == ["op", "schematic_b0_7", "schematic_b8_15", "schematic_cand",
                                           "schematic_push"]


@pytest.mark.parametrize("args, failing", [([], "slow_b8_15"), (["table"], "slow_b8_11"), ([], "fast_cand"),
                                           ([], "op")])
def test_the_bench_fails_on_a_failed_simulation_and_prints_no_figure(signoff_env, monkeypatch, capsys, args,
                                                                     failing):
    good, _ = fake_ngspice({"slow": 0.85, "fast": 1.0})

    def run(deck, name, folder, minutes=30):
        if name == failing:
            raise pb.SimError(f"{name}: ngspice failed")
        return good(deck, name, folder, minutes)
    monkeypatch.setattr(pb, "run", run)
    with pytest.raises(pb.SimError):
        ring.main(args)
    assert "fmax_mhz" not in capsys.readouterr().out


def test_an_unknown_mode_is_refused():
    with pytest.raises(SystemExit):
        ring.main(["tables"])


def test_run_jobs_takes_the_first_ready_job_and_raises_a_job_s_error():
    order = []

    def job(name, value):
        return lambda done: (order.append(name), value + sum(done.get(d, 0) for d in ("a", "b")))[1]
    got = ring.run_jobs([("c", ["a", "b"], job("c", 1)), ("a", [], job("a", 10)), ("b", [], job("b", 100))])
    assert got == {"a": 10, "b": 100, "c": 111} and order[-1] == "c"
    with pytest.raises(ZeroDivisionError):
        ring.run_jobs([("a", [], lambda d: 1 / 0)])
    with pytest.raises(pb.SimError):
        ring.run_jobs([("a", ["z"], job("a", 1))])


def test_the_bench_exits_non_zero_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "bench/ring.py")], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_" in done.stderr


def test_the_values_are_finite():
    assert all(math.isfinite(v) for v in ring.R_V.values())
