# Builds and tests of the PLL's logic. Build output goes to build/ (not committed).

RTL   := rtl/pll_fc.sv rtl/pll_cnt.sv rtl/pll_wd.sv rtl/pll_seq.sv rtl/pll_ctrl.sv
COSIM := build/cosim/pll_ctrl_cosim.so

.PHONY: cosim lint test-fc test-seq test-cal test-rtl reset layout extract layout-png flow

# The logic through the kit's stock OpenROAD flow into build/flow/ (about 7 minutes on 2 cores), as bench `flow` runs it.
flow:
	python3 flow/run.py

# The drawn blocks, the charge pump and the ring: their GDS from their layout scripts (gdstk), into build/ (never
# committed); the layouts' PNGs in the docs from those GDS (KLayout's Python, $PYTHON_EXE; not run by CI).
layout: build/layout/pll_cp.gds build/layout/pll_ring.gds

build/layout/pll_cp.gds: layout/pll_cp.py
	mkdir -p build/layout
	python3 layout/pll_cp.py $@

build/layout/pll_ring.gds: layout/pll_ring.py layout/pll_cp.py
	mkdir -p build/layout
	python3 layout/pll_ring.py $@

# The netlists that signoff/pll.toml simulates for the drawn blocks: Magic's extraction (`signoff extract`, LVS
# matched first; seconds) with the parallel fingers merged (bench/merge_fingers.py; the same devices in fewer lines,
# 1.7 times faster in a transient). signoff/cp.toml and signoff/ring.toml sign off on Magic's own extraction.
# Each is written in its slower view too (bench/views.py: pre_layout=1 on every MOS line, RV-14), the netlist that
# signoff/pll.toml's benches simulate; the ring, ring_top, pump and cp benches also set the faster view back.
extract: build/extracted/pll_cp_slow.spice build/extracted/pll_ring_slow.spice

build/extracted/%_merged.spice: build/layout/%.gds bench/merge_fingers.py
	signoff extract signoff/$(patsubst pll_%,%,$*).toml $* >/dev/null
	python3 bench/merge_fingers.py build/extracted/$*.spice $@

build/extracted/%_slow.spice: build/extracted/%_merged.spice bench/views.py
	python3 bench/views.py $< $@ 1

# the merged netlists stay beside the views (make would delete them as intermediates)
.SECONDARY: build/extracted/pll_cp_merged.spice build/extracted/pll_ring_merged.spice

layout-png: build/layout/pll_cp.gds build/layout/pll_ring.gds
	$(PYTHON_EXE) layout/png.py build/layout/pll_cp.gds docs/pll_cp_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/pll_ring.gds docs/pll_ring_layout.png 1000 680

# pll_ctrl as a d_cosim model: Verilator through ngspice's vlnggen script. vlnggen names its output after a *.v
# source; given *.sv sources it writes ".so", renamed here.
cosim: $(COSIM)

$(COSIM): rtl/pll_ctrl_cosim.sv $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module pll_ctrl_cosim $(abspath $^)
	mv build/cosim/.so $@

# Lint: Verilator -Wall on the cosim top (every module) and on pll_ctrl with the model's kind of overrides; Icarus -Wall.
lint:
	mkdir -p build/tb
	verilator --lint-only -Wall --top-module pll_ctrl_cosim rtl/pll_ctrl_cosim.sv $(RTL)
	verilator --lint-only -Wall --top-module pll_ctrl -GK=16 -GDEADBAND=0 -GQUIET=2 $(RTL)
	iverilog -g2012 -Wall -o build/tb/lint.vvp rtl/pll_ctrl_cosim.sv $(RTL)

# The comparator's self-checking test: lint, then the same bench in Icarus (four-state: the reset check sees X)
# and in Verilator.
test-fc: lint
	iverilog -g2012 -Wall -Wno-timescale -o build/tb/tb_pll_fc.vvp tb/tb_pll_fc.sv $(RTL)
	vvp -n build/tb/tb_pll_fc.vvp
	verilator --binary --timing --x-initial-edge -Wno-lint -Wno-style -Wno-ZERODLY -Mdir build/tb/vobj --top-module tb_pll_fc \
	  tb/tb_pll_fc.sv $(RTL) >build/tb/verilator.log
	build/tb/vobj/Vtb_pll_fc

