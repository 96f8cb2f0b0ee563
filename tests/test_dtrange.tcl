#!/usr/bin/env tclsh
# unit tests of dtrange's measurement code (benches/dtrange_calc.tcl)
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches dtrange_calc.tcl]

source [file join [file dirname [file normalize [info script]]] checks.tcl]
proc near {a b {tolerance 1e-6}} { expr {abs($a - $b) <= $tolerance} }
proc case {name} {
    global here
    set f [open [file join $here cases dtrange_$name.txt]]; set text [read $f]; close $f
    return $text
}
proc values {report name} {
    regexp -all -inline -line "^$name = (\\S+)\$" $report
}

# known answer: 17 codes per 5 C at +3 C, 16 at -3 C; out moves 85/85 mV and 90/80 mV
set report [dtrange::report [case linear]]
set range [lindex [values $report range_c] 1]
check "linear: range 15 C" [near $range 15]
set steps {}
foreach {line value} [values $report step_c] { lappend steps $value }
check "linear: 12 segments" [expr {[llength $steps] == 12}]
check "linear: +3 C segments at 5/17 C" [expr {[llength [lsearch -all -exact $steps 0.2941]] == 6}]
check "linear: -3 C segments at 5/16 C" [expr {[llength [lsearch -all -exact $steps 0.3125]] == 6}]
set lsbs {}
foreach {line value} [values $report lsb_mv] { lappend lsbs $value }
check "linear: lsb 85 85 90 80 mV" [expr {$lsbs eq {85 85 90 80}}]
check "linear: N1 - N0 = +17 at +5 C, +3 C offset" [string match "*offset +3 C, dT +5 C: N1 - N0 = 17*" $report]
check "linear: N1 - N0 = -48 at -15 C, -3 C offset" [string match "*offset -3 C, dT -15 C: N1 - N0 = -48*" $report]

# the worst offset sets the range, whichever it is
lassign [dtrange::parse [case clipped]] codes outs
check "clipped (+3 C clips at +15, -3 C folds at -10): range 5 C" [near [dtrange::range $codes] 5]
lassign [dtrange::parse [case clipped_swapped]] codes outs
check "swapped (-3 C clips at +15, +3 C folds at -10): range 5 C" [near [dtrange::range $codes] 5]
set negative {}
foreach segment [dtrange::steps $codes] {
    if {[lindex $segment 3] < 0} { lappend negative $segment }
}
check "swapped: only +3 C, -10..-5 C reads negative, at -5/9 C" \
    [expr {[llength $negative] == 1 && [lindex $negative 0 0] == 3 && [near [lindex $negative 0 3] [expr {-5.0/9}]]}]

# missing or garbled input fails
foreach bad {garbled no_null no_lsb} {
    check "$bad input is an error" [catch {dtrange::report [case $bad]}]
}
check "empty input is an error" [catch {dtrange::report ""}]

finish
