# Writes the flow's recorded test cases from one run of flow/flow.tcl (build/flow by default):
#   flow_route_0.log     the detailed router's log of that run (5_2_route.log)
#   flow_route_41.log    the router's log, and flow_drc_41.rpt its DRC report, of the same
#   flow_drc_41.rpt      globally routed design stopped after one optimisation pass
#                        (detailed_route -droute_end_iter 1), which leaves violations; the count
#                        in the names is that of the run that made the committed files
#   flow_sta_run.rpt     the report of flow/sta.tcl on that run
# and from those flow_route_unfinished.log (cut before the router's closing line),
# flow_route_garbled.log ('none' for the last count) and flow_drc_garbled.rpt (one box mangled).
# The flow_sta_* cases but flow_sta_run.rpt are written by hand (tests/test_flow_parse.tcl).
#   tclsh tests/cases/make_flow_cases.tcl [RUN_FOLDER]
set here [file dirname [file normalize [info script]]]
set run [expr {$argc > 0 ? [lindex $argv 0] : [file join $here .. .. build flow]}]
set root [file normalize [file join $here .. ..]]
set base [file join $run orfs]
# copies a file with the project's root left out of the paths in it
proc copy_rel {from to} {
    global root
    set f [open $from r]
    set text [read $f]
    close $f
    set f [open $to w]
    puts -nonewline $f [string map [list "$root/" ""] $text]
    close $f
}
set logs [file join $base logs ihp-sg13g2 ptd_digital base]
set results [file join $base results ihp-sg13g2 ptd_digital base]

copy_rel [file join $logs 5_2_route.log] [file join $here flow_route_0.log]
copy_rel [file join $run sta.rpt] [file join $here flow_sta_run.rpt]

set tmp [file join $run cut]
file mkdir $tmp
set f [open [file join $tmp cut.tcl] w]
puts $f "read_db [file join $results 5_1_grt.odb]"
puts $f "set_routing_layers -signal Metal2-Metal5"
puts $f "detailed_route -output_drc [file join $tmp drc.rpt] -droute_end_iter 1 -verbose 1"
close $f
exec openroad -threads 1 -no_init -exit [file join $tmp cut.tcl] > [file join $tmp cut.log] 2>@1
set n 0
set f [open [file join $tmp drc.rpt] r]
foreach line [split [read $f] "\n"] { if {[string match "violation type:*" $line]} { incr n } }
close $f
copy_rel [file join $tmp cut.log] [file join $here flow_route_$n.log]
copy_rel [file join $tmp drc.rpt] [file join $here flow_drc_$n.rpt]
# the hand-made variants of the recorded logs
set f [open [file join $here flow_route_0.log] r]
set lines [split [read $f] "\n"]
close $f
set cut [lsearch -glob $lines {*DRT-0198*}]
set f [open [file join $here flow_route_unfinished.log] w]
puts -nonewline $f [join [lrange $lines 0 [expr {$cut - 1}]] "\n"]
close $f
set f [open [file join $here flow_route_garbled.log] w]
puts -nonewline $f [string map {"Number of violations = 0." "Number of violations = none."} [join $lines "\n"]]
close $f
set f [open [file join $here flow_drc_$n.rpt] r]
set lines [split [read $f] "\n"]
close $f
set box [lsearch -glob $lines "*bbox = (*"]
lset lines $box [string map {"bbox = (" "bbox = \["} [lindex $lines $box]]
set f [open [file join $here flow_drc_garbled.rpt] w]
puts -nonewline $f [join $lines "\n"]
close $f
puts "wrote flow_route_0.log, flow_sta_run.rpt, flow_route_$n.log and flow_drc_$n.rpt, and the\
  garbled and unfinished variants"
