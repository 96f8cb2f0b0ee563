# logic_calc: the logic bench's reading of its simulations (benches/logic.tcl).
#
#   logic_calc::read_bench LOG SEARCHES   the self-checking bench's log -> dict passed failed
#   logic_calc::read_reset LOG OUTPUTS    the reset test's log -> dict x_outputs scenarios
#   logic_calc::output_bits TEXT          the count of output ports in ptd_digital's header
#   logic_calc::register_names TEXT       Yosys' 'select -list' of the RTL's registers -> names
#
# Each raises an error where its input is not what a finished run writes: a summary missing,
# doubled, garbled or not last, counts that disagree, a runtime error of the simulator.
namespace eval logic_calc {}

# lines of Icarus' own errors and warnings at run time
proc logic_calc::simulator_error {log} {
    foreach line [split $log \n] {
        if {[regexp {^(ERROR|Error|VVP error|internal error|.*: error:)} $line]} { return $line }
    }
    return ""
}

# the self-checking bench: "random searches = N" once, with N as asked; one line
# "<passed> passed, <failed> failed", the last of the log; one "FAIL ..." line per failure
proc logic_calc::read_bench {log searches} {
    set bad [simulator_error $log]
    if {$bad ne ""} { error "simulator error: $bad" }
    set lines [split [string trimright $log] \n]
    if {![llength $lines]} { error "empty log" }
    set summaries [regexp -all -line -inline {^\s*\S+ passed, \S+ failed\s*$} $log]
    if {[llength $summaries] != 1} { error "[llength $summaries] summary lines, not one" }
    set last [string trim [lindex $lines end]]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
        error "the last line is no summary: '$last'"
    }
    if {$passed + $failed == 0} { error "no check ran" }
    set fails [llength [regexp -all -line -inline {^FAIL } $log]]
    if {$fails != $failed} { error "$fails FAIL lines against $failed failed" }
    set found [regexp -all -line -inline {^random searches = (\S+)$} $log]
    if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] lines of random searches, not one" }
    set done [lindex $found 1]
    if {![string is integer -strict $done] || $done != $searches} {
        error "random searches = $done, not the $searches asked for"
    }
    return [dict create passed $passed failed $failed]
}

# the reset test: "outputs = M" once, with M as the wrapper declares; one line per scenario
# "scenario NAME: K unknown" (the outputs named after it); "x_outputs = X" last, X the sum
proc logic_calc::read_reset {log outputs} {
    set bad [simulator_error $log]
    if {$bad ne ""} { error "simulator error: $bad" }
    set lines [split [string trimright $log] \n]
    if {![llength $lines]} { error "empty log" }
    set found [regexp -all -line -inline {^outputs = (\S+)$} $log]
    if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] lines of outputs, not one" }
    set checked [lindex $found 1]
    if {![string is integer -strict $checked] || $checked != $outputs} {
        error "the test checks $checked outputs, the wrapper has $outputs"
    }
    set sum 0
    set scenarios 0
    foreach line $lines {
        if {[string match "scenario *" $line]} {
            if {![regexp {^scenario ([\w ,=-]+): (\d+) unknown\M} $line -> name count]} {
                error "unread scenario line: '$line'"
            }
            if {$count > $outputs} { error "scenario $name: $count unknown of $outputs" }
            incr sum $count
            incr scenarios
        }
    }
    if {$scenarios == 0} { error "no scenario ran" }
    set xs [regexp -all -line -inline {^x_outputs = .*$} $log]
    if {[llength $xs] != 1} { error "[llength $xs] lines of x_outputs, not one" }
    set last [string trim [lindex $lines end]]
    if {![regexp {^x_outputs = (\d+)$} $last -> x]} { error "the last line is no x_outputs: '$last'" }
    if {$x != $sum} { error "x_outputs = $x, the scenarios sum to $sum" }
    return [dict create x_outputs $x scenarios $scenarios]
}

# the output bits of ptd_digital: every name in its header's output declarations (one bit
# each, as d_cosim needs); a vector there is an error
proc logic_calc::output_bits {text} {
    if {![regexp {module\s+ptd_digital\s*\((.*?)\);} $text -> header]} {
        error "no ptd_digital header"
    }
    set count 0
    foreach line [split $header \n] {
        set line [string trim [regsub {//.*$} $line ""]]
        if {![regexp {^output\M(.*)$} $line -> rest]} { continue }
        if {[string match {*\[*} $rest]} { error "a vector output in '$line'" }
        regsub {^\s*(logic|wire|reg)\M} $rest "" rest
        foreach name [split $rest ,] {
            set name [string trim $name]
            if {$name eq ""} { continue }
            if {![regexp {^[A-Za-z_]\w*$} $name]} { error "unread output '$name'" }
            incr count
        }
    }
    if {$count == 0} { error "no output in ptd_digital's header" }
    return $count
}

# register names from Yosys' 'select -list' after proc on the RTL: a register's driver cell
# is named '$driver$NAME' (read_slang), a latch's output wire by its own name
proc logic_calc::register_names {text module} {
    set names {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "$module/*" $line]} { continue }
        set item [string range $line [string length "$module/"] end]
        if {[regexp {^\$driver\$([A-Za-z_]\w*)$} $item -> name]} {
        } elseif {[regexp {^([A-Za-z_]\w*)$} $item -> name]} {
        } else {
            error "unread register '$item' of $module"
        }
        if {$name ni $names} { lappend names $name }
    }
    if {![llength $names]} { error "no register found in $module" }
    return $names
}
