"""Short tests of bench/cp.py (no ngspice needed): the worst of the two ends and of the two views, the netlist it
assembles around the configuration's pll_cp, and its refusals (a missing variable, a garbled log, a crossing outside
the sweep, a view missing)."""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import cp  # noqa: E402
import pllbench as pb  # noqa: E402
import pump  # noqa: E402
import pumpchar as pc  # noqa: E402

PS = 1e-12


# ---- the figures ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("z035, z080", [(30 * PS, -70 * PS), (-70 * PS, 30 * PS)])
def test_worst_is_the_larger_magnitude_in_either_order(z035, z080):
    f = cp.figures(z035, z080)
    assert f["spe_ps"] == pytest.approx(70.0)
    assert f["spe_035_ps"] == pytest.approx(z035 / PS)      # signs kept
    assert f["spe_080_ps"] == pytest.approx(z080 / PS)


def test_worst_of_two_negatives_is_positive_and_ties():
    assert cp.figures(-120 * PS, -5 * PS)["spe_ps"] == pytest.approx(120.0)   # never met by being negative
    assert cp.figures(-40 * PS, 40 * PS)["spe_ps"] == pytest.approx(40.0)
    assert cp.figures(0.0, 0.0)["spe_ps"] == 0.0


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "30e-12", True, [30e-12]])
def test_figures_refuse_a_missing_or_garbled_crossing(bad):
    with pytest.raises(ValueError):
        cp.figures(bad, 10 * PS)
    with pytest.raises(ValueError):
        cp.figures(10 * PS, bad)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_each_end_takes_the_worse_view_with_its_sign_in_either_order(order):
    a, b = (-46 * PS, 20 * PS), (31 * PS, -75 * PS)           # each view worse at one end
    for pair in ((a, b), (b, a)):
        f = cp.view_figures(dict(zip(order, pair)))
        assert f["spe_035_ps"] == pytest.approx(-46.0) and f["spe_080_ps"] == pytest.approx(-75.0)
        assert f["spe_ps"] == pytest.approx(75.0)
    f = cp.view_figures({"slow": a, "fast": b})
    assert f["spe_035_slow_ps"] == pytest.approx(-46.0) and f["spe_080_fast_ps"] == pytest.approx(-75.0)
    assert f["spe_slow_ps"] == pytest.approx(46.0) and f["spe_fast_ps"] == pytest.approx(75.0)


def test_one_view_gives_the_rows_figures_alone():
    f = cp.view_figures({pump.ONE: (30 * PS, -70 * PS)})
    assert f == pytest.approx({"spe_035_ps": 30.0, "spe_080_ps": -70.0, "spe_ps": 70.0})


@pytest.mark.parametrize("zeros", [{}, {"slow": (1 * PS, 2 * PS), "fast": None},
                                   {"slow": (1 * PS, 2 * PS), "fast": (3 * PS,)},
                                   {"slow": (1 * PS, 2 * PS), "fast": (math.nan, 2 * PS)}])
def test_view_figures_refuse_a_missing_view_or_crossing(zeros):
    with pytest.raises(ValueError):
        cp.view_figures(zeros)


# ---- the netlist ----------------------------------------------------------------------------------------------

CP_TEXT = (ROOT / "spice/pll_cp.spice").read_text()


def test_assemble_adds_the_other_blocks_once_and_pll_cp_only_from_the_configuration():
    text = pb.assemble(CP_TEXT, cp.DUT, cp.OTHERS)
    names = pb.subckts(text)
    assert names[0] == "pll_cp" and names.count("pll_cp") == 1
    assert sorted(names) == sorted(["pll_cp", *cp.OTHERS])
    assert text.startswith(CP_TEXT)                           # the configuration's pump, as given


def test_assemble_keeps_a_block_that_the_configuration_already_holds():
    pfd = (ROOT / "spice/pll_pfd.spice").read_text()
    names = pb.subckts(pb.assemble(CP_TEXT + pfd, cp.DUT, cp.OTHERS))
    assert names.count("pll_pfd") == 1


