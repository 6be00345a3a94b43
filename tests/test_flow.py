"""Tests of the flow bench's readers (flow/run.py) on report excerpts with known answers (tests/cases/flow_* and
the real-rate power section below): the route's DRC count, each corner's slack and the worse of the two in both
orders, check_setup's verdict, the power tables at SDC and at real rates and the worse corner of each in both
orders, the real-rate section's input activities, area and cells; a missing or garbled report must raise."""
import shutil
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---- route ------------------------------------------------------------------------------------------------------

def test_clean_route_is_the_last_count():
    # 1098, 468 and 1 come first: the last iteration's count is the answer
    assert run.route_violations(case("flow_route_clean.log"), case("flow_route_clean.rpt"),
                                case("flow_route_clean.json")) == 0


def test_dirty_route_counts_each_violation():
    assert run.route_violations(case("flow_route_dirty.log"), case("flow_route_dirty.rpt"),
                                case("flow_route_dirty.json")) == 2


@pytest.mark.parametrize("log, rpt, metrics", [
    ("flow_route_clean.log", "flow_route_dirty.rpt", "flow_route_clean.json"),   # report disagrees with the log
    ("flow_route_dirty.log", "flow_route_dirty.rpt", "flow_route_clean.json"),   # metrics disagree
    ("flow_finish_power.rpt", "flow_route_clean.rpt", "flow_route_clean.json"),  # no count in the log
    ("flow_route_clean.log", "flow_route_clean.rpt", "flow_final_metrics.json"),  # no count in the metrics
])
def test_route_mismatch_or_missing_count_raises(log, rpt, metrics):
    with pytest.raises(ValueError):
        run.route_violations(case(log), case(rpt), case(metrics))


def test_unrouted_nets_raise():
    with pytest.raises(ValueError):
        run.route_violations(case("flow_route_clean.log") + "[ERROR] Design has unrouted nets.\n",
                             case("flow_route_clean.rpt"), case("flow_route_clean.json"))


def test_garbled_metrics_raise():
    with pytest.raises(ValueError):
        run.route_violations(case("flow_route_clean.log"), case("flow_route_clean.rpt"), "{not json")


# ---- slack ------------------------------------------------------------------------------------------------------

def test_corner_slack_reads_both_corners():
    s = run.corner_slack(case("flow_slack_slow_worse.rpt"))
    assert s == {"slow": {"setup": 1.6954, "hold": 0.3087}, "fast": {"setup": 3.5869, "hold": 0.0962}}


def test_worst_setup_slow_then_fast():
    s = run.corner_slack(case("flow_slack_slow_worse.rpt"))
    assert run.worst(s, "setup") == (1.6954, "slow")          # slow worse
    s = run.corner_slack(case("flow_slack_fast_worse.rpt"))
    assert run.worst(s, "setup") == (-0.125, "fast")          # fast worse, negative kept


def test_worst_hold_fast_then_slow():
    s = run.corner_slack(case("flow_slack_slow_worse.rpt"))
    assert run.worst(s, "hold") == (0.0962, "fast")           # fast worse
    s = run.corner_slack(case("flow_slack_fast_worse.rpt"))
    assert run.worst(s, "hold") == (-0.04, "slow")            # slow worse


def test_worst_does_not_depend_on_line_order():
    lines = case("flow_slack_fast_worse.rpt").splitlines()
    flipped = "\n".join([lines[0]] + lines[:0:-1]) + "\n"     # fast's lines first
    s = run.corner_slack(flipped)
    assert run.worst(s, "setup") == (-0.125, "fast") and run.worst(s, "hold") == (-0.04, "slow")


