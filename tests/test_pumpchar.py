"""Tests of the arithmetic that reads the pump bench's figures (bench/pumpchar.py)."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import pllbench as pb  # noqa: E402
import pumpchar as pc  # noqa: E402

CASES = ROOT / "tests/cases"
P = np.array(pc.PHASES)
ICP = 25e-6


def line(p0, slope=ICP):
    return slope * (P - p0)


# ---- zero crossing ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("p0", [37e-12, -37e-12, 0.0, -140e-12, 260e-12])
def test_zero_crossing_known(p0):
    assert pc.zero_crossing(P, line(p0)) == pytest.approx(p0, abs=1e-16)


def test_zero_crossing_sign_and_scale():
    # a crossing at +60 ps: neither -60 (sign) nor 30 or 120 (factor 2)
    z = pc.zero_crossing(P, line(60e-12))
    assert z == pytest.approx(60e-12, rel=1e-9)


def test_zero_crossing_nearest_zero_of_several():
    q = line(0.0) * 1.0
    q = np.where(P < -200e-12, -q, q)        # a second crossing near -212 ps
    assert pc.zero_crossing(P, q) == pytest.approx(0.0, abs=1e-16)


def test_zero_crossing_none():
    with pytest.raises(ValueError):
        pc.zero_crossing(P, line(-400e-12))  # all positive: the offset is outside the sweep


@pytest.mark.parametrize("bad", [
    (P[:-1], line(0.0)),                     # lengths differ
    (P[::-1], line(0.0)),                    # phases descend
    (P, np.where(P == 0, np.nan, line(1e-12))),
    (P[:2], line(0.0)[:2]),
])
def test_zero_crossing_garbled(bad):
    with pytest.raises(ValueError):
        pc.zero_crossing(*bad)


# ---- slope ----------------------------------------------------------------------------------------------------

def test_slope_known():
    assert pc.fit_slope(P, line(20e-12)) == pytest.approx(ICP, rel=1e-9)
    assert pc.fit_slope(P, line(20e-12, 2 * ICP)) == pytest.approx(2 * ICP, rel=1e-9)


def test_slope_ignores_dead_zone():
    q = line(0.0)
    q = np.where(np.abs(P) < 75e-12, 0.0, np.sign(P) * (np.abs(q) - ICP * 50e-12))
    assert pc.fit_slope(P, q) == pytest.approx(ICP, rel=1e-9)


def test_slope_wrong_sign():
    with pytest.raises(ValueError):
        pc.fit_slope(P, -line(0.0))


# ---- dead zone ------------------------------------------------------------------------------------------------

def test_dead_zone_none():
    assert pc.dead_zone(P, line(10e-12), ICP) == 0.0


def test_dead_zone_known():
    # flat from -50 to +50 ps (a 100 ps dead zone), linear with the full slope outside
    q = np.where(np.abs(P) <= 50e-12, 0.0, ICP * (P - np.sign(P) * 50e-12))
    q = np.where(P == 0, 1e-21, q)           # crosses inside the flat part
    assert pc.dead_zone(P, q, ICP) == pytest.approx(100e-12, abs=1e-15)


def test_dead_zone_unequal_sides():
    # flat from -75 to +25 ps: 100 ps, both orders of the sides
    q = np.where((P >= -75e-12) & (P <= 25e-12), 0.0, ICP * (P - np.where(P > 0, 25e-12, -75e-12)))
    q = np.where(P == 0, 1e-21, q)
    assert pc.dead_zone(P, q, ICP) == pytest.approx(100e-12, abs=1e-15)
    assert pc.dead_zone(-P[::-1], -q[::-1], ICP) == pytest.approx(100e-12, abs=1e-15)


def test_dead_zone_bad_slope():
    with pytest.raises(ValueError):
        pc.dead_zone(P, line(0.0), 0.0)


# ---- ripple tone and spur -------------------------------------------------------------------------------------

def test_tone_known_with_drift():
    f = 50e6
    t = np.linspace(0, 200e-9, 20001)
    v = 0.55 + 2e3 * t + 1e-4 * np.sin(2 * math.pi * f * t + 0.3) + 3e-5 * np.sin(4 * math.pi * f * t)
    assert pc.tone(t, v, f, 40e-9, 4) == pytest.approx(1e-4, rel=0.01)


def test_tone_window_outside():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        pc.tone(t, np.zeros_like(t), 50e6, 40e-9, 4)


def test_tone_garbled():
    t = np.linspace(0, 100e-9, 1001)
    v = np.zeros_like(t)
    v[5] = np.nan
    with pytest.raises(ValueError):
        pc.tone(t, v, 50e6, 0.0, 2)


def test_spur_known():
    # beta = 400 MHz/V * 100 uV / 50 MHz = 8e-4; one sideband beta/2 = 4e-4: -67.96 dBc
    assert pc.spur_dbc(400e6, 1e-4, 50e6) == pytest.approx(20 * math.log10(4e-4), abs=1e-9)
    assert pc.spur_dbc(400e6, 1e-4, 50e6) == pytest.approx(-67.96, abs=0.01)
    assert pc.spur_dbc(400e6, 2e-4, 50e6) - pc.spur_dbc(400e6, 1e-4, 50e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("args", [(0.0, 1e-4, 50e6), (400e6, -1e-4, 50e6), (400e6, 1e-4, 0.0)])
def test_spur_bad(args):
    with pytest.raises(ValueError):
        pc.spur_dbc(*args)


# ---- the sweep deck's log -------------------------------------------------------------------------------------

# the phases of the deck that recorded pump_sweep_fast.log (25 ps steps over +-300 ps)
PHASES_25 = [k * 25e-12 for k in range(-12, 13)]


def test_parse_sweep_case():
    """A recorded sweep (pump bench, fast corner, nominal devices, VCTRL at the lock point 553 mV): the figures
    the bench printed from it (icp_ua 27.732, slope_pct 99.4, spe_signed_ps -12.55, deadzone_ps 0)."""
    q, iup, idn, times = pc.parse_sweep((CASES / "pump_sweep_fast.log").read_text(), PHASES_25)
    assert len(q) == 25
    assert iup == pytest.approx(27.732e-6)
    assert idn == pytest.approx(27.8088e-6)      # DN's meter current is negative: its sign is turned
    slope = pc.fit_slope(PHASES_25, q)
    assert 100 * slope / iup == pytest.approx(99.38, abs=0.05)     # the mean of the two sides' slopes
    assert pc.zero_crossing(PHASES_25, q) * 1e12 == pytest.approx(-12.545, abs=0.01)
    assert pc.dead_zone(PHASES_25, q, slope) == 0.0


def test_parse_sweep_wrong_phases():
    """The recorded 25-phase log read against the deck's present 17 phases: a mismatch, refused."""
    with pytest.raises(pb.SimError):
        pc.parse_sweep((CASES / "pump_sweep_fast.log").read_text())


