# After the flow's final report (POST_FINAL_REPORT_TCL), in its session: the routed design, its extracted parasitics
# and the final SDC (5% derate), at both corners. Writes each corner's worst setup and hold slack, and the path
# behind each, to 6_corner_slack.rpt beside the flow's reports; flow/run.py reads the slack lines.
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
check_setup -verbose >> $rpt
