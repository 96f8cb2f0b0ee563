#!/usr/bin/env tclsh
# unit tests of the model bench's measurement code (benches/model_calc.tcl)
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model_calc.tcl]
source [file join $here checks.tcl]
proc near {a b {tolerance 1e-6}} { expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)} }
proc case {name} {
    global here
    set f [open [file join $here cases model_$name.txt]]; set text [read $f]; close $f
    return $text
}

# block lines of a core with known parameters: tail 2 uA, tanh scale 10 K, offset 1 K,
# mirror gain 6, 1 nA of its own, 1.6 MOhm, 3 us, pos bits 20 nA a unit, neg 21 nA,
# window 90/80 mV, comparators 2 mV and -1 mV off, bias 1 uA at 27 C with tcr -2000 ppm/K
proc blocks {{skip ""} {flip 0}} {
    set itail 2e-6; set tw 10.0; set toff 1.0; set km 6.0; set ios 1e-9; set r 1.6e6
    set lines {}
    foreach t {-9 -5 -1 3 7 11 15} {
        set x [expr {tanh(($t - $toff) / $tw)}]
        set ihot [expr {$itail / 2 * (1 + $x)}]
        set iref [expr {$itail / 2 * (1 - $x)}]
        if {$flip} { lassign [list $iref $ihot] ihot iref }
        lappend lines "tsweep $t [expr {$km * ($ihot - $iref) + $ios}] $ihot $iref"
    }
    set i0 1e-7
    lappend lines "rout -0.05 [expr {$i0 + 0.05 / $r}] 0.05 [expr {$i0 - 0.05 / $r}]"
    lappend lines "tau 3e-6"
    lappend lines "dacp 0 $i0" "dacn 0 $i0"
    for {set k 0} {$k < 7} {incr k} {
        set code [expr {1 << $k}]
        lappend lines "dacp $code [expr {$i0 - $code * 20e-9}]" "dacn $code [expr {$i0 + $code * 21e-9}]"
    }
    lappend lines "window 0.09 0.08"
    lappend lines "comp hi 0.092 0.0919 0.0921" "comp lo -0.081 -0.0811 -0.0809"
    set k0 300.15; set k1 310.15
    lappend lines "bias 27 2e-6 37 [expr {2e-6 * ($k1 / $k0) / (1 - 2e-3 * 10)}]"
    if {$skip ne ""} { set lines [lsearch -all -inline -not -glob $lines "$skip *"] }
    return [join $lines \n]
}

# known answer
set p [model::params [blocks]]
check "params: tail 2 uA" [near [dict get $p itail] 2e-6]
check "params: tanh scale 10 K" [near [dict get $p tw] 10.0]
check "params: pair offset +1 K" [near [dict get $p toff] 1.0]
check "params: mirror gain 6" [near [dict get $p km] 6.0]
check "params: mirror offset 1 nA" [near [dict get $p ios] 1e-9 1e-4]
check "params: rout 1.6 MOhm" [near [dict get $p rout] 1.6e6]
check "params: cout 3 us / 1.6 MOhm" [near [dict get $p cout] [expr {3e-6 / 1.6e6}]]
check "params: pos bit 0 20 nA, bit 6 1280 nA" [expr {[near [dict get $p wp0] 20e-9] && [near [dict get $p wp6] 1280e-9]}]
check "params: neg bit 0 21 nA, bit 6 1344 nA" [expr {[near [dict get $p wn0] 21e-9] && [near [dict get $p wn6] 1344e-9]}]
check "params: window 90 mV above, 80 mV below" [expr {[near [dict get $p d_hi] 0.09] && [near [dict get $p d_lo] 0.08]}]
check "params: comparator offsets +2 mV (hi), -1 mV (lo)" \
    [expr {[near [dict get $p vos_hi] 0.002 1e-6] && [near [dict get $p vos_lo] -0.001 1e-6]}]
check "params: comparator width 0.2 mV / 2.197" [near [dict get $p vw] [expr {0.2e-3 / 2.197}] 1e-4]
check "params: rhigh tcr -2000 ppm/K" [near [dict get $p tcr] -2e-3 1e-6]
check "params: I_B half the tail" [near [dict get $p ib] 1e-6]
check "card: every parameter written" [regexp {tw=10\M.*km=6\M.*tcr=-0.002\M} [model::card x $p 1.2]]

# a pair wired the wrong way round (difference falling with Mhot's temperature) is refused
check "params: falling pair difference is an error" [catch {model::params [blocks "" 1]}]
foreach key {tsweep rout tau dacp window comp bias} {
    check "params: no $key line is an error" [catch {model::params [blocks $key]}]
}
check "params: garbled line is an error" [catch {model::params "[blocks]\nrout -0.05 1e-7 0.05 x"}]
check "params: empty input is an error" [catch {model::params ""}]

# agreement: known answer, the worst in either order, N0 shifts cancel
proc err {report} {
    if {![regexp -line {^err_lsb = (\S+)$} $report -> value]} { return "" }
    return $value
}
set report [model::compare [case agree]]
check "compare: err 1 LSB (dT -10 and +3 C off by one)" [expr {[err $report] == 1}]
check "compare: dT -10 C reads -35 against -36" [string match "*dT -10 C: N1 - N0 model -35, transistors -36*" $report]
check "compare: dT +10 C reads +34 on both" [string match "*dT +10 C: N1 - N0 model 34, transistors 34*" $report]
check "compare: worst first (2 at -10 C, 1 at +10 C)" [expr {[err [model::compare [case worst_first]]] == 2}]
check "compare: worst last (1 at -10 C, 2 at +10 C)" [expr {[err [model::compare [case worst_last]]] == 2}]
check "compare: every N one above, N1 - N0 equal: err 0" [expr {[err [model::compare [case shifted]]] == 0}]

# missing or garbled input fails
foreach bad {garbled no_n0 not_done missing_point} {
    check "compare: $bad input is an error" [catch {model::compare [case $bad]}]
}
check "compare: empty input is an error" [catch {model::compare ""}]

finish
