"""Short tests of bench/pllbench.py (no ngspice needed): the lock-point arithmetic, the log reader, and the
whole-PLL deck's ports and the logic's configuration."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllbench as pb  # noqa: E402
import settle  # noqa: E402


def test_quad_fit_passes_through_its_points_and_a_known_parabola():
    # f(v) = 600 + 400 v - 200 v^2 (MHz): the fit through three of its points is the parabola itself
    f = lambda v: 600 + 400 * v - 200 * v * v  # noqa: E731
    fit = pb.quad_fit([0.35, 0.575, 0.80], [f(0.35), f(0.575), f(0.80)])
    for v in (0.35, 0.5, 0.575, 0.7, 0.80):
        assert fit(v) == pytest.approx(f(v), rel=1e-12)


def test_quad_slope_is_the_parabola_s_derivative():
    # f(v) = 600 + 400 v - 200 v^2 (MHz): f'(v) = 400 - 400 v, 160 at 0.6 V (not 320, not -160); a line's own slope
    f = lambda v: 600 + 400 * v - 200 * v * v  # noqa: E731
    xs = [0.35, 0.575, 0.80]
    assert pb.quad_slope(xs, [f(x) for x in xs], 0.6) == pytest.approx(160.0, rel=1e-12)
    assert pb.quad_slope(xs, [f(x) for x in xs], 0.35) == pytest.approx(260.0, rel=1e-12)
    assert pb.quad_slope(xs, [700 + 300 * x for x in xs], 0.5) == pytest.approx(300.0, rel=1e-12)
    # the points in another order give the same parabola
    assert pb.quad_slope(xs[::-1], [f(x) for x in xs[::-1]], 0.6) == pytest.approx(160.0, rel=1e-12)


def test_char_deck_steps_at_most_tmax_when_given():
    e = {"header": "* h", "netlist": "* n", "vdd": 1.2}
    assert "tran 20p $&tstop\n" in pb.char_deck(e, 3, [0.5])
    assert "tran 20p $&tstop 0 35p\n" in pb.char_deck(e, 3, [0.5], tmax=pb.COARSE_TMAX)
    for bad in ("1n", "fast", 35e-12):
        with pytest.raises(pb.SimError):
            pb.char_deck(e, 3, [0.5], tmax=bad)


def test_char_deck_reads_ph_over_a_run_sized_by_the_period_and_reruns_twice_as_long():
    e = {"header": "* h", "netlist": "* n", "vdd": 1.2}
    deck = pb.char_deck(e, 3, [0.35, 0.575], per0=1.5e-9)
    ctl = deck[deck.index(".control"):]
    # the first run: 12 ns and 12 periods of the guess; each next point from the period read (rises 5..10)
    assert "let per = 1.5e-09\n" in ctl and ctl.count("let tstop = 1.2e-08 + 12*per\n") == 2
    assert ctl.count("  let per = (sr10 - sr5)/5\n") == 2
    # every point: the last 11 rises of PH at 0.55 V (counted first), then a rerun twice as long where unsettled
    assert ctl.count("meas tran sr") == 2 * 2 * 11 and "when v(ph)=0.55 rise=$&kr" in ctl
    assert "when v(clkout)" not in ctl
    assert ctl.count("if sbad gt 0\n  let tstop = 2*tstop\n  tran 20p $&tstop\n") == 2
    assert "let sbad = abs(spct) gt 0.045\n" in ctl               # 0.9 of the 0.05% bound
    assert "let spct = 100*((sr5 - sr0)/(sr10 - sr5) - 1)" in ctl  # the last window against the one before it
    assert ctl.count('echo "fchar 3 0.35 $&runs $&nr $&spc $&sr0 $&sp1 ') == 1


# ---- settled readings (RV-15): the rows of pllbench.settled_point -------------------------------------------------

def settled_nums(f, pct=0.0, runs=1, spc=60.0, r0=20e-9, width=5):
    """The numbers of a settled_point row (runs nr spc r0 p1 .. p10) for a ring at f over its last `width` periods
    and f / (1 + pct/100) over the `width` before them."""
    f_before = f / (1 + pct / 100)
    per = [1 / f_before] * width + [1 / f] * width
    return (float(runs), 31.0, spc, r0, *per)


def test_settled_reading_known_answers_and_sign():
    r = pb.settled_reading(settled_nums(800e6))
    assert r["f"] == pytest.approx(800e6, rel=1e-12) and r["settle_pct"] == pytest.approx(0, abs=1e-9)
    assert r["runs"] == 1 and r["spc"] == 60.0
    # the frequency is the last window's, the settle figure that window against the one before it, with its sign
    r = pb.settled_reading(settled_nums(790.2e6, pct=0.03, runs=2))
    assert r["f"] == pytest.approx(790.2e6, rel=1e-9) and r["settle_pct"] == pytest.approx(0.03, rel=1e-6)
    assert r["runs"] == 2
    r = pb.settled_reading(settled_nums(790.2e6, pct=-0.03))
    assert r["f"] == pytest.approx(790.2e6, rel=1e-9) and r["settle_pct"] == pytest.approx(-0.03, rel=1e-6)


def test_settled_reading_refuses_an_unsettled_record():
    # the extracted ring's start at tt (rises 16..21 against 11..16: 0.14% apart) must be refused, either sign
    for pct in (0.14, -0.14, 0.051):
        with pytest.raises(settle.NotSettled):
            pb.settled_reading(settled_nums(800e6, pct=pct))


@pytest.mark.parametrize("bad", [
    settled_nums(800e6)[:-1],                                    # a period missing
    settled_nums(800e6) + (1.25e-9,),                            # one too many
    (1.0, 10.0, 60.0, 20e-9) + settled_nums(800e6)[4:],          # too few rises counted: not read
    (1.0, 31.0, 60.0, -1.0) + settled_nums(800e6)[4:],           # the first edge a sentinel
    settled_nums(800e6)[:4] + (0.0,) + settled_nums(800e6)[5:],  # an edge not read (sentinel: period 0)
    (3.0,) + settled_nums(800e6)[1:],                            # runs neither 1 nor 2
    settled_nums(800e6)[:6] + (float("nan"),) + settled_nums(800e6)[7:],
])
def test_settled_reading_refuses_garbled_rows(bad):
    with pytest.raises(ValueError):
        pb.settled_reading(bad)


def _fchar(band, v, f, pct=0.0):
    return f"fchar {band} {v} " + " ".join(f"{x:.6e}" for x in settled_nums(f, pct)) + "\n"


def test_solve_finds_the_lock_voltage():
    # 700 + 200 v = 800 at v = 0.5 V; a lower target gives a lower VCTRL
    v = pb.solve(lambda x: 700 + 200 * x, 800.0, 0.35, 0.80)
    assert v == pytest.approx(0.5, abs=1e-9)
    v2 = pb.solve(lambda x: 700 + 200 * x, 780.0, 0.35, 0.80)
    assert v2 == pytest.approx(0.4, abs=1e-9) and v2 < v     # a lower target gives a lower VCTRL


def test_solve_refuses_a_target_outside_the_window():
    with pytest.raises(pb.SimError):
        pb.solve(lambda x: 700 + 200 * x, 900.0, 0.35, 0.80)
    with pytest.raises(pb.SimError):
        pb.solve(lambda x: 700 + 200 * x, 600.0, 0.35, 0.80)


def test_values_reads_echoed_rows_and_refuses_garbled_ones():
    log = "noise\nfchar 4 0.35 7.26e+08\nfchar 4 0.575 8.17e+08\nother 1 2\n"
    assert pb.values(log, "fchar") == [(4.0, 0.35, 7.26e8), (4.0, 0.575, 8.17e8)]
    assert pb.values(log, "absent") == []
    with pytest.raises(pb.SimError):
        pb.values("fchar 4 0.35 nan-ish\n", "fchar")


def test_bits_are_lsb_first():
    assert pb.bits(4, 4) == [0, 0, 1, 0]
    assert pb.bits(1, 4) == [1, 0, 0, 0]
    assert pb.bits(16, 5) == [0, 0, 0, 0, 1]     # N = 16: NDIV4 alone


def test_env_refuses_a_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        pb.env()


def test_run_fails_on_an_error_line(tmp_path, monkeypatch):
    # a stand-in "ngspice" that prints an error line and exits 0 must still fail the run
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: pll_nothing'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(pb.SimError):
        pb.run("* deck\n.end\n", "t", tmp_path)


# ---- the whole-PLL deck: the logic's configuration and the ports (pll_core, pll_ctrl_cosim) -------------------

def test_cfg_bits_order_and_overrides():
    # din[15:0] = cfg_ndiv[4:0], cfg_band[3:0], cfg_band_ovr, cfg_trim[2:0], cfg_trim_ovr, cfg_aid_en, cfg_direct
    assert pb.cfg_bits(n=16, band=5, trim=4, aid=False, direct=True) == \
        [1, 0, 0, 0, 0] + [0, 1, 0, 1] + [1] + [1, 0, 0] + [1] + [0] + [1]
    # N = 11 is {P, S} = {5, 1}: 01011; no overrides: the fields carry the reset values (band 8, trim 4)
    assert pb.cfg_bits(n=11, band=None, trim=None, aid=True, direct=False) == \
        [0, 1, 0, 1, 1] + [1, 0, 0, 0] + [0] + [1, 0, 0] + [0] + [1] + [0]
    # band 1 and band 8 differ in the right places (MSB first)
    assert pb.cfg_bits(n=16, band=1, trim=3, aid=True, direct=True)[5:9] == [0, 0, 0, 1]
    assert pb.cfg_bits(n=16, band=8, trim=3, aid=True, direct=True)[5:9] == [1, 0, 0, 0]
    assert pb.cfg_bits(n=16, band=8, trim=3, aid=True, direct=True)[10:13] == [0, 1, 1]


@pytest.mark.parametrize("kw", [dict(n=9), dict(n=17), dict(band=16), dict(band=-1), dict(trim=8), dict(n=16.0)])
def test_cfg_bits_refuses_out_of_range(kw):
    args = dict(n=16, band=4, trim=4, aid=True, direct=True)
    args.update(kw)
    with pytest.raises(pb.SimError):
        pb.cfg_bits(**args)


def test_dout_matches_the_cosim_vector():
    # dout[20:0] = {fcup, fcdn, pre[1:0], pfd_hold, band[3:0], trim[2:0], ndiv[4:0], lock, lol, mon, calfail}
    assert len(pb.DOUT) == 21
    assert pb.DOUT[:5] == ["fcup", "fcdn", "pre1", "pre0", "hold"]
    assert pb.DOUT[5:9] == ["b3", "b2", "b1", "b0"] and pb.DOUT[9:12] == ["trim2", "trim1", "trim0"]
    assert pb.DOUT[12:17] == ["ndiv4", "ndiv3", "ndiv2", "ndiv1", "ndiv0"]
    assert pb.DOUT[17:] == ["lock", "lol", "mon", "calfail"]
    # the cosim wrapper's own comment table says the same (bit numbers of pfd_hold and calfail)
    text = (ROOT / "rtl/pll_ctrl_cosim.sv").read_text()
    assert re.search(r"dout\[16\]\s+pfd_hold", text) and re.search(r"dout\[0\]\s+calfail", text)
    assert re.search(r"din\[0\]\s+cfg_direct", text) and re.search(r"din\[19\]\s+ref", text)


def fake_env(tmp_path):
    return {"header": "* header", "netlist": "* cells", "dir": tmp_path, "vdd": 1.2, "corner": "tt"}


def test_core_deck_wires_pll_core_by_its_ports(tmp_path, monkeypatch):
    fake = tmp_path / "cosim.so"
    fake.write_text("")
    monkeypatch.setattr(pb, "COSIM", fake)
    deck = pb.core_deck(fake_env(tmp_path), n=16, band=5, trim=4, v_vc=0.55, v_vctrl=0.61, ref_delay=60e-9,
                        t_stop=300e-9, save="x.txt", aid=False, direct=True, t_sw=52e-9)
    # the instance's nodes follow pll_core's port list, name for name
    sub = (ROOT / "spice/pll_core.spice").read_text()
    m = re.search(r"^\.subckt pll_core (.*?)\n(?!\+)", sub.replace("\n+", " "), re.M | re.S)
    ports = m.group(1).split()
    inst = next(line for line in deck.splitlines() if line.startswith("xcore ")).split()
    assert inst[-1] == "pll_core" and len(inst) - 2 == len(ports)
    nodes = dict(zip(ports, inst[1:-1]))
    assert nodes["HOLD"] == "hold" and nodes["PRE1"] == "pre1" and nodes["FCUP"] == "fcup"
    assert nodes["VDD"] == "vdd" and nodes["VSS"] == "0" and nodes["VCTRL"] == "vctrl"
    # the logic's vectors: 20 in, 21 out, in the cosim's order: REF and FB from the selects, then the digital
    # source's reset, write and configuration lines, which carry cfg_bits
    ctrl = next(line for line in deck.splitlines() if line.startswith("actrl "))
    din, dout = re.findall(r"\[([^\]]*)\]", ctrl)
    assert din.split()[:4] == ["refl", "fbl", "rst_n", "we"] and len(din.split()) == 20
    assert din.split()[4:] == [f"cfg{i}" for i in range(16)]
    assert len(dout.split()) == 21 and dout.split()[4] == "hold_d"
    stim = next(line for line in deck.splitlines() if line.startswith("astim "))
    assert re.findall(r"\[([^\]]*)\]", stim)[0].split() == pb.STIM
    _, cols = pb.read_stimulus((tmp_path / "x_logic.vec").read_text())
    assert [int(cols[f"cfg{i}"][-1]) for i in range(16)] == pb.cfg_bits(n=16, band=5, trim=4, aid=False, direct=True)
    # REF and FB reach the logic through adc bridges and the selects; no analog source carries logic stimulus
    assert "aadc [ref fbb] [ref_q fbb_q] adcb" in deck
    assert "aselref [boot run ref_q] refl sel" in deck and "aselfb [boot run fbb_q] fbl sel" in deck
    assert not re.search(r"^(vboot|blref|blfb|vrst|vwe|vcfg)", deck, re.M)
    # HOLD reaches the core through a kit buffer; the status lines do not drive the core
    assert "xholdbuf hold hold_a vddd 0 sg13g2_buf_1" in deck
    assert "xlockbuf" not in deck
    # VC and VCTRL start apart, as asked
    assert ".ic v(vctrl)=0.61000 v(xcore.vc)=0.55000" in deck
    # the PFD's pulse limit: LIM is the logic's lock (not HOLD's or another line's) through a kit buffer
    assert nodes["LIM"] == "lim" and "xlimbuf lim lock_a vddd 0 sg13g2_buf_1" in deck
    wr = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    assert wr.split()[-4:] == ["v(lock_a)", "v(lim)", "v(xcore.up)", "v(xcore.dn)"]


def edges(times, levels):
    """(rises, falls) of one stimulus column."""
    d = np.diff(levels)
    return list(times[1:][d > 0]), list(times[1:][d < 0])


def test_core_deck_lock_boot_runs_the_logic_to_lock_before_t_sw(tmp_path, monkeypatch):
    fake = tmp_path / "cosim.so"
    fake.write_text("")
    monkeypatch.setattr(pb, "COSIM", fake)
    kw = dict(n=16, band=5, trim=4, v_vc=0.55, v_vctrl=0.61, ref_delay=60e-9, t_stop=300e-9, save="x.txt",
              aid=False, direct=True, t_sw=52e-9)

    def boot(deck):
        path = re.search(r'^\.model stim d_source\(input_file="([^"]+)"\)$', deck, re.M).group(1)
        assert path == str(tmp_path / "x_logic.vec")
        t, cols = pb.read_stimulus(Path(path).read_text())
        rises, falls = edges(t, cols["boot"])
        run_rises, run_falls = edges(t, cols["run"])
        assert len(falls) == len(rises) and np.all(np.array(falls) > np.array(rises)) and not run_falls
        assert len(run_rises) == 1 and run_rises[0] > falls[-1]          # the hand-over after the burst
        return rises, falls, run_rises[0], t, cols
    rises, falls, t_end, t, cols = boot(pb.core_deck(fake_env(tmp_path), **kw))
    assert len(rises) == pb.BOOT_EDGES and t_end == pytest.approx(pb.T_BOOT)
    assert rises[0] == pytest.approx(0.71e-9) and np.diff(rises) == pytest.approx(0.25e-9, rel=1e-9)
    assert np.array(falls) - np.array(rises) == pytest.approx(0.125e-9, rel=1e-9)
    # reset low from 0.11 to 0.31 ns, the write strobe rising at 0.51 ns and staying high, all before the burst,
    # each after d_source's look-ahead of 0.1 ns
    assert edges(t, cols["rst_n"]) == ([pytest.approx(0.31e-9)], [pytest.approx(0.11e-9)]) and cols["rst_n"][0] == 1
    assert edges(t, cols["we"]) == ([pytest.approx(0.51e-9)], []) and cols["we"][0] == 0
    assert t[1] > pb.D_SOURCE_AHEAD
    rises, falls, t_end, _, _ = boot(pb.core_deck(fake_env(tmp_path), lock_boot=True, **kw))
    # two windows of 256 REF periods and the write's own periods: 576 edges, 0.06 ns apart, over by 35.3 ns
    assert len(rises) == 576 and np.diff(rises) == pytest.approx(0.06e-9, rel=1e-3)
    assert t_end == pytest.approx(0.7e-9 + 577 * 0.06e-9) and t_end < kw["t_sw"]
    kw["t_sw"] = 30e-9                                  # the run proper would start inside the boot
    with pytest.raises(pb.SimError, match="lock boot"):
        pb.core_deck(fake_env(tmp_path), lock_boot=True, **kw)


def test_select_table_is_boot_or_run_and_clock():
    # d_lut's word is boot + 2 run + 4 clk: the burst alone before the hand-over, the clock alone after it
    table = pb.SEL_TABLE
    assert table == "01010111"
    word = lambda boot, run, clk: int(table[boot + 2 * run + 4 * clk])  # noqa: E731
    assert word(1, 0, 0) == 1 and word(0, 0, 1) == 0              # before: the burst passes, the clock does not
    assert word(0, 1, 1) == 1 and word(0, 1, 0) == 0              # after: the clock passes


def test_logic_stimulus_refuses_a_burst_past_the_hand_over_and_a_bad_configuration():
    cfg = pb.cfg_bits(n=16, band=5, trim=4, aid=False, direct=True)
    pb.read_stimulus(pb.logic_stimulus(cfg, 12, 0.25e-9, pb.T_BOOT))
    with pytest.raises(pb.SimError):                      # the hand-over before the last pulse's fall
        pb.logic_stimulus(cfg, 12, 0.25e-9, 0.7e-9 + 11.5 * 0.25e-9)
    with pytest.raises(pb.SimError):
        pb.logic_stimulus(cfg[:-1], 12, 0.25e-9, pb.T_BOOT)
    with pytest.raises(pb.SimError):
        pb.logic_stimulus(cfg[:-1] + [2], 12, 0.25e-9, pb.T_BOOT)


@pytest.mark.parametrize("garble", [
    lambda rows: rows[:2] + [rows[2].replace("1s", "1x", 1)] + rows[3:],            # a level ngspice cannot read
    lambda rows: rows[:2] + [rows[2].rsplit(" ", 1)[0]] + rows[3:],                 # a column missing
    lambda rows: rows[:2] + [rows[3], rows[2]] + rows[4:],                          # two rows swapped in time
    lambda rows: rows[:1] + rows[2:],                                               # no row at time 0
    lambda rows: rows[:1],                                                          # no rows at all
    lambda rows: rows[:2] + ["1e-x " + rows[2].split(" ", 1)[1]] + rows[3:],        # a time unreadable
    lambda rows: rows[:2] + ["1e-10 " + rows[2].split(" ", 1)[1]] + rows[3:],       # d_source would stall on it
])
def test_read_stimulus_refuses_a_garbled_file(garble):
    rows = pb.logic_stimulus(pb.cfg_bits(n=16, band=5, trim=4, aid=False, direct=True), 12, 0.25e-9,
                             pb.T_BOOT).splitlines()
    with pytest.raises(pb.SimError):
        pb.read_stimulus("\n".join(garble(rows)) + "\n")


def test_run_fails_when_the_digital_source_cannot_read_its_file(tmp_path, monkeypatch):
    # d_source prints its error and runs on with every line at 0, exiting 0: the run must fail all the same
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'ERROR **'\necho ' D_SOURCE: source.in file was not read successfully. '\n"
                    "exit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(pb.SimError):
        pb.run("* deck\n.end\n", "t", tmp_path)


def test_core_deck_refuses_without_the_cosim(tmp_path, monkeypatch):
    monkeypatch.setattr(pb, "COSIM", tmp_path / "absent.so")
    with pytest.raises(pb.SimError, match="make cosim"):
        pb.core_deck(fake_env(tmp_path), n=16, band=5, trim=4, v_vc=0.5, v_vctrl=0.5, ref_delay=60e-9,
                     t_stop=300e-9, save="x.txt")


def fake_probe(tmp_path, monkeypatch, fb_rises, t_end):
    """fb_timing against a stand-in ngspice run: FB (vector 2 of 8) a 10 ns pulse from each of fb_rises, sampled
    every 50 ps to t_end; returns the probe's stop time as core_deck was asked for it."""
    fake = tmp_path / "cosim.so"
    fake.write_text("")
    monkeypatch.setattr(pb, "COSIM", fake)
    asked = {}

    def run(deck, name, folder, minutes=30):
        asked["stop"] = float(re.search(r"^tran 25p (\S+)$", deck, re.M).group(1))
        t = np.arange(0, t_end + 1e-15, 50e-12)
        fb = sum(((t >= r) & (t < r + 10e-9)) * 1.2 for r in fb_rises)
        cols = [[t, fb if k == 1 else np.zeros_like(t)] for k in range(8)]
        np.savetxt(folder / "probe.txt", np.column_stack([c for pair in cols for c in pair]))
        return "", 0.0
    monkeypatch.setattr(pb, "run", run)
    return asked


