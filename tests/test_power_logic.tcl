#!/usr/bin/env tclsh
# unit tests of the power bench's second run: reading the RTL's clock count and the deck's log,
# and the scaling to one search (benches/power_logic_calc.tcl). The cases, tests/cases/power_logic_*.txt,
# are written by tests/cases/make_power_logic_cases.py.
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches power_logic_calc.tcl]

source [file join [file dirname [file normalize [info script]]] checks.tcl]
proc slurp {name} {
    global here
    set f [open [file join $here cases $name]]; set text [read $f]; close $f
    return $text
}
proc close_to {a b} { expr {abs($a - $b) <= 1e-6 * abs($b)} }

# ---- the count: 4 wake periods (the first in reset, the fourth with both clocks), 6 + 10 + 4
# counting periods, 3 finishing ones; EN at 1250 ns, BUSY falls at 28000 ns
set counts [power_logic::read_counts [slurp power_logic_counts_ok.txt]]
check "counts: phases read" [expr {[dict get $counts count.wake] == 4 && [dict get $counts count.settle] == 6
    && [dict get $counts count.trial] == 10 && [dict get $counts count.check] == 4 && [dict get $counts count.finish] == 3}]
check "counts: wake classes read" [expr {[dict get $counts classes 1] eq {1 1} && [dict get $counts classes 4] eq {3 0}}]
foreach {case what} {sum "phases that do not add up to the total" unfinished "no count_done"
                     garbled "a garbled count" noclass "a wake period with no class"} {
    check "counts: $what fails" [catch {power_logic::read_counts [slurp power_logic_counts_$case.txt]}]
}
check "counts: an empty text fails" [catch {power_logic::read_counts ""}]

# ---- the log: 10 periods, the wake 4 + 3 + 2 + 1 pC, the first counting clocks 0.9 pC, then 0.5 pC
lassign [power_logic::read_log [slurp power_logic_log_ok.txt]] charges values windows
check "log: ten periods read" [expr {[dict size $charges] == 10 && [close_to [dict get $charges 4] 3e-12]}]
check "log: events and leakage read" [expr {[close_to [dict get $values t_aon] 3.999e-6] && [close_to [dict get $values ileak] 2e-9]}]
check "log: windows in place" [expr {![catch {power_logic::check_windows $windows 1.25e-6 1e-6}]}]
foreach {case what} {garbled "a garbled charge" aborted "an aborted transient" pwl "a clock source out of order"} {
    check "log: $what fails" [catch {power_logic::read_log [slurp power_logic_log_$case.txt]}]
}
lassign [power_logic::read_log [slurp power_logic_log_clipped.txt]] c v clipped
check "log: a window clipped by the end of the run fails" [catch {power_logic::check_windows $clipped 1.25e-6 1e-6}]
check "log: windows shifted by one period fail" [catch {power_logic::check_windows $windows 0.25e-6 1e-6}]

# ---- the scaling: Q = 10 pC (wake) + 20 * 0.5 pC (counting, periods 7 to 10 kept)
# + 3 * 1.5 pC (ptd_seq's clock alone out of reset: periods 2 and 3) = 24.5 pC over 26.75 us
set kept {7 8 9 10}
set f [power_logic::scale $counts $charges $kept 2e-9 1e-6]
set expected [expr {24.5 / 26.75}]
check "scale: known charges and counts give [format %.6f $expected] uA" [close_to [dict get $f ilogic_ua] $expected]
check "scale: parts" [expr {[close_to [dict get $f qwake_pc] 10] && [close_to [dict get $f qclock_pc] 0.5]
    && [close_to [dict get $f qseq_pc] 1.5] && [close_to [dict get $f ileak_na] 2] && [close_to [dict get $f t_search_us] 26.75]}]

# a factor of 2 in the counting charge, or in the wake's, shows
set doubled $charges
foreach k $kept { dict set doubled $k [expr {2 * [dict get $charges $k]}] }
set f2 [power_logic::scale $counts $doubled $kept 2e-9 1e-6]
check "scale: twice the counting charge gives 34.5 pC" [close_to [dict get $f2 ilogic_ua] [expr {34.5 / 26.75}]]
set doubled $charges
foreach k {1 2 3 4} { dict set doubled $k [expr {2 * [dict get $charges $k]}] }
set f3 [power_logic::scale $counts $doubled $kept 2e-9 1e-6]
check "scale: twice the wake's charge (q_seq with it) gives 39 pC" [close_to [dict get $f3 ilogic_ua] [expr {(20 + 10 + 9) / 26.75}]]

# counts swapped between phases show, in both directions
set swapped $counts
dict set swapped count.trial 3
dict set swapped count.finish 10
set f4 [power_logic::scale $swapped $charges $kept 2e-9 1e-6]
check "scale: trial and finish counts swapped give 31.5 pC" [close_to [dict get $f4 ilogic_ua] [expr {31.5 / 26.75}]]
set swapped $counts
dict set swapped count.settle 3
dict set swapped count.finish 6
check "scale: settle and finish counts swapped: the kept periods lie past the settle, which fails" \
    [catch {power_logic::scale $swapped $charges $kept 2e-9 1e-6}]

# a wake period's class read the other way round moves q_seq
set moved $counts
dict set moved classes 4 {1 0}
dict set moved classes 2 {3 0}
set f5 [power_logic::scale $moved $charges $kept 2e-9 1e-6]
check "scale: the both-clocks period taken as period 2 gives q_seq 2.5 pC" [close_to [dict get $f5 qseq_pc] 2.5]

# missing inputs fail
lassign [power_logic::read_log [slurp power_logic_log_missing.txt]] short v w
check "scale: a missing counting charge fails" [catch {power_logic::scale $counts $short $kept 2e-9 1e-6}]
set nowake $charges
dict unset nowake 3
check "scale: a missing wake charge fails" [catch {power_logic::scale $counts $nowake $kept 2e-9 1e-6}]
check "scale: no kept period fails" [catch {power_logic::scale $counts $charges {} 2e-9 1e-6}]
check "scale: a wake period kept as a counting one fails" [catch {power_logic::scale $counts $charges {4 7 8} 2e-9 1e-6}]
set late $counts
dict set late time.busy_fall 1000
check "scale: BUSY falling before EN fails" [catch {power_logic::scale $late $charges $kept 2e-9 1e-6}]

# ---- the full run's sum: every period simulated
set all [dict create]
for {set k 1} {$k <= 27} {incr k} { dict set all $k 1e-12 }
dict set all 1 3e-12
set w [power_logic::whole $counts $all 26.75e-6]
check "whole: 29 pC over 26.75 us" [close_to [dict get $w ilogic_full_ua] [expr {29 / 26.75}]]
check "whole: the wake's sum and the finish's mean" [expr {[close_to [dict get $w qwake_full_pc] 6] && [close_to [dict get $w qfinish_full_pc] 1]}]
dict unset all 27
check "whole: a missing period fails" [catch {power_logic::whole $counts $all 26.75e-6}]

finish
