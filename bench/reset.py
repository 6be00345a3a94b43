"""Bench `reset`: the Icarus reset test of pll_ctrl (tb/tb_reset.sv), four-state.

Compiles tb/tb_reset.sv with every rtl/*.sv in $SIGNOFF_DIR, runs it, and prints the test's figures:
    unknown_outputs = N      outputs of pll_ctrl found x or z at any check time after reset (row logic_reset)
    reset_value_errors = M   check times in BIAS at which ndiv, band, trim, pre, pfd_hold or the aid were wrong
A missing tool, a failed compile, a crash, a time-out or a missing or garbled figure exits non-zero: a check
that cannot run is never a pass. No corner bears on it (signoff/pll.toml: no_corners).
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("unknown_outputs", "reset_value_errors")
DONE = "reset test done"
RUN_LIMIT_S = 600          # the test simulates 80 us of REF cycles and runs in well under a second


def fail(msg):
    print(f"reset: {msg}", file=sys.stderr)
    sys.exit(1)


def parse(text):
    """The figures of the test's output, as {name: int}; ValueError unless each is there once and the run ended."""
    figs = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m or m.group(1) not in FIGURES:
            continue
        name, val = m.groups()
        if name in figs:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", val):
            raise ValueError(f"{name} = {val}: not a count")
        figs[name] = int(val)
    missing = [f for f in FIGURES if f not in figs]
    if missing:
        raise ValueError(f"missing: {', '.join(missing)}")
    if DONE not in [line.strip() for line in text.splitlines()]:
        raise ValueError(f"no closing line '{DONE}': the run did not finish")
    return figs


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        fail("SIGNOFF_DIR is not set")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    rtl = sorted(ROOT.glob("rtl/*.sv"))
    tb = ROOT / "tb" / "tb_reset.sv"
    if not rtl or not tb.is_file():
        fail("rtl/*.sv or tb/tb_reset.sv missing")
    vvp = work / "tb_reset.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset", "-o", str(vvp), str(tb)]
    cmd += [str(p) for p in rtl]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    (work / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        fail(f"compile failed (exit {comp.returncode}):\n{comp.stdout}{comp.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        fail(f"vvp did not finish in {RUN_LIMIT_S} s")
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited {run.returncode}:\n{run.stdout}{run.stderr}")
    try:
        figs = parse(run.stdout)
    except ValueError as e:
        fail(f"{e}\n{run.stdout}")
    for line in run.stdout.splitlines():
        if line.startswith("#"):
            print(line)
    print("# Icarus four-state run of tb/tb_reset.sv (RTL, no corner)")
    for name in FIGURES:
        print(f"{name} = {figs[name]}")


if __name__ == "__main__":
    main()
