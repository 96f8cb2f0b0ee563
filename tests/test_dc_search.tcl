#!/usr/bin/env tclsh
# unit tests of the DC benches' search lines (benches/search.inc, null_dta.inc) on stand-in circuits
set here [file dirname [file normalize [info script]]]
set benches [file normalize [file join $here .. benches]]
set work [file join [file normalize [file join $here .. build]] test_dc_search]
file mkdir $work

source [file join [file dirname [file normalize [info script]]] checks.tcl]

# run a case deck with its .param line replaced; returns name -> value of the echoed lines
proc run {deck params {drop ""}} {
    global here benches work
    set f [open [file join $here cases $deck]]; set text [read $f]; close $f
    regsub -line {^\.param .*$} $text ".param $params" text
    set text [string map [list ../../benches/ $benches/] $text]
    if {$drop ne ""} { regsub -all -line "^$drop.*\$" $text "" text }
    set path [file join $work $deck]
    set f [open $path w]; puts -nonewline $f $text; close $f
    # an ngspice error voids the run, as in sign-off
    if {[catch {exec ngspice -b $path 2>@1} log] || [regexp -line {^Error} $log]} { set log "" }
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set values $name $value
    }
    return $values
}
proc value {values name} {
    if {[dict exists $values $name]} { return [dict get $values $name] }
    return ""
}

# null of out by the temperature offset: known answers, a clipped start, twice the slope
foreach {slope t0} {0.29 0.5  0.29 -7.3  0.58 12  0.29 29.5} {
    set r [run dcsearch_null.sp "slope = $slope t0 = $t0"]
    set t [value $r tnull]
    check "null: slope $slope, null at $t0 C" \
        [expr {[value $r nullok] eq "1" && [string is double -strict $t] && abs($t - $t0) < 1e-3}]
}

# no null within the span, a swapped sign and a missing start value are no figure
set r [run dcsearch_null.sp "slope = 0.29 t0 = 40"]
check "null: outside +-30 C is not found" [expr {[value $r nullok] eq "0"}]
set r [run dcsearch_null.sp "slope = -0.29 t0 = 2"]
check "null: out falling with the offset is not found" [expr {[value $r nullok] eq "0"}]
set r [run dcsearch_null.sp "slope = 0.29 t0 = 0.5" {set fstart}]
check "null: no start value is not found" [expr {[value $r nullok] ne "1"}]

# the search: the largest code whose output is at or above vlo, computed here apart from the deck
proc expected {lsb nnull d} {
    set best 0
    for {set c 0} {$c < 256} {incr c} {
        set n [expr {$c - 128}]
        set drive [expr {$n > 0 ? $n : -min(-$n, 127)}]
        set out [expr {min(max(1.65 + $lsb * ($nnull - $drive), 0.2), 3.06)}]
        if {$out >= 1.65 - $d} { set best $c; set resid [expr {abs($out - 1.65) * 1000}] }
    }
    if {$best == 0} {
        set resid [expr {abs(min(max(1.65 + $lsb * ($nnull + 127), 0.2), 3.06) - 1.65) * 1000}]
    }
    return [list $best $resid]
}
foreach {lsb nnull d} {0.09 37.4 0.07  0.09 -90.2 0.07  0.117 5.5 0.095  0.09 130 0.07  0.09 -200 0.07} {
    lassign [expected $lsb $nnull $d] c resid
    set r [run dcsearch_sar.sp "lsb = $lsb nnull = $nnull d = $d vddd = 1.2"]
    set got [value $r resid]
    check "search: lsb $lsb V, null at N = $nnull gives c = $c" \
        [expr {[value $r code] eq $c && [string is double -strict $got] && abs($got - $resid) < 0.01}]
}
set r [run dcsearch_sar.sp "lsb = 0.09 nnull = 37.4 d = 0.07 vddd = 1.2" {blo }]
check "search: no lo_n comparator gives no code" [expr {[value $r code] eq ""}]

finish
