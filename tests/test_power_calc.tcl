#!/usr/bin/env tclsh
# unit tests of the power bench's figures (benches/power_calc.tcl)
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches power_calc.tcl]

source [file join [file dirname [file normalize [info script]]] checks.tcl]
proc figure {text name} {
    if {[regexp -line "^$name = (\\S+)\$" $text -> value]} { return $value }
    return ""
}

set good [dict create iact_vdda_ua 37.5 iact_vddd_ua 1.25 ipd_vdda_ua 0.25 ipd_vddd_ua 0.0625 \
    pd_len_us 41.9 pins_pd_mv 0.4 n0_kept 11 v0_kept 1 code_n0 11 v0_valid 1]

# known sums, with and without run 2's logic current
set text [power_report [dict merge $good {ilogic_ua 2.5}]]
check "active: 37.5 + 1.25 + 2.5 uA" [expr {[figure $text iact_ua] == 41.25}]
check "power-down: 0.25 + 0.0625 uA" [expr {[figure $text ipd_ua] == 0.3125}]
check "the logic's part is said to be scaled" [string match "*scaled*" $text]
set text [power_report $good]
check "no run 2: no active figure" [expr {[figure $text iact_ua] eq "" && [figure $text ipd_ua] == 0.3125}]

# rails apart, in both orders: a swapped or doubled part shows
set text [power_report [dict merge $good {ipd_vdda_ua 0.0625 ipd_vddd_ua 0.25}]]
check "power-down parts in the other order" [expr {[figure $text ipd_vdda_ua] == 0.0625 && [figure $text ipd_ua] == 0.3125}]
set text [power_report [dict merge $good {ipd_vdda_ua 0.5}]]
check "twice the VDDA part shows" [expr {[figure $text ipd_ua] == 0.5625}]

# no figure without N0 and V0 read back, or with too short a power-down
check "N0 read back wrong: no figure" [catch {power_report [dict merge $good {code_n0 12}]}]
check "N0 with its sign wrong: no figure" [catch {power_report [dict merge $good {code_n0 -11}]}]
check "V0 lost in the power-down: no figure" [catch {power_report [dict merge $good {v0_kept 0}]}]
check "V0 pin low after the wake: no figure" [catch {power_report [dict merge $good {v0_valid 0}]}]
check "19 us of power-down: no figure" [catch {power_report [dict merge $good {pd_len_us 19}]}]

# missing or garbled values fail
check "a missing value fails" [catch {power_report [dict remove $good ipd_vddd_ua]}]
check "a garbled value fails" [catch {power_report [dict merge $good {iact_vdda_ua 3..7}]}]
check "a garbled logic current fails" [catch {power_report [dict merge $good {ilogic_ua nan}]}]

finish
