#!/usr/bin/env tclsh
# Runs the logic smoke testbench in Icarus; exits non-zero on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build logic_smoke]
file mkdir $work
set image [file join $work logic_smoke.vvp]

set sources [list \
  [file join $root rtl ptd_keep.sv] \
  [file join $root rtl ptd_search.sv] \
  [file join $root tests logic_smoke.sv]]

if {[catch {exec iverilog -g2012 -Wall -s logic_smoke -o $image {*}$sources 2>@1} message]} {
  puts $message
  puts "0 passed, 1 failed"
  exit 1
}

# vvp's own exit code says nothing about the checks, so the summary line decides
set status [catch {exec vvp -n $image 2>@1} log]
puts $log
set last [lindex [split [string trimright $log] "\n"] end]
if {$status || ![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
  puts "logic_smoke: the testbench did not finish with its summary"
  puts "0 passed, 1 failed"
  exit 1
}
if {$failed > 0 || $passed == 0} {
  puts "$passed passed, $failed failed"
  exit 1
}
puts "$passed passed, $failed failed"