# The sequencer's self-checking test: states, monitor, retries (RV-7) and the REF watchdog (RV-10), with a
# behavioural FB source and a REF that stops and restarts in the bench; in Icarus and in Verilator.
test-seq: lint
	iverilog -g2012 -Wall -Wno-timescale -o build/tb/tb_pll_seq.vvp tb/tb_pll_seq.sv $(RTL)
	vvp -n build/tb/tb_pll_seq.vvp
	verilator --binary --timing --x-initial-edge -Wno-lint -Wno-style -Wno-ZERODLY -Mdir build/tb/vobj_seq --top-module tb_pll_seq \
	  tb/tb_pll_seq.sv $(RTL) >build/tb/verilator_seq.log
	build/tb/vobj_seq/Vtb_pll_seq

# The serial gain calibration against the one-cycle formula (pll_seq alone, the bench as its FB counter), in Icarus
# and in Verilator.
test-cal: lint
	iverilog -g2012 -Wall -Wno-timescale -o build/tb/tb_pll_cal.vvp tb/tb_pll_cal.sv rtl/pll_seq.sv
	vvp -n build/tb/tb_pll_cal.vvp
	verilator --binary --timing --x-initial-edge -Wno-lint -Wno-style -Wno-ZERODLY -Mdir build/tb/vobj_cal --top-module tb_pll_cal \
	  tb/tb_pll_cal.sv rtl/pll_seq.sv >build/tb/verilator_cal.log
	build/tb/vobj_cal/Vtb_pll_cal

# Every RTL test: lint, then the four side by side (each one's output printed together when it ends).
test-rtl:
	$(MAKE) --no-print-directory -j4 --output-sync=target test-fc test-seq test-cal reset

# The reset test (Icarus, four-state), as the sign-off bench `reset` runs it; prints unknown_outputs.
reset:
	mkdir -p build/reset
	SIGNOFF_DIR=build/reset python3 bench/reset.py

# The loop model, its tests and the logic bench: model/model.mk.
include model/model.mk

# ---- the project's tests and sign-off -------------------------------------------------------------------------
.PHONY: test unit signoff pending times plots

# The README's test command: the unit tests, the RTL's tests, the model's tests, the builds that the benches use
# (made here once, so that benches running side by side never build them at the same time), the whole sign-off
# run, each bench run's wall time, and the pending list; each step in order, its wall time and CPU time (user and
# system, children included: GNU time, Debian's package `time`) printed after it, then the whole run's; the first
# that fails stops the run.
TEST_STEPS := unit test-rtl test-model cosim model logic layout extract signoff times pending
STEP_TIME  := /usr/bin/time -f "%e %U %S" -o build/step_time.txt
test:
	@mkdir -p build; t0=$$(date +%s); u0=0; for s in $(TEST_STEPS); do \
	  $(STEP_TIME) $(MAKE) --no-print-directory $$s; rc=$$?; \
	  set -- $$(tail -n 1 build/step_time.txt); w=$$1; u=$$2; y=$$3; \
	  case "$$w$$u$$y" in *[!0-9.]*|"") echo "---- step $$s: its time was not read (build/step_time.txt)"; exit 1;; esac; \
	  u0=$$(echo "$$u0 $$u $$y" | awk '{printf "%.1f", $$1 + $$2 + $$3}'); \
	  echo "---- step $$s: $$w s wall, $$u s user + $$y s system CPU (children included)"; \
	  if [ $$rc -ne 0 ]; then echo "---- step $$s failed"; exit 1; fi; done; \
	  echo "---- all steps: $$(( $$(date +%s) - t0 )) s wall, $$u0 s CPU ($$(echo $$u0 | awk '{printf "%.1f", $$1 / 60}') CPU-minutes)"

unit:
	python3 -m pytest -q tests

# signoff's verdict is its last line; SIGNOFF OPEN (all failures pending) exits 0, FAIL and ERROR exit non-zero.
# The drawn blocks' own configurations, the pump's and the ring's (a few minutes each, mostly one core), run beside
# the PLL's; their output is printed whole after the PLL's, and any run's failure fails the target.
signoff: cosim model logic layout extract
	mkdir -p build
	signoff run signoff/cp.toml >build/signoff_cp.log 2>&1 & cp=$$!; \
	  signoff run signoff/ring.toml >build/signoff_ring.log 2>&1 & ring=$$!; \
	  signoff run signoff/pll.toml; pll=$$?; \
	  wait $$cp; cpst=$$?; wait $$ring; ringst=$$?; \
	  echo "---- signoff run signoff/cp.toml (run beside the PLL's) ----"; cat build/signoff_cp.log; \
	  echo "---- signoff run signoff/ring.toml (run beside the PLL's) ----"; cat build/signoff_ring.log; \
	  echo "signoff/cp.toml exit $$cpst, signoff/ring.toml exit $$ringst, signoff/pll.toml exit $$pll"; \
	  test $$cpst -eq 0 -a $$ringst -eq 0 -a $$pll -eq 0

