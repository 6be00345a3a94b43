#!/bin/sh
# Sign-off bench `logic`: builds the logic bench (make logic: the Verilated pll_ctrl with the loop model) and runs
# it on the design-point parameter file (a test input; the bench is cycle-based and no corner bears on it).
# Prints bench_errors, monitor_missed, monitor_false and a line per case; a build or run failure exits non-zero.
set -e
make -s logic >&2
exec build/model/logic tests/cases/model_params_tt.txt
