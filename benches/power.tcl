#!/usr/bin/env tclsh
# power: active current at tt and power-down current at ff_hot, with N0 read back.
# Run 1 (benches/power_run1.sp) is the whole circuit with the logic as RTL in d_cosim, which draws
# no current of its own; at tt, run 2 (benches/power_logic.tcl) gives the logic cells' current
# over one search, scaled from a short cells-only run. Both start at once, so this bench takes
# one more core than signoff counts.
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)]} { puts stderr "power: $name is not set"; exit 1 }
}
set root [pwd]
source [file join $root benches power_calc.tcl]
set dir [file join $env(SIGNOFF_DIR) run1]
file mkdir $dir

set f [open [file join $root benches power_run1.sp]]; set deck [read $f]; close $f
set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root @STDCELL@ $stdcell] $deck]
set f [open [file join $dir power_run1.sp] w]; puts -nonewline $f $deck; close $f
set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
foreach lib {mosvar psp103 psp103_nqs r3_cmc} {
    append init "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$lib.osdi\n"
}
append init "setcs sourcepath = ( \$sourcepath '$root' '[file join $root benches]' )\n"
set f [open [file join $dir .spiceinit] w]; puts -nonewline $f $init; close $f

set run1 [open "|sh -c {cd '$dir' && exec ngspice -b power_run1.sp > run1.log 2>&1}" r]
set logic [expr {$env(SIGNOFF_CORNER) eq "tt"}]
if {$logic} {
    set run2 [open "|tclsh [file join $root benches power_logic.tcl] 2>@1" r]
}

# a failed run or a missing line is a failed bench
set failed 0
if {[catch {close $run1} message]} { puts stderr "power: run 1 failed: $message"; set failed 1 }
set f [open [file join $dir run1.log]]; set log [read $f]; close $f
if {[regexp -line {^(Error|ERROR).*|.*(singular matrix|Timestep too small|no convergence|simulation\(s\) aborted).*} $log bad]} {
    puts stderr "power: run 1: $bad"
    set failed 1
}
set values [dict create]
foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] { dict set values $name $value }
if {$logic} {
    set out2 [read $run2]
    if {[catch {close $run2} message]} { puts stderr "power: run 2 failed: $message\n$out2"; set failed 1 }
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out2] { dict set values $name $value }
}
if {$failed} { exit 1 }
if {[catch {power_report $values} text]} { puts stderr "power: $text"; exit 1 }
puts $text
