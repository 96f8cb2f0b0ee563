#!/usr/bin/env tclsh
# unit tests of the offop bench's reading of ngspice's log (benches/offop_calc.tcl)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches offop_calc.tcl]

source [file join [file dirname [file normalize [info script]]] checks.tcl]
proc case {name} { global here; return [file join $here cases $name] }

# the fallback (gmin and source stepping failed, transient op finished): op_direct 0, currents read
set ok [expr {![catch {offop_read_file [case offop_fallback.log]} r]}]
check "fallback log: op_direct 0" [expr {$ok && [dict get $r op_direct] == 0}]
check "fallback log: VDDA current read" [expr {$ok && abs([dict get $r ioff_vdda_na] - 17.5891) < 1e-9}]
check "fallback log: VDDD current read" [expr {$ok && abs([dict get $r ioff_vddd_na] - 0.243524) < 1e-9}]

# gmin stepping completed: op_direct 1, and the two currents not swapped
set ok [expr {![catch {offop_read_file [case offop_direct.log]} r]}]
check "direct log: op_direct 1" [expr {$ok && [dict get $r op_direct] == 1}]
check "direct log: VDDA and VDDD currents in their places" \
    [expr {$ok && abs([dict get $r ioff_vdda_na] - 39.9296) < 1e-9 && abs([dict get $r ioff_vddd_na] - 15.1559) < 1e-9}]

# the fallback text anywhere in a line (ngspice's stderr interleaves with the model's debug lines)
set f [open [case offop_fallback.log]]; set log [read $f]; close $f
set mixed [string map {"Note: Transient op started" "OSDI(debug) n.xNote: Transient op started"} $log]
set ok [expr {![catch {offop_read $mixed} r]}]
check "fallback inside a debug line: op_direct 0" [expr {$ok && [dict get $r op_direct] == 0}]

# logs that are no finished operating point fail
foreach {name file} {
    "transient op failed"   offop_tran_failed.log
    "garbled log"           offop_garbled.log
    "NaN current"           offop_nan.log
    "missing figure"        offop_missing_figure.log
    "missing log"           offop_nonexistent.log
} {
    check "$name: fails" [catch {offop_read_file [case $file]}]
}
check "empty log: fails" [catch {offop_read ""}]
set doubled "$log\nioff_vdda_na = 1.0\n"
check "a current printed twice: fails" [catch {offop_read $doubled}]

# a run that the bench's time limit ended: the fallback seen or not
proc seen {name} { global here; set f [open [file join $here cases $name]]; set log [read $f]; close $f; return [offop_fallback_seen $log] }
check "run ended inside the transient fallback: fallback seen" [expr {[seen offop_cut_in_fallback.log] == 1}]
check "run ended inside gmin stepping: no fallback seen" [expr {[seen offop_cut_in_gmin.log] == 0}]
check "direct log: no fallback seen" [expr {[seen offop_direct.log] == 0}]
check "finished fallback log: fallback seen" [expr {[seen offop_fallback.log] == 1}]
check "empty log: no fallback seen" [expr {[offop_fallback_seen ""] == 0}]
check "run ended inside the fallback is no finished op: fails" [catch {offop_read_file [case offop_cut_in_fallback.log]}]

# the retention latches: the op counts only with every q and qb within 10 % of VDDA of a rail
proc undecided {file} { return [offop_undecided [offop_read_file [case $file]]] }
proc named {lines} {
    set nodes {}
    foreach line $lines { if {[regexp {^latch nodes? (\S+)} $line -> n]} { lappend nodes $n } }
    return $nodes
}
set ok [expr {![catch {undecided offop_direct.log} u]}]
check "direct log: every latch holds a state" [expr {$ok && [llength $u] == 0}]
set ok [expr {![catch {offop_read_file [case offop_direct.log]} r]}]
check "direct log: VDDA and the latch levels read in their places" [expr {$ok && [dict get $r vdda_v] == 3.6
    && [dict get [dict get $r latches] q7] == 3.6 && [dict get [dict get $r latches] qb7] == 2.71e-06
    && [dict get [dict get $r latches] v0qb] == 3.6 && [llength [dict get $r latches]] == 36}]
set ok [expr {![catch {undecided offop_latch_rails.log} u]}]
check "all nodes at rails (one 12 mV below VSS, one 10 mV above VDDA): passes" [expr {$ok && [llength $u] == 0}]
set ok [expr {![catch {undecided offop_latch_mid.log} u]}]
check "qb5 at mid-rail: named, and only it" [expr {$ok && [named $u] eq "qb5"}]
# the log of the op at ff, -40 C, VDDA 3.6 V: N0's eight latches at 1.21 V, V0's at its rails
set ok [expr {![catch {undecided offop_metastable.log} u]}]
check "N0's latches metastable: their 16 nodes named, V0's not" [expr {$ok && [llength $u] == 16
    && [named $u] eq [lrange [offop_latch_nodes] 0 15]}]