def test_fb_timing_takes_the_first_pair_after_40_ns_and_fails_on_a_probe_too_short(tmp_path, monkeypatch):
    deck = dict(n=16, band=1, trim=4, v_vc=0.63, v_vctrl=0.63, aid=False, direct=True)
    rises = [3.4e-9, 23.45e-9, 43.5e-9, 63.55e-9]
    asked = fake_probe(tmp_path, monkeypatch, rises, pb.PROBE_STOP_LOCKED)
    t_sw, t_fb = pb.fb_timing(fake_env(tmp_path), probe_stop=pb.PROBE_STOP_LOCKED, **deck)
    assert asked["stop"] == pytest.approx(82e-9)                     # 40 ns and 2.1 REF periods
    assert t_fb == pytest.approx(63.55e-9, abs=60e-12) and t_sw == pytest.approx(55.5e-9, abs=60e-12)
    asked = fake_probe(tmp_path, monkeypatch, rises + [83.6e-9], 100e-9)
    assert pb.fb_timing(fake_env(tmp_path), **deck)[1] == pytest.approx(63.55e-9, abs=60e-12)
    assert asked["stop"] == pytest.approx(100e-9)                    # off the lock point: the long probe
    # FB 10% slow and a rise just before 40 ns: the pair's second rise lies past the short probe, which fails
    # rather than read a wrong pair
    fake_probe(tmp_path, monkeypatch, [17.9e-9, 39.9e-9, 61.9e-9, 83.9e-9], pb.PROBE_STOP_LOCKED)
    with pytest.raises(pb.SimError, match="no settled pair"):
        pb.fb_timing(fake_env(tmp_path), probe_stop=pb.PROBE_STOP_LOCKED, **deck)
    with pytest.raises(pb.SimError):
        pb.fb_timing(fake_env(tmp_path), probe_stop=30e-9, **deck)