# Wall time of each bench run of the last whole run, in seconds: from the run folder's first file (the header
# signoff writes at the run's start) to its newest file. Read from file times; a report, it gates nothing.
times:
	@echo "---- wall time of each bench run (s), from its run folder's file times ----"
	@for d in build/signoff/pll/spec/*/*/; do \
	  s=$$(stat -c %Y $$d/header.spice 2>/dev/null || stat -c %Y $$d/cells.spice); \
	  e=$$(find $$d -type f -printf '%T@\n' | sort -n | tail -1 | cut -d. -f1); \
	  echo "$$d $$((e - s))"; done | sed 's|build/signoff/pll/spec/||; s|/ | |' | sort

pending:
	@echo "---- signoff/pending: rows not met and parts not built yet ----"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# The main job, within minutes on a fresh machine: the model bench at tt (every block characterised at tt on
# transistors, the model's cold start, lock from the taps, bandwidth and phase margin at every N, the jitter
# estimate; about 6 minutes), then the cold start's lock plot, build/start/cold_start_tt.png. signoff sim exits
# non-zero on a missed row (random_jitter is one): make goes on to the plot; a failed bench leaves no trace and the
# plot then fails.
.PHONY: start
PLOTPY := build/venv/bin/python3
MPL    := build/venv/.matplotlib
start: export PATH := $(CURDIR)/build/venv/bin:$(PATH)
start: $(MPL) cosim model layout extract
	-signoff sim signoff/pll.toml model --corner tt --out build/start
	$(PLOTPY) docs/plot.py cold build/start/spec/model/tt/cold_trace.txt \
	  --source "make start: bench model, tt, N = 16, extracted pump and ring" -o build/start/cold_start_tt.png

# matplotlib for the plots (docs/plot.py imports it; CI draws no plot) and gdstk for the layout, pinned, in the
# project's venv (.ci/run makes the same venv with pytest and gdstk).
$(MPL):
	python3 -m venv --system-site-packages build/venv
	build/venv/bin/pip install -q gdstk==1.0.2 matplotlib==3.10.8
	touch $@

# Plots for the docs, from the files that the ring_table, loop and model benches leave in build/ (matplotlib, not
# needed by CI). Run after `make signoff` and `make ring-table`: the ring's whole table at tt, the loop bench's tt
# lock trace (its settling run), the model bench's cold start at tt and its phase noise at slow.
RINGLOG := build/ring_table/spec/ring_table/tt_temp_-40.0/command.log
LOOPDIR := build/signoff/pll/spec/loop/tt
MODELDIR := build/signoff/pll/spec/model/slow
RUN      ?= CI run
TABLE_RUN ?= make ring-table
plots: $(MPL)
	awk '$$1 == "table" { b = substr($$2, 2); print b, 0.35, $$4; print b, 0.40, $$6; print b, 0.75, $$8; print b, 0.80, $$10 }' \
	  $(RINGLOG) > build/tuning_tt.txt
	$(PLOTPY) docs/plot.py tuning build/tuning_tt.txt --source "bench ring_table, tt, -40 C, extracted ring, slower view ($(TABLE_RUN))" \
	  -o docs/tuning_tt.png
	$(PLOTPY) docs/plot.py lock $(LOOPDIR)/lock_trace.txt --source "bench loop, tt, settling run from a tap preset ($(RUN))" \
	  -o docs/lock_tt.png
	$(PLOTPY) docs/plot.py phase_noise $(MODELDIR)/rj_pn.txt --source "bench model, slow, N = 16, model estimate ($(RUN))" \
	  -o docs/phase_noise_slow.png
	$(PLOTPY) docs/plot.py cold build/signoff/pll/spec/model/tt/cold_trace.txt \
	  --source "bench model, tt, N = 16, extracted pump and ring ($(RUN))" -o docs/cold_start_tt.png