@pytest.mark.parametrize("text", [
    case("flow_slack_missing.rpt"),                            # a corner's hold line missing
    case("flow_slack_garbled.rpt"),                            # 'none': no path timed
    case("flow_slack_slow_worse.rpt").replace("3.5869 ns", "3.58x9 ns"),
    case("flow_slack_slow_worse.rpt") + "corner slow: worst hold slack 0.5 ns\n",   # given twice
    case("flow_slack_slow_worse.rpt") + "corner typ: worst hold slack 0.5 ns\n"
    "corner typ: worst setup slack 0.5 ns\n",                                     # a corner the flow has not
    "",
])
def test_bad_slack_report_raises(text):
    with pytest.raises(ValueError):
        run.corner_slack(text)


# The end of a 6_corner_slack.rpt as flow/corner_slack.tcl wrote it (the flow's run on the RTL of commit cc070dd):
# check_setup's verdict, then the power at real rates.
SETUP_CLEAN = """
==== check_setup: unconstrained endpoints, missing delays, loops
check_setup: clean
"""
SETUP_WARNED = """
==== check_setup: unconstrained endpoints, missing delays, loops
Warning: There is 1 output port missing set_output_delay.
  last_count[0]
Warning: There is 1 unconstrained endpoint.
  last_count[0]
check_setup: warnings above
"""
REAL_POWER = """
==== power at real clock rates: REF and FB at 20.0 ns, every other input idle
activity cfg_aid_en 0.00000e+00 0.500 user
activity cfg_band[0] 0.00000e+00 0.500 user
activity cfg_band[1] 0.00000e+00 0.500 user
activity cfg_band[2] 0.00000e+00 0.500 user
activity cfg_band[3] 0.00000e+00 0.500 user
activity cfg_band_ovr 0.00000e+00 0.500 user
activity cfg_direct 0.00000e+00 0.500 user
activity cfg_ndiv[0] 0.00000e+00 0.500 user
activity cfg_ndiv[1] 0.00000e+00 0.500 user
activity cfg_ndiv[2] 0.00000e+00 0.500 user
activity cfg_ndiv[3] 0.00000e+00 0.500 user
activity cfg_ndiv[4] 0.00000e+00 0.500 user
activity cfg_trim[0] 0.00000e+00 0.500 user
activity cfg_trim[1] 0.00000e+00 0.500 user
activity cfg_trim[2] 0.00000e+00 0.500 user
activity cfg_trim_ovr 0.00000e+00 0.500 user
activity cfg_we 0.00000e+00 0.000 user
activity fb_clk 1.00000e+08 0.400 clock
activity ref_clk 1.00000e+08 0.500 clock
activity rst_n 0.00000e+00 1.000 user
active data outputs: 0
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.44e-04   0.00e+00   8.12e-07   7.45e-04  76.9%
Combinational          0.00e+00   0.00e+00   1.03e-06   1.03e-06   0.1%
Clock                  1.02e-04   1.20e-04   1.21e-07   2.22e-04  23.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  8.47e-04   1.20e-04   1.96e-06   9.68e-04 100.0%
                          87.4%      12.4%       0.2%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.12e-03   0.00e+00   3.80e-07   1.12e-03  76.4%
Combinational          0.00e+00   0.00e+00   5.71e-07   5.71e-07   0.0%
Clock                  1.68e-04   1.79e-04   8.24e-08   3.47e-04  23.6%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.29e-03   1.79e-04   1.03e-06   1.47e-03 100.0%
                          87.8%      12.2%       0.1%
"""
# the same with the corners' names swapped: slow the worse
REAL_POWER_SLOW_WORSE = REAL_POWER.replace("Corner: slow", "Corner: X").replace("Corner: fast", "Corner: slow") \
    .replace("Corner: X", "Corner: fast")


def slack_report(*tail):
    return case("flow_slack_slow_worse.rpt") + "".join(tail)


# ---- check_setup's verdict ------------------------------------------------------------------------------------

def test_setup_clean_passes():
    run.setup_clean(slack_report(SETUP_CLEAN, REAL_POWER))