def test_ref_delay_for_leads_or_lags():
    # the clock's edge comes `phase` before FB's edge, less the source's half edge and the buffer
    assert pb.ref_delay_for(100e-9, 0.5e-9) == pytest.approx(100e-9 - 0.5e-9 - 25e-12 - pb.REF_BUF_DELAY)
    assert pb.ref_delay_for(100e-9, -0.5e-9) - pb.ref_delay_for(100e-9, 0.5e-9) == pytest.approx(1e-9)


def test_next_band_takes_the_slower_band_when_the_band_runs_above_the_target_at_vlo():
    assert pb.next_band(814e6, 800e6) == 1
    assert pb.next_band(790e6, 800e6) == 0
    assert pb.next_band(800e6, 800e6) == 0              # at the target at VLO: the band holds it at the tap


def _table_freqs(table, vlo):
    def band_freqs(e, band, pts, tag, with_vlo=False, tmax=None, per0=None, settle_out=None, mid=None,
                   early=None, t_settle=None):
        assert early is None and t_settle == pb.CHAR_SETTLE     # as before outside a sample's lock point
        if settle_out is not None:
            settle_out += [0.01 * band] * len(pts)
        return (table[band], vlo) if with_vlo else table[band]
    return band_freqs


def test_lock_point_moves_to_the_band_that_holds_the_target(monkeypatch):
    # made-up bands at W's low end, VMID and high end: the search picks band 3 (880 MHz at VMID), whose 0.35 V end
    # is 814 MHz, so 800 MHz lies only in band 4 (760 to 900 MHz over W)
    table = {3: [814e6, 880e6, 965e6], 4: [760e6, 800e6 + 5e6, 900e6]}
    monkeypatch.setattr(pb, "find_lock_band", lambda e, target, *a, **kw: 3)
    monkeypatch.setattr(pb, "band_freqs", _table_freqs(table, 0.48))
    seen = []
    band, v, freqs = pb.lock_point({}, 16, settle_out=seen)
    assert band == 4 and pb.W_LO < v < pb.W_MID and freqs[pb.W_LO] == 760e6
    assert seen == pytest.approx([0.03] * 3 + [0.04] * 3)       # both bands' readings are handed back


