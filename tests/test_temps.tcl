#!/usr/bin/env tclsh
# unit tests of the extraction step that writes the transducers' temperature offsets (layout/temps.tcl)
set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout temps.tcl]
set pair [file join $here cases temps_pair.spice]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] temps_test_[pid]]
file mkdir $tmp

source [file join [file dirname [file normalize [info script]]] checks.tcl]
# runs temps.tcl on a case; returns {exit-code messages output-lines}
proc run {case} {
    global script pair here tmp
    set out [file join $tmp $case.out]
    file delete -force $out [file rootname $out]_fingers.inc
    set rc [catch {exec tclsh $script $pair [file join $here cases temps_$case.spice] $out 2>@1} msg]
    set lines {}
    if {[file exists $out]} {
        set f [open $out]; set lines [split [read $f] \n]; close $f
    }
    return [list $rc $msg $lines]
}
proc grepl {lines pat} {
    set n 0
    foreach l $lines {if {[regexp -- $pat $l]} {incr n}}
    return $n
}

# known fingers: X0, X2 ... X38 are Mhot's, X1, X3 ... X39 Mref's; one is on a continuation line
lassign [run ok] rc msg lines
check "ok: exit 0" [expr {$rc == 0}]
check "ok: 20 fingers of Mhot get dta_hot" [expr {[grepl $lines {trise=\{dta_hot\}}] == 20}]
check "ok: 20 fingers of Mref get dta_ref" [expr {[grepl $lines {trise=\{dta_ref\}}] == 20}]
check "ok: every dta_hot finger is on dhot" [expr {[grepl $lines { dhot .*trise=\{dta_hot\}$}] == 20}]
check "ok: every dta_ref finger is on dref" [expr {[grepl $lines { dref .*trise=\{dta_ref\}$}] == 20}]
set hot {}
set ref {}
foreach l $lines {
    if {[regexp {^X(\d+) .*dta_hot} $l -> i]} {lappend hot $i}
    if {[regexp {^X(\d+) .*dta_ref} $l -> i]} {lappend ref $i}
}
set evens {}
set odds {}
for {set i 0} {$i < 40} {incr i 2} {lappend evens $i; lappend odds [expr {$i + 1}]}
check "ok: the Mhot fingers are X0, X2 ... X38" [expr {[lsort -integer $hot] eq $evens}]
check "ok: the Mref fingers are X1, X3 ... X39" [expr {[lsort -integer $ref] eq $odds}]
check "ok: nothing else carries trise" [expr {[grepl $lines {trise=}] == 40}]
check "ok: the continuation line is joined and marked" [expr {[grepl $lines {^X14 xpair_tail vg dhot .* as=1.9p .*trise=\{dta_hot\}$}] == 1}]
set f [open [file join $tmp ok_fingers.inc]]; set finc [read $f]; close $f
check "ok: the fingers' list names X0, X2 ... X38 for Mhot" \
    [expr {[regexp -line {^set mhot_fingers = \( (.*) \)$} $finc -> names] && [lsort -dictionary $names] eq [lsort -dictionary [lmap i $evens {string cat x $i}]]}]
check "ok: the fingers' list names X1, X3 ... X39 for Mref" \
    [expr {[regexp -line {^set mref_fingers = \( (.*) \)$} $finc -> names] && [lsort -dictionary $names] eq [lsort -dictionary [lmap i $odds {string cat x $i}]]}]
check "ok: other lines kept" [expr {[grepl $lines {^X42 VDDA aon dref }] == 1 && [grepl $lines {^C1 dref VSS 12.4f$}] == 1}]

# one finger of Mhot missing: fails with a plain message, writes nothing
lassign [run missing] rc msg lines
check "missing: exit 1" [expr {$rc == 1}]
check "missing: says a finger is missing" [string match "*Mhot*190u, not 200u*missing*" $msg]
check "missing: writes nothing" [expr {[llength $lines] == 0 && ![file exists [file join $tmp missing_fingers.inc]]}]

# a garbled netlist fails and writes nothing
lassign [run garbled] rc msg lines
check "garbled: exit 1" [expr {$rc == 1}]
check "garbled: says what it can't read" [string match "temps: a finger has no w*" $msg]
check "garbled: writes nothing" [expr {[llength $lines] == 0}]

# a missing input fails
set rc [catch {exec tclsh $script $pair [file join $here cases temps_none.spice] [file join $tmp none.out] 2>@1} msg]
check "no netlist: exit 1" [expr {$rc == 1 && [string match "*can't read*" $msg]}]

file delete -force $tmp
finish
