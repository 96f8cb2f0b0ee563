#!/usr/bin/env tclsh
# offop: the analog side's DC operating point in power-down (benches/blocks/offop.sp, ptd_analog
# with aon = 0 and EN low). Prints op_direct = 1 when ngspice's op converged without its transient
# fallback (read from ngspice's log, which the deck cannot see), and the supply currents of that op
# when every retention latch of ptd_ret holds a state in it. They are one DC state's currents, not
# the power-down current, which is quoted from the power bench's transient only.
# ngspice gets a time limit: at ss_cold the fallback ran for over 20 minutes. If the limit ends a
# run whose log already shows the fallback, op_direct = 0 is printed and the currents are not.
source [file join [file dirname [info script]] offop_calc.tcl]
set limit_s 300
# the unit tests shorten the limit
if {[info exists env(OFFOP_LIMIT_S)]} { set limit_s $env(OFFOP_LIMIT_S) }
if {![string is integer -strict $limit_s] || $limit_s < 1} { puts stderr "offop: time limit '$limit_s'"; exit 1 }

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} { puts stderr "offop: $name is not set"; exit 1 }
}
set root [pwd]
set source [file join $root benches blocks offop.sp]
if {[catch {open $source} f]} { puts stderr "offop: $f"; exit 1 }
set body [read $f]; close $f

# the deck's own title line stays first; the run's models and cells follow it; the levels above
# the leaves come from the project
set lines [split $body \n]
set deck "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
set levels 0
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include spice/(\S+)$} $line -> file]} {
        set line ".include [file join $root spice $file]"
        incr levels
    }
    append deck $line \n
}
if {$levels != 2} { puts stderr "offop: $source includes $levels levels from spice/, not 2"; exit 1 }

set dir $env(SIGNOFF_DIR)
set f [open [file join $dir offop.sp] w]; puts -nonewline $f $deck; close $f
set logpath [file join $dir offop.log]
file delete $logpath
set code 0
if {[catch {exec sh -c "cd '$dir' && exec timeout $limit_s ngspice -b offop.sp > offop.log 2>&1"}]} {
    set code -1
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} { set code [lindex $::errorCode 2] }
}
if {$code == 124} {
    # the time limit ended ngspice
    if {[catch {open $logpath} f]} { puts stderr "offop: timed out after $limit_s s and no log"; exit 1 }
    set log [read $f]; close $f
    if {![offop_fallback_seen $log]} {
        puts stderr "offop: ngspice timed out after $limit_s s before its log showed the transient fallback"
        exit 1
    }
    puts "offop: the transient fallback had not finished after $limit_s s; the currents are not measured"
    puts "op_direct = 0"
    exit 0
}
if {$code != 0} { puts stderr "offop: ngspice exited with $code; see $logpath"; exit 1 }
if {[catch {offop_read_file $logpath} result]} { puts stderr "offop: $result"; exit 1 }
# a DC op does not know which state a latch holds: the op is taken only with every retention-latch
# node within 10 % of VDDA of a rail (and each q opposite its qb); otherwise nothing is printed
# as a figure and the run fails, naming the nodes
set undecided [offop_undecided $result]
if {[llength $undecided] > 0} {
    foreach line $undecided { puts "offop: $line" }
    puts stderr "offop: [llength $undecided] retention-latch nodes hold no state in this op (op_direct [dict get $result op_direct]); no figure is printed"
    exit 1
}
foreach name {op_direct ioff_vdda_na ioff_vddd_na} { puts "$name = [dict get $result $name]" }