def test_lock_point_moves_when_the_lock_lies_below_vlo_inside_w(monkeypatch):
    # band 3 holds 800 MHz at about 0.40 V, inside W but below VLO (0.48 V): the logic's count at VLO takes band 4;
    # with VLO at 0.38 V the lock point lies above the tap and band 3 stays
    table = {3: [780e6, 880e6, 965e6], 4: [700e6, 790e6, 880e6]}
    monkeypatch.setattr(pb, "find_lock_band", lambda e, target, *a, **kw: 3)
    monkeypatch.setattr(pb, "band_freqs", _table_freqs(table, 0.48))
    band, v, _ = pb.lock_point({}, 16)
    assert band == 4 and pb.W_MID < v < pb.W_HI
    monkeypatch.setattr(pb, "band_freqs", _table_freqs(table, 0.38))
    band, v, _ = pb.lock_point({}, 16)
    assert band == 3 and pb.W_LO < v < 0.48


def _mid_freqs(table, quick_off=None, calls=None):
    """band_freqs reading table[band] at W_MID; a quick read (tag search_quick) off by the factor quick_off[band]."""
    def band_freqs(e, band, pts, tag, with_vlo=False, tmax=None, per0=pb.CHAR_PER0, settle_out=None,
                   t_settle=pb.CHAR_SETTLE, records=None):
        assert pts == [pb.W_MID] and not with_vlo
        calls.append((tag, band, per0, t_settle))
        if settle_out is not None:
            settle_out.append(0.01)
        f = table[band] * ((quick_off or {}).get(band, 1.0) if tag == "search_quick" else 1.0)
        return [f]
    return band_freqs


# made-up bands at VMID, 1.1 GHz (band 0) down by about 6% a band
MID = {b: 1.1e9 * 0.94 ** b for b in range(16)}


@pytest.mark.parametrize("target", [1.2e9, 1.1e9, 1.0e9, 800e6, 801.5e6, 500e6, 450e6, 300e6])
def test_quick_search_finds_the_full_searchs_band(monkeypatch, target):
    full, quick = [], []
    monkeypatch.setattr(pb, "band_freqs", _mid_freqs(MID, calls=full))
    want = pb.find_lock_band({}, target)
    monkeypatch.setattr(pb, "band_freqs", _mid_freqs(MID, calls=quick))
    seen = []
    assert pb.find_lock_band({}, target, settle_out=seen, quick=True) == want
    assert [c[1] for c in quick] == [c[1] for c in full] and len(seen) == len(quick)   # the same trial bands
    assert {c[0] for c in full} == {"search"} and all(c[3] == pb.CHAR_SETTLE for c in full)
    assert quick[0] == full[0] == ("search", 8, pb.CHAR_PER0, pb.CHAR_SETTLE)    # band 8 in full: no guess yet
    for k, (tag, band, per0, t_settle) in enumerate(quick[1:], 1):
        slower = [1 / MID[b] for _, b, _, _ in quick[:k] if b > band]
        if slower:                                    # below a band read: quick, its period from the next slower
            assert (tag, t_settle) == ("search_quick", pb.QUICK_SETTLE)
            assert per0 == pytest.approx(min(slower)) and per0 >= 1 / MID[band]
        else:
            assert (tag, per0, t_settle) == ("search", pb.CHAR_PER0, pb.CHAR_SETTLE)


def test_quick_search_reads_again_where_the_margin_is_small(monkeypatch):
    # band 1 at 1.034 GHz; a target 0.1% below it: the quick read (made 0.15% low) would drop the bit, the full read
    # keeps it, and the full read decides
    target = MID[1] * 0.999
    calls = []
    monkeypatch.setattr(pb, "band_freqs", _mid_freqs(MID, {1: 0.9985}, calls))
    assert pb.find_lock_band({}, target, quick=True) == 1
    assert [c[:2] for c in calls if c[1] == 1] == [("search_quick", 1), ("search", 1)]
    calls.clear()
    assert pb.find_lock_band({}, target) == 1
    # outside the margin the quick read alone decides
    calls.clear()
    pb.find_lock_band({}, MID[1] * 0.99, quick=True)
    assert [c[:2] for c in calls if c[1] == 1] == [("search_quick", 1)]


def test_quick_search_margin_and_settle():
    # several settle bounds (0.05%) wide, and under the nearest search reading's 0.585%
    assert 0.001 <= pb.QUICK_MARGIN <= 0.005
    assert 4e-9 <= pb.QUICK_SETTLE < pb.CHAR_SETTLE


