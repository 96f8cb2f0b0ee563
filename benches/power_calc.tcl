# power's figures from the values its runs printed (a dict of name -> number)
# Active current: run 1's two rails over the N0 search plus run 2's logic current (scaled), when
# run 2 ran. Power-down current: both rails over the last 10 us of at least 20 us of power-down,
# given only when N0 and V0 came back after the wake as ptd_ret held them in the power-down.
proc power_report {values} {
    set need {iact_vdda_ua iact_vddd_ua ipd_vdda_ua ipd_vddd_ua pd_len_us pins_pd_mv n0_kept v0_kept code_n0 v0_valid}
    foreach name $need {
        if {![dict exists $values $name]} { error "no $name in the runs' output" }
        if {![string is double -strict [dict get $values $name]]} { error "$name is not a number: [dict get $values $name]" }
    }
    dict with values {}
    if {$pd_len_us < 20} { error "the power-down lasted $pd_len_us us, less than 20" }
    if {$v0_kept != 1 || $v0_valid != 1} { error "V0 was not kept (latch $v0_kept, pin after the wake $v0_valid): no figure" }
    if {$code_n0 != $n0_kept} { error "N0 read $code_n0 after the wake, but ptd_ret held $n0_kept: no figure" }
    set text ""
    append text "n0_read_back = $code_n0\n"
    append text "pd_len_us = $pd_len_us\n"
    append text "pins_pd_mv = $pins_pd_mv\n"
    append text "iact_vdda_ua = $iact_vdda_ua\n"
    append text "iact_vddd_ua = $iact_vddd_ua\n"
    if {[dict exists $values ilogic_ua]} {
        if {![string is double -strict $ilogic_ua]} { error "ilogic_ua is not a number: $ilogic_ua" }
        append text "power: ilogic_ua is the logic cells' current scaled to one search from a short run (run 2)\n"
        append text "ilogic_ua = $ilogic_ua\n"
        append text "iact_ua = [format %.4g [expr {$iact_vdda_ua + $iact_vddd_ua + $ilogic_ua}]]\n"
    }
    append text "ipd_vdda_ua = $ipd_vdda_ua\n"
    append text "ipd_vddd_ua = $ipd_vddd_ua\n"
    append text "ipd_ua = [format %.4g [expr {$ipd_vdda_ua + $ipd_vddd_ua}]]"
    return $text
}
