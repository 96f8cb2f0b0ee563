# Readers of the flow's reports, for flow/flow.tcl and its tests (tests/test_flow_parse.tcl).
# Each returns its figures or raises an error: a missing, unfinished or garbled report is never
# read as zero.

proc flow_read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what: no readable file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The detailed router's log: the violation count of its last pass, which must be followed by the
# router's closing line. Returns the count.
proc flow_route_violations {text} {
    set count ""
    set complete 0
    foreach line [split $text "\n"] {
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $line -> n]} {
                error "route log: unread violation line '$line'"
            }
            set count $n
            set complete 0
        } elseif {[string match {*DRT-0198*Complete detail routing*} $line]} {
            if {$count eq ""} {
                error "route log: detail routing completes before any violation count"
            }
            set complete 1
        }
    }
    if {$count eq ""} { error "route log: no violation count (DRT-0199)" }
    if {!$complete} { error "route log: the last routing pass did not complete (no DRT-0198 after it)" }
    return $count
}

# The detailed router's DRC report (5_route_drc.rpt): one 'violation type:' line for each
# violation, each followed by its layer and box. An empty file is no violation.
proc flow_drc_report_count {text} {
    set count 0
    set expect_box 0
    foreach line [split $text "\n"] {
        set t [string trim $line]
        if {$t eq ""} continue
        if {[regexp {^violation type: \S} $t]} {
            if {$expect_box} { error "drc report: a violation without its box before '$t'" }
            incr count
            set expect_box 1
        } elseif {[regexp {^srcs:} $t]} {
            if {!$expect_box} { error "drc report: sources without a violation: '$t'" }
        } elseif {[regexp {^bbox = \( *-?[0-9.]+, *-?[0-9.]+ *\) - \( *-?[0-9.]+, *-?[0-9.]+ *\) on Layer \S+$} $t]} {
            if {!$expect_box} { error "drc report: a box without a violation: '$t'" }
            set expect_box 0
        } else {
            error "drc report: unread line '$t'"
        }
    }
    if {$expect_box} { error "drc report: the last violation has no box" }
    return $count
}

# The report of flow/sta.tcl. Returns a dict: setup and hold slack (ns) for each of the corners
# slow and fast, the antenna check's count of violating nets, and the counts of slew, capacitance
# and fanout violations (electrical, a list of three).
proc flow_sta_report {text} {
    set lines [split $text "\n"]
    set state before
    set result [dict create]
    set ended 0
    foreach line $lines {
        set t [string trim $line]
        switch -- $state {
            before {
                if {$t eq ""} continue
                if {$t ne "check_setup_begin"} { error "sta report: starts with '$t', not check_setup_begin" }
                set state check
            }
            check {
                if {$t eq "check_setup_end"} {
                    set state figures
                } elseif {$t ne ""} {
                    error "sta report: check_setup found '$t'"
                }
            }
            figures {
                if {$t eq ""} continue
                if {$ended} { error "sta report: '$t' after its end" }
                if {$t eq "end"} {
                    set ended 1
                } elseif {[regexp {^corner (slow|fast) (setup|hold)_slack_ns (\S+)$} $t -> corner kind value]} {
                    if {![string is double -strict $value] || abs($value) >= 1e6} {
                        error "sta report: $kind slack at $corner is '$value', not a number of ns"
                    }
                    if {[dict exists $result $corner,$kind]} { error "sta report: $kind slack at $corner twice" }
                    dict set result $corner,$kind $value
                } elseif {[regexp {^electrical max_slew (\S+) max_capacitance (\S+) max_fanout (\S+)$} $t -> sl cap fo]} {
                    foreach v [list $sl $cap $fo] {
                        if {![string is digit -strict $v]} { error "sta report: electrical count '$v'" }
                    }
                    if {[dict exists $result electrical]} { error "sta report: electrical counts twice" }
                    dict set result electrical [list $sl $cap $fo]
                } elseif {[regexp {^antenna_nets (\S+)$} $t -> value]} {
                    if {![string is digit -strict $value]} { error "sta report: antenna count '$value'" }
                    if {[dict exists $result antenna_nets]} { error "sta report: antenna count twice" }
                    dict set result antenna_nets $value
                } else {
                    error "sta report: unread line '$t'"
                }
            }
        }
    }
    if {$state ne "figures"} { error "sta report: check_setup section missing or unfinished" }
    if {!$ended} { error "sta report: no end line" }
    foreach key {slow,setup slow,hold fast,setup fast,hold electrical antenna_nets} {
        if {![dict exists $result $key]} { error "sta report: no $key" }
    }
    return $result
}

# The figures: routing DRC plus antenna violations, and the worst setup and hold slack of the
# two corners. Returns a dict with violations, setup_slack_ns, hold_slack_ns.
proc flow_figures {route_log drc_report sta_report} {
    set n_route [flow_route_violations $route_log]
    set n_drc [flow_drc_report_count $drc_report]
    if {$n_route != $n_drc} {
        error "the router's log counts $n_route violations and its report $n_drc"
    }
    set sta [flow_sta_report $sta_report]
    set setup [expr {min([dict get $sta slow,setup], [dict get $sta fast,setup])}]
    set hold [expr {min([dict get $sta slow,hold], [dict get $sta fast,hold])}]
    return [dict create violations [expr {$n_route + [dict get $sta antenna_nets]}] \
        drc $n_route antenna_nets [dict get $sta antenna_nets] \
        setup_slack_ns $setup hold_slack_ns $hold sta $sta]
}
