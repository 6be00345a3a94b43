"""Short tests of the reset bench's reader (bench/reset.py parse): one good output and the bad ones it must refuse."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import reset  # noqa: E402

GOOD = "check at 1 us\nunknown_outputs = 2\nreset_value_errors = 0\nreset test done\n"


def test_good_output_gives_both_counts():
    figs = reset.parse(GOOD)
    assert figs == {"unknown_outputs": 2, "reset_value_errors": 0}


def test_counts_are_not_swapped():
    figs = reset.parse("reset_value_errors = 5\nunknown_outputs = 1\nreset test done\n")
    assert figs["unknown_outputs"] == 1 and figs["reset_value_errors"] == 5


@pytest.mark.parametrize("text", [
    "reset_value_errors = 0\nreset test done\n",                                   # a figure missing
    "unknown_outputs = x\nreset_value_errors = 0\nreset test done\n",              # not a number
    "unknown_outputs = 0\nreset_value_errors = 0\n",                               # no closing line
    "unknown_outputs = 0\nunknown_outputs = 0\nreset_value_errors = 0\nreset test done\n",  # printed twice
    "",                                                                            # empty
])
def test_bad_output_is_refused(text):
    with pytest.raises(ValueError):
        reset.parse(text)
