"""Tests of the flow bench's readers (flow/run.py) on report excerpts with known answers (tests/cases/flow_*):
the route's DRC count, each corner's slack and the worse of the two in both orders, the power table, area and
cells; a missing or garbled report must raise."""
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


# ---- power, area, cells -------------------------------------------------------------------------------------------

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
    shutil.copy(CASES / "flow_slack_fast_worse.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_finish_power.rpt", reports / "6_finish.rpt")
    return reports


def test_figures_from_a_flow_tree(tmp_path, monkeypatch):
    lay_out(tmp_path)
    monkeypatch.setattr(run, "WORK", tmp_path)
    figs = dict(run.figures())
    assert figs == {"route_violations": "2", "setup_slack_ns": "-0.1250", "hold_slack_ns": "-0.0400",
                    "area_um2": "58155.1", "cells": "4486", "power_mw": "2.740",
                    "power_slow_mw": "1.800", "power_fast_mw": "2.740"}


def test_a_missing_report_raises(tmp_path, monkeypatch):
    (lay_out(tmp_path) / "6_corner_slack.rpt").unlink()
    monkeypatch.setattr(run, "WORK", tmp_path)
    with pytest.raises(ValueError):
        run.figures()
