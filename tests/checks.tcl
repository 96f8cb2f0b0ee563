# the unit tests' check and closing line, sourced by each tests/test_*.tcl
set failures 0
set checks 0
proc check {name ok} {
    global failures checks
    incr checks
    if {$ok} { puts "pass  $name" } else { puts "FAIL  $name"; incr failures }
}
proc finish {} {
    global failures checks
    puts "[expr {$checks - $failures}] passed, $failures failed"
    exit [expr {$failures > 0}]
}
