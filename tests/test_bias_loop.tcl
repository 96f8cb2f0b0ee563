#!/usr/bin/env tclsh
# unit tests of the bias_loop bench's measurement (benches/bias_loop.tcl) on a stand-in with a known loop gain
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build test_bias_loop]
file delete -force $work
file mkdir $work

source [file join [file dirname [file normalize [info script]]] checks.tcl]

# run the bench on a netlist text; returns {exit code, output}
proc bench {name netlist} {
    global root work env
    set dir [file join $work $name]
    file mkdir $dir
    set f [open [file join $dir header.spice] w]; puts $f "* test header\n.param vdd=3.3"; close $f
    set f [open [file join $dir cells.spice] w]; puts -nonewline $f $netlist; close $f
    set env(SIGNOFF_HEADER) [file join $dir header.spice]
    set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set env(SIGNOFF_DIR) $dir
    set code [catch {exec tclsh [file join $root benches bias_loop.tcl] 2>@1} output]
    return [list $code $output]
}
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

set f [open [file join $here cases bias_loop_standin.spice]]; set standin [read $f]; close $f

foreach gain {0.5 0.25 0.9} {
    lassign [bench gain$gain [string map [list GAIN $gain] $standin]] code output
    set t [figure $output loop_gain]
    check "loop gain $gain read back" [expr {$code == 0 && [string is double -strict $t] && abs($t - $gain) < 1e-6}]
}

lassign [bench unity [string map {GAIN 1.0} $standin]] code output
check "loop gain 1, no closed operating point: the bench fails" [expr {$code != 0}]
lassign [bench nom2 [string map {GAIN 0.5 "XM2 " "XM3 "} $standin]] code output
check "no M2: the bench fails" [expr {$code != 0 && [figure $output loop_gain] eq ""}]
lassign [bench gate [string map {GAIN 0.5 "XM2 vbc n1" "XM2 vbc vbn"} $standin]] code output
check "M2's gate not on n1: the bench fails" [expr {$code != 0}]
lassign [bench garbled [string range [string map {GAIN 0.5} $standin] 0 120]] code output
check "cut netlist: the bench fails" [expr {$code != 0}]
lassign [bench empty ""] code output
check "empty netlist: the bench fails" [expr {$code != 0}]

finish
