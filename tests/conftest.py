"""Fixtures shared by the benches' tests."""
import pytest


@pytest.fixture
def signoff_env(tmp_path, monkeypatch, request):
    """signoff's variables for a command bench run in tmp_path: an empty header and the test module's EXTRACTED
    netlist as $SIGNOFF_NETLIST, at tt, 1.2 V, -40 C."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(request.module.EXTRACTED)
    for key, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                       ("DIR", tmp_path), ("VDD", "1.2"), ("CORNER", "tt"), ("PROCESS", "tt"), ("TEMP", "-40")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    return tmp_path