def test_assemble_follows_an_include(tmp_path):
    f = tmp_path / "pll_cp_extracted.spice"
    f.write_text(".subckt pll_cp UP UPN DN DNN IREF_CP IB_CP TRIM0 TRIM1 TRIM2 VCTRL VDD VSS\n.ends\n")
    assert "pll_cp" in pb.subckts(pb.assemble(f'* cells\n.include "{f}"\n', cp.DUT, cp.OTHERS))
    with pytest.raises(pb.SimError):
        pb.assemble(f'.include "{tmp_path / "absent.spice"}"\n', cp.DUT, cp.OTHERS)


@pytest.mark.parametrize("netlist", ["* nothing\n", CP_TEXT + CP_TEXT,
                                     "* .subckt pll_cp in a comment\n"])
def test_assemble_refuses_a_netlist_without_one_pll_cp(netlist):
    with pytest.raises(pb.SimError):
        pb.assemble(netlist, cp.DUT, cp.OTHERS)


def test_assemble_refuses_a_block_file_that_defines_pll_cp(tmp_path):
    for cell in cp.OTHERS:
        (tmp_path / f"{cell}.spice").write_text((ROOT / f"spice/{cell}.spice").read_text())
    (tmp_path / "pll_lf.spice").write_text((ROOT / "spice/pll_lf.spice").read_text() + CP_TEXT)
    with pytest.raises(pb.SimError):
        pb.assemble(CP_TEXT, cp.DUT, cp.OTHERS, tmp_path)


# ---- the bench's run, with ngspice replaced by a known log ---------------------------------------------------

