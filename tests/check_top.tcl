#!/usr/bin/env tclsh
# The top level as written (spice/prithermdiff.spice over every leaf, the extracted core and the
# synthesised logic) must load in ngspice: every subcircuit found, every port count right.
# No bench simulates it whole with the logic as cells (about 48 s of CPU per us), so this is
# the check that it is wired.
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} { puts stderr "check_top: PDK_ROOT is not set"; exit 1 }
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set work [file join $root build check_top]
file mkdir $work
set deck "* prithermdiff, loaded whole
.lib $kit/models/cornerMOSlv.lib mos_tt
.lib $kit/models/cornerMOShv.lib mos_tt
.lib $kit/models/cornerRES.lib res_typ
.lib $kit/models/cornerCAP.lib cap_typ
.lib $kit/models/cornerHBT.lib hbt_typ
.include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
"
foreach cell {ptd_bias ptd_window ptd_comp ptd_lsup ptd_lsdn ptd_heater ptd_lgate ptd_clamp ptd_ret} {
    append deck ".include [file join $root build xschem $cell.spice]\n"
}
foreach f {build/extracted/ptd_core_temps.spice build/syn/ptd_seq.spice build/syn/ptd_search.spice
           spice/ptd_sense.spice spice/ptd_analog.spice spice/prithermdiff.spice} {
    if {![file exists [file join $root $f]]} { puts stderr "check_top: $f is missing"; exit 1 }
    append deck ".include [file join $root $f]\n"
}
append deck ".param dta_hot = 0 dta_ref = 0
xip vdda vddd 0 vref clk rst_n en sel heat n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0
+ n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0 v0 v1 busy prithermdiff
.control
echo \"check_top: loaded\"
.endc
.end
"
set f [open [file join $work top.sp] w]; puts -nonewline $f $deck; close $f
set init "set ng_nomodcheck\n"
foreach lib {mosvar psp103 psp103_nqs r3_cmc} { append init "osdi $kit/osdi/$lib.osdi\n" }
set f [open [file join $work .spiceinit] w]; puts -nonewline $f $init; close $f
# ngspice ends non-zero when a batch deck runs no analysis, so the log decides
catch {exec sh -c "cd '$work' && ngspice -b top.sp > top.log 2>&1"}
if {[catch {open [file join $work top.log]} f]} { puts stderr "check_top: ngspice wrote no log"; exit 1 }
set log [read $f]; close $f
# the one error a deck without an analysis always gives
regsub -all {Error: incomplete or empty netlist\s+or no "\.plot", "\.print", or "\.fourier" lines in batch mode;\s+no simulations run!} $log {} log
if {[regexp -nocase -line {^.*(error|unknown subckt|not found|mismatch).*$} $log bad]} {
    puts stderr "check_top: $bad"
    exit 1
}
if {![regexp -line {^check_top: loaded$} $log]} { puts stderr "check_top: the deck did not load"; exit 1 }
puts "check_top: prithermdiff loads whole"