def test_band_freqs_refuses_a_missing_vlo_tap(monkeypatch, tmp_path):
    e = {"header": "", "netlist": "", "vdd": 1.2, "dir": tmp_path}
    good = _fchar(3, 0.35, 7.2e8) + "vlotap 0.4842\n" + _fchar(3, 0.575, 8.1e8) + "vlotap 0.4842\n"
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes: (good, 1.0))
    freqs, vlo = pb.band_freqs(e, 3, [0.35, 0.575], "t", with_vlo=True)
    assert freqs == pytest.approx([7.2e8, 8.1e8], rel=1e-6) and vlo == 0.4842
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes: (good.replace("vlotap 0.4842\n", ""), 1.0))
    with pytest.raises(pb.SimError):
        pb.band_freqs(e, 3, [0.35, 0.575], "t", with_vlo=True)
    garbled = good.replace("vlotap 0.4842", "vlotap")
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes: (garbled, 1.0))
    with pytest.raises(pb.SimError):
        pb.band_freqs(e, 3, [0.35, 0.575], "t", with_vlo=True)


def test_band_freqs_hands_back_settle_figures_and_refuses_an_unsettled_point(monkeypatch, tmp_path):
    e = {"header": "", "netlist": "", "vdd": 1.2, "dir": tmp_path}
    log = _fchar(3, 0.35, 7.2e8, pct=-0.02) + _fchar(3, 0.575, 8.1e8, pct=0.04)
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes: (log, 1.0))
    seen = []
    assert pb.band_freqs(e, 3, [0.35, 0.575], "t", settle_out=seen) == pytest.approx([7.2e8, 8.1e8], rel=1e-6)
    assert seen == pytest.approx([-0.02, 0.04], abs=1e-4)       # the echo rounds each period to 7 digits
    for bad in (_fchar(3, 0.35, 7.2e8) + _fchar(3, 0.575, 8.1e8, pct=0.08),       # still unsettled after its rerun
                _fchar(3, 0.35, 7.2e8),                                             # a point missing
                _fchar(3, 0.575, 8.1e8) + _fchar(3, 0.35, 7.2e8),                   # the points swapped
                _fchar(3, 0.35, 7.2e8) + _fchar(3, 0.575, 8.1e8).replace(" 3.1", " ", 1)):   # garbled
        monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes, log=bad: (log, 1.0))
        with pytest.raises(pb.SimError):
            pb.band_freqs(e, 3, [0.35, 0.575], "t")


# ---- records: a point's rises, and the reading a shorter run of it would give (the lock deck's W_MID) ----------

def rises_at(f, n, t1=2e-9, pct_at=None):
    """n rises of a ring at f from t1; with pct_at = (k, pct) the periods before rise k run pct% slower."""
    per = np.full(n - 1, 1 / f)
    if pct_at:
        k, pct = pct_at
        per[:k - 1] *= 1 + pct / 100
    return np.concatenate(([t1], t1 + np.cumsum(per)))


def record_log(band, v, rises, t_end):
    dts = np.diff(np.concatenate(([0.0], rises)))
    rows = "".join(f"frec {band} {v} {k} {dt:.6g}\n" for k, dt in enumerate(dts, 1))
    return rows + f"frecend {band} {v} {len(rises)} {t_end:.6g}\n"


def test_record_window_reads_the_window_a_shorter_run_would_read():
    # 30 rises at 800 MHz from 2 ns: a run stopped at 20.3 ns holds 15 of them, the window the last 11 of those
    rec = pb.Record(1, 0.575, rises_at(800e6, 30), 40e-9)
    w = pb.record_window(rec, 20.3e-9)
    assert w["n"] == 15 and w["f"] == pytest.approx(800e6, rel=1e-12) and abs(w["settle_pct"]) < 1e-9
    # the same as settled_point's reading of the same 11 rises (first rise and periods)
    r = rec.rises[4:15]
    row = (1.0, 15.0, 40.0, r[0], *np.diff(r))
    assert w["f"] == pytest.approx(pb.settled_reading(row)["f"], rel=1e-14)
    # a rise exactly at the stop is the run's (its record ends there); the next is not
    assert pb.record_window(rec, rec.rises[14])["n"] == 15 and pb.record_window(rec, rec.rises[15] * 0.9999)["n"] == 15


def test_record_window_settle_figure_has_its_sign_and_refuses_what_the_run_would_run_again():
    # the window's first five periods 0.04% slower: the last five read 0.04% faster (+), and the other way round
    rec = pb.Record(1, 0.575, rises_at(800e6, 30, pct_at=(10, 0.04)), 40e-9)
    t = rec.rises[14] + 1e-12                              # rises 5..15: the slower periods end at rise 10
    assert pb.record_window(rec, t)["settle_pct"] == pytest.approx(0.04, rel=1e-3)
    rec = pb.Record(1, 0.575, rises_at(800e6, 30, pct_at=(10, -0.04)), 40e-9)
    assert pb.record_window(rec, t)["settle_pct"] == pytest.approx(-0.04, rel=1e-3)
    # past RERUN_SHARE of the bound (0.045%), either sign: settled_point would have run again: None
    for pct in (0.047, -0.047):
        rec = pb.Record(1, 0.575, rises_at(800e6, 30, pct_at=(10, pct)), 40e-9)
        assert pb.record_window(rec, t) is None
    rec = pb.Record(1, 0.575, rises_at(800e6, 30), 40e-9)
    assert pb.record_window(rec, rec.rises[9] + 1e-12) is None        # 10 rises: one too few
    assert pb.record_window(rec, 41e-9) is None                        # past the record's end
    with pytest.raises(ValueError):
        pb.record_window(rec, float("nan"))


def test_parse_record_reads_its_own_rows_and_refuses_garbled_ones():
    rises = rises_at(800e6, 20)
    log = record_log(2, 0.575, rises_at(700e6, 15), 30e-9) + record_log(1, 0.575, rises, 30e-9)
    rec = pb.parse_record(log, 1, 0.575)                # band 2's rows are not band 1's
    assert rec.band == 1 and rec.v == 0.575 and rec.t_end == pytest.approx(30e-9)
    assert rec.rises == pytest.approx(rises, rel=1e-5, abs=2e-14) and rec.rises.size == 20
    good = record_log(1, 0.575, rises, 30e-9)
    lines = good.splitlines(keepends=True)
    for bad in ("".join(lines[:-1]),                                   # no end row
                "".join(lines[:5] + lines[6:]),                        # a rise missing
                "".join(lines[:4] + [lines[5], lines[4]] + lines[6:]),  # out of order
                good.replace(" 20 3e-08", " 21 3e-08"),                # more counted than echoed
                good.replace(lines[3].split()[-1], "-" + lines[3].split()[-1]),   # a period not positive
                good.replace("frecend 1 0.575 20 3e-08", "frecend 1 0.575 20 1e-08"),   # ends before its rises
                good + good.splitlines(keepends=True)[-1]):           # two end rows
        with pytest.raises(ValueError):
            pb.parse_record(bad, 1, 0.575)


