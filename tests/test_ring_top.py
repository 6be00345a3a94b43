"""Short tests of bench/ring_top.py (no ngspice, build artifacts or kit needed): the deck built from bench/ring.sp's
circuit, the netlist assembled around the configuration's pll_ring, and the figure read from a known log."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllbench as pb  # noqa: E402
import ring_top as rt  # noqa: E402

RING_SP = (ROOT / "bench/ring.sp").read_text()
# a stand-in for the extracted ring: pll_ring's ports as in ring.sp's XR line, and its two kicked nodes
STAND_IN = (".subckt pll_ring VBP VBN B0 B1 B2 B3 PH VDD VSS\n"
            "R1 n1 n2 1k\nR2 n2 PH 1k\nR3 PH VSS 1k\n.ends\n")


# ---- the deck -------------------------------------------------------------------------------------------------

def test_the_deck_holds_ring_sp_s_circuit_and_its_own_control_only():
    deck = rt.deck("* header\n", STAND_IN)
    lines = deck.splitlines()
    for known in ("XR VBP VBN B0 B1 B2 B3 PH VDDR 0 pll_ring", ".param code=0 vc=0.575 vdds={vdd}",
                  ".ic v(xr.n1)=0 v(xr.n2)=1.1 v(ph)=0", "VDDR VDDR 0 {vdds}", ".option rshunt=1e12"):
        assert known in lines
    assert RING_SP.splitlines()[0] not in lines                # ring.sp's title line is not taken
    assert [ln.strip() for ln in lines].count(".control") == 1  # the script's own, never ring.sp's
    for theirs in ("let vcs = vector(5)", "while b lt 16", 'echo "fmin_mhz = $&fmin"'):
        assert theirs not in deck
    for own in ("set num_threads=1", "option method=trap", "alterparam code = 0", "alterparam vc = 0.80",
                "meas tran ra when v(ph)=0.55 rise=11", "meas tran rb when v(ph)=0.55 rise=16",
                "meas tran rc when v(ph)=0.55 rise=21", "meas tran ir avg i(VDDR) from=rb to=rc",
                "let tstep = per/55", "let tstop = 23*per", "let per = 2.5*per", "let per = 8.333333e-10"):
        assert own in lines or "  " + own in lines or "    " + own in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1
    # signoff's header, then the netlist, then the circuit
    assert deck.index("* header") < deck.index(".subckt pll_ring") < deck.index("XR VBP")


def test_every_meas_starts_from_a_sentinel():
    ctl = rt.control().splitlines()
    for name in ("ta", "tb", "ra", "rb", "rc", "ir"):
        meas = next(k for k, ln in enumerate(ctl) if ln.strip().startswith(f"meas tran {name} "))
        sentinel = max(k for k, ln in enumerate(ctl[:meas]) if ln.strip().startswith(f"let {name} = "))
        assert sentinel < meas


def test_the_deck_follows_ring_sp_at_run_time(tmp_path):
    f = tmp_path / "ring.sp"
    f.write_text(RING_SP.replace("CL CLKOUT 0 100f", "CL CLKOUT 0 150f"))
    deck = rt.deck("* header\n", STAND_IN, f)
    assert "CL CLKOUT 0 150f" in deck.splitlines() and "CL CLKOUT 0 100f" not in deck


@pytest.mark.parametrize("text", ["* title\n.param code=0 vc=0.5\n.ic v(ph)=0\n",                   # no .control
                                  "* title\n.param code=0 vc=0.5\n.ic v(ph)=0\n.control\n.endc\n.control\n",
                                  "* title\n.param code=0 vc=0.5\n.control\n.endc\n",                 # no .ic
                                  "* title\n.param vdds=1\n.ic v(ph)=0\n.control\n.endc\n"])          # no code, vc
def test_the_circuit_part_refuses_a_deck_it_cannot_cut(text):
    with pytest.raises(pb.SimError):
        rt.circuit(text)


# ---- the netlist ----------------------------------------------------------------------------------------------

def test_assemble_gives_pll_ring_once_and_each_other_cell_once():
    text = pb.assemble(STAND_IN, rt.DUT, rt.OTHERS)
    names = pb.subckts(text)
    assert names[0] == "pll_ring" and names.count("pll_ring") == 1
    assert sorted(names) == sorted(["pll_ring", *rt.OTHERS])
    assert text.startswith(STAND_IN)                          # the configuration's ring, as given


@pytest.mark.parametrize("netlist", ["* nothing\n", STAND_IN + STAND_IN, "* .subckt pll_ring in a comment\n"])
def test_assemble_refuses_a_netlist_without_one_pll_ring(netlist):
    with pytest.raises(pb.SimError):
        pb.assemble(netlist, rt.DUT, rt.OTHERS)


def test_assemble_refuses_a_schematic_that_defines_pll_ring(tmp_path):
    for cell in rt.OTHERS:
        (tmp_path / f"{cell}.spice").write_text((ROOT / f"spice/{cell}.spice").read_text())
    (tmp_path / "pll_buf.spice").write_text((ROOT / "spice/pll_buf.spice").read_text() + STAND_IN)
    with pytest.raises(pb.SimError):
        pb.assemble(STAND_IN, rt.DUT, rt.OTHERS, tmp_path)


# ---- the figures ----------------------------------------------------------------------------------------------

NS = 1e-9


def fake_log(p_early=1.25 * NS, p_late=1.25 * NS, ir=-5.1e-4, steps=55.0, rises=None):
    """A log of the deck: rise 6 at 10 ns, then five periods of p_early and five of p_late."""
    ra = 10 * NS
    rb = ra + 5 * p_early
    rc = rb + 5 * p_late
    row = rises if rises is not None else f"{ra:.9e} {rb:.9e} {rc:.9e}"
    return ("No. of Data Rows : 1039\n"
            f"ra                  =  {ra:.6e}\n"
            f"rb                 =  {rb:.6e}\n"
            f"ir                  =  {ir:.6e} from=  {rb:.6e} to=  {rc:.6e}\n"
            f"rises {row}\n"
            f"ring_a {ir:.6e}\n"
            f"step_s {p_late / steps:.6e}\n"
            "meas_failures = 0\n")


def test_five_periods_of_1_25_ns_give_800_mhz():
    f = rt.figures(fake_log())
    assert f["fmax_mhz"] == pytest.approx(800.0, rel=1e-6)   # not 400 (10 periods), not 1600 (2.5 of them)
    assert f["settle_pct"] == pytest.approx(0.0, abs=1e-6)
    assert f["ring_ma"] == pytest.approx(0.51, rel=1e-6)      # the supply's current, as a positive draw
    assert f["steps_per_period"] == pytest.approx(55.0, rel=1e-4)


def test_the_figure_is_the_late_span_and_settle_compares_the_two():
    f = rt.figures(fake_log(p_early=1.25 * NS / 1.004))      # rises 11..16 0.4% fast: settled enough
    assert f["fmax_mhz"] == pytest.approx(800.0, rel=1e-6)    # from rises 16..21 alone
    assert f["settle_pct"] == pytest.approx(100 * (1 / 1.004 - 1), abs=1e-6)   # -0.398: f_16_21 / f_11_16 - 1


@pytest.mark.parametrize("ratio", [1.006, 1 / 1.006])
def test_a_settle_over_half_a_percent_fails(ratio):
    with pytest.raises(pb.SimError, match="not settled"):
        rt.figures(fake_log(p_early=1.25 * NS * ratio))


@pytest.mark.parametrize("log", [
    fake_log(rises="1e-08 $&rb 2.25e-08"),                    # a vector echoed unexpanded
    fake_log(rises="1e-08 1.625e-08"),                         # a value missing
    fake_log(rises="-1 1.625e-08 2.25e-08"),                   # a sentinel left in place
    fake_log(rises="1e-08 -1 -1"),
    fake_log(rises="1e-08 1.625e-08 nan"),
    fake_log(ir=1.0),                                          # i(VDDR) left at its sentinel
    fake_log(steps=40),                                        # too coarse a step
    fake_log().replace("ring_a", "ringa"),                     # a line missing
    fake_log() + "rises 1e-08 1.625e-08 2.25e-08\n",           # a line twice
    "",
])
def test_a_missing_or_garbled_value_fails(log):
    with pytest.raises(pb.SimError):
        rt.figures(log)


# ---- the bench's run, with ngspice replaced by a known log ---------------------------------------------------

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(STAND_IN)
    for key, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                       ("DIR", tmp_path), ("VDD", "1.2"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    return tmp_path


def test_main_prints_the_figure(signoff_env, monkeypatch, capsys):
    decks = []
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes=30: (decks.append(deck), (fake_log(), 1.0))[1])
    rt.main()
    rows = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(rows["fmax_mhz"]) == pytest.approx(800.0, abs=0.01)
    assert {"ring_ma", "settle_pct", "run_s"} <= set(rows)
    assert len(decks) == 1 and decks[0].lower().count(".subckt pll_ring ") == 1


def test_main_fails_on_an_unsettled_ring_or_a_simulation_error(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes=30: (fake_log(p_early=1.2 * NS), 1.0))
    with pytest.raises(pb.SimError):
        rt.main()

    def failing(deck, name, folder, minutes=30):
        raise pb.SimError(f"{name}: ngspice failed")
    monkeypatch.setattr(pb, "run", failing)
    with pytest.raises(pb.SimError):
        rt.main()
    assert "fmax_mhz" not in capsys.readouterr().out


def test_the_bench_exits_non_zero_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "bench/ring_top.py")], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_" in done.stderr
