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
lassign [bench garbled offop_garbled.log 0] code output
check "bench, garbled log: fails" [expr {$code != 0 && [figure $output op_direct] eq ""}]

finish
