#!/usr/bin/env tclsh
# model: the Verilog-A core (model/ptd_core.va) with the search's RTL in d_cosim against the
# transistors' DC search, N1 - N0 at seven dT points about a +3 C offset.
# The model's parameters come from a block simulation of bias, extracted core, window and
# comparators at the same corner; nothing is carried over from another run.
# CPU time (shared machine, one thread a run): see doc/model.md.
source [file join [file dirname [info script]] model_decks.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_VDDD} {
    if {![info exists env($name)]} { puts stderr "model: $name is not set"; exit 1 }
}
set offset 3
set dts {-10 -6 -3 0 3 6 10}
set vddd $env(SIGNOFF_VDDD)
foreach file {build/model/ptd_core.osdi build/model/ptd_search_cosim build/extracted/ptd_core_temps_fingers.inc} {
    if {![file exists $file]} { puts stderr "model: $file is missing (make model extract)"; exit 1 }
}

set dir $env(SIGNOFF_DIR)
file mkdir [file join $dir search]
write [file join $dir search .spiceinit] [spiceinit [kit_osdi]]
write [file join $dir search search.sp] [search_deck $dts $offset]

# the transistors' search beside the block simulation and the model's runs
set start [clock milliseconds]
set search [run_bg [file join $dir search] search]
set status [catch {
    set p [block_params [file join $dir blocks]]
    set t_blocks [clock milliseconds]
    set card [model::card ptd_core_card $p $vddd]
    points_folder [file join $dir points]
    set mtext ""
    foreach dt $dts {
        append mtext [model_point [file join $dir points] [format "point_%s" [string map {- m} $dt]] $dt $card $offset] \n
    }
    set t_points [clock milliseconds]
} message]
if {[catch {finish [file join $dir search] search $search} tlog]} {
    puts stderr "model: $tlog"
    exit 1
}
if {$status} { puts stderr "model: $message"; exit 1 }
set t_search [clock milliseconds]
puts [format "wall time: block simulation %.0f s, model searches %.0f s, transistor search %.0f s (beside them)" \
    [expr {($t_blocks - $start) / 1e3}] [expr {($t_points - $t_blocks) / 1e3}] [expr {($t_search - $start) / 1e3}]]
# parameters as extra lines (not figures), then the seven pairs and the figure
foreach key {itail tw toff fit_k km ios rout cout tau ib tcr d_hi d_lo vos_hi vos_lo vw} {
    puts [format "parameter %s: %.6g" $key [dict get $p $key]]
}
puts [format "parameter S (V/C): %.4g" [expr {[dict get $p km] * [dict get $p itail] / [dict get $p tw] * [dict get $p rout]}]]
puts [format "parameter I_LSB pos, neg (nA): %.4g, %.4g" [expr {[dict get $p wp0] * 1e9}] [expr {[dict get $p wn0] * 1e9}]]
if {[catch {model::compare "$tlog\n$mtext"} report]} {
    puts stderr "model: $report"
    exit 1
}
puts $report
