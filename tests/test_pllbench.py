"""Short tests of the lock-point arithmetic and the log reader of bench/pllbench.py (no ngspice needed)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pllbench as pb  # noqa: E402


def test_quad_fit_passes_through_its_points_and_a_known_parabola():
    # f(v) = 600 + 400 v - 200 v^2 (MHz): the fit through three of its points is the parabola itself
    f = lambda v: 600 + 400 * v - 200 * v * v  # noqa: E731
    fit = pb.quad_fit([0.35, 0.575, 0.80], [f(0.35), f(0.575), f(0.80)])
    for v in (0.35, 0.5, 0.575, 0.7, 0.80):
        assert fit(v) == pytest.approx(f(v), rel=1e-12)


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
