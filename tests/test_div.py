"""Short tests of the divider bench's count (bench/div.sp's control block, run in ngspice on stand-in dividers of known
periods: pulse sources, no kit): count_error, fmax_mhz, the FB high and low times, the CK-to-FB delay and the power."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench/div.sp"
N_EXPR = "(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4)"     # NDIV's bits as the control block sets them: N = 10..16
TD = 0.51e-9                                    # FB's rises 200 ps after CK's (CK's crossing 0.31 ns, both 20 ps ramps)
R_LOAD = 12e3                                   # the stand-in's supply load: 1.2 V^2 / 12 kOhm = 0.12 mW


def parts(text):
    """(the .param line with fin and NDIV's bits, the CK source's line, the control block) of a divider deck; a deck
    without one of them fails."""
    param = re.search(r"^\.param fin=.*$", text, re.M)
    vck = re.search(r"^Vck ckin 0 pulse\(.*$", text, re.M)
    ctl = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not (param and vck and ctl):
        raise ValueError("the divider deck lacks its .param line, its CK source or its control block")
    return param.group(0), vck.group(0), ctl.group(0)


def stand_in(period, high, text=None):
    """A deck of bench/div.sp's control around a stand-in divider: CK as the deck's source, CK23 = CK, FB a pulse
    of the given period and high time (ngspice expressions in N, fin), a resistive supply load."""
    param, vck, ctl = parts(DECK.read_text() if text is None else text)
    return "\n".join(["* stand-in divider of known periods", ".param vdd=1.2", param, "Vdiv vdiv 0 {vdd}",
                      f"Rdiv vdiv 0 {R_LOAD:g}", vck, "Vckb ck ckin 0", "Vc23 ck23 ck 0",
                      f"Vfb fb 0 pulse(0 {{vdd}} {TD:g} 20p 20p {{{high}}} {{{period}}})", "Cfb fb 0 10f",
                      ctl, ".end"]) + "\n"


def run_log(deck, tmp_path):
    """The deck's printed output; ngspice missing or failing fails."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    path = tmp_path / "div_stand_in.sp"
    path.write_text(deck)
    done = subprocess.run([exe, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def run(deck, tmp_path):
    """The deck's printed figures {name: value}; ngspice missing or failing fails."""
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", run_log(deck, tmp_path), re.M)}


def test_a_divider_of_known_periods_reads_its_count_times_delay_and_power(tmp_path):
    """Periods of exactly N input periods, the pulse's top 30% of the period (high at VDD/2 20 ps more, half of
    each 20 ps ramp): no count error at any N or frequency, the top of the sweep, FB high 6.02 ns at N = 16 and
    800 MHz (not the 13.98 ns low: edges not swapped), the shortest high and low at N = 10 (3.77 and 8.73 ns), CK
    to FB 200 ps, the load's 0.12 mW."""
    got = run(stand_in(f"{N_EXPR}/fin", f"0.3*{N_EXPR}/fin"), tmp_path)
    assert got["count_error"] == 0 and got["count_resid"] < 1e-4
    assert got["fmax_mhz"] == 2800
    assert got["fb_high_ns"] == pytest.approx(6.02, abs=0.005)
    assert got["fb_high_min_ns"] == pytest.approx(3.77, abs=0.005)
    assert got["fb_low_min_ns"] == pytest.approx(8.73, abs=0.005)
    assert got["ckfb_delay_ps"] == pytest.approx(200, abs=5)
    assert got["div_mw"] == pytest.approx(0.12, rel=0.01)


def test_a_divider_one_count_long_reads_a_count_error_and_no_speed(tmp_path):
    """N + 1 input periods at every N: count_error 1, and fmax 0 (the sweep's first step already counts wrong)."""
    got = run(stand_in(f"({N_EXPR} + 1)/fin", f"0.5*({N_EXPR} + 1)/fin"), tmp_path)
    assert got["count_error"] == 1 and got["fmax_mhz"] == 0


def test_a_divider_that_miscounts_above_2ghz_reads_the_last_step_below(tmp_path):
    """Exact up to 2 GHz in and one count long above: count_error 0 (800 and 1100 MHz), fmax 1600 MHz."""
    got = run(stand_in(f"({N_EXPR} + (fin > 2e9 ? 1 : 0))/fin", f"0.5*{N_EXPR}/fin"), tmp_path)
    assert got["count_error"] == 0 and got["fmax_mhz"] == 1600


def test_a_stuck_fb_reads_the_whole_count_as_its_error(tmp_path):
    """FB that never rises in the window (a period far longer than the run): each run reads N as its error, the
    largest 16, and no speed."""
    got = run(stand_in("1", "0.5"), tmp_path)
    assert got["count_error"] == 16 and got["fmax_mhz"] == 0


def test_a_deck_without_its_control_block_or_ck_source_fails():
    text = DECK.read_text()
    for cut in (r"^\.control$.*?^\.endc$", r"^Vck ckin 0 pulse\(.*$"):
        with pytest.raises(ValueError):
            stand_in("1", "0.5", re.sub(cut, "", text, flags=re.M | re.S))


def test_the_sweep_steps_coarser_than_the_runs_of_n_10_to_16(tmp_path):
    """The 800 and 1100 MHz runs (the count's residue, FB's high and low times, CK to FB, the power) at 40 steps an
    input period at most, the sweep's six (a count alone) at 20: each run's time points over its length in input
    periods (4 N + 0.6 ns of them) are its printed steps a period and 10 to 18 more (the sources' breakpoints:
    13.5-14.6 at 40, 13.1-15.9 at 20)."""
    log = run_log(stand_in(f"{N_EXPR}/fin", f"0.3*{N_EXPR}/fin"), tmp_path)
    runs = [(float(m.group(1)), int(m.group(2)), float(m.group(3)), float(m.group(4)))
            for m in re.finditer(r"^run: fin_mhz (\S+) N (\S+) spc (\S+) points (\S+) ", log, re.M)]
    assert [r[0] for r in runs] == [800e6] * 7 + [1100e6] * 7 + [1600e6] * 2 + [2200e6] * 2 + [2800e6] * 2
    for fin, n, spc, points in runs:
        per_period = points / (4 * n + 0.6e-9 * fin)
        assert spc == (40 if fin < 1.5e9 else 20)
        assert 10 <= per_period - spc <= 18, (fin, n, per_period)
