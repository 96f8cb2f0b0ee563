# The kit's stock OpenROAD-flow-scripts (ORFS, in $FLOW_HOME) on the gated logic: ptd_seq and
# ptd_search in their wrapper ptd_digital, platform ihp-sg13g2, synthesis through detailed routing,
# fill and the final report, repaired and timed at the slow and the fast corner with a 5% derate
# (flow/config.mk, flow/constraint.sdc). Then flow/sta.tcl times the routed database with the
# flow's extraction at each corner and checks the antenna rule, and this script prints
#   violations = N        the detailed router's remaining DRC count plus antenna violations (nets)
#   setup_slack_ns = x    worst setup slack of the two corners (recovery and clock-gate checks too)
#   hold_slack_ns = y     worst hold slack of the two corners (removal and clock-gate checks too)
# and exits non-zero when the flow fails or a report is missing or can't be read.
#
#   tclsh flow/flow.tcl          (make flow; the bench 'flow' of signoff/prithermdiff.toml)
#
# It works in $SIGNOFF_DIR when set, else build/flow, with the ORFS folders under orfs/ there.
# ORFS's 'make lvs' fails as installed with this kit, so it is left out: the flow stops at
# 'make finish', and no LVS of the logic's layout is run here.
# CORNERS = slow fast with SLOW_LIB_FILES and FAST_LIB_FILES, HOLD_SLACK_MARGIN, the clock tree's
# fanout limit, the tracks and fill are set in flow/config.mk; the clock and the derate in
# flow/constraint.sdc.
# Time: one run through signoff (signoff sim signoff/prithermdiff.toml flow --corner tt) on this
# machine, with 2 threads for the router: 122 s of wall time and 147 s of CPU (about 2.5
# CPU-minutes), the detailed route about half of it.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow parse.tcl]

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
}
set flow_home $::env(FLOW_HOME)
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set orfs [file join $work orfs]
file delete -force $orfs
file mkdir $orfs

set platform [file join $flow_home platforms ihp-sg13g2]
set results [file join $orfs results ihp-sg13g2 ptd_digital base]
set reports [file join $orfs reports ihp-sg13g2 ptd_digital base]
set logs [file join $orfs logs ihp-sg13g2 ptd_digital base]

# CPU time of finished children, from /proc (utime and stime of waited-for children)
proc children_cpu_s {} {
    set f [open /proc/self/stat r]
    set stat [read $f]
    close $f
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    # after the command name: field 3 is index 0, so cutime (16) and cstime (17) are 13 and 14
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

set t0 [clock milliseconds]
set cpu0 [children_cpu_s]

# the stock flow, through detailed routing and the final report
set make_log [file join $work orfs.log]
set cmd [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
    PTD_ROOT=$root WORK_HOME=$orfs NUM_CORES=2 finish]
puts "flow: [join $cmd] (log: $make_log)"
if {[catch {exec {*}$cmd > $make_log 2>@1} err]} {
    if {[file readable $make_log]} {
        set f [open $make_log r]
        set lines [split [read $f] "\n"]
        close $f
        puts stderr [join [lrange $lines end-30 end] "\n"]
    }
    fail "the ORFS flow failed: [lindex [split $err "\n"] end]"
}

# timing at each corner and the antenna check, on the final database
set sta_report [file join $work sta.rpt]
file delete -force $sta_report $sta_report.paths
set env(PTD_RESULTS) $results
set env(PTD_SLOW_LIB) [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set env(PTD_FAST_LIB) [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
set env(PTD_STA_REPORT) $sta_report
set sta_log [file join $work sta.log]
if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow sta.tcl] > $sta_log 2>@1} err]} {
    fail "flow/sta.tcl failed (log: $sta_log): [lindex [split $err "\n"] end]"
}

set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set cpu [expr {[children_cpu_s] - $cpu0}]

if {[catch {
    set fig [flow_figures \
        [flow_read_file [file join $logs 5_2_route.log] "route log"] \
        [flow_read_file [file join $reports 5_route_drc.rpt] "drc report"] \
        [flow_read_file $sta_report "sta report"]]
} err]} {
    fail $err
}

set sta [dict get $fig sta]
foreach corner {slow fast} {
    puts "flow: $corner corner: setup slack [dict get $sta $corner,setup] ns,\
        hold slack [dict get $sta $corner,hold] ns"
}
puts "flow: routing DRC [dict get $fig drc], antenna nets [dict get $fig antenna_nets]"
lassign [dict get $sta electrical] n_slew n_cap n_fanout
puts "flow: slew, capacitance and fanout violations (not counted above): $n_slew, $n_cap, $n_fanout"
puts [format "flow: run time %.0f s wall, %.0f s CPU" $wall $cpu]
puts "violations = [dict get $fig violations]"
puts "setup_slack_ns = [dict get $fig setup_slack_ns]"
puts "hold_slack_ns = [dict get $fig hold_slack_ns]"
