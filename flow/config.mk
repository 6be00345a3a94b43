# pll_ctrl through OpenROAD-flow-scripts on ihp-sg13g2 (flow/run.py runs it into build/flow/; read by the flow's
# own Makefile: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow).
# Settings from `signoff help closing` (every kit, ihp-sg13g2) and the machine's notes; each says why.

# This file's folder and the project's root, so that the flow may run from any folder.
FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJ     := $(patsubst %/,%,$(dir $(FLOW_SRC)))

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = ihp-sg13g2

# The synthesisable RTL (pll_ctrl_cosim.sv is the decks' wrapper, not logic), read by Yosys's built-in read_slang
# (the flow's slang frontend: all files at once, -D SYNTHESIS, --top pll_ctrl).
export VERILOG_FILES      = $(PROJ)/rtl/pll_fc.sv $(PROJ)/rtl/pll_cnt.sv $(PROJ)/rtl/pll_wd.sv $(PROJ)/rtl/pll_seq.sv $(PROJ)/rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/pll_ctrl.sdc
# abc's delay target: the REF period. The SDC names its periods by variable, which the platform's sed can't read;
# the FB domain's logic (a 12-bit increment and its Gray code) is far inside its 5 ns, and the resizer times both.
export ABC_CLOCK_PERIOD_IN_PS = 20000
# Area mapping: 53,300 um2 and 4,310 cells against 65,700 and 5,235 with the speed script (first synthesis, both
# read from synth_stat.txt); the slack at 20 ns is wide and the resizer repairs what a corner misses.
export ABC_AREA = 1

# Both corners in one run, from the kit's own Liberty (the flow repairs one corner unless told both: closing, every
# kit). Synthesis maps against the slow corner, where setup binds.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# A small core: 354 flops and about 2,150 gates, 35,900 um2 of cells after synthesis (RTL of commit cc070dd, the
# calibration serial; it was 53,000 um2 with the one-cycle products); at 45% a core of about 280 um a side (the
# platform's power ring wants 100 um or more; CORE_MARGIN 17.5 um stays the platform's). At 30% the flow took 6.0
# minutes against 7.3 (the one-cycle products): not worth 60% more area.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65

# Hold repaired with some margin at the fast corner (the flow's last slack came within 25 ps of sign-off's). At 0.1
# the repair put 38 delay cells (620 um2) on the synchronisers' flop-to-flop paths, for a final fast hold slack of
# 0.110 ns; at 0.05 it found none to repair and the final slack is 0.058 ns (RTL of commit cc070dd, both runs with
# the clock tree below; 4_1_cts.log, 6_corner_slack.rpt).
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ihp-sg13g2: Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most, root buffers every
# 100 um (50 to 200 served).
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# Clock buffers up to 4x: left to choose, the tree builder put sg13g2_buf_16 at all 108 clock buffers, and the clock
# took 1.07 mW of the slow corner's 2.25 mW (370 flops). With buf_2 to buf_8 it puts buf_8 at all 76: 1,793 um2 of
# 37,827, 1.13 and 1.73 mW at the logic's real rates (slow, fast); with buf_2 and buf_4 it puts buf_4 at all 76: 1,103
# um2 of 37,137, 1.01 and 1.53 mW, under RV-11's 38,055 um2; the slack met in both (0.58 and 0.53 ns setup, 0.061 and
# 0.058 ns hold). (RTL of commit cc070dd, the other settings as here; the cell type report, flow/run.py's figures.)
export CTS_BUF_LIST      = sg13g2_buf_2 sg13g2_buf_4
# No dummy loads (inverters the tree builder hangs at light leaves to even their loads): with them, 43 inverters of
# 357 um2 and 38,110 um2 in all; without, 37,758 um2, the clock skew within 10 ps (report_clock_skew) and the slack
# met (RTL of commit cc070dd, both at a hold margin of 0.1). The flow's arguments for the tree builder as its cts.tcl
# builds them from the settings above, and -dont_use_dummy_load (CTS_ARGS replaces the whole list).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list {$(CTS_BUF_LIST)} -dont_use_dummy_load

# ihp-sg13g2: fill cells without decaps (decaps break rule M1.b).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ihp-sg13g2: tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global-route layer
# adjustment of 0.3: routing took a third of the time. Here, with the platform's tracks, global routing took 114 s
# against 33 and the detailed router's first pass left 2,259 violations against 1,098.
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# The worst setup and hold slack of each corner, check_setup's verdict and the power at the logic's real clock
# rates, written by the final report's session into the flow's reports.
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/corner_slack.tcl

# One fixed seed (the only one the flow takes), two cores.
export OR_SEED   = 1
export NUM_CORES = 2
