# power_logic_calc: reading and scaling for the power bench's second run (benches/power_logic.tcl).
#
# The cell-level deck measures the charge drawn from vddsw in each clock period of the wake
# and of a few counting clocks, and the current with the clock stopped. The RTL count
# (benches/power_logic_count.sv) gives the periods of one SEL = 0 search by class. One search,
# from EN's rise to BUSY's fall, then draws
#   Q = Q_wake + (n_settle + n_trial + n_check) * q_clock + n_finish * q_seq
# where Q_wake is the deck's sum over the wake periods (the rail's charge-up, the clocks in
# reset, BUSY and SEL taken, V0 cleared and read back, the search started), q_clock the mean
# over the counting periods kept, and q_seq the mean over the wake's periods where ptd_seq's
# clock ran alone out of reset (the write of N0 and V0 and their readback are periods of that
# class). Each period's charge holds the leakage of that period; the stopped-clock current is
# printed beside it and not added again. The average current is Q / (t_busy_fall - t_en).
# Every proc raises an error on a missing or garbled input.
namespace eval power_logic {
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # The count bench's output: "count NAME = N", "time NAME = T", "code NAME = N",
    # "class K = C reset R" and a last "count_done". Any other non-empty line is an error.
    proc read_counts {text} {
        variable num
        set counts [dict create]
        set classes [dict create]
        set done 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            if {$done} { error "count: line after count_done: '$line'" }
            if {$line eq "count_done"} {
                set done 1
            } elseif {[regexp {^(count|time|code) (\w+) = (-?[0-9]+)$} $line -> kind name value]} {
                if {[dict exists $counts $kind.$name]} { error "count: $kind $name given twice" }
                dict set counts $kind.$name $value
            } elseif {[regexp {^class ([0-9]+) = ([0-3]) reset ([01])$} $line -> k c r]} {
                dict set classes $k [list $c $r]
            } else {
                error "count: unparsed line '$line'"
            }
        }
        if {!$done} { error "count: the bench did not finish (no count_done)" }
        foreach name {count.wake count.reset count.settle count.trial count.check count.finish
                      count.total time.en time.por time.aon time.busy_rise time.busy_fall code.n0 code.v0} {
            if {![dict exists $counts $name]} { error "count: no line for $name" }
        }
        set parts [expr {[dict get $counts count.wake] + [dict get $counts count.settle] \
            + [dict get $counts count.trial] + [dict get $counts count.check] + [dict get $counts count.finish]}]
        if {$parts != [dict get $counts count.total]} {
            error "count: the phases add up to $parts periods, not [dict get $counts count.total]"
        }
        for {set k 1} {$k <= [dict get $counts count.wake]} {incr k} {
            if {![dict exists $classes $k]} { error "count: no class for wake period $k" }
        }
        dict set counts classes $classes
        return $counts
    }

    # The deck's log: "q_period K = Q" (C), "ileak = I" (A), "t_aon = T", "t_busy_rise = T" (s),
    # and in the full run "t_busy_fall = T", "q_search = Q" and the pins. A line that starts with one
    # of these names and does not parse, a name given twice, or an error of ngspice's is an error.
    proc read_log {text} {
        variable num
        set charges [dict create]
        set windows [dict create]
        set values [dict create]
        set names {ileak t_aon t_busy_rise t_busy_fall q_search n0_code v0_pin}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp -nocase {^(error|fatal)|timestep too small|singular matrix|no convergence|simulation\(s\) aborted|failed!?$|out of interval|no such variable|invalid|non-increasing} $line]} {
                error "log: '$line'"
            }
            # ngspice's own line of each period's measure: its window as it was taken
            if {[regexp {^qp([0-9]+)\s+=} $line -> k]} {
                if {![regexp "^qp\[0-9\]+\\s+=\\s+$num\\s+from=\\s*($num)\\s+to=\\s*($num)\$" $line -> from to]} {
                    error "log: unparsed line '$line'"
                }
                dict set windows $k [list $from $to]
                continue
            }
            if {[regexp {^q_period } $line]} {
                if {![regexp "^q_period (\[0-9\]+) = ($num)\$" $line -> k q]} { error "log: unparsed line '$line'" }
                if {[dict exists $charges $k]} { error "log: period $k given twice" }
                dict set charges $k $q
                continue
            }
            set word [lindex [split $line " "] 0]
            if {$word in $names} {
                if {![regexp "^(\\w+) = ($num)\$" $line -> name value]} { error "log: unparsed line '$line'" }
                if {[dict exists $values $name]} { error "log: $name given twice" }
                dict set values $name $value
            }
        }
        dict for {k q} $charges {
            if {![dict exists $windows $k]} { error "log: no window for period $k" }
        }
        return [list $charges $values $windows]
    }

    # each period's measure must have been taken over its own window: ngspice clips a window to
    # the simulated time without a word
    proc check_windows {windows t_en period} {
        dict for {k w} $windows {
            lassign $w from to
            set want_from [expr {$t_en + ($k - 1) * $period}]
            set want_to [expr {$t_en + $k * $period}]
            if {abs($from - $want_from) > 1e-9 || abs($to - $want_to) > 1e-9} {
                error "log: period $k measured from $from to $to, not $want_from to $want_to"
            }
        }
    }

    # the scaling: counts from read_counts, charges (period -> C) from read_log, the periods of
    # the counting clocks kept, the stopped-clock current (A), the period (s)
    proc scale {counts charges kept ileak period} {
        set n_wake [dict get $counts count.wake]
        set qwake 0.0
        set qseq 0.0
        set nseq 0
        dict for {k cr} [dict get $counts classes] {
            if {$k > $n_wake} continue
            if {![dict exists $charges $k]} { error "scale: no charge for wake period $k" }
            set q [dict get $charges $k]
            set qwake [expr {$qwake + $q}]
            lassign $cr class reset
            if {$class == 1 && !$reset} {
                set qseq [expr {$qseq + $q}]
                incr nseq
            }
        }
        if {$nseq == 0} { error "scale: the wake has no period of ptd_seq's clock alone" }
        set qseq [expr {$qseq / $nseq}]
        if {[llength $kept] == 0} { error "scale: no counting period kept" }
        set qclock 0.0
        foreach k $kept {
            if {$k <= $n_wake} { error "scale: period $k is a wake period, not a counting one" }
            if {$k > $n_wake + [dict get $counts count.settle]} { error "scale: period $k is past the settle" }
            if {![dict exists $charges $k]} { error "scale: no charge for counting period $k" }
            set qclock [expr {$qclock + [dict get $charges $k]}]
        }
        set qclock [expr {$qclock / [llength $kept]}]
        set n_count [expr {[dict get $counts count.settle] + [dict get $counts count.trial] + [dict get $counts count.check]}]
        set n_finish [dict get $counts count.finish]
        set t_search [expr {([dict get $counts time.busy_fall] - [dict get $counts time.en]) * 1e-9}]
        if {$t_search <= 0} { error "scale: BUSY fell before EN rose" }
        set q [expr {$qwake + $n_count * $qclock + $n_finish * $qseq}]
        return [dict create ilogic_ua [expr {$q / $t_search * 1e6}] qwake_pc [expr {$qwake * 1e12}] \
            qclock_pc [expr {$qclock * 1e12}] qseq_pc [expr {$qseq * 1e12}] ileak_na [expr {$ileak * 1e9}] \
            n_wake $n_wake n_reset [dict get $counts count.reset] n_settle [dict get $counts count.settle] \
            n_trial [dict get $counts count.trial] n_check [dict get $counts count.check] n_finish $n_finish \
            n_total [dict get $counts count.total] t_search_us [expr {$t_search * 1e6}] \
            qsearch_pc [expr {$q * 1e12}] period_us [expr {$period * 1e6}]]
    }

    # the printed lines, in a fixed order
    proc report {figures} {
        set lines {}
        foreach name {ilogic_ua qwake_pc qclock_pc qseq_pc ileak_na n_wake n_reset n_settle n_trial n_check
                      n_finish n_total t_search_us qsearch_pc} {
            set v [dict get $figures $name]
            if {[string match n_* $name]} {
                lappend lines "$name = $v"
            } else {
                lappend lines "$name = [format %.5g $v]"
            }
        }
        return [join $lines \n]
    }
    # the full run: the charge of every period from EN's rise to BUSY's fall, simulated, and its
    # mean by phase beside the scaling's terms
    proc whole {counts charges t_search} {
        set n_total [dict get $counts count.total]
        set q 0.0
        for {set k 1} {$k <= $n_total} {incr k} {
            if {![dict exists $charges $k]} { error "whole: no charge for period $k" }
            set q [expr {$q + [dict get $charges $k]}]
        }
        if {$t_search <= 0} { error "whole: BUSY fell before EN rose" }
        set figures [dict create ilogic_full_ua [expr {$q / $t_search * 1e6}] qsearch_full_pc [expr {$q * 1e12}] \
            t_search_us [expr {$t_search * 1e6}]]
        set k [dict get $counts count.wake]
        set qw 0.0
        for {set i 1} {$i <= $k} {incr i} { set qw [expr {$qw + [dict get $charges $i]}] }
        dict set figures qwake_full_pc [expr {$qw * 1e12}]
        foreach phase {settle trial check finish} {
            set n [dict get $counts count.$phase]
            set sum 0.0
            for {set i 0} {$i < $n} {incr i} {
                incr k
                set sum [expr {$sum + [dict get $charges $k]}]
            }
            dict set figures q${phase}_full_pc [expr {$n ? $sum / $n * 1e12 : 0.0}]
        }
        return $figures
    }

    proc report_whole {figures} {
        set lines {}
        foreach name {ilogic_full_ua qsearch_full_pc qwake_full_pc qsettle_full_pc qtrial_full_pc qcheck_full_pc
                      qfinish_full_pc t_search_us} {
            lappend lines "$name = [format %.5g [dict get $figures $name]]"
        }
        return [join $lines \n]
    }
}