@pytest.mark.parametrize("name", ["pump_sweep_garbled.log", "pump_sweep_missing.log", "pump_sweep_failedmeas.log"])
def test_parse_sweep_bad(name):
    with pytest.raises(pb.SimError):
        pc.parse_sweep((CASES / name).read_text(), PHASES_25)


def test_parse_sweep_empty():
    with pytest.raises(pb.SimError):
        pc.parse_sweep("")


def test_check_end():
    pc.check_end("tend 6.1E-07\n", 6.1e-7, "x")
    with pytest.raises(pb.SimError):
        pc.check_end("tend 6.4725E-08\n", 6.1e-7, "x")
    with pytest.raises(pb.SimError):
        pc.check_end("", 6.1e-7, "x")


# ---- the mismatch sample of signoff's header ------------------------------------------------------------------

def test_mismatch_seed():
    import pump
    head = (".lib /x/cornerMOSlv.lib mos_ss_mismatch\n.option seed=17 \n.temp 125\n")
    assert pump.mismatch_seed(head) == 17
    assert pump.mismatch_seed(".lib /x/cornerMOSlv.lib mos_ss\n.option seed=1 \n") is None
    with pytest.raises(pb.SimError):
        pump.mismatch_seed(".lib /x/cornerMOSlv.lib mos_tt_mismatch\n")


MISMATCH = ".lib /x/cornerMOSlv.lib mos_tt_mismatch\n.lib /x/cornerMOShv.lib mos_tt_mismatch\n.option seed=3\n"
NOMINAL = ".lib /x/cornerMOSlv.lib mos_ss\n.lib /x/cornerMOShv.lib mos_ss\n"


