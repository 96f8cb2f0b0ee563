# offop_calc: reads the log of ngspice's operating point of benches/blocks/offop.sp.
# offop_read LOG returns a dict: op_direct (1 when the op converged without ngspice's transient
# fallback, 0 when the log shows that fallback), ioff_vdda_na and ioff_vddd_na. It raises an error
# when the log is no finished operating point: no circuit line, an error, an aborted or failed op,
# a current missing, not a number, or NaN.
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
    foreach name {ioff_vdda_na ioff_vddd_na} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
        if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] values of $name in the log, not one" }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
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