@pytest.mark.parametrize("text", [
    slack_report(SETUP_WARNED, REAL_POWER),                          # warnings
    slack_report(REAL_POWER),                                        # no verdict
    slack_report(SETUP_CLEAN, SETUP_CLEAN, REAL_POWER),              # two verdicts
    slack_report(SETUP_CLEAN.replace("clean", "cleen"), REAL_POWER),
])
def test_setup_not_clean_raises(text):
    with pytest.raises(ValueError):
        run.setup_clean(text)


# ---- power at real rates --------------------------------------------------------------------------------------

def test_real_power_of_each_corner():
    p = run.real_power(slack_report(SETUP_CLEAN, REAL_POWER))
    assert p == {"slow": pytest.approx(9.68e-4), "fast": pytest.approx(1.47e-3)}


def test_worse_power_fast_then_slow():
    assert run.worse_power(run.real_power(slack_report(SETUP_CLEAN, REAL_POWER))) == \
        (pytest.approx(1.47e-3), "fast")
    assert run.worse_power(run.real_power(slack_report(SETUP_CLEAN, REAL_POWER_SLOW_WORSE))) == \
        (pytest.approx(1.47e-3), "slow")
    assert run.worse_power({"slow": 2e-3, "fast": 1e-3}) == (2e-3, "slow")
    assert run.worse_power({"slow": 1e-3, "fast": 2e-3}) == (2e-3, "fast")


def test_input_activity_as_taken():
    a = run.input_activity(slack_report(SETUP_CLEAN, REAL_POWER))
    assert a["fb_clk"] == (1e8, 0.4, "clock") and a["ref_clk"] == (1e8, 0.5, "clock")
    assert a["rst_n"] == (0.0, 1.0, "user") and a["cfg_we"] == (0.0, 0.0, "user")
    assert len(a) == 20


@pytest.mark.parametrize("old, new", [
    ("fb_clk 1.00000e+08", "fb_clk 4.00000e+08"),                    # FB at its SDC period (5 ns)
    ("ref_clk 1.00000e+08", "ref_clk 5.00000e+07"),                  # REF at half rate
    ("activity cfg_we 0.00000e+00 0.000 user", "activity cfg_we 2.50000e+07 0.500 clock"),   # strobe running
    ("activity rst_n 0.00000e+00 1.000 user\n", ""),                 # rst_n not listed
    ("activity fb_clk 1.00000e+08 0.400 clock\n", ""),               # FB not listed
    ("cfg_band[0] 0.00000e+00 0.500 user", "cfg_band[0] 2.00000e+07 0.500 input"),   # a field at the default
    ("fb_clk 1.00000e+08 0.400 clock", "fb_clk 1.00000e+08 0.400 user"),             # not a clock
    ("fb_clk 1.00000e+08", "fb_clk 1.0000Oe+08"),                    # garbled
    ("activity rst_n 0.00000e+00 1.000 user", "activity rst_n 0.00000e+00 1.000 user\n"
                                               "activity rst_n 0.00000e+00 1.000 user"),  # twice
    ("==== power at real clock rates", "==== power at clock rates"),  # no section
    ("active data outputs: 0", "active data outputs: 57"),           # data activity from elsewhere
    ("active data outputs: 0\n", ""),                                # the count missing
])
def test_bad_input_activity_raises(old, new):
    text = slack_report(SETUP_CLEAN, REAL_POWER.replace(old, new))
    with pytest.raises(ValueError):
        run.real_power(text)


@pytest.mark.parametrize("text", [
    slack_report(SETUP_CLEAN, REAL_POWER.split("Corner: fast")[0]),                       # one corner only
    slack_report(SETUP_CLEAN, REAL_POWER.replace("1.47e-03 100.0%", "1.47e-O3 100.0%")),  # garbled total
    slack_report(SETUP_CLEAN, REAL_POWER.replace("9.68e-04 100.0%", "1.94e-03 100.0%")),  # not its parts' sum
    slack_report(SETUP_CLEAN, REAL_POWER.replace("Corner: fast", "Corner: typ")),         # a corner not the flow's
    slack_report(SETUP_CLEAN),
    "",
])
def test_bad_real_power_raises(text):
    with pytest.raises(ValueError):
        run.real_power(text)


