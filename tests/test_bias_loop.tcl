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
set f [open [file join $here cases bias_loop_fingers.spice]]; set fingers [read $f]; close $f

# the schematic's names: M2 one device XM2
foreach gain {0.5 0.25 0.9} {
    lassign [bench gain$gain [string map [list GAIN $gain] $standin]] code output
    set t [figure $output loop_gain]
    check "loop gain $gain read back" [expr {$code == 0 && [string is double -strict $t] && abs($t - $gain) < 1e-6}]
    check "loop gain $gain: one device opened" [expr {[figure $output devices_opened] eq "1"}]
}
# Magic's names: M2 as four fingers X..., two of them with drain and source swapped
foreach gain {0.5 0.25 0.9} {
    lassign [bench fingers$gain [string map [list GAIN $gain] $fingers]] code output
    set t [figure $output loop_gain]
    check "four fingers, loop gain $gain read back" [expr {$code == 0 && [string is double -strict $t] && abs($t - $gain) < 1e-6}]
    check "four fingers, loop gain $gain: four devices opened" [expr {[figure $output devices_opened] eq "4"}]
}
lassign [bench renamed [string map {GAIN 0.5 "XM2 " "X17 "} $standin]] code output
check "M2 under another name: still opened" [expr {$code == 0 && [figure $output devices_opened] eq "1"}]

lassign [bench unity [string map {GAIN 1.0} $standin]] code output
check "loop gain 1, no closed operating point: the bench fails" [expr {$code != 0}]
lassign [bench gate [string map {GAIN 0.5 "XM2 vbc n1" "XM2 vbc vbn"} $standin]] code output
check "M2's gate not on n1, no device to open: the bench fails, naming it" \
    [expr {$code != 0 && [figure $output loop_gain] eq "" && [string match "*no device with gate n1 on vbc*" $output]}]
set nom2 [regsub -all -line {^X[0137] .*$} [string map {GAIN 0.5} $fingers] ""]
set nom2 [regsub -all -line {^\+ vbc .*$} $nom2 ""]
lassign [bench nofingers $nom2] code output
check "no finger of M2 left: the bench fails" \
    [expr {$code != 0 && [string match "*no device with gate n1 on vbc*" $output]}]
lassign [bench stray [string map {GAIN 0.5 "X7 vbc n1 rs" "X7 vbn n1 rs"} $fingers]] code output
check "a finger with gate n1 off vbc and not the diode: the bench fails, naming it" \
    [expr {$code != 0 && [figure $output loop_gain] eq "" && [string match "*X7 has its gate on n1*" $output]}]
lassign [bench garbled [string range [string map {GAIN 0.5} $standin] 0 120]] code output
check "cut netlist: the bench fails" [expr {$code != 0}]
lassign [bench cutfingers [string range [string map {GAIN 0.5} $fingers] 0 700]] code output
check "cut fingered netlist: the bench fails" [expr {$code != 0 && [figure $output loop_gain] eq ""}]
lassign [bench empty ""] code output
check "empty netlist: the bench fails" [expr {$code != 0}]

# the open copy of the schematic's own netlist (make netlists), and of a stand-in for its
# extraction made from it: every device renamed X0, X1, ... in another order, M2 as 16 fingers
# of 5u and M1 as 2 of 5u, every second finger with drain and source swapped
source [file join $root benches bias_loop_open.tcl]
# the lines of the first subcircuit, less its .subckt and .ends lines and M2's
proc body {text} {
    set out {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match -nocase .subckt* $line]} { set inside 1; continue }
        if {[string match -nocase .ends* $line]} break
        if {$inside && ![string match XM2* $line]} { lappend out $line }
    }
    return $out
}
set schematic [file join $root build xschem ptd_bias.spice]
if {[catch {open $schematic} f]} {
    check "the schematic's netlist $schematic can be read (make netlists)" 0
} else {
    set sch [read $f]; close $f
    set ok [expr {![catch {open_copy $sch} result]}]
    check "schematic: open copy made" $ok
    if {$ok} {
        lassign $result copy opened closed
        check "schematic: XM2 opened, XM1 kept closed" [expr {$opened == 1 && $closed == 1}]
        check "schematic: XM2's gate on gopen" [regexp -line {^XM2 vbc gopen rs VSS sg13_hv_nmos } $copy]
        check "schematic: XM1 unchanged" [regexp -line {^XM1 n1 n1 VSS VSS sg13_hv_nmos } $copy]
        check "schematic: every other line unchanged" [expr {[body $copy] eq [body $sch]}]
    }
    set lines {}
    foreach line [split $sch \n] {
        if {[regexp {^XM(1|2) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> m d g s b model rest]} {
            set n [expr {$m == 2 ? 16 : 2}]
            regsub {w=\S+} $rest w=5u rest
            regsub {ng=\S+} $rest ng=1 rest
            for {set i 0} {$i < $n} {incr i} {
                if {$i % 2} { lappend lines "X $s $g $d $b $model $rest" } else { lappend lines "X $d $g $s $b $model $rest" }
            }
        } elseif {[regexp {^X\S+ (.*)$} $line -> body]} {
            lappend lines "X $body"
        } else {
            lappend lines $line
        }
    }
    # rename in a fixed scrambled order: device k of N becomes X((k*7) mod N)
    set devices [lsearch -all -regexp $lines {^X }]
    set count [llength $devices]
    set k 0
    foreach i $devices {
        lset lines $i [regsub {^X } [lindex $lines $i] "X[expr {($k * 7) % $count}] "]
        incr k
    }
    set ext [join $lines \n]
    set ok [expr {![catch {open_copy $ext} result]}]
    check "stand-in extraction: open copy made" $ok
    if {$ok} {
        lassign $result copy opened closed
        check "stand-in extraction: 16 fingers of M2 opened, 2 of M1 kept closed" [expr {$opened == 16 && $closed == 2}]
        check "stand-in extraction: no device left with gate n1 on vbc" \
            [expr {![regexp -line {^X\d+ (vbc n1|rs n1 vbc) } $copy] && [llength [regexp -all -line -inline {^X\d+ \S+ gopen } $copy]] == 16}]
    }
    set bad [regsub -line {^(X\d+) vbc n1 rs VSS} $ext {\1 vbn n1 rs VSS}]
    check "stand-in extraction with one finger of M2 on vbn: refused" [catch {open_copy $bad}]
}

finish