def test_char_deck_echoes_records_and_takes_a_recorded_point_from_its_record():
    e = {"header": "* h", "netlist": "* n", "vdd": 1.2}
    deck = pb.char_deck(e, 1, [0.35, 0.575], record=True)
    ctl = deck[deck.index(".control"):]
    assert ctl.count("while kz le nr") == 2 and ctl.count('echo "frec 1 0.35 $&kz $&dz"') == 1
    assert 'echo "frecend 1 0.575 $&nr $&tend"' in ctl
    assert "while kz" not in pb.char_deck(e, 1, [0.35])
    rec = pb.Record(1, 0.575, rises_at(800e6, 25), 33e-9)
    deck = pb.char_deck(e, 1, [0.35, 0.575, 0.8], per0=1.6875e-9, mid=rec)
    ctl = deck[deck.index(".control"):]
    assert ctl.index("compose mrec values 2e-09 ") < ctl.index("tran ")      # in the const plot, before any run
    # W_MID: its stop from the period read at W_LO, then the record's window where it holds the reading
    mid = ctl[ctl.index("alter vctl dc=0.35"):]
    mid = mid[mid.index("let tstop = 1.2e-08 + 12*per\nlet nm"):]
    assert "let nm = floor(mean(mrec le tstop)*length(mrec) + 0.5)" in mid and "  if tstop le 3.3e-08\n" in mid
    assert "let mok = abs(mpct) le 0.045" in mid and 'echo "fmid 1 0.575 $&mok $&nm $&tstop"' in mid
    assert "let mpct = 100*((mrec[nm-6] - mrec[nm-11])/(mrec[nm-1] - mrec[nm-6]) - 1)" in mid
    assert "if mok gt 0\n  let per = (mrec[nm-1] - mrec[nm-6])/5\nelse\n  alter vctl dc=0.575" in mid
    assert ctl.count("alter vctl dc=") == 3 and ctl.count("vlotap $&vlotap") == 3
    for bad in (pb.Record(2, 0.575, rec.rises, 33e-9),     # another band's
                pb.Record(1, 0.35, rec.rises, 33e-9),      # the first point's: no period read before it
                pb.Record(1, 0.6, rec.rises, 33e-9)):      # a point not in the deck
        with pytest.raises(pb.SimError):
            pb.char_deck(e, 1, [0.35, 0.575, 0.8], mid=bad)


def _mid_log(rec, ok, n, t_stop, mid_row=False):
    log = _fchar(1, 0.35, 7.2e8, pct=0.01) + "vlotap 0.48\n" + f"fmid 1 0.575 {ok} {n} {t_stop:.6g}\n"
    if mid_row:
        log += _fchar(1, 0.575, 8.1e8, pct=0.02)
    return log + "vlotap 0.48\n" + _fchar(1, 0.8, 9.0e8, pct=-0.03) + "vlotap 0.48\n"


def test_band_freqs_takes_the_recorded_point_from_the_window_the_deck_chose(monkeypatch, tmp_path):
    e = {"header": "", "netlist": "", "vdd": 1.2, "dir": tmp_path}
    rec = pb.Record(1, 0.575, rises_at(805e6, 25, pct_at=(16, 0.01)), 33e-9)
    t = rec.rises[20] + 1e-12              # 21 rises: the window rises 11..21, its first five periods 0.01% slower
    decks = []

    def run_with(log):
        def run(deck, name, folder, minutes):
            decks.append((deck, name))
            return log, 1.0
        monkeypatch.setattr(pb, "run", run)

    run_with(_mid_log(rec, 1, 21, t))
    seen = []
    freqs, vlo = pb.band_freqs(e, 1, [0.35, 0.575, 0.8], "lock", with_vlo=True, settle_out=seen, mid=rec)
    assert freqs == pytest.approx([7.2e8, 805e6, 9.0e8], rel=1e-6) and vlo == 0.48
    assert seen == pytest.approx([0.01, 0.01, -0.03], abs=1e-4)            # in the points' order
    assert "compose mrec" in decks[-1][0] and decks[-1][1] == "char_lock_b1"
    # the deck ran the point (ok 0): its own row
    run_with(_mid_log(rec, 0, 21, t, mid_row=True))
    assert pb.band_freqs(e, 1, [0.35, 0.575, 0.8], "lock", mid=rec) == pytest.approx([7.2e8, 8.1e8, 9.0e8], rel=1e-6)
    for bad in (_mid_log(rec, 1, 21, t).replace("fmid 1 0.575 1 21", "fmid 1 0.575 2 21"),  # not a decision
                _mid_log(rec, 1, 21, t).replace(f"fmid 1 0.575 1 21 {t:.6g}\n", ""),       # no decision
                _mid_log(rec, 1, 20, t),                                # the deck's count is not the record's
                _mid_log(rec, 1, 21, t, mid_row=True),                  # read twice
                _mid_log(rec, 0, 21, t),                                # run but not read
                _mid_log(rec, 1, 21, 40e-9)):                           # a stop past the record
        run_with(bad)
        with pytest.raises(pb.SimError):
            pb.band_freqs(e, 1, [0.35, 0.575, 0.8], "lock", mid=rec)


def test_band_freqs_hands_back_each_point_s_record(monkeypatch, tmp_path):
    e = {"header": "", "netlist": "", "vdd": 1.2, "dir": tmp_path}
    rises = rises_at(8.1e8, 25)
    log = _fchar(3, 0.575, 8.1e8) + "vlotap 0.48\n" + record_log(3, 0.575, rises, 32e-9)
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes: (log, 1.0))
    records = {}
    pb.band_freqs(e, 3, [0.575], "search", records=records)
    assert list(records) == [(3, 0.575)] and records[(3, 0.575)].rises == pytest.approx(rises, rel=1e-5)
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes: (_fchar(3, 0.575, 8.1e8), 1.0))
    with pytest.raises(pb.SimError):                                        # asked for, not echoed
        pb.band_freqs(e, 3, [0.575], "search", records={})


def test_quick_search_reads_the_last_trial_in_full_to_the_lock_deck_s_length(monkeypatch):
    # given last_per0, the bit-0 trial is read from CHAR_SETTLE with that guess (no quick read, no second read),
    # so that its record holds the lock deck's W_MID window; the other trials as before; the same band found
    for target in (800e6, 801.5e6, MID[1] * 0.999, MID[3] * 1.0005, 500e6):
        full, quick, before = [], [], []
        monkeypatch.setattr(pb, "band_freqs", _mid_freqs(MID, calls=full))
        want = pb.find_lock_band({}, target)
        monkeypatch.setattr(pb, "band_freqs", _mid_freqs(MID, calls=before))
        pb.find_lock_band({}, target, quick=True)
        monkeypatch.setattr(pb, "band_freqs", _mid_freqs(MID, calls=quick))
        assert pb.find_lock_band({}, target, quick=True, records={}, last_per0=1.6875e-9) == want
        assert quick[-1][0] == "search" and quick[-1][2:] == (1.6875e-9, pb.CHAR_SETTLE)
        assert [c[1] for c in quick] == [c[1] for c in full] and quick[-1][1] % 2 == 1
        last = quick[-1][1]
        assert quick[:-1] == [c for c in before if c[1] != last]           # the other trials as before
        # without quick, last_per0 changes nothing
        calls = []
        monkeypatch.setattr(pb, "band_freqs", _mid_freqs(MID, calls=calls))
        pb.find_lock_band({}, target, last_per0=1.6875e-9)
        assert calls == full
    # every trial's reading hands its record to the dict given
    got = []
    monkeypatch.setattr(pb, "band_freqs", 
                        lambda e, band, pts, tag, records=None, **kw: got.append(records) or [MID[band]])
    recs = {}
    pb.find_lock_band({}, 800e6, quick=True, records=recs, last_per0=1.6875e-9)
    assert len(got) == 4 and all(r is recs for r in got)


