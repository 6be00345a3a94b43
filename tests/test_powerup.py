"""Short tests of bench/powerup.py (no ngspice, build artifacts or kit needed): BIAS_CYC read from a known and a
garbled source, the error and time-within figures on known records (both orders where a worst is picked), the
decks' held nodes and kick, and missing or garbled values refused."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pllbench as pb  # noqa: E402
import powerup as pu  # noqa: E402

CTRL = """module pll_ctrl #(
  parameter int K           = 64,     // lock aid
  // parameter int BIAS_CYC = 99,     an old line, commented out
  parameter int BIAS_CYC    = 800,    // bias settle after reset, REF periods
  parameter int SEARCH_CYC  = 64
) ();
  /* parameter int BIAS_CYC = 7, in a block comment */
  pll_seq #(
    .BIAS_CYC (BIAS_CYC), .SEARCH_CYC (SEARCH_CYC)
  ) u_seq ();
endmodule
"""


# ---- BIAS_CYC from the RTL ------------------------------------------------------------------------------------

def test_bias_cyc_is_read_from_a_known_source():
    assert pu.bias_cyc(CTRL) == 800
    assert pu.bias_cyc(CTRL.replace("= 800,", "= 2_500,")) == 2500
    assert pu.bias_cyc(CTRL.replace("= 800,", "= 1600)")) == 1600      # the last parameter, closed by ')'


def test_the_wait_is_bias_cyc_ref_periods():
    # 800 periods of 20 ns: 16 us, not 8 or 32
    assert pu.bias_cyc(CTRL) / pb.F_REF == pytest.approx(16e-6, rel=1e-12)


@pytest.mark.parametrize("garbled", [
    CTRL.replace("= 800,", "= 8OO,"),                  # letters for digits
    CTRL.replace("= 800,", "= 11'd800,"),              # a sized literal
    CTRL.replace("= 800,", "= BIAS_US * 50,"),         # an expression
    CTRL.replace("= 800,", "= 0,"),                    # no wait
    CTRL.replace("parameter int BIAS_CYC    = 800,", ""),                        # missing
    CTRL.replace("parameter int SEARCH_CYC  = 64", "parameter int BIAS_CYC = 64"),  # given twice
    CTRL.replace(".BIAS_CYC (BIAS_CYC), ", ""),        # not passed on to pll_seq
])
def test_a_garbled_source_fails(garbled):
    with pytest.raises(ValueError):
        pu.bias_cyc(garbled)


def test_the_project_s_rtl_is_read():
    n = pu.bias_cyc(pu.PLL_CTRL.read_text())
    assert isinstance(n, int) and n >= 1
    with pytest.raises(ValueError, match="pass"):
        pu.bias_cyc((ROOT / "rtl/pll_seq.sv").read_text())   # pll_seq has the parameter but is not the top


# ---- the arithmetic -------------------------------------------------------------------------------------------

def test_value_at_interpolates_and_refuses_outside_the_record():
    t = [0.0, 1e-6, 2e-6]
    y = [0.0, 10.0, 30.0]
    assert pu.value_at(t, y, 1.5e-6) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        pu.value_at(t, y, 2.1e-6)
    with pytest.raises(ValueError):
        pu.value_at(t, [0.0, math.nan, 1.0], 0.5e-6)
    with pytest.raises(ValueError):
        pu.value_at([0.0, 2e-6, 1e-6], y, 0.5e-6)          # time backwards
    with pytest.raises(ValueError):
        pu.value_at(t, y[:2], 0.5e-6)                       # lengths differ


def test_err_pct_known_answers_and_refusals():
    assert pu.err_pct(91.0, 100.0) == pytest.approx(-9.0)
    assert pu.err_pct(150.0, 100.0) == pytest.approx(50.0)  # a factor of 2 would read -50 or +100
    for bad in ((1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf)):
        with pytest.raises(ValueError):
            pu.err_pct(*bad)


@pytest.mark.parametrize("a, b, want", [(-9.0, 7.4, 9.0), (7.4, -9.0, 9.0), (0.1, -0.3, 0.3), (-0.3, 0.1, 0.3),
                                        (0.2, 0.4, 0.4), (0.4, 0.2, 0.4)])
def test_worse_takes_the_larger_magnitude_in_either_order(a, b, want):
    assert pu.worse(a, b) == pytest.approx(want)


def test_worse_refuses_a_missing_error():
    with pytest.raises(ValueError):
        pu.worse(math.nan, 0.1)


TAU = 4e-6


def exp_record(t_end=60e-6, n=3001, amp=-100.0):
    t = np.linspace(0.0, t_end, n)
    return t, amp * np.exp(-t / TAU)


def test_time_within_on_a_known_exponential():
    # -100% exp(-t/tau) comes within 0.5% at tau ln(200) = 21.19 us
    t, e = exp_record()
    assert pu.time_within(t, e, 0.5) == pytest.approx(TAU * math.log(200), rel=2e-3)
    assert pu.time_within(t, e, 1.0) == pytest.approx(TAU * math.log(100), rel=2e-3)
    assert pu.time_within(t, -e, 0.5) == pytest.approx(TAU * math.log(200), rel=2e-3)   # from above alike


def test_time_within_takes_the_last_entry_not_the_first():
    t = np.linspace(0.0, 40e-6, 401)
    e = np.where(t < 10e-6, -0.2, np.where(t < 15e-6, 0.8, 0.1))     # within, out again, then within for good
    t_in = pu.time_within(t, e, 0.5)
    assert 14.9e-6 <= t_in <= 15e-6                                  # between the last sample out and the next
    assert pu.first_within(t, e, 0.5) == 0.0


def test_time_within_refuses_a_record_that_ends_outside_or_too_soon_inside():
    t, e = exp_record(t_end=20e-6)
    with pytest.raises(ValueError, match="ends"):
        pu.time_within(t, e, 0.5)
    t, e = exp_record(t_end=23e-6)                                   # within from 21.2 us: 1.8 us of tail
    with pytest.raises(ValueError, match="settled"):
        pu.time_within(t, e, 0.5)


def test_first_within_on_a_known_exponential_and_never():
    t, e = exp_record()
    assert pu.first_within(t, e, 3.0) == pytest.approx(TAU * math.log(100 / 3), rel=2e-3)
    with pytest.raises(ValueError):
        pu.first_within(t, e - 10.0, 3.0)


def test_exponent_known_answer_and_a_swapped_run():
    i_set, i_near = 1.0, 0.97
    f_set = 440e6
    f_near = f_set * 0.97 ** 0.8
    assert pu.exponent(i_near, i_set, f_near, f_set) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(ValueError, match="swapped"):
        pu.exponent(i_near, i_set, f_set, f_near)                    # B and C swapped: the ring slower on more
    with pytest.raises(ValueError, match="near"):
        pu.exponent(0.999, 1.0, f_near, f_set)                       # currents too close to give k
    with pytest.raises(ValueError):
        pu.exponent(i_near, i_set, -f_near, f_set)


def test_ring_err_known_answers_and_no_current():
    assert pu.ring_err(-10.0, 1.0) == pytest.approx(-10.0)
    assert pu.ring_err(-10.0, 0.8) == pytest.approx(100 * (0.9 ** 0.8 - 1))
    assert np.all(pu.ring_err(np.array([-100.0, -100.5]), 0.8) == -100.0)   # a current at or below 0: no NaN


def test_figures_on_a_known_record():
    # current I(t) = 40 uA (1 - exp(-t/tau)), the ring f ~ I^0.8; wait 16 us, D at the 3% point
    t = np.linspace(0.0, 56e-6, 5601)
    iop = 40e-6
    iref = iop * (1 - np.exp(-t / TAU))
    f_set = 440e6
    t_wait = 16e-6
    i_err_wait = -100 * math.exp(-t_wait / TAU)                       # -1.832%
    f_wait = f_set * (1 + i_err_wait / 100) ** 0.8
    t_near = TAU * math.log(100 / 3)
    f_near = f_set * 0.97 ** 0.8
    fig = pu.figures(t, iref, iop, t_wait, f_wait, f_set, t_near, f_near)
    assert fig["ivi_err_pct"] == pytest.approx(i_err_wait, rel=1e-3)
    assert fig["ring_k"] == pytest.approx(0.8, rel=1e-3)
    assert fig["ring_err_pct"] == pytest.approx(100 * ((1 + i_err_wait / 100) ** 0.8 - 1), rel=1e-9)
    assert fig["ring_err_pred_pct"] == pytest.approx(fig["ring_err_pct"], rel=2e-3)
    assert fig["ivi_within_us"] == pytest.approx(1e6 * TAU * math.log(200), rel=2e-3)
    # the ring is within 0.5% where the current is within 1 - 0.995^(1/0.8) = 0.625%
    assert fig["ring_within_us"] == pytest.approx(1e6 * TAU * math.log(100 / (100 * (1 - 0.995 ** 1.25))),
                                                  rel=2e-3)
    assert fig["settle_err_pct"] == pytest.approx(abs(i_err_wait), rel=1e-3)   # the current is the worse here


def test_figures_pick_the_ring_where_it_is_the_worse():
    t = np.linspace(0.0, 56e-6, 5601)
    iop = 40e-6
    iref = iop * (1 - np.exp(-t / TAU))
    f_set = 440e6
    f_near = f_set * 0.97 ** 0.8
    t_near = TAU * math.log(100 / 3)
    fig = pu.figures(t, iref, iop, 16e-6, 0.97 * f_set, f_set, t_near, f_near)   # the ring 3% low
    assert fig["settle_err_pct"] == pytest.approx(3.0, rel=1e-9)


def test_figures_refuse_a_bias_that_never_started():
    t = np.linspace(0.0, 56e-6, 561)
    with pytest.raises(ValueError):
        pu.figures(t, np.zeros_like(t), 0.0, 16e-6, 400e6, 440e6, 20e-6, 430e6)


# ---- the decks and the log ------------------------------------------------------------------------------------

E = {"header": "* header", "vdd": 1.14, "dir": Path("/nonexistent")}


def test_run_a_ramps_the_supply_and_takes_the_settled_point_first():
    deck = pu.deck_a(E, "* cells", "l=2u w=8u m=48 sg13_lv_pmos", 56e-6)
    assert "vdd vdd 0 dc 1.14 pwl(0 0 1e-06 1.14)" in deck
    assert "vpre1 pre1 0 dc 1.14 pwl(0 0 1e-06 1.14)" in deck and "vpre0 pre0 0 0" in deck   # pre = 10: VMID
    assert deck.index("\nop\n") < deck.index("\ntran ")
    assert "tran 20n 5.6e-05 0 2e-08" in deck and "option method=gear" in deck


def test_ring_runs_hold_the_slow_nodes_only_where_asked():
    hold = {"xvi.vh": 0.41, "xvi.vbnff": 0.57, "vc": 0.579}
    deck, tstop = pu.deck_ring(E, "* cells", "b", hold, 2.5e-9, 32)
    assert tstop == pytest.approx(80e-9)
    for k, (n, v) in enumerate(hold.items()):
        assert f"vhold{k} {n} 0 {v:.9g}" in deck
    assert ".ic v(xr.n1)=0 v(xr.n2)=1.1 v(ph)=0" in deck                    # ring.sp's kick
    assert "vb3 b3s 0 1.14" in deck and "vb0 b0s 0 0.0" in deck              # band 8
    assert f"tran {2.5e-9 / pu.STEPS:.6g} 8e-08" in deck
    deck_c, _ = pu.deck_ring(E, "* cells", "c", None, 2.5e-9, 32)
    assert "vhold" not in deck_c and ".ic v(xr.n1)=0 v(xr.n2)=1.1 v(ph)=0" in deck_c


def test_a_missing_or_garbled_value_in_a_log_fails():
    assert pu._one("start_iref 4.4e-05\n", "start_iref", 1) == (4.4e-05,)
    with pytest.raises(pb.SimError):
        pu._one("tend 1e-07\n", "start_iref", 1)                            # missing
    with pytest.raises(pb.SimError):
        pu._one("start_iref nan\n", "start_iref", 1)                        # not finite
    with pytest.raises(pb.SimError):
        pu._one("start_iref 4.4e-05 3\n", "start_iref", 1)                  # wrong count
    with pytest.raises(pb.SimError):
        pu._one("start_iref 4.4e-05\nstart_iref 4.4e-05\n", "start_iref", 1)   # twice
    with pytest.raises(pb.SimError):
        pu._ended("tend 5.0e-05\n", 56e-6, "A")                             # a run that stopped early


def test_ring_rises_drop_repeated_time_points():
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 4.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0, 0.0, 0.0, 1.0])
    assert np.allclose(pu.ring_rises(t, v, 0.5), [0.5, 2.5, 4.5])