# ---- corner crossings, outside CI -----------------------------------------------------------------------------
# Each block's shortest bench once at the crossings the specification's ranges allow (docs/crossings.md): (a) slow
# transistors cold (slow at -40 C), (b) fast transistors hot at the low supply (fast at 125 C, 1.14 V), (c) R and C
# opposite the transistors (corners ss_rcbcs and ff_rcwcs of bench/crossings.toml). The ring and the divider at
# (a) are CI's own slow runs at -40 C and are not repeated. One bench at a time, at most two ngspice runs at once (the ring bench runs its two views side by side, so it goes one run at a time);
# about 70 minutes. signoff sim exits non-zero on a missed row: every run goes on (make says 'ignored'), and each
# run's summary is its last lines. Each run's folder is build/crossings/BENCH_CROSSING (report in spec/table.md).
.PHONY: crossings
XSIM := signoff sim -j 2
crossings: export PATH := $(CURDIR)/build/venv/bin:$(PATH)
crossings: $(MPL) cosim layout extract
	-$(XSIM) signoff/pll.toml pump --corner slow --at temp=-40 --samples 0 --out build/crossings/pump_a
	-$(XSIM) signoff/pll.toml search --corner slow --at temp=-40 --out build/crossings/search_a
	-$(XSIM) signoff/pll.toml locked --corner slow --at temp=-40 --out build/crossings/locked_a
	-signoff sim -j 1 signoff/pll.toml ring --corner fast --at temp=125 --at vdd=1.14 --out build/crossings/ring_b
	-$(XSIM) signoff/pll.toml div --corner fast --at temp=125 --at vdd=1.14 --out build/crossings/div_b
	-$(XSIM) signoff/pll.toml pump --corner fast --at temp=125 --at vdd=1.14 --samples 0 --out build/crossings/pump_b
	-$(XSIM) signoff/pll.toml search --corner fast --at temp=125 --at vdd=1.14 --out build/crossings/search_b
	-$(XSIM) signoff/pll.toml locked --corner fast --at temp=125 --at vdd=1.14 --out build/crossings/locked_b
	-for c in ss_rcbcs ff_rcwcs; do \
	  signoff sim -j 1 bench/crossings.toml ring --corner $$c --out build/crossings/ring_$$c; \
	  $(XSIM) bench/crossings.toml div --corner $$c --out build/crossings/div_$$c; \
	  $(XSIM) bench/crossings.toml pump --corner $$c --samples 0 --out build/crossings/pump_$$c; \
	  $(XSIM) bench/crossings.toml search --corner $$c --out build/crossings/search_$$c; \
	  $(XSIM) bench/crossings.toml locked --corner $$c --out build/crossings/locked_$$c; \
	done

# ---- the ring's whole table, outside CI ---------------------------------------------------------------------------
# bench ring_table of bench/full.toml at every corner and both temperature ends (CI's ring bench runs what its rows
# read: every band at W's ends, the lock point and the push); the slower view's Kvco and k of every band and the drift
# at the lock point, in build/ring_table/spec/ring_table/CORNER_temp_T.0/command.log (docs/ring_table.py reads them).
# Two runs at once, four ngspice runs each: about 6 minutes on 8 cores.
.PHONY: ring-table
ring-table: export PATH := $(CURDIR)/build/venv/bin:$(PATH)
ring-table: layout extract
	signoff sim -j 2 bench/full.toml ring_table --at temp=-40,125 --out build/ring_table

# ---- the random jitter at every corner, outside CI -----------------------------------------------------------------
# bench model_rj of bench/full.toml at tt, slow and fast side by side: the model bench with its random-jitter estimate
# at every corner (CI's model bench makes it at slow alone, the rows' corner); rj_ps and the phase noise by source in
# build/rj_corners/spec/model_rj/CORNER/ (command.log, rj_pn.txt). About 4 minutes on 8 cores (tt and fast alone:
# 213 s, commit d72314c).
.PHONY: rj-corners
rj-corners: export PATH := $(CURDIR)/build/venv/bin:$(PATH)
rj-corners: cosim model layout extract
	signoff sim -j 3 bench/full.toml model_rj --out build/rj_corners

# ---- the whole transistor loop, outside CI ----------------------------------------------------------------------
# bench loop_full of bench/full.toml at tt, slow and fast side by side: the model bench's characterisation, then the
# loop bench's start as the whole transistor deck (every block transistors), 4-7 us; about 45-50 minutes a corner
# on one core each (about 9 minutes a simulated microsecond). signoff sim exits non-zero on a missed row: make goes on. Each corner's figures are the last
# lines of build/loop_full/spec/loop_full/CORNER/run.log; the datasheet records them, failures too.
.PHONY: loop-full
loop-full: export PATH := $(CURDIR)/build/venv/bin:$(PATH)
loop-full: $(MPL) cosim model layout extract
	-signoff sim -j 3 bench/full.toml loop_full --out build/loop_full