def test_buffer_draws_follow_the_header_s_mos_section():
    assert pc.buffer_draws(MISMATCH) == pc.BUF1_DRAWS == 96
    assert pc.buffer_draws(NOMINAL) == 0 and pc.buffer_draws("* header") == 0
    for bad in (".lib /x/cornerMOSlv.lib mos_tt_stat\n",                             # draws not known
                ".lib /x/cornerMOSlv.lib mos_tt\n.lib /x/cornerMOSlv.lib mos_tt_mismatch\n"):   # two sections
        with pytest.raises(ValueError):
            pc.buffer_draws(bad)


def test_the_kit_s_buffer_makes_buf1_draws():
    """ngspice draws every agauss() of the kit's MOS subcircuits, all .if branches (24 a device, measured): the
    installed kit's sg13_lv_nmos and sg13_lv_pmos and the MOS lines of sg13g2_buf_1 give BUF1_DRAWS."""
    models = pb.STDCELLS.parents[3] / "libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"
    text = models.read_text()
    per = {}
    for kind in ("nmos", "pmos"):
        body = re.search(rf"^\.subckt sg13_lv_{kind}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
        per[kind] = body.count("agauss(")
    cell = re.search(r"^\.subckt sg13g2_buf_1\b.*?^\.ends", pb.STDCELLS.read_text(), re.M | re.S | re.I).group(0)
    kinds = re.findall(r"^X\S+ .* sg13_lv_(nmos|pmos) ", cell, re.M | re.I)
    assert per == {"nmos": 24, "pmos": 24} and sorted(kinds) == ["nmos", "nmos", "pmos", "pmos"]
    assert sum(per[k] for k in kinds) == pc.BUF1_DRAWS


def test_fixture_levels_keep_the_instances_order_and_the_draws():
    base = dict(ref="0", fb="0", trim=5, vctrl_node="vctrl", lf_vctrl="vh", lim=1)
    names = lambda lines: [ln.split()[0] for ln in "\n".join(lines).splitlines() if ln[:1] == "x"]  # noqa: E731
    e = {"header": MISMATCH, "netlist": "* n", "vdd": 1.2}
    buffered, levels = pc.fixture(e, **base), pc.fixture(e, levels=True, **base)
    # the same x instances in the same order: each left-out buffer's place holds its draws
    assert names(levels) == names(buffered)
    deck = "\n".join(levels)
    assert deck.count("sg13g2_buf_1") == 2 and "xrefbuf ref refs vddd 0 sg13g2_buf_1" in deck
    assert "xfbbuf fb fbs vddd 0 sg13g2_buf_1" in deck
    draws = [ln for ln in deck.splitlines() if " buf_draws a0=" in ln]
    assert len(draws) == 9 and all(ln.count("agauss(0,1,1)") == 96 for ln in draws)
    assert ".subckt buf_draws n " in deck and deck.count("a95=0") == 1
    # each line: its DC source through 1 kOhm, and a wire's 10 fF (trim 5: TRIM0 and TRIM2 high)
    for src, node in (("holds", "hold"), ("t0s", "trim0"), ("t2s", "trim2"), ("lims", "lim"), ("fcds", "fcdn")):
        assert re.search(rf"^r\w+ {src} {node} 1k$", deck, re.M) and re.search(rf"^c\w+ {node} 0 10f$", deck, re.M)
    assert "vt0s t0s 0 1.2" in deck and "vt1s t1s 0 0.0" in deck and "vlims lims 0 1.2" in deck
    # a nominal header draws nothing: no draws instances
    nominal = "\n".join(pc.fixture(dict(e, header=NOMINAL), levels=True, **base))
    assert "buf_draws" not in nominal and nominal.count("sg13g2_buf_1") == 2
    # a line that switches (a source as text) cannot be a static level
    with pytest.raises(ValueError):
        pc.fixture(e, levels=True, **dict(base, lim="pwl(0 1.2 1n 0)"))
    with pytest.raises(ValueError):
        pc.fixture(e, levels=True, fc=("pulse(0 1.2 0 50p 50p 1n 2n)", 0), **base)


def test_the_crossing_and_ripple_decks_take_static_levels_and_the_full_sweep_keeps_its_buffers():
    e = {"header": MISMATCH, "netlist": "* n", "vdd": 1.2, "dir": None}
    zero = pc.sweep_deck(e, 0.6, 4, phases=pc.ZERO_FIRST, held=False, warm=pc.ZERO_WARM, grid_warm=2)
    ripple, _ = pc.ripple_deck(e, 0.6, 10e-12, 4, 8)
    for deck in (zero, ripple):
        assert deck.count("sg13g2_buf_1") == 2 and deck.count(" buf_draws a0=") == 9
    assert pc.sweep_deck(e, 0.6, 4).count("sg13g2_buf_1") == 11       # LIM switches there
    assert pc.icp_deck(e, [0.5], [4]).count("sg13g2_buf_1") == 11


def test_fixture_drives_the_pfd_limit_as_asked():
    e = {"header": "* h", "netlist": "* n", "vdd": 1.2}
    base = dict(ref="0", fb="0", trim=4, vctrl_node="vctrl", lf_vctrl="vh")
    deck = "\n".join(pc.fixture(e, **base))
    # LIM reaches the PFD's fifth pin through a kit buffer, off unless asked
    assert "xpfd ref fb pre hold lim up upn dn dnn vdd 0 pll_pfd" in deck
    assert "xlimbuf lim lims vddd 0 sg13g2_buf_1" in deck and "vlims lims 0 0" in deck
    assert "vlims lims 0 1.2" in "\n".join(pc.fixture(e, lim=1, **base))
    # the sweep: on over the phases (lock), off 5 ns before UP is held (the pump's held currents)
    sweep = pc.sweep_deck(dict(e, dir=None), 0.6, 4)
    line = next(ln for ln in sweep.splitlines() if ln.startswith("vlims "))
    t_up = pc.sweep_plan()[3]
    assert line == f"vlims lims 0 pwl(0 1.2 {t_up - 5e-9:.6g} 1.2 {t_up - 5e-9 + pc.EDGE:.6g} 0)"
    assert t_up - 5e-9 >= pc.sweep_plan()[2][-1][1]          # after the last phase's window
    ripple, _ = pc.ripple_deck(e, 0.6, 0.0, 4, 2)
    assert "vlims lims 0 1.2" in ripple                          # the ripple in lock: on
    assert "vlims lims 0 0" in pc.icp_deck(e, [0.5], [4])        # held currents: off


# ---- a mismatch sample's sweep of the phases alone (ZERO_PHASES) -----------------------------------------------

def _phases_log(phases, charges, extra=""):
    return "".join(f"qcyc {k} {p:.4g} {q:.6g}\n" for k, (p, q) in enumerate(zip(phases, charges))) + extra


def test_zero_phases_hold_the_rows_crossings_in_the_full_sweeps_steps():
    """+-100 ps in 25 ps steps, in three windows that join without a gap or a repeat: each of them a point of the
    full sweep, zero among the first."""
    ps = [round(p * 1e12) for p in pc.ZERO_PHASES]
    assert ps == [-100, -75, -50, -25, 0, 25, 50, 75, 100]
    assert [round(p * 1e12) for p in pc.ZERO_FIRST] == [-25, 0, 25, 50]
    assert set(ps) <= {round(p * 1e12) for p in pc.PHASES}


def test_sweep_plan_of_the_phases_alone():
    """ZERO_WARM warm-up cycles and one a phase, and no held windows: 13 REF cycles for the first window's four
    phases, against the full plan's 17 phases and its held windows."""
    ref, fb, windows, t_up, t_dn, t_stop = pc.sweep_plan(pc.ZERO_FIRST, held=False, warm=pc.ZERO_WARM)
    assert t_up is None and t_dn is None
    assert len(windows) == 4 and len(ref) == len(fb) == pc.ZERO_WARM + 4 == 13
    assert t_stop == pytest.approx(5e-9 + 13 * pc.T_REF + 5e-9)
    assert t_stop <= 0.6 * pc.sweep_plan()[-1]
    # the warm-up at zero phase; then FB lags REF by the phase in each phase's cycle (REF leading: positive phase)
    w = pc.ZERO_WARM
    assert ref[:w] == pytest.approx(fb[:w], abs=1e-18)
    assert [f - r for r, f in zip(ref[w:], fb[w:])] == pytest.approx(pc.ZERO_FIRST)


def test_the_first_window_reads_its_crossing_in_the_full_sweeps_cycles():
    """The pump's bias settles over the first cycles: 0 and 25 ps fall in the same cycles from the start in the
    first window's deck as in the full sweep's (the 11th and 12th)."""
    full = pc.sweep_plan()[2]
    zero = pc.sweep_plan(pc.ZERO_FIRST, held=False, warm=pc.ZERO_WARM)[2]
    for p in (0.0, 25e-12):
        assert zero[pc.ZERO_FIRST.index(p)] == pytest.approx(full[pc.PHASES.index(p)], abs=1e-15)
    assert round(full[pc.PHASES.index(0.0)][0] / pc.T_REF) == 10           # from 10 REF periods on: the 11th


@pytest.mark.parametrize("q, side", [([-2, -1, 1, 2], 0), ([-2, 0, 1, 2], 0), ([1, 2, 3, 4], -1),
                                     ([-4, -3, -2, -1], 1), ([3, 1], -1), ([-1, -3], 1)])
def test_zero_side_known(q, side):
    assert pc.zero_side([x * 1e-15 for x in q]) == side


@pytest.mark.parametrize("q", [[], [1e-15], [1e-15, float("nan")], [[1e-15, 2e-15]], "abc"])
def test_zero_side_garbled(q):
    with pytest.raises((ValueError, TypeError)):
        pc.zero_side(q)


def fake_phase_runs(p0, slope=ICP, garble=None):
    """pb.run answering each phase deck with charge slope (p - p0) a phase; the names of the decks run."""
    runs = []

    def run(deck, name, folder, minutes=10):
        runs.append(name)
        phases = [float(x) for x in __import__("re").findall(r"qcyc \d+ (\S+) ", deck)]
        log = "".join(f"qcyc {k} {p:.4g} {slope * (p - p0):.6g}\n" for k, p in enumerate(phases))
        t_stop = pc.sweep_plan(phases, held=False, warm=pc.ZERO_WARM)[-1]
        log += f"tend {t_stop:.9g}\n"
        if garble and name.startswith(garble):
            log = log.replace("qcyc 1 ", "qcyc 7 ")
        return log, 2.0
    return run, runs


@pytest.mark.parametrize("p0, decks, names", [
    (8.49e-12, 1, ["zero_4"]), (-14.9e-12, 1, ["zero_4"]), (45.5e-12, 1, ["zero_4"]), (50e-12, 1, ["zero_4"]),
    (65.17e-12, 2, ["zero_4", "zero_above_4"]), (-80e-12, 2, ["zero_4", "zero_below_4"]),
    (-37.5e-12, 2, ["zero_4", "zero_below_4"]), (99e-12, 2, ["zero_4", "zero_above_4"])])
def test_zero_sweep_reads_the_crossing_from_the_first_window_or_its_side(monkeypatch, tmp_path, p0, decks, names):
    run, runs = fake_phase_runs(p0)
    monkeypatch.setattr(pb, "run", run)
    r = pc.zero_sweep({"vdd": 1.2, "header": "", "netlist": "", "dir": tmp_path}, 0.6, 4)
    assert r["zero"] == pytest.approx(p0, abs=1e-16) and r["decks"] == decks and runs == names
    assert r["seconds"] == 2.0 * decks
    want = pc.ZERO_FIRST + ({"zero_above_4": pc.ZERO_ABOVE, "zero_below_4": pc.ZERO_BELOW}.get(names[-1], []))
    assert r["phases"] == sorted(want) and len(r["charges"]) == len(want)


@pytest.mark.parametrize("p0", [120e-12, -130e-12])
def test_zero_sweep_fails_outside_the_rows_span(monkeypatch, tmp_path, p0):
    run, runs = fake_phase_runs(p0)
    monkeypatch.setattr(pb, "run", run)
    with pytest.raises(ValueError):
        pc.zero_sweep({"vdd": 1.2, "header": "", "netlist": "", "dir": tmp_path}, 0.6, 4)
    assert len(runs) == 2


@pytest.mark.parametrize("garble", ["zero_4", "zero_above_4"])
def test_zero_sweep_fails_on_a_garbled_deck(monkeypatch, tmp_path, garble):
    run, _ = fake_phase_runs(70e-12, garble=garble)
    monkeypatch.setattr(pb, "run", run)
    with pytest.raises(pb.SimError):
        pc.zero_sweep({"vdd": 1.2, "header": "", "netlist": "", "dir": tmp_path}, 0.6, 4)


def test_parse_of_the_phases_alone_known_crossing():
    """Charge +1 fC a 10 ps of phase, crossing at -37.5 ps: read as a sweep of the phases alone."""
    q = [(p + 37.5e-12) * 1e-4 for p in pc.ZERO_PHASES]
    got, iup, idn, times = pc.parse_sweep(_phases_log(pc.ZERO_PHASES, q), pc.ZERO_PHASES, held=False)
    assert iup is None and idn is None and times is None
    assert pc.zero_crossing(pc.ZERO_PHASES, got) * 1e12 == pytest.approx(-37.5, abs=1e-6)


def test_parse_of_the_phases_alone_refuses_held_lines_and_gaps():
    q = [(p + 37.5e-12) * 1e-4 for p in pc.ZERO_PHASES]
    with pytest.raises(pb.SimError):     # a held window's line in a deck that has none: the wrong deck
        pc.parse_sweep(_phases_log(pc.ZERO_PHASES, q, "icp 2.5E-05 -2.5E-05\n"), pc.ZERO_PHASES, held=False)
    with pytest.raises(pb.SimError):     # one phase's line missing (a failed meas)
        pc.parse_sweep(_phases_log(pc.ZERO_PHASES[:-1], q[:-1]), pc.ZERO_PHASES, held=False)
    with pytest.raises(pb.SimError):     # the full sweep's log read as the phases alone
        pc.parse_sweep(_phases_log(pc.PHASES, [1e-15] * len(pc.PHASES)), pc.ZERO_PHASES, held=False)


def test_deck_of_the_phases_alone_measures_the_phases_and_nothing_held():
    e = {"vdd": 1.2, "header": "* header", "netlist": "* netlist"}
    deck = pc.sweep_deck(e, 0.6, 4, phases=pc.ZERO_PHASES, held=False)
    assert deck.count("meas tran q") == 9 and "iup" not in deck and "tiu" not in deck
    assert "vlims lims 0 1.2" in deck          # the pulse limit on throughout, as in lock
    full = pc.sweep_deck(e, 0.6, 4)
    assert full.count("meas tran q") == len(pc.PHASES) and "meas tran iup" in full



def test_grid_on_the_last_warm_up_cycles_only():
    """grid_warm = 2: GRID's points around the last two warm-up cycles' edges and the measured ones, none around
    the earlier warm-up edges; None grids every edge."""
    e = {"vdd": 1.2, "header": "* header", "netlist": "* netlist"}

    def grid_times(deck):
        line = next(ln for ln in deck.splitlines() if ln.startswith("vgrid "))
        nums = [float(w) for w in line[line.index("pwl(") + 4:line.rindex(")")].split()]
        return nums[2::2]                                    # past the source's own "0 0"

    ref, _, windows, _, _, _ = pc.sweep_plan(pc.ZERO_FIRST, held=False, warm=pc.ZERO_WARM)
    some = grid_times(pc.sweep_deck(e, 0.6, 4, phases=pc.ZERO_FIRST, held=False, warm=pc.ZERO_WARM, grid_warm=2))
    every = grid_times(pc.sweep_deck(e, 0.6, 4, phases=pc.ZERO_FIRST, held=False, warm=pc.ZERO_WARM))
    warm_edges = ref[:pc.ZERO_WARM]
    assert min(every) < warm_edges[0] < warm_edges[1] and min(every) > warm_edges[0] - 0.2e-9
    assert min(some) > warm_edges[-3] + 1e-9                         # the seventh warm-up edge and before: none
    assert min(some) == pytest.approx(warm_edges[-2] - 0.1e-9, abs=1e-15)   # the eighth's: from 0.1 ns before
    assert max(some) == pytest.approx(max(every))
    assert len(every) > len(some) > 0

# ---- the PFD's pulse limit (limit_deck, parse_limit) -------------------------------------------------------------

def _instances(deck):
    return [ln.split()[0] for ln in deck.splitlines() if ln[:1].lower() in ("x", "v", "c")]


def test_limit_deck_holds_up_then_dn_with_the_limit_on():
    e = {"vdd": 1.2, "header": "* header", "netlist": "* netlist"}
    deck = pc.limit_deck(e, 0.6)
    ref, fb, t_up, t_dn, t_stop = pc.limit_plan()
    # the shared fixture: the same instances in the same order as the sweep's deck (one chip in a mismatch run)
    fixture_names = [ln.split()[0] for ln in pc.fixture(e, ref="0", fb="0", trim=4, vctrl_node="vctrl",
                                                        lf_vctrl="vh")[3:] if ln[:1] in "vxc"]
    assert _instances(deck)[:len(fixture_names)] == fixture_names
    assert _instances(pc.sweep_deck(e, 0.6, 4))[:len(fixture_names)] == fixture_names
    assert "vlims lims 0 1.2" in deck and "vhold vh 0 0.60000" in deck      # LIM high throughout, VCTRL held
    # UP: REF's edge, FB's LIM_HELD later; DN: FB's edge, REF's LIM_HELD later; an uncut pulse is out of range
    assert ref == [t_up, t_dn + pc.LIM_HELD] and fb == [t_up + pc.LIM_HELD, t_dn]
    assert pc.LIM_HELD > pc.LIM_RANGE[1] and t_dn > t_up + pc.LIM_HELD + 5e-9
    assert f"vrefs refs 0 pwl(0 0 {t_up:.6g} 0" in deck and f"vfbs fbs 0 pwl(0 0 {t_up + pc.LIM_HELD:.6g} 0" in deck
    assert f"tran 20p {t_stop:.6g} 0 {pc.LIM_TMAX}" in deck and t_stop > t_dn + pc.LIM_HELD
    # each output's rise and fall at VDD/2 after its own edge, as the PFD drives the pump
    assert f"meas tran tur when v(up)=0.6 rise=1 td={t_up - 1e-9:.6g}" in deck
    assert f"meas tran tuf when v(up)=0.6 fall=1 td={t_up - 1e-9:.6g}" in deck
    assert f"meas tran tdr when v(dn)=0.6 rise=1 td={t_dn - 1e-9:.6g}" in deck
    assert f"meas tran tdf when v(dn)=0.6 fall=1 td={t_dn - 1e-9:.6g}" in deck
    assert 'echo "tlim $&tur $&tuf $&tdr $&tdf"' in deck and 'echo "tend $&tend"' in deck


def _limit_log(up, dn, lag=0.2e-9):
    _, _, t_up, t_dn, _ = pc.limit_plan()
    return f"tend 6.6E-08\ntlim {t_up + lag:.6e} {t_up + lag + up:.6e} {t_dn + lag:.6e} {t_dn + lag + dn:.6e}\n"


def test_parse_limit_known_answer():
    """UP 4.35 ns and DN 4.40 ns wide: read as such (not the swapped pair, not half or twice)."""
    t_up, t_dn = pc.parse_limit(_limit_log(4.35e-9, 4.40e-9))
    assert t_up == pytest.approx(4.35e-9, abs=1e-14) and t_dn == pytest.approx(4.40e-9, abs=1e-14)


@pytest.mark.parametrize("log", [
    "",                                                               # no line: the deck did not run its measures
    "tlim 5.2E-09 9.55E-09 4.62E-08\n",                               # a failed meas: an empty field
    "tlim 5.2E-09 9.55E-09 4.62E-08 x\n",                             # garbled
    _limit_log(4.3e-9, 4.3e-9) * 2,                                   # repeated
    _limit_log(16.2e-9, 4.3e-9),                                      # UP not cut: no limit at work
    _limit_log(4.3e-9, 0.3e-9),                                       # DN a glitch
    _limit_log(4.3e-9, -4.3e-9),                                      # a fall before the rise
    _limit_log(4.3e-9, 4.3e-9, lag=-0.5e-9),                          # a rise before its edge
    _limit_log(4.3e-9, 4.3e-9, lag=3e-9),                             # a rise long after its edge
])
def test_parse_limit_refuses_a_missing_garbled_or_unreasonable_line(log):
    with pytest.raises(pb.SimError):
        pc.parse_limit(log)
