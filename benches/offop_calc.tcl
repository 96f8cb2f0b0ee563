# offop_calc: reads the log of ngspice's operating point of benches/blocks/offop.sp.
# offop_read LOG returns a dict: op_direct (1 when the op converged without ngspice's transient
# fallback, 0 when the log shows that fallback), ioff_vdda_na, ioff_vddd_na, vdda_v and latches
# (each retention-latch node's name and level, in offop_latch_nodes' order). It raises an error
# when the log is no finished operating point: no circuit line, an error, an aborted or failed op,
# a current, VDDA or a latch level missing, printed twice, not a number, or NaN.
# offop_undecided RESULT lists the latch nodes that hold no state (offop_latch_limit).

# ptd_ret's nine latches: q (ptd_analog's q7_h..q0_h, v0q_h) and its complement qb inside the cell
proc offop_latch_pairs {} {
    return {{q7 qb7} {q6 qb6} {q5 qb5} {q4 qb4} {q3 qb3} {q2 qb2} {q1 qb1} {q0 qb0} {v0q v0qb}}
}
proc offop_latch_nodes {} { return [concat {*}[offop_latch_pairs]] }
# a latch node holds a state within this share of VDDA from a rail
proc offop_latch_limit {} { return 0.1 }

# one "NAME = value" line of the log, exactly once, a finite number
proc offop_figure {log name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
    if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] values of $name in the log, not one" }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

proc offop_read {log} {
    if {![regexp {Circuit: } $log]} { error "no ngspice circuit line in the log" }
    foreach pattern {
        {^(Error|ERROR)\M.*}
        {.*simulation\(s\) aborted.*}
        {.*Transient op failed.*}
    } {
        if {[regexp -line -nocase $pattern $log bad]} { error "the op failed: [string trim $bad]" }
    }
    set fallback [offop_fallback_seen $log]
    if {$fallback && ![regexp -nocase {transient op(erating point)? finished successfully} $log]} {
        error "source stepping failed and no transient operating point finished"
    }
    set result [dict create op_direct [expr {$fallback ? 0 : 1}]]
    foreach name {ioff_vdda_na ioff_vddd_na vdda_v} {
        dict set result $name [offop_figure $log $name]
    }
    if {[dict get $result vdda_v] <= 0} { error "vdda_v is [dict get $result vdda_v], no supply" }
    set latches {}
    foreach node [offop_latch_nodes] {
        lappend latches $node [offop_figure $log "ret_${node}_v"]
    }
    dict set result latches $latches
    return $result
}

# offop_undecided RESULT: one line for each latch node further than offop_latch_limit of VDDA from
# both rails, and for each latch whose q and qb sit at the same rail; empty when all nine hold a
# state. RESULT is offop_read's dict.
proc offop_undecided {result} {
    set vdda [dict get $result vdda_v]
    set levels [dict get $result latches]
    set limit [expr {[offop_latch_limit] * $vdda}]
    set lines {}
    set rail {}
    foreach node [offop_latch_nodes] {
        set v [dict get $levels $node]
        set share [format %.1f [expr {100.0 * $v / $vdda}]]
        if {abs($v) <= $limit} {
            dict set rail $node 0
        } elseif {abs($vdda - $v) <= $limit} {
            dict set rail $node 1
        } else {
            lappend lines "latch node $node at $v V ($share % of VDDA $vdda V), not within [expr {round(100 * [offop_latch_limit])}] % of a rail"
        }
    }
    foreach pair [offop_latch_pairs] {
        lassign $pair q qb
        if {[dict exists $rail $q] && [dict exists $rail $qb] && [dict get $rail $q] == [dict get $rail $qb]} {
            lappend lines "latch nodes $q and $qb both at [expr {[dict get $rail $q] ? {VDDA} : {VSS}}]: no state"
        }
    }
    return $lines
}

# offop_read_file PATH: the same for a log on disk; a missing or unreadable file is an error
proc offop_read_file {path} {
    if {[catch {open $path} f]} { error "no log: $f" }
    set log [read $f]; close $f
    return [offop_read $log]
}

# offop_fallback_seen LOG: 1 when the log shows ngspice's transient fallback begun (source stepping
# failed, or the transient op started), finished or not; 0 otherwise
proc offop_fallback_seen {log} {
    return [expr {[regexp -nocase {transient op(erating point)? started} $log] ||
                  [regexp -nocase {source stepping failed} $log]}]
}
