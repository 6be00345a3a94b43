# After the flow's final report (POST_FINAL_REPORT_TCL), in its session: the routed design, its extracted parasitics
# and the final SDC (5% derate), at both corners. Writes to 6_corner_slack.rpt beside the flow's reports, and
# flow/run.py reads it: each corner's worst setup and hold slack (and the path behind each), check_setup's verdict,
# and the power at the logic's real clock rates at each corner.
# (sourced inside the flow's procedure: no globals)
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
proc rpt_line { text } {
  set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt a]
  puts $out $text
  close $out
}
close [open $rpt w]
rpt_line "# worst slack at each corner, derated by the SDC, on extracted parasitics (flow/corner_slack.tcl)"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    # the path group ends sorted by slack: the first is the corner's worst
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      rpt_line "corner $corner: worst $check slack none"
    } else {
      set slack [[lindex $ends 0] slack]
      rpt_line "corner $corner: worst $check slack [sta::format_time $slack 4] ns"
    }
  }
}
foreach corner $::env(CORNERS) {
  rpt_line "\n==== $corner: worst setup path"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $rpt
  rpt_line "\n==== $corner: worst hold path"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $rpt
}
rpt_line "\n==== check_setup: unconstrained endpoints, missing delays, loops"
# it lists what it finds (nothing when clean) and returns 1 when it found nothing
if { [check_setup -verbose >> $rpt] } {
  rpt_line "check_setup: clean"
} else {
  rpt_line "check_setup: warnings above"
}

# ---- power at the logic's real clock rates ---------------------------------------------------------------------
# The flow's own report_power (6_finish.rpt) runs every clock at its SDC period: FB at 200 MHz, the strobe at 12.5
# MHz. In lock REF and FB both run at 50 MHz, and the host's strobe, the cfg_ fields and rst_n stand still. Here REF
# and FB are redefined at 20 ns (FB's waveform keeps the SDC's 40% high time), the strobe's clock is removed and
# every input but REF and FB is set idle (density 0; duty: rst_n high, cfg_we low, the cfg_ fields 0.5).
# OpenSTA's activity (vectorless): a clock pin toggles twice a period of its clock; an input port at the activity set
# on it; a gate's output at the sum over its inputs of the input's density times the probability that the input
# is sensitised (the Boolean difference of the cell's function); a flop's output at its D input's density, at most
# once a period of its clock, iterated until it settles. With every data input idle no data activity starts
# anywhere: the figure is the clock network, the flops' clock pins and leakage, and leaves out the data toggles of
# the counters that run in lock. (A rough count from the RTL puts those at about 14 flop toggles a REF period: the
# FB count, its Gray copies, the window counter, the watchdog's counts; every flop output set at 0.04 transitions
# a REF period, 14 over 354 flops, added 4 to 5%: 0.968 -> 1.01 mW at slow, 1.47 -> 1.54 mW at fast, one session on
# the routed design of the RTL of commit cc070dd.)
set real_period 20.0
set run_clocks {ref_clk fb_clk}
foreach port [all_inputs] {
  set name [get_full_name $port]
  # an input of another kind would run idle here unnoticed: stop instead
  if { [lsearch -exact $run_clocks $name] < 0 && $name ne "cfg_we" && $name ne "rst_n"
       && ![string match "cfg_*" $name] } {
    error "corner_slack.tcl: input $name is neither a clock, cfg_we, a cfg_ field nor rst_n: set its activity"
  }
}
create_clock -name ref_clk -period $real_period [get_ports ref_clk]
create_clock -name fb_clk -period $real_period -waveform [list 0.0 [expr {0.4 * $real_period}]] [get_ports fb_clk]
delete_clock [get_clocks cfg_we]
set_propagated_clock [all_clocks]
# OpenSTA seeds every source of the timing graph with no activity of its own (the tie cells' outputs among them)
# with its default input activity, fixed at its first power report from the fastest clock then defined (0.1 of FB's
# 200 MHz): left so, the two tie cells (the reset synchronisers' D = 1) fed 20 MHz into the reset release, and the
# figure depended on what ran before (at slow, 1.01 mW after the flow's own power report, 0.952 mW in a session
# without it; 0.968 mW either way with these lines; one routed design). Idle here, each tie cell's output at its
# constant.
set_power_activity -input -density 0 -duty 0.5
foreach {cell duty} {sg13g2_tiehi 1.0 sg13g2_tielo 0.0} {
  foreach inst [get_cells -quiet -filter "ref_name == $cell" *] {
    set_power_activity -pins [get_pins -of_objects $inst -filter "direction == output"] -density 0 -duty $duty
  }
}
foreach port [all_inputs] {
  set name [get_full_name $port]
  if { [lsearch -exact $run_clocks $name] >= 0 } { continue }
  set duty [expr { $name eq "rst_n" ? 1.0 : ($name eq "cfg_we" ? 0.0 : 0.5) }]
  set_power_activity -input_ports $port -density 0 -duty $duty
}
rpt_line "\n==== power at real clock rates: REF and FB at $real_period ns, every other input idle"
# each input's activity as the power analysis takes it: density (1/s), duty, origin
foreach port [all_inputs] {
  rpt_line "activity [get_full_name $port] [get_property $port activity]"
}
# the cells' outputs that carry data activity (clock network aside): none when every data input is idle
set active 0
foreach inst [get_cells *] {
  foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
    set act [get_property $pin activity]
    if { [lindex $act 0] > 0 && [lindex $act 2] ne "clock" } { incr active }
  }
}
rpt_line "active data outputs: $active"
foreach corner $::env(CORNERS) {
  rpt_line "Corner: $corner"
  report_power -corner $corner >> $rpt
}

# The final SDC again, for what the flow does after this script (its images); the activities above stay.
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
set_propagated_clock [all_clocks]