set ok [expr {![catch {undecided offop_latch_lo9.log} u]}]
check "q2 at 9 % of VDDA above VSS: passes" [expr {$ok && [llength $u] == 0}]
set ok [expr {![catch {undecided offop_latch_lo11.log} u]}]
check "q2 at 11 % of VDDA above VSS: named" [expr {$ok && [named $u] eq "q2"}]
set ok [expr {![catch {undecided offop_latch_hi9.log} u]}]
check "qb2 at 9 % of VDDA below VDDA: passes" [expr {$ok && [llength $u] == 0}]
set ok [expr {![catch {undecided offop_latch_hi11.log} u]}]
check "qb2 at 11 % of VDDA below VDDA: named" [expr {$ok && [named $u] eq "qb2"}]
set ok [expr {![catch {undecided offop_latch_same.log} u]}]
check "q4 and qb4 both at VDDA: the pair named" [expr {$ok && [named $u] eq "q4" && [string match "*q4 and qb4 both at VDDA*" $u]}]
foreach {name file} {
    "a garbled latch level"   offop_latch_garbled.log
    "a latch level missing"   offop_latch_missing.log
    "VDDA missing"            offop_latch_no_vdda.log
} {
    check "$name: fails" [catch {offop_read_file [case $file]}]
}
set f [open [case offop_latch_rails.log]]; set rails [read $f]; close $f
check "VDDA at 0: fails" [catch {offop_read [string map {"vdda_v = 3\n" "vdda_v = 0\n"} $rails]}]
check "a latch level printed twice: fails" [catch {offop_read "$rails\nret_q3_v = 3\n"}]

# the bench itself, with a stand-in for ngspice that prints a case log and may hang
proc bench {name log sleep} {
    global root here env
    set dir [file join $root build test_offop $name]
    file delete -force $dir
    file mkdir [file join $dir bin]
    file copy [file join $here cases offop_stub_ngspice] [file join $dir bin ngspice]
    set f [open [file join $dir header.spice] w]; puts $f "* test header"; close $f
    set f [open [file join $dir cells.spice] w]; puts $f "* test cells"; close $f
    set saved $env(PATH)
    set env(PATH) "[file join $dir bin]:$saved"
    set env(SIGNOFF_HEADER) [file join $dir header.spice]
    set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set env(SIGNOFF_DIR) $dir
    set env(OFFOP_LIMIT_S) 2
    set env(OFFOP_STUB_LOG) [file join $here cases $log]
    set env(OFFOP_STUB_SLEEP) $sleep
    set code [catch {exec sh -c "cd '$root' && tclsh benches/offop.tcl" 2>@1} output]
    set env(PATH) $saved
    return [list $code $output]
}
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}
lassign [bench direct offop_direct.log 0] code output
check "bench, direct op: op_direct 1 and both currents" \
    [expr {$code == 0 && [figure $output op_direct] eq "1" && [figure $output ioff_vdda_na] eq "39.9296" && [figure $output ioff_vddd_na] eq "15.1559"}]
lassign [bench fallback offop_fallback.log 0] code output
check "bench, finished fallback: op_direct 0" [expr {$code == 0 && [figure $output op_direct] eq "0"}]
lassign [bench limit_fallback offop_cut_in_fallback.log 5] code output
check "bench, limit inside the fallback: op_direct 0, no currents" \
    [expr {$code == 0 && [figure $output op_direct] eq "0" && [figure $output ioff_vdda_na] eq ""}]
lassign [bench limit_gmin offop_cut_in_gmin.log 5] code output
check "bench, limit before the fallback: fails" [expr {$code != 0 && [figure $output op_direct] eq ""}]
lassign [bench latch_mid offop_latch_mid.log 0] code output
check "bench, a latch node at mid-rail: fails, names it, prints no figure" \
    [expr {$code != 0 && [string match "*latch node qb5 at 1.5 V*" $output] && [figure $output op_direct] eq ""
           && [figure $output ioff_vdda_na] eq "" && [figure $output ioff_vddd_na] eq ""}]
lassign [bench metastable offop_metastable.log 0] code output
check "bench, N0's latches metastable: fails, prints no current" \
    [expr {$code != 0 && [string match "*latch node qb0 at 1.21091 V*" $output] && [figure $output ioff_vdda_na] eq ""}]
lassign [bench latch_rails offop_latch_rails.log 0] code output
check "bench, latches at rails: op_direct 1 and both currents" \
    [expr {$code == 0 && [figure $output op_direct] eq "1" && [figure $output ioff_vdda_na] eq "0.000917" && [figure $output ioff_vddd_na] eq "0.00271"}]
lassign [bench garbled offop_garbled.log 0] code output
check "bench, garbled log: fails" [expr {$code != 0 && [figure $output op_direct] eq ""}]

finish
