"""docs/plot.py's reader of the model's cold-start trace (read_cold): a known file, a garbled row, a missing file."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("plot", ROOT / "docs" / "plot.py")
plot = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plot)

GOOD = """# pllmodel cold start (model): N 16, corner tt
# t_s phase_error_s vctrl_v vc_v band trim fcup fcdn hold lock
0.000000e+00 2.705256e-09 0.057756 0.002621 8 4 0 0 1 0
2.000000e-08 nan 0.387283 0.062721 8 4 0 0 1 0
4.000000e-08 -1.5e-11 0.650000 0.650100 2 7 0 0 0 1
"""


def test_read_cold_reads_each_column_in_order(tmp_path):
    f = tmp_path / "cold.txt"
    f.write_text(GOOD)
    c = plot.read_cold(f)
    assert c["t"] == [0.0, 2e-8, 4e-8]
    assert c["vctrl"][2] == 0.65 and c["vc"][2] == 0.6501           # VCTRL before VC, not swapped
    assert c["band"] == [8, 8, 2] and c["trim"] == [4, 4, 7]
    assert c["pe"][1] != c["pe"][1]                                   # nan kept: no FB edge near that REF edge
    assert c["lock"] == [0, 0, 1] and c["hold"] == [1, 1, 0]


def test_read_cold_refuses_a_short_row_a_word_and_an_empty_file(tmp_path):
    f = tmp_path / "cold.txt"
    f.write_text(GOOD.replace(" 0 0 0 1\n", " 0 0 1\n"))
    with pytest.raises(ValueError):
        plot.read_cold(f)
    f.write_text(GOOD.replace("0.387283", "x0.38"))
    with pytest.raises(ValueError):
        plot.read_cold(f)
    f.write_text("# nothing\n")
    with pytest.raises(ValueError):
        plot.read_cold(f)


def test_read_cold_refuses_time_going_back(tmp_path):
    f = tmp_path / "cold.txt"
    f.write_text(GOOD.replace("4.000000e-08", "1.000000e-08"))
    with pytest.raises(ValueError):
        plot.read_cold(f)


def test_read_cold_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot.read_cold(tmp_path / "none.txt")