def fake_log(p0, icp=25e-6, tend=None, garble=False):
    """A phase deck's log, from the deck: its charge crosses zero at p0 (s) over the deck's own phases."""
    def log(deck):
        phases = [float(x) for x in re.findall(r"qcyc \d+ (\S+) ", deck)]
        rows = [f"qcyc {k} {p:.4g} {icp * (p - p0):.6g}" for k, p in enumerate(phases)]
        if garble:
            rows[1] = f"qcyc 1 {phases[1]:.4g} "              # a failed meas prints an empty field
        t_stop = pc.sweep_plan(phases, held=False, warm=pc.ZERO_WARM)[-1]
        rows += [f"tend {t_stop if tend is None else tend:.6g}"]
        return "\n".join(rows) + "\n"
    return log


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(CP_TEXT)
    for key, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                       ("DIR", tmp_path), ("VDD", "1.2"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    return tmp_path


def figures_of(out):
    rows = dict(line.split(" = ") for line in out.strip().splitlines())
    return {k: float(v) for k, v in rows.items()}


def fake_run(logs, decks):
    """pllbench.run replaced: the log of the deck's end (its VCTRL) and view (its pump's pre_layout), whatever the
    order in which the two workers ask; decks[(end, view)]: the (name, deck) pairs run, in order."""
    def run(deck, name, folder, minutes=30):
        end = "035" if "vhold vh 0 0.35000" in deck else "080" if "vhold vh 0 0.80000" in deck else None
        view = "slow" if "pre_layout=1" in deck else "fast" if "pre_layout=0" in deck else pump.ONE
        decks.setdefault((end, view), []).append((name, deck))
        return logs[end, view](deck), 1.0
    return run


def test_main_prints_signed_ends_and_the_worst(signoff_env, monkeypatch, capsys):
    decks = {}
    monkeypatch.setattr(pb, "run", fake_run({("035", pump.ONE): fake_log(30 * PS),
                                             ("080", pump.ONE): fake_log(-70 * PS)}, decks))
    cp.main()
    f = figures_of(capsys.readouterr().out)
    assert f["spe_035_ps"] == pytest.approx(30.0, abs=0.01)
    assert f["spe_080_ps"] == pytest.approx(-70.0, abs=0.01)
    assert f["spe_ps"] == pytest.approx(70.0, abs=0.01)
    assert f["trim"] == 4 and f["views"] == 1                  # a schematic pll_cp: one view
    assert sorted(decks) == [("035", pump.ONE), ("080", pump.ONE)]
    assert all(d.lower().count(".subckt pll_cp ") == 1 for runs in decks.values() for _, d in runs)
    # 30 ps lies in the first window; -70 ps below it: its side's deck runs too, and no other
    assert [n for n, _ in decks["035", pump.ONE]] == ["zero_035_4"]
    assert [n for n, _ in decks["080", pump.ONE]] == ["zero_080_4", "zero_080_below_4"]
    assert f["zero_decks_035"] == 1 and f["zero_decks_080"] == 2


# Magic's extraction as cp.toml gives it (pre_layout=0)
CP_EXTRACTED = """* pll_cp, extracted by Magic
.subckt pll_cp UP UPN DN DNN IREF_CP IB_CP TRIM0 TRIM1 TRIM2 VCTRL VDD VSS
X0 VCTRL UP VDD VDD sg13_lv_pmos w=4u l=0.5u pre_layout=0 m=4
X1 VCTRL DN VSS VSS sg13_lv_nmos w=2u l=0.5u pre_layout=0
X2 VCTRL VSS cap_cmim l=25.8u w=25.8u
Cw0 UP DN 1.3e-15
.ends
"""


@pytest.mark.parametrize("slow, fast", [((-46 * PS, 20 * PS), (31 * PS, -75 * PS)),
                                        ((31 * PS, -75 * PS), (-46 * PS, 20 * PS))])
def test_main_sweeps_both_views_and_prints_the_worse(signoff_env, monkeypatch, capsys, slow, fast):
    (signoff_env / "cells.spice").write_text(CP_EXTRACTED)
    decks = {}
    logs = {("035", "slow"): fake_log(slow[0]), ("080", "slow"): fake_log(slow[1]),
            ("035", "fast"): fake_log(fast[0], icp=20e-6), ("080", "fast"): fake_log(fast[1], icp=20e-6)}
    monkeypatch.setattr(pb, "run", fake_run(logs, decks))
    cp.main()
    f = figures_of(capsys.readouterr().out)
    assert f["views"] == 2
    assert f["spe_035_ps"] == pytest.approx(-46.0, abs=0.01) and f["spe_080_ps"] == pytest.approx(-75.0, abs=0.01)
    assert f["spe_ps"] == pytest.approx(75.0, abs=0.01)
    for view, (a, b) in (("slow", slow), ("fast", fast)):
        assert f[f"spe_035_{view}_ps"] == pytest.approx(a / PS, abs=0.01)
        assert f[f"spe_080_{view}_ps"] == pytest.approx(b / PS, abs=0.01)
        assert f[f"spe_{view}_ps"] == pytest.approx(max(abs(a), abs(b)) / PS, abs=0.01)
    assert sorted(decks) == [("035", "fast"), ("035", "slow"), ("080", "fast"), ("080", "slow")]
    names = [name for runs in decks.values() for name, _ in runs]
    assert len(set(names)) == len(names)                       # each view's decks in its own files
    for end in ("035", "080"):                                 # one chip: the same lines, only pre_layout set
        a, b = (re.sub(r"pre_layout=[01]", "", decks[end, v][0][1]) for v in ("slow", "fast"))
        assert a == b


@pytest.mark.parametrize("log", [fake_log(0.0, garble=True),            # an unparsed line
                                 fake_log(120 * PS),                    # the crossing outside +-100 ps
                                 fake_log(-400 * PS),
                                 fake_log(0.0, tend=1e-7)])             # a transient that stopped early
def test_main_fails_on_a_bad_log(signoff_env, monkeypatch, log):
    monkeypatch.setattr(pb, "run", lambda deck, name, folder, minutes=30: (log(deck), 1.0))
    with pytest.raises((pb.SimError, ValueError)):
        cp.main()


def test_main_fails_when_one_view_fails(signoff_env, monkeypatch):
    (signoff_env / "cells.spice").write_text(CP_EXTRACTED)

    def run(deck, name, folder, minutes=30):
        if "pre_layout=1" in deck and "vhold vh 0 0.80000" in deck:
            raise pb.SimError(f"{name}: ngspice failed")
        return fake_log(10 * PS)(deck), 1.0
    monkeypatch.setattr(pb, "run", run)
    with pytest.raises(pb.SimError):
        cp.main()


def test_main_fails_on_a_simulation_error(signoff_env, monkeypatch):
    def failing(deck, name, folder, minutes=30):
        raise pb.SimError(f"{name}: ngspice failed")
    monkeypatch.setattr(pb, "run", failing)
    with pytest.raises(pb.SimError):
        cp.main()


def test_the_bench_exits_non_zero_outside_signoff():
    env = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "bench/cp.py")], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    assert done.returncode != 0 and "SIGNOFF_" in done.stderr
