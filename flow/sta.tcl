# Sign-off figures of the routed logic, in one openroad session: the final database with the
# flow's own extraction (6_final.spef), timed at the slow and the fast corner with the SDC as the
# flow last wrote it (5% derate inside), clocks propagated. Writes one report that flow.tcl reads:
#   openroad -no_init -exit flow/sta.tcl   with PTD_RESULTS, PTD_SLOW_LIB, PTD_FAST_LIB and
#   PTD_STA_REPORT set.
foreach name {PTD_RESULTS PTD_SLOW_LIB PTD_FAST_LIB PTD_STA_REPORT} {
  if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}
set results $::env(PTD_RESULTS)
foreach f {6_final.odb 6_final.sdc 6_final.spef} {
  if {![file readable $results/$f]} { error "sta.tcl: no $results/$f" }
}

define_corners slow fast
read_liberty -corner slow $::env(PTD_SLOW_LIB)
read_liberty -corner fast $::env(PTD_FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]
# the resets' recovery and removal and the clock gates' own checks count with the rest
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

set out [open $::env(PTD_STA_REPORT) w]
# no unclocked register, unconstrained endpoint or combinational loop may hide a path
puts $out "check_setup_begin"
close $out
tee -append -file $::env(PTD_STA_REPORT) { check_setup -verbose }
set out [open $::env(PTD_STA_REPORT) a]
puts $out "check_setup_end"
foreach corner {slow fast} {
  puts $out "corner $corner setup_slack_ns [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $out "corner $corner hold_slack_ns [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $out

# Liberty's and the SDC's slew, capacitance and fanout limits (fanout 8): printed, not counted
# (the counts need the checks run once first: without it this build crashed in CheckFanouts)
tee -append -file $::env(PTD_STA_REPORT).paths \
  "report_check_types -max_slew -max_capacitance -max_fanout -violators"
set out [open $::env(PTD_STA_REPORT) a]
puts $out "electrical max_slew [sta::max_slew_violation_count] max_capacitance\
  [sta::max_capacitance_violation_count] max_fanout [sta::max_fanout_violation_count]"
close $out

# antenna rule on the final routing: the checker's count of violating nets
check_antennas
set out [open $::env(PTD_STA_REPORT) a]
puts $out "antenna_nets [ant::antenna_violation_count]"
puts $out "end"
close $out

# the worst paths of each corner, for the reader
foreach corner {slow fast} {
  tee -append -file $::env(PTD_STA_REPORT).paths \
    "report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded"
  tee -append -file $::env(PTD_STA_REPORT).paths \
    "report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded"
}