def test_lock_point_hands_the_search_s_records_to_the_lock_decks(monkeypatch):
    # the search read bands 3 and 4 at W_MID: the lock deck of band 3 and, where it moves, of band 4 get their records
    table = {3: [814e6, 880e6, 965e6], 4: [760e6, 805e6, 900e6]}
    recs = {b: pb.Record(b, pb.W_MID, rises_at(table[b][1], 30), 40e-9) for b in (3, 4)}

    op = {"vbp": 0.76, "ph": 0.0}

    def search(e, target, tmax=None, settle_out=None, quick=False, records=None, last_per0=None, guess=None,
               last_settle=None):
        assert last_per0 == pytest.approx(pb.LOCK_PER0 / target) and records == {}
        assert last_settle == (pb.LOCK_SETTLE if quick else pb.CHAR_SETTLE)
        assert (guess == {}) if quick else (guess is None)       # a sample's search hands its first op back
        records.update({(b, pb.W_MID): r for b, r in recs.items()})
        records[(4, pb.W_LO)] = pb.Record(4, pb.W_LO, rises_at(760e6, 30), 60e-9)
        if quick:
            guess.update(op)
        return 3
    got = []

    def band_freqs(e, band, pts, tag, with_vlo=False, tmax=None, per0=None, settle_out=None, mid=None,
                   nodesets=None, early=None, t_settle=None):
        assert (early == (800e6, pb.EARLY_K)) if nodesets and tag == "lock" else early is None
        assert t_settle == (pb.LOCK_SETTLE if nodesets else pb.CHAR_SETTLE)
        got.append((tag, band, mid, nodesets))
        return (table[band], 0.48) if with_vlo else table[band]
    monkeypatch.setattr(pb, "find_lock_band", search)
    monkeypatch.setattr(pb, "band_freqs", band_freqs)
    band, v, _ = pb.lock_point({}, 16, quick_search=True)
    assert band == 4 and got == [("lock", 3, recs[3], op), ("lock_next", 4, recs[4], op)]
    # a band the search did not read: no record; without quick_search, no operating-point guess
    recs.pop(4)
    got.clear()
    pb.lock_point({}, 16)
    assert got == [("lock", 3, recs[3], None), ("lock_next", 4, None, None)]


# ---- the settling run's behavioural oscillator: the tuning path's lag and the ring's source on VBP (RV-8) ---------

MS = "sg13_lv_pmos w=48u l=2u ng=6 m=8"
RING = f".subckt pll_ring VBP VBN B0 B1 B2 B3 PH VDD VSS\nXMS VR VBP VDD VDD {MS}\n.ends pll_ring\n"


def test_behav_models_carry_the_lag_and_the_source_load():
    m = pb.behav_models(1.2, {0.35: 700e6, 0.575: 800e6, 0.8: 900e6}, 16, 450e-12, 7.5e-9, MS)
    assert ".param tune_tau=7.5e-09" in m
    assert f"xms vr vbp vdd vdd {MS}" in m and f"vr vr vss {pb.VR_LOAD}" in m and ".ends ring_src_load" in m
    for bad in (-1e-9, float("nan"), None):
        with pytest.raises(pb.SimError):
            pb.behav_models(1.2, {0.35: 700e6, 0.575: 800e6, 0.8: 900e6}, 16, 450e-12, bad, MS)
    with pytest.raises(pb.SimError):
        pb.behav_models(1.2, {0.35: 700e6, 0.575: 800e6, 0.8: 900e6}, 16, 450e-12, 7.5e-9, "")


def test_behav_core_follows_the_lag_and_has_no_stale_starved_load():
    text = (ROOT / "bench/behav/pll_core_behav.spice").read_text()
    assert "aosc VOSC ckd_d behav_osc" in text and "clag VOSC VSS {max(tune_tau, 1e-18)/1e3}" in text
    assert "rlag VLAGI VOSC 1k" in text and "elag VLAGI VSS VCTRL VSS 1" in text   # R C = tune_tau
    assert "60f" not in text and "xvbpl VBP VDD VSS ring_src_load" in text


def test_ring_src_reads_xms_and_refuses_a_changed_ring():
    assert pb._ring_src(RING) == MS
    with pytest.raises(pb.SimError):
        pb._ring_src(RING.replace("XMS VR VBP", "XMS VX VBP"))
    with pytest.raises(pb.SimError):
        pb._ring_src("* no ring\n")


# ---- the operating point's guess (op_guess, char_deck's nodesets) -------------------------------------------------

OP_LOG = """Circuit: * oscillator path, band 8

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
vctrl                                    0.575
vlo                                   0.484215
vbp                                   0.761951
ph                                  3.2e-08
xring.n1                                     0
xring.vr                              0.639707
b3s                                        1.2
b3                                         1.2
vctl#branch                        8.01303e-13

No. of Data Rows : 1009
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vbp                                        0.5
ph                                         0.1
"""


def test_op_guess_reads_the_first_operating_point_without_the_nodes_the_deck_sets():
    assert pb.op_guess(OP_LOG) == {"vlo": 0.484215, "vbp": 0.761951, "ph": 3.2e-08, "xring.vr": 0.639707}


@pytest.mark.parametrize("bad", [
    OP_LOG.replace("0.761951", "nan"),                       # a node not finite
    OP_LOG.replace("xring.vr                              0.639707", "xring.vr"),   # garbled
    OP_LOG.split("Initial Transient Solution")[0],          # none printed
    OP_LOG.replace("vbp                                   0.761951\n", "", 1),   # VBP missing
    OP_LOG.replace("Node                                   Voltage", "Node", 1)])   # no head
def test_op_guess_refuses_a_missing_or_garbled_table(bad):
    with pytest.raises(pb.SimError):
        pb.op_guess(bad)


def test_char_deck_starts_from_the_guess_where_given():
    e = {"header": "* h", "netlist": "* n", "vdd": 1.2}
    deck = pb.char_deck(e, 3, [0.5], nodesets={"vbp": 0.761951, "xring.vr": 0.5})
    assert ".nodeset v(vbp)=0.761951\n.nodeset v(xring.vr)=0.5\n" in deck
    assert deck.index(".nodeset") < deck.index(".control")
    assert ".nodeset" not in pb.char_deck(e, 3, [0.5])


def test_the_quick_search_hands_its_first_operating_point_to_every_later_trial(monkeypatch):
    calls = []

    def band_freqs(e, band, pts, tag, tmax=None, per0=pb.CHAR_PER0, settle_out=None, t_settle=pb.CHAR_SETTLE,
                   records=None, nodesets=None, op_out=None):
        calls.append((band, nodesets and dict(nodesets), op_out is not None))
        if op_out is not None:
            op_out.update({"vbp": 0.76, "ph": 0.0})
        return [MID[band]]
    monkeypatch.setattr(pb, "band_freqs", band_freqs)
    guess = {}
    assert pb.find_lock_band({}, 800e6, quick=True, guess=guess) == pb.find_lock_band({}, 800e6, quick=True) \
        and guess == {"vbp": 0.76, "ph": 0.0}
    first, *later = calls[:4]
    assert first == (8, None, True) and later and all(c == (c[0], guess, False) for c in later)
    assert all(c[1:] == (None, False) for c in calls[4:])       # without a guess dict: ngspice's own start


# ---- the next band decided early (early_next, char_deck's early) -------------------------------------------------

def test_early_next_known_answer():
    # VLO at 0.485 V: s = 0.6; chord 760 + 0.6 * 100 = 820 MHz; allowance 0.6 * 0.4 / 2 * 0.25 * 100 = 3 MHz
    assert pb.early_next(760e6, 860e6, 0.485, 816.9e6) is True
    assert pb.early_next(760e6, 860e6, 0.485, 817.1e6) is False
    assert pb.early_next(760e6, 860e6, 0.485, 816.9e6, k=0.5) is False       # twice the allowance: 814 MHz
    # VLO outside (W_LO, W_MID), or no rise: never early
    assert pb.early_next(760e6, 860e6, 0.30, 700e6) is False
    assert pb.early_next(760e6, 860e6, 0.60, 700e6) is False
    assert pb.early_next(860e6, 760e6, 0.485, 700e6) is False


@pytest.mark.parametrize("bad", [None, float("nan"), "760e6", True])
def test_early_next_refuses_a_missing_number(bad):
    with pytest.raises(ValueError):
        pb.early_next(bad, 860e6, 0.485, 800e6)


