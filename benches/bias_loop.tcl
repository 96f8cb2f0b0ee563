#!/usr/bin/env tclsh
# bias_loop: DC loop gain of ptd_bias's beta multiplier at its operating point.
# The loop (M1's diode, M2 with RB, the PMOS mirror back to M1) is opened at M2's gate (at every
# finger of M2, whatever its devices are named: benches/bias_loop_open.tcl), which draws no DC
# current, so the open copy sees exactly the closed circuit's loads. Driving that
# gate at the closed loop's V(n1) +- 1 mV and reading n1 gives T = dV(n1)/dV(g2); the wanted
# operating point is stable only while T < 1.
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} { puts stderr "bias_loop: $name is not set"; exit 1 }
}

# the open copy: ptd_bias with the gate of every device of M2 on a new port gopen, found by its
# nets (Magic's extraction renames the devices and may split M2 into its fingers)
source [file join [file dirname [file normalize [info script]]] bias_loop_open.tcl]

set f [open $env(SIGNOFF_NETLIST)]; set netlist [read $f]; close $f
if {[catch {open_copy $netlist} result]} { puts stderr "bias_loop: $result"; exit 1 }
lassign $result copy opened closed
puts "bias_loop: the loop opened at $opened devices with gate n1 on vbc (M2), $closed of M1's diode kept closed"

set deck "* bias_loop: beta multiplier, closed and opened at M2's gate ($opened devices)
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$copy
vdda vdda 0 {vdd}
xclosed vdda 0 vdda vg vbn vbp vcn vcp ptd_bias
xopen vdda 0 vdda vgo vbno vbpo vcno vcpo g2 ptd_bias_open
vg2 g2 0 0

.control
op
let x = v(xclosed.n1)
set n1 = \$&x
let x = v(vbn)
echo \"vbn_v = \$&x\"
let x = \$n1 + 1m
set vp = \$&x
let x = \$n1 - 1m
set vm = \$&x
alter vg2 dc = \$vp
op
let x = v(xopen.n1)
set n1p = \$&x
alter vg2 dc = \$n1
op
let x = v(xopen.n1)
set n1c = \$&x
alter vg2 dc = \$vm
op
let x = v(xopen.n1)
set n1m = \$&x
let loop_gain = (\$n1p - \$n1m)/2m
let open_error_mv = (\$n1c - \$n1)*1000
echo \"n1_v = \$n1\"
echo \"open_error_mv = \$&open_error_mv\"
echo \"loop_gain = \$&loop_gain\"
.endc
.end
"
set path [file join $env(SIGNOFF_DIR) bias_loop.sp]
set f [open $path w]; puts -nonewline $f $deck; close $f
if {[catch {exec sh -c "cd '$env(SIGNOFF_DIR)' && ngspice -b bias_loop.sp" 2>@1} log]} {
    puts stderr "bias_loop: ngspice failed: $log"
    exit 1
}
if {[regexp -line {^(Error|ERROR).*|.*(singular matrix|no convergence|simulation\(s\) aborted).*} $log bad]} {
    puts stderr "bias_loop: $bad"
    exit 1
}

# the open copy must sit where the closed loop sits, or T is taken at the wrong point
set values [dict create]
foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] { dict set values $name $value }
foreach name {loop_gain open_error_mv vbn_v} {
    if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
        puts stderr "bias_loop: no $name in the log"
        exit 1
    }
}
if {abs([dict get $values open_error_mv]) > 1} {
    puts stderr "bias_loop: the open copy's n1 is [dict get $values open_error_mv] mV off the closed loop's"
    exit 1
}
puts "open_error_mv = [dict get $values open_error_mv]"
puts "loop_gain = [dict get $values loop_gain]"
puts "devices_opened = $opened"
