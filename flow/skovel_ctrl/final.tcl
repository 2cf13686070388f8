set report_file $::env(REPORTS_DIR)/6_skovel.rpt
set report [open $report_file w]

# worst slack at each corner
puts $report "worst slack, ps"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path_ends [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack -group_path_count 1]
    if { [llength $path_ends] == 0 } {
      error "no $check path at corner $corner"
    }
    set slack [sta::format_time [[lindex $path_ends 0] slack] 3]
    puts $report "$corner $check $slack"
  }
}

# Power of a locked loop with the monitor idle, with fb at the reference rate as the clock is defined. The register
# port and the hits are held still, and the registers toggle only as the tool propagates from there, which
# leaves out the lock detector's counters (a few tens of flops).
set_power_activity -input -activity 0
puts $report "power, fast corner"
close $report
report_power -scene fast >> $report_file