def test_early_next_agrees_with_next_band_on_every_bend_within_the_allowance():
    rng = np.random.default_rng(1)
    pts = [pb.W_LO, pb.W_MID, pb.W_HI]
    for _ in range(4000):
        f_lo = rng.uniform(600e6, 900e6)
        rise = rng.uniform(20e6, 150e6)
        vlo = rng.uniform(0.40, 0.55)
        target = rng.uniform(f_lo, f_lo + rise)
        if not pb.early_next(f_lo, f_lo + rise, vlo, target):
            continue
        for bend in (-pb.EARLY_K, -0.03, 0.0, pb.EARLY_K):
            f_hi = 2 * (f_lo + rise) - f_lo + bend * rise
            assert pb.next_band(pb.quad_fit(pts, [f_lo, f_lo + rise, f_hi])(vlo), target) == 1


def test_char_deck_leaves_w_hi_out_where_the_first_two_decide():
    e = {"header": "* h", "netlist": "* n", "vdd": 1.2}
    deck = pb.char_deck(e, 0, [pb.W_LO, pb.W_MID, pb.W_HI], early=(800e6, 0.25))
    ctl = deck[deck.index(".control"):]
    assert "let pt0 = per\nlet vl0 = vlotap\n" in ctl and "let pt1 = per\n" in ctl
    assert "let elow = fe0 + sv*(fe1 - fe0) - sv*(1 - sv)/2*0.25*(fe1 - fe0)" in ctl
    assert "let eskip = elow gt 800080000" in ctl and 'echo "fearly 0 $&eskip"' in ctl
    # W_HI's point runs only where eskip is 0, after the decision
    tail = ctl[ctl.index("if eskip lt 0.5"):]
    assert ctl.index('echo "fearly') < ctl.index("if eskip lt 0.5") and "alter vctl dc=0.8" in tail
    assert "alter vctl dc=0.8" not in ctl[:ctl.index("if eskip lt 0.5")]
    with pytest.raises(pb.SimError):
        pb.char_deck(e, 0, [pb.W_LO, pb.W_HI], early=(800e6, 0.25))


def _early_log(skip, band=0):
    log = _fchar(band, 0.35, 760e6) + "vlotap 0.485\n" + _fchar(band, 0.575, 860e6) + "vlotap 0.485\n"
    log += f"fearly {band} {skip}\n"
    if not skip:
        log += _fchar(band, 0.8, 955e6) + "vlotap 0.485\n"
    return log


def test_band_freqs_reads_a_left_out_w_hi_as_none(monkeypatch, tmp_path):
    e = {"header": "", "netlist": "", "vdd": 1.2, "dir": tmp_path}
    pts = [pb.W_LO, pb.W_MID, pb.W_HI]
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes: (_early_log(1), 1.0))
    seen = []
    freqs, vlo = pb.band_freqs(e, 0, pts, "t", with_vlo=True, early=(800e6, 0.25), settle_out=seen)
    assert freqs[2] is None and freqs[:2] == pytest.approx([760e6, 860e6], rel=1e-6) and len(seen) == 2
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes: (_early_log(0), 1.0))
    freqs, vlo = pb.band_freqs(e, 0, pts, "t", with_vlo=True, early=(800e6, 0.25))
    assert freqs == pytest.approx([760e6, 860e6, 955e6], rel=1e-6)
    # no decision echoed, a decision other than 0 or 1, two decisions, W_HI read where the deck said it left it out
    for bad in (_early_log(1).replace("fearly 0 1\n", ""), _early_log(1).replace("fearly 0 1", "fearly 0 2"),
                _early_log(0) + "fearly 0 0\n", _early_log(1) + _fchar(0, 0.8, 955e6)):
        monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes, b=bad: (b, 1.0))
        with pytest.raises(pb.SimError):
            pb.band_freqs(e, 0, pts, "t", with_vlo=True, early=(800e6, 0.25))


def test_lock_point_takes_the_next_band_early_and_checks_the_deck_s_decision(monkeypatch):
    table = {0: [760e6, 860e6, None], 1: [700e6, 790e6, 880e6]}
    monkeypatch.setattr(pb, "find_lock_band", lambda e, target, *a, guess=None, **kw: guess.update({"vbp": 1}) or 0)
    monkeypatch.setattr(pb, "band_freqs", _table_freqs_early(table, 0.485))
    band, v, freqs = pb.lock_point({}, 16, quick_search=True)
    assert band == 1 and pb.W_MID < v < pb.W_HI and freqs[pb.W_HI] == 880e6
    # a deck that left W_HI out where W_LO and W_MID do not decide (chord 802 MHz at VLO, allowance 2.1): fails
    table[0] = [760e6, 830e6, None]
    with pytest.raises(pb.SimError):
        pb.lock_point({}, 16, quick_search=True)


def _table_freqs_early(table, vlo):
    def band_freqs(e, band, pts, tag, with_vlo=False, tmax=None, per0=None, settle_out=None, mid=None,
                   nodesets=None, early=None, t_settle=None):
        return (table[band], vlo) if with_vlo else table[band]
    return band_freqs


def test_the_last_trial_reads_from_last_settle_and_again_in_full_near_the_target(monkeypatch):
    # band 1 the last trial (bit 0) for a target between band 1 and band 0 at VMID; from LOCK_SETTLE (tag
    # search_last) at the lock point's guess; within QUICK_MARGIN (band 1 made 0.1% above the target) read in full
    calls = []
    monkeypatch.setattr(pb, "band_freqs", _mid_freqs(MID, calls=calls))
    target = 0.5 * (MID[0] + MID[1])
    per0 = pb.LOCK_PER0 / target
    band = pb.find_lock_band({}, target, quick=True, last_per0=per0, last_settle=pb.LOCK_SETTLE)
    assert band == 0 and calls[-1] == ("search_last", 1, per0, pb.LOCK_SETTLE)
    calls.clear()
    target = MID[1] / 1.001
    assert pb.find_lock_band({}, target, quick=True, last_per0=per0, last_settle=pb.LOCK_SETTLE) == 1
    assert calls[-2:] == [("search_last", 1, per0, pb.LOCK_SETTLE), ("search", 1, per0, pb.CHAR_SETTLE)]
    # CHAR_SETTLE (the default): the last trial read in full at once, as before
    calls.clear()
    pb.find_lock_band({}, target, quick=True, last_per0=per0)
    assert [c for c in calls if c[1] == 1] == [("search", 1, per0, pb.CHAR_SETTLE)]


def test_lock_settle_is_shorter_than_the_full_read_and_not_under_the_quick_read():
    assert pb.QUICK_SETTLE < pb.LOCK_SETTLE < pb.CHAR_SETTLE


def test_core_deck_step_ceiling_behavioural_only(tmp_path, monkeypatch):
    fake = tmp_path / "cosim.so"
    fake.write_text("")
    monkeypatch.setattr(pb, "COSIM", fake)
    env = dict(fake_env(tmp_path), netlist=RING)
    kw = dict(n=16, band=5, trim=4, v_vc=0.55, v_vctrl=0.61, ref_delay=60e-9, t_stop=3e-6, save="x.txt", aid=True,
              direct=True, t_sw=52e-9)
    behav = ({0.35: 700e6, 0.575: 800e6, 0.8: 900e6}, 450e-12, 7.5e-9)
    tran = [ln for ln in pb.core_deck(env, behav=behav, **kw).splitlines() if ln.startswith("tran ")]
    assert tran == ["tran 100p 3e-06 0 125p"]
    # the whole transistor deck keeps ngspice's own ceiling (its 25 ps print step), no TMAX
    tran = [ln for ln in pb.core_deck(env, **kw).splitlines() if ln.startswith("tran ")]
    assert tran == ["tran 25p 3e-06"]
    # d_osc's margin: the ceiling at most a quarter of a half period at 1 GHz (125 ps), so no edge is missed there
    assert float(pb.BEHAV_TMAX[:-1]) * 1e-12 <= 0.25 * 0.5 / 1e9 + 1e-18
