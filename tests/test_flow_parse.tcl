# Tests of flow/parse.tcl, the readers of the ORFS flow's reports (flow/flow.tcl).
# Recorded cases (tests/cases/make_flow_cases.tcl): flow_route_0.log, the router's log of a
# clean run; flow_route_57.log and flow_drc_57.rpt, the same design stopped after one router
# pass with 57 violations; flow_sta_run.rpt, flow/sta.tcl's report of that run.
# Hand-written: flow_sta_slow_worse_setup.rpt and flow_sta_fast_worse_setup.rpt hold the same
# unequal slacks with the corners swapped (a negative hold slack among them);
# flow_sta_check_setup.rpt has an unconstrained endpoint; flow_sta_no_fast.rpt lacks a corner;
# flow_sta_garbled.rpt has '0.27x4' for a slack; flow_sta_infinite.rpt an unconstrained 1e+30;
# flow_sta_unfinished.rpt ends before its antenna count; flow_route_unfinished.log is the clean
# log cut before the router's closing line; flow_route_garbled.log has 'none' for its count;
# flow_drc_garbled.rpt has one box mangled; flow_drc_empty.rpt is empty (no violation).
set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
source [file join $here .. flow parse.tcl]

proc case {name} {
    global here
    return [flow_read_file [file join $here cases $name] $name]
}
proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# the router's log: the last pass counts, and it must have completed
check "clean route log reads 0" [expr {[flow_route_violations [case flow_route_0.log]] == 0}]
check "stopped route log reads 57" [expr {[flow_route_violations [case flow_route_57.log]] == 57}]
check "route log cut before its closing line fails" [fails {flow_route_violations [case flow_route_unfinished.log]}]
check "garbled route count fails" [fails {flow_route_violations [case flow_route_garbled.log]}]
check "empty route log fails" [fails {flow_route_violations ""}]

# the DRC report
check "DRC report of 57 reads 57" [expr {[flow_drc_report_count [case flow_drc_57.rpt]] == 57}]
check "empty DRC report reads 0" [expr {[flow_drc_report_count [case flow_drc_empty.rpt]] == 0}]
check "garbled DRC report fails" [fails {flow_drc_report_count [case flow_drc_garbled.rpt]}]

# the STA report: both corners, unequal values in both orders
set a [flow_sta_report [case flow_sta_slow_worse_setup.rpt]]
check "slow setup read" [expr {[dict get $a slow,setup] == 12.5}]
check "fast hold read with its sign" [expr {[dict get $a fast,hold] == -0.04}]
check "antenna and electrical counts read" \
    [expr {[dict get $a antenna_nets] == 3 && [dict get $a electrical] eq {0 1 2}}]
set r [flow_sta_report [case flow_sta_run.rpt]]
check "recorded STA report: slow setup 47.877, fast hold 0.1172" \
    [expr {[dict get $r slow,setup] == 47.877 && [dict get $r fast,hold] == 0.1172}]
check "check_setup finding fails" [fails {flow_sta_report [case flow_sta_check_setup.rpt]}]
check "missing corner fails" [fails {flow_sta_report [case flow_sta_no_fast.rpt]}]
check "garbled slack fails" [fails {flow_sta_report [case flow_sta_garbled.rpt]}]
check "unconstrained 1e30 slack fails" [fails {flow_sta_report [case flow_sta_infinite.rpt]}]
check "unfinished STA report fails" [fails {flow_sta_report [case flow_sta_unfinished.rpt]}]

# the figures: worst of the two corners, DRC plus antenna nets
foreach {rpt} {flow_sta_slow_worse_setup.rpt flow_sta_fast_worse_setup.rpt} {
    set fig [flow_figures [case flow_route_57.log] [case flow_drc_57.rpt] [case $rpt]]
    check "$rpt: worst setup 12.5" [expr {[dict get $fig setup_slack_ns] == 12.5}]
    check "$rpt: worst hold -0.04" [expr {[dict get $fig hold_slack_ns] == -0.04}]
}
set fig [flow_figures [case flow_route_57.log] [case flow_drc_57.rpt] [case flow_sta_slow_worse_setup.rpt]]
check "violations are DRC plus antenna nets (57 + 3)" [expr {[dict get $fig violations] == 60}]
set fig [flow_figures [case flow_route_0.log] [case flow_drc_empty.rpt] [case flow_sta_fast_worse_setup.rpt]]
check "clean run: no violations" [expr {[dict get $fig violations] == 0}]
check "log and report that disagree fail" \
    [fails {flow_figures [case flow_route_57.log] [case flow_drc_empty.rpt] [case flow_sta_fast_worse_setup.rpt]}]

# missing reports
check "missing report file fails" [fails {case flow_no_such_report.rpt}]

# the script itself stops, exit 1, without a flow to run
set env(FLOW_HOME) [file join $here cases nokit_flow]
set env(SIGNOFF_DIR) [file join [file dirname $here] build flow_test_missing]
set status [catch {exec tclsh [file join $here .. flow flow.tcl] 2>@1} out opts]
check "flow.tcl without a flow folder exits non-zero" \
    [expr {$status != 0 && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"}]
check "and prints no figure" [expr {![string match "*violations =*" $out]}]

finish
