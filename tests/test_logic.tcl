#!/usr/bin/env tclsh
# unit tests of the logic bench's own measurement code: the reading of its logs
# (benches/logic_calc.tcl) and the expected result of a search (benches/logic/ptd_expect.sv,
# through tests/test_logic_expect.sv in Icarus)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches logic_calc.tcl]
source [file join $here checks.tcl]
proc case {name} { global here; return [file join $here cases $name] }
proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }

# ---- the self-checking bench's log
set ok [expr {![catch {logic_calc::read_bench [slurp [case logic_bench_ok.log]] 4} r]}]
check "bench log: 57 passed, 0 failed" [expr {$ok && [dict get $r passed] == 57 && [dict get $r failed] == 0}]
set ok [expr {![catch {logic_calc::read_bench [slurp [case logic_bench_fails.log]] 4} r]}]
check "bench log with three FAIL lines: 3 failed" [expr {$ok && [dict get $r failed] == 3 && [dict get $r passed] == 54}]
foreach {name file searches} {
    "garbled summary"                 logic_bench_garbled.log    4
    "no summary"                      logic_bench_no_summary.log 4
    "summary not last"                logic_bench_not_last.log   4
    "FAIL lines against the count"    logic_bench_fail_count.log 4
    "fewer random searches than asked" logic_bench_short.log     4
    "more random searches asked"      logic_bench_ok.log         240
    "watchdog before the searches"    logic_bench_watchdog.log   4
    "simulator error"                 logic_bench_vvp_error.log  4
} {
    check "bench log, $name: fails" [catch {logic_calc::read_bench [slurp [case $file]] $searches}]
}
check "empty bench log: fails" [catch {logic_calc::read_bench "" 4}]
set log [slurp [case logic_bench_ok.log]]
check "bench log with two summaries: fails" [catch {logic_calc::read_bench "57 passed, 0 failed\n$log" 4}]

# ---- the reset test's log
set ok [expr {![catch {logic_calc::read_reset [slurp [case logic_reset_ok.log]] 45} r]}]
check "reset log: x_outputs 0 over 3 scenarios" [expr {$ok && [dict get $r x_outputs] == 0 && [dict get $r scenarios] == 3}]
set ok [expr {![catch {logic_calc::read_reset [slurp [case logic_reset_unknown.log]] 45} r]}]
check "reset log with 2 and 3 unknown: x_outputs 5" [expr {$ok && [dict get $r x_outputs] == 5}]
foreach {name file outputs} {
    "x_outputs against the scenarios' sum" logic_reset_sum.log         45
    "fewer outputs than the wrapper"       logic_reset_outputs.log     45
    "more outputs in the wrapper"          logic_reset_ok.log          46
    "no x_outputs"                         logic_reset_no_summary.log  45
    "garbled scenario"                     logic_reset_garbled.log     45
    "no scenario"                          logic_reset_no_scenario.log 45
} {
    check "reset log, $name: fails" [catch {logic_calc::read_reset [slurp [case $file]] $outputs}]
}
check "empty reset log: fails" [catch {logic_calc::read_reset "" 45}]

# ---- the wrapper's outputs and the RTL's registers
set ok [expr {![catch {logic_calc::output_bits [slurp [file join $root rtl ptd_digital.sv]]} r]}]
check "ptd_digital has 45 output bits" [expr {$ok && $r == 45}]
check "a vector output: fails" [catch {logic_calc::output_bits [slurp [case logic_wrapper_vector.sv]]}]
check "no wrapper: fails" [catch {logic_calc::output_bits "module other (output logic a);"}]
set ok [expr {![catch {logic_calc::register_names [slurp [case logic_registers_ptd_seq.txt]] ptd_seq} r]}]
check "registers of a listing: shown sel_q step gate_en" [expr {$ok && $r eq {shown sel_q step gate_en}}]
check "a register with a generated name: fails" \
    [catch {logic_calc::register_names [slurp [case logic_registers_garbled.txt]] ptd_seq}]
check "a listing of another module: fails" \
    [catch {logic_calc::register_names [slurp [case logic_registers_ptd_seq.txt]] ptd_search}]

# ---- the expected result, in Icarus
set image [file join $root build test_logic expect.vvp]
file mkdir [file dirname $image]
set ran [expr {![catch {exec iverilog -g2012 -Wall -s test_logic_expect -o $image \
    [file join $root benches logic ptd_expect.sv] [file join $here test_logic_expect.sv] 2>@1} message]}]
if {$ran} { set ran [expr {![catch {exec vvp -n $image 2>@1} message]}] }
puts $message
set last [lindex [split [string trim $message] \n] end]
check "expected-code test ran and passed" \
    [expr {$ran && [regexp {^(\d+) passed, 0 failed$} $last -> n] && $n > 0}]

finish