def test_each_power_section_reads_its_own_tables():
    # the finish report's tables, then the real-rate section's: each reader stops at the next '====' line
    text = case("flow_finish_power.rpt") + SETUP_CLEAN + REAL_POWER
    assert run.corner_power(text) == {"slow": pytest.approx(1.80e-3), "fast": pytest.approx(2.74e-3)}
    assert run.real_power(text) == {"slow": pytest.approx(9.68e-4), "fast": pytest.approx(1.47e-3)}


# ---- power at SDC rates, area, cells ------------------------------------------------------------------------------

def test_power_of_each_corner():
    p = run.corner_power(case("flow_finish_power.rpt"))
    assert p == {"slow": pytest.approx(1.80e-3), "fast": pytest.approx(2.74e-3)}


@pytest.mark.parametrize("text", [
    case("flow_finish_power.rpt").split("Corner: fast")[0],                     # one corner only
    case("flow_finish_power.rpt").replace("2.74e-03 100.0%", "2.74e-O3 100.0%"),  # garbled total
    case("flow_finish_power.rpt").replace("1.80e-03 100.0%", "9.80e-03 100.0%"),  # total not its parts' sum
    case("flow_finish_power.rpt").replace("finish report_power", "finish report_area"),
    "",
])
def test_bad_power_report_raises(text):
    with pytest.raises(ValueError):
        run.corner_power(text)


def test_area_and_cells_exclude_fill():
    assert run.area_cells(case("flow_final_metrics.json")) == (58155.1, 4486)


@pytest.mark.parametrize("text", ['{"finish__design__instance__area__stdcell": 1.0}', "", "{}",
                                  '{"finish__design__instance__area__stdcell": 0, '
                                  '"finish__design__instance__count__stdcell": 0}'])
def test_bad_final_metrics_raise(text):
    with pytest.raises(ValueError):
        run.area_cells(text)


# ---- the whole reading, on a flow tree laid out from the cases ---------------------------------------------------

def lay_out(root):
    logs = root / "logs" / run.PLATFORM / run.DESIGN / run.VARIANT
    reports = root / "reports" / run.PLATFORM / run.DESIGN / run.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_dirty.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_dirty.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final_metrics.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route_dirty.rpt", reports / "5_route_drc.rpt")
    (reports / "6_corner_slack.rpt").write_text(case("flow_slack_fast_worse.rpt") + SETUP_CLEAN + REAL_POWER)
    shutil.copy(CASES / "flow_finish_power.rpt", reports / "6_finish.rpt")
    return reports


def test_figures_from_a_flow_tree(tmp_path, monkeypatch):
    lay_out(tmp_path)
    monkeypatch.setattr(run, "WORK", tmp_path)
    figs = dict(run.figures())
    assert figs == {"route_violations": "2", "setup_slack_ns": "-0.1250", "hold_slack_ns": "-0.0400",
                    "area_um2": "58155.1", "cells": "4486", "power_mw": "1.470",
                    "power_slow_mw": "0.968", "power_fast_mw": "1.470", "power_sdc_mw": "2.740",
                    "power_sdc_slow_mw": "1.800", "power_sdc_fast_mw": "2.740"}


def test_a_missing_report_raises(tmp_path, monkeypatch):
    (lay_out(tmp_path) / "6_corner_slack.rpt").unlink()
    monkeypatch.setattr(run, "WORK", tmp_path)
    with pytest.raises(ValueError):
        run.figures()


@pytest.mark.parametrize("tail", [SETUP_WARNED + REAL_POWER, SETUP_CLEAN])
def test_a_flow_tree_without_a_clean_setup_or_real_power_raises(tmp_path, monkeypatch, tail):
    reports = lay_out(tmp_path)
    (reports / "6_corner_slack.rpt").write_text(case("flow_slack_fast_worse.rpt") + tail)
    monkeypatch.setattr(run, "WORK", tmp_path)
    with pytest.raises(ValueError):
        run.figures()
